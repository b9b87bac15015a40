# ----------------------------------------------------------------------------
# test_checks.py   cell figures against hand calculations and second runs
# ----------------------------------------------------------------------------
import itertools
from types import SimpleNamespace

import pytest

from temsa import checks
from temsa.checks import CheckError, compare
from temsa.measure import hold_snm_scan, measure_cells
from temsa.record import load_kit

KIT, PROCESS, TEMP = "sky130", "tt", 27
SUPPLY = 1.37       # a supply for the pure parts, which run no ngspice


@pytest.fixture(scope="module")
def record():
    return load_kit(KIT)


@pytest.fixture(scope="module")
def cim(record):
    """VDD_cim at tt from the sizing record, where the ngspice checks run."""
    return round(record.vdd_cim_ratio * record.vdd, 3)


@pytest.fixture(scope="module")
def figures(record, cim, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells_8t")
    return measure_cells(record, PROCESS, TEMP, [("bitcell_8t", cim)], folder)[("bitcell_8t", cim)]


# ---- Comparison ------------------------------------------------------------

@pytest.mark.parametrize("measured, passes", [(1.199, True), (1.201, False),
                                              (0.801, True), (0.799, False)])
def test_relative_limit(measured, passes):
    if passes:
        assert compare("x", measured, 1.0, 0.2, "s").ratio == pytest.approx(measured)
    else:
        with pytest.raises(CheckError, match="outside 20 %"):
            compare("x", measured, 1.0, 0.2, "s")


@pytest.mark.parametrize("measured, passes", [(0.5049, True), (0.5051, False), (0.4951, True),
                                              (0.4949, False)])
def test_absolute_limit(measured, passes):
    if passes:
        compare("x", measured, 0.5, 0.005, "V", absolute=True)
    else:
        with pytest.raises(CheckError, match="outside 0.005 V"):
            compare("x", measured, 0.5, 0.005, "V", absolute=True)


def test_zero_reference_fails():
    with pytest.raises(CheckError, match="zero"):
        compare("x", 1.0, 0.0, 0.2, "s")


# ---- Pure parts of the checks ----------------------------------------------

@pytest.mark.parametrize("access, passes", [(479.9e-12, True), (480.1e-12, False),
                                            (320.1e-12, True), (319.9e-12, False)])
def test_access_against_read_current(access, passes):
    # 40 fF and 100 mV at 10 uA give 400 ps
    figures = SimpleNamespace(cell="bitcell_8t", supply=SUPPLY, bitline_load=40e-15,
                              read_current=10e-6, access_time=access)
    if passes:
        assert checks.check_access_time(figures).reference == pytest.approx(400e-12, rel=1e-12)
    else:
        with pytest.raises(CheckError, match="outside 20 %"):
            checks.check_access_time(figures)


def test_ladder_split():
    assert checks.written([0.0, 0.0, 0.1, 1.3, 1.37], SUPPLY) == 3


def test_ladder_half_supply_holds():
    # a node that ends exactly at half the supply has not been written
    assert checks.written([0.0, 0.5 * SUPPLY, 1.37], SUPPLY) == 1


@pytest.mark.parametrize("final, message", [
    ([1.3, 1.3, 1.37], "lowest rung did not write"),
    ([0.0, 0.0, 0.1], "highest rung wrote"),
    ([0.0, 1.3, 0.0, 1.37], "writes again"),
])
def test_bad_ladder_fails(final, message):
    with pytest.raises(CheckError, match=message):
        checks.written(final, SUPPLY)


def test_seevinck_flip():
    noise = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert checks.seevinck_flip(noise, [1.37, 1.36, 1.3, 0.05, 0.0], SUPPLY, 1) == pytest.approx(0.25)
    assert checks.seevinck_flip(noise, [0.0, 0.01, 1.2, 1.3, 1.37], SUPPLY, 0) == pytest.approx(0.15)


@pytest.mark.parametrize("node, message", [([0.0] * 5, "does not hold"), ([1.37] * 5, "survives")])
def test_seevinck_flip_fails(node, message):
    with pytest.raises(CheckError, match=message):
        checks.seevinck_flip([0.0, 0.1, 0.2, 0.3, 0.4], node, SUPPLY, 1)


def test_10t_boundary_counts_each_path_once(record):
    # With Q high, RBL and VDDC leak into KEEP through the off M9 and M10 and
    # on through M7 and the off M8. Only M9 and M10 leave the supply group.
    devices = checks.cell_devices(record, "bitcell_10t")
    levels = checks._node_levels("bitcell_10t", SUPPLY,
                                 {"q": SUPPLY, "qb": 0.0, "tail": 0.03, "keep": 0.03})
    names = {device[0] for device, _ in checks.boundary_devices(devices, levels, SUPPLY)}
    assert {"M9", "M10", "M2", "M3", "M5"} <= names
    assert "M8" not in names


def test_pfet_at_half_supply_is_off():
    # A pfet with its gate exactly at half the supply is off, so its drain X
    # stays outside the supply group and the nfet below it carries nothing.
    devices = [("MP", "pfet", "X", "G", "VDDC", "VDDC", "pfet", "1", "0.15"),
               ("MN", "nfet", "X", "VSS", "VSS", "VSS", "nfet", "1", "0.15")]
    levels = {"VDDC": SUPPLY, "VSS": 0.0, "G": 0.5 * SUPPLY, "X": 0.5 * SUPPLY}
    crossing = checks.boundary_devices(devices, levels, SUPPLY)
    assert [(device[0], inside) for device, inside in crossing] == [("MP", ("s", "b"))]


def test_nfet_at_half_supply_is_off():
    # An nfet with its gate exactly at half the supply is off, so its source X
    # stays outside the supply group.
    devices = [("MN", "nfet", "VDDC", "G", "X", "VSS", "nfet", "1", "0.15"),
               ("MS", "nfet", "X", "VSS", "VSS", "VSS", "nfet", "1", "0.15")]
    levels = {"VDDC": SUPPLY, "VSS": 0.0, "G": 0.5 * SUPPLY, "X": 0.5 * SUPPLY}
    crossing = checks.boundary_devices(devices, levels, SUPPLY)
    assert [(device[0], inside) for device, inside in crossing] == [("MN", ("d",))]


def test_chain_in_reverse_takes_every_pass():
    # Listed from the far end, the chain takes in one node per pass, so the
    # loop needs its last allowed pass to find the group complete.
    devices = [("MC", "nfet", "C", "G", "B", "VSS", "nfet", "1", "0.15"),
               ("MB", "nfet", "B", "G", "A", "VSS", "nfet", "1", "0.15"),
               ("MA", "nfet", "A", "G", "VDDC", "VSS", "nfet", "1", "0.15")]
    levels = {"VDDC": SUPPLY, "VSS": 0.0, "G": SUPPLY}
    crossing = checks.boundary_devices(devices, levels, SUPPLY)
    assert [(device[0], inside) for device, inside in crossing] == [
        ("MC", ("d", "s")), ("MB", ("d", "s")), ("MA", ("d", "s"))]


class DriftingDevice(tuple):
    """Device whose drain reads as a new net every time."""

    def __new__(cls, *fields):
        device = super().__new__(cls, fields)
        device.readings = itertools.count()
        return device

    def __getitem__(self, index):
        if index == 2:
            reading = next(self.readings)
            # stop an unbounded loop here so the test fails instead of hanging
            assert reading < 100, "the supply group grows without bound"
            return f"N{reading}"
        return super().__getitem__(index)


def test_endless_growth_fails():
    # The on device always has its drain outside the group, so every pass
    # grows it and only the bound on the passes ends the loop.
    devices = [DriftingDevice("MD", "nfet", "X", "G", "VDDC", "VSS", "nfet", "1", "0.15")]
    levels = {"VDDC": SUPPLY, "VSS": 0.0, "G": SUPPLY}
    with pytest.raises(CheckError, match="still grows after 2 passes for a device count of 1"):
        checks.boundary_devices(devices, levels, SUPPLY)


# ---- Against ngspice at one point ------------------------------------------

@pytest.mark.xfail(strict=True, raises=CheckError, reason=(
    "When RWL rises, M7's channel charge pulls Q down by about 0.4 V and the "
    "minimum M4 restores it over some 0.3 ns, so the read current builds up "
    "slowly. At 1.404 V, tt, 27 C and 40 fF the drop takes 502 ps against 185 ps "
    "from the DC read current."))
def test_access_time_8t(figures):
    checks.check_access_time(figures)


@pytest.mark.xfail(strict=True, raises=CheckError, reason=(
    "As on the 8T, the read current of the 10T builds up slowly while M4 "
    "restores Q. At 1.404 V, tt, 27 C and 40 fF the drop takes 591 ps against "
    "239 ps from the DC read current."))
def test_access_time_10t(record, cim, tmp_path):
    # Its final operating point fell back to gmin stepping and settled at the
    # metastable point before the measurement gave Newton more iterations.
    cells = measure_cells(record, PROCESS, TEMP, [("bitcell_10t", cim)], tmp_path)
    checks.check_access_time(cells[("bitcell_10t", cim)])


def test_leakage_8t(record, figures, tmp_path):
    result = checks.check_leakage(record, PROCESS, TEMP, figures, tmp_path)
    assert result.measured == figures.leakage_power


def test_write_margin_8t(record, figures, tmp_path):
    result = checks.check_write_margin(record, PROCESS, TEMP, figures, tmp_path)
    assert result.measured == figures.write_margin


def test_hold_snm_8t(record, figures, tmp_path):
    result = checks.check_hold_snm(record, PROCESS, TEMP, figures, tmp_path)
    assert result.measured == figures.hold_snm


def test_hold_scan_matches_cells(record, cim, figures, tmp_path):
    scan = hold_snm_scan(record, PROCESS, TEMP, ["bitcell_8t", "bitcell_6t"], [1.8, cim], tmp_path)
    assert scan[("bitcell_8t", cim)] == pytest.approx(figures.hold_snm, abs=1e-6)
    assert scan[("bitcell_6t", 1.8)] > scan[("bitcell_6t", cim)]


def test_access_time_6t(record, tmp_path):
    # The 6T has no such charge on its bitline, so the hand figure holds.
    cells = measure_cells(record, PROCESS, TEMP, [("bitcell_6t", 1.8)], tmp_path)
    result = checks.check_access_time(cells[("bitcell_6t", 1.8)])
    assert 0.8 < result.ratio < 1.2


def test_read_snm_6t(record, tmp_path):
    cells = measure_cells(record, PROCESS, TEMP, [("bitcell_6t", record.vdd)], tmp_path / "cells")
    result = checks.check_read_snm(record, PROCESS, TEMP, cells[("bitcell_6t", record.vdd)],
                                   tmp_path / "seevinck")
    assert result.measured == cells[("bitcell_6t", record.vdd)].read_snm
