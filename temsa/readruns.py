# ----------------------------------------------------------------------------
# readruns.py   read-port design runs of the sizing record
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from temsa import heldinputs, readchecks, readport
from temsa.checks import CheckError
from temsa.devices import DeviceError, find_corner, load_corners
from temsa.first_order import _table
from temsa.kits import KitError, get_kit
from temsa.record import ROOT, RecordError, load_kit
from temsa.refine import (MISMATCH_CORNER, SEED, EvaluationError, RefineError, fresh_spread,
                          from_record, spec_floors, tracking_run)
from temsa.spice import SpiceError
from temsa.spicedata import SpiceDataError

SAMPLES        = 1000           # mismatch samples of the datasheet run
DEFAULT_FOLDER = ROOT / "build" / "readruns"


def design_runs(kit_name, folder, samples=SAMPLES, seed=SEED):
    """Text of the tracking, dip and mismatch runs of the kit's record."""
    record = load_kit(kit_name)
    if record.detector_swing is None:
        raise RecordError(f"{record.path}: no detector_swing, the read port is not sized")
    candidate = from_record(record)
    corners = load_corners(kit_name)
    swing = record.detector_swing
    folder = Path(folder)

    # tracking and dip at every corner, matched and tied-gate replicas
    figures = tracking_run(record, candidate, corners, folder / "tracking")
    rows = []
    for corner in corners:
        lines = figures[corner.name].lines
        trip = lines.trip(swing)
        if trip is None:
            rows.append([corner.name, "no trip", "", "", "", "", ""])
            continue
        index = lines.trips.index(trip)
        dip = figures[corner.name].dip_margin - 0.5 * figures[corner.name].hold_snm
        rows.append([corner.name, f"{trip.window * 1e12:.0f}", f"{trip.step * 1e3:.1f}",
                     f"{trip.tracking:+.3f}", f"{lines.tied[index]:+.3f}",
                     f"{lines.q_least:.3f}", f"{dip * 1e3:.0f}"])
    blocks = [f"Whole-cell bench at detector swing {swing:.2f} vdd, loop "
              f"{record.kit.loop_delay * 1e12:g} ps, {readport.CELLS_PER_LINE} cells on "
              f"{readport.LINE_LOAD * 1e15:g} fF per line (schematic)\n"
              + _table(["corner", "window ps", "step mV", "matched", "tied gate",
                        "least Q V", "dip clear mV"], rows)]

    # narrow read pull-down fault: array M7 at the minimum width, replica kept
    narrow = tracking_run(record, candidate, corners, folder / "narrow", narrow=True)
    least_step = spec_floors(kit_name)["rbl_step"]
    width_share = record.kit.min_width / candidate.w7
    rows = []
    for corner in corners:
        nominal, faulty = figures[corner.name], narrow[corner.name]
        trip, fault_trip = nominal.lines.trip(swing), faulty.lines.trip(swing)
        if trip is None or fault_trip is None:
            rows.append([corner.name, "no trip", "", "", "", ""])
            continue
        rows.append([corner.name, f"{trip.step * 1e3:.1f}", f"{trip.step * width_share * 1e3:.1f}",
                     f"{trip.step * nominal.narrow_share * 1e3:.1f}",
                     f"{fault_trip.step * 1e3:.1f}",
                     "yes" if fault_trip.step < least_step else "no"])
    blocks.append(f"Narrow read pull-down fault, array M7 {record.kit.min_width:g} um wide against "
                  f"{candidate.w7:g} um in the replica (schematic)\n"
                  + _table(["corner", "step mV", "by width mV", "by current mV", "simulated mV",
                            f"under {least_step * 1e3:g} mV"], rows))

    # held comparator inputs from the opening of the switches to the clock
    rows = []
    for corner in corners:
        trip = figures[corner.name].lines.trip(swing)
        if trip is None:
            rows.append([corner.name, "no trip", "", "", "", "", ""])
            continue
        held = heldinputs.check_again(heldinputs.held_run(
            record, corner, candidate, trip.window, folder / "held" / corner.name))
        rows.append([corner.name, f"{held.trip * 1e9:.3f}", f"{held.level[0]:.3f}",
                     f"{held.level[1]:.3f}", f"{held.drift[0] * 1e6:+.1f}",
                     f"{held.drift[1] * 1e6:+.1f}", "yes" if held.holds else "no"])
    blocks.append(f"Held comparator inputs, switches off {readport.EDGE * 1e12:g} ps after they "
                  f"start to open, clock {heldinputs.CLOCK_DELAY * 1e12:g} ps later (schematic, "
                  f"{heldinputs.HELD_LOAD * 1e15:g} fF held on each side)\n"
                  + _table(["corner", "trip ns", "held RBL V", "held REFBL V", "RBL drift uV",
                            "REFBL drift uV", "within 1 mV"], rows))

    # mismatch samples at the slow corner against the hand sigma
    slow = find_corner(corners, MISMATCH_CORNER)
    spread = fresh_spread(record, slow, candidate, folder / "mismatch", seed, samples)
    check = readchecks.check_stack_sigma(record, slow, candidate, spread, folder / "hand")
    error = spread.sampling_error
    blocks.append(
        f"Read-stack mismatch at {slow.name}, {spread.samples} samples, seed {seed}\n"
        + _table(["figure", "value"], [
            ["mean current uA", f"{spread.mean * 1e6:.2f}"],
            ["sigma % of mean", f"{spread.sigma * 100:.3f}"],
            ["sampling error of sigma %", f"{error * 100:.1f}"],
            ["3 sigma at k = 7, steps", f"{readport.mismatch_steps(spread.sigma):.3f}"],
            ["the same at sigma + 3 sampling errors",
             f"{readport.mismatch_steps(spread.sigma * (1 + 3 * error)):.3f}"],
            ["hand sigma % of mean", f"{check.reference * 100:.3f}"],
            ["samples over hand", f"{check.ratio:.3f}"]]))

    # the engine's line figures read again by ngspice at tt
    nominal = find_corner(corners, "tt")
    results = readchecks.check_lines(record, nominal, candidate, swing, figures[nominal.name],
                                     folder / "again")
    blocks.append("Line figures at tt, engine against a rerun read by ngspice meas\n"
                  + _table(["figure", "engine", "meas"],
                           [[result.name, f"{result.measured:.5g}", f"{result.reference:.5g}"]
                            for result in results]))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.readruns",
                                     description="read-port design runs of the sizing record")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--folder", help="run folder, default build/readruns/KIT")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    try:
        get_kit(arguments.kit)
        folder = Path(arguments.folder) if arguments.folder else DEFAULT_FOLDER / arguments.kit
        text = design_runs(arguments.kit, folder, arguments.samples)
    except (KitError, RecordError, DeviceError, SpiceError, SpiceDataError, CheckError,
            readport.ReadPortError, heldinputs.HeldError, EvaluationError, RefineError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
