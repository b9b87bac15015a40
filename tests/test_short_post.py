# ----------------------------------------------------------------------------
# test_short_post.py   short bench post script on recorded curves
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "short_post.py"

# tests/cases/short_tt holds every fifth row of the tt curves of a schematic
# run of the short bench (signoff sim, VDD_cim ratio 0.76), which gave
# 586.40, 416.62 and 630.67 mV on the full curves.
CASE = ROOT / "tests" / "cases" / "short_tt"
FULL_RUN = {"hold_snm_mv": 586.40, "read_snm_6t_mv": 416.62, "write_margin_mv": 630.67}


def run_post(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_figures_of_recorded_run():
    code, figures, _ = run_post(CASE)
    assert code == 0
    for name, value in FULL_RUN.items():
        assert figures[name] == pytest.approx(value, rel=0.01)
    excess = figures["hold_snm_mv"] - figures["read_snm_6t_mv"]
    assert figures["snm_excess_mv"] == pytest.approx(excess, abs=0.02)


def test_missing_vdd_fails():
    code, figures, error = run_post(CASE, vdd=None)
    assert code != 0 and not figures and "SIGNOFF_VDD" in error


@pytest.mark.parametrize("name", ["short_butterfly.txt", "short_write.txt"])
def test_missing_curve_file_fails(tmp_path, name):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and name in error


def test_garbled_curve_file_fails(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "short_write.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "short_write.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and not figures
