# ----------------------------------------------------------------------------
# readchecks.py   read-port figures against hand calculations and reruns
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from temsa import readport
from temsa.checks import CheckError, compare
from temsa.kits import KitError, get_kit
from temsa.spice import model_header, run

SIGMA_TOLERANCE    = 0.20     # relative, hand sigma against the samples
TRACKING_TOLERANCE = 0.02     # steps
STEP_TOLERANCE     = 0.01     # relative
DIP_TOLERANCE      = 0.002    # V
NUDGE              = 0.002    # V, gate step of the sensitivity runs
SIZE_NUDGE         = 0.01     # relative, size step of the sensitivity runs


@dataclass(frozen=True)
class Sensitivity:
    current: float      # A
    m7: float           # A/V, read current per volt on the gate of M7
    m8: float           # A/V, the same on the gate of M8
    widths: tuple = (0.0, 0.0)     # A/um, read current per um of W of M7 and M8
    lengths: tuple = (0.0, 0.0)    # A/um, the same per um of L


def _kit(kit_name):
    try:
        return get_kit(kit_name)
    except KitError as error:
        raise CheckError(str(error)) from None


def threshold_sigma(kit_name, width, length):
    """Standard deviation of the threshold of one nfet, in V."""
    kit = _kit(kit_name)
    if kit.vth_mismatch is None:
        raise CheckError(f"no threshold mismatch model for kit '{kit_name}'")
    if not width > 0 or not length > 0:
        raise CheckError(f"device {width!r}/{length!r} has no area")
    value, factor = kit.vth_mismatch
    return value * factor(width, length) / math.sqrt(width * length)


def hand_sigma(kit_name, sizes, sensitivity):
    """Relative sigma of the read-stack current from each device's mismatch.

    A threshold shift acts as the opposite shift of the device's gate, so
    each device adds its gate sensitivity times its threshold sigma. Where the
    kit's model also draws the size and the mobility of a device, each adds
    its own term: the width and length sigma times the current's sensitivity
    to them, and the relative mobility sigma as a relative change of width.
    """
    mobility, width_sigma, length_sigma = _kit(kit_name).size_mismatch
    if not sensitivity.current > 0:
        raise CheckError("the read stack carries no current")
    terms = []
    for (width, length), gate, per_width, per_length in zip(
            sizes, (sensitivity.m7, sensitivity.m8), sensitivity.widths, sensitivity.lengths):
        terms += [gate * threshold_sigma(kit_name, width, length),
                  per_width * width_sigma, per_length * length_sigma,
                  per_width * width * mobility / math.sqrt(width * length)]
    return math.sqrt(sum(term * term for term in terms)) / sensitivity.current


def stack_sensitivity(record, corner, candidate, folder):
    """Read current and its sensitivities to each gate, width and length.

    One ngspice run without mismatch holds a copy of the stack for each
    nudge. Sizes are nudged by SIZE_NUDGE of their own value.
    """
    kit = record.kit
    vdd = corner.vdd
    vcim = candidate.ratio * vdd
    sizes = {"w7": candidate.w7, "l7": candidate.l7, "w8": candidate.w8, "l8": candidate.l8}
    cases = {"base": (vcim, vdd, {}), "gate7": (vcim + NUDGE, vdd, {}),
             "gate8": (vcim, vdd + NUDGE, {})}
    for name, value in sizes.items():
        cases[name] = (vcim, vdd, {name: value * (1 + SIZE_NUDGE)})
    lines = [f"read-stack sensitivity at {corner.name}",
             model_header(kit.name, corner.process, corner.temp).rstrip()]

    def geometry(size, device):
        return kit.geometry(f"{size[f'w{device}']:.6g}", f"{size[f'l{device}']:.6g}")

    for name, (gate7, gate8, nudged) in cases.items():
        size = {**sizes, **nudged}
        lines += [f"vd_{name} d_{name} 0 {vdd:.6g}",
                  f"vq_{name} q_{name} 0 {gate7:.6g}",
                  f"vw_{name} w_{name} 0 {gate8:.6g}",
                  f"xm7_{name} d_{name} q_{name} t_{name} 0 {kit.nfet} {geometry(size, 7)}",
                  f"xm8_{name} t_{name} w_{name} 0 0 {kit.nfet} {geometry(size, 8)}"]
    lines += [".control", "op"]
    for name in cases:
        lines += [f"let i_{name} = -i(vd_{name})", f'echo "@i_{name} = $&i_{name}"']
    lines += [".endc", ".end"]
    figures = run("\n".join(lines) + "\n", folder, record.kit, expected=[f"i_{name}" for name in cases])
    base = figures["i_base"]

    def per_size(name):
        return (figures[f"i_{name}"] - base) / (sizes[name] * SIZE_NUDGE)

    return Sensitivity(base, (figures["i_gate7"] - base) / NUDGE,
                       (figures["i_gate8"] - base) / NUDGE,
                       (per_size("w7"), per_size("w8")), (per_size("l7"), per_size("l8")))


