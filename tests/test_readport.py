# ----------------------------------------------------------------------------
# test_readport.py   whole-cell bench figures and read-stack spread
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from temsa import readport
from temsa.readport import LineFigures, ReadPortError, Trip

VDD = 1.8
START = 1.0e-9          # wordline 50 % point of the ramps below
LOOP = 100e-12


def ramps(array_rate=4e9, timing_rate=4e9, stop=4e-9, dip=0.3):
    """Straight falls from vdd after START, in V/s, and a Q that dips once."""
    time = numpy.linspace(0.0, stop, 4001)
    after = numpy.clip(time - START, 0.0, None)
    wordline = numpy.clip((time - START) / 20e-12 + 0.5, 0.0, 1.0) * VDD
    array = VDD - array_rate * after
    timing = VDD - timing_rate * after
    q = 1.3 - dip * numpy.exp(-((time - 1.1e-9) / 50e-12) ** 2)
    return time, array, timing, wordline, q


def figures(**keywords):
    time, array, timing, wordline, q = ramps(**keywords)
    return readport.line_figures(time, array, timing, wordline, q, VDD, LOOP)


# ---- Line figures ----------------------------------------------------------

def test_straight_ramps_by_hand():
    # TBL falls 4 V/ns, so a swing of 0.25 (0.45 V) trips 112.5 ps after the
    # wordline. RBL falls 5 V/ns: 562.5 mV at the trip, 1.0625 V when the
    # switches open 100 ps later, so the step is 132.8 mV and RBL lies
    # 112.5 mV under TBL at the trip, -0.847 step.
    lines = figures(array_rate=5e9)
    trip = lines.trip(0.25)
    assert trip.window == pytest.approx(112.5e-12, abs=1e-13)
    assert trip.step == pytest.approx(1.0625 / 8, abs=1e-4)
    assert trip.tracking == pytest.approx(-0.1125 / (1.0625 / 8), abs=1e-3)
    assert lines.q_least == pytest.approx(1.0, abs=1e-3)


def test_lagging_array_is_positive():
    lines = figures(array_rate=3e9)
    assert lines.trip(0.30).tracking > 0


def test_swing_list_ends_where_the_line_stops_falling():
    # At 1 V/ns a swing of 0.38 vdd trips 684 ps after the wordline and the
    # switches open at 784 ps, inside a run that ends 800 ps after it. At
    # 0.39 vdd they would open at 802 ps.
    lines = figures(array_rate=1e9, timing_rate=1e9, stop=START + 0.80e-9)
    assert [trip.swing for trip in lines.trips] == list(readport.SWINGS[:14])
    assert lines.trip(0.38) is not None
    assert lines.trip(0.39) is None


def test_tied_line_error():
    time, array, timing, wordline, q = ramps()
    tied = VDD - 3e9 * numpy.clip(time - START, 0.0, None)
    lines = readport.line_figures(time, array, timing, wordline, q, VDD, LOOP, tied=tied)
    assert len(lines.tied) == len(lines.trips)
    # the tied line lags, so RBL sits under it
    assert all(error < 0 for error in lines.tied)


@pytest.mark.parametrize("change, message", [
    (lambda w: w.__setitem__(1, w[1][:-1]), "differ in length"),
    (lambda w: w[2].__setitem__(5, numpy.nan), "NaN"),
    (lambda w: w[0].__setitem__(10, w[0][9]), "rise at every point"),
    (lambda w: w.__setitem__(3, numpy.zeros_like(w[3])), "does not rise"),
    (lambda w: w.__setitem__(2, w[2] - 0.5), "not precharged"),
    (lambda w: w.__setitem__(1, numpy.full_like(w[1], VDD)), "has not fallen"),
])
def test_garbled_waveforms_fail(change, message):
    waves = [numpy.array(values, dtype=float) for values in ramps()]
    change(waves)
    with pytest.raises(ReadPortError, match=message):
        readport.line_figures(*waves, VDD, LOOP)


