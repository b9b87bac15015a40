# ----------------------------------------------------------------------------
# test_overvoltage.py   overvoltage check on small netlists and tables
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from temsa.overvoltage import OvervoltageError, check, kit_limit, main, read_netlist
from temsa.spicedata import WRDATA_SETUP

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "overvoltage"
LIMIT = 1.98    # V, ff_hot supply of the SKY130 specification
STEP  = 1e-3    # V, past or under the limit
ONE   = "xdut d g s b one"
NFET  = "sky130_fd_pr__nfet_01v8 W=1 L=0.15"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ---- Inputs ----------------------------------------------------------------

def _netlist(folder, body, head=".subckt one D G S B", tail=".ends one"):
    path = folder / "cell.spice"
    path.write_text(f"* test cell\n\n{head}\n{body}\n{tail}\n")
    return path


def _waves(folder, columns):
    """wrdata table of equal-length columns at 0, 1, 2 ... ns."""
    rows = len(next(iter(columns.values())))
    lines = [" time            " + "".join(f"{name:<16}" for name in columns)]
    for row in range(rows):
        values = [row * 1e-9] + [values[row] for values in columns.values()]
        lines.append("".join(f"{value: .8e} " for value in values))
    path = folder / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def _levels(folder, levels):
    """Table of the nets d, g, s and b, each at its level at 1 ns and at 0 V
    at 0 and 2 ns."""
    return _waves(folder, {f"v({net})": [0.0, levels.get(net, 0.0), 0.0] for net in "dgsb"})


def _one(folder, levels, body=f"XN1 D G S B {NFET}"):
    return check(_netlist(folder, body), "one", ONE, _levels(folder, levels), LIMIT)


# ---- Limit on each terminal pair -------------------------------------------
# The pair's two terminals sit at +V/2 and -V/2 and the others at 0 V, so no
# other pair of the device comes above V/2.

PAIRS = {"gs": ("g", "s"), "gd": ("g", "d"), "gb": ("g", "b"), "ds": ("d", "s")}


@pytest.mark.parametrize("pair", list(PAIRS))
@pytest.mark.parametrize("offset, passes", [(STEP, False), (-STEP, True)])
def test_each_pair_against_the_limit(pair, offset, passes, tmp_path):
    high, low = PAIRS[pair]
    level = (LIMIT + offset) / 2
    report = _one(tmp_path, {high: level, low: -level})
    worst = report.devices[0].worst
    assert report.passes is passes
    assert (worst.pair, worst.time) == (pair, 1e-9)
    assert worst.value == pytest.approx(LIMIT + offset, abs=1e-9)


def test_limit_met_exactly_passes(tmp_path):
    # 1.87 - (-0.11) is one ulp above 1.98 in binary
    report = _one(tmp_path, {"g": 1.87, "s": -0.11, "d": 0.9, "b": 0.9})
    assert report.devices[0].worst.value > LIMIT
    assert report.passes


def test_negative_excursion_counts_by_magnitude(tmp_path):
    report = _one(tmp_path, {"g": 0.0, "s": 2.0, "b": 1.0, "d": 1.0})
    worst = report.devices[0].worst
    assert (worst.pair, worst.value, worst.time) == ("gs", 2.0, 1e-9)
    assert not report.passes


# ---- Worst device ----------------------------------------------------------

@pytest.mark.parametrize("order", [("XA", "XB"), ("XB", "XA")])
def test_worst_device_in_both_orders(order, tmp_path):
    # XA peaks at 1.5 V and XB at 1.7 V drain to source
    devices = {"XA": f"XA G G S B {NFET}", "XB": f"XB D G S B {NFET}"}
    netlist = _netlist(tmp_path, "\n".join(devices[name] for name in order))
    report = check(netlist, "one", ONE, _levels(tmp_path, {"g": 1.5, "d": 1.7}), LIMIT)
    assert [stress.device.name for stress in report.devices] == list(order)
    assert report.worst.device.name == "XB"
    assert (report.worst.worst.pair, report.worst.worst.value) == ("ds", 1.7)
    assert report.passes


