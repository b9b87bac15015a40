# ----------------------------------------------------------------------------
# test_measure.py   cell figures on synthetic and recorded data
# ----------------------------------------------------------------------------
import dataclasses
import shutil
from pathlib import Path

import numpy
import pytest

from temsa import measure
from temsa.kits import KitError, get_kit
from temsa.measure import MeasureError, access_time, crossing, leakage_power
from temsa.record import load_kit
from temsa.spicedata import SpiceDataError, read_wrdata

SUPPLY = 1.37

# tests/cases/cells_8t_tt holds the wrdata files of measure_cells for
# bitcell_8t at 1.37 V (sky130, tt, 27 C, ngspice 45, M7 1.68/9.79 and M8
# 0.42/0.15) and its @ lines in figures.txt. That run gave the figures below.
CASE = Path(__file__).parent / "cases" / "cells_8t_tt"
KIT = get_kit("sky130")
RECORDED = {"hold_snm": 0.58710, "core_read_snm": 0.33380, "write_margin": 0.39800,
            "access_time": 5.3171e-9, "read_current": 1.08453e-5,
            "leakage_power": 1.23547e-11}


# ---- Crossings -------------------------------------------------------------

def test_crossing_by_hand():
    # 1.3 V at 2 ns and 1.1 V at 3 ns, so 1.27 V is passed at 2.15 ns
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [1.37, 1.35, 1.3, 1.1]
    assert crossing(time, values, 1.27, rising=False) == pytest.approx(2.15e-9, rel=1e-12)


def bitline_case(drop, level=SUPPLY):
    # The precharge lets go between 0.49 and 0.5 ns and leaves the bitline at
    # level. The wordline leaves ground at 1 ns and passes 50 % at 1.05 ns,
    # from where the bitline falls linearly by drop over 10 ns.
    time = numpy.linspace(0.0, 12e-9, 1201)
    wordline = numpy.interp(time, [1e-9, 1.1e-9], [0.0, SUPPLY])
    released = numpy.interp(time, [0.49e-9, 0.5e-9], [SUPPLY, level])
    bitline = released - drop * numpy.clip((time - 1.05e-9) / 10e-9, 0.0, 1.0)
    return time, wordline, bitline


@pytest.mark.parametrize("level", [SUPPLY, SUPPLY + 0.012])
def test_access_just_past_the_drop(level):
    # 100.1 mV over 10 ns passes 100 mV below the level 10 ns * 100 / 100.1
    # after the wordline's 50 % point, whatever the release left
    delay = access_time(*bitline_case(0.1001, level), SUPPLY)
    assert delay == pytest.approx(10e-9 * 0.1 / 0.1001, rel=1e-9)


def test_access_just_short_of_the_drop():
    with pytest.raises(MeasureError, match="does not fall to"):
        access_time(*bitline_case(0.0999), SUPPLY)


def test_access_no_crossing():
    time, wordline, _ = bitline_case(0.1)
    with pytest.raises(MeasureError, match="does not fall to"):
        access_time(time, wordline, numpy.full(time.size, SUPPLY), SUPPLY)


