# ----------------------------------------------------------------------------
# readport.py   whole-cell read bench and read-stack Monte Carlo
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

import numpy

from temsa.measure import MeasureError, crossing
from temsa.series import finite_series

# ---- Whole-cell bench ------------------------------------------------------
# Eight array cells storing 1 discharge RBL and eight replica cells discharge
# TBL, each line loaded by LINE_LOAD and precharged to vdd by a kit pfet that
# is released before the shared read wordline rises.

CELLS_PER_LINE   = 8
LINE_LOAD        = 40e-15       # F
PRECHARGE_WIDTH  = 1.0          # um, at the kit's minimum length
PRECHARGE_OFF    = 0.5e-9       # s, precharge gate starts to rise
WORDLINE_START   = 1.0e-9       # s
EDGE             = 20e-12       # s, precharge and wordline edges
BENCH_STOP       = 4.0e-9       # s
BENCH_STEP       = 2e-12        # s
BENCH_FILE       = "lines.txt"
SWINGS           = tuple(round(0.25 + 0.01 * index, 2) for index in range(16))

ARRAY, TIMING, TIED = "rp_rbl", "rp_tbl", "rp_gbl"
WORDLINE = "rp_rwl"
WAVES = (f"v({ARRAY})", f"v({TIMING})", f"v({WORDLINE})", "v(xrpa0.q)")
TIED_WAVE = f"v({TIED})"

# ---- Read-stack Monte Carlo ------------------------------------------------
# At the top threshold (k = 7) count 8 on RBL is judged against 2k + 1 cells
# on twice the capacitance, so one cell's current sigma enters the step
# error sqrt(8 + 15 / 4) = 3.43 times.

MISMATCH_SAMPLES = 200
TOP_THRESHOLD    = 7
SIGMAS           = 3
MISMATCH_PREFIX  = "ms"


class ReadPortError(ValueError):
    pass


# ---- Deck pieces -----------------------------------------------------------

def tied_replica(replica_text):
    """replica_8t text with M7's gate moved from Q to VDDC, as a new subcircuit.

    Design runs only: it stands for a replica whose read pull-down sees a
    firm gate, which the array cell never has.
    """
    text = replica_text.replace("replica_8t", "replica_tied")
    text, count = re.subn(r"^(XM7\s+\S+\s+)Q(\s)", r"\1VDDC\2", text, flags=re.M)
    if count != 1:
        raise ReadPortError("replica_8t has no M7 line with its gate on Q")
    return text


def bench_lines(kit, tied=False):
    """Netlist of the whole-cell bench, sizes and supplies from deck parameters."""
    lines = ["* ---- Whole cells, array line and timing line ----",
             f"vrp_pre rp_pre 0 pwl(0 0 {PRECHARGE_OFF:g} 0 {PRECHARGE_OFF + EDGE:g} {{vdd}})",
             f"v{WORDLINE} {WORDLINE} 0 pwl(0 0 {WORDLINE_START:g} 0 "
             f"{WORDLINE_START + EDGE:g} {{vdd}})"]
    lines_used = [(ARRAY, "a", "bitcell_8t"), (TIMING, "t", "replica_8t")]
    if tied:
        lines_used.append((TIED, "g", "replica_tied"))
    for net, letter, cell in lines_used:
        lines += [f"xrpp{letter} {net} rp_pre vdd vdd {kit.pfet} "
                  f"{kit.geometry(f'{PRECHARGE_WIDTH:g}', f'{kit.min_length:g}')}",
                  f"crp{letter} {net} 0 {LINE_LOAD:g}"]
        lines += [f"xrp{letter}{row} vdd vdd {net} 0 {WORDLINE} vcim 0 {cell}"
                  for row in range(CELLS_PER_LINE)]
    lines.append(".ic " + " ".join(f"v(xrpa{row}.q)={{vcim}} v(xrpa{row}.qb)=0"
                                   for row in range(CELLS_PER_LINE)))
    return lines


def bench_analysis(tied=False):
    waves = WAVES + ((TIED_WAVE,) if tied else ())
    return [f"tran {BENCH_STEP:g} {BENCH_STOP:g} 0 {BENCH_STEP:g}",
            f"wrdata {BENCH_FILE} {' '.join(waves)}"]


def mismatch_lines(kit, samples=MISMATCH_SAMPLES):
    """Read stacks with RBL and RWL at vdd and the gate of M7 at VDD_cim."""
    lines = ["* ---- Read stacks for the mismatch samples ----",
             "vms_q   ms_q   0 {vcim}",
             "vms_rwl ms_rwl 0 {vdd}"]
    for index in range(samples):
        lines += [f"v{MISMATCH_PREFIX}{index} ms_d{index} 0 {{vdd}}",
                  f"xms7_{index} ms_d{index} ms_q ms_t{index} 0 {kit.nfet} {kit.geometry('{w7}', '{l7}')}",
                  f"xms8_{index} ms_t{index} ms_rwl 0 0 {kit.nfet} {kit.geometry('{w8}', '{l8}')}"]
    return lines


def mismatch_analysis(samples=MISMATCH_SAMPLES):
    lines = ["op"]
    for index in range(samples):
        name = f"{MISMATCH_PREFIX}{index}"
        lines += [f"let {name} = -i(v{name})", f'echo "@{name} = $&{name}"']
    return lines


# ---- Line figures ----------------------------------------------------------

@dataclass(frozen=True)
class Trip:
    swing: float        # share of vdd
    window: float       # s, wordline 50 % to the detector trip
    tracking: float     # steps, RBL less TBL at the trip
    step: float         # V, RBL drop at the opening of the switches over 8


