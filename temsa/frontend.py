# ----------------------------------------------------------------------------
# frontend.py   held-input gain and window floor on falling lines
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from temsa import comparator
from temsa.comparator_runs import HELD_SIDE_LOAD as LINE_LOAD
from temsa.comparator_runs import INSTANCE, held_capacitance
from temsa.devices import DeviceError, find_corner, load_corners
from temsa.first_order import _table
from temsa.kits import KitError
from temsa.netlist import render_strongarm
from temsa.record import ROOT, RecordError
from temsa.spice import SpiceError, model_header, run

DEFAULT_FOLDER = ROOT / "build" / "frontend"

# ---- Sequence --------------------------------------------------------------
# Lines and held nodes start at vdd with the comparator in reset. A current
# on each line brings it to its level at the opening and keeps it falling
# until the clock, as the read cells do before the wordlines are released.
# The currents count the held node behind the closed switch by its hand
# capacitance, which is only near, so a few short runs trim REFBL's current
# until the lines land at the set differential.

START        = 0.2e-9      # s, lines start to fall
FALL         = 0.5e-9      # s, precharge level to the level at the opening
LOOP         = 0.1e-9      # s, opening to clock
EDGE         = comparator.EDGE
PHASE        = comparator.CLOCK_WIDTH
TIME_STEP    = 2e-12       # s
DIFFERENTIAL = 5e-3        # V, at the opening, either sign
LEVEL_STEP   = 0.01        # V
LOWEST       = 0.5         # of vdd, the last level scanned
TRIMS        = 4
GAIN_FLOOR   = 0.9
FIGURES      = ("linep", "linen", "heldp", "heldn", "out", "parted")
SIGNS        = {"p": 1, "n": -1}


class FrontEndError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    opening: float
    clock: float
    end: float

    @classmethod
    def of(cls, fall=FALL):
        opening = START + fall
        clock = opening + LOOP
        return cls(opening, clock, clock + EDGE + PHASE)


def levels(vdd, step=LEVEL_STEP, lowest=LOWEST):
    """Levels from one step under vdd down to lowest times vdd, V."""
    count = int(math.floor((vdd * (1 - lowest)) / step + 1e-9))
    return [round(vdd - index * step, 6) for index in range(1, count + 1)]


# ---- Deck ------------------------------------------------------------------

