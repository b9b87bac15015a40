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
        opening = start + comparator.SAMPLE_RISE + comparator.EDGE + comparator.SAMPLE_WIDTH
        clock = opening + comparator.CLOCK_DELAY + comparator.EDGE / 2
        return cls(opening, clock, DECISIONS * comparator.PERIOD)


def static_deck(header, cells_text, vdd, level, differential, waves=True):
    period = comparator.PERIOD
    edge = comparator.EDGE
    sample = (f"pulse(0 {vdd:g} {comparator.SAMPLE_RISE:g} {edge:g} {edge:g} "
              f"{comparator.SAMPLE_WIDTH:g} {period:g})")
    clock_rise = comparator.SAMPLE_RISE + edge + comparator.SAMPLE_WIDTH + comparator.CLOCK_DELAY
    clock = f"pulse(0 {vdd:g} {clock_rise:g} {edge:g} {edge:g} {comparator.CLOCK_WIDTH:g} {period:g})"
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
        "xdut inp inn sample clk out outb vdd 0 strongarm",
        ".control",
        *WRDATA_SETUP,
        f"tran 1p {DECISIONS * period:g}",
    ]
    timing = Timing.last()
    if waves:
        lines += [f"wrdata {WAVES_FILE} " + " ".join(WAVES[1:])]
    lines += [
        f"meas tran heldp find v(xdut.hp) at={timing.clock - edge:g}",
        f"meas tran heldn find v(xdut.hn) at={timing.clock - edge:g}",
        f"meas tran outlate find v(out) at={DECISIONS * period - edge:g}",
        'echo "@heldp = $&heldp"',
        'echo "@heldn = $&heldn"',
        'echo "@outlate = $&outlate"',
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
    return StaticFigures(line, held, kicked, tail, decision, figures["outlate"], energy,
                         (figures["heldp"], figures["heldn"]))


def static_run(record, corner, mode, differential, folder, cell_text=None, mismatch_seed=None):
    cell_record = load_cell_record(record.kit.name)
    level = common_mode(cell_record.detector_swing, corner.vdd, mode)
    header = model_header(record.kit.name, corner.process, corner.temp, mismatch=mismatch_seed is not None)
    if mismatch_seed is not None:
        header += f".option seed={mismatch_seed}\n"
    cells_text = cell_text if cell_text is not None else render_strongarm(record)
    deck = static_deck(header, cells_text, corner.vdd, level, differential)
    figures = run(deck, folder, record.kit, expected=("heldp", "heldn", "outlate"))
    result = read_static(folder, corner.vdd, figures)
    for wave, meas in zip(result.held, result.meas_held):
        if abs(wave - meas) > READ_TOLERANCE:
            raise ComparatorRunError(f"{folder}: held level {wave:.6f} V from the waves against "
                                     f"{meas:.6f} V from meas")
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
    """Offset of one mismatch sample from the signoff offset bench, V."""
    bench = (ROOT / "benches" / record.kit.name / "offset.sp").read_text()
    header = model_header(record.kit.name, corner.process, corner.temp, mismatch=True)
    header += f".option seed={seed}\n.param vdd = {corner.vdd:g}\n"
    cells_text = cell_text if cell_text is not None else render_strongarm(record)
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, header, cells_text, body, ".end", ""])
    run(deck, folder, record.kit)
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
