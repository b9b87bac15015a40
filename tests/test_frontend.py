# ----------------------------------------------------------------------------
# test_frontend.py   gain and floor scan on falling lines
# ----------------------------------------------------------------------------
import math
import shutil

import pytest

from temsa import comparator
from temsa import frontend as fe
from temsa.devices import find_corner, load_corners

RECORD  = comparator.load_kit("sky130")
CORNERS = load_corners("sky130")
TT      = find_corner(CORNERS, "tt")
CLOCK   = fe.Timing.of().clock
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ---- Levels ----------------------------------------------------------------

def test_levels_step_down_to_half_vdd():
    scan = fe.levels(1.8)
    assert scan[0] == pytest.approx(1.79)
    assert scan[-1] == pytest.approx(0.9)
    assert len(scan) == 90
    assert all(first - second == pytest.approx(0.01) for first, second in zip(scan, scan[1:]))


# ---- Figures of one level --------------------------------------------------

def figures(index=0, held=(0.9, 0.9), line=(5e-3, -5e-3), out=(1.8, 0.0), parted=(1e-9, 1.2e-9),
            lag=0.0, level=1.5):
    """Printed figures of one level: the held differential is held times the
    line differential of each sign."""
    values = {}
    for sign, gain, differential, high, time in zip(("p", "n"), held, line, out, parted):
        values[f"linep_{index}_{sign}"] = level + differential / 2
        values[f"linen_{index}_{sign}"] = level - differential / 2
        values[f"heldp_{index}_{sign}"] = level + lag + gain * differential / 2
        values[f"heldn_{index}_{sign}"] = level + lag - gain * differential / 2
        values[f"out_{index}_{sign}"] = high
        values[f"parted_{index}_{sign}"] = -1 if time is None else CLOCK + time
    return values


def test_gain_offset_and_lag():
    level = fe.level_figures(1.5, figures(held=(0.92, 0.88), lag=0.03), 0, 1.8, CLOCK)
    # held differentials 4.6 and -4.4 mV on lines of 5 and -5 mV
    assert level.gain == pytest.approx(0.9)
    assert level.held_offset == pytest.approx(0.1e-3)
    assert level.lag == pytest.approx(0.03)
    assert level.right
    assert level.decision == pytest.approx(1.2e-9)


@pytest.mark.parametrize("out, parted", [((0.0, 0.0), (1e-9, 1e-9)), ((1.8, 1.8), (1e-9, 1e-9)),
                                          ((1.8, 0.0), (None, 1e-9)), ((1.8, 0.0), (1e-9, None))])
def test_wrong_or_missing_decision_is_not_right(out, parted):
    level = fe.level_figures(1.5, figures(out=out, parted=parted), 0, 1.8, CLOCK)
    assert not level.right
    if None in parted:
        assert level.decision is None


def test_missing_figure_fails():
    values = figures()
    del values["heldn_0_n"]
    with pytest.raises(fe.FrontEndError, match="heldn_0_n"):
        fe.level_figures(1.5, values, 0, 1.8, CLOCK)


def test_garbled_figure_fails():
    values = figures()
    values["linep_0_p"] = math.nan
    with pytest.raises(fe.FrontEndError, match="not finite"):
        fe.level_figures(1.5, values, 0, 1.8, CLOCK)


def test_lines_landed_on_the_wrong_side_fail():
    with pytest.raises(fe.FrontEndError, match="landed"):
        fe.level_figures(1.5, figures(line=(5e-3, 1e-3)), 0, 1.8, CLOCK)


# ---- Floor -----------------------------------------------------------------

def scanned(*entries):
    """Levels from (level, gain, right) entries."""
    return [fe.Level(level, gain, 0.0, 0.0, right, 1e-9, (5e-3, -5e-3)) for level, gain, right in entries]


def test_floor_is_the_lowest_of_an_unbroken_run():
    scan = scanned((1.7, 0.95, True), (1.6, 0.9, True), (1.5, 0.8999, True), (1.4, 0.95, True))
    assert fe.floor(scan) == (1.6, False)


def test_floor_ignores_scan_order():
    scan = scanned((1.4, 0.95, True), (1.6, 0.95, True), (1.5, 0.95, False), (1.7, 0.95, True))
    assert fe.floor(scan) == (1.6, False)


def test_floor_at_the_end_of_the_scan():
    assert fe.floor(scanned((1.7, 0.95, True), (1.6, 0.91, True))) == (1.6, True)


