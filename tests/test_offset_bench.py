# ----------------------------------------------------------------------------
# test_offset_bench.py   offset bench arithmetic on a behavioural comparator
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sky130" / "offset.sp"
STAND_IN = ROOT / "tests" / "cases" / "offset" / "stand_in.spice"
INSTANCE = "xdut inp inn sample clk out outb vdd 0 strongarm"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(tmp_path, off0, off7, vdd=1.8):
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace(INSTANCE, f"{INSTANCE} off0={off0:g} off7={off7:g}")
    assert f"off0={off0:g}" in body
    deck = "\n".join([title, f".param vdd = {vdd:g}", STAND_IN.read_text(), body, ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(offset\w*_mv) = (\S+)$", output, re.MULTILINE)}
    return figures, output


# ---- Read inside the fine ramp ---------------------------------------------
# The fine ramp steps by 2 mV from -30 to 30 mV, and the flip is read as the
# mean of the line differentials of the first decision that sets OUT and of
# the one before it, so a set offset comes back within 1 mV.

@pytest.mark.parametrize("off0, off7", [(0.007, -0.0131), (-0.0131, 0.007)])
def test_both_common_modes_and_the_worse(tmp_path, off0, off7):
    figures, output = run_bench(tmp_path, off0, off7)
    assert figures["offset_k0_mv"] == pytest.approx(off0 * 1e3, abs=1.0), output
    assert figures["offset_k7_mv"] == pytest.approx(off7 * 1e3, abs=1.0), output
    assert figures["offset_mv"] == pytest.approx(-13.1, abs=1.0)


def test_worse_of_unequal_signs(tmp_path):
    figures, _ = run_bench(tmp_path, 0.0151, -0.003)
    assert figures["offset_mv"] == pytest.approx(15.1, abs=1.0)


def test_just_inside_the_fine_ramp(tmp_path):
    figures, _ = run_bench(tmp_path, 0.0289, -0.0289)
    assert figures["offset_k0_mv"] == pytest.approx(28.9, abs=1.0)
    assert figures["offset_k7_mv"] == pytest.approx(-28.9, abs=1.0)


# ---- Coarse ramp and past the ramp -----------------------------------------
# Past 30 mV the ramp steps by 30 mV, so an offset comes back within half of
# that. The guard decisions make OUT rise exactly once, so an offset past
# either end of the ramp reads beyond 300 mV of its sign, never as a pass.

@pytest.mark.parametrize("offset", [0.0311, -0.05, 0.13, -0.29])
def test_coarse_ramp(tmp_path, offset):
    figures, _ = run_bench(tmp_path, offset, offset)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=15.0)


@pytest.mark.parametrize("offset", [0.31, -0.31])
def test_past_the_ramp(tmp_path, offset):
    figures, _ = run_bench(tmp_path, offset, offset)
    assert abs(figures["offset_mv"]) > 300
    assert figures["offset_mv"] * offset > 0


def test_comparator_that_never_sets_out_fails(tmp_path):
    figures, output = run_bench(tmp_path, 1.0, 1.0)
    assert "offset_mv" not in figures
    assert re.search(r"error|failed", output, re.IGNORECASE)
