import math

import numpy as np
import pytest

from chril import pump
from chril.common import BANDS, BenchError
from chril.measure import MeasurementError

TARGET = 1050e6


def log_linear_ring(gain_per_volt, f_at_zero):
    def frequency(context, band, vctrl, label):
        return f_at_zero * (1.3 ** band) * math.exp(gain_per_volt * vctrl)
    return frequency


def use_ring(monkeypatch, frequency):
    def counts(context, ladder):
        return {band: tuple(frequency(context, band, v, "") for v in ladder) for band in BANDS}
    monkeypatch.setattr(pump, "ladder_counts", counts)
    monkeypatch.setattr(pump, "ring_frequency", frequency)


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
    assert nominal == pytest.approx(0.418e-6, rel=0.02)
    assert pump.settle_time(20e-6, 620e6) > 1.5 * nominal


def test_ring_gain_on_a_log_linear_ring(monkeypatch):
    use_ring(monkeypatch, log_linear_ring(0.59, 250e6))
    gain = pump.ring_gain(context=None)
    band = gain["band"]
    vlock = math.log(TARGET / (250e6 * 1.3 ** band)) / 0.59
    assert gain["vlock"] == pytest.approx(vlock, abs=1e-6)
    assert gain["kvco"] == pytest.approx(0.59 * TARGET, rel=1e-6)
    assert gain["ring_runs"] == 10


def test_ring_gain_takes_the_local_slope(monkeypatch):
    def curved(context, band, vctrl, label):
        return 300e6 * (1.3 ** band) * math.exp(0.4 * vctrl + 0.3 * vctrl**2)
    use_ring(monkeypatch, curved)
    gain = pump.ring_gain(context=None)
    local = TARGET * (0.4 + 0.6 * gain["vlock"])
    assert gain["kvco"] == pytest.approx(local, rel=0.01)


def test_ladder_covers_every_band_at_both_points():
    runs = pump.ladder_runs((0.6, 1.1))
    assert [label for _, _, label in runs] == [f"b{b}_{n}" for b in range(4) for n in ("low", "high")]
    assert runs[5] == (2, 1.1, "b2_high")


RING_DECK = """ring
.tran 10p 30n
.control
run
wrdata ring.txt v(ring_out)
.endc
.end
"""


def test_later_runs_alter_band_and_vctrl():
    text = pump.append_runs(RING_DECK, [(2, 1.1, "b2_high"), (0, 0.6, "b0_low")], 1.71)
    body = text[text.index("wrdata ring.txt"):text.index(".endc")].splitlines()
    assert body[1:7] == ["alter vband2 dc = 0", "alter vband1 dc = 1.71", "alter vband0 dc = 1.71",
                         "alter vctrl dc = 1.1000", "destroy all", "run"]
    assert body[7] == "wrdata ring_b2_high.txt v(ring_out)"
    assert body[8:11] == ["alter vband2 dc = 0", "alter vband1 dc = 0", "alter vband0 dc = 0"]
    assert body[-1] == "wrdata ring_b0_low.txt v(ring_out)"
    assert text.endswith(".endc\n.end\n")


def test_ring_deck_without_its_control_block_fails():
    with pytest.raises(BenchError):
        pump.append_runs(RING_DECK.replace("wrdata ring.txt", "wrdata other.txt"), [], 1.8)
    with pytest.raises(BenchError):
        pump.append_runs(RING_DECK + ".control\n.endc\n", [], 1.8)


