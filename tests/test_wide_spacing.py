# ----------------------------------------------------------------------------
# test_wide_spacing.py   SG13G2 wide-line spacing check on drawn cases
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from temsa.ihprules import RuleError, layer_map_path, load_cell, read_layer_map
from temsa.ihprules import wide_spacing
from temsa.ihprules.__main__ import main
from temsa.layout import build_kit

CASES = Path(__file__).parent / "cases" / "wide_spacing"
ROOT = Path(__file__).resolve().parents[1]


def _generator():
    spec = importlib.util.spec_from_file_location("wide_spacing_cases", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = _generator()


@pytest.fixture(scope="module")
def layers():
    return read_layer_map(layer_map_path(), wide_spacing.LAYERS)


def _check(path):
    layout, cell = load_cell(path)
    return wide_spacing.check(layout, cell, read_layer_map(layer_map_path(), wide_spacing.LAYERS))


# ---- Verdicts of the drawn cases -------------------------------------------
@pytest.mark.parametrize("name", list(generate.CASES))
def test_case_verdict(name, layers, tmp_path):
    draw, fails = generate.CASES[name]
    violations = _check(draw(tmp_path, layers))
    assert len(violations) == (1 if fails else 0), [str(violation) for violation in violations]


@pytest.mark.parametrize("metal", ("Metal2", "Metal3", "Metal4", "Metal5"))
def test_every_middle_metal(metal, layers, tmp_path):
    failing = _check(generate.metal3_wide_under(tmp_path / "under", layers, metal))
    assert len(failing) == 1 and failing[0].text.startswith(f"{metal} ")
    assert _check(generate.metal3_wide_exact(tmp_path / "exact", layers, metal)) == []


# ---- Where and what is reported --------------------------------------------
@pytest.mark.parametrize("name, width, run, spacing", [
    ("metal1_wide_under",    0.31,  2.0,   0.215),
    ("metal3_wide_under",    0.40,  1.01,  0.235),
    ("metal3_ten_under",     10.01, 10.01, 0.59),
    ("topmetal2_wide_under", 5.01,  50.01, 4.99),
])
def test_box_at_gap(name, width, run, spacing, layers, tmp_path):
    draw, _ = generate.CASES[name]
    violation, = _check(draw(tmp_path, layers))
    assert violation.box == pytest.approx(generate.gap_box(width, run, spacing), abs=1e-6)


def test_text_names_layer_and_figures(layers, tmp_path):
    violation, = _check(generate.metal3_ten_under(tmp_path, layers))
    assert violation.rule == "wide_spacing"
    for part in ("Metal3", "spacing 0.590 um", "required 0.600 um", "10.010 um wide",
                 "run of 10.010 um"):
        assert part in violation.text


def test_metal1_text_has_no_run(layers, tmp_path):
    violation, = _check(generate.metal1_wide_under(tmp_path, layers))
    assert "Metal1 spacing 0.215 um, required 0.220 um" in violation.text
    assert "0.310 um wide" in violation.text and "run" not in violation.text


@pytest.mark.parametrize("reverse", (False, True))
def test_gap_under_both_tiers(reverse, layers, tmp_path, monkeypatch):
    tiers = wide_spacing.TIERS["Metal3"]
    monkeypatch.setitem(wide_spacing.TIERS, "Metal3", tiers[::-1] if reverse else tiers)
    violation, = _check(generate.metal3_ten_and_wide_under(tmp_path, layers))
    assert "spacing 0.200 um, required 0.600 um" in violation.text


@pytest.mark.parametrize("near_first", (True, False))
def test_least_spacing_of_a_gap(near_first, layers, tmp_path):
    violation, = _check(generate.metal3_stepped_gap(tmp_path, layers, near_first))
    assert "spacing 0.200 um" in violation.text
    assert violation.box == pytest.approx((0, 0.5, 4.0, 0.72), abs=1e-6)


@pytest.mark.parametrize("narrow_first", (True, False))
def test_least_width_of_a_gap(narrow_first, layers, tmp_path):
    violation, = _check(generate.metal3_stepped_width(tmp_path, layers, narrow_first))
    assert "0.500 um wide" in violation.text


@pytest.mark.parametrize("narrow_first", (True, False))
def test_least_width_over_stepped_edges(narrow_first, layers, tmp_path):
    violation, = _check(generate.metal3_stepped_edge(tmp_path, layers, narrow_first))
    assert "spacing 0.215 um" in violation.text
    assert "0.500 um wide" in violation.text
    assert violation.box == pytest.approx((0, 0.60, 4.0, 0.835), abs=1e-6)


# ---- Command line ----------------------------------------------------------
def test_command_line_fails_on_violation(layers, tmp_path, capsys):
    path = generate.metal3_wide_under(tmp_path, layers)
    assert main(["--rule", "wide_spacing", str(path)]) == 1
    output = capsys.readouterr().out
    assert "Metal3 spacing 0.235 um" in output and "wide_spacing fails, 1 violations" in output


def test_command_line_passes(layers, tmp_path, capsys):
    paths = [draw(tmp_path, layers) for draw, fails in generate.CASES.values() if not fails]
    assert main(["--rule", "wide_spacing"] + [str(path) for path in paths]) == 0
    assert capsys.readouterr().out.count("wide_spacing passes, 0 violations") == len(paths)


def test_module_exit_codes(layers, tmp_path):
    failing = generate.topmetal2_wide_under(tmp_path, layers)
    passing = generate.topmetal2_wide_exact(tmp_path, layers)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for path, code in ((failing, 1), (passing, 0), (tmp_path / "absent.gds", 2)):
        result = subprocess.run([sys.executable, "-m", "temsa.ihprules", "--rule", "wide_spacing", str(path)],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        assert result.returncode == code, result.stderr


# ---- Missing and garbled inputs --------------------------------------------
def test_missing_gds(tmp_path, capsys):
    with pytest.raises(RuleError, match="not found"):
        load_cell(tmp_path / "absent.gds")
    assert main(["--rule", "wide_spacing", str(tmp_path / "absent.gds")]) == 2
    assert "GDS file not found" in capsys.readouterr().err


def test_unreadable_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    assert main(["--rule", "wide_spacing", str(path)]) == 2
    assert "unreadable GDS" in capsys.readouterr().err


def test_gds_without_cell(layers, tmp_path, capsys):
    path = generate.metal1_wide_under(tmp_path, layers)
    assert main(["--rule", "wide_spacing", "--cell", "bitcell_8t", str(path)]) == 2
    assert "no cell bitcell_8t" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("no_metal1.lyp", "no drawing layer Metal1"),
    ("not_xml.lyp",   "not a layer properties file"),
])
def test_garbled_layer_map(name, message, layers, tmp_path, capsys):
    path = generate.metal1_wide_under(tmp_path, layers)
    with pytest.raises(RuleError, match=message):
        read_layer_map(CASES / name, wide_spacing.LAYERS)
    assert main(["--rule", "wide_spacing", "--layers", str(CASES / name), str(path)]) == 2
    assert message in capsys.readouterr().err


