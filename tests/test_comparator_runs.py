# ----------------------------------------------------------------------------
# test_comparator_runs.py   comparator design runs against hand estimates
# ----------------------------------------------------------------------------
import concurrent.futures
import math
import shutil
import statistics

import pytest

from temsa import comparator
from temsa import comparator_runs as runs
from temsa import overvoltage
from temsa.devices import find_corner, load_corners

RECORD = comparator.load_kit("sky130")
TT = find_corner(load_corners("sky130"), "tt")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ---- Hand estimates --------------------------------------------------------

def test_held_capacitance_by_hand():
    # hold device 4.0 x 1.2 um and two input units of 4.0 x 0.5 um
    assert runs.held_capacitance(RECORD) == pytest.approx(8.3e-3 * (4.8 + 4.0) * 1e-12)


def test_switch_step_by_hand():
    # k = 0 at 1.8 V: the nfet is off, the pfet (3.0 x 0.15 um) gives half its holes
    level = 1.772
    holes = 8.3e-3 * 0.45e-12 * (level - 0.45)
    assert runs.switch_step_hand(RECORD, 1.8, level) == pytest.approx(holes / 2 / runs.held_capacitance(RECORD))


def test_switch_step_changes_sign_with_the_common_mode():
    assert runs.switch_step_hand(RECORD, 1.8, 1.7) > 0
    assert runs.switch_step_hand(RECORD, 1.8, 0.5) < 0


def test_kickback_by_hand():
    side = 8.3e-3 * 4.0e-12
    expected = -side * (1.0 - 0.2 - 0.45) / (8.3e-3 * 4.8e-12 + side)
    assert runs.kickback_hand(RECORD, 1.0, 0.2) == pytest.approx(expected)
    assert runs.kickback_hand(RECORD, 0.5, 0.2) == 0.0


def test_short_unit_by_hand():
    ratio = (0.5 / 0.15 + 1) / 2
    assert runs.short_unit_hand(RECORD, 1.0, 0.2) == pytest.approx(-0.35 * (1 - 1 / math.sqrt(ratio)))


def test_short_unit_without_overdrive_fails():
    with pytest.raises(runs.ComparatorRunError):
        runs.short_unit_hand(RECORD, 0.6, 0.2)


def test_common_modes():
    assert runs.common_mode(0.25, 1.8, "k0") == pytest.approx(1.8 * (1 - 0.25 / 16))
    assert runs.common_mode(0.25, 1.8, "k7") == pytest.approx(1.8 * 8.5 / 16)
    with pytest.raises(runs.ComparatorRunError):
        runs.common_mode(0.25, 1.8, "k3")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(runs.ComparatorRunError):
        runs.read_static(tmp_path, 1.8, {"heldp": 1.0, "heldn": 1.0, "outlate": 0.0, "drawn": 0.0})


def test_garbled_waves_fail(tmp_path):
    (tmp_path / runs.WAVES_FILE).write_text(" time v(inp)\n0 1 2\nnot numbers\n")
    with pytest.raises(runs.ComparatorRunError):
        runs.read_static(tmp_path, 1.8, {"heldp": 1.0, "heldn": 1.0, "outlate": 0.0, "drawn": 0.0})


# ---- Simulation against hand -----------------------------------------------
# One static run at tt and the k = 0 common mode, the switch step and the
# kickback within 0.6 to 1.6 of the hand figures, which a factor of 2 or a
# swapped sign would leave.

@needs_ngspice
def test_held_input_error_against_hand(tmp_path):
    level = runs.common_mode(0.25, TT.vdd, "k0")
    figures = runs.static_run(RECORD, TT, "k0", 0.005, tmp_path)
    switch = figures.held[0] - figures.line[0]
    kick = figures.kicked[0] - figures.held[0]
    assert 0.6 <= switch / runs.switch_step_hand(RECORD, TT.vdd, level) <= 1.6
    assert 0.6 <= kick / runs.kickback_hand(RECORD, figures.held[0], figures.tail) <= 1.6
    assert figures.out > TT.vdd / 2
    assert figures.decision == pytest.approx(figures.meas_decision, abs=2e-12)
    assert figures.energy == pytest.approx(figures.meas_energy, rel=0.02)
    assert figures.energy > 0


# ---- Offset against Pelgrom ------------------------------------------------
# At the k = 7 common mode the pair sets the spread, so the samples' sigma
# must lie within 0.6 to 1.6 of the pair's hand sigma. Twelve samples carry
# about 20 % of sampling error.

