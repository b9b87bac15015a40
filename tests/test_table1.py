# ----------------------------------------------------------------------------
# test_table1.py   equal-SNM supply search and Table I output
# ----------------------------------------------------------------------------
import pytest

from temsa import table1
from temsa.table1 import Table1Error, equal_snm_supply, scan_supplies


def test_scan_is_a_fixed_count_from_floor_to_vdd():
    supplies = scan_supplies(1.8)
    assert len(supplies) == table1.SCAN_POINTS
    assert supplies[0] == pytest.approx(table1.SCAN_FLOOR)
    assert supplies[-1] == pytest.approx(1.8)


def test_crossing_interpolated_by_hand():
    # 0.30 V at 0.9 V and 0.50 V at 1.1 V, so 0.40 V is reached at 1.0 V
    curve = {0.9: 0.30, 1.1: 0.50, 0.7: 0.10}
    assert equal_snm_supply(curve, 0.40) == pytest.approx(1.0)


@pytest.mark.parametrize("target, supply", [(0.3001, 0.9001), (0.2999, 0.8999)])
def test_target_just_either_side_of_a_point(target, supply):
    curve = {0.8: 0.20, 0.9: 0.30, 1.0: 0.40}
    assert equal_snm_supply(curve, target) == pytest.approx(supply, abs=1e-9)


def test_insertion_order_does_not_matter():
    points = [(0.8, 0.20), (0.9, 0.30), (1.0, 0.40)]
    forward = equal_snm_supply(dict(points), 0.35)
    backward = equal_snm_supply(dict(reversed(points)), 0.35)
    assert forward == backward == pytest.approx(0.95)


def test_lowest_crossing_is_taken():
    # a curve that dips again above the first crossing keeps the lower supply
    curve = {0.8: 0.20, 0.9: 0.40, 1.0: 0.30, 1.1: 0.50}
    assert equal_snm_supply(curve, 0.35) == pytest.approx(0.875)


def test_target_reached_at_the_floor_fails():
    with pytest.raises(Table1Error, match="scan floor"):
        equal_snm_supply({0.3: 0.5, 0.4: 0.6}, 0.45)


def test_target_never_reached_fails():
    with pytest.raises(Table1Error, match="stays under"):
        equal_snm_supply({0.3: 0.1, 0.4: 0.2}, 0.45)


def test_single_point_fails():
    with pytest.raises(Table1Error):
        equal_snm_supply({0.3: 0.1}, 0.05)


def test_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    document = tmp_path / "table.rst"
    code = table1.main(["--kit", "nokit", "--folder", str(tmp_path / "run"), "--doc", str(document)])
    assert code == 2
    assert "nokit" in capsys.readouterr().err
    assert not document.exists() and not (tmp_path / "run").exists()
