# ----------------------------------------------------------------------------
# write_margin.py   write margin from a falling bitline sweep
# ----------------------------------------------------------------------------
import math
import numbers

import numpy

from temsa.series import finite_series

MIN_POINTS = 3


class WriteMarginError(ValueError):
    pass


def _array(values, label):
    return finite_series(values, label, MIN_POINTS, WriteMarginError)


def write_margin(noise, node, vdd):
    """Noise level (V) at which the storage node first falls below vdd / 2.

    The sweep starts with the noisy write bitline at vdd, the storage node on
    that side high, and steps the bitline down. The crossing is interpolated
    linearly between the last point above vdd / 2 and the first at or below.
    """
    noise = _array(noise, "noise")
    node = _array(node, "node")
    if noise.size != node.size:
        raise WriteMarginError(f"{noise.size} noise points against {node.size} node points")
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) \
            or not math.isfinite(vdd) or vdd <= 0:
        raise WriteMarginError(f"vdd must be a positive number, got {vdd!r}")
    if numpy.any(numpy.diff(noise) >= 0):
        raise WriteMarginError("noise sweep must descend at every step")

    half = 0.5 * vdd
    if node[0] <= half:
        raise WriteMarginError(
            f"node is {node[0]:.4g} V at the first point, the cell does not hold "
            "its state with both bitlines high")
    low = numpy.nonzero(node <= half)[0]
    if low.size == 0:
        raise WriteMarginError(
            f"node never falls below {half:.4g} V, the write fails down to "
            f"{noise[-1]:.4g} V")

    after = int(low[0])
    if numpy.any(node[after:] > half):
        raise WriteMarginError(
            f"node falls below {half:.4g} V at {noise[after]:.4g} V and rises again, "
            "the sweep jumped between states")
    before = after - 1
    fraction = (node[before] - half) / (node[before] - node[after])
    return float(noise[before] + fraction * (noise[after] - noise[before]))


def least_write_margin(first, second):
    """Worse of the two write directions (write 0 into Q and into QB)."""
    margins = []
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise WriteMarginError(f"write margin must be a finite number, got {value!r}")
        margins.append(float(value))
    return min(margins)
