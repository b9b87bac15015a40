# ----------------------------------------------------------------------------
# test_spice.py   ngspice start-up files of the run folders
# ----------------------------------------------------------------------------
import dataclasses
import shutil

import pytest

from temsa.kits import get_kit
from temsa.spice import SpiceError, prepare, run

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# signoff's start-up lines for SKY130, in its order
SIGNOFF_SKY130 = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                  "set ngbehavior=hsa"]


# ---- Start-up files --------------------------------------------------------

def test_plain_start_is_unchanged(tmp_path):
    prepare(tmp_path, "sky130")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_signoff_start_on_sky130(tmp_path):
    prepare(tmp_path, "sky130", signoff_start=True)
    assert (tmp_path / ".spiceinit").read_text().splitlines() == SIGNOFF_SKY130


def test_signoff_start_on_sg13g2_keeps_the_kits_file(tmp_path):
    prepare(tmp_path / "plain", "sg13g2")
    prepare(tmp_path / "signoff", "sg13g2", signoff_start=True)
    plain = (tmp_path / "plain" / ".spiceinit").read_text()
    lines = (tmp_path / "signoff" / ".spiceinit").read_text().splitlines()
    kit_lines = plain.splitlines()[:-1]
    assert lines[:len(kit_lines)] == kit_lines
    assert lines[len(kit_lines):] == SIGNOFF_SKY130[:4]
    assert any("psp103.osdi" in line for line in lines)


def test_signoff_start_of_an_unknown_kit_fails(tmp_path):
    other = dataclasses.replace(get_kit("sky130"), name="other")
    with pytest.raises(SpiceError, match="signoff's start-up lines of other"):
        prepare(tmp_path, other, signoff_start=True)


# ---- Runs ------------------------------------------------------------------
# ngspice itself must report the hsa mode, so the file is read and not only
# written.

DECK = """* start-up probe
v1 a 0 1
r1 a 0 1k
.control
op
echo "@current = $&i(v1)"
.endc
.end
"""


@needs_ngspice
@pytest.mark.parametrize("signoff_start", [False, True])
def test_run_reads_the_start_up_file(tmp_path, signoff_start):
    figures = run(DECK, tmp_path, "sky130", expected=("current",), signoff_start=signoff_start)
    assert figures["current"] == pytest.approx(-1e-3)
    said = "Compatibility modes selected: hs a" in (tmp_path / "deck.out").read_text()
    assert said == signoff_start
