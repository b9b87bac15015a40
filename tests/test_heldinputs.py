# ----------------------------------------------------------------------------
# test_heldinputs.py   held comparator inputs, figures and failures
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from temsa import heldinputs, readport
from temsa.heldinputs import HOLD_LIMIT, Held, HeldError, Timing, held_figures

TIMING = Timing(opening=1.5e-9, off=1.52e-9, clock=1.62e-9)
TIME = numpy.linspace(0, 2e-9, 2001)


def _held(drift, again=None):
    return Held("tt", 1.4e-9, (1.3, 1.35), drift, again if again is not None else drift)


def _node(level, drift):
    # flat at level up to the switch-off time, then a ramp of drift by the clock
    slope = drift / (TIMING.clock - TIMING.off)
    return level + numpy.where(TIME > TIMING.off, (TIME - TIMING.off) * slope, 0.0)


def test_timing_after_trip_by_hand():
    # wordline 50 % at 1.01 ns, a 400 ps window and a 100 ps loop
    timing = Timing.after_trip(400e-12, 100e-12)
    assert timing.opening == pytest.approx(1.51e-9)
    assert timing.off == pytest.approx(1.51e-9 + readport.EDGE)
    assert timing.clock - timing.off == pytest.approx(heldinputs.CLOCK_DELAY)


def test_levels_and_drifts():
    levels, drifts = held_figures(TIME, [_node(1.3, -2e-4), _node(1.35, 5e-4)], TIMING)
    assert levels == pytest.approx((1.3, 1.35))
    assert drifts == pytest.approx((-2e-4, 5e-4), abs=1e-9)


@pytest.mark.parametrize("drift, worst", [((-2e-4, 5e-4), 5e-4), ((5e-4, -2e-4), 5e-4),
                                          ((-6e-4, 3e-4), -6e-4), ((3e-4, -6e-4), -6e-4)])
def test_worst_drift_in_both_orders(drift, worst):
    assert _held(drift).worst == worst


@pytest.mark.parametrize("size, holds", [(0.999 * HOLD_LIMIT, True), (1.001 * HOLD_LIMIT, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_hold_limit_edges(size, holds, sign):
    assert _held((1e-6, sign * size)).holds is holds
    assert _held((sign * size, 1e-6)).holds is holds


def test_second_reading_must_agree():
    assert heldinputs.check_again(_held((1e-5, 2e-5), (1.2e-5, 1.9e-5)))
    with pytest.raises(HeldError, match="REFBL"):
        heldinputs.check_again(_held((1e-5, 2e-5), (1e-5, 2e-5 + 2 * heldinputs.AGAIN_TOLERANCE)))


def test_clock_past_the_run_fails():
    late = Timing(opening=1.9e-9, off=1.92e-9, clock=2.02e-9)
    with pytest.raises(HeldError, match="does not hold"):
        held_figures(TIME, [_node(1.3, 0), _node(1.35, 0)], late)


def test_garbled_wave_fails():
    node = _node(1.3, 0)
    node[1600] = math.nan
    with pytest.raises(HeldError):
        held_figures(TIME, [node, _node(1.35, 0)], TIMING)


def test_short_wave_fails():
    with pytest.raises(HeldError, match="length"):
        held_figures(TIME, [_node(1.3, 0)[:-1], _node(1.35, 0)], TIMING)


def test_time_must_rise():
    time = TIME.copy()
    time[10] = time[9]
    with pytest.raises(HeldError, match="rise"):
        held_figures(time, [_node(1.3, 0), _node(1.35, 0)], TIMING)