def test_no_floor_when_the_top_level_fails():
    assert fe.floor(scanned((1.7, 0.95, False), (1.6, 0.95, True))) == (None, False)


def test_empty_scan_fails():
    with pytest.raises(fe.FrontEndError):
        fe.floor([])


@pytest.mark.parametrize("floors", [{"tt": 1.2, "ss_cold": 1.5}, {"ss_cold": 1.5, "tt": 1.2}])
def test_worst_floor_in_either_order(floors):
    assert fe.worst_floor(floors) == ("ss_cold", 1.5)


@pytest.mark.parametrize("floors", [{"tt": 1.2, "sf_cold": None}, {"sf_cold": None, "tt": 1.2}])
def test_corner_without_floor_is_worst(floors):
    assert fe.worst_floor(floors) == ("sf_cold", None)


def test_worst_floor_of_nothing_fails():
    with pytest.raises(fe.FrontEndError):
        fe.worst_floor({})


# ---- Hand gain -------------------------------------------------------------

def test_gain_hand():
    assert fe.gain_hand(1e3, 50e-15, 50e-12) == pytest.approx(math.exp(-1))
    assert fe.gain_hand(1.0, 1e-15, 5e-10) == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(fe.FrontEndError):
        fe.gain_hand(0.0, 50e-15, 5e-10)


# ---- Behavioural front end -------------------------------------------------
# Held nodes that take the lines' common mode and GAIN of their differential
# while SAMPLE is high, and a comparator that parts OP and ON at the clock.

def behavioural(gain, offset=0.0):
    return f"""
.subckt strongarm INP INN SAMPLE CLK OUT OUTB VDD VSS
bfp fp VSS v = (v(INP)+v(INN))/2 + {gain:g}*(v(INP)-v(INN))/2 + {offset / 2:g}
bfn fn VSS v = (v(INP)+v(INN))/2 - {gain:g}*(v(INP)-v(INN))/2 - {offset / 2:g}
sp fp hp SAMPLE VSS track
sn fn hn SAMPLE VSS track
.model track sw vt=1.7 vh=0.01 ron=1 roff=1e12
chp hp VSS 10f
chn hn VSS 10f
bop op VSS v = v(CLK) > 0.9 ? (v(hp) > v(hn) ? v(VDD) : 0) : v(VDD)
bon on VSS v = v(CLK) > 0.9 ? (v(hp) > v(hn) ? 0 : v(VDD)) : v(VDD)
bout VSS OUT i = v(CLK) > 0.9 ? (v(op) - v(OUT))/1k : 0
boutb VSS OUTB i = v(CLK) > 0.9 ? (v(on) - v(OUTB))/1k : 0
cout OUT VSS 10f
coutb OUTB VSS 10f
.ends strongarm
"""


@needs_ngspice
@pytest.mark.parametrize("gain", [0.8, 1.0])
def test_behavioural_gain_is_read_back(gain, tmp_path):
    scan = fe.scan_corner(RECORD, TT, tmp_path, cells_text=behavioural(gain), scan=[1.5, 1.2], held=20e-15)
    for level in scan:
        assert level.gain == pytest.approx(gain, abs=0.02)
        assert level.held_offset == pytest.approx(0.0, abs=0.1e-3)
        assert level.right
        assert level.line_differential == pytest.approx((5e-3, -5e-3), abs=0.1e-3)


@needs_ngspice
def test_behavioural_offset_past_the_differential_decides_wrong(tmp_path):
    scan = fe.scan_corner(RECORD, TT, tmp_path, cells_text=behavioural(1.0, offset=6e-3), scan=[1.5],
                          held=20e-15)
    assert not scan[0].right
    assert scan[0].held_offset == pytest.approx(6e-3, abs=0.1e-3)


# ---- Against a hand estimate at one point -----------------------------------
# At ss_cold and 1.3 V the record's switch lags by a third of the line. The
# lag (one less the gain) must lie within 0.6 to 1.6 of the switch's
# resistance times the held capacitance against the window.

@needs_ngspice
def test_gain_against_hand(tmp_path):
    corner = find_corner(CORNERS, "ss_cold")
    level, = fe.scan_corner(RECORD, corner, tmp_path / "scan", scan=[1.3])
    resistance = fe.switch_resistance(RECORD, corner, 1.3, tmp_path / "switch")
    hand = fe.gain_hand(resistance, fe.held_capacitance(RECORD), fe.FALL)
    assert 0.6 <= (1 - level.gain) / (1 - hand) <= 1.6
