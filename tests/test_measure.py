from pathlib import Path

import numpy as np
import pytest

from chril import measure
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
RING_PERIOD = 20e-9 / 21
LAST_ERRORS_PS = [-12, 25, -31, 18, -44, 7, 29, -9, 3, 36]


@pytest.fixture(scope="module")
def loop():
    return measure.read_wrdata(CASES / "locked_loop.txt", ["v(ref)", "v(fb)", "v(ring)"])


def test_rising_edges_are_exact(loop):
    edges = measure.rising_edges(loop["time"], loop["v(ref)"], 0.9)
    assert edges.size == 20
    assert edges[0] == pytest.approx(5e-9, abs=1e-15)
    assert np.allclose(np.diff(edges), 20e-9, atol=1e-15)


def test_rising_and_falling_edges_differ():
    wave = measure.read_wrdata(CASES / "duty_thirty.txt")
    rises = measure.rising_edges(wave["time"], wave["v(out)"], 0.9)
    falls = measure.falling_edges(wave["time"], wave["v(out)"], 0.9)
    assert rises[0] == pytest.approx(1e-9, abs=1e-15)
    assert falls[0] == pytest.approx(1.9e-9, abs=1e-15)
    high = np.mean(falls - rises)
    assert high == pytest.approx(0.9e-9, rel=1e-9)


def test_ring_frequency(loop):
    edges = measure.rising_edges(loop["time"], loop["v(ring)"], 0.9)
    assert measure.frequency(edges) == pytest.approx(1.05e9, rel=1e-6)
    assert measure.period(edges, count=10) == pytest.approx(RING_PERIOD, rel=1e-6)


def test_ratio_is_21_and_not_its_inverse(loop):
    ring = measure.rising_edges(loop["time"], loop["v(ring)"], 0.9)
    reference = measure.rising_edges(loop["time"], loop["v(ref)"], 0.9)
    assert measure.ratio(ring, reference) == pytest.approx(21.0, abs=1e-9)
    assert measure.ratio(reference, ring) == pytest.approx(1 / 21, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.ratio(ring, reference[:1])


def test_phase_error_sign_and_worst(loop):
    reference = measure.rising_edges(loop["time"], loop["v(ref)"], 0.9)
    feedback = measure.rising_edges(loop["time"], loop["v(fb)"], 0.9)
    worst, mean, errors = measure.last_cycles_error(reference, feedback, cycles=10)
    assert np.allclose(errors * 1e12, LAST_ERRORS_PS, atol=1e-3)
    assert worst * 1e12 == pytest.approx(44.0, abs=1e-3)
    assert mean * 1e12 == pytest.approx(np.mean(np.abs(LAST_ERRORS_PS)), abs=1e-3)
    lagging = measure.phase_errors([0.0], [100e-12])
    assert lagging[0] == pytest.approx(100e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_taken_in_both_orders(order):
    errors = np.array([10e-12, -70e-12, 30e-12])[::order]
    reference = 20e-9 * np.arange(1, 4)
    worst, _, _ = measure.last_cycles_error(reference, reference + errors, cycles=3)
    assert worst == pytest.approx(70e-12)


def test_settling_time(loop):
    reference = measure.rising_edges(loop["time"], loop["v(ref)"], 0.9)
    feedback = measure.rising_edges(loop["time"], loop["v(fb)"], 0.9)
    errors = measure.phase_errors(reference, feedback)
    assert measure.settling_time(reference, errors, 100e-12) == pytest.approx(reference[6])
    with pytest.raises(MeasurementError):
        measure.settling_time(reference, errors, 10e-12)


def test_too_few_cycles_fail(loop):
    reference = measure.rising_edges(loop["time"], loop["v(ref)"], 0.9)
    feedback = measure.rising_edges(loop["time"], loop["v(fb)"], 0.9)
    with pytest.raises(MeasurementError):
        measure.last_cycles_error(reference[:8], feedback[:8], cycles=10)


def test_unlocked_feedback_fails():
    reference = 20e-9 * np.arange(1, 12)
    feedback = 19e-9 * np.arange(1, 14)
    with pytest.raises(MeasurementError):
        measure.last_cycles_error(reference, feedback, cycles=10)


def test_log_interpolation():
    volts = [0.4, 0.875, 1.35]
    freqs = [700e6 * np.exp(0.6 * (v - 0.4)) for v in volts]
    target = 700e6 * np.exp(0.6 * 0.6)
    assert measure.log_interpolate(volts, freqs, target) == pytest.approx(1.0, abs=1e-9)
    assert measure.log_interpolate(volts[::-1], freqs[::-1], target) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.log_interpolate([0.4, 1.35], [900e6, 800e6], 850e6)


@pytest.mark.parametrize("name", ["missing.txt", "truncated.txt", "garbled.txt", "no_header.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "duty_thirty.txt", ["v(fb)"])


def test_scale_other_than_time():
    with pytest.raises(MeasurementError, match="v-sweep"):
        measure.read_wrdata(CASES / "duty_thirty.txt", scale="v-sweep")
    assert "time" in measure.read_wrdata(CASES / "duty_thirty.txt", scale="time")
