# ----------------------------------------------------------------------------
# post.py   shared main of the sign-off bench post scripts
# ----------------------------------------------------------------------------
import os
import sys

from temsa.measure import MeasureError


def report(figures, digits):
    """Print figures(folder, vdd) for signoff's run folder; returns the exit code.

    A missing run setting exits 2, and a figure that cannot be taken exits 1
    with nothing printed on stdout.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(vdd))
    except (ValueError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{digits}f}")
    return 0
