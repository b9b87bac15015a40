# ----------------------------------------------------------------------------
# test_lu_b.py   LU.b check on drawn cases and SG13G2 cells
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from temsa.ihprules import RuleError, layer_map_path, load_cell, read_layer_map, region
from temsa.ihprules import lu_b
from temsa.ihprules.__main__ import main
from temsa.layout import build_kit

GENERATOR = Path(__file__).parent / "cases" / "lu_b" / "generate.py"
_spec = importlib.util.spec_from_file_location("lu_b_cases", GENERATOR)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

# ---- Expected verdicts -----------------------------------------------------
# Each failing part as its box (um) and the distance its text gives (um); the
# distances follow from the numbers each case draws.
EXPECTED = {
    "reach_inside":            [],
    "reach_exact":             [],
    "reach_past":              [((0.5, 22.0, 1.5, 22.01), 20.010)],
    "left_exact":              [],
    "left_past":               [((-20.001, 0.5, -20.0, 1.5), 20.001)],
    "corner_exact":            [],
    "corner_past":             [((13.998, 17.998, 14.001, 18.0), 20.001)],
    "long_strip_up":           [((0.5, 22.0, 1.5, 32.0), 30.000)],
    "long_strip_down":         [((0.5, -30.0, 1.5, -20.0), 30.000)],
    "two_parts":               [((0.5, -30.0, 1.5, -20.0), 30.000),
                                ((0.5, 22.0, 1.5, 22.01), 20.010)],
    "two_ties_inside":         [],
    "two_ties_inside_swapped": [],
    "two_ties_past":           [((20.0, 0.0, 27.0, 1.0), 23.500)],
    "two_ties_past_swapped":   [((20.0, 0.0, 27.0, 1.0), 23.500)],
    "nplus_in_nwell":          [],
    "across_nwell_inside":     [],
    "across_nwell_past":       [((22.0, 0.0, 23.0, 2.0), 21.000)],
    "no_tie":                  [((0.0, 0.0, 1.0, 5.0), None)],
    "no_nplus":                [],
}
DRAWN = {draw.__name__: draw for draw in cases.CASES}


@pytest.fixture(scope="module")
def layers():
    return read_layer_map(layer_map_path(), lu_b.LAYERS)


def _distance(violation):
    found = re.search(r"N\+ Activ ([0-9.]+) um from the nearest substrate tie", violation.text)
    return float(found.group(1)) if found else None


def test_every_case_has_a_verdict():
    assert set(DRAWN) == set(EXPECTED)


# ---- Through check() -------------------------------------------------------
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(name, tmp_path, layers):
    layout, cell = load_cell(DRAWN[name](tmp_path))
    violations = lu_b.check(layout, cell, layers)
    assert len(violations) == len(EXPECTED[name])
    for violation, (box, distance) in zip(violations, EXPECTED[name]):
        assert violation.rule == "LU.b"
        if name == "corner_past":
            # the part is a sliver at the corner, its edge on the circle
            left, bottom, right, top = violation.box
            assert (right, top) == pytest.approx(box[2:], abs=1e-9)
            assert left >= box[0] - 1e-9 and bottom >= box[1] - 1e-9
        else:
            assert violation.box == pytest.approx(box, abs=1e-9)
        if distance is None:
            assert "no substrate tie" in violation.text
        else:
            # the two-tie parts are sampled on a grid of a few nm
            assert _distance(violation) == pytest.approx(distance, abs=0.01)
            assert _distance(violation) > lu_b.REACH


def test_reported_distance_is_the_farthest(tmp_path, layers):
    layout, cell = load_cell(cases.long_strip_up(tmp_path))
    assert _distance(lu_b.check(layout, cell, layers)[0]) == pytest.approx(30.0, abs=1e-3)
    layout, cell = load_cell(cases.reach_past(tmp_path))
    assert _distance(lu_b.check(layout, cell, layers)[0]) == pytest.approx(20.01, abs=1e-3)


# ---- Through the command line ----------------------------------------------
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_command_line(name, tmp_path, capsys):
    path = DRAWN[name](tmp_path)
    code = main(["--rule", "lu_b", str(path)])
    out = capsys.readouterr().out
    assert code == (1 if EXPECTED[name] else 0)
    assert f"lu_b {'fails' if EXPECTED[name] else 'passes'}, {len(EXPECTED[name])} violations" in out


# ---- Bad inputs ------------------------------------------------------------
def test_missing_gds(tmp_path, capsys):
    assert main(["--rule", "lu_b", str(tmp_path / "absent.gds")]) == 2
    assert "GDS file not found" in capsys.readouterr().err
    with pytest.raises(RuleError):
        load_cell(tmp_path / "absent.gds")


def test_missing_cell(tmp_path, capsys):
    path = cases.reach_past(tmp_path)
    assert main(["--rule", "lu_b", "--cell", "nokit_cell", str(path)]) == 2
    assert "no cell nokit_cell" in capsys.readouterr().err
    with pytest.raises(RuleError):
        load_cell(path, "nokit_cell")


def test_unreadable_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    assert main(["--rule", "lu_b", str(path)]) == 2


@pytest.mark.parametrize("garble", [cases.map_without_activ, cases.map_not_xml])
def test_garbled_layer_map(garble, tmp_path, capsys):
    gds = cases.reach_past(tmp_path)
    layer_map = garble(tmp_path)
    assert main(["--rule", "lu_b", "--layers", str(layer_map), str(gds)]) == 2
    assert capsys.readouterr().err.startswith("error:")
    with pytest.raises(RuleError):
        read_layer_map(layer_map, lu_b.LAYERS)


def test_non_manhattan_tie_fails(tmp_path, layers):
    layout, cell = load_cell(cases.reach_inside(tmp_path))
    for name in ("Activ", "pSD"):
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.DPolygon([db.DPoint(-5, -5), db.DPoint(-3, -5), db.DPoint(-5, -3)]))
    with pytest.raises(RuleError, match="non-Manhattan"):
        lu_b.check(layout, cell, layers)


# ---- SG13G2 cells ----------------------------------------------------------
def test_kit_cells_pass(tmp_path, layers):
    paths = build_kit("sg13g2", tmp_path)
    assert {path.stem for path in paths} == {"bitcell_8t", "replica_8t", "bitcell_stack"}
    for path in paths:
        layout, cell = load_cell(path)
        activ = region(layout, cell, layers["Activ"])
        implant = region(layout, cell, layers["pSD"])
        well = region(layout, cell, layers["NWell"])
        # the cell holds both N+ Activ and a tie, so the pass is not empty
        assert not (activ - implant - well).is_empty()
        assert not ((activ & implant) - well).is_empty()
        assert lu_b.check(layout, cell, layers) == []
    assert main(["--rule", "lu_b", *map(str, paths)]) == 0
