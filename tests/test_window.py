from pathlib import Path

import numpy as np
import pytest

from chril import window
from chril.common import BenchError, Context
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
HALF = 0.9


def record(name):
    return window.read_record(CASES / name)


@pytest.mark.parametrize("name", ["window_up_down.txt", "window_down_up.txt"])
def test_trips_in_either_ramp_order(name):
    result = window.trips(*record(name), HALF)
    assert result["trip_low_v"] == pytest.approx(0.46, abs=1e-4)
    assert result["release_low_v"] == pytest.approx(0.475, abs=1e-4)
    assert result["trip_high_v"] == pytest.approx(1.29, abs=1e-4)
    assert result["release_high_v"] == pytest.approx(1.275, abs=1e-4)
    assert result["hysteresis_low_mv"] == pytest.approx(15, abs=0.1)
    assert result["hysteresis_high_mv"] == pytest.approx(15, abs=0.1)


def test_comparators_swapped_fail():
    with pytest.raises(MeasurementError, match="wrong ramp"):
        window.trips(*record("window_swapped.txt"), HALF)


def test_inverted_output_fails():
    with pytest.raises(MeasurementError, match="vc_high"):
        window.trips(*record("window_inverted.txt"), HALF)


def test_chatter_fails():
    with pytest.raises(MeasurementError, match="2 rises"):
        window.trips(*record("window_chatter.txt"), HALF)


def test_output_that_never_switches_fails():
    time, vctrl, low, high = record("window_up_down.txt")
    with pytest.raises(MeasurementError, match="0 rises"):
        window.trips(time, vctrl, low, np.zeros_like(high), HALF)


def test_threshold_off_the_swing_fails():
    with pytest.raises(MeasurementError):
        window.trips(*record("window_up_down.txt"), 2.0)


@pytest.mark.parametrize("name", ["window_truncated.txt", "window_garbled.txt",
                                  "window_no_high.txt", "window_missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(MeasurementError):
        record(name)


@pytest.fixture
def context(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(key, str(value))
    return Context("window")


def test_bench_without_its_record_fails(context, monkeypatch):
    figures = {"vref_v": 1.2, "top_v": 1.35, "tap_high_v": 1.28, "tap_low_v": 0.47, "current_ua": 30}
    monkeypatch.setattr(window, "run_ngspice", lambda deck: (figures, 1.0))
    with pytest.raises(MeasurementError, match="no such waveform file"):
        window.run(context)


def test_bench_without_a_figure_fails(context, monkeypatch):
    (context.folder / window.RECORD).write_text((CASES / "window_up_down.txt").read_text())
    monkeypatch.setattr(window, "run_ngspice", lambda deck: ({"vref_v": 1.2}, 1.0))
    with pytest.raises(BenchError, match="top_v"):
        window.run(context)
