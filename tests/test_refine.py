# ----------------------------------------------------------------------------
# test_refine.py   refine engine, scoring, failures and record
# ----------------------------------------------------------------------------
import dataclasses
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from temsa import refine
from temsa.first_order import Bound
from temsa.kits import KitError
from temsa.record import load, load_kit
from temsa.refine import (CornerFigures, Engine, RefineError, Score, Search, Settings, choose,
                          from_record, port_shortfalls, spec_floors)

CASES = Path(__file__).parent / "cases"

# First-order bounds of sky130 as printed by python -m temsa.first_order on
# the refined record (doc/first_order_sky130.txt), so that the searches here
# need no device extraction.
BOUNDS = {entry.name: entry for entry in (
    Bound("M1.w", 0.84, 0.84, 1.26, 0.84, ""),
    Bound("M2.w", 0.42, 0.42, 0.60, 0.42, ""),
    Bound("M5.w", 0.42, 0.42, 0.63, 0.42, ""),
    Bound("M7.w", 1.68, 1.68, 3.531, 1.68, ""),
    Bound("M7.l", 9.79, 9.414, 20.0, 9.79, ""),
    Bound("M8.w", 0.42, 0.42, 0.84, 0.42, ""),
    Bound("vdd_cim_ratio", 0.725, 0.524, 0.733, 0.725, ""),
)}


def fake_ngspice(monkeypatch, tmp_path, case):
    folder = tmp_path / "bin"
    folder.mkdir()
    target = folder / "ngspice"
    shutil.copy(CASES / case / "ngspice", target)
    target.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture(scope="module")
def engine(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with Engine("sky130", tmp_path_factory.mktemp("engine")) as running:
        yield running


@pytest.fixture(scope="module")
def start():
    return from_record(load_kit("sky130"))


def port_search(engine, start):
    return Search(engine, "port", start, refine.port_variables(BOUNDS, start, engine.record.kit),
                  spec_floors("sky130"))


# ---- Real ngspice ----------------------------------------------------------

def test_least_ratio_wins_in_either_order(engine, start):
    # M7 at 12 um keeps the read current of both inside the window at tt
    high = dataclasses.replace(start, l7=12.0, ratio=0.76)
    low = dataclasses.replace(start, l7=12.0, ratio=0.73)
    forward = port_search(engine, start)
    backward = port_search(engine, start)
    one = [forward.score(high), forward.score(low)]
    two = [backward.score(low), backward.score(high)]
    assert all(score.feasible for score in one + two)
    assert choose(one).candidate == low
    assert choose(two).candidate == low
    assert choose(one).figures == choose(two).figures


def test_infeasible_candidate(engine, start):
    search = port_search(engine, start)
    # fs_hot gave -27 mV of hold SNM over the 6T read SNM at 0.68
    lacking = search.score(dataclasses.replace(start, ratio=0.68))
    assert not lacking.feasible
    assert "hold_snm_vs_6t at fs_hot" in [row for row, _ in lacking.shortfalls]
    assert lacking.value() > refine.PENALTY
    with pytest.raises(RefineError, match="no feasible candidate"):
        choose([lacking])
    feasible = search.score(start)
    assert choose([lacking, feasible]).candidate == start


def test_killed_process_is_restarted(engine, start):
    before = engine.figures(start)
    restarts = engine.restarts
    engine.processes["tt"].process.kill()
    after = engine.figures(start)
    assert engine.restarts == restarts + 1
    assert after == before


def test_long_command_without_a_terminal(monkeypatch, tmp_path):
    # CI runs with an empty environment: no TERM, no COLUMNS.
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.delenv("COLUMNS", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))
    with Engine("sky130", tmp_path / "engine", cores=1) as quiet:
        process = quiet.processes["tt"]
        process.start()
        words = " ".join(["x" * 9] * 20)
        assert process.ask([f'set long = "{words}"', 'echo "@long = 1.5"']) == {"long": 1.5}


def test_short_search_writes_a_loadable_record(engine, tmp_path):
    settings = Settings(core_trials=1, core_iterations=1, port_trials=2, port_iterations=1)
    result = refine.refine(engine, BOUNDS, settings)
    assert result.core.feasible and result.port.feasible
    core = ("w1", "w2", "w5", "l1", "l2", "l5")
    assert ([getattr(result.port.candidate, name) for name in core]
            == [getattr(result.core.candidate, name) for name in core])
    record = load_kit("sky130")
    text = refine.record_text(record, result, 0.1)
    path = refine.write_record(text, tmp_path / "sky130.toml")
    written = load(path)
    assert written.vdd_cim_ratio == pytest.approx(result.port.candidate.ratio)
    assert written.devices["M9"] == record.devices["M9"]
    assert written.devices["M10"] == record.devices["M10"]
    assert f"python -m temsa.refine --kit sky130 --seed {settings.seed} --cores" in text
    assert set(tomllib.loads(text)) == set(tomllib.loads(record.path.read_text()))


# ---- Failures --------------------------------------------------------------

