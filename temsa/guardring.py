# ----------------------------------------------------------------------------
# guardring.py   substrate guard ring around the comparator input pair
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from temsa.ihprules import RuleError, Violation, box_um, load_cell, region
from temsa.layout.sky130 import LAYERS

RULE   = "guard_ring"
PAIR   = ("HP", "HN")
METALS = ("li", "met1", "met2", "met3")
CHAIN  = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


@dataclass(frozen=True)
class InputDevice:
    net: str
    gate: db.Region     # dbu
    box: tuple          # um, (left, bottom, right, top)


# ============================================================================
# Flat copy
# ============================================================================

def _flat_copy(layout, cell):
    """The cell and everything below it flattened into a layout of its own.

    Extraction runs on a flat copy because a subcell whose nets reach no pin
    is dropped from the extracted netlist, and an input pair drawn in a
    subcell would then go missing.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return flat, top


def _index(layout, name):
    return layout.layer(*LAYERS[name])


def _texts(layout, cell, metal):
    return [shape.text_string for shape in cell.shapes(_index(layout, f"{metal}.label")).each()
            if shape.is_text()]


# ============================================================================
# Substrate tie
# ============================================================================

def substrate_tie(layout, cell):
    """Merged tap under psdm outside nwell, in dbu.

    Shapes that meet only at a corner stay apart, because a point contact
    does not close a ring.
    """
    tap, implant, well = (region(layout, cell, LAYERS[name]) for name in ("tap", "psdm", "nwell"))
    return ((tap & implant) - well).merged(True, 0)


def rings(tie):
    """(hole region, hole box) of every hole of every tie polygon."""
    found = []
    for polygon in tie.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            found.append((db.Region(inside), inside.bbox()))
    return sorted(found, key=lambda ring: (ring[1].left, ring[1].bottom, ring[1].right, ring[1].top))


# ============================================================================
# Input devices
# ============================================================================

def _names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def _extract(layout, cell):
    """LayoutToNetlist of the flat cell with its devices and named nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(_index(layout, name), name) for name in ("diff", "poly") + CHAIN}
    labels = {metal: l2n.make_text_layer(_index(layout, f"{metal}.label"), f"{metal}.label")
              for metal in METALS}

    # nfet and pfet alike
    gate = drawn["poly"] & drawn["diff"]
    terminal = drawn["diff"] - drawn["poly"]
    l2n.register(gate, "gate")
    l2n.register(terminal, "sd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": terminal, "G": gate, "P": drawn["poly"]})

    # connectivity
    for name in CHAIN + ("poly",):
        l2n.connect(drawn[name])
    l2n.connect(terminal)
    l2n.connect(terminal, drawn["licon"])
    l2n.connect(drawn["poly"], drawn["licon"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal in METALS:
        l2n.connect(drawn[metal], labels[metal])

    l2n.extract_netlist()
    return l2n


def input_devices(layout, cell, pair=PAIR):
    """{net: [InputDevice]} of the transistors whose gate is on a pair net and
    whose source and drain are on different nets."""
    if len(set(pair)) != len(pair):
        raise RuleError(f"pair nets {' and '.join(pair)} are not distinct")
    flat, top = _flat_copy(layout, cell)

    # labels
    texts = {text for metal in METALS for text in _texts(flat, top, metal)}
    for net in pair:
        if net not in texts:
            raise RuleError(f"cell {cell.name} has no label {net} on {', '.join(METALS)}")

    l2n = _extract(flat, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = {net: [] for net in pair}
    for device in circuit.each_device() if circuit is not None else ():
        gate_names = _names(device.net_for_terminal("G")) & set(pair)
        if len(gate_names) > 1:
            raise RuleError(f"pair nets {' and '.join(sorted(gate_names))} are one net")
        if not gate_names:
            continue
        source, drain = device.net_for_terminal("S"), device.net_for_terminal("D")
        if source is None or drain is None or source.cluster_id == drain.cluster_id:
            continue

        # gate shapes of this device
        area = db.Region()
        for reference in device.net_for_terminal("G").each_terminal():
            if reference.device().id() == device.id():
                for shapes in l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                    area += shapes
        area.merge()
        net = gate_names.pop()
        found[net].append(InputDevice(net, area, box_um(flat, area.bbox())))

    for net in pair:
        if not found[net]:
            raise RuleError(f"cell {cell.name} has no input device on {net} "
                            "(gate on the net, source and drain on different nets)")
        found[net].sort(key=lambda device: device.box)
    return found


# ============================================================================
# Check
# ============================================================================

def _inside(device, hole):
    return (device.gate - hole).is_empty()


def _bounds(layout, devices):
    box = db.Box()
    for device in devices:
        box += device.gate.bbox()
    return box_um(layout, box)


def check(layout, cell, pair=PAIR):
    """Violations of the guard ring around the pair's input devices.

    Passes when one hole of the merged substrate tie holds the gate area of
    every input device of both pair nets. Raises RuleError when the check
    cannot run.
    """
    devices = input_devices(layout, cell, pair)
    everyone = [device for net in pair for device in devices[net]]
    holes = rings(substrate_tie(layout, cell))
    if not holes:
        return [Violation(RULE, _bounds(layout, everyone),
                          "no substrate tie encloses a hole, so the input pair has no guard ring")]

    # holes around each device
    around = {id(device): {index for index, (hole, _) in enumerate(holes) if _inside(device, hole)}
              for device in everyone}
    if set.intersection(*around.values()):
        return []

    violations = []
    shared = {}
    for net in pair:
        outside = [device for device in devices[net] if not around[id(device)]]
        for device in outside:
            violations.append(Violation(RULE, device.box,
                                        f"{net} input device lies in no guard ring"))
        if outside:
            continue
        shared[net] = set.intersection(*(around[id(device)] for device in devices[net]))
        if not shared[net]:
            for device in devices[net]:
                violations.append(Violation(RULE, device.box,
                                            f"{net} input devices lie in different guard rings"))
    if len(shared) == len(pair) and all(shared.values()):
        violations.append(Violation(RULE, _bounds(layout, everyone),
                                    f"{' and '.join(pair)} input devices lie in different guard rings"))
    return violations


def check_file(path, cell=None, pair=PAIR):
    """Violations of one GDS file; the top cell unless cell names another."""
    layout, found = load_cell(path, cell)
    return check(layout, found, pair)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.guardring",
                                     description="substrate guard ring around the comparator input pair")
    parser.add_argument("--cell", help="cell to check, default the top cell")
    parser.add_argument("--pair", nargs=2, metavar=("POSITIVE", "NEGATIVE"), default=list(PAIR),
                        help="nets of the input pair, default HP HN")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    code = 0
    for path in arguments.gds:
        try:
            violations = check_file(path, arguments.cell, tuple(arguments.pair))
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            code = 2
            continue
        for violation in violations:
            print(f"{path}: {violation}")
        if violations:
            print(f"{path}: {RULE} fails, {len(violations)} violations")
            code = max(code, 1)
        else:
            print(f"{path}: {RULE} passes")
    return code


if __name__ == "__main__":
    sys.exit(main())
