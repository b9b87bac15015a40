# ----------------------------------------------------------------------------
# test_first_order.py   device extraction and first-order sizing
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

import temsa.first_order as first
from temsa.devices import (CURRENT_PER_SQUARE, FIT_POINTS, SWEEP_STEP,
                           VDS_LINEAR, DeviceError, Geometry, constant_current_threshold,
                           find_corner, load_corners, parameters, read_sweep, square_law_fit)
from temsa.first_order import (ReadCurrent, current_agrees, greatest, least,
                               least_read_current, slope_agrees)
from temsa.kits import KitError
from temsa.record import load_kit
from temsa.spice import SpiceError

CASES = Path(__file__).parent / "cases"
VDD   = 1.8

# ---- Synthetic device ------------------------------------------------------
# Exponential below threshold and exact square and linear laws from 0.1 V
# above it, so every fit and crossing has a closed-form answer.

GEOMETRY  = Geometry("nfet", 0.42, 0.15)
TARGET    = CURRENT_PER_SQUARE * GEOMETRY.w / GEOMETRY.l
SLOPE     = 0.085            # V per decade
VTH_LIN   = 0.60
VTH_SAT   = 0.55
K_LIN     = 400e-6
VT_LIN    = 0.50
K_SAT     = 200e-6
VT_SAT    = 0.45


def grid():
    return numpy.round(numpy.arange(0.0, VDD + SWEEP_STEP / 2, SWEEP_STEP), 6)


def synthetic(vgs, threshold, law):
    below = TARGET * 10 ** ((vgs - threshold) / SLOPE)
    return numpy.where(vgs < threshold + 0.1, below, law(vgs))


def curves():
    vgs = grid()
    linear = synthetic(vgs, VTH_LIN, lambda v: K_LIN * (v - VT_LIN - VDS_LINEAR / 2) * VDS_LINEAR)
    saturation = synthetic(vgs, VTH_SAT, lambda v: 0.5 * K_SAT * (v - VT_SAT) ** 2)
    return vgs, linear, saturation


def test_synthetic_device_parameters():
    result = parameters(GEOMETRY, *curves(), VDD)
    assert result.vth_linear == pytest.approx(VTH_LIN, abs=1e-9)
    assert result.vth_saturation == pytest.approx(VTH_SAT, abs=1e-9)
    assert result.k_linear == pytest.approx(K_LIN, rel=1e-9)
    assert result.vt_linear == pytest.approx(VT_LIN, abs=1e-9)
    assert result.k_saturation == pytest.approx(K_SAT, rel=1e-9)
    assert result.vt_saturation == pytest.approx(VT_SAT, abs=1e-9)
    assert result.slope == pytest.approx(SLOPE, rel=1e-9)
    assert result.dibl == pytest.approx(VTH_LIN - VTH_SAT, abs=1e-9)


@pytest.mark.parametrize("peak, passes", [(1.001, True), (0.999, False)])
def test_threshold_current_limit(peak, passes):
    vgs = grid()
    current = TARGET * peak * vgs / VDD
    if passes:
        assert constant_current_threshold(vgs, current, TARGET) == pytest.approx(
            VDD / peak, abs=SWEEP_STEP)
    else:
        with pytest.raises(DeviceError, match="never reaches"):
            constant_current_threshold(vgs, current, TARGET)


@pytest.mark.parametrize("count, passes", [(FIT_POINTS, True), (FIT_POINTS - 1, False)])
def test_fit_point_limit(count, passes):
    vgs = grid()
    current = 0.5 * K_SAT * numpy.clip(vgs - VT_SAT, 0, None) ** 2
    start = 1.0
    stop = start + (count - 1) * SWEEP_STEP
    if passes:
        k, vt = square_law_fit(vgs, current, start, stop)
        assert k == pytest.approx(K_SAT, rel=1e-9) and vt == pytest.approx(VT_SAT, abs=1e-9)
    else:
        with pytest.raises(DeviceError, match="fewer than"):
            square_law_fit(vgs, current, start, stop)


# ---- Least and greatest picks ----------------------------------------------

@pytest.mark.parametrize("values", [{"tt": 9.2e-6, "fs_hot": 4.9e-6},
                                    {"fs_hot": 4.9e-6, "tt": 9.2e-6}])
def test_least_in_both_orders(values):
    assert least(values) == ("fs_hot", 4.9e-6)
    assert greatest(values) == ("tt", 9.2e-6)


def row(corner, current):
    return ReadCurrent(corner, 1.2, current, 0.02, 0.6, current)


@pytest.mark.parametrize("order", [1, -1])
def test_least_read_current_in_both_orders(order):
    rows = [row("tt", 9.2e-6), row("fs_hot", 4.9e-6), row("ss_cold", 7.4e-6)][::order]
    assert least_read_current(rows).corner == "fs_hot"


@pytest.mark.parametrize("limits, corner", [({"tt": 2.5, "fs_hot": 1.44}, "fs_hot"),
                                            ({"tt": 1.44, "fs_hot": 2.5}, "tt")])
def test_gamma_ceiling_takes_least_corner(monkeypatch, limits, corner):
    record = load_kit("sky130")
    corners = [item for item in load_corners("sky130") if item.name in limits]
    by_supply = {item.vdd: limits[item.name] for item in corners}
    monkeypatch.setattr(first, "gamma_limit", lambda down, up, access, vdd: by_supply[vdd])

    class Strength:
        k_saturation = 1.0

    table = {geometry: Strength() for geometry in first.core_devices(record).values()}
    ratios = first.cell_ratios(record, {item.name: table for item in corners}, corners)
    assert ratios.gamma_corner == corner
    assert ratios.gamma_ceiling == pytest.approx(1.44)


