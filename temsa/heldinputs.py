# ----------------------------------------------------------------------------
# heldinputs.py   held comparator inputs after the switches open
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa import readport
from temsa.measure import MeasureError, crossing
from temsa.series import finite_series
from temsa.spice import model_header, run
from temsa.spicedata import WRDATA_SETUP, SpiceDataError, read_wrdata

# ---- Design bench ----------------------------------------------------------
# Count 8 on RBL (eight array cells storing 1) and the k = 7 reference on
# REFBL (fifteen replica cells on twice the load) are joined to the held
# nodes by CMOS switches that open one loop delay after the timing line
# trips. RWL is released once the switches are off. Until the clock the
# comparator is a static gate load, so a capacitor stands in for it and for
# the held capacitor together. It is counted in each line's load, which
# keeps REFBL at twice RBL as in the column. Design runs only.

REFERENCE_CELLS = 2 * readport.TOP_THRESHOLD + 1
HELD_LOAD       = 20e-15        # F, held capacitor and comparator input
SWITCH          = (1.0, 0.15)   # um, nfet and pfet of each switch
CLOCK_DELAY     = 100e-12       # s, switches off to the comparator's clock
SETTLE          = 200e-12       # s, run past the clock
STEP            = 1e-12         # s
HOLD_LIMIT      = 1e-3          # V
AGAIN_TOLERANCE = 5e-6          # V, meas against the waves
TRIP_TOLERANCE  = 5e-12         # s, this run's trip against the whole-cell run's
WAVES_FILE      = "held.txt"
SIDES           = ("hr", "hf")  # held RBL and held REFBL
WAVES           = ("time", "v(rbl)", "v(refbl)", "v(tbl)", "v(hr)", "v(hf)")


class HeldError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    opening: float     # s, switch control starts to fall
    off: float         # s, switch control at its rail
    clock: float       # s

    @classmethod
    def after_trip(cls, window, loop_delay):
        opening = readport.WORDLINE_START + readport.EDGE / 2 + window + loop_delay
        off = opening + readport.EDGE
        return cls(opening, off, off + CLOCK_DELAY)


def bench_lines(kit, timing, cells_text):
    """Netlist of the held-input bench; sizes and supplies from deck parameters."""
    edge = readport.EDGE
    lines = [cells_text,
             "* ---- Supplies and drive ----",
             "vdd   vdd   0 {vdd}",
             "vcim  vcim  0 {vcim}",
             f"vpre  pre   0 pwl(0 0 {readport.PRECHARGE_OFF:g} 0 "
             f"{readport.PRECHARGE_OFF + edge:g} {{vdd}})",
             f"vrwl  rwl   0 pwl(0 0 {readport.WORDLINE_START:g} 0 "
             f"{readport.WORDLINE_START + edge:g} {{vdd}} {timing.off:g} {{vdd}} "
             f"{timing.off + edge:g} 0)",
             f"vsw   sw    0 pwl(0 {{vdd}} {timing.opening:g} {{vdd}} {timing.off:g} 0)",
             f"vswb  swb   0 pwl(0 0 {timing.opening:g} 0 {timing.off:g} {{vdd}})",
             "",
             "* ---- Lines ----"]
    loads = {"rbl": readport.LINE_LOAD - HELD_LOAD, "tbl": readport.LINE_LOAD,
             "refbl": 2 * readport.LINE_LOAD - HELD_LOAD}
    for net, load in loads.items():
        lines.append(f"c{net} {net} 0 {load:g}")
        copies = 2 if net == "refbl" else 1
        lines += [f"xp{net}{index} {net} pre vdd vdd {kit.pfet} "
                  f"{kit.geometry(f'{readport.PRECHARGE_WIDTH:g}', f'{kit.min_length:g}')}" for index in range(copies)]
    lines += [f"xa{row} vdd vdd rbl 0 rwl vcim 0 bitcell_8t" for row in range(readport.CELLS_PER_LINE)]
    lines += [f"xt{row} vdd vdd tbl 0 rwl vcim 0 replica_8t" for row in range(readport.CELLS_PER_LINE)]
    lines += [f"xf{row} vdd vdd refbl 0 rwl vcim 0 replica_8t" for row in range(REFERENCE_CELLS)]
    lines.append(".ic " + " ".join(f"v(xa{row}.q)={{vcim}} v(xa{row}.qb)=0"
                                   for row in range(readport.CELLS_PER_LINE)))
    lines += ["", "* ---- Switches and held nodes ----"]
    switch = kit.geometry(f"{SWITCH[0]:g}", f"{SWITCH[1]:g}")
    for side, line in zip(SIDES, ("rbl", "refbl")):
        lines += [f"xn{side} {line} sw {side} 0 {kit.nfet} {switch}",
                  f"xp{side} {line} swb {side} vdd {kit.pfet} {switch}",
                  f"c{side} {side} 0 {HELD_LOAD:g}"]
    return lines


