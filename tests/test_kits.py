# ----------------------------------------------------------------------------
# test_kits.py   kit entries, model set-up and unknown kits
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from temsa.devices import load_corners
from temsa.kits import KitError, get_kit
from temsa.spice import SpiceError, model_header, prepare, run

ROOT = Path(__file__).resolve().parent.parent

# corners of the locked specification files, by name and process
CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_cold": "sf", "fs_hot": "fs"}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_corner_set(name):
    kit = get_kit(name)
    corners = {corner.name: corner.process for corner in load_corners(name)}
    assert corners == CORNERS
    assert set(corners.values()) <= set(kit.corners)


def test_sg13g2_entry():
    kit = get_kit("sg13g2")
    assert (kit.nfet, kit.pfet) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert (kit.min_width, kit.min_length, kit.vdd) == (0.15, 0.13, 1.20)
    header = model_header("sg13g2", "ss", -40)
    assert header.splitlines()[0].endswith("cornerMOSlv.lib mos_ss")
    assert model_header("sg13g2", "fs", 125, mismatch=True).splitlines()[0].endswith(" mos_fs_mismatch")


def test_sizes_carry_the_kit_unit():
    sg13g2, sky130 = get_kit("sg13g2"), get_kit("sky130")
    assert sg13g2.geometry("0.6", "0.13") == "W=0.6u L=0.13u"
    assert sg13g2.geometry("{w7}", "{l7}") == "W={(w7)*1e-6} L={(l7)*1e-6}"
    assert sky130.geometry("0.84", "{l7}") == "W=0.84 L={l7}"


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")
    with pytest.raises(KitError):
        model_header("nokit", "tt", 27)


def test_unknown_process():
    with pytest.raises(SpiceError, match="no process corner 'xx'"):
        model_header("sg13g2", "xx", 27)


def test_start_up_file_in_the_run_folder(tmp_path):
    environment = prepare(tmp_path / "run", "sg13g2")
    text = (tmp_path / "run" / ".spiceinit").read_text()
    assert "psp103.osdi" in text and "set num_threads=1" in text
    assert environment["PDK"] == "ihp-sg13g2" and environment["OMP_NUM_THREADS"] == "1"
    prepare(tmp_path / "sky", "sky130")
    assert "osdi" not in (tmp_path / "sky" / ".spiceinit").read_text()


def test_missing_start_up_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="start-up file"):
        prepare(tmp_path / "run", "sg13g2")


def test_sg13g2_deck_runs_with_an_empty_home(tmp_path):
    # a fresh interpreter with HOME empty, so no user start-up file can help
    home = tmp_path / "home"
    home.mkdir()
    script = (
        "from temsa.spice import model_header, run\n"
        "deck = '\\n'.join(['nmos current', model_header('sg13g2', 'tt', 27).rstrip(),\n"
        "    'vd d 0 1.2', 'vg g 0 1.2', 'xm d g 0 0 sg13_lv_nmos W=0.6u L=0.13u',\n"
        "    '.control', 'op', 'let id = -i(vd)', 'echo \"@id = $&id\"', '.endc', '.end']) + '\\n'\n"
        f"print(run(deck, {str(tmp_path / 'run')!r}, 'sg13g2', expected=('id',))['id'])\n")
    environment = {"PATH": os.environ["PATH"], "HOME": str(home),
                   "PDK_ROOT": os.environ["PDK_ROOT"], "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-c", script], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert 50e-6 < float(result.stdout) < 1e-3


def test_sg13g2_deck_without_its_models_fails(tmp_path):
    # no model library line: the kit's device is unknown and the run must fail
    deck = "\n".join(["no models", "vd d 0 1.2", "xm d d 0 0 sg13_lv_nmos W=0.6u L=0.13u",
                      ".control", "op", ".endc", ".end"]) + "\n"
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "run", "sg13g2")