@dataclass(frozen=True)
class LineFigures:
    vdd: float
    trips: tuple        # one Trip for each swing that TBL reached, in order
    q_least: float      # V, least Q of an array cell once the wordline rises
    tied: tuple = ()    # RBL less the tied-replica line at each trip, in steps

    def trip(self, swing):
        for entry in self.trips:
            if abs(entry.swing - swing) < 1e-9:
                return entry
        return None


def _falls(time, values, level, start):
    """First time from index start at which values falls to level, or None."""
    try:
        return crossing(time[start:], values[start:], level, rising=False)
    except MeasureError:
        return None


def line_figures(time, array, timing, wordline, q, vdd, loop_delay, tied=None,
                 swings=SWINGS, cells=CELLS_PER_LINE):
    """Trip, tracking and step of the whole-cell bench at each detector swing.

    The detector trips when TBL falls to (1 - swing) vdd. The switches open
    loop_delay later, and the step is the fall of RBL from vdd by then,
    shared over the cells. The tracking error is taken in that step. A swing
    that TBL does not reach, or whose opening falls past the end of the run,
    ends the list.
    """
    series = [finite_series(values, label, 3, ReadPortError) for values, label in
              ((time, "time"), (array, "array line"), (timing, "timing line"),
               (wordline, "wordline"), (q, "storage node"))]
    if tied is not None:
        series.append(finite_series(tied, "tied-replica line", 3, ReadPortError))
    time = series[0]
    if any(values.size != time.size for values in series):
        raise ReadPortError("the waveforms differ in length")
    if numpy.any(numpy.diff(time) <= 0):
        raise ReadPortError("time must rise at every point")
    if not vdd > 0 or not loop_delay >= 0:
        raise ReadPortError(f"vdd {vdd!r} and loop delay {loop_delay!r} must be positive")
    array, timing, wordline, q = series[1:5]

    rising = numpy.nonzero(wordline >= 0.5 * vdd)[0]
    if rising.size == 0 or rising[0] == 0:
        raise ReadPortError("the wordline does not rise through vdd / 2 inside the run")
    index = int(rising[0])
    start = crossing(time, wordline, 0.5 * vdd, rising=True)
    for label, values in (("array", array), ("timing", timing)):
        if values[index - 1] < (1 - min(swings)) * vdd:
            raise ReadPortError(f"the {label} line is not precharged when the wordline rises")

    trips = []
    tied_errors = []
    for swing in swings:
        level = (1 - swing) * vdd
        moment = _falls(time, timing, level, index)
        if moment is None or moment + loop_delay > time[-1]:
            break
        step = (vdd - float(numpy.interp(moment + loop_delay, time, array))) / cells
        if not step > 0:
            raise ReadPortError(f"the array line has not fallen when the switches open "
                                f"at swing {swing:g}")
        at_trip = float(numpy.interp(moment, time, array))
        trips.append(Trip(swing, moment - start, (at_trip - level) / step, step))
        if tied is not None:
            tied_errors.append((at_trip - float(numpy.interp(moment, time, series[5]))) / step)
    return LineFigures(vdd, tuple(trips), float(numpy.min(q[index:])), tuple(tied_errors))


def least_swing(lines, target):
    """Least swing at which every corner trips and the least step meets target.

    lines maps a corner to its LineFigures. Returns the swing, or None with
    no such swing.
    """
    if not lines:
        raise ReadPortError("no corners to choose a swing from")
    for swing in SWINGS:
        steps = []
        for figures in lines.values():
            trip = figures.trip(swing)
            if trip is None:
                break
            steps.append(trip.step)
        else:
            if min(steps) >= target:
                return swing
    return None


def least_step(lines, swing):
    """Least step over the corners at swing, and its corner; None where one misses."""
    steps = {}
    for name, figures in lines.items():
        trip = figures.trip(swing)
        if trip is None:
            return None, name
        steps[name] = trip.step
    name = min(steps, key=steps.get)
    return steps[name], name


# ---- Read-port mismatch ----------------------------------------------------

@dataclass(frozen=True)
class Spread:
    samples: int
    mean: float         # A
    sigma: float        # share of the mean

    @property
    def sampling_error(self):
        """Relative standard error of the sigma of a normal sample."""
        return 1 / math.sqrt(2 * (self.samples - 1))


def stack_spread(currents):
    """Mean and relative sigma of the read-stack currents of the samples."""
    values = finite_series(currents, "read-stack currents", 3, ReadPortError)
    if numpy.any(values <= 0):
        raise ReadPortError("a read stack carries no discharge current")
    mean = float(numpy.mean(values))
    return Spread(values.size, mean, float(numpy.std(values, ddof=1)) / mean)


def mismatch_steps(sigma, threshold=TOP_THRESHOLD, cells=CELLS_PER_LINE, sigmas=SIGMAS):
    """Read-port error at count cells against threshold, in steps."""
    if not sigma >= 0:
        raise ReadPortError(f"sigma {sigma!r} must not be negative")
    return sigmas * math.sqrt(cells + (2 * threshold + 1) / 4) * sigma


def figures_from(figures, samples=MISMATCH_SAMPLES):
    """Currents of every sample from the @ figures of a mismatch run."""
    names = [f"{MISMATCH_PREFIX}{index}" for index in range(samples)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReadPortError(f"{len(missing)} of {samples} mismatch samples not printed "
                            f"(first {missing[0]})")
    return [figures[name] for name in names]