def analysis(timing, swing, vdd):
    """Transient, waves and a second reading of every figure by meas."""
    level = (1 - swing) * vdd
    return [*WRDATA_SETUP,
            f"tran {STEP:g} {timing.clock + SETTLE:g} 0 {STEP:g}",
            f"wrdata {WAVES_FILE} {' '.join(WAVES[1:])}",
            f"meas tran t_trip when v(tbl)={level:.6g} fall=1",
            *[line for side in SIDES for line in (
                f"meas tran {side}_off find v({side}) at={timing.off:g}",
                f"meas tran {side}_clock find v({side}) at={timing.clock:g}",
                f"let {side}_drift = {side}_clock - {side}_off",
                f'echo "@{side}_drift = $&{side}_drift"',
                f'echo "@{side}_off = $&{side}_off"')],
            'echo "@t_trip = $&t_trip"']


def deck(record, corner, candidate, timing, swing):
    from temsa.refine import subcircuits

    lines = [f"held comparator inputs of {record.kit.name} at {corner.name}",
             model_header(record.kit.name, corner.process, corner.temp).rstrip(),
             candidate.parameter_lines(),
             f".param vdd = {corner.vdd:.6g}",
             ".param vcim = {vdd*ratio}",
             *bench_lines(record.kit, timing, subcircuits(record)),
             ".control", *analysis(timing, swing, corner.vdd), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Figures ---------------------------------------------------------------

@dataclass(frozen=True)
class Held:
    corner: str
    trip: float          # s, timing line at the detector's level
    level: tuple         # V, held RBL and REFBL when the switches are off
    drift: tuple         # V, change of each held node from then to the clock
    again: tuple         # V, the same drifts read by meas

    @property
    def worst(self):
        """The drift of larger size, with its sign."""
        return max(self.drift, key=abs)

    @property
    def holds(self):
        return abs(self.worst) <= HOLD_LIMIT


def held_figures(time, waves, timing):
    """Level of each held node when the switches are off and its drift to the clock."""
    time = finite_series(time, "time", 3, HeldError)
    if numpy.any(numpy.diff(time) <= 0):
        raise HeldError("time must rise at every point")
    if not time[0] <= timing.off < timing.clock <= time[-1]:
        raise HeldError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the "
                        f"switch opening at {timing.off:g} s and the clock at {timing.clock:g} s")
    levels, drifts = [], []
    for values in waves:
        values = finite_series(values, "held node", 3, HeldError)
        if values.size != time.size:
            raise HeldError("the waveforms differ in length")
        off = float(numpy.interp(timing.off, time, values))
        levels.append(off)
        drifts.append(float(numpy.interp(timing.clock, time, values)) - off)
    return tuple(levels), tuple(drifts)


def held_run(record, corner, candidate, window, folder):
    """Held-input figures of one corner, the opening placed after the engine's trip."""
    swing = record.detector_swing
    timing = Timing.after_trip(window, record.kit.loop_delay)
    folder = Path(folder)
    (folder / WAVES_FILE).unlink(missing_ok=True)
    names = [f"{side}_{kind}" for side in SIDES for kind in ("drift", "off")] + ["t_trip"]
    values = run(deck(record, corner, candidate, timing, swing), folder, record.kit,
                 expected=names)
    try:
        data = read_wrdata(folder / WAVES_FILE, list(WAVES))
    except SpiceDataError as error:
        raise HeldError(f"{corner.name}: {error}") from None
    levels, drifts = held_figures(data["time"], [data[f"v({side})"] for side in SIDES], timing)
    try:
        trip = crossing(data["time"], data["v(tbl)"], (1 - swing) * corner.vdd, rising=False)
    except MeasureError as error:
        raise HeldError(f"{corner.name}: {error}") from None
    expected = timing.opening - record.kit.loop_delay
    if not abs(trip - expected) <= TRIP_TOLERANCE:
        raise HeldError(f"{corner.name}: the timing line trips at {trip * 1e9:.4f} ns, not at "
                        f"{expected * 1e9:.4f} ns as in the whole-cell run")
    return Held(corner.name, trip, levels, drifts,
                tuple(values[f"{side}_drift"] for side in SIDES))


def check_again(held):
    """Each drift against its second reading by meas; raises when they differ."""
    for line, drift, again in zip(("RBL", "REFBL"), held.drift, held.again):
        if not abs(drift - again) <= AGAIN_TOLERANCE:
            raise HeldError(f"{held.corner}: held {line} drift {drift * 1e6:.2f} uV from the waves "
                            f"against {again * 1e6:.2f} uV by meas, outside "
                            f"{AGAIN_TOLERANCE * 1e6:g} uV")
    return held