def check_stack_sigma(record, corner, candidate, spread, folder, tolerance=SIGMA_TOLERANCE):
    """Sigma of the mismatch samples against the hand sigma from the model."""
    sensitivity = stack_sensitivity(record, corner, candidate, folder)
    reference = hand_sigma(record.kit.name, ((candidate.w7, candidate.l7),
                                             (candidate.w8, candidate.l8)), sensitivity)
    return compare(f"read-stack sigma at {corner.name}", spread.sigma, reference, tolerance, "")


# ---- Whole-cell bench read again by ngspice --------------------------------

def measure_lines(swing, vdd, loop_delay):
    """meas lines that read the trip, tracking, step and dip in ngspice."""
    level = (1 - swing) * vdd
    cells = readport.CELLS_PER_LINE
    return [f"meas tran t_start when v({readport.WORDLINE})={0.5 * vdd:.6g} rise=1",
            f"meas tran t_trip when v({readport.TIMING})={level:.6g} fall=1",
            f"meas tran v_trip find v({readport.ARRAY}) at=t_trip",
            f"let t_open = t_trip + {loop_delay:g}",
            f"meas tran v_open find v({readport.ARRAY}) at=t_open",
            f"meas tran q_least min v(xrpa0.q) from=t_start to={readport.BENCH_STOP:g}",
            f"let step_again = ({vdd:.6g} - v_open) / {cells}",
            f"let tracking_again = (v_trip - {level:.6g}) / step_again",
            'echo "@step_again = $&step_again"',
            'echo "@tracking_again = $&tracking_again"',
            'echo "@q_least_again = $&q_least"']


def check_lines(record, corner, candidate, swing, figures, folder):
    """Tracking, step and dip of one corner against a fresh run read by meas.

    figures is the engine's CornerFigures of the same candidate and corner.
    Returns the three CheckResults.
    """
    from temsa.refine import corner_deck

    trip = figures.lines.trip(swing)
    if trip is None:
        raise CheckError(f"{corner.name}: the engine's run does not trip at swing {swing:g}")
    loop = record.kit.loop_delay
    control = "\n".join([*readport.bench_analysis()[:1], *measure_lines(swing, corner.vdd, loop)])
    values = run(corner_deck(record, corner, candidate, control), Path(folder), record.kit,
                 expected=("step_again", "tracking_again", "q_least_again"))
    return (compare(f"tracking error at {corner.name}", trip.tracking, values["tracking_again"],
                    TRACKING_TOLERANCE, "step", absolute=True),
            compare(f"step at {corner.name}", trip.step, values["step_again"], STEP_TOLERANCE, "V"),
            compare(f"least Q at {corner.name}", figures.lines.q_least, values["q_least_again"],
                    DIP_TOLERANCE, "V", absolute=True))
