#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sharing_post.py   zero-row drift, tracking and dip of Q from the sharing bench
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from temsa.measure import crossing                       # noqa: E402
from temsa.post import report                            # noqa: E402
from temsa.readport import ReadPortError, line_figures   # noqa: E402
from temsa.record import RecordError, load_kit           # noqa: E402
from temsa.snm import butterfly_snm                      # noqa: E402
from temsa.spicedata import read_wrdata                  # noqa: E402

BUTTERFLY = "sharing_butterfly.txt"
LINES = "sharing_lines.txt"
CURVES = ("v(xhq.q)", "v(xhq.qb)", "v(xhb.qb)", "v(xhb.q)")
WORDLINE_FOOT = 0.01        # share of vdd
WAVES = ("time", "v(rwl)", "v(rbl0)", "v(rbl)", "v(tbl)", "v(xa0.q)")


def figures(folder, vdd, ratio, swing, loop_delay):
    """Figures of one run, in mV and steps."""
    folder = Path(folder)
    curves = read_wrdata(folder / BUTTERFLY, list(CURVES))
    waves = read_wrdata(folder / LINES, list(WAVES))
    time, wordline, zero, array, timing, q = (waves[name] for name in WAVES)

    lines = line_figures(time, array, timing, wordline, q, vdd, loop_delay, swings=(swing,))
    trip = lines.trip(swing)
    if trip is None:
        raise ReadPortError(f"the timing line does not trip at swing {swing:g} inside the run")
    hold = butterfly_snm(*(curves[name] for name in CURVES)).snm

    # Zero rows, from the foot of the wordline edge to the opening of the
    # switches. The edge kicks RBL for some 30 ps, so its 50 % point would
    # read the kick rather than the level before it.
    foot = crossing(time, wordline, WORDLINE_FOOT * vdd, rising=True)
    opening = crossing(time, wordline, 0.5 * vdd, rising=True) + trip.window + loop_delay
    drop = float(numpy.interp(foot, time, zero) - numpy.interp(opening, time, zero))

    clear = lines.q_least - 0.5 * ratio * vdd - 0.5 * hold
    return {
        "rbl_drop_mv": 1e3 * drop,
        "tracking_steps": trip.tracking,
        "dip_clear_mv": 1e3 * clear,
        "least_q_mv": 1e3 * lines.q_least,
        "hold_snm_mv": 1e3 * hold,
        "window_ps": 1e12 * trip.window,
        "step_mv": 1e3 * trip.step,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sharing bench")
    parser.add_argument("--kit", required=True)
    arguments = parser.parse_args(argv)

    def run_figures(folder, vdd):
        record = load_kit(arguments.kit)
        if record.detector_swing is None:
            raise RecordError(f"{record.path}: no detector_swing, the read port is not sized")
        return figures(folder, vdd, record.vdd_cim_ratio, record.detector_swing,
                       record.kit.loop_delay)

    return report(run_figures, digits=4)


if __name__ == "__main__":
    sys.exit(main())
