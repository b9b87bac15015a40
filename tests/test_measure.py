# ----------------------------------------------------------------------------
# test_measure.py   cell figures on synthetic and recorded data
# ----------------------------------------------------------------------------
import dataclasses
import shutil
from pathlib import Path

import numpy
import pytest

from temsa import measure
from temsa.kits import KitError
from temsa.measure import MeasureError, access_time, crossing, leakage_power
from temsa.record import load_kit
from temsa.spicedata import SpiceDataError

SUPPLY = 1.37

# tests/cases/cells_8t_tt holds the wrdata files of measure_cells for
# bitcell_8t at 1.37 V (sky130, tt, 27 C, ngspice 45) and its @ lines in
# figures.txt. That run gave the figures below.
CASE = Path(__file__).parent / "cases" / "cells_8t_tt"
RECORDED = {"hold_snm": 0.58710, "core_read_snm": 0.33379, "write_margin": 0.39916,
            "access_time": 7.3226e-9, "read_current": 9.03507e-6,
            "leakage_power": 1.23539e-11}


# ---- Crossings -------------------------------------------------------------

def test_crossing_by_hand():
    # 1.3 V at 2 ns and 1.1 V at 3 ns, so 1.27 V is passed at 2.15 ns
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [1.37, 1.35, 1.3, 1.1]
    assert crossing(time, values, 1.27, rising=False) == pytest.approx(2.15e-9, rel=1e-12)


def bitline_case(drop):
    # wordline 50 % point at 1.05 ns, bitline falls linearly by drop over 10 ns
    time = numpy.linspace(0.0, 11e-9, 1101)
    wordline = numpy.interp(time, [1e-9, 1.1e-9], [0.0, SUPPLY])
    bitline = SUPPLY - drop * numpy.clip((time - 1e-9) / 10e-9, 0.0, 1.0)
    return time, wordline, bitline


def test_access_just_past_the_drop():
    # 100.1 mV over 10 ns passes 100 mV at 1 ns + 10 ns * 100 / 100.1
    delay = access_time(*bitline_case(0.1001), SUPPLY)
    assert delay == pytest.approx(1e-9 + 10e-9 * 0.1 / 0.1001 - 1.05e-9, rel=1e-9)


def test_access_just_short_of_the_drop():
    with pytest.raises(MeasureError, match="does not fall to"):
        access_time(*bitline_case(0.0999), SUPPLY)


def test_access_no_crossing():
    time, wordline, _ = bitline_case(0.1)
    with pytest.raises(MeasureError, match="does not fall to"):
        access_time(time, wordline, numpy.full(time.size, SUPPLY), SUPPLY)


def test_access_needs_precharge():
    time, wordline, bitline = bitline_case(0.5)
    with pytest.raises(MeasureError, match="not precharged"):
        access_time(time, wordline, bitline - 0.002, SUPPLY)


def test_access_bitline_before_wordline():
    # the bitline passes 100 mV at 3 ns, the late wordline at 6.05 ns
    time, _, bitline = bitline_case(0.5)
    late = numpy.interp(time, [6e-9, 6.1e-9], [0.0, SUPPLY])
    with pytest.raises(MeasureError, match="before the wordline"):
        access_time(time, late, bitline, SUPPLY)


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
    piece = measure.point_deck("p0", "bitcell_8t", SUPPLY, measure.BITLINE_FF)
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
    piece = measure.point_deck("p0", "bitcell_8t", SUPPLY, measure.BITLINE_FF)
    with pytest.raises(KeyError):
        measure.point_figures(CASE, "bitcell_8t", SUPPLY, piece, {})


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