def sequence_deck(header, cells_text, vdd, scan, held, fall=FALL, differential=DIFFERENTIAL):
    timing = Timing.of(fall)
    cinp, cinn = LINE_LOAD["inp"] + held, LINE_LOAD["inn"] + held

    def current(load, target):
        amplitude = f"{{{load:g}*(vdd-({target}))/{fall:g}}}"
        return (f"pwl(0 0 {START:g} 0 {START + EDGE:g} {amplitude} {timing.clock:g} {amplitude} "
                f"{timing.clock + EDGE:g} 0)")

    lines = [
        "* front end on falling lines",
        header,
        cells_text,
        f".param level = {scan[0]:g}",
        ".param diff = 0",
        ".param trim = 0",
        ".param outstart = 0",
        f"vdd     vdd    0 {vdd:g}",
        f"vsample sample 0 pwl(0 {vdd:g} {timing.opening:g} {vdd:g} {timing.opening + EDGE:g} 0)",
        f"vclk    clk    0 pwl(0 0 {timing.clock:g} 0 {timing.clock + EDGE:g} {vdd:g})",
        f"iinp    inp    0 {current(cinp, 'level+diff/2-trim')}",
        f"iinn    inn    0 {current(cinn, 'level-diff/2')}",
        f"cinp    inp    0 {LINE_LOAD['inp']:g}",
        f"cinn    inn    0 {LINE_LOAD['inn']:g}",
        INSTANCE,
        "bsplit  split  0 v = abs(v(xdut.op) - v(xdut.on))",
        f".ic v(inp)={vdd:g} v(inn)={vdd:g} v(xdut.hp)={vdd:g} v(xdut.hn)={vdd:g} "
        f"v(out)={{outstart}} v(outb)={{{vdd:g}-outstart}}",
        ".control",
        "option numdgt=7",
    ]
    for index, level in enumerate(scan):
        lines.append(f"alterparam level = {level:g}")
        for name, sign in SIGNS.items():
            target = sign * differential
            lines += [
                f"alterparam diff = {target:g}",
                f"alterparam outstart = {0 if sign > 0 else vdd:g}",
                "let trim = 0",
                "let last = 0",
                "let lastoff = 0",
            ]
            for step in range(TRIMS):
                lines += [
                    "alterparam trim = $&trim",
                    "reset",
                    f"tran {TIME_STEP:g} {timing.opening:g}",
                    f"let landed = v(inp) - v(inn) - ({target:g})",
                    f"meas tran offby find landed at={timing.opening:g}",
                    "let next = trim + offby",
                ]
                # secant steps after the first, because the held node loads
                # the line only as far as the switch lets it follow
                if step:
                    lines += [
                        "if abs(lastoff - offby) > 1e-6",
                        "  let next = trim + offby*(trim - last)/(lastoff - offby)",
                        "end",
                    ]
                lines += ["let last = trim", "let lastoff = offby", "let trim = next"]
            lines += [
                "alterparam trim = $&trim",
                "reset",
                f"tran {TIME_STEP:g} {timing.end:g}",
                f"meas tran linep find v(inp) at={timing.opening:g}",
                f"meas tran linen find v(inn) at={timing.opening:g}",
                f"meas tran heldp find v(xdut.hp) at={timing.clock - EDGE:g}",
                f"meas tran heldn find v(xdut.hn) at={timing.clock - EDGE:g}",
                f"meas tran out find v(out) at={timing.end - EDGE:g}",
                # a failed meas leaves the -1 in place
                "let parted = -1",
                f"meas tran parted when v(split)={vdd / 2:g} rise=1 from={timing.clock:g}",
            ]
            lines += [f'echo "@{figure}_{index}_{name} = $&{figure}"' for figure in FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Figures ---------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    level: float
    gain: float            # held differential over line differential
    held_offset: float     # V, held differential less line differential, mean of both signs
    lag: float             # V, held node less its line, mean of both sides and signs
    right: bool            # both signs decided the right way within the clock phase
    decision: object       # s, slower sign's clock to OP and ON half vdd apart, None if one never parts
    line_differential: tuple  # V, at the opening, positive and negative run


def level_figures(level, figures, index, vdd, clock):
    """Level of one scanned level from its printed figures."""
    values = {}
    for name in SIGNS:
        for figure in FIGURES:
            key = f"{figure}_{index}_{name}"
            if key not in figures:
                raise FrontEndError(f"level {level:g} V: figure {key} missing")
            value = figures[key]
            if not math.isfinite(value):
                raise FrontEndError(f"level {level:g} V: figure {key} is not finite")
            values[figure, name] = value

    line = {name: values["linep", name] - values["linen", name] for name in SIGNS}
    held = {name: values["heldp", name] - values["heldn", name] for name in SIGNS}
    for name, sign in SIGNS.items():
        if line[name] * sign <= 0:
            raise FrontEndError(f"level {level:g} V: the lines landed {line[name] * 1e3:+.2f} mV apart "
                                f"for the {'positive' if sign > 0 else 'negative'} run")
    spread = line["p"] - line["n"]
    gain = (held["p"] - held["n"]) / spread
    held_offset = (held["p"] + held["n"]) / 2 - (line["p"] + line["n"]) / 2
    lag = sum(values["heldp", name] - values["linep", name] + values["heldn", name] - values["linen", name]
              for name in SIGNS) / 4

    right = True
    times = []
    for name, sign in SIGNS.items():
        parted = values["parted", name]
        high = values["out", name] > vdd / 2
        if parted < 0 or high != (sign > 0):
            right = False
        times.append(None if parted < 0 else parted - clock)
    decision = None if None in times else max(times)
    return Level(level, gain, held_offset, lag, right, decision, (line["p"], line["n"]))


def floor(scan):
    """Lowest level from which every level up to the top of the scan decides
    right with a gain of at least GAIN_FLOOR; None when the top level fails.
    The second value is True when the scan's last level still passed, so
    the floor lies at or under it."""
    ordered = sorted(scan, key=lambda item: item.level, reverse=True)
    if not ordered:
        raise FrontEndError("no level was scanned")
    found = None
    for item in ordered:
        if not (item.right and item.gain >= GAIN_FLOOR):
            return found, False
        found = item.level
    return found, True


def worst_floor(floors):
    """(corner, floor) of the highest floor over corners; a corner without a
    floor is the worst of all."""
    if not floors:
        raise FrontEndError("no corner was scanned")
    for corner, level in floors.items():
        if level is None:
            return corner, None
    return max(floors.items(), key=lambda item: item[1])


# ---- Runs ------------------------------------------------------------------

def scan_corner(record, corner, folder, cells_text=None, scan=None, fall=FALL, held=None):
    """Level figures of one corner over scan (default levels(corner.vdd)); held
    is the capacitance behind each closed switch that the line currents count,
    default the record's hand figure."""
    scan = levels(corner.vdd) if scan is None else list(scan)
    header = model_header(record.kit.name, corner.process, corner.temp)
    header += f".param vdd = {corner.vdd:g}\n"
    cells_text = cells_text if cells_text is not None else render_strongarm(record)
    held = held_capacitance(record) if held is None else held
    deck = sequence_deck(header, cells_text, corner.vdd, scan, held, fall)
    expected = [f"{figure}_{index}_{name}" for index in range(len(scan))
                for name in SIGNS for figure in FIGURES]
    figures = run(deck, folder, record.kit, expected=expected, may_miss=("parted",))
    clock = Timing.of(fall).clock
    return [level_figures(level, figures, index, corner.vdd, clock) for index, level in enumerate(scan)]


def gain_hand(resistance, capacitance, window):
    """Gain of an RC that follows a ramp differential over window."""
    tau = resistance * capacitance
    if tau <= 0 or window <= 0:
        raise FrontEndError("the switch's time constant and the window must be positive")
    return 1 - tau / window * (1 - math.exp(-window / tau))


def switch_resistance(record, corner, level, folder):
    """Ohm, the two halves of one switch in parallel at level, SAMPLE high."""
    switch_n, switch_p = record.devices["switch_n"], record.devices["switch_p"]
    kit = record.kit
    deck = "\n".join([
        "* switch resistance",
        model_header(kit.name, corner.process, corner.temp),
        f"vdd  vdd  0 {corner.vdd:g}",
        f"vline line 0 {level:g}",
        f"vheld held 0 {level - 1e-3:g}",
        f"xn line vdd held 0 {kit.nfet} W={switch_n.w:g} L={switch_n.l:g}",
        f"xp line 0 held vdd {kit.pfet} W={switch_p.w:g} L={switch_p.l:g}",
        ".control",
        "op",
        'echo "@current = $&i(vheld)"',
        ".endc",
        ".end",
    ]) + "\n"
    current = run(deck, folder, kit, expected=("current",))["current"]
    if current <= 0:
        raise FrontEndError(f"the switch carries {current:g} A from the line at {level:g} V")
    return 1e-3 / current


# ---- Datasheet run ---------------------------------------------------------

def design_run(kit_name, folder, jobs, netlist=None, corner_names=None):
    record = comparator.load_kit(kit_name)
    corners = load_corners(kit_name)
    names = corner_names or [corner.name for corner in corners]
    cells_text = None if netlist is None else Path(netlist).read_text()
    source = "schematic" if netlist is None else "extracted netlist"

    def one(name):
        corner = find_corner(corners, name)
        return name, corner, scan_corner(record, corner, Path(folder) / name, cells_text)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, names))

    blocks, floors, rows = [], {}, []
    for name, corner, scan in results:
        level, reached = floor(scan)
        floors[name] = level
        band = [item for item in scan if level is not None and item.level >= level]
        least = min(band, key=lambda item: item.gain) if band else None
        rows.append([name, f"{corner.vdd:g}",
                     "none" if level is None else f"{'<=' if reached else ''}{level:.2f}",
                     "-" if least is None else f"{least.gain:.3f}",
                     "-" if least is None else f"{least.level:.2f}",
                     "-" if not band else f"{max(abs(item.held_offset) for item in band) * 1e3:.2f}"])
    blocks.append(f"Window floor on falling lines ({source}, nominal models, lines {FALL * 1e12:.0f} ps from "
                  f"vdd to the level, clock {LOOP * 1e12:.0f} ps after the opening, "
                  f"+-{DIFFERENTIAL * 1e3:g} mV, {LEVEL_STEP * 1e3:g} mV steps down to {LOWEST:g} vdd)\n"
                  + _table(["corner", "vdd V", "floor V", "least gain", "at V", "held offset mV"], rows))
    worst, level = worst_floor(floors)
    blocks.append(f"Highest floor: {worst}, {'none' if level is None else f'{level:.2f} V'}")

    for name, corner, scan in results:
        rows = [[f"{item.level:.2f}", f"{item.gain:.3f}", f"{item.held_offset * 1e3:+.2f}",
                 f"{item.lag * 1e3:+.1f}", "yes" if item.right else "no",
                 "none" if item.decision is None else f"{item.decision * 1e12:.0f}"] for item in scan]
        blocks.append(f"{name}\n" + _table(["level V", "gain", "held offset mV", "held less line mV",
                                            "right", "decision ps"], rows))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.frontend",
                                     description="held-input gain and window floor of the comparator "
                                                 "on falling lines")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", help="extracted strongarm netlist, default the schematic")
    parser.add_argument("--corner", action="append", help="corner to scan, default every corner")
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER))
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        print(design_run(arguments.kit, arguments.folder, arguments.jobs, arguments.netlist,
                         arguments.corner), end="")
    except (KitError, RecordError, DeviceError, SpiceError, FrontEndError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