def ring_record(path, frequency, stop=30e-9, enable=1.1e-9, start_up=None):
    time = np.arange(0, stop, 10e-12)
    early = frequency if start_up is None else start_up
    cycles = np.where(time < 8e-9, early * (time - enable), early * (8e-9 - enable) + frequency * (time - 8e-9))
    wave = np.where(time > enable, 0.9 + 0.9 * np.sin(2 * np.pi * cycles), 0.0)
    rows = [" time v(ring_out)"] + [f" {t:.15e} {v:.15e}" for t, v in zip(time, wave)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ring_frequency_from_the_record(tmp_path):
    path = ring_record(tmp_path / "ring_b1_low.txt", 1.05e9)
    assert pump.ring_file_frequency(path, 0.9) == pytest.approx(1.05e9, rel=1e-4)
    path = ring_record(tmp_path / "ring_b1_high.txt", 0.525e9)
    assert pump.ring_file_frequency(path, 0.9) == pytest.approx(0.525e9, rel=1e-4)


def test_start_up_is_left_out(tmp_path):
    path = ring_record(tmp_path / "ring_b2_low.txt", 1.05e9, start_up=2.1e9)
    assert pump.ring_file_frequency(path, 0.9) == pytest.approx(1.05e9, rel=1e-3)


def test_ring_that_starts_late_fails(tmp_path):
    path = ring_record(tmp_path / "ring_b0_low.txt", 1.05e9, stop=10e-9, enable=6e-9)
    with pytest.raises(BenchError):
        pump.ring_file_frequency(path, 0.9)


def test_periods_in_threes_give_the_mean_frequency():
    # the divider's pull makes every third period 6 ps longer
    periods = np.tile([950e-12, 950e-12, 956e-12], 6)
    edges = 8.5e-9 + np.concatenate(([0], np.cumsum(periods)))
    whole = pump.whole_divider_cycles(edges)
    assert whole.size == 19
    assert 18 / (whole[-1] - whole[0]) == pytest.approx(3 / 2856e-12, rel=1e-9)
    cut = pump.whole_divider_cycles(edges[:-1])
    assert cut.size == 16
    assert 15 / (cut[-1] - cut[0]) == pytest.approx(3 / 2856e-12, rel=1e-9)


def test_edges_before_the_start_up_are_left_out():
    edges = np.array([5e-9, 6e-9, 7e-9, 9e-9, 10e-9, 11e-9, 12e-9, 13e-9])
    assert list(pump.whole_divider_cycles(edges)) == [9e-9, 10e-9, 11e-9, 12e-9]
    with pytest.raises(BenchError):
        pump.whole_divider_cycles(edges[:6])


def test_ring_run_is_short_and_renamed(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    seen = {}

    def deck(context, template, name, parameters):
        seen.update(parameters)
        return tmp_path / name

    def simulate(path):
        ring_record(tmp_path / "ring.txt", 1.05e9, stop=24e-9)
        return {}, 1.0
    monkeypatch.setattr(pump, "write_deck", deck)
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    assert pump.ring_frequency(Context, 2, 0.88, "b2_estimate") == pytest.approx(1.05e9, rel=1e-4)
    assert seen["stop"] == "2.400e-08" and seen["vctrl_set"] == "0.8800"
    assert (tmp_path / "ring_b2_estimate.txt").is_file() and not (tmp_path / "ring.txt").exists()


def test_ring_run_without_a_record_fails(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    monkeypatch.setattr(pump, "write_deck", lambda context, template, name, parameters: tmp_path / name)
    monkeypatch.setattr(pump, "run_ngspice", lambda path: ({}, 1.0))
    with pytest.raises(BenchError):
        pump.ring_frequency(Context, 2, 0.88, "b2_estimate")


def test_missing_or_garbled_ring_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pump.ring_file_frequency(tmp_path / "ring_b3_high.txt", 0.9)
    path = ring_record(tmp_path / "ring_b3_low.txt", 1.05e9)
    rows = path.read_text().splitlines()
    rows[1500] = rows[1500].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        pump.ring_file_frequency(path, 0.9)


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


def test_window_load_is_read_from_the_figures():
    assert pump.window_load({"window_load_f": 9.85e-14}) == pytest.approx(98.5e-15)


def test_missing_or_absurd_window_load_fails():
    for figures in ({}, {"window_load_f": -9.85e-14}, {"window_load_f": 9.85e-11}, {"window_load_f": 0.0}):
        with pytest.raises(BenchError):
            pump.window_load(figures)


def test_currents_deck_gets_the_points_and_reports_the_window(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
    seen = {}

    def deck(context, template, name, parameters):
        seen.update(parameters)
        return tmp_path / name

    def simulate(path):
        (tmp_path / "pump_currents.log").write_text(LOG.format(rows=log_rows([0.4, 0.9])))
        return {"window_load_f": 1.2e-13}, 1.0
    monkeypatch.setattr(pump, "write_deck", deck)
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    table, leakage, window = pump._currents(Context, [0.4, 0.9])
    assert seen["count"] == 2 and seen["point1"] == "0.90000" and seen["point2"] == "0.00000"
    assert window == pytest.approx(120e-15)
    assert table[7, 1, 1] == pytest.approx(8 * 7.9e-6)
