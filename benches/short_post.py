#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# short_post.py   SNM and write margin from the short bench curves
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from temsa.post import report                    # noqa: E402
from temsa.snm import butterfly_snm              # noqa: E402
from temsa.spicedata import read_wrdata          # noqa: E402
from temsa.write_margin import least_write_margin, write_margin  # noqa: E402

BUTTERFLY = "short_butterfly.txt"
WRITE = "short_write.txt"


def figures(folder, vdd):
    data = read_wrdata(Path(folder) / BUTTERFLY, [
        "v(xhq.q)", "v(xhq.qb)", "v(xhb.qb)", "v(xhb.q)",
        "v(xrq.q)", "v(xrq.qb)", "v(xrb.qb)", "v(xrb.q)",
    ])
    ramp = read_wrdata(Path(folder) / WRITE, ["v(noise)", "v(xw0.q)", "v(xw1.qb)"])

    hold = butterfly_snm(data["v(xhq.q)"], data["v(xhq.qb)"], data["v(xhb.qb)"], data["v(xhb.q)"])
    read = butterfly_snm(data["v(xrq.q)"], data["v(xrq.qb)"], data["v(xrb.qb)"], data["v(xrb.q)"])

    # write 0 into Q (noise on WBL) and 1 into Q (noise on WBLB)
    write_zero = write_margin(ramp["v(noise)"], ramp["v(xw0.q)"], vdd)
    write_one = write_margin(ramp["v(noise)"], ramp["v(xw1.qb)"], vdd)

    return {
        "hold_snm_mv": 1e3 * hold.snm,
        "read_snm_6t_mv": 1e3 * read.snm,
        "snm_excess_mv": 1e3 * (hold.snm - read.snm),
        "write_margin_mv": 1e3 * least_write_margin(write_zero, write_one),
    }


def main():
    return report(figures, digits=2)


if __name__ == "__main__":
    sys.exit(main())
