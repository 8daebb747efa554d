from pathlib import Path

import numpy as np
import pytest

from chril import calibration, measure, relock
from chril.common import BenchError, Context
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


def edges_with_errors(errors_ps, first=100e-9):
    reference = first + PERIOD * np.arange(len(errors_ps))
    return reference, reference + np.asarray(errors_ps) * 1e-12


def test_droop_from_a_parked_record():
    wave = measure.read_wrdata(CASES / "relock_droop.txt", ["v(vctrl)", "v(xdut.xfilter.c1_plate)"])
    before, kick, total = relock.standby_shift(wave["time"], wave["v(xdut.xfilter.c1_plate)"], 1e-6, 100e-6)
    assert before == pytest.approx(0.95, abs=1e-9)
    assert kick * 1e3 == pytest.approx(0.6 - 0.02, abs=1e-6)
    assert total * 1e3 == pytest.approx(0.6 - 4.0, abs=1e-6)
    before, kick, total = relock.standby_shift(wave["time"], wave["v(vctrl)"], 1e-6, 100e-6)
    assert kick * 1e3 == pytest.approx(-2.0 - 0.25, abs=1e-6)
    assert total * 1e3 == pytest.approx(-2.0 - 50.0, abs=1e-6)


def test_droop_window_outside_the_record_fails():
    wave = measure.read_wrdata(CASES / "relock_droop.txt")
    with pytest.raises(MeasurementError):
        relock.standby_shift(wave["time"], wave["v(vctrl)"], 1e-6, 200e-6)


def test_truncated_droop_record_fails():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "relock_droop_truncated.txt")


def test_reconnection_weighs_c1_ten_times_c2():
    # 55 mV on c2 alone is worth 5 mV on c1 after reconnection
    assert relock.reconnected_shift(0.0, -55e-3) == pytest.approx(-5e-3, rel=1e-9)
    assert relock.reconnected_shift(-5.5e-3, 0.0) == pytest.approx(-5e-3, rel=1e-9)
    assert relock.reconnected_shift(1e-3, -10e-3) == pytest.approx(0.0, abs=1e-12)


def test_worst_keeps_sign_in_either_order():
    assert relock.worst([-3e-3, 2e-3]) == -3e-3
    assert relock.worst([2e-3, -3e-3]) == -3e-3
    assert relock.worst([1e-3, 4e-3]) == 4e-3
    assert relock.worst([4e-3, 1e-3]) == 4e-3
    with pytest.raises(MeasurementError):
        relock.worst([])


def test_cycle_ppm_from_the_phase():
    target = 1.05e9
    reference = 100e-9 + PERIOD * np.arange(40)
    # 150 ppm fast until the edge at index 20, then on target
    time = np.linspace(0, 1e-6, 2001)
    knee = reference[20]
    phase = target * time + 150e-6 * target * np.minimum(time, knee)
    ppm = relock.cycle_ppm(reference, time, phase, target)
    assert np.isinf(ppm[0])
    assert ppm[20] == pytest.approx(150, rel=1e-6)
    assert ppm[21] == pytest.approx(0, abs=1e-6)
    slow = relock.cycle_ppm(reference, time, target * time - 150e-6 * target * np.minimum(time, knee), target)
    assert slow[20] == pytest.approx(-150, rel=1e-6)
    with pytest.raises(MeasurementError):
        relock.cycle_ppm(reference, time[:500], phase[:500], target)


def test_relock_waits_for_phase():
    errors = [1500] * 10 + [500] * 30
    reference, feedback = edges_with_errors(errors)
    ppm = np.zeros(reference.size)
    time, _, _, _ = relock.relock_time(reference, feedback, ppm, start=reference[0] - 30e-9)
    assert time == pytest.approx(reference[10] - reference[0] + 30e-9, abs=1e-15)
    lagging = [-e for e in errors]
    time, _, _, _ = relock.relock_time(*edges_with_errors(lagging), ppm, start=reference[0] - 30e-9)
    assert time == pytest.approx(reference[10] - reference[0] + 30e-9, abs=1e-15)


