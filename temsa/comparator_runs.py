# ----------------------------------------------------------------------------
# comparator_runs.py   comparator design runs for the datasheet
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa import comparator
from temsa.devices import DeviceError, find_corner, load_corners
from temsa.first_order import _table
from temsa.kits import KitError
from temsa.measure import MeasureError, crossing
from temsa.netlist import render_strongarm
from temsa import overvoltage
from temsa.record import ROOT, RecordError
from temsa.record import load_kit as load_cell_record
from temsa.series import finite_series
from temsa.spice import SpiceError, model_header, run
from temsa.spicedata import WRDATA_SETUP, SpiceDataError, read_wrdata

DEFAULT_FOLDER = ROOT / "build" / "comparator_runs"
COMMON_MODES   = ("k0", "k7")
OVERDRIVE      = 1e-3          # V, half a ramp step, the least the offset bench resolves
FORCED         = 0.2           # V, first decision of the static bench, INN high
WAVES_FILE     = "static.txt"
NODES_FILE     = "nodes.txt"
CELL_FILE      = "strongarm.spice"
INSTANCE       = "xdut inp inn sample clk out outb vdd 0 strongarm"
WAVES          = ("time", "v(inp)", "v(inn)", "v(xdut.hp)", "v(xdut.hn)", "v(xdut.op)", "v(xdut.on)",
                  "v(xdut.tail)", "v(out)", "i(vdd)")
DECISIONS      = 3
READ_TOLERANCE = 20e-6         # V, meas against the waves
BISECTION_STEPS = 12
HELD_SIDE_LOAD = {"inp": 80e-15, "inn": 40e-15}

# ---- Hand values -----------------------------------------------------------
# Gate oxide capacitance and thresholds of the SKY130 core devices, for the
# hand estimates of the held-input error only.

COX   = 8.3e-3       # F/m2, 4.15 nm of oxide
VTH_N = 0.45         # V, with the held node's source bias left out
VTH_P = 0.45         # V, magnitude


class ComparatorRunError(RuntimeError):
    pass


def common_mode(record_swing, vdd, mode):
    """Input common mode of the k = 0 or the k = 7 threshold, V."""
    if mode == "k0":
        return vdd * (1 - record_swing / 16)
    if mode == "k7":
        return vdd * (1 - 7.5 / 16)
    raise ComparatorRunError(f"unknown common mode '{mode}'")


# ---- Static bench ----------------------------------------------------------
# Three decisions on the offset bench's clocking: the first with INN FORCED
# above INP, so OUT starts low, then two at the differential under study. The
# last one is read, because at the k = 7 common mode the held nodes settle
# over more than one sampling window after the forced decision.

@dataclass(frozen=True)
class Timing:
    opening: float
    clock: float
    stop: float

    @classmethod
    def last(cls):
        start = (DECISIONS - 1) * comparator.PERIOD
        clock = start + comparator.CLOCK_RISE + comparator.EDGE / 2
        return cls(start + comparator.OPENING, clock, DECISIONS * comparator.PERIOD)