# ---- Hand calculation ------------------------------------------------------
# hand.txt against hand.spice: every peak and its time, worked out row by row.

HAND = {"XN1": {"gs": (1.9, 2e-9), "gd": (2.0, 3e-9), "gb": (1.9, 2e-9), "ds": (1.8, 0.0)},
        "XP1": {"gs": (1.85, 4e-9), "gd": (2.0, 3e-9), "gb": (1.85, 4e-9), "ds": (2.0, 3e-9)},
        "XN2": {"gs": (1.8, 0.0), "gd": (2.3, 4e-9), "gb": (1.8, 0.0), "ds": (1.5, 3e-9)}}
HAND_INSTANCE = "xdut in out vdd 0 pair"


def test_hand_calculation():
    report = check(CASES / "hand.spice", "pair", HAND_INSTANCE, CASES / "hand.txt", LIMIT)
    found = {stress.device.name: {peak.pair: (peak.value, peak.time) for peak in stress.peaks}
             for stress in report.devices}
    for name, peaks in HAND.items():
        for pair, (value, time) in peaks.items():
            assert found[name][pair][0] == pytest.approx(value, abs=1e-12), (name, pair)
            assert found[name][pair][1] == time, (name, pair)
    assert report.worst.device.name == "XN2"
    assert [stress.device.name for stress in report.failing] == ["XN1", "XP1", "XN2"]
    assert [peak.pair for peak in report.above(report.devices[1])] == ["gd", "ds"]


# ---- Netlist forms ---------------------------------------------------------

EXTRACTED = """\
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.9
+ as=0.4 ps=2.9 w=1 l=0.15
C0 g s 1.2f
c1 d b 0.3f $ coupling
M1 d g b b sky130_fd_pr__pfet_01v8 W = 2 L = 0.15 ; spaced parameters"""


def test_extracted_netlist(tmp_path):
    netlist = _netlist(tmp_path, EXTRACTED, head=".subckt one d g s b", tail=".ends")
    devices = read_netlist(netlist, "one").devices
    assert [(device.name, device.drain, device.gate, device.source, device.bulk)
            for device in devices] == [("X0", "d", "g", "s", "b"), ("M1", "d", "g", "b", "b")]
    report = check(netlist, "ONE", "XDUT D G S B ONE", _levels(tmp_path, {"d": 1.2, "b": -0.6}), LIMIT)
    assert (report.worst.device.name, report.worst.worst.pair) == ("M1", "ds")


