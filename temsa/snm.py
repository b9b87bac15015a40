# ----------------------------------------------------------------------------
# snm.py   static noise margin from butterfly curves
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy

from temsa.series import finite_series

MIN_POINTS    = 10
RISE_ALLOWED  = 1e-3    # V, solver ripple tolerated on a falling curve
ROOT_HALF     = numpy.sqrt(0.5)


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Butterfly:
    lobe_low_q: float
    lobe_high_q: float
    snm: float = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "snm", min(self.lobe_low_q, self.lobe_high_q))


def _array(values, label):
    return finite_series(values, label, MIN_POINTS, SnmError)


def _transfer(forced, read, label):
    forced = _array(forced, f"{label} forced node")
    read = _array(read, f"{label} read node")
    if forced.size != read.size:
        raise SnmError(f"{label}: {forced.size} forced points against {read.size} read points")

    # ascending in the forced node
    order = numpy.argsort(forced, kind="stable")
    forced, read = forced[order], read[order]
    if numpy.any(numpy.diff(forced) <= 0):
        raise SnmError(f"{label}: forced node repeats a value, not a single sweep")
    rise = numpy.max(numpy.diff(read))
    if rise > RISE_ALLOWED:
        raise SnmError(f"{label}: read node rises by {rise * 1e3:.3g} mV, not an inverting "
                       "transfer curve")

    # Ripple within the tolerance is flattened so that each curve stays single
    # valued along the rotated axis.
    return forced, numpy.minimum.accumulate(read)


def _rotate(x, y):
    w = (y - x) * ROOT_HALF
    u = (x + y) * ROOT_HALF
    order = numpy.argsort(w)
    return w[order], u[order]


def butterfly_snm(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Lobe sides of a butterfly on the (x = Q, y = QB) plane, in volts.

    The lobe_low_q lobe lies in the upper-left corner (Q low, QB high) and
    lobe_high_q in the lower-right. A closed eye gives a negative side, the
    least gap between the curves where that lobe would be.
    """
    q_one, qb_one = _transfer(forced_q, qb_of_q, "Q-forced curve")
    qb_two, q_two = _transfer(forced_qb, q_of_qb, "QB-forced curve")

    # rotated axes
    w_one, u_one = _rotate(q_one, qb_one)
    w_two, u_two = _rotate(q_two, qb_two)

    # common grid over the overlap
    low = max(w_one[0], w_two[0])
    high = min(w_one[-1], w_two[-1])
    if not high > low:
        raise SnmError("the two curves share no range along the rotated axis")
    grid = numpy.union1d(w_one, w_two)
    grid = grid[(grid >= low) & (grid <= high)]
    grid = numpy.union1d(grid, [low, high])

    # Along a line of constant w the Q-forced curve lies above the QB-forced
    # curve inside the Q-low lobe and below it inside the Q-high lobe.
    # Taking the maximum over the whole overlap keeps the figure signed, so a
    # closed lobe reports its least negative gap instead of zero.
    gap = numpy.interp(grid, w_one, u_one) - numpy.interp(grid, w_two, u_two)
    return Butterfly(lobe_low_q=float(numpy.max(gap) * ROOT_HALF),
                     lobe_high_q=float(numpy.max(-gap) * ROOT_HALF))