def static_deck(header, cells_text, vdd, level, differential, nodes=()):
    period = comparator.PERIOD
    edge = comparator.EDGE
    sample = (f"pulse(0 {vdd:g} {comparator.SAMPLE_RISE:g} {edge:g} {edge:g} "
              f"{comparator.SAMPLE_WIDTH:g} {period:g})")
    clock = f"pulse(0 {vdd:g} {comparator.CLOCK_RISE:g} {edge:g} {edge:g} {comparator.CLOCK_WIDTH:g} {period:g})"
    first, second = -FORCED, differential
    lines = [
        "* comparator static bench",
        header,
        cells_text,
        f"vdd    vdd    0 {vdd:g}",
        f"vsample sample 0 {sample}",
        f"vclk   clk    0 {clock}",
        f"vp     srcp   0 pwl(0 {level + first / 2:.6g} {period:g} {level + first / 2:.6g} "
        f"{period + edge:g} {level + second / 2:.6g})",
        f"vn     srcn   0 pwl(0 {level - first / 2:.6g} {period:g} {level - first / 2:.6g} "
        f"{period + edge:g} {level - second / 2:.6g})",
        f"rinp   srcp   inp 1k",
        f"cinp   inp    0   {HELD_SIDE_LOAD['inp']:g}",
        f"rinn   srcn   inn 2k",
        f"cinn   inn    0   {HELD_SIDE_LOAD['inn']:g}",
        INSTANCE,
        "bsplit split  0   v = abs(v(xdut.op) - v(xdut.on))",
        ".control",
        *WRDATA_SETUP,
        f"tran 1p {DECISIONS * period:g}",
        f"wrdata {WAVES_FILE} " + " ".join(WAVES[1:]),
    ]
    if nodes:
        lines.append(f"wrdata {NODES_FILE} " + " ".join(nodes))
    timing = Timing.last()
    lines += [
        f"meas tran heldp find v(xdut.hp) at={timing.clock - edge:g}",
        f"meas tran heldn find v(xdut.hn) at={timing.clock - edge:g}",
        f"meas tran outlate find v(out) at={DECISIONS * period - edge:g}",
        # a failed meas leaves the -1 in place
        "let parted = -1",
        f"meas tran parted when v(split)={vdd / 2:g} rise=1 from={timing.clock:g}",
        f"meas tran drawn integ i(vdd) from={timing.stop - period:g} to={timing.stop:g}",
        'echo "@heldp = $&heldp"',
        'echo "@heldn = $&heldn"',
        'echo "@outlate = $&outlate"',
        'echo "@parted = $&parted"',
        'echo "@drawn = $&drawn"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class StaticFigures:
    line: tuple            # V, INP and INN at the opening
    held: tuple            # V, HP and HN just before the clock
    kicked: tuple          # V, HP and HN a quarter of a clock width after the clock
    tail: float            # V, the pair's sources at the same time
    decision: object       # s, clock to OP and ON half vdd apart, None if they never part
    out: float             # V, OUT at the end of the last decision
    energy: float          # J, drawn from VDD over the last decision
    meas_held: tuple       # V, ngspice's own reading of held
    meas_decision: object  # s, and of decision
    meas_energy: float     # J, and of energy


def _series(values, label):
    return finite_series(values, label, 2, ComparatorRunError)


def read_static(folder, vdd, figures):
    try:
        waves = read_wrdata(Path(folder) / WAVES_FILE, WAVES)
    except SpiceDataError as error:
        raise ComparatorRunError(str(error)) from None
    time = _series(waves["time"], "time")
    timing = Timing.last()

    def at(name, moment):
        return float(numpy.interp(moment, time, _series(waves[name], name)))

    line = (at("v(inp)", timing.opening), at("v(inn)", timing.opening))
    before = timing.clock - comparator.EDGE
    held = (at("v(xdut.hp)", before), at("v(xdut.hn)", before))
    middle = timing.clock + comparator.CLOCK_WIDTH / 4
    kicked = (at("v(xdut.hp)", middle), at("v(xdut.hn)", middle))
    tail = at("v(xdut.tail)", middle)
    start = numpy.searchsorted(time, timing.clock)
    split = numpy.abs(_series(waves["v(xdut.op)"], "op") - _series(waves["v(xdut.on)"], "on"))
    try:
        decision = crossing(time[start:], split[start:], vdd / 2, rising=True) - timing.clock
    except MeasureError:
        decision = None
    window = time >= timing.stop - comparator.PERIOD
    current = _series(waves["i(vdd)"], "i(vdd)")
    # the source's current flows into its positive node, so the drawn charge is its negative
    energy = -vdd * float(numpy.trapezoid(current[window], time[window]))
    parted = figures["parted"] if figures["parted"] >= 0 else None
    return StaticFigures(line, held, kicked, tail, decision, figures["outlate"], energy,
                         (figures["heldp"], figures["heldn"]),
                         None if parted is None else parted - timing.clock, -vdd * figures["drawn"])


def static_run(record, corner, mode, differential, folder, cell_text=None, mismatch_seed=None, nodes=()):
    cell_record = load_cell_record(record.kit.name)
    level = common_mode(cell_record.detector_swing, corner.vdd, mode)
    header = model_header(record.kit.name, corner.process, corner.temp, mismatch=mismatch_seed is not None)
    if mismatch_seed is not None:
        header += f".option seed={mismatch_seed}\n"
    cells_text = cell_text if cell_text is not None else render_strongarm(record)
    deck = static_deck(header, cells_text, corner.vdd, level, differential, nodes)
    # a mismatch sample starts as signoff does, so the seed draws signoff's own sample
    figures = run(deck, folder, record.kit, expected=("heldp", "heldn", "outlate", "parted", "drawn"),
                  may_miss=("parted",), signoff_start=mismatch_seed is not None)
    result = read_static(folder, corner.vdd, figures)
    for wave, meas in zip(result.held, result.meas_held):
        if abs(wave - meas) > READ_TOLERANCE:
            raise ComparatorRunError(f"{folder}: held level {wave:.6f} V from the waves against "
                                     f"{meas:.6f} V from meas")
    if (result.decision is None) != (result.meas_decision is None):
        raise ComparatorRunError(f"{folder}: the waves and meas disagree on whether OP and ON part")
    return result


# ---- Hand estimates of the held-input error --------------------------------

def _gate(device):
    return COX * device.w * device.l * 1e-12


def held_capacitance(record):
    """F, the hold device and the pair's gate on one side, both inverted."""
    return _gate(record.devices["hold"]) + 2 * _gate(record.devices["input"])


def switch_step_hand(record, vdd, level):
    """V, held node move at the opening: half of each switch half's channel
    charge, electrons from the nfet and holes from the pfet."""
    electrons = _gate(record.devices["switch_n"]) * max(vdd - level - VTH_N, 0.0)
    holes = _gate(record.devices["switch_p"]) * max(level - VTH_P, 0.0)
    return (holes - electrons) / 2 / held_capacitance(record)


def kickback_hand(record, level, tail):
    """V, held node move when the pair's channels form at the clock, the
    channel charge drawn from the hold capacitor alone."""
    side = 2 * _gate(record.devices["input"])
    charge = side * max(level - tail - VTH_N, 0.0)
    return -charge / (_gate(record.devices["hold"]) + side)


def short_unit_hand(record, kicked, tail):
    """V, offset with the first unit at the kit's minimum length: the square
    law with the HP side's strength raised by the unit's length ratio, at the
    pair's overdrive of the nominal run."""
    unit = record.devices["input"]
    ratio = (unit.l / record.kit.min_length + 1) / 2
    overdrive = kicked - tail - VTH_N
    if overdrive <= 0:
        raise ComparatorRunError(f"the pair has no overdrive ({overdrive:.3f} V)")
    return -overdrive * (1 - 1 / math.sqrt(ratio))


# ---- Ramp against bisection ------------------------------------------------

def ramp_offset(record, corner, mode, seed, folder, cell_text=None):
    """Offset of one mismatch sample from the signoff offset bench, V,
    started as signoff starts it, so a seed gives signoff's own sample."""
    bench = (ROOT / "benches" / record.kit.name / "offset.sp").read_text()
    header = model_header(record.kit.name, corner.process, corner.temp, mismatch=True)
    header += f".option seed={seed}\n.param vdd = {corner.vdd:g}\n"
    cells_text = cell_text if cell_text is not None else render_strongarm(record)
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, header, cells_text, body, ".end", ""])
    run(deck, folder, record.kit, signoff_start=True)
    name = f"offset_{mode}_mv"
    text = (Path(folder) / "deck.out").read_text()
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(name + " =")]
    if len(values) != 1:
        raise ComparatorRunError(f"{folder}: the ramp printed {len(values)} values of {name}")
    return float(values[0]) * 1e-3


