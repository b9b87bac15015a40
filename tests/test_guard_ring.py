# ----------------------------------------------------------------------------
# test_guard_ring.py   guard-ring check on drawn SKY130 cases
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from temsa import guardring
from temsa.guardring import check_file, input_devices, main
from temsa.ihprules import RuleError, load_cell

GENERATOR = Path(__file__).parent / "cases" / "guard_ring" / "generate.py"
ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("guard_ring_cases", GENERATOR)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

# ---- Expected verdicts -----------------------------------------------------
# Gate boxes in um as the generator draws them: HP at x 0.285 to 0.785 on
# y 0 to 1, HN at x 3.285 to 3.785 on y -0.3 to 0.7.
HP_GATE   = (0.285, 0.0, 0.785, 1.0)
HN_GATE   = (3.285, -0.3, 3.785, 0.7)
BOTH      = (0.285, -0.3, 3.785, 1.0)
SECOND_HP = (6.285, 0.0, 6.785, 1.0)
BESIDE    = (7.12, 0.0, 7.62, 1.0)

NO_RING   = "no substrate tie encloses a hole, so the input pair has no guard ring"

EXPECTED = {
    "closed":        [],
    "gap":           [(BOTH, NO_RING)],
    "abutted":       [],
    "overlap":       [],
    "corner":        [(BOTH, NO_RING)],
    "only_hp":       [(HN_GATE, "HN input device lies in no guard ring")],
    "only_hn":       [(HP_GATE, "HP input device lies in no guard ring")],
    "edge_inside":   [],
    "edge_exact":    [],
    "edge_outside":  [(HN_GATE, "HN input device lies in no guard ring")],
    "two_rings":     [(BOTH, "HP and HN input devices lie in different guard rings")],
    "nested":        [],
    "split_hp":      [(HP_GATE, "HP input devices lie in different guard rings"),
                      (SECOND_HP, "HP input devices lie in different guard rings")],
    "nsdm_ring":     [(BOTH, NO_RING)],
    "in_nwell":      [(BOTH, NO_RING)],
    "nwell_across":  [(BOTH, NO_RING)],
    "mos_capacitor": [],
    "dummy":         [],
    "outside_input": [(BESIDE, "HP input device lies in no guard ring")],
}
REFUSED = {
    "no_hp_label":       "has no label HP",
    "no_hn_device":      "has no input device on HN",
    "hp_capacitor_only": "has no input device on HP",
    "two_tops":          "2 top cells",
    "garbled":           "unreadable GDS",
    "truncated":         "unreadable GDS",
}
DRAWN = {draw.__name__: draw for draw in cases.CASES + cases.REFUSED}


def test_every_case_has_a_verdict():
    assert {draw.__name__ for draw in cases.CASES} == set(EXPECTED)
    assert {draw.__name__ for draw in cases.REFUSED} == set(REFUSED)


# ---- Through check() -------------------------------------------------------
@pytest.mark.parametrize("name", list(EXPECTED))
def test_case(name, tmp_path):
    violations = check_file(DRAWN[name](tmp_path))
    assert [violation.text for violation in violations] == [text for _, text in EXPECTED[name]]
    for violation, (box, _) in zip(violations, EXPECTED[name]):
        assert violation.rule == "guard_ring"
        assert violation.box == pytest.approx(box, abs=1e-9)


@pytest.mark.parametrize("name", list(REFUSED))
def test_refused(name, tmp_path):
    with pytest.raises(RuleError, match=REFUSED[name]):
        check_file(DRAWN[name](tmp_path))


def test_pair_in_both_orders(tmp_path):
    for name, net in (("only_hp", "HN"), ("only_hn", "HP")):
        path = DRAWN[name](tmp_path)
        for pair in (("HP", "HN"), ("HN", "HP")):
            violations = check_file(path, pair=pair)
            assert [violation.text for violation in violations] == [f"{net} input device lies in no guard ring"]


# ---- Input devices ---------------------------------------------------------
def _boxes(found):
    return {net: [device.box for device in devices] for net, devices in found.items()}


def test_input_pair_found(tmp_path):
    layout, cell = load_cell(cases.closed(tmp_path))
    found = _boxes(input_devices(layout, cell))
    assert found["HP"] == [pytest.approx(HP_GATE, abs=1e-9)]
    assert found["HN"] == [pytest.approx(HN_GATE, abs=1e-9)]


