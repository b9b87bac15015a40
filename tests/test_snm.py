# ----------------------------------------------------------------------------
# test_snm.py   butterfly SNM on closed-form and simulated curves
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from temsa.snm import RISE_ALLOWED, SnmError, butterfly_snm
from temsa.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD   = 1.8
SLOPE = 0.05    # V, half width of the falling segment

# ---- Closed-form butterfly -------------------------------------------------
# Each transfer curve sits at VDD up to (threshold - SLOPE), falls linearly
# to 0 at (threshold + SLOPE) and stays at 0 beyond. Curve 1 is QB = f(Q) with
# threshold a, curve 2 is Q = g(QB) + shift with threshold b. On the (Q, QB)
# plane, with h = SLOPE and n = shift:
#
#   Q-low lobe (upper left). The largest square has its lower-left corner on
#   the knee (n, b + h) of curve 2 and its upper-right corner on the falling
#   segment of curve 1, b + h + s = VDD (a + h - n - s) / 2h, so
#   s = (VDD (a + h - n) - 2h (b + h)) / (VDD + 2h).
#
#   Q-high lobe (lower right). The lower-left corner is on the knee
#   (a + h, 0) of curve 1 and the upper-right corner on the falling segment
#   of curve 2, a + h + s = n + VDD (b + h - s) / 2h, so
#   s = (VDD (b + h) - 2h (a + h - n)) / (VDD + 2h).
#
# For a = 0.5, b = 1.0, n = 0 this gives 0.885 / 1.9 = 0.465789 V and
# 1.835 / 1.9 = 0.965789 V. The diagonals are sqrt(2) times larger, and ideal
# steps (h = 0) would give min(a, VDD - b) = 0.5 and min(VDD - a, b) = 1.0.


def transfer(threshold, reach=0.0):
    forced = numpy.linspace(0.0, VDD, 37)
    forced = numpy.union1d(forced, [threshold - SLOPE, threshold + SLOPE, -reach, VDD + reach])
    forced = forced[(forced >= -reach) & (forced <= VDD + reach)]
    read = numpy.interp(forced, [threshold - SLOPE, threshold + SLOPE], [VDD, 0.0])
    return forced, read


def butterfly(a, b, shift=0.0):
    forced_q, qb_of_q = transfer(a)
    forced_qb, q_of_qb = transfer(b)
    return butterfly_snm(forced_q, qb_of_q, forced_qb, q_of_qb + shift)


def lobe_low(a, b, shift=0.0):
    h = SLOPE
    return (VDD * (a + h - shift) - 2 * h * (b + h)) / (VDD + 2 * h)


def lobe_high(a, b, shift=0.0):
    h = SLOPE
    return (VDD * (b + h) - 2 * h * (a + h - shift)) / (VDD + 2 * h)


def test_closed_form_lobes():
    result = butterfly(0.5, 1.0)
    assert result.lobe_low_q == pytest.approx(0.885 / 1.9, rel=1e-9)
    assert result.lobe_high_q == pytest.approx(1.835 / 1.9, rel=1e-9)
    assert result.snm == pytest.approx(0.885 / 1.9, rel=1e-9)


def test_sweep_direction_does_not_matter():
    forced_q, qb_of_q = transfer(0.5)
    forced_qb, q_of_qb = transfer(1.0)
    result = butterfly_snm(forced_q[::-1], qb_of_q[::-1], forced_qb, q_of_qb)
    assert result.lobe_low_q == pytest.approx(0.885 / 1.9, rel=1e-9)
    assert result.lobe_high_q == pytest.approx(1.835 / 1.9, rel=1e-9)


# ---- Limit of 120 mV -------------------------------------------------------
# With a = 0.15 the Q-low lobe is (0.36 - 0.1 (b + 0.05)) / 1.9, which is
# 121 mV for b = 1.251 and 119 mV for b = 1.289.

@pytest.mark.parametrize("b, side, passes", [(1.251, 0.121, True), (1.289, 0.119, False)])
def test_limit_120_mv(b, side, passes):
    result = butterfly(0.15, b)
    assert lobe_low(0.15, b) == pytest.approx(side, abs=1e-12)
    assert result.snm == pytest.approx(side, abs=1e-9)
    assert (result.snm >= 0.120) is passes