def test_crashed_ngspice_fails_the_evaluation(monkeypatch, tmp_path, start):
    fake_ngspice(monkeypatch, tmp_path, "ngspice_exits")
    with Engine("sky130", tmp_path / "engine", cores=2) as crashing:
        with pytest.raises(RefineError, match="exited with 3"):
            crashing.figures(start)


def test_garbled_answer_fails_the_evaluation(monkeypatch, tmp_path, start):
    fake_ngspice(monkeypatch, tmp_path, "ngspice_garbled")
    with Engine("sky130", tmp_path / "engine", cores=2) as garbled:
        with pytest.raises(RefineError, match="unparsed line '%% garbled answer"):
            garbled.figures(start)


def test_failed_search_writes_nothing(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, "ngspice_garbled")
    monkeypatch.setattr(refine, "first_order",
                        lambda kit, folder: type("Stub", (), {"bounds": BOUNDS.values()}))
    out = tmp_path / "sky130.toml"
    code = refine.main(["--kit", "sky130", "--out", str(out), "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "unparsed line" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_kit(tmp_path, capsys):
    out = tmp_path / "nokit.toml"
    assert refine.main(["--kit", "nokit", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(KitError):
        Engine("nokit")


def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RefineError, match="not on PATH"):
        Engine("sky130", tmp_path / "engine")


# ---- Scoring without ngspice ------------------------------------------------

def figures(name, hold=0.45, read=0.40, write=0.38, current=8e-6):
    return CornerFigures(name, 1.3, hold, read, write, current, 0.02, 0.6)


CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def test_no_hold_eye_and_failed_write_are_infeasible(start):
    kit = load_kit("sky130").kit
    floors = spec_floors("sky130")
    good = {name: figures(name) for name in CORNERS}
    assert port_shortfalls(start, good, floors, kit) == ()
    closed = dict(good, sf_cold=figures("sf_cold", hold=-0.05))
    rows = [row for row, _ in port_shortfalls(start, closed, floors, kit)]
    assert rows == ["hold eye at sf_cold"]
    failed = dict(good, fs_hot=figures("fs_hot", write=None))
    rows = [row for row, _ in port_shortfalls(start, failed, floors, kit)]
    assert rows == ["write_margin at fs_hot"]
    assert not Score("port", start, failed, tuple(rows)).feasible


def test_read_window_and_narrow_m7(start):
    kit = load_kit("sky130").kit
    floors = spec_floors("sky130")
    high = {name: figures(name, current=9.8e-6) for name in CORNERS}
    assert [row for row, _ in port_shortfalls(start, high, floors, kit)] == ["read current at tt"]
    narrow = dataclasses.replace(start, w7=1.26)
    good = {name: figures(name) for name in CORNERS}
    assert [row for row, _ in port_shortfalls(narrow, good, floors, kit)] == ["M7 width"]


def test_port_step_varies_only_the_read_port_and_ratio(start):
    names = {variable.name for variable in
             refine.port_variables(BOUNDS, start, load_kit("sky130").kit)}
    assert names == {"w7", "l7", "w8", "l8", "ratio"}


# ---- Grid descent ----------------------------------------------------------

class GridEngine:
    """Scores a port candidate feasible while its ratio and M7 width stay at
    or above the given floors; no ngspice is run."""

    def __init__(self, ratio_floor, width_floor):
        self.ratio_floor = ratio_floor
        self.width_floor = width_floor
        self.calls = 0


class GridSearch(Search):
    def score(self, candidate):
        if candidate not in self.scores:
            self.engine.calls += 1
            short = []
            if candidate.ratio < self.engine.ratio_floor - 1e-9:
                short.append(("hold_snm_vs_6t", 1.0))
            if candidate.w7 < self.engine.width_floor - 1e-9:
                short.append(("m7_width", 1.0))
            self.scores[candidate] = Score("port", candidate, {}, tuple(short))
        return self.scores[candidate]


def grid_search(ratio_floor, width_floor):
    start = from_record(load_kit("sky130"))
    start = dataclasses.replace(start, w7=1.71, l7=9.84, w8=0.43, l8=0.16, ratio=0.735)
    variables = (refine.Variable("w7", 1.68, 3.0, start.w7),
                 refine.Variable("l7", 8.0, 20.0, start.l7),
                 refine.Variable("w8", 0.42, 0.84, start.w8),
                 refine.Variable("l8", 0.15, 0.30, start.l8),
                 refine.Variable("ratio", 0.55, 0.78, start.ratio))
    search = GridSearch(GridEngine(ratio_floor, width_floor), "port", start, variables, {})
    search.score(start)
    return search


def test_grid_descent_reaches_the_floors():
    search = grid_search(ratio_floor=0.725, width_floor=1.69)
    search.grid_descent(2000)
    best = search.best().candidate
    assert best.ratio == pytest.approx(0.725)
    assert best.w7 == pytest.approx(1.69)
    assert (best.w8, best.l8) == (pytest.approx(0.42), pytest.approx(0.15))
    assert best.l7 == pytest.approx(8.0)


def test_grid_descent_stops_at_its_count():
    search = grid_search(ratio_floor=0.55, width_floor=1.68)
    search.grid_descent(3)
    assert search.engine.calls == 1 + 3
