import numpy as np
import pytest

from chril import loop
from chril.measure import MeasurementError

PERIOD = 20e-9
DECAY_PS = [2000, -1000, 500, 200, -90, 50, 20, -10, 5, 3, 2, 1, 1, 0, 0]


def edges_with_errors(errors_ps, first=58e-9):
    reference = first + PERIOD * np.arange(len(errors_ps))
    return reference, reference + np.asarray(errors_ps, dtype=float) * 1e-12


def test_settling_counts_from_the_first_reference_edge():
    reference, feedback = edges_with_errors(DECAY_PS)
    settled, usable, errors = loop.settling(reference, feedback)
    assert settled == pytest.approx(4 * PERIOD, abs=1e-15)
    assert errors[1] == pytest.approx(-1000e-12, abs=1e-15)
    assert usable.size == len(DECAY_PS)
    settled, _, _ = loop.settling(reference, feedback, bound=40e-12, cycles=8)
    assert settled == pytest.approx(6 * PERIOD, abs=1e-15)


def test_settling_fails_when_the_record_ends_too_soon():
    reference, feedback = edges_with_errors(DECAY_PS[:12])
    with pytest.raises(MeasurementError):
        loop.settling(reference, feedback)
    reference, feedback = edges_with_errors([2000, 1000, 500, 300, 200])
    with pytest.raises(MeasurementError):
        loop.settling(reference, feedback, cycles=1)
    with pytest.raises(MeasurementError):
        loop.settling(reference, [])


def test_record_is_the_model_with_margin_and_ten_cycles():
    stop = loop.record_stop(58e-9, 0.7e-6)
    assert stop == pytest.approx(58e-9 + 1.05e-6 + 11 * PERIOD, abs=1e-15)
    assert loop.record_stop(58e-9, 0.7e-6, margin=2) == pytest.approx(58e-9 + 1.4e-6 + 11 * PERIOD, abs=1e-15)
    with pytest.raises(MeasurementError):
        loop.record_stop(58e-9, -1e-9)


def test_difference_is_taken_on_the_transistor_time():
    assert loop.settling_difference_pct(0.70e-6, 0.74e-6) == pytest.approx(5.4054, abs=1e-3)
    assert loop.settling_difference_pct(0.74e-6, 0.70e-6) == pytest.approx(5.7143, abs=1e-3)
    assert loop.settling_difference_pct(1.5e-6, 0.75e-6) == pytest.approx(100.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        loop.settling_difference_pct(0.7e-6, 0.0)


def test_model_state_reads_first_error_start_and_lock():
    reference, feedback = edges_with_errors(DECAY_PS)
    time = np.linspace(0, 400e-9, 4001)
    vctrl = 0.9 - 0.02 * (time > 100e-9)
    result = {"ref": reference, "fb": feedback, "time": time, "vctrl": vctrl}
    first, start, lock = loop.model_state(result, time[time > 300e-9])
    assert first == pytest.approx(2000e-12, abs=1e-15)
    assert start == pytest.approx(0.9)
    assert lock == pytest.approx(0.88)
    with pytest.raises(MeasurementError):
        loop.model_state(result, np.array([350e-9, 450e-9]))
    with pytest.raises(MeasurementError):
        loop.model_state(result, np.array([]))
