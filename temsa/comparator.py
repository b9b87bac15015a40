# ----------------------------------------------------------------------------
# comparator.py   StrongARM comparator record and hand offset
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from temsa.kits import KitError, get_kit
from temsa.record import ROOT, RecordError, number, read_devices, read_toml

# ---- Devices of the record -------------------------------------------------
# One input unit is a quarter of the pair; each side holds two units, drawn
# A B B A in one row.

DEVICES = {
    "input":   "nfet",   # one unit of the input pair
    "tail":    "nfet",
    "latch_n": "nfet",   # cross-coupled nfets on the pair's drains
    "latch_p": "pfet",   # cross-coupled pfets
    "reset":   "pfet",   # precharge of the four inner nodes
    "switch_n": "nfet",  # isolation switch, nfet half
    "switch_p": "pfet",  # isolation switch, pfet half
    "hold":    "nfet",   # MOS capacitor of each held node
    "logic_n": "nfet",   # output latch and control inverter
    "logic_p": "pfet",
}
UNITS = (("XA1", "HP", "DP"), ("XB1", "HN", "DN"), ("XB2", "HN", "DN"), ("XA2", "HP", "DP"))

# ---- Hand sizing -----------------------------------------------------------

OFFSET_TARGET = 15e-3      # V, |mean| + 3 sigma, design target of the plan
PAIR_SHARE    = 0.8        # of the target left to the input pair, the rest to the latch
PAIR_LENGTH   = 0.50       # um, over twice the minimum, so a short unit is a gross fault
WIDTH_STEP    = 0.05       # um
MAX_UNIT_WIDTH = 10.0      # um


# ---- Offset bench ----------------------------------------------------------

PERIOD        = 4e-9       # s, one decision
SAMPLE_RISE   = 0.1e-9     # s, switches close, after the reset has begun
SAMPLE_WIDTH  = 1.28e-9    # s
CLOCK_DELAY   = 0.1e-9     # s, switches open to the clock
CLOCK_WIDTH   = 2.28e-9    # s
EDGE          = 20e-12     # s
SPAN          = 0.030      # V, fine ramp from -SPAN to SPAN
STEP          = 0.002      # V, fine ramp step
REACH         = 0.300      # V, coarse ramp from -REACH to -SPAN and SPAN to REACH
COARSE_STEP   = 0.030      # V
GUARD         = 0.4        # V, one input pulled low in the first and last decision

# switches open and comparator clocked, within each decision
OPENING       = SAMPLE_RISE + EDGE + SAMPLE_WIDTH
CLOCK_RISE    = OPENING + CLOCK_DELAY


def ramp_levels():
    """Differential input of each decision on the ramp, V, rising."""
    coarse = round((REACH - SPAN) / COARSE_STEP)
    fine = round(2 * SPAN / STEP)
    low = [-REACH + index * COARSE_STEP for index in range(coarse)]
    middle = [-SPAN + index * STEP for index in range(fine + 1)]
    return low + middle + [-value for value in reversed(low)]


def bench_values(swing):
    """Rendered values of the offset bench template."""
    levels = ramp_levels()
    cycles = len(levels)
    opening = OPENING
    clock_rise = CLOCK_RISE
    guard_start = (cycles + 1) * PERIOD
    # the ramp holds each level from its decision's opening, so the line
    # has a whole period to settle on it
    points = [f"0 {levels[0]:.4g}"]
    for index, level in enumerate(levels[1:], 2):
        change = (index - 1) * PERIOD + opening + CLOCK_DELAY
        points += [f"{change:.6g} {levels[index - 2]:.4g}", f"{change + EDGE:.6g} {level:.4g}"]
    return {
        "swing": f"{swing:g}", "guard": f"{GUARD:g}", "period": f"{PERIOD:g}", "cycles": cycles,
        "span_mv": f"{SPAN * 1e3:g}", "step_mv": f"{STEP * 1e3:g}", "reach_mv": f"{REACH * 1e3:g}",
        "coarse_mv": f"{COARSE_STEP * 1e3:g}", "ramp": " ".join(points),
        "period_ns": f"{PERIOD * 1e9:g}", "clock_delay_ps": f"{CLOCK_DELAY * 1e12:g}",
        "sample_rise": f"{SAMPLE_RISE:g}", "sample_width": f"{SAMPLE_WIDTH:g}",
        "clock_rise": f"{clock_rise:g}", "clock_width": f"{CLOCK_WIDTH:g}",
        "first_open": f"{PERIOD + opening:g}", "opening": f"{opening:g}",
        "guard_start": f"{guard_start:g}", "guard_end": f"{guard_start + EDGE:g}",
        "stop": f"{guard_start + clock_rise + CLOCK_WIDTH + EDGE:g}",
    }