@pytest.mark.parametrize("name", ["mos_capacitor", "dummy"])
def test_extra_device_is_no_input(name, tmp_path):
    layout, cell = load_cell(DRAWN[name](tmp_path))

    # the third device is extracted and then left out
    flat, top = guardring._flat_copy(layout, cell)
    extracted = guardring._extract(flat, top)
    circuit = extracted.netlist().circuit_by_name(top.name)
    assert len(list(circuit.each_device())) == 3
    found = _boxes(input_devices(layout, cell))
    assert len(found["HP"]) == len(found["HN"]) == 1


def test_outside_input_is_an_input(tmp_path):
    # the capacitor case with source and drain apart
    layout, cell = load_cell(cases.outside_input(tmp_path))
    found = _boxes(input_devices(layout, cell))
    assert found["HP"] == [pytest.approx(HP_GATE, abs=1e-9), pytest.approx(BESIDE, abs=1e-9)]


def test_same_net_twice_is_refused(tmp_path):
    layout, cell = load_cell(cases.closed(tmp_path))
    with pytest.raises(RuleError, match="not distinct"):
        input_devices(layout, cell, ("HP", "HP"))


# ---- Through the command line ----------------------------------------------
def _last(output):
    return output.strip().splitlines()[-1]


@pytest.mark.parametrize("name", list(EXPECTED))
def test_command_line(name, tmp_path, capsys):
    path = DRAWN[name](tmp_path)
    code = main([str(path)])
    lines = capsys.readouterr().out.strip().splitlines()
    expected = EXPECTED[name]
    if expected:
        assert code == 1
        assert lines[-1] == f"{path}: guard_ring fails, {len(expected)} violations"
        assert len(lines) == len(expected) + 1
        assert all(line.startswith(f"{path}: guard_ring: ") for line in lines[:-1])
    else:
        assert code == 0
        assert lines == [f"{path}: guard_ring passes"]


@pytest.mark.parametrize("name", list(REFUSED))
def test_command_line_refused(name, tmp_path, capsys):
    path = DRAWN[name](tmp_path)
    assert main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:") and REFUSED[name] in captured.err


def test_missing_gds(tmp_path, capsys):
    assert main([str(tmp_path / "strongarm.gds")]) == 2
    assert "GDS file not found" in capsys.readouterr().err
    with pytest.raises(RuleError, match="GDS file not found"):
        check_file(tmp_path / "strongarm.gds")


def test_missing_cell(tmp_path, capsys):
    path = cases.closed(tmp_path)
    assert main(["--cell", "strongarm", str(path)]) == 2
    assert "no cell strongarm" in capsys.readouterr().err
    with pytest.raises(RuleError, match="no cell strongarm"):
        check_file(path, "strongarm")


def test_named_cell_among_two_tops(tmp_path, capsys):
    path = cases.two_tops(tmp_path)
    assert main(["--cell", cases.CELL, str(path)]) == 0
    assert _last(capsys.readouterr().out) == f"{path}: guard_ring passes"


def test_pair_option(tmp_path, capsys):
    path = cases.only_hp(tmp_path)
    assert main(["--pair", "HN", "HP", str(path)]) == 1
    assert "HN input device lies in no guard ring" in capsys.readouterr().out
    # drain nets carry no gate
    assert main(["--pair", "DP", "DN", str(path)]) == 2
    assert "no input device on DP" in capsys.readouterr().err


def test_several_files(tmp_path, capsys):
    closed, gap, garbled = cases.closed(tmp_path), cases.gap(tmp_path), cases.garbled(tmp_path)
    assert main([str(closed), str(gap)]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[0] == f"{closed}: guard_ring passes"
    assert lines[-1] == f"{gap}: guard_ring fails, 1 violations"

    # an input error outranks a fail and stops no other file
    assert main([str(gap), str(garbled), str(closed)]) == 2
    captured = capsys.readouterr()
    assert _last(captured.out) == f"{closed}: guard_ring passes"
    assert f"{gap}: guard_ring fails, 1 violations" in captured.out
    assert "unreadable GDS" in captured.err


def test_module_exit_codes(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for path, code in ((cases.closed(tmp_path), 0), (cases.gap(tmp_path), 1),
                       (tmp_path / "absent.gds", 2)):
        result = subprocess.run([sys.executable, "-m", "temsa.guardring", str(path)],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        assert result.returncode == code, result.stderr
