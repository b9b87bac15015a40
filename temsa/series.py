# ----------------------------------------------------------------------------
# series.py   checked numeric arrays for the measurements
# ----------------------------------------------------------------------------
import numpy


def finite_series(values, label, minimum, error):
    """A 1-D float array of at least minimum finite points, or raises error."""
    if values is None:
        raise error(f"{label}: no data")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{label}: not a numeric array") from None
    if array.ndim != 1 or array.size < minimum:
        raise error(f"{label}: needs a 1-D array of at least {minimum} points")
    if not numpy.all(numpy.isfinite(array)):
        raise error(f"{label}: holds NaN or inf")
    return array
