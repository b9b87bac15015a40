# ----------------------------------------------------------------------------
# test_sharing_post.py   sharing bench post script on recorded waves
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sharing_post.py"
sys.path.insert(0, str(SCRIPT.parent))

import sharing_post  # noqa: E402

from temsa.readport import ReadPortError  # noqa: E402
from temsa.spicedata import SpiceDataError  # noqa: E402

# tests/cases/sharing_tt holds every fourth row of the waves and every fifth
# row of the butterfly of a schematic run of the sharing bench at tt (signoff
# sim --schematic, ratio 0.78, swing 0.25, loop 100 ps). The full files gave
# the figures below.
CASE = ROOT / "tests" / "cases" / "sharing_tt"
SETTINGS = {"vdd": 1.8, "ratio": 0.78, "swing": 0.25, "loop_delay": 100e-12}
FULL_RUN = {"tracking_steps": -0.01998, "least_q_mv": 969.57, "window_ps": 399.31,
            "step_mv": 102.78}
# thinning the butterfly costs about 1 mV of SNM
FULL_RUN_MV = {"dip_clear_mv": -31.87, "hold_snm_mv": 598.88}
COLUMNS = ("time", "v(rwl)", "v(rbl0)", "v(rbl)", "v(tbl)", "v(xa0.q)")


def _copy(folder):
    for path in CASE.iterdir():
        shutil.copy(path, folder)
    return folder


def _edit(folder, column, change):
    """Apply change(time, value) to one column of the copied waves."""
    path = folder / sharing_post.LINES
    lines = path.read_text().splitlines()
    index = COLUMNS.index(column)
    rows = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        time = float(values[0])
        values[index] = f"{change(time, float(values[index])):.7e}"
        rows.append("  ".join(values))
    path.write_text("\n".join(rows) + "\n")


def test_figures_of_recorded_run():
    figures = sharing_post.figures(CASE, **SETTINGS)
    for name, value in FULL_RUN.items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=0.001)
    for name, value in FULL_RUN_MV.items():
        assert figures[name] == pytest.approx(value, abs=1.5)
    assert abs(figures["rbl_drop_mv"]) < 1

    # the bound by hand: least Q less VDD_cim / 2 and half the hold SNM
    clear = figures["least_q_mv"] - 0.5 * 0.78 * 1800 - 0.5 * figures["hold_snm_mv"]
    assert figures["dip_clear_mv"] == pytest.approx(clear, abs=0.01)


@pytest.mark.parametrize("sag", [3e-3, -3e-3])
def test_zero_row_drift_sense(tmp_path, sag):
    # rbl0 moved by sag from 1.1 ns on: a fall reads as a positive drop
    folder = _copy(tmp_path)
    _edit(folder, "v(rbl0)", lambda time, value: value - (sag if time > 1.1e-9 else 0))
    base = sharing_post.figures(CASE, **SETTINGS)["rbl_drop_mv"]
    figures = sharing_post.figures(folder, **SETTINGS)
    assert figures["rbl_drop_mv"] - base == pytest.approx(1e3 * sag, abs=0.01)


def test_lagging_array_reads_positive(tmp_path):
    # an array line 20 mV above its recorded fall lags the timing line
    folder = _copy(tmp_path)
    _edit(folder, "v(rbl)", lambda time, value: value + (0.02 if time > 1.1e-9 else 0))
    base = sharing_post.figures(CASE, **SETTINGS)
    figures = sharing_post.figures(folder, **SETTINGS)
    step = figures["step_mv"]
    assert figures["tracking_steps"] - base["tracking_steps"] == pytest.approx(20 / step, rel=0.02)
    assert figures["tracking_steps"] > 0


def test_deeper_dip_lowers_clearance(tmp_path):
    folder = _copy(tmp_path)
    _edit(folder, "v(xa0.q)", lambda time, value: value - (0.05 if time > 1.0e-9 else 0))
    base = sharing_post.figures(CASE, **SETTINGS)["dip_clear_mv"]
    assert sharing_post.figures(folder, **SETTINGS)["dip_clear_mv"] == pytest.approx(base - 50, abs=0.01)


def test_swing_out_of_reach_fails():
    # the timing line never falls to 0 V
    with pytest.raises(ReadPortError):
        sharing_post.figures(CASE, **dict(SETTINGS, swing=1.0))


@pytest.mark.parametrize("name", [sharing_post.LINES, sharing_post.BUTTERFLY])
def test_missing_file_fails(tmp_path, name):
    folder = _copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SpiceDataError):
        sharing_post.figures(folder, **SETTINGS)


def test_garbled_waves_fail(tmp_path):
    folder = _copy(tmp_path)
    path = folder / sharing_post.LINES
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError):
        sharing_post.figures(folder, **SETTINGS)


def _run(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_prints_figures():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASE), SIGNOFF_VDD="1.8")
    result = _run(environment, "--kit", "sky130")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"rbl_drop_mv", "tracking_steps", "dip_clear_mv"} <= set(names)


def test_script_without_vdd_fails():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASE))
    environment.pop("SIGNOFF_VDD", None)
    result = _run(environment, "--kit", "sky130")
    assert result.returncode != 0 and not result.stdout and "SIGNOFF_VDD" in result.stderr


def test_script_unknown_kit_fails():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASE), SIGNOFF_VDD="1.8")
    result = _run(environment, "--kit", "nokit")
    assert result.returncode != 0 and not result.stdout and "nokit" in result.stderr
