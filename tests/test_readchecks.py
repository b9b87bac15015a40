# ----------------------------------------------------------------------------
# test_readchecks.py   read-port figures against hand sums and reruns
# ----------------------------------------------------------------------------
import dataclasses
import math

import pytest

from temsa import readchecks, refine
from temsa.checks import CheckError
from temsa.devices import find_corner, load_corners
from temsa.readchecks import Sensitivity
from temsa.record import load_kit


@pytest.fixture(scope="module")
def record():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def candidate(record):
    return refine.from_record(record)


# ---- Hand sigma ------------------------------------------------------------

def test_threshold_sigma_by_hand():
    # 3.356 mV * 1.056 * 1.2567 * 1.0657 / sqrt(0.84) = 5.18 mV
    assert readchecks.threshold_sigma("sky130", 0.84, 1.0) == pytest.approx(5.18e-3, rel=2e-3)
    # four times the area halves it, less the geometry factor's change
    quarter = readchecks.threshold_sigma("sky130", 1.68, 2.0)
    assert 0.4 < quarter / readchecks.threshold_sigma("sky130", 0.84, 1.0) < 0.5


@pytest.mark.parametrize("width, length", [(0.0, 1.0), (0.84, -1.0)])
def test_device_without_area_fails(width, length):
    with pytest.raises(CheckError, match="no area"):
        readchecks.threshold_sigma("sky130", width, length)


def test_unknown_kit_fails():
    with pytest.raises(CheckError, match="nokit"):
        readchecks.threshold_sigma("nokit", 0.84, 1.0)


def test_hand_sigma_keeps_each_device_to_its_own_size():
    sensitivity = Sensitivity(20e-6, 40e-6, 10e-6)
    sizes = ((0.84, 1.0), (0.42, 0.15))
    sigma7 = readchecks.threshold_sigma("sky130", *sizes[0])
    sigma8 = readchecks.threshold_sigma("sky130", *sizes[1])
    expected = math.hypot(40e-6 * sigma7, 10e-6 * sigma8) / 20e-6
    assert readchecks.hand_sigma("sky130", sizes, sensitivity) == pytest.approx(expected)
    swapped = readchecks.hand_sigma("sky130", sizes[::-1], sensitivity)
    assert swapped != pytest.approx(expected)
    with pytest.raises(CheckError, match="no current"):
        readchecks.hand_sigma("sky130", sizes, Sensitivity(0.0, 1e-6, 1e-6))


@pytest.mark.parametrize("device", [0, 1])
def test_hand_sigma_size_and_mobility_terms(device):
    # SG13G2 draws W with 4 nm, L with 2 nm and mobility with 0.5 % um
    sizes = ((0.30, 1.59), (0.18, 0.26))
    widths, lengths = [0.0, 0.0], [0.0, 0.0]
    widths[device], lengths[device] = 10e-6, -5e-6
    sensitivity = Sensitivity(20e-6, 0.0, 0.0, tuple(widths), tuple(lengths))
    width, length = sizes[device]
    mobility = 10e-6 * width * 0.005 / math.sqrt(width * length)
    expected = math.sqrt((10e-6 * 0.004) ** 2 + (5e-6 * 0.002) ** 2 + mobility ** 2) / 20e-6
    assert readchecks.hand_sigma("sg13g2", sizes, sensitivity) == pytest.approx(expected)
    # the same sensitivities give none of these terms on SKY130, which leaves them out
    assert readchecks.hand_sigma("sky130", sizes, sensitivity) == 0.0


def test_hand_sigma_unknown_kit_fails():
    with pytest.raises(CheckError, match="nokit"):
        readchecks.hand_sigma("nokit", ((0.3, 1.0), (0.2, 0.2)), Sensitivity(1e-6, 1e-6, 1e-6))


# ---- Against ngspice at one point ------------------------------------------

def test_stack_sigma(record, candidate, tmp_path):
    slow = find_corner(load_corners("sky130"), refine.MISMATCH_CORNER)
    spread = refine.fresh_spread(record, slow, candidate, tmp_path / "samples")
    result = readchecks.check_stack_sigma(record, slow, candidate, spread, tmp_path / "hand")
    assert result.measured == spread.sigma
    # a sigma twice the samples' own is refused
    doubled = dataclasses.replace(spread, sigma=2 * spread.sigma)
    with pytest.raises(CheckError, match="outside 20 %"):
        readchecks.check_stack_sigma(record, slow, candidate, doubled, tmp_path / "again")


def test_lines_read_again(record, candidate, tmp_path):
    nominal = find_corner(load_corners("sky130"), "tt")
    figures = refine.fresh_corner(record, nominal, candidate, tmp_path / "engine")
    swing = record.detector_swing
    tracking, step, dip = readchecks.check_lines(record, nominal, candidate, swing, figures,
                                                 tmp_path / "meas")
    assert tracking.measured == figures.lines.trip(swing).tracking
    assert step.measured == figures.lines.trip(swing).step
    assert dip.measured == figures.lines.q_least

    # a tracking error 0.03 step off, or a step twice as large, is refused
    trip = figures.lines.trip(swing)
    for changed, message in ((dataclasses.replace(trip, tracking=trip.tracking + 0.03),
                              "tracking error at tt"),
                             (dataclasses.replace(trip, step=2 * trip.step), "step at tt")):
        lines = dataclasses.replace(figures.lines, trips=(changed,))
        with pytest.raises(CheckError, match=message):
            readchecks.check_lines(record, nominal, candidate, swing,
                                   dataclasses.replace(figures, lines=lines), tmp_path / message[:4])


def test_no_trip_fails(record, candidate, tmp_path):
    nominal = find_corner(load_corners("sky130"), "tt")
    figures = refine.CornerFigures("tt", 1.3, 0.5, 0.4, 0.4, 1e-5, 0.02, 0.6, 5e-6,
                                   refine.readport.LineFigures(1.8, (), 1.0))
    with pytest.raises(CheckError, match="does not trip"):
        readchecks.check_lines(record, nominal, candidate, 0.3, figures, tmp_path)