def test_relock_waits_for_frequency():
    reference, feedback = edges_with_errors([0] * 60)
    for sign in (1, -1):
        ppm = np.where(np.arange(60) < 31, sign * 101.0, sign * 99.0)
        time, _, _, _ = relock.relock_time(reference, feedback, ppm, start=reference[0])
        assert time == pytest.approx(reference[31] - reference[0], abs=1e-15)
    ppm[:] = 0
    ppm[0] = np.inf
    ppm[5] = np.nan
    time, _, _, _ = relock.relock_time(reference, feedback, ppm, start=reference[0])
    assert time == pytest.approx(reference[6] - reference[0], abs=1e-15)


def test_relock_needs_settled_cycles_at_the_end():
    reference, feedback = edges_with_errors([1500] * 35 + [0] * 5)
    with pytest.raises(MeasurementError):
        relock.relock_time(reference, feedback, np.zeros(40), start=0.0)
    reference, feedback = edges_with_errors([0] * 8)
    with pytest.raises(MeasurementError):
        relock.relock_time(reference, feedback, np.zeros(8), start=0.0)
    with pytest.raises(MeasurementError):
        relock.relock_time(reference, feedback, np.zeros(7), start=0.0)


def test_temperature_must_be_the_park_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 125\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    context = Context("relock")
    with pytest.raises(BenchError):
        relock.park_temperature(context)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert relock.park_temperature(context) == 125.0


def test_buffer_delay_is_read_from_the_controller(tmp_path):
    source = tmp_path / "control.sv"
    source.write_text("module m #(\n    parameter int SETTLE_CYCLES = 100,\n    parameter int BUFFER_DELAY = 75,\n) ();\n")
    assert relock.buffer_delay(source) == 75
    source.write_text("module m #(parameter int BUFFER_DELAY = 75, parameter int BUFFER_DELAY = 80) ();\n")
    with pytest.raises(BenchError):
        relock.buffer_delay(source)
    source.write_text("module m ();\n")
    with pytest.raises(BenchError):
        relock.buffer_delay(source)
    with pytest.raises(BenchError):
        relock.buffer_delay(tmp_path / "missing.sv")


def exit_changes(buffer_at=1.62e-6):
    return {
        "ring_enable": [(0.0, 1), (0.5e-6, 0), (1.01e-6, 1)],
        "c1_connect": [(0.0, 1), (0.5e-6, 0), (1.01e-6, 1)],
        "pump_enable": [(0.0, 1), (0.5e-6, 0), (1.07e-6, 1)],
        "buffer_enable": [(0.0, 1), (0.5e-6, 0)] + ([(buffer_at, 1)] if buffer_at else []),
    }


def test_exit_sequence_from_the_controller_signals():
    exit, pump, buffer = relock.exit_sequence(exit_changes(), standby=0.4e-6)
    assert exit == pytest.approx(1.01e-6, abs=1e-15)
    assert pump == pytest.approx(60e-9, abs=1e-15)
    assert buffer == pytest.approx(0.61e-6, abs=1e-15)


def test_exit_without_buffer_enable_fails():
    with pytest.raises(MeasurementError):
        relock.exit_sequence(exit_changes(buffer_at=None), standby=0.4e-6)
    changes = exit_changes()
    changes["c1_connect"][-1] = (1.2e-6, 1)
    with pytest.raises(MeasurementError):
        relock.exit_sequence(changes, standby=0.4e-6)


def test_restart_time_of_a_parked_ring():
    time = np.linspace(0, 200e-9, 201)
    phase = 7.0 + 1.05e9 * np.maximum(time - 60e-9, 0)
    assert relock.restart_time(time, phase) == pytest.approx(60e-9 + 0.01 / 1.05e9, abs=1e-15)
    with pytest.raises(MeasurementError):
        relock.restart_time(time, np.full(time.size, 7.0))
