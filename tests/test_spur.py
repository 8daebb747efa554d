import math
from pathlib import Path

import numpy as np
import pytest

from chril import spur
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
FREF = 50e6


def test_sine_amplitude_from_file():
    dbc, amplitude = spur.spur_from_file(CASES / "spur_ripple.txt", "v(vctrl)", FREF, 30, 620e6)
    assert amplitude == pytest.approx(200e-6, rel=0.01)
    assert dbc == pytest.approx(20 * math.log10(620e6 * 200e-6 / 1e8), abs=0.1)


def test_half_the_cycles_give_the_same_amplitude():
    _, amplitude = spur.spur_from_file(CASES / "spur_ripple.txt", "v(vctrl)", FREF, 15, 620e6)
    assert amplitude == pytest.approx(200e-6, rel=0.01)


def test_known_spur_figure():
    # 620 MHz/V with 1 mV at 50 MHz is a deviation index of 0.0124
    assert spur.spur_dbc(620e6, 1e-3, FREF) == pytest.approx(-44.15, abs=0.01)
    assert spur.spur_dbc(620e6, 2e-3, FREF) == pytest.approx(-38.13, abs=0.01)


def test_cosine_and_drift_on_uneven_samples():
    rng = np.random.default_rng(7)
    times = np.sort(rng.uniform(0, 12 / FREF, 6000))
    times = np.concatenate(([0.0], times, [12 / FREF]))
    values = 0.7 - 2e-3 * times * FREF + 1e-3 * np.cos(2 * np.pi * FREF * times)
    assert spur.fourier_amplitude(times, values, FREF, 10) == pytest.approx(1e-3, rel=0.005)


def test_other_frequency_is_not_read_as_the_reference():
    times = np.linspace(0, 20 / FREF, 8001)
    values = 1e-3 * np.sin(2 * np.pi * 2 * FREF * times)
    assert spur.fourier_amplitude(times, values, FREF, 20) < 1e-6


def test_more_cycles_than_the_record_fail():
    with pytest.raises(MeasurementError):
        spur.spur_from_file(CASES / "spur_ripple.txt", "v(vctrl)", FREF, 31, 620e6)


@pytest.mark.parametrize("cycles", [10.5, 1, 0, -3])
def test_bad_cycle_count_fails(cycles):
    times = np.linspace(0, 20 / FREF, 801)
    with pytest.raises(MeasurementError):
        spur.fourier_amplitude(times, np.sin(2 * np.pi * FREF * times), FREF, cycles)


def test_missing_file_fails():
    with pytest.raises(MeasurementError):
        spur.spur_from_file(CASES / "spur_missing.txt", "v(vctrl)", FREF, 10, 620e6)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        spur.spur_from_file(CASES / "spur_garbled.txt", "v(vctrl)", FREF, 10, 620e6)


def test_wrong_vector_fails():
    with pytest.raises(MeasurementError):
        spur.spur_from_file(CASES / "spur_ripple.txt", "v(ctrl)", FREF, 10, 620e6)


def test_zero_ripple_has_no_spur_figure():
    with pytest.raises(MeasurementError):
        spur.spur_dbc(620e6, 0.0, FREF)
