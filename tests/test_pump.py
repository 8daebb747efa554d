import math

import numpy as np
import pytest

from chril import pump
from chril.common import BenchError

TARGET = 1050e6


def log_linear_ring(gain_per_volt, f_at_zero):
    def frequency(context, band, vctrl, label):
        return f_at_zero * (1.3 ** band) * math.exp(gain_per_volt * vctrl)
    return frequency


def test_trim_picks_code_four_at_the_planned_gain():
    f_low = 500e6
    assert pump.trim_code(f_low, f_low * math.exp(0.59 * 0.5)) == 4


def test_trim_follows_the_gain_and_the_order():
    f_low = 500e6
    steep = pump.trim_code(f_low, f_low * math.exp(1.18 * 0.5))
    shallow = pump.trim_code(f_low, f_low * math.exp(0.295 * 0.5))
    assert steep == 2
    assert shallow == 7
    with pytest.raises(BenchError):
        pump.trim_code(f_low * math.exp(0.59 * 0.5), f_low)


def test_code_bits():
    assert pump.code_bits(4) == (1, 0, 0)
    assert pump.code_bits(6) == (1, 1, 0)
    assert pump.code_bits(3) == (0, 1, 1)


def test_settling_follows_the_loop_gain():
    nominal = pump.settle_time(40e-6, 620e6)
    assert nominal == pytest.approx(0.696e-6, rel=0.02)
    assert pump.settle_time(20e-6, 620e6) > 1.5 * nominal


def test_ring_gain_on_a_log_linear_ring(monkeypatch):
    monkeypatch.setattr(pump.loop, "ring_frequency", log_linear_ring(0.59, 250e6))
    gain = pump.ring_gain(context=None)
    band = gain["band"]
    vlock = math.log(TARGET / (250e6 * 1.3 ** band)) / 0.59
    assert gain["vlock"] == pytest.approx(vlock, abs=1e-6)
    assert gain["kvco"] == pytest.approx(0.59 * TARGET, rel=1e-6)
    assert gain["ring_runs"] == 10


def test_ring_gain_takes_the_local_slope(monkeypatch):
    def curved(context, band, vctrl, label):
        return 300e6 * (1.3 ** band) * math.exp(0.4 * vctrl + 0.3 * vctrl**2)
    monkeypatch.setattr(pump.loop, "ring_frequency", curved)
    gain = pump.ring_gain(context=None)
    local = TARGET * (0.4 + 0.6 * gain["vlock"])
    assert gain["kvco"] == pytest.approx(local, rel=0.01)


LOG = """ Reference value :  0.00000e+00
{rows}disabled source -1.5E-12
disabled sink 2.5E-12
"""


def log_rows(points, skip=None):
    rows = []
    for code in range(8):
        for point in points:
            if (code, point) == skip:
                continue
            rows.append(f"source {code} {point} {(1 + code) * 8.1e-6:.5E}")
            rows.append(f"sink {code} {point} {(1 + code) * 7.9e-6:.5E}")
    return "".join(row + "\n" for row in rows)


def test_currents_are_read_by_code_and_point(tmp_path):
    path = tmp_path / "pump_currents.log"
    path.write_text(LOG.format(rows=log_rows([0.4, 1.35])))
    table, leakage = pump.read_currents(path, [0.4, 1.35])
    assert table.shape == (8, 2, 2)
    assert table[4, 1, 0] == pytest.approx(40.5e-6)
    assert table[4, 1, 1] == pytest.approx(39.5e-6)
    assert table[0, 0, 0] == pytest.approx(8.1e-6)
    assert leakage == {"source": -1.5e-12, "sink": 2.5e-12}


def test_missing_current_fails(tmp_path):
    path = tmp_path / "pump_currents.log"
    path.write_text(LOG.format(rows=log_rows([0.4, 1.35], skip=(5, 1.35))))
    with pytest.raises(BenchError):
        pump.read_currents(path, [0.4, 1.35])


def test_garbled_current_fails(tmp_path):
    path = tmp_path / "pump_currents.log"
    path.write_text(LOG.format(rows=log_rows([0.4]) + "sink 3 0.4 7.9E-0x6\n"))
    with pytest.raises(BenchError):
        pump.read_currents(path, [0.4])


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        pump.read_currents(tmp_path / "pump_currents.log", [0.4])


def test_too_many_points_fail():
    with pytest.raises(BenchError):
        pump.pump_currents(context=None, vctrl_points=np.linspace(0.4, 1.35, 9))


def current_table(points, skew):
    table = np.empty((8, len(points), 2))
    for code in range(8):
        table[code, :, 0] = table[code, :, 1] = (1 + code) * 8e-6
    for (code, column), percent in skew.items():
        table[code, column, 0] *= 1 + percent / 100
    return table


def test_worst_mismatch_takes_either_sign():
    points = [0.3, 0.4, 0.875, 1.35]
    source_high = current_table(points, {(3, 1): 2.0, (5, 3): -3.0, (7, 0): 10.0})
    sink_high = current_table(points, {(3, 1): -3.0, (5, 3): 2.0, (7, 0): -10.0})
    assert pump.worst_mismatch(source_high, points) == pytest.approx(3.0 / 0.985, rel=1e-3)
    assert pump.worst_mismatch(sink_high, points) == pytest.approx(3.0 / 0.985, rel=1e-3)


def test_mismatch_with_no_point_in_range_fails():
    points = [0.2, 1.5]
    with pytest.raises(BenchError):
        pump.worst_mismatch(current_table(points, {}), points)
