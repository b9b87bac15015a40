# ----------------------------------------------------------------------------
# test_write_margin.py   write margin on synthetic bitline sweeps
# ----------------------------------------------------------------------------
import numpy
import pytest

from temsa.write_margin import WriteMarginError, least_write_margin, write_margin

VDD  = 1.8
GAIN = 50.0    # node slope against noise near the flip, V/V


def sweep(flip, bottom=0.0):
    # 10 mV steps from VDD down. The node is linear within 18 mV of the flip,
    # so both points next to the crossing lie on that line.
    noise = numpy.linspace(VDD, bottom, int(round((VDD - bottom) / 0.01)) + 1)
    node = numpy.clip(VDD / 2 + GAIN * (noise - flip), 0.0, VDD)
    return noise, node


def test_interpolation_by_hand():
    # Last point above 0.9 V is (1.2, 1.7), first below is (0.6, 0.5), so the
    # crossing is 2/3 of the way, at 1.2 - 0.4 = 0.8 V.
    noise = [1.8, 1.2, 0.6, 0.0]
    node = [1.8, 1.7, 0.5, 0.0]
    assert write_margin(noise, node, VDD) == pytest.approx(0.8, abs=1e-12)


def test_flip_at_known_noise():
    assert write_margin(*sweep(0.4321), VDD) == pytest.approx(0.4321, abs=1e-12)


def test_negative_margin():
    assert write_margin(*sweep(-0.1234, bottom=-0.3), VDD) == pytest.approx(-0.1234, abs=1e-12)


@pytest.mark.parametrize("flip, passes", [(0.201, True), (0.199, False)])
def test_limit_200_mv(flip, passes):
    margin = write_margin(*sweep(flip), VDD)
    assert margin == pytest.approx(flip, abs=1e-12)
    assert (margin >= 0.200) is passes


@pytest.mark.parametrize("first, second", [(0.25, 0.31), (0.31, 0.25)])
def test_lesser_direction_in_both_orders(first, second):
    margins = [write_margin(*sweep(flip), VDD) for flip in (first, second)]
    assert least_write_margin(*margins) == pytest.approx(0.25, abs=1e-12)


# ---- Rejected sweeps -------------------------------------------------------

def test_no_flip_raises():
    noise, node = sweep(0.4)
    with pytest.raises(WriteMarginError, match="never falls"):
        write_margin(noise, numpy.full_like(node, VDD), VDD)


def test_flipped_at_first_point_raises():
    with pytest.raises(WriteMarginError, match="does not hold"):
        write_margin(*sweep(2.0), VDD)


def test_glitch_back_to_old_state_raises():
    # one point on the other state, as a DC point solved by gmin stepping gave
    noise, node = sweep(0.4)
    node = node.copy()
    node[1] = 0.2
    with pytest.raises(WriteMarginError, match="rises again"):
        write_margin(noise, node, VDD)


def test_ascending_sweep_raises():
    noise, node = sweep(0.4)
    with pytest.raises(WriteMarginError, match="descend"):
        write_margin(noise[::-1], node[::-1], VDD)


def nan_node(noise, node):
    node = node.copy()
    node[3] = numpy.nan
    return noise, node


@pytest.mark.parametrize("garble", [
    nan_node,
    lambda noise, node: (noise, node[:-1]),
    lambda noise, node: (noise[:2], node[:2]),
    lambda noise, node: (None, node),
], ids=["nan", "unequal", "short", "none"])
def test_garbled_arrays_raise(garble):
    with pytest.raises(WriteMarginError):
        write_margin(*garble(*sweep(0.4)), VDD)


@pytest.mark.parametrize("first, second", [(float("nan"), 0.3), (0.3, None)])
def test_least_of_garbled_raises(first, second):
    with pytest.raises(WriteMarginError):
        least_write_margin(first, second)