def bisection_offset(record, corner, mode, seed, folder, span=comparator.SPAN, steps=BISECTION_STEPS,
                     cell_text=None):
    """Offset of one mismatch sample by bisection of static runs, V; each
    step reads OUT at the end of its last decision."""
    low, high = -span, span
    for step in range(steps):
        middle = (low + high) / 2
        result = static_run(record, corner, mode, middle, Path(folder) / f"step{step}",
                            cell_text=cell_text, mismatch_seed=seed)
        if result.out > corner.vdd / 2:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ---- Terminal voltages -----------------------------------------------------

def overvoltage_run(record, corner, mode, folder, limit):
    """Report of the overvoltage check on the static bench's three decisions
    with no differential, every node of the cell written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / CELL_FILE
    cell.write_text(render_strongarm(record))
    try:
        subcircuit = overvoltage.read_netlist(cell, "strongarm")
        prefix, connections = overvoltage.parse_instance(INSTANCE, subcircuit)
        nodes = list(overvoltage.needed_columns(subcircuit, prefix, connections))
        static_run(record, corner, mode, 0.0, folder, nodes=nodes)
        return overvoltage.check(cell, "strongarm", INSTANCE, folder / NODES_FILE, limit)
    except overvoltage.OvervoltageError as error:
        raise ComparatorRunError(str(error)) from None


def pair_peak(stress, pair):
    return next(peak for peak in stress.peaks if peak.pair == pair)


def stress_rows(reports):
    """Table rows of the device with the largest peak of each terminal pair,
    per common mode, each marked against the report's limit."""
    rows = []
    for mode, report in reports.items():
        for pair, _, _ in overvoltage.PAIRS:
            stress = max(report.devices, key=lambda item: pair_peak(item, pair).value)
            peak = pair_peak(stress, pair)
            rows.append([mode, f"v{pair}", stress.device.name, f"{peak.value:.3f}",
                         f"{peak.time * 1e9:.3f}",
                         "above" if peak.value > report.limit + overvoltage.TOLERANCE else "within"])
    return rows