def test_access_from_the_precharge_level():
    # After a release that lifts the bitline by 20 mV, 200 mV over 10 ns
    # passes 100 mV below the level in 5 ns, against 6 ns from the supply.
    delay = access_time(*bitline_case(0.2, SUPPLY + 0.02), SUPPLY)
    assert delay == pytest.approx(5e-9, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_precharge_level_just_inside_its_slack(sign):
    level = SUPPLY + sign * (measure.LEVEL_SLACK - 1e-6)
    delay = access_time(*bitline_case(0.5, level), SUPPLY)
    assert delay == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize("sign, way", [(1.0, "rises"), (-1.0, "falls")])
def test_precharge_level_just_past_its_slack(sign, way):
    level = SUPPLY + sign * (measure.LEVEL_SLACK + 1e-6)
    with pytest.raises(MeasureError, match=f"{way} to .* before the wordline rises"):
        access_time(*bitline_case(0.5, level), SUPPLY)


@pytest.mark.parametrize("offset", [measure.PRECHARGE_SLACK - 1e-6, -measure.PRECHARGE_SLACK + 1e-6])
def test_start_just_inside_its_slack(offset):
    time, wordline, bitline = bitline_case(0.5)
    delay = access_time(time, wordline, bitline + offset, SUPPLY)
    assert delay == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize("offset", [measure.PRECHARGE_SLACK + 1e-6, -measure.PRECHARGE_SLACK - 1e-6])
def test_start_just_past_its_slack(offset):
    time, wordline, bitline = bitline_case(0.5)
    with pytest.raises(MeasureError, match="not precharged"):
        access_time(time, wordline, bitline + offset, SUPPLY)


@pytest.mark.parametrize("first, second, worst", [
    (0.03, -0.06, "falls to 1.31 V"), (-0.06, 0.03, "falls to 1.31 V"),
    (0.06, -0.03, "rises to 1.43 V"), (-0.03, 0.06, "rises to 1.43 V"),
])
def test_worst_point_before_the_wordline(first, second, worst):
    # two excursions after the release, the larger reported in either order
    time, wordline, bitline = bitline_case(0.5)
    bitline = bitline + numpy.interp(time, [0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9],
                                     [first, 0.0, second, 0.0], left=0.0, right=0.0)
    with pytest.raises(MeasureError, match=worst):
        access_time(time, wordline, bitline, SUPPLY)


def test_access_bitline_before_wordline():
    # the bitline falls from 1.05 ns, and the late wordline leaves ground at 6 ns
    time, _, bitline = bitline_case(0.5)
    late = numpy.interp(time, [6e-9, 6.1e-9], [0.0, SUPPLY])
    with pytest.raises(MeasureError, match="falls to .* before the wordline"):
        access_time(time, late, bitline, SUPPLY)


def test_access_drop_before_the_wordline_middle():
    # The wordline leaves ground at 1 ns but passes 50 % only at 3 ns, and the
    # bitline has passed the drop at 1.25 ns.
    time, _, bitline = bitline_case(0.5)
    slow = numpy.interp(time, [1e-9, 5e-9], [0.0, SUPPLY])
    bitline = SUPPLY - 0.5 * numpy.clip((time - 1.05e-9) / 1e-9, 0.0, 1.0)
    with pytest.raises(MeasureError, match="falls 100 mV before the wordline rises"):
        access_time(time, slow, bitline, SUPPLY)


def test_access_wordline_never_rises():
    time, wordline, bitline = bitline_case(0.5)
    with pytest.raises(MeasureError, match="does not rise to"):
        access_time(time, 0.4 * wordline, bitline, SUPPLY)


def nan_bitline(case):
    time, wordline, bitline = case
    bitline = bitline.copy()
    bitline[500] = numpy.nan
    return time, wordline, bitline


@pytest.mark.parametrize("garble, message", [
    (lambda case: (case[0], case[1], None), "bitline: no data"),
    (lambda case: (case[0], None, case[2]), "waveform: no data"),
    (lambda case: (case[0], case[1], case[2][:-1]), "against"),
    (lambda case: (case[0], case[1][:-1], case[2]), "against"),
    (lambda case: (case[0][::-1], case[1], case[2]), "time must rise"),
    (nan_bitline, "NaN"),
], ids=["no bitline", "no wordline", "short bitline", "short wordline", "time reversed", "nan"])
def test_garbled_waveform_fails(garble, message):
    with pytest.raises(MeasureError, match=message):
        access_time(*garble(bitline_case(0.5)), SUPPLY)


# ---- Leakage ---------------------------------------------------------------

LOW  = {"vddc": -8e-12, "wbl": -1e-12, "wblb": -1e-12}    # 10 pA
HIGH = {"vddc": -25e-12, "wbl": -2e-12, "wblb": -3e-12}   # 30 pA


@pytest.mark.parametrize("states", [(LOW, HIGH), (HIGH, LOW)])
def test_leakage_mean_of_unequal_states(states):
    assert leakage_power(states, SUPPLY) == pytest.approx(20e-12 * SUPPLY, rel=1e-12)


def test_leakage_needs_both_states():
    with pytest.raises(MeasureError, match="both stored states"):
        leakage_power((LOW,), SUPPLY)


def test_leakage_returned_current_fails():
    with pytest.raises(MeasureError, match="returns"):
        leakage_power((LOW, {"vddc": 1e-12}), SUPPLY)


def test_stored_state_check():
    measure.check_state({"q": 1.37, "qb": 0.0}, 1, SUPPLY, "copy")
    with pytest.raises(MeasureError, match="not the stored 0"):
        measure.check_state({"q": 1.37, "qb": 0.0}, 0, SUPPLY, "copy")


# ---- Recorded run ----------------------------------------------------------

def recorded_figures(folder):
    piece = measure.point_deck("p0", "bitcell_8t", SUPPLY, measure.BITLINE_FF, KIT)
    figures = {}
    for line in (CASE / "figures.txt").read_text().splitlines():
        name, value = line[1:].split(" = ")
        figures[name] = float(value)
    return measure.point_figures(folder, "bitcell_8t", SUPPLY, piece, figures)


def test_recorded_figures():
    figures = recorded_figures(CASE)
    for name, value in RECORDED.items():
        assert getattr(figures, name) == pytest.approx(value, rel=1e-4)
    assert figures.read_snm == figures.hold_snm
    assert figures.write_margin == min(figures.write_margins)
    assert figures.leakage_current == pytest.approx(figures.leakage_power / SUPPLY)


def test_recorded_release():
    # the release lifts RBL a little, and the wordline then starts from there
    data = read_wrdata(CASE / "access.txt", ["time", "v(p0at_rwl)", "v(p0at_rbl)"])
    time, wordline, bitline = data["time"], data["v(p0at_rwl)"], data["v(p0at_rbl)"]
    level = numpy.interp(measure.WORDLINE_DELAY, time, bitline)
    assert bitline[0] == pytest.approx(SUPPLY, abs=measure.PRECHARGE_SLACK)
    assert SUPPLY < level < SUPPLY + measure.LEVEL_SLACK
    assert access_time(time, wordline, bitline, SUPPLY) == pytest.approx(RECORDED["access_time"],
                                                                         rel=1e-4)


def test_recorded_access_column_missing_fails(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    text = (tmp_path / "access.txt").read_text()
    (tmp_path / "access.txt").write_text(text.replace("v(p0at_rbl)", "v(p0at_wbl)", 1))
    with pytest.raises(SpiceDataError, match="no vector 'v\\(p0at_rbl\\)'"):
        recorded_figures(tmp_path)


@pytest.mark.parametrize("name", ["butterflies.txt", "ramps.txt", "access.txt"])
def test_missing_file_fails(tmp_path, name):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SpiceDataError, match="not found"):
        recorded_figures(tmp_path)


@pytest.mark.parametrize("name", ["butterflies.txt", "ramps.txt", "access.txt"])
def test_garbled_file_fails(tmp_path, name):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match="not a number"):
        recorded_figures(tmp_path)