def test_sg13g2_netlist():
    devices = read_netlist(ROOT / "cells" / "sg13g2" / "bitcell_8t.spice", "bitcell_8t").devices
    assert {device.model for device in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_strongarm_in_its_bench(tmp_path, capsys):
    # the offset bench's instance line with every node at half the supply
    netlist = ROOT / "cells" / "sky130" / "strongarm.spice"
    instance = "xdut inp inn sample clk out outb vdd 0 strongarm"
    columns = ["v(inp)", "v(inn)", "v(sample)", "v(clk)", "v(out)", "v(outb)", "v(vdd)"]
    columns += [f"v(xdut.{net})" for net in ("sampleb", "hp", "hn", "tail", "dp", "dn", "op", "on",
                                             "opb", "onb", "g1", "g2")]
    waves = _waves(tmp_path, {name: [1.8 if name == "v(vdd)" else 0.9] * 3 for name in columns})
    arguments = ["--kit", "sky130", "--netlist", str(netlist), "--cell", "strongarm",
                 "--instance", instance, "--waves", str(waves)]
    assert main(arguments) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "overvoltage passes"

    _waves(tmp_path, {name: [0.9] * 3 for name in columns if name != "v(xdut.hp)"})
    assert main(arguments) == 2
    assert "no column v(xdut.hp) (source of XSN1)" in capsys.readouterr().err


# ---- Inputs that stop the check --------------------------------------------

NETLIST_ERRORS = {
    "capacitor only":   ("C1 D S 1f", "holds no MOS device"),
    "unknown model":    ("X1 D S B sky130_fd_pr__res_generic_po W=1 L=1",
                         "X1 has unknown model 'sky130_fd_pr__res_generic_po'"),
    "resistor":         ("R1 D S 1k", "unparsed line 'R1 D S 1k'"),
    "three nodes":      (f"XN1 D G S {NFET}", "3 nodes where a MOS device has"),
    "node after sizes": ("XN1 D G S W=1 B sky130_fd_pr__nfet_01v8", "a node follows the parameters"),
    "name twice":       (f"XN1 D G S B {NFET}\nXN1 D G S B {NFET}", "device XN1 appears twice"),
}


@pytest.mark.parametrize("name", list(NETLIST_ERRORS))
def test_netlist_error(name, tmp_path):
    body, message = NETLIST_ERRORS[name]
    with pytest.raises(OvervoltageError, match=message):
        check(_netlist(tmp_path, body), "one", ONE, _levels(tmp_path, {}), LIMIT)


def test_nested_call_is_refused(tmp_path):
    netlist = _netlist(tmp_path, "XI D G S B inner",
                       head=f".subckt inner D G S B\nXN1 D G S B {NFET}\n.ends inner\n\n.subckt one D G S B")
    with pytest.raises(OvervoltageError, match="XI calls subcircuit inner"):
        read_netlist(netlist, "one")


@pytest.mark.parametrize("cell, tail, message", [("two", ".ends one", "no .subckt two"),
                                                 ("one", "", "has no .ends")])
def test_cell_not_found(cell, tail, message, tmp_path):
    with pytest.raises(OvervoltageError, match=message):
        read_netlist(_netlist(tmp_path, f"XN1 D G S B {NFET}", tail=tail), cell)


def test_missing_netlist(tmp_path):
    with pytest.raises(OvervoltageError, match="netlist not found"):
        read_netlist(tmp_path / "cell.spice", "one")


HEADER = " time            v(d)            v(g)            v(s)            v(b)\n"
ROWS   = [" 0    0 0   0 0\n", " 1e-9 0 0.9 0 0\n", " 2e-9 0 0   0 0\n"]
TABLE  = HEADER + "".join(ROWS)
WAVES_ERRORS = {
    "missing column": (TABLE.replace("v(b)", "v(x)"), r"no column v\(b\) \(bulk of XN1\)"),
    "garbled value":  (TABLE.replace("0.9", "0.9x"), "'0.9x' is not a number"),
    "short row":      (TABLE.replace("0.9 0 0", "0.9 0"), "4 fields, the header names 5"),
    "two rows":       (HEADER + "".join(ROWS[:2]), "2 data rows, at least 3 are needed"),
    "empty":          ("", "wrdata file is empty"),
    "dc sweep":       (TABLE.replace("time", "v-sweep"), "scale is 'v-sweep'"),
}


@pytest.mark.parametrize("name", list(WAVES_ERRORS))
def test_waves_error(name, tmp_path):
    text, message = WAVES_ERRORS[name]
    waves = tmp_path / "waves.txt"
    waves.write_text(text)
    with pytest.raises(OvervoltageError, match=message):
        check(_netlist(tmp_path, f"XN1 D G S B {NFET}"), "one", ONE, waves, LIMIT)


def test_missing_waves(tmp_path):
    with pytest.raises(OvervoltageError, match="wrdata file not found"):
        check(_netlist(tmp_path, f"XN1 D G S B {NFET}"), "one", ONE, tmp_path / "waves.txt", LIMIT)


@pytest.mark.parametrize("instance, message", [
    ("xdut d g s", "so b map to nothing"),
    ("xdut d g s b two", "calls two, not one"),
    ("xdut d g s b b one", "connects 6 nets to the 4 ports"),
    ("vdut d g s b", "not a subcircuit call"),
])
def test_instance_error(instance, message, tmp_path):
    with pytest.raises(OvervoltageError, match=message):
        check(_netlist(tmp_path, f"XN1 D G S B {NFET}"), "one", instance, _levels(tmp_path, {}), LIMIT)


# ---- Limit of the kit ------------------------------------------------------

def test_kit_limit():
    assert kit_limit("sky130") == LIMIT
    with pytest.raises(OvervoltageError, match="unknown kit 'nokit'"):
        kit_limit("nokit")


# ---- Command line ----------------------------------------------------------

def _arguments(netlist, waves, kit="sky130", cell="one", instance=ONE):
    return ["--kit", kit, "--netlist", str(netlist), "--cell", cell,
            "--instance", instance, "--waves", str(waves)]


@pytest.mark.parametrize("offset, code, verdict", [(-STEP, 0, "passes"), (STEP, 1, "fails")])
def test_command_line_verdict(offset, code, verdict, tmp_path, capsys):
    level = (LIMIT + offset) / 2
    netlist = _netlist(tmp_path, f"XN1 D G S B {NFET}")
    assert main(_arguments(netlist, _levels(tmp_path, {"d": level, "s": -level}))) == code
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"overvoltage {verdict}"
    assert f"worst XN1 vds {LIMIT + offset:.4f} V at 1e-09 s, limit 1.9800 V" in lines


def test_command_line_hand(capsys):
    arguments = _arguments(CASES / "hand.spice", CASES / "hand.txt", cell="pair", instance=HAND_INSTANCE)
    assert main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:4]] == ["XN1", "XP1", "XN2"]
    assert lines[2].split()[-2:] == ["gd", "ds"]
    assert lines[4:] == ["worst XN2 vgd 2.3000 V at 4e-09 s, limit 1.9800 V",
                         "3 of 3 devices above the limit", "overvoltage fails"]