# ---- Datasheet runs --------------------------------------------------------

DATASHEET_CORNERS = ("tt", "ss_cold", "ff_hot")
STRESS_CORNER     = "ff_hot"
RAMP_SEED         = 1
FAULT_SPAN        = 0.3         # V


def _static_rows(record, corners, folder, jobs):
    """Nominal flip point by bisection, then the static figures one
    OVERDRIVE past it, for each corner and common mode."""
    def one(name, mode):
        corner = find_corner(corners, name)
        here = Path(folder) / f"{name}_{mode}"
        flip = bisection_offset(record, corner, mode, None, here / "bisection")
        figures = static_run(record, corner, mode, flip + OVERDRIVE, here / "static")
        return name, mode, corner, flip, figures

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        work = [pool.submit(one, name, mode) for name in DATASHEET_CORNERS for mode in COMMON_MODES]
        return [job.result() for job in work]


def design_runs(kit_name, folder, jobs=6):
    record = comparator.load_kit(kit_name)
    cell_record = load_cell_record(kit_name)
    corners = load_corners(kit_name)
    folder = Path(folder)
    blocks = []

    # static figures and hand estimates
    rows, hand_rows, nominal = [], [], {}
    for name, mode, corner, flip, figures in _static_rows(record, corners, folder / "static", jobs):
        level = common_mode(cell_record.detector_swing, corner.vdd, mode)
        switch = [held - line for held, line in zip(figures.held, figures.line)]
        kick = [kicked - held for kicked, held in zip(figures.kicked, figures.held)]
        decision = "none" if figures.decision is None else f"{figures.decision * 1e12:.0f}"
        rows.append([name, mode, f"{level:.3f}", f"{flip * 1e3:+.2f}", f"{switch[0] * 1e3:+.1f}",
                     f"{(switch[0] - switch[1]) * 1e3:+.2f}", f"{kick[0] * 1e3:+.0f}",
                     f"{(kick[0] - kick[1]) * 1e3:+.1f}", decision, f"{figures.energy * 1e15:.0f}"])
        hand_rows.append([name, mode, f"{switch[0] * 1e3:+.1f}",
                          f"{switch_step_hand(record, corner.vdd, level) * 1e3:+.1f}",
                          f"{kick[0] * 1e3:+.0f}",
                          f"{kickback_hand(record, sum(figures.held) / 2, figures.tail) * 1e3:+.0f}",
                          f"{figures.tail:.3f}"])
        if name == "tt":
            nominal[mode] = figures
    blocks.append(f"Static bench on the schematic, nominal models, {OVERDRIVE * 1e3:g} mV past the "
                  f"flip point found by bisection\n"
                  + _table(["corner", "mode", "common V", "flip mV", "switch mV", "switch diff mV",
                            "kick mV", "kick diff mV", "decision ps", "energy fJ"], rows))
    blocks.append("Held-input error against the hand estimates (channel charge over the held capacitance)\n"
                  + _table(["corner", "mode", "switch mV", "hand mV", "kick mV", "hand mV", "tail V"],
                           hand_rows))

    # shortened first unit, on the schematic
    units = comparator.input_units(record)
    first = units[0]
    short = [comparator.Unit(first.name, first.gate, first.drain, first.w, record.kit.min_length)] + units[1:]
    short_text = render_strongarm(record, units=short)
    tt = find_corner(corners, "tt")

    def fault(mode):
        return bisection_offset(record, tt, mode, None, folder / f"short_{mode}", span=FAULT_SPAN,
                                cell_text=short_text)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        faulty = dict(zip(COMMON_MODES, pool.map(fault, COMMON_MODES)))
    rows = []
    for mode in COMMON_MODES:
        figures = nominal[mode]
        hand = short_unit_hand(record, sum(figures.kicked) / 2, figures.tail)
        rows.append([mode, f"{faulty[mode] * 1e3:+.1f}", f"{hand * 1e3:+.1f}"])
    blocks.append(f"First input unit at {record.kit.min_length:g} um, tt, nominal models, bisection over "
                  f"+-{FAULT_SPAN * 1e3:g} mV, against the square law at the nominal run's overdrive\n"
                  + _table(["mode", "offset mV", "hand mV"], rows))

    # one mismatch sample, ramp against bisection
    def sample(mode):
        ramp = ramp_offset(record, tt, mode, RAMP_SEED, folder / f"ramp_{mode}")
        bisected = bisection_offset(record, tt, mode, RAMP_SEED, folder / f"bisection_{mode}")
        return ramp, bisected

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        pairs = dict(zip(COMMON_MODES, pool.map(sample, COMMON_MODES)))
    rows = [[mode, f"{ramp * 1e3:+.2f}", f"{bisected * 1e3:+.2f}", f"{(ramp - bisected) * 1e3:+.2f}"]
            for mode, (ramp, bisected) in pairs.items()]
    blocks.append(f"Mismatch sample of seed {RAMP_SEED} at tt, offset bench ramp against "
                  f"{BISECTION_STEPS} bisection steps\n"
                  + _table(["mode", "ramp mV", "bisection mV", "difference mV"], rows))

    # largest terminal voltages at the highest supply
    try:
        limit = overvoltage.kit_limit(kit_name)
    except overvoltage.OvervoltageError as error:
        raise ComparatorRunError(str(error)) from None
    stress_corner = find_corner(corners, STRESS_CORNER)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        reports = dict(zip(COMMON_MODES, pool.map(
            lambda mode: overvoltage_run(record, stress_corner, mode, folder / f"stress_{mode}", limit),
            COMMON_MODES)))
    rows = stress_rows(reports)
    blocks.append(f"Largest terminal voltage of any device at {STRESS_CORNER}, static bench with no "
                  f"differential, every node over its three decisions, against {limit:g} V\n"
                  + _table(["mode", "pair", "device", "peak V", "at ns", "limit"], rows))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.comparator_runs",
                                     description="comparator design runs for the datasheet")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER))
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        print(design_runs(arguments.kit, arguments.folder, arguments.jobs), end="")
    except (KitError, RecordError, DeviceError, SpiceError, ComparatorRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