# ---- Agreement limits ------------------------------------------------------

@pytest.mark.parametrize("scale, passes", [(1 + first.READ_TOLERANCE - 1e-6, True),
                                           (1 + first.READ_TOLERANCE + 1e-6, False),
                                           (1 - first.READ_TOLERANCE + 1e-6, True),
                                           (1 - first.READ_TOLERANCE - 1e-6, False),
                                           (2.0, False), (0.5, False)])
def test_read_current_tolerance(scale, passes):
    assert current_agrees(scale * 9.2e-6, 9.2e-6) is passes


@pytest.mark.parametrize("ratio, passes", [(0.501, True), (0.499, False), (1.999, True),
                                           (2.001, False), (-1.0, False)])
def test_snm_slope_tolerance(ratio, passes):
    simulated = (0.400, 0.450)
    model = (0.350, 0.350 + ratio * 0.050)
    assert slope_agrees(model, simulated) is passes


# ---- Missing and garbled input ---------------------------------------------

GEOMETRIES = (Geometry("nfet", 0.42, 0.15),)


def write_sweep(path, rows):
    header = " v-sweep i(vl0) i(vs0)"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="not found"):
        read_sweep(tmp_path / "sweep.txt", GEOMETRIES, VDD)


def test_garbled_sweep_file_fails(tmp_path):
    vgs, linear, saturation = curves()
    rows = [f"{v:.6e} {-a:.6e} {-b:.6e}" for v, a, b in zip(vgs, linear, saturation)]
    rows[50] = rows[50].replace("e", "x", 1)
    with pytest.raises(DeviceError, match="not a number"):
        read_sweep(write_sweep(tmp_path / "sweep.txt", rows), GEOMETRIES, VDD)


def test_sweep_file_without_a_vector_fails(tmp_path):
    vgs, linear, _ = curves()
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vl0)\n" + "\n".join(f"{v:.6e} {-a:.6e}"
                                                    for v, a in zip(vgs, linear)) + "\n")
    with pytest.raises(DeviceError, match="no vector"):
        read_sweep(path, GEOMETRIES, VDD)


def test_sweep_of_a_dead_device_fails(tmp_path):
    vgs = grid()
    rows = [f"{v:.6e} {-1e-12:.6e} {-1e-12:.6e}" for v in vgs]
    with pytest.raises(DeviceError, match="never reaches"):
        read_sweep(write_sweep(tmp_path / "sweep.txt", rows), GEOMETRIES, VDD)


def test_sweep_file_reads_with_sign(tmp_path):
    vgs, linear, saturation = curves()
    rows = [f"{v:.9e} {-a:.9e} {-b:.9e}" for v, a, b in zip(vgs, linear, saturation)]
    result = read_sweep(write_sweep(tmp_path / "sweep.txt", rows), GEOMETRIES, VDD)
    assert result[GEOMETRIES[0]].k_saturation == pytest.approx(K_SAT, rel=1e-6)


def test_missing_corner_fails():
    with pytest.raises(DeviceError, match="no corner"):
        find_corner(load_corners("sky130"), "tt_hot")


# ---- Unknown kit -----------------------------------------------------------

def test_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    folder = tmp_path / "runs"
    with pytest.raises(KitError, match="nokit"):
        first.first_order("nokit", folder)
    with pytest.raises(KitError, match="nokit"):
        first.simulate_read_snm("nokit", folder=folder)
    assert first.main(["--kit", "nokit", "--out", str(folder)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not folder.exists() and list(tmp_path.iterdir()) == []


# ---- Simulation at tt ------------------------------------------------------

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    record = load_kit("sky130")
    corner = find_corner(load_corners("sky130"), "tt")
    table, simulated = first.corner_run("sky130", record, corner, tmp_path_factory.mktemp("tt"))
    return record, corner, table, simulated


def test_read_current_matches_simulation(nominal):
    record, corner, table, simulated = nominal
    predicted, tail = first.stack_current(table, record, corner.vdd,
                                          record.vdd_cim_ratio * corner.vdd)
    assert 1e-6 < simulated < 1e-4
    assert current_agrees(predicted, simulated)
    assert not current_agrees(2 * predicted, simulated)
    assert 0 < tail < 0.1


def test_snm_trend_matches_simulation(nominal, tmp_path):
    _, _, table, _ = nominal
    simulated = first.simulate_read_snm("sky130", folder=tmp_path)
    model = first.model_snm_at("sky130", table)
    assert simulated[1] > simulated[0]
    assert slope_agrees(model, simulated)


@pytest.mark.parametrize("echo", ["", "echo \"@read_current = abc\""])
def test_missing_or_garbled_ngspice_figure_fails(monkeypatch, tmp_path, echo):
    probe = first.stack_probe

    def broken(record, vcim, vdd):
        netlist, _ = probe(record, vcim, vdd)
        return netlist, "op\n" + echo

    monkeypatch.setattr(first, "stack_probe", broken)
    record = load_kit("sky130")
    corner = find_corner(load_corners("sky130"), "tt")
    with pytest.raises(SpiceError, match="read_current"):
        first.corner_run("sky130", record, corner, tmp_path)
