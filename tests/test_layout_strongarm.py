# ----------------------------------------------------------------------------
# test_layout_strongarm.py   layout generator of the StrongARM comparator
# ----------------------------------------------------------------------------
from dataclasses import replace

import klayout.db as db
import pytest

import gds_probe

from temsa import comparator, guardring
from temsa.layout import build_kit, strongarm
from temsa.layout.sky130 import CONTACT_GATE, LAYERS

PORTS = ("INP", "INN", "SAMPLE", "CLK", "OUT", "OUTB", "VDD", "VSS")
NETS = PORTS + ("HP", "HN")
METALS = ("met1", "met2", "met3")
WIRING = ("li", "mcon", "met1", "via", "met2", "via2", "met3")


def _labels(layout, top):
    """{text} of the labels that lie on a shape of their own metal."""
    labelled = set()
    for metal in METALS:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.label"])).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if shape.is_text() and not (spot & drawn).is_empty():
                labelled.add(shape.text_string)
    return labelled


def _write(canvas, folder):
    path = folder / f"{canvas.cell.name}.gds"
    canvas.write(path)
    return path


def _row(layout, top):
    """(gate net, gate box in um) of the input devices, left to right."""
    found = guardring.input_devices(layout, top)
    devices = [device for net in found for device in found[net]]
    return [(device.net, device.box) for device in sorted(devices, key=lambda device: device.box[0])]


def _wiring_in_ring(layout, top, points):
    """li and met1 area in nm2, inside the guard ring's hole, of the net
    under each li point (um)."""
    holes = guardring.rings(guardring.substrate_tie(layout, top))
    assert len(holes) == 1
    hole = holes[0][0]
    l2n, regions = gds_probe.connectivity(layout, top, LAYERS, WIRING)

    areas = []
    for point in points:
        net = l2n.probe_net(regions["li"], db.DPoint(*point))
        assert net is not None, f"no li at {point}"
        areas.append(sum((l2n.shapes_of_net(net, regions[name], True) & hole).area()
                         for name in ("li", "met1")))
    return areas


@pytest.fixture(scope="module")
def record():
    return comparator.load_kit("sky130")


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    paths = build_kit("sky130", tmp_path_factory.mktemp("gds"))
    path = next(path for path in paths if path.stem == strongarm.CELL)
    return path, *gds_probe.read(path)


# ============================================================================
# Drawn cell
# ============================================================================

def test_cell_is_written(cell):
    path, layout, top = cell
    assert top.name == "strongarm"
    assert len(list(layout.top_cells())) == 1


def test_ports_and_held_nodes_labelled(cell):
    _, layout, top = cell
    assert set(NETS) <= _labels(layout, top)


def test_guard_ring_passes(cell):
    path, _, _ = cell
    assert guardring.check_file(path) == []


def test_units_in_abba_order(cell, record):
    _, layout, top = cell
    units = comparator.input_units(record)
    row = _row(layout, top)
    assert [net for net, _ in row] == ["HP", "HN", "HN", "HP"]
    assert [net for net, _ in row] == [unit.gate for unit in units]
    for (_, box), unit in zip(row, units):
        assert box[2] - box[0] == pytest.approx(unit.l)
        assert box[3] - box[1] == pytest.approx(unit.w)


def test_pair_row_is_mirrored(cell):
    # the gates of the pair lie mirrored about the row's centre
    _, layout, top = cell
    boxes = [box for _, box in _row(layout, top)]
    centre = (boxes[0][0] + boxes[-1][2]) / 2
    for left, right in zip(boxes, reversed(boxes)):
        assert left[0] - centre == pytest.approx(centre - right[2])


def test_pair_wiring_is_equal(cell):
    # li and met1 inside the guard ring: HP against HN at the gate contacts
    # of the first A and B units, DP against DN at their drain columns
    _, layout, top = cell
    (_, first), (_, second) = _row(layout, top)[:2]
    above = first[3] + strongarm.GATE_LINE / 1000
    middle = (first[1] + first[3]) / 2
    contact = CONTACT_GATE / 1000
    hp, hn, dp, dn = _wiring_in_ring(layout, top, [
        ((first[0] + first[2]) / 2, above), ((second[0] + second[2]) / 2, above),
        (first[0] - contact, middle), (second[2] + contact, middle)])
    assert hp > 0 and hp == hn
    assert dp > 0 and dp == dn