def test_layers_without_a_metal(layers, tmp_path):
    layout, cell = load_cell(generate.metal1_wide_under(tmp_path, layers))
    partial = {name: layer for name, layer in layers.items() if name != "TopMetal2"}
    with pytest.raises(RuleError, match="TopMetal2"):
        wide_spacing.check(layout, cell, partial)


def test_cell_without_metal(layers, tmp_path, capsys):
    # Shapes on Activ only, as from a layer map that names the wrong numbers
    layout = db.Layout()
    layout.dbu = generate.DBU
    top = layout.create_cell("activ_only")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 2000, 400))
    path = tmp_path / "activ_only.gds"
    layout.write(str(path))
    with pytest.raises(RuleError, match="no shapes"):
        _check(path)
    assert main(["--rule", "wide_spacing", str(path)]) == 2


def test_width_limit_off_the_grid(layers, tmp_path):
    layout, cell = load_cell(generate.metal1_wide_under(tmp_path, layers))
    layout.dbu = 0.004
    with pytest.raises(RuleError, match="database units"):
        wide_spacing.check(layout, cell, layers)


# ---- The kit's built cells -------------------------------------------------

@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    return {path.stem: path for path in build_kit("sg13g2", tmp_path_factory.mktemp("gds"))}


@pytest.mark.parametrize("name", [
    "bitcell_8t",
    "replica_8t",
    "bitcell_stack",
])
def test_kit_cell_passes(name, kit_cells):
    violations = _check(kit_cells[name])
    assert violations == [], [str(violation) for violation in violations]