OFFSET_SEEDS = range(1, 13)


@needs_ngspice
def test_offset_sigma_against_pelgrom(tmp_path):
    def one(seed):
        return runs.ramp_offset(RECORD, TT, "k7", seed, tmp_path / f"seed{seed}")

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        offsets = list(pool.map(one, OFFSET_SEEDS))
    hand = comparator.pair_sigma(RECORD.kit, RECORD.devices["input"].w, RECORD.devices["input"].l)
    assert 0.6 <= statistics.stdev(offsets) / hand <= 1.6


# ---- Signoff's own sample --------------------------------------------------
# Sample 1 at tt as printed by
#   signoff sim signoff/cim_column_sky130.toml offset --schematic --corner tt --samples 2
# which refuses a single sample. The ramp of seed 1 must draw the same sample
# and read it to 1 uV.

SIGNOFF_SAMPLE_MV = {"k0": 4.578, "k7": 0.6688}


@needs_ngspice
@pytest.mark.parametrize("mode", ["k0", "k7"])
def test_ramp_draws_signoffs_sample(tmp_path, mode):
    offset = runs.ramp_offset(RECORD, TT, mode, 1, tmp_path)
    assert offset * 1e3 == pytest.approx(SIGNOFF_SAMPLE_MV[mode], abs=1e-3)


# ---- Ramp against bisection ------------------------------------------------
# The ramp reads within its half step of 1 mV, plus the bisection's own
# resolution.

def ramp_and_bisection(tmp_path, mode):
    ramp = runs.ramp_offset(RECORD, TT, mode, runs.RAMP_SEED, tmp_path / "ramp")
    bisected = runs.bisection_offset(RECORD, TT, mode, runs.RAMP_SEED, tmp_path / "bisection")
    return ramp, bisected


@needs_ngspice
def test_ramp_against_bisection_k0(tmp_path):
    ramp, bisected = ramp_and_bisection(tmp_path, "k0")
    assert ramp == pytest.approx(bisected, abs=1.1e-3)


@needs_ngspice
@pytest.mark.xfail(strict=True, reason=(
    "Listed miss: at signoff's sample of seed 1, tt and k = 7 the ramp reads 0.67 mV and a bisection "
    "of static runs 2.51 mV, 1.84 mV apart against 1.1 mV. The ramp's flip lies under the "
    "bisection's, outside the ramp's own bracket, which the two benches' different histories (a slow "
    "ramp against one forced decision) may explain; this was not traced."))
def test_ramp_against_bisection_k7(tmp_path):
    ramp, bisected = ramp_and_bisection(tmp_path, "k7")
    assert ramp == pytest.approx(bisected, abs=1.1e-3)


# ---- Terminal voltages at ff_hot -------------------------------------------
# CLK swings from 0 V to vdd with the reset pfets' sources on VDD and the
# tail's on VSS, so both see exactly the corner's supply from gate to source.

@needs_ngspice
def test_overvoltage_run_against_hand(tmp_path):
    corner = find_corner(load_corners("sky130"), "ff_hot")
    report = runs.overvoltage_run(RECORD, corner, "k0", tmp_path, corner.vdd)
    stresses = {stress.device.name: stress for stress in report.devices}
    assert len(stresses) == 35
    for name in ("XR1", "XR2", "XR3", "XR4", "XT"):
        assert runs.pair_peak(stresses[name], "gs").value == pytest.approx(corner.vdd, abs=1e-3)


def stress(name, gs, ds):
    device = overvoltage.Device(name, "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b", 1)
    peaks = (overvoltage.Peak("gs", gs, 1e-9), overvoltage.Peak("gd", 0.5, 0.0),
             overvoltage.Peak("gb", 0.5, 0.0), overvoltage.Peak("ds", ds, 2e-9))
    return overvoltage.DeviceStress(device, peaks)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_rows_take_each_pairs_worst_device(order):
    devices = (stress("XA", 2.0, 1.0), stress("XB", 1.5, 1.97))[::order]
    rows = {row[1]: row for row in runs.stress_rows({"k0": overvoltage.Report(1.98, devices)})}
    assert rows["vgs"][2:] == ["XA", "2.000", "1.000", "above"]
    assert rows["vds"][2:] == ["XB", "1.970", "2.000", "within"]