def test_command_line_errors(tmp_path, capsys):
    netlist = _netlist(tmp_path, f"XN1 D G S B {NFET}")
    waves = _levels(tmp_path, {})
    assert main(_arguments(netlist, waves, kit="nokit")) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("error: unknown kit 'nokit'")

    assert main(_arguments(netlist, waves, instance="xdut d g s one")) == 2
    assert "no column v(one) (bulk of XN1)" in capsys.readouterr().err


def test_module_exit_codes(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    netlist = _netlist(tmp_path, f"XN1 D G S B {NFET}")
    for levels, code in (({"g": 1.8}, 0), ({"g": 2.0}, 1), ({}, 2)):
        waves = _levels(tmp_path, levels)
        kit = "nokit" if code == 2 else "sky130"
        result = subprocess.run([sys.executable, "-m", "temsa.overvoltage", *_arguments(netlist, waves, kit)],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        assert result.returncode == code, result.stderr


# ---- Real transient --------------------------------------------------------
# hand.spice on resistor stand-ins of the two models (1 kOhm drain to
# source), so OUT settles at half the supply and MID at 0 V while IN ramps
# to 2.0 V at 2 ns.

STAND_IN = """overvoltage check on stand-in devices
.include hand.spice
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
r1 d s 1k
.ends
vdd vdd 0 1.8
vin in  0 pwl(0 0 1n 0 2n 2.0 3n 0)
xdut in out vdd 0 pair
.control
{setup}
tran 0.1n 4n
wrdata waves.txt v(in) v(out) v(vdd) v(xdut.mid)
.endc
.end
"""


@needs_ngspice
def test_ngspice_transient(tmp_path):
    shutil.copy(CASES / "hand.spice", tmp_path)
    (tmp_path / "deck.sp").write_text(STAND_IN.format(setup="\n".join(WRDATA_SETUP)))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    report = check(tmp_path / "hand.spice", "pair", HAND_INSTANCE, tmp_path / "waves.txt", LIMIT)
    peaks = {stress.device.name: stress.peaks for stress in report.devices}
    assert (report.worst.device.name, report.worst.worst.pair) == ("XN1", "gs")
    assert report.worst.worst.value == pytest.approx(2.0, abs=1e-6)
    assert report.worst.worst.time == pytest.approx(2e-9, rel=1e-6)
    assert peaks["XN1"][1].value == pytest.approx(1.1, abs=1e-6)      # gate to drain at OUT = 0.9 V
    assert peaks["XP1"][3].value == pytest.approx(0.9, abs=1e-6)      # drain to source
    assert not report.passes