@pytest.mark.parametrize("a, b", [(0.5, 1.0), (1.0, 0.5)])
def test_smaller_lobe_in_both_orders(a, b):
    result = butterfly(a, b)
    low, high = lobe_low(a, b), lobe_high(a, b)
    assert low != pytest.approx(high)
    assert result.lobe_low_q == pytest.approx(low, rel=1e-9)
    assert result.lobe_high_q == pytest.approx(high, rel=1e-9)
    assert result.snm == pytest.approx(min(low, high), rel=1e-9)


# ---- Curves of unequal range -----------------------------------------------
# A curve forced 0.8 V past both rails runs on along its flat parts and
# reaches 0.8 / sqrt(2) V further along the rotated axis at each end. Only the
# range of the shorter curve may count, and there the lobes are those of the
# closed form. Past the shorter curve's end its last point would stand in for
# it, and the upper-left corner would read as a 0.4 V Q-high lobe, above the
# true 0.218 V.

@pytest.mark.parametrize("longer", ["first", "second"])
def test_unequal_ranges(longer):
    reach = {"first": (0.8, 0.0), "second": (0.0, 0.8)}[longer]
    result = butterfly_snm(*transfer(0.3, reach[0]), *transfer(0.2, reach[1]))
    assert result.lobe_low_q == pytest.approx(lobe_low(0.3, 0.2), rel=1e-9)
    assert result.lobe_high_q == pytest.approx(lobe_high(0.3, 0.2), rel=1e-9)
    assert result.snm == pytest.approx(0.415 / 1.9, rel=1e-9)


def test_closed_eye_is_negative():
    # Shifting curve 2 by 0.5 V closes the Q-low eye, the formula gives
    # -0.015 / 1.9 V there and 18.85 / 19 V for the Q-high lobe.
    result = butterfly(0.5, 1.0, shift=0.5)
    assert result.lobe_low_q == pytest.approx(-0.015 / 1.9, rel=1e-9)
    assert result.lobe_high_q == pytest.approx(18.85 / 19, rel=1e-9)
    assert result.snm < 0


def test_simulated_inverter_pair():
    # The same ngspice inverter on both sides makes a symmetric butterfly.
    data = read_wrdata(CASES / "wrdata_dc.txt", ["v-sweep", "v(qb)"])
    sweep, output = data["v-sweep"], data["v(qb)"]
    result = butterfly_snm(sweep, output, sweep, output)
    assert result.lobe_low_q == pytest.approx(result.lobe_high_q, rel=1e-9)
    assert 0.3 < result.snm < 0.9


# ---- Rejected curves -------------------------------------------------------

def good():
    forced_q, qb_of_q = transfer(0.5)
    forced_qb, q_of_qb = transfer(1.0)
    return [forced_q, qb_of_q, forced_qb, q_of_qb]


def with_nan(curves):
    curves[1] = curves[1].copy()
    curves[1][5] = numpy.nan
    return curves


def unequal(curves):
    curves[3] = curves[3][:-1]
    return curves


def rising(curves):
    curves[1] = curves[1][::-1].copy()
    return curves


def short(curves):
    return [curve[:9] for curve in curves]


@pytest.mark.parametrize("garble", [
    lambda curves: curves[:2] + [None, curves[3]],
    lambda curves: curves[:3] + [[]],
    with_nan,
    unequal,
    rising,
    short,
], ids=["none", "empty", "nan", "unequal", "rising", "short"])
def test_garbled_curves_raise(garble):
    with pytest.raises(SnmError):
        butterfly_snm(*garble(good()))


# ---- Ripple on a falling curve ---------------------------------------------
# The ripple sits on the last point, where the curve reads 0 V, so the rise
# the check computes is the ripple itself with no rounding.

def rippled(curve, ripple):
    curves = good()
    curves[curve] = curves[curve].copy()
    assert curves[curve][-2:].tolist() == [0.0, 0.0]
    curves[curve][-1] = ripple
    return curves


@pytest.mark.parametrize("curve", [1, 3], ids=["q-forced", "qb-forced"])
def test_ripple_at_the_tolerance_is_flattened(curve):
    result = butterfly_snm(*rippled(curve, RISE_ALLOWED))
    assert result.lobe_low_q == pytest.approx(0.885 / 1.9, rel=1e-9)
    assert result.lobe_high_q == pytest.approx(1.835 / 1.9, rel=1e-9)


@pytest.mark.parametrize("curve", [1, 3], ids=["q-forced", "qb-forced"])
def test_ripple_past_the_tolerance_fails(curve):
    with pytest.raises(SnmError, match="not an inverting"):
        butterfly_snm(*rippled(curve, 1.001e-3))