def test_missing_waveform_fails():
    time, array, timing, wordline, q = ramps()
    with pytest.raises(ReadPortError, match="no data"):
        readport.line_figures(time, array, None, wordline, q, VDD, LOOP)


# ---- Swing and least step --------------------------------------------------

def line(steps, vdd=VDD):
    return LineFigures(vdd, tuple(Trip(swing, 1e-10, 0.0, step) for swing, step in steps), 1.0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_least_swing_takes_the_weaker_corner(order):
    table = {"slow": line([(0.25, 0.050), (0.26, 0.0599), (0.27, 0.060), (0.28, 0.070)]),
             "fast": line([(0.25, 0.080), (0.26, 0.090), (0.27, 0.100), (0.28, 0.110)])}
    lines = {name: table[name] for name in order}
    assert readport.least_swing(lines, 0.060) == 0.27
    assert readport.least_swing(lines, 0.0600001) == 0.28
    assert readport.least_step(lines, 0.27) == (0.060, "slow")


def test_no_swing_meets_the_target():
    lines = {"slow": line([(0.25, 0.050)]), "fast": line([(0.25, 0.080), (0.26, 0.09)])}
    assert readport.least_swing(lines, 0.060) is None
    # a corner that never trips at a swing leaves no least step there
    assert readport.least_step(lines, 0.26) == (None, "slow")


def test_no_corners_fail():
    with pytest.raises(ReadPortError, match="no corners"):
        readport.least_swing({}, 0.06)


# ---- Mismatch --------------------------------------------------------------

def test_spread_by_hand():
    spread = readport.stack_spread([9e-6, 10e-6, 11e-6])
    assert spread.mean == pytest.approx(10e-6)
    assert spread.sigma == pytest.approx(0.1)
    assert spread.samples == 3
    assert readport.stack_spread([10e-6, 11e-6, 9e-6]) == spread
    assert spread.sampling_error == pytest.approx(0.5)


@pytest.mark.parametrize("currents, message", [
    ([1e-6, 2e-6], "at least 3"),
    ([1e-6, 0.0, 2e-6], "no discharge"),
    ([1e-6, -1e-6, 2e-6], "no discharge"),
    ([1e-6, math.nan, 2e-6], "NaN"),
    (None, "no data"),
])
def test_bad_samples_fail(currents, message):
    with pytest.raises(ReadPortError, match=message):
        readport.stack_spread(currents)


def test_mismatch_steps():
    # sqrt(8 + 15 / 4) = 3.428, three sigma of a 1.6 % cell is 0.165 step
    assert readport.mismatch_steps(0.016) == pytest.approx(0.1646, abs=1e-4)
    assert readport.mismatch_steps(0.016, threshold=0) == pytest.approx(3 * math.sqrt(8.25) * 0.016)
    with pytest.raises(ReadPortError):
        readport.mismatch_steps(-0.01)


def test_missing_samples_fail():
    printed = {f"ms{index}": 1e-6 for index in range(readport.MISMATCH_SAMPLES)}
    assert len(readport.figures_from(printed)) == readport.MISMATCH_SAMPLES
    del printed["ms7"]
    with pytest.raises(ReadPortError, match=r"1 of 200 .* \(first ms7\)"):
        readport.figures_from(printed)


# ---- Deck pieces -----------------------------------------------------------

REPLICA = """.subckt replica_8t WBL WBLB RBL WWL RWL VDDC VSS
XM6 WBL  WWL Q    VSS  nfet W=0.42 L=0.15
XM7 RBL  Q   TAIL VSS  nfet W=0.84 L=1
.ends replica_8t
"""


def test_tied_replica_moves_the_gate():
    text = readport.tied_replica(REPLICA)
    assert ".subckt replica_tied" in text
    assert "XM7 RBL  VDDC   TAIL VSS" in text
    assert "XM6 WBL  WWL Q" in text


def test_tied_replica_needs_m7():
    with pytest.raises(ReadPortError, match="no M7"):
        readport.tied_replica(REPLICA.replace("XM7", "XM9"))
