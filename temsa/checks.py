# ----------------------------------------------------------------------------
# checks.py   cell figures against hand calculations and second runs
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa.measure import ACCESS_DROP, INNER, PORTS, instance
from temsa.netlist import render
from temsa.spice import model_header, run
from temsa.spicedata import WRDATA_SETUP, read_wrdata

ACCESS_TOLERANCE  = 0.20     # relative
LEAKAGE_TOLERANCE = 0.05     # relative
SNM_TOLERANCE     = 0.005    # V
WRITE_STEP        = 0.010    # V, must write one step below, must hold one above
WRITE_RUNGS       = 5        # ladder points per step on each side
WRITE_STOP        = 100e-9   # s
WRITE_MAX_STEP    = 100e-12  # s
SEEVINCK_STEP     = 0.001    # fraction of the half supply, 1001 points

SUPPLY_NETS = ("VDDC", "WBL", "WBLB", "RBL")
DEVICE_LINE = re.compile(r"^X(M\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s*$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class CheckResult:
    name: str
    measured: float
    reference: float
    ratio: float
    tolerance: float
    unit: str


def compare(name, measured, reference, tolerance, unit, absolute=False):
    """Result of one check, raising when the two figures disagree.

    The tolerance is relative to the reference, or in the figures' own unit
    when absolute is set. The ratio is measured over reference in both cases.
    """
    for label, value in (("measured", measured), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{name}: {label} figure is {value!r}")
    if reference == 0:
        raise CheckError(f"{name}: reference figure is zero")
    ratio = measured / reference
    error = abs(measured - reference) if absolute else abs(ratio - 1.0)
    if error > tolerance:
        limit = f"{tolerance:g} {unit}" if absolute else f"{100 * tolerance:g} %"
        raise CheckError(f"{name}: {measured:.5g} {unit} against {reference:.5g} {unit}, "
                         f"ratio {ratio:.4g}, outside {limit}")
    return CheckResult(name, float(measured), float(reference), float(ratio), tolerance, unit)


# ---- Access time -----------------------------------------------------------

def check_access_time(figures, tolerance=ACCESS_TOLERANCE):
    """Access time against C * 0.1 V / I, I the simulated read current.

    I is taken with the bitline held at the supply, so the reference leaves
    out whatever slows the first part of the read in the transient.
    """
    reference = figures.bitline_load * ACCESS_DROP / figures.read_current
    return compare(f"access time of {figures.cell} at {figures.supply:g} V",
                   figures.access_time, reference, tolerance, "s")


# ---- Leakage ---------------------------------------------------------------

def cell_devices(record, cell):
    """(name, type, drain, gate, source, bulk, model, w, l) of every device."""
    devices = []
    for line in render(record, cell).splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match:
            name, drain, gate, source, bulk, model, width, length = match.groups()
            devices.append((name, record.devices[name].type, drain, gate, source, bulk,
                            model, width, length))
    if not devices:
        raise CheckError(f"no devices found in the {cell} netlist")
    return devices


def _node_levels(cell, supply, voltages):
    levels = {"VSS": 0.0, "WWL": 0.0, "RWL": 0.0}
    levels.update({net: supply for net in SUPPLY_NETS if net in PORTS[cell]})
    for node in INNER[cell]:
        levels[node.upper()] = voltages[node]
    return levels


def boundary_devices(devices, levels, supply):
    """Devices that carry current out of the supply nets in hold.

    Supply nets and every node joined to them through on devices form one
    group, and the supply current is the current that leaves the group. It
    leaves through the devices with terminals on both sides: off devices
    across their channel, and devices whose bulk or gate lies outside
    (junction leakage, GIDL, gate current). An nfet is on with its gate above
    half the supply, a pfet with its gate below. Each entry holds the device
    and its terminals in the group.
    """
    def is_on(device):
        gate = levels[device[3]]
        return gate > 0.5 * supply if device[1] == "nfet" else gate < 0.5 * supply

    # A pass that grows the group takes in the far node of at least one
    # device, and each device does so once at most. More than len(devices) + 1
    # passes point to a fault in the loop, which is raised rather than left
    # to hang.
    group = {net for net in SUPPLY_NETS if net in levels}
    for _ in range(len(devices) + 1):
        grown = False
        for device in devices:
            drain, source = device[2], device[4]
            if is_on(device) and (drain in group) != (source in group):
                group.update((drain, source))
                grown = True
        if not grown:
            break
    else:
        raise CheckError(f"the supply group still grows after {len(devices) + 1} passes "
                         f"for a device count of {len(devices)}")
    if "VSS" in group:
        raise CheckError("an on path joins the supply to VSS in hold")

    crossing = []
    for device in devices:
        inside = tuple(terminal for terminal, node in zip("dgsb", device[2:6]) if node in group)
        if 0 < len(inside) < 4:
            crossing.append((device, inside))
    return crossing


def _leakage_deck(record, process, temp, jobs):
    lines = [f"single-device leakage of {len(jobs)} off devices",
             model_header(record.kit.name, process, temp)]
    names = []
    for index, (device, inside, levels) in enumerate(jobs):
        name, _, drain, gate, source, bulk, model, width, length = device
        nets = []
        for terminal, node in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            net = f"n{index}{terminal}"
            nets.append(net)
            lines.append(f"v{index}{terminal} {net} 0 dc {levels[node]:.9g}")
        lines.append(f"X{name}_{index} {' '.join(nets)} {model} W={width} L={length}")
        names.append((f"leak{index}", "-(" + " + ".join(f"i(v{index}{terminal})" for terminal in inside) + ")"))

    # same tolerances as the operating points of measure_cells
    lines += [".control", "option gmin=1e-15 abstol=1e-15", "op"]
    for vector, expression in names:
        lines += [f"let {vector} = {expression}", f'echo "@{vector} = $&{vector}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [vector for vector, _ in names]


def check_leakage(record, process, temp, figures, folder, tolerance=LEAKAGE_TOLERANCE):
    """Leakage power against the sum of single-device currents.

    Each device that carries supply current runs in its own circuit with the
    terminal voltages of the measured hold state, and its current from the
    supply group is summed. The power is that sum times the supply, averaged
    over both states.
    """
    supply = figures.supply
    devices = cell_devices(record, figures.cell)
    jobs = []
    counts = []
    for voltages in figures.hold_voltages:
        levels = _node_levels(figures.cell, supply, voltages)
        crossing = boundary_devices(devices, levels, supply)
        jobs += [(device, inside, levels) for device, inside in crossing]
        counts.append(len(crossing))

    deck, names = _leakage_deck(record, process, temp, jobs)
    values = run(deck, folder, record.kit, expected=names)
    currents = [values[name] for name in names]
    totals = [sum(currents[:counts[0]]), sum(currents[counts[0]:])]
    reference = supply * sum(totals) / len(totals)
    return compare(f"leakage of {figures.cell} at {supply:g} V",
                   figures.leakage_power, reference, tolerance, "W")


# ---- Write margin ----------------------------------------------------------

def written(final, supply):
    """Index of the first rung that wrote, checking that the ladder splits once.

    final holds the end value of the attacked node on each rung, lowest
    bitline level first. Rungs below the split must write and rungs above
    must hold.
    """
    flipped = numpy.asarray(final, dtype=float) < 0.5 * supply
    if not flipped[0]:
        raise CheckError("the lowest rung did not write")
    if flipped[-1]:
        raise CheckError("the highest rung wrote")
    split = int(numpy.argmin(flipped))
    if numpy.any(flipped[split:]):
        raise CheckError("the ladder writes again above a rung that held")
    return split


def check_write_margin(record, process, temp, figures, folder, step=WRITE_STEP):
    """Write margin against DC-level transient writes around it.

    For both directions a ladder of fixed bitline levels from the found margin
    minus one step to plus one step, in fifths of a step, is written from the
    old state. One step below must write and one step above must hold. The
    reference is the middle of the last rung that wrote and the first that
    held, for the direction of the reported margin.
    """
    cell, supply = figures.cell, figures.supply
    offsets = numpy.linspace(-step, step, 2 * WRITE_RUNGS + 1)
    lines = [f"write ladder of {cell} at {supply:g} V",
             model_header(record.kit.name, process, temp),
             render(record, cell)]
    ics = []
    vectors = []
    ladders = []
    for direction, (port, stored, node) in enumerate((("WBL", 1, "q"), ("WBLB", 0, "qb"))):
        levels = figures.write_margins[direction] + offsets
        ladders.append(levels)
        for rung, level in enumerate(levels):
            name = f"d{direction}r{rung}"
            drive = {"WBL": supply, "WBLB": supply, "WWL": supply, "VDDC": supply}
            if "RBL" in PORTS[cell]:
                drive.update(RBL=supply, RWL=0.0)
            drive[port] = float(level)
            lines += instance(name, cell, drive)
            high, low = ("q", "qb") if stored else ("qb", "q")
            ics.append(f".ic v(x{name}.{high})={supply:.6g} v(x{name}.{low})=0")
            vectors.append(f"v(x{name}.{node})")
    lines += ics
    lines += [".control", *WRDATA_SETUP,
              f"tran {WRITE_MAX_STEP:g} {WRITE_STOP:g} 0 {WRITE_MAX_STEP:g}",
              f"wrdata ladder.txt {' '.join(vectors)}", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, record.kit)

    data = read_wrdata(Path(folder) / "ladder.txt", vectors)
    bounds = []
    for direction, levels in enumerate(ladders):
        final = [data[vector][-1] for vector in vectors[direction * len(levels):
                                                        (direction + 1) * len(levels)]]
        try:
            split = written(final, supply)
        except CheckError as error:
            raise CheckError(f"write ladder {direction} of {cell} at {supply:g} V: {error}") from None
        bounds.append(0.5 * (levels[split - 1] + levels[split]))

    chosen = int(numpy.argmin(figures.write_margins))
    return compare(f"write margin of {cell} at {supply:g} V", figures.write_margins[chosen],
                   bounds[chosen], step, "V", absolute=True)


# ---- SNM by Seevinck's method ----------------------------------------------

def seevinck_flip(noise, node, supply, stored):
    """Noise at which a cell started in the stored state loses it.

    Taken as the middle of the last point that held and the first that
    flipped. The state must hold at the first point and be lost by the last.
    """
    noise = numpy.asarray(noise, dtype=float)
    node = numpy.asarray(node, dtype=float)
    if noise.size != node.size or noise.size < 3:
        raise CheckError("noise and node sweeps differ in length or are too short")
    lost = node < 0.5 * supply if stored else node > 0.5 * supply
    if lost[0]:
        raise CheckError(f"the cell does not hold its stored {stored} without noise")
    if not lost[-1]:
        raise CheckError(f"the stored {stored} survives {noise[-1]:.4g} V of noise")
    after = int(numpy.argmax(lost))
    return float(0.5 * (noise[after - 1] + noise[after]))


def check_hold_snm(record, process, temp, figures, folder, tolerance=SNM_TOLERANCE):
    """Hold SNM against Seevinck's two-inverter circuit with series noise.

    The core is drawn as two inverters from M1 to M4 of the record, each with
    a DC noise source in series with its input, the two of opposite sense so
    that both push the same state towards the other. The noise is swept up
    from 0 and the least noise at which a state is lost is the SNM.
    """
    reference = _seevinck(record, process, temp, figures.supply, folder, access=False)
    return compare(f"hold SNM of {figures.cell} at {figures.supply:g} V", figures.hold_snm,
                   reference, tolerance, "V", absolute=True)


def check_read_snm(record, process, temp, figures, folder, tolerance=SNM_TOLERANCE):
    """6T read SNM of the core against the same circuit with M5 and M6 on.

    Each storage node of Seevinck's circuit also carries its access device
    with the wordline and the write bitline at the supply, as in a 6T read.
    The figure compared is the core read SNM, which is the read SNM of the 6T.
    """
    reference = _seevinck(record, process, temp, figures.supply, folder, access=True)
    return compare(f"6T read SNM of {figures.cell} at {figures.supply:g} V",
                   figures.core_read_snm, reference, tolerance, "V", absolute=True)


def _seevinck(record, process, temp, supply, folder, access):
    half = 0.5 * supply
    names = ("M1", "M2", "M3", "M4") + (("M5", "M6") if access else ())
    devices = {name: (record.model(name), record.devices[name]) for name in names}

    def fet(name, drain, gate, source, bulk):
        model, device = devices[name]
        size = record.kit.geometry(f"{device.w:.4g}", f"{device.l:.4g}")
        return f"X{name}_{drain} {drain} {gate} {source} {bulk} {model} {size}"

    label = "read" if access else "hold"
    lines = [f"Seevinck {label} SNM at {supply:g} V",
             model_header(record.kit.name, process, temp),
             f"vdd vdd 0 dc {supply:.6g}",
             "vsweep sweep 0 dc 0"]
    # copy 1 starts with Q high, copy 0 with Q low
    for stored, sense in ((1, -1.0), (0, 1.0)):
        q, qb, gate_qb, gate_q = f"q{stored}", f"qb{stored}", f"a{stored}", f"b{stored}"
        lines += [fet("M1", qb, gate_qb, "0", "0"), fet("M2", qb, gate_qb, "vdd", "vdd"),
                  fet("M3", q, gate_q, "0", "0"), fet("M4", q, gate_q, "vdd", "vdd"),
                  f"e{gate_qb} {gate_qb} {q} sweep 0 {sense * half:.6g}",
                  f"e{gate_q} {gate_q} {qb} sweep 0 {-sense * half:.6g}"]
        if access:
            lines += [fet("M5", qb, "vdd", "vdd", "0"), fet("M6", q, "vdd", "vdd", "0")]
    lines += [f".nodeset v(q1)={supply:.6g} v(qb1)=0 v(q0)=0 v(qb0)={supply:.6g}",
              ".control", *WRDATA_SETUP,
              f"dc vsweep 0 1 {SEEVINCK_STEP}",
              "wrdata seevinck.txt v(q1) v(q0)", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, record.kit)

    data = read_wrdata(Path(folder) / "seevinck.txt", ["v-sweep", "v(q1)", "v(q0)"])
    noise = data["v-sweep"] * half
    return min(seevinck_flip(noise, data["v(q1)"], supply, 1),
               seevinck_flip(noise, data["v(q0)"], supply, 0))

