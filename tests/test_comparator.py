# ----------------------------------------------------------------------------
# test_comparator.py   comparator record, hand sizing and netlist
# ----------------------------------------------------------------------------
import math

import pytest

from temsa import comparator
from temsa.kits import KitError, get_kit
from temsa.netlist import render_strongarm
from temsa.record import RecordError

SKY130 = get_kit("sky130")


def edited(tmp_path, old, new):
    text = comparator.record_path("sky130").read_text()
    assert old in text, f"record no longer contains {old!r}"
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ---- Record ----------------------------------------------------------------

def test_real_record_loads():
    record = comparator.load_kit("sky130")
    assert set(record.devices) == set(comparator.DEVICES)
    assert record.devices["input"].l >= 2 * SKY130.min_length
    assert record.hold_target == pytest.approx(40e-15)


GARBLES = {
    "bad-toml":      ('kit                 = "sky130"', 'kit = "sky130'),
    "missing":       ('[device.tail]', '[spare.tail]'),
    "wrong-type":    ('[device.reset]\ntype = "pfet"', '[device.reset]\ntype = "nfet"'),
    "unknown":       ('[device.tail]', '[device.spare]\ntype = "nfet"\nw = 1\nl = 1\n\n[device.tail]'),
    "text-width":    ('[device.tail]\ntype = "nfet"\nw    = 1.5', '[device.tail]\ntype = "nfet"\nw    = "1.5"'),
    "narrow":        ('[device.tail]\ntype = "nfet"\nw    = 1.5', '[device.tail]\ntype = "nfet"\nw    = 0.415'),
    "short-pair":    ('[device.input]\ntype = "nfet"\nw    = 4.0\nl    = 0.5',
                      '[device.input]\ntype = "nfet"\nw    = 4.0\nl    = 0.295'),
    "no-hold":       ('hold_capacitance_ff = 40', 'hold = 40'),
    "nokit":         ('kit                 = "sky130"', 'kit                 = "nokit"'),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_record_fails(tmp_path, name):
    path = edited(tmp_path, *GARBLES[name])
    with pytest.raises((RecordError, KitError)):
        comparator.load(path)


def test_pair_just_at_twice_the_minimum_loads(tmp_path):
    path = edited(tmp_path, '[device.input]\ntype = "nfet"\nw    = 4.0\nl    = 0.5',
                  '[device.input]\ntype = "nfet"\nw    = 4.0\nl    = 0.30')
    assert comparator.load(path).devices["input"].l == pytest.approx(0.30)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        comparator.load(tmp_path / "none.toml")


def test_units_in_abba_order():
    units = comparator.input_units(comparator.load_kit("sky130"))
    assert [unit.gate for unit in units] == ["HP", "HN", "HN", "HP"]
    assert [unit.drain for unit in units] == ["DP", "DN", "DN", "DP"]


# ---- Pelgrom estimate ------------------------------------------------------
# sw_mm_vth0 of 3.356 mV um over sqrt(W L), with the kit's geometry factor:
# a 4.0 / 0.5 unit gives 1.1203 x 1.0263 x 1.0280 x 3.356 / sqrt(2) mV.

def test_unit_sigma_by_hand():
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 4.0 + 0.965) * (0.001 * 56 / 2.0 + 0.999)
    assert comparator.unit_sigma(SKY130, 4.0, 0.5) == pytest.approx(3.356e-3 / math.sqrt(2.0) * factor)


def test_pair_sigma_averages_two_units_per_side():
    unit = comparator.unit_sigma(SKY130, 4.0, 0.5)
    assert comparator.pair_sigma(SKY130, 4.0, 0.5) == pytest.approx(unit)


def test_size_pair_is_the_least_width_on_its_step():
    width = comparator.size_pair(SKY130)
    budget = comparator.PAIR_SHARE * comparator.OFFSET_TARGET
    assert 3 * comparator.pair_sigma(SKY130, width, comparator.PAIR_LENGTH) <= budget
    narrower = width - comparator.WIDTH_STEP
    assert 3 * comparator.pair_sigma(SKY130, narrower, comparator.PAIR_LENGTH) > budget


def test_size_pair_sky130():
    # 2.25 / 0.50 um is the least unit within the pair's 12 mV share
    assert comparator.size_pair(SKY130) == 2.25


def test_pair_length_is_twice_the_minimum():
    assert comparator.PAIR_LENGTH >= 2 * SKY130.min_length


def test_size_pair_out_of_reach_fails():
    with pytest.raises(RecordError):
        comparator.size_pair(SKY130, target=1e-4)


def test_kit_without_mismatch_entry_fails():
    from dataclasses import replace
    with pytest.raises(KitError):
        comparator.unit_sigma(replace(SKY130, name="nokit", vth_mismatch=None), 1.0, 1.0)


# ---- Netlist and bench -----------------------------------------------------

def test_netlist_carries_every_device():
    text = render_strongarm(comparator.load_kit("sky130"))
    names = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    assert len(names) == 35
    assert "XA1  DP   HP   TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5" in text
    assert "XC1  VSS  HP   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=1.2" in text


def test_ramp_levels():
    levels = comparator.ramp_levels()
    steps = [round((high - low) * 1e3, 6) for low, high in zip(levels, levels[1:])]
    assert levels[0] == pytest.approx(-0.3) and levels[-1] == pytest.approx(0.3)
    assert steps == [30.0] * 9 + [2.0] * 30 + [30.0] * 9
    assert min(abs(level) for level in levels) == pytest.approx(0.0, abs=1e-12)


def test_bench_timing():
    values = comparator.bench_values(0.25)
    opening = float(values["first_open"]) - comparator.PERIOD
    assert float(values["clock_rise"]) - opening == pytest.approx(comparator.CLOCK_DELAY)
    assert float(values["guard_start"]) == pytest.approx((values["cycles"] + 1) * comparator.PERIOD)
    assert float(values["stop"]) > float(values["guard_start"]) + float(values["clock_rise"])


def test_ramp_moves_only_after_an_opening():
    values = comparator.bench_values(0.25)
    numbers = values["ramp"].split()
    times = [float(value) for value in numbers[0::2]][1:]
    for time in times:
        within = (time - float(values["opening"])) % comparator.PERIOD
        assert comparator.CLOCK_DELAY - 1e-15 <= within <= comparator.CLOCK_DELAY + comparator.EDGE + 1e-15
