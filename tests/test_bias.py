import math
from pathlib import Path

import numpy as np
import pytest

from chril import bias
from chril.common import BenchError, Context
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 130e-6, 1301)


def table(window_dip, ring_dip):
    """10 uA outputs after a 2 us ramp, each with one dip of known depth at 50 us and a deep one at 3 us."""
    record = {"time": TIME}
    for name, dip in (("fast_window", window_dip), ("fast_ring", ring_dip)):
        values = np.full(TIME.size, 10.0)
        values[TIME < 2e-6] = 0.0
        values[30] = 1.0
        values[500] = dip
        record[name] = values
    return record


@pytest.mark.parametrize("window_dip, ring_dip, least, output", [
    (6.0, 8.0, 6.0, "window"),
    (8.0, 6.0, 6.0, "ring"),
])
def test_least_current_in_either_order(window_dip, ring_dip, least, output):
    value, name = bias.least_current(table(window_dip, ring_dip), "fast", ("window", "ring"), 7e-6, 130e-6)
    assert value == pytest.approx(least)
    assert name == output


def test_dip_before_the_window_is_ignored():
    value, _ = bias.least_current(table(9.0, 9.5), "fast", ("window", "ring"), 7e-6, 130e-6)
    assert value == pytest.approx(9.0)


def test_missing_output_fails():
    with pytest.raises(MeasurementError, match="fast_pump"):
        bias.least_current(table(9.0, 9.0), "fast", ("window", "pump"), 7e-6, 130e-6)


def test_empty_window_fails():
    with pytest.raises(MeasurementError):
        bias.least_current(table(9.0, 9.0), "fast", ("window",), 140e-6, 150e-6)


def test_settle_time_of_an_exponential():
    tau = 0.2e-6
    time = np.linspace(0, 10e-6, 100001)
    values = 1.2 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / tau))
    settle = bias.settle_time(time, values, 2e-6, 0.01)
    assert settle == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_time_with_overshoot_counts_the_last_excursion():
    time = np.linspace(0, 10e-6, 1001)
    values = np.full(time.size, 1.2)
    values[(time > 2e-6) & (time < 3e-6)] = 1.7
    settle = bias.settle_time(time, values, 2e-6, 0.01)
    assert settle == pytest.approx(1e-6, abs=2e-8)


def test_settle_time_that_never_settles_fails():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(np.arange(time.size) % 2 == 0, 1.0, 1.2)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, values, 2e-6, 0.01)


def test_settle_start_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, np.ones(11), 20e-6, 0.01)


@pytest.fixture
def context(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(bias, "run_ngspice", lambda deck: ({}, 1.0))
    return Context("bias")


def test_bench_without_its_record_fails(context):
    with pytest.raises(MeasurementError, match="no such waveform file"):
        bias.run(context)


def test_record_that_ends_early_fails(context):
    (context.folder / "bias_ramps.txt").write_text((CASES / "bias_ramps_short.txt").read_text())
    with pytest.raises(BenchError, match="ends at"):
        bias.run(context)