def test_dummies_take_the_input_size(cell, record):
    # six gates on the pair row's diffusion bottom, a dummy at each end
    _, layout, top = cell
    poly, diff = (db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in ("poly", "diff"))
    bottom = round(min(box[1] for _, box in _row(layout, top)) / layout.dbu)
    row = sorted((polygon.bbox() for polygon in (poly & diff).merged().each()
                  if polygon.bbox().bottom == bottom), key=lambda box: box.left)
    assert len(row) == 6
    size = record.devices["input"]
    for box in (row[0], row[-1]):
        assert box.width() * layout.dbu == pytest.approx(size.l)
        assert box.height() * layout.dbu == pytest.approx(size.w)


def test_mirrored_ports_carry_equal_wiring(cell):
    # li, met1 and met2 of each port against its mirror image, from the
    # met2 label of each
    _, layout, top = cell
    l2n, regions = gds_probe.connectivity(layout, top, LAYERS, WIRING)
    index = layout.layer(*LAYERS["met2.label"])
    points = {shape.text_string: shape.dtext.position() for shape in top.shapes(index).each() if shape.is_text()}

    def areas(text):
        net = l2n.probe_net(regions["met2"], points[text])
        assert net is not None, f"no met2 under {text}"
        return [l2n.shapes_of_net(net, regions[name], True).area() for name in ("li", "met1", "met2")]

    for first, second in (("INP", "INN"), ("OUT", "OUTB")):
        assert min(areas(first)) > 0
        assert areas(first) == areas(second)


# ============================================================================
# Channel stacks
# ============================================================================

def test_crossing_pair_lies_between_shields():
    spans = {"ON": (-1690, 1360), "OP": (-1360, 1690), "CLK": (-2960, 2960)}
    assert strongarm._stack(spans, "VSS", True) == [("CLK",), ("VSS",), ("ON",), ("OP",), ("VSS",)]
    assert strongarm._stack(spans, "VSS", False) == [("VSS",), ("ON",), ("OP",), ("VSS",), ("CLK",)]


def test_crossing_pairs_nest():
    spans = {"OP": (-1360, 1690), "ON": (-1690, 1360), "OUT": (-2160, 1150), "OUTB": (-1150, 2160)}
    assert strongarm._stack(spans, "VDD", True) == [("VDD",), ("ON",), ("OUT",), ("OUTB",), ("OP",), ("VDD",)]


def test_pair_apart_shares_a_track():
    spans = {"HP": (-2990, -240), "HN": (240, 2990), "CLK": (-2960, 2960)}
    stack = strongarm._stack(spans, "VSS", True)
    assert sorted(stack) == [("CLK",), ("HP", "HN")]


# ============================================================================
# Shortened first unit
# ============================================================================

def test_shortened_unit_draws(tmp_path, record):
    units = comparator.input_units(record)
    first = units[0]
    units = [comparator.Unit(first.name, first.gate, first.drain, first.w, record.kit.min_length)] + units[1:]
    path = _write(strongarm.draw(record, units), tmp_path)
    layout, top = gds_probe.read(path)
    assert guardring.check_file(path) == []
    assert set(NETS) <= _labels(layout, top)
    row = _row(layout, top)
    assert [net for net, _ in row] == ["HP", "HN", "HN", "HP"]
    lengths = [box[2] - box[0] for _, box in row]
    assert lengths == pytest.approx([record.kit.min_length] + [unit.l for unit in units[1:]])


# ============================================================================
# Refused inputs
# ============================================================================

def test_three_units_are_refused(record):
    units = comparator.input_units(record)[:3]
    with pytest.raises(ValueError, match="four units"):
        strongarm.draw(record, units)


def test_risers_on_one_slot_must_not_overlap(record, monkeypatch):
    # HP on TAIL's slot runs past the bottom of TAIL's riser
    slots = dict(strongarm.RISER_SLOTS, HP=(0,))
    monkeypatch.setattr(strongarm, "RISER_SLOTS", slots)
    with pytest.raises(ValueError, match="overlap on one slot"):
        strongarm.draw(record)


def test_unequal_unit_widths_are_refused(record):
    units = comparator.input_units(record)
    wider = [units[0], replace(units[1], w=units[1].w + 0.5)] + units[2:]
    with pytest.raises(ValueError, match="mixes widths"):
        strongarm.draw(record, wider)
