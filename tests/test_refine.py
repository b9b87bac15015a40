# ----------------------------------------------------------------------------
# test_refine.py   refine engine, scoring, failures and record
# ----------------------------------------------------------------------------
import dataclasses
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from temsa import readport, refine
from temsa.devices import load_corners
from temsa.first_order import Bound
from temsa.kits import KitError
from temsa.record import load, load_kit
from temsa.refine import (CornerFigures, Engine, RefineError, Score, Search, Settings, choose,
                          from_record, port_shortfalls, spec_floors)

CASES = Path(__file__).parent / "cases"

# First-order bounds of sky130 as printed by python -m temsa.first_order,
# so that the searches here need no device extraction.
BOUNDS = {entry.name: entry for entry in (
    Bound("M1.w", 0.84, 0.84, 1.26, 0.84, ""),
    Bound("M2.w", 0.42, 0.42, 0.60, 0.42, ""),
    Bound("M5.w", 0.42, 0.42, 0.63, 0.42, ""),
    Bound("M7.w", 0.84, 0.84, 1.68, 0.84, ""),
    Bound("M7.l", 1.0, 0.15, 3.0, 1.0, ""),
    Bound("M8.w", 0.84, 0.42, 1.26, 0.84, ""),
    Bound("M8.l", 0.3, 0.15, 0.3, 0.3, ""),
    Bound("vdd_cim_ratio", 0.725, 0.427, 1.0, 0.725, ""),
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
    # Both candidates meet the specification rows, so the one that misses the
    # read-port budgets by less wins, then the lower ratio.
    high = dataclasses.replace(start, ratio=round(start.ratio + 0.02, 3))
    forward = port_search(engine, start)
    backward = port_search(engine, start)
    one = [forward.score(high), forward.score(start)]
    two = [backward.score(start), backward.score(high)]
    assert not any(score.binding for score in one + two)
    best = min(one, key=Score.key).candidate
    assert choose(one).candidate == best
    assert choose(two).candidate == best
    assert choose(one).figures == choose(two).figures
    assert choose(one).spread == choose(two).spread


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
    assert result.core.feasible and not result.port.binding
    core = ("w1", "w2", "w5", "l1", "l2", "l5")
    assert ([getattr(result.port.candidate, name) for name in core]
            == [getattr(result.core.candidate, name) for name in core])
    record = load_kit("sky130")
    text = refine.record_text(record, result)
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

CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98, "sf_cold": 1.62, "fs_hot": 1.62}
RATIO = 0.725
SPREAD = readport.Spread(200, 20e-6, 0.015)


def lines(vdd, step=0.080, tracking=0.0, q_least=None, hold=0.45):
    """Every swing trips with the same step. Q is 100 mV clear of its floor."""
    if q_least is None:
        q_least = 0.5 * RATIO * vdd + 0.5 * hold + 0.100
    trips = tuple(readport.Trip(swing, 200e-12, tracking, step) for swing in readport.SWINGS)
    return readport.LineFigures(vdd, trips, q_least)


def figures(name, hold=0.45, read=0.40, write=0.38, narrow=0.40, **keywords):
    vdd = CORNERS[name]
    return CornerFigures(name, RATIO * vdd, hold, read, write, 20e-6, 0.02, 0.6,
                         narrow * 20e-6, lines(vdd, hold=hold, **keywords))


def good():
    return {name: figures(name) for name in CORNERS}


def rows(candidate, table, spread=SPREAD):
    kit = load_kit("sky130").kit
    return [row for row, _ in port_shortfalls(candidate, table, spread, spec_floors("sky130"), kit)]


def test_no_hold_eye_and_failed_write_are_infeasible(start):
    assert rows(start, good()) == []
    closed = dict(good(), sf_cold=figures("sf_cold", hold=-0.05))
    assert rows(start, closed) == ["hold eye at sf_cold"]
    failed = dict(good(), fs_hot=figures("fs_hot", write=None))
    assert rows(start, failed) == ["write_margin at fs_hot"]
    score = Score("port", start, failed, (("write_margin at fs_hot", 1.0),))
    assert not score.feasible and score.binding


def test_narrow_m7(start):
    narrow = dataclasses.replace(start, w7=0.83)
    assert rows(narrow, good()) == ["M7 width"]


@pytest.mark.parametrize("step, passes", [(0.065, True), (0.0649, False)])
def test_least_step_edge(start, step, passes):
    table = dict(good(), sf_cold=figures("sf_cold", step=step))
    expected = [] if passes else ["least step at sf_cold"]
    # the narrow step is 40 % of the least step, inside its bound either way
    assert rows(start, table) == expected


@pytest.mark.parametrize("step, passes", [(0.11874, True), (0.11876, False)])
def test_largest_step_edge(start, step, passes):
    # vdd / 16 at 1.98 V is 123.75 mV, less the 5 mV guard
    table = dict(good(), ff_hot=figures("ff_hot", step=step))
    assert rows(start, table) == ([] if passes else ["largest step at ff_hot"])


@pytest.mark.parametrize("error, passes", [(0.0799, True), (0.0801, False),
                                           (-0.0799, True), (-0.0801, False)])
def test_tracking_edge(start, error, passes):
    table = dict(good(), ss_cold=figures("ss_cold", tracking=error))
    assert rows(start, table) == ([] if passes else ["tracking error at ss_cold"])


@pytest.mark.parametrize("clear, passes", [(0.0101, True), (0.0099, False)])
def test_dip_edge(start, clear, passes):
    # least Q must lie half the hold SNM and the 10 mV guard over VDD_cim / 2
    floor = 0.5 * RATIO * 1.80 + 0.5 * 0.45
    table = dict(good(), tt=figures("tt", q_least=floor + clear))
    assert rows(start, table) == ([] if passes else ["dip of Q at tt"])


@pytest.mark.parametrize("share, passes", [(0.4374, True), (0.4376, False)])
def test_narrow_step_edge(start, share, passes):
    # every corner steps 80 mV, so the narrow M7 must bring one under 35 mV
    table = {name: figures(name, narrow=share) for name in CORNERS}
    assert rows(start, table) == ([] if passes else ["narrow M7 step at tt"])


@pytest.mark.parametrize("sigma, passes", [(0.01750, True), (0.01752, False)])
def test_mismatch_edge(start, sigma, passes):
    # 3 sigma times 3.43 must stay under 0.18 step
    spread = readport.Spread(200, 20e-6, sigma)
    assert rows(start, good(), spread) == ([] if passes else ["read-port mismatch at ss_cold"])
    assert rows(start, good(), None) == ["read-port mismatch not sampled"]


def test_no_trip_is_a_shortfall(start):
    table = dict(good(), ss_cold=dataclasses.replace(
        figures("ss_cold"), lines=readport.LineFigures(1.62, (), 1.0)))
    assert rows(start, table) == ["detector trip within the run"]


@pytest.mark.parametrize("order", [list(CORNERS), list(reversed(CORNERS))])
def test_worst_corners_in_either_order(start, order):
    table = dict(good(), ss_cold=figures("ss_cold", tracking=-0.06, step=0.070),
                 fs_hot=figures("fs_hot", tracking=0.05, q_least=0.9, narrow=0.3),
                 ff_hot=figures("ff_hot", step=0.110))
    table = {name: table[name] for name in order}
    kit = load_kit("sky130").kit
    read = refine.read_rows(table, SPREAD, kit)
    assert read.swing == 0.25
    assert read.least_step == (pytest.approx(0.070), "ss_cold")
    assert read.largest_step == (pytest.approx(0.110 - 1.98 / 16), "ff_hot")
    assert read.tracking == (pytest.approx(-0.06), "ss_cold")
    assert read.dip[1] == "fs_hot"
    assert read.narrow_step == (pytest.approx(0.080 * 0.3), "fs_hot")


def test_budget_miss_is_chosen_over_a_binding_miss(start):
    budget = Score("port", start, {}, (("tracking error at ss_cold", 0.5),))
    binding = Score("port", dataclasses.replace(start, ratio=0.70), {},
                    (("hold_snm_vs_6t at fs_hot", 0.01),))
    assert choose([budget, binding]) is budget
    assert choose([binding, budget]) is budget
    with pytest.raises(RefineError, match="no feasible candidate"):
        choose([binding])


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


# ---- Whole-cell bench output -----------------------------------------------

@pytest.fixture(scope="module")
def bench_run(tmp_path_factory, start):
    record = load_kit("sky130")
    nominal = next(corner for corner in load_corners("sky130") if corner.name == "tt")
    folder = tmp_path_factory.mktemp("bench")
    figures = refine.fresh_corner(record, nominal, start, folder)
    return nominal, folder, figures


def test_bench_figures(bench_run, start):
    nominal, folder, figures = bench_run
    assert figures.lines.trips
    assert 0 < figures.narrow_share < 1
    again = refine.corner_figures(folder, nominal, start, load_kit("sky130").kit.loop_delay)
    assert again == figures


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "not found"),
    (lambda path: path.write_text(path.read_text() + "9 abc 1 1 1\n"), "not a number"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "data rows"),
])
def test_missing_or_garbled_bench_output_fails(bench_run, start, tmp_path, damage, message):
    nominal, folder, _ = bench_run
    for name in (refine.BUTTERFLY_FILE, refine.RAMP_FILE, readport.BENCH_FILE):
        shutil.copy(folder / name, tmp_path / name)
    damage(tmp_path / readport.BENCH_FILE)
    with pytest.raises(refine.EvaluationError, match=message):
        refine.corner_figures(tmp_path, nominal, start, load_kit("sky130").kit.loop_delay)


def test_narrow_fault_narrows_the_array_cell_only():
    record = load_kit("sky130")
    text = refine.subcircuits(record, narrow=True)
    array, replica = text.split(".subckt replica_8t")
    assert f"W={record.kit.min_width:g} L={{l7}}" in [line.split(None, 5)[5]
                                                     for line in array.splitlines()
                                                     if line.startswith("XM7")][0]
    assert "W={w7} L={l7}" in [line for line in replica.splitlines() if line.startswith("XM7")][0]
    assert "W={w7}" in [line for line in refine.subcircuits(record).splitlines()
                        if line.startswith("XM7")][0]