def test_missing_figure_fails():
    piece = measure.point_deck("p0", "bitcell_8t", SUPPLY, measure.BITLINE_FF, KIT)
    with pytest.raises(KeyError):
        measure.point_figures(CASE, "bitcell_8t", SUPPLY, piece, {})


# ---- Access deck -----------------------------------------------------------

@pytest.mark.parametrize("cell, loaded", [("bitcell_6t", ("wbl", "wblb")), ("bitcell_8t", ("rbl",)),
                                          ("bitcell_10t", ("rbl",))])
def test_access_copy_precharge(cell, loaded):
    # one kit pfet per loaded bitline, its gate at the supply before the wordline rises
    piece = measure.point_deck("p0", cell, SUPPLY, measure.BITLINE_FF, KIT)
    lines = "\n".join(piece["lines"]).splitlines()
    devices = [line.split() for line in lines if line.startswith("xp0at_")]
    assert sorted(fields[1] for fields in devices) == [f"p0at_{port}" for port in loaded]
    for fields in devices:
        assert fields[2:6] == ["p0at_pc", "p0at_vddc", "p0at_vddc", KIT.pfet]
        assert fields[6:] == [f"W={measure.PRECHARGE_WIDTH:g}", f"L={KIT.min_length:g}"]
    gate = next(line for line in lines if line.startswith("vp0at_pc "))
    assert gate.endswith(f"{measure.PRECHARGE_OFF:g} {SUPPLY:g})")
    assert measure.PRECHARGE_OFF < measure.WORDLINE_DELAY
    assert not any(f"v(p0at_{port})" in line for line in piece["ics"] for port in loaded)


# ---- Arguments -------------------------------------------------------------

def nokit_record():
    record = load_kit("sky130")
    return dataclasses.replace(record, kit=dataclasses.replace(record.kit, name="nokit"))


def test_nokit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        measure.measure_cells(nokit_record(), "tt", 27, [("bitcell_8t", SUPPLY)], tmp_path)
    with pytest.raises(KitError, match="nokit"):
        measure.hold_snm_scan(nokit_record(), "tt", 27, ["bitcell_8t"], [SUPPLY], tmp_path)


@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    ([("bitcell_4t", SUPPLY)], "unknown cell"),
    ([("bitcell_8t", 0.0)], "positive"),
    ([("bitcell_8t", SUPPLY), ("bitcell_8t", SUPPLY)], "repeat"),
])
def test_bad_points_fail(tmp_path, points, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_cells(load_kit("sky130"), "tt", 27, points, tmp_path)


def test_repeated_scan_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="repeat"):
        measure.hold_snm_scan(load_kit("sky130"), "tt", 27, ["bitcell_8t"], [1.37, 1.3700000001],
                              tmp_path)
