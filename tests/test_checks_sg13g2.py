# ----------------------------------------------------------------------------
# test_checks_sg13g2.py   SG13G2 cell figures against second runs, at tt
# ----------------------------------------------------------------------------
import pytest

from temsa import checks
from temsa.measure import measure_cells
from temsa.record import load_kit

KIT, PROCESS, TEMP = "sg13g2", "tt", 27


@pytest.fixture(scope="module")
def record():
    return load_kit(KIT)


@pytest.fixture(scope="module")
def cells(record, tmp_path_factory):
    """The 8T at VDD_cim and the 6T at vdd, from one run of the cell measurements."""
    cim = round(record.vdd_cim_ratio * record.vdd, 3)
    points = [("bitcell_8t", cim), ("bitcell_6t", record.vdd)]
    figures = measure_cells(record, PROCESS, TEMP, points, tmp_path_factory.mktemp("cells"))
    return figures[points[0]], figures[points[1]]


def test_hold_snm_8t(record, cells, tmp_path):
    eight, _ = cells
    result = checks.check_hold_snm(record, PROCESS, TEMP, eight, tmp_path)
    assert result.measured == eight.hold_snm > 0.1


def test_read_snm_6t(record, cells, tmp_path):
    _, six = cells
    result = checks.check_read_snm(record, PROCESS, TEMP, six, tmp_path)
    assert result.measured == six.read_snm
    assert six.read_snm < six.hold_snm


def test_write_margin_6t(record, cells, tmp_path):
    _, six = cells
    result = checks.check_write_margin(record, PROCESS, TEMP, six, tmp_path)
    assert result.measured == six.write_margin > 0.1


def test_leakage_8t(record, cells, tmp_path):
    eight, _ = cells
    result = checks.check_leakage(record, PROCESS, TEMP, eight, tmp_path)
    assert result.measured == eight.leakage_power > 0


def test_access_time_6t(cells):
    _, six = cells
    assert 0.8 < checks.check_access_time(six).ratio < 1.2


@pytest.mark.xfail(strict=True, reason=(
    "As on SKY130, M7's channel charge pulls Q down when RWL rises and the read current builds "
    "up slowly. At 1.176 V, tt, 27 C and 40 fF the drop takes 344 ps against 205 ps from the DC "
    "read current."))
def test_access_time_8t(cells):
    eight, _ = cells
    checks.check_access_time(eight)
