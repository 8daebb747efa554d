import math
import sys
from pathlib import Path

import numpy as np
import pytest

from chril import fitting, model, ramp
from chril.common import FREF, BenchError
from chril.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ramp_cases  # noqa: E402
FIRST = (1e-6, 3e-6)
SECOND = (4e-6, 6e-6)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp_cases")
    ramp_cases.main(folder)
    return folder


@pytest.fixture(scope="module")
def record(cases):
    changes = model.read_vcd(cases / "ramp_locked.vcd")
    return changes, model.rising(changes["ref_d"]), model.rising(changes["fb_d"])


def test_errors_known_answer(record):
    _, reference, feedback = record
    warming = ramp.ramp_errors(reference, feedback, *FIRST)
    cooling = ramp.ramp_errors(reference, feedback, *SECOND)
    # fb trails ref by a triangle peaking at 420 ps in the first window and leads by 510 ps in the second
    assert np.max(np.abs(warming)) == pytest.approx(420e-12, abs=1e-12)
    assert np.max(np.abs(cooling)) == pytest.approx(510e-12, abs=1e-12)
    assert np.mean(warming) == pytest.approx(210e-12, rel=0.02)
    assert np.mean(cooling) == pytest.approx(-255e-12, rel=0.02)
    assert warming.size == 100


def test_greatest_in_either_order(record):
    _, reference, feedback = record
    warming = ramp.ramp_errors(reference, feedback, *FIRST)
    cooling = ramp.ramp_errors(reference, feedback, *SECOND)
    assert ramp.greatest({21: warming, 12: cooling}) == (12, pytest.approx(510e-12, abs=1e-12))
    assert ramp.greatest({12: cooling, 21: warming}) == (12, pytest.approx(510e-12, abs=1e-12))
    assert ramp.greatest({21: -2 * cooling, 12: warming}) == (21, pytest.approx(1020e-12, abs=1e-12))
    assert ramp.greatest({12: warming, 21: -2 * cooling}) == (21, pytest.approx(1020e-12, abs=1e-12))
    with pytest.raises(MeasurementError):
        ramp.greatest({})
    with pytest.raises(MeasurementError):
        ramp.greatest({21: warming, 12: np.array([])})


def test_status_flags(record):
    changes, _, _ = record
    # drift is set at 2.5 us and lost_lock from 5.0 to 5.2 us
    assert ramp.status(changes, *FIRST) == {"locked": 1, "drift": 1, "lost_lock": 0}
    assert ramp.status(changes, *SECOND) == {"locked": 1, "drift": 1, "lost_lock": 1}
    assert ramp.status(changes, 0.5e-6, 2e-6)["drift"] == 0


def test_status_needs_every_bit(record):
    changes, _, _ = record
    broken = {name: values for name, values in changes.items() if name != "reg_rdata4"}
    with pytest.raises(MeasurementError):
        ramp.status(broken, *FIRST)


def test_steady_word(record):
    changes, _, _ = record
    assert ramp.steady(changes, ["m_sel0", "m_sel1"], *FIRST) == ramp.ratio_index(21)
    assert ramp.steady(changes, ["m_sel0", "m_sel1"], *SECOND) == ramp.ratio_index(12)
    with pytest.raises(MeasurementError):
        ramp.steady(changes, ["m_sel0", "m_sel1"], 3e-6, 4e-6)


def test_a_slipped_cycle_fails(record):
    _, reference, feedback = record
    slipped = np.delete(feedback, np.searchsorted(feedback, 2e-6))
    with pytest.raises(MeasurementError):
        ramp.ramp_errors(reference, slipped, *FIRST)


def test_truncated_record_fails(cases):
    changes = model.read_vcd(cases / "ramp_truncated.vcd")
    reference, feedback = model.rising(changes["ref_d"]), model.rising(changes["fb_d"])
    ramp.ramp_errors(reference, feedback, *FIRST)
    with pytest.raises(MeasurementError):
        ramp.ramp_errors(reference, feedback, *SECOND)


def test_garbled_and_missing_records_fail(cases):
    with pytest.raises(MeasurementError):
        model.read_vcd(cases / "ramp_garbled.vcd")
    with pytest.raises(MeasurementError):
        model.read_vcd(cases / "ramp_missing.vcd")


def test_temperature_points():
    points = ramp.temperature_points(ramp.RAMPS, ramp.RAMP_TIME, ramp.STOP)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert np.interp(ramp.FIRST_RAMP, *zip(*points)) == -40
    assert np.interp(ramp.FIRST_RAMP + ramp.RAMP_TIME / 2, *zip(*points)) == pytest.approx(42.5)
    assert np.interp(ramp.SECOND_RAMP, *zip(*points)) == 125
    assert points[-1] == (ramp.STOP, -40)
    # 165 C in 20 us, a thousand times a die's fastest
    assert (ramp.HOT - ramp.COLD) / (ramp.RAMP_TIME * 1e6) == pytest.approx(8.25)
    with pytest.raises(BenchError):
        ramp.temperature_points(((21, 10e-6, -40, 125), (12, 20e-6, -40, 125)), 20e-6, 60e-6)
    with pytest.raises(BenchError):
        ramp.temperature_points(ramp.RAMPS, ramp.RAMP_TIME, ramp.SECOND_RAMP)


def band_fits(frequencies):
    """Fits whose bands run log-linearly through the given (0.6 V, 1.1 V) frequencies at -40 C."""
    fits = fitting.Fits()
    for band, (low, high) in frequencies.items():
        slope = math.log(high / low) / 0.5
        fits.put(f"tuning_-40_{band}", [math.log(low) + slope * (fitting.CENTRE - 0.6), slope, 0, 0], "test")
    return fits


def test_predicted_bands_follow_the_rule():
    # 1050 MHz lies at 0.85 V in band 2 and at 0.66 V in band 3; 600 MHz at 0.87 V in band 0 and 0.56 V in band 1
    frequencies = {0: (480e6, 700e6), 1: (620e6, 900e6), 2: (900e6, 1200e6), 3: (1000e6, 1400e6)}
    assert ramp.predicted_bands(band_fits(frequencies), 21) == [2]
    assert ramp.predicted_bands(band_fits(frequencies), 12) == [0]
    swapped = {**frequencies, 2: frequencies[3], 3: frequencies[2]}
    assert ramp.predicted_bands(band_fits(swapped), 21) == [3]
    # a near tie keeps both bands
    frequencies[3] = (870e6, 1230e6)
    assert ramp.predicted_bands(band_fits(frequencies), 21) == [2, 3]


def test_reference_period_matches_the_case(cases):
    changes = model.read_vcd(cases / "ramp_locked.vcd")
    assert np.diff(model.rising(changes["ref_d"])) == pytest.approx(np.full(329, 1 / FREF))