@dataclass(frozen=True)
class Unit:
    name: str
    gate: str
    drain: str
    w: float
    l: float


@dataclass(frozen=True)
class ComparatorRecord:
    kit: object
    devices: dict
    hold_target: float     # F, held capacitance the hold device is drawn for
    origin: str
    path: Path

    def model(self, device):
        return self.kit.nfet if self.devices[device].type == "nfet" else self.kit.pfet


def record_path(kit_name):
    get_kit(kit_name)
    return ROOT / "sizing" / f"strongarm_{kit_name}.toml"


def load(path):
    path = Path(path)
    data, kit = read_toml(path, "comparator record")
    devices = read_devices(path, data, kit, DEVICES)
    if devices["input"].l < 2 * kit.min_length - 1e-9:
        raise RecordError(f"{path}: input length {devices['input'].l} um is under twice "
                          f"the minimum of {kit.name}")
    hold = number(data, "hold_capacitance_ff", path) * 1e-15
    return ComparatorRecord(kit, devices, hold, str(data.get("origin", "")), path)


def load_kit(kit_name):
    return load(record_path(kit_name))


def input_units(record):
    """The four input units in row order, each with its gate and drain net."""
    unit = record.devices["input"]
    return [Unit(name, gate, drain, unit.w, unit.l) for name, gate, drain in UNITS]


# ---- Pelgrom estimate ------------------------------------------------------

def unit_sigma(kit, width, length):
    """Threshold sigma of one device, V, from the kit's mismatch entry."""
    if kit.vth_mismatch is None:
        raise KitError(f"{kit.name} has no threshold mismatch entry")
    coefficient, factor = kit.vth_mismatch
    return coefficient / math.sqrt(width * length) * factor(width, length)


def pair_sigma(kit, width, length, units_per_side=2):
    """Differential threshold sigma of the pair, V; the units of a side
    average their thresholds."""
    side = unit_sigma(kit, width, length) / math.sqrt(units_per_side)
    return math.sqrt(2) * side


def size_pair(kit, target=OFFSET_TARGET, length=PAIR_LENGTH):
    """Least unit width on WIDTH_STEP whose pair gives 3 sigma within its share."""
    budget = PAIR_SHARE * target
    width = kit.min_width
    while width <= MAX_UNIT_WIDTH + 1e-9:
        if 3 * pair_sigma(kit, width, length) <= budget:
            return round(width, 3)
        width = math.ceil((width + WIDTH_STEP) / WIDTH_STEP - 1e-6) * WIDTH_STEP
    raise RecordError(f"no unit up to {MAX_UNIT_WIDTH} um meets {budget * 1e3:.1f} mV on {kit.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.comparator",
                                     description="hand sizing of the comparator's input pair")
    parser.add_argument("--kit", required=True)
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        width = size_pair(kit)
        record = load_kit(arguments.kit)
    except (KitError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    drawn = record.devices["input"]
    sigma = pair_sigma(kit, drawn.w, drawn.l)
    print(f"kit                      {kit.name}")
    print(f"unit for the target      {width:.2f} / {PAIR_LENGTH:.2f} um")
    print(f"drawn unit               {drawn.w:.2f} / {drawn.l:.2f} um")
    print(f"area per side            {2 * drawn.w * drawn.l:.2f} um2")
    print(f"pair sigma               {sigma * 1e3:.2f} mV")
    print(f"pair 3 sigma             {3 * sigma * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
