import math
import shutil
import subprocess

import numpy as np
import pytest

from chril import calibration, measure, pump
from chril.common import BANDS, BenchError
from chril.measure import MeasurementError

TARGET = 1050e6


def log_linear_ring(gain_per_volt, f_at_zero):
    def frequency(context, band, vctrl, label):
        return f_at_zero * (1.3 ** band) * math.exp(gain_per_volt * vctrl)
    return frequency


def use_ring(monkeypatch, frequency):
    def counts(context, ladder):
        return {band: tuple(frequency(context, band, v, "") for v in ladder) for band in BANDS}, {}
    monkeypatch.setattr(pump, "ladder_and_lock", counts)
    monkeypatch.setattr(pump, "ring_frequency", frequency)
    monkeypatch.setattr(pump, "lock_runs", lambda context, band, estimate: {})


def test_code_bits():
    assert pump.code_bits(4) == (1, 0, 0)
    assert pump.code_bits(6) == (1, 1, 0)
    assert pump.code_bits(3) == (0, 1, 1)


def test_settling_follows_the_loop_gain():
    nominal = pump.settle_time(40e-6, 620e6)
    assert nominal == pytest.approx(0.139e-6 * pump.SETTLE_DECAYS, rel=0.02)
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
.param band2=0
.param band1=1
.param band0=1
.param vctrl_set=1.0
.param stop=30n
.param step=10p
.tran {step} {stop} 0 {step}
.control
run
wrdata ring.txt v(ring_out)
.endc
.end
"""


def ring_deck_writer(tmp_path, seen):
    def deck(context, template, name, parameters):
        seen.update(parameters)
        path = tmp_path / name
        path.write_text(RING_DECK)
        return path
    return deck


def test_run_lines_alter_band_and_vctrl_and_stop_on_the_edge_count():
    lines = pump.run_lines(2, "1.1000", "b2_high", 1.71)
    assert lines[:4] == ["alter vband2 dc = 0", "alter vband1 dc = 1.71", "alter vband0 dc = 1.71",
                         "alter vctrl dc = 1.1000"]
    stripped = [line.strip() for line in lines]
    assert "stop when v(ring_out) > 0.855" in stripped and "stop when v(ring_out) < 0.855" in stripped
    # the first pause at the start-up, and the crossings after it
    assert lines.index("stop when time > $&start_up") < lines.index("tran $&step $&limit 0 $&step")
    assert lines[-1] == "wrdata ring_b2_high.txt v(ring_out)"
    assert pump.run_lines(0, "$&lock", "b0_lock", 1.8)[:4] == [
        "alter vband2 dc = 0", "alter vband1 dc = 0", "alter vband0 dc = 0", "alter vctrl dc = $&lock"]


def test_ring_deck_replaces_the_control_block(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    seen = {}
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, seen))
    deck = pump.ring_deck(Context, "ring_ladder.sp", 3, 0.6, ["echo body"])
    text = deck.read_text()
    assert "wrdata ring.txt" not in text and "\nrun\n" not in text
    assert text.index(".tran") < text.index(".control\nset wr_singlescale") < text.index("echo body")
    assert text.endswith("echo body\n.endc\n.end\n")
    assert f"let edges = {pump.RING_EDGES}" in text
    assert seen["vctrl_set"] == "0.6000" and (seen["band2"], seen["band1"], seen["band0"]) == (1, 1, 1)
    assert float(seen["step"]) == pytest.approx(1 / (50 * 1050e6), rel=1e-3)


def test_ring_deck_without_its_control_block_fails(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    for text in (RING_DECK.replace(".control\n", ""), RING_DECK + ".control\n.endc\n"):
        def deck(context, template, name, parameters, text=text):
            (tmp_path / name).write_text(text)
            return tmp_path / name
        monkeypatch.setattr(pump, "write_deck", deck)
        with pytest.raises(BenchError):
            pump.ring_deck(Context, "ring_ladder.sp", 0, 0.6, [])


def test_lock_deck_runs_the_estimate_then_towards_the_target():
    text = "\n".join(pump.lock_control("near", 1.8))
    assert text.index("ring_near_estimate.txt") < text.index("ring_near_second.txt") < text.index("ring_near_lock.txt")
    assert "if f_estimate > target\n  let second = estimate - kvco_step" in text
    assert f"rise={pump.RING_EDGES} td=$&start_up" in text
    assert "alter vband" not in text
    head = "\n".join(pump.lock_head())
    assert "let target = 1.050000e+09" in head and "let f_estimate = 0" in head and "let lock = 0" in head


def nutmeg(lines, tmp_path):
    """Echoed figures of control lines run by ngspice on an empty circuit."""
    deck = tmp_path / "rule.sp"
    deck.write_text("rule\nR1 a 0 1\nV1 a 0 1\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return echoed(deck)


def echoed(deck):
    """Figures that a deck echoes as 'name = value' when ngspice runs it in its own folder."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("counts", [
    {0: (400e6, 650e6), 1: (560e6, 900e6), 2: (750e6, 1180e6), 3: (980e6, 1500e6)},
    {0: (400e6, 650e6), 1: (700e6, 1100e6), 2: (850e6, 1300e6), 3: (980e6, 1500e6)},
    {0: (640e6, 1000e6), 1: (800e6, 1250e6), 2: (1200e6, 1700e6), 3: (1300e6, 1800e6)},
    {0: (300e6, 400e6), 1: (350e6, 450e6), 2: (1100e6, 1050e6), 3: (500e6, 600e6)},
])
def test_deck_band_rule_matches_the_controller_rule(tmp_path, counts):
    lines = pump.lock_head() + ["let best = -1", "let nearest = 0", "let guess = 0", "let f_low = 0", "let f_high = 0"]
    for band, (f_low, f_high) in counts.items():
        lines += [f"let f_b{band}_low = {f_low:.6e}", f"let f_b{band}_high = {f_high:.6e}"]
    lines += pump.band_rule_lines(calibration.LADDER) + ['echo "best = $&best"', 'echo "estimate = $&estimate"']
    figures = nutmeg(lines, tmp_path)
    try:
        band, _ = calibration.band_rule(counts, TARGET)
    except BenchError:
        assert figures["best"] == -1
        return
    assert figures["best"] == band
    estimate = round(measure.log_interpolate(calibration.LADDER, counts[band], TARGET), 4)
    assert figures["estimate"] == pytest.approx(estimate, abs=1e-9)


def test_lock_runs_set_the_band_and_estimate(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, {}))
    monkeypatch.setattr(pump, "run_ngspice", lambda path: ({}, 1.0))
    assert pump.lock_runs(Context, 3, 1.0412) == {}
    text = (tmp_path / "ring_b3_near_lock.sp").read_text()
    assert text.index("let estimate = 1.0412") < text.index("alter vband2 dc = 1.8") < text.index("tran $&step")
    assert "wrdata ring_b3_second.txt" in text


def ring_record(path, frequency, after=22e-9, enable=1.1e-9, start_up=None):
    """A ring record to after past the start-up, at start_up in Hz before it when given."""
    time = np.arange(0, pump.START_UP + after, 10e-12)
    early = frequency if start_up is None else start_up
    settled = pump.START_UP
    cycles = np.where(time < settled, early * (time - enable), early * (settled - enable) + frequency * (time - settled))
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
    path = ring_record(tmp_path / "ring_b0_low.txt", 1.05e9, after=2e-9, enable=pump.START_UP - 2e-9)
    with pytest.raises(BenchError):
        pump.ring_file_frequency(path, 0.9)


def test_frequency_is_taken_over_two_divider_cycles_after_the_start_up(tmp_path):
    # the ring speeds up by half 8 ns after the start-up, past the seventh edge after it at 1.05 GHz
    time = np.arange(0, pump.START_UP + 22e-9, 5e-12)
    faster = pump.START_UP + 8e-9
    cycles = np.where(time < faster, 1.05e9 * time, 1.05e9 * faster + 1.575e9 * (time - faster))
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)
    path = tmp_path / "ring_b2_second.txt"
    path.write_text("time v(ring_out)\n" + "".join(f"{a:.15e} {b:.15e}\n" for a, b in zip(time, wave)))
    assert pump.ring_file_frequency(path, 0.9) == pytest.approx(1.05e9, rel=1e-4)


def test_ring_record_short_of_two_divider_cycles_fails(tmp_path):
    # six edges after the start-up pass the whole-cycle cut but not the count
    path = ring_record(tmp_path / "ring_b0_low.txt", 0.5e9, after=11.5e-9)
    with pytest.raises(BenchError):
        pump.ring_file_frequency(path, 0.9)
    path = ring_record(tmp_path / "ring_b0_high.txt", 0.5e9, after=14.5e-9)
    assert pump.ring_file_frequency(path, 0.9) == pytest.approx(0.5e9, rel=1e-4)


def test_periods_in_threes_give_the_mean_frequency():
    # the divider's pull makes every third period 6 ps longer
    periods = np.tile([950e-12, 950e-12, 956e-12], 6)
    edges = pump.START_UP + 0.5e-9 + np.concatenate(([0], np.cumsum(periods)))
    whole = pump.whole_divider_cycles(edges)
    assert whole.size == 19
    assert 18 / (whole[-1] - whole[0]) == pytest.approx(3 / 2856e-12, rel=1e-9)
    cut = pump.whole_divider_cycles(edges[:-1])
    assert cut.size == 16
    assert 15 / (cut[-1] - cut[0]) == pytest.approx(3 / 2856e-12, rel=1e-9)


def test_edges_before_the_start_up_are_left_out():
    edges = pump.START_UP + np.array([-3e-9, -2e-9, -1e-9, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    assert list(pump.whole_divider_cycles(edges)) == list(pump.START_UP + np.array([1e-9, 2e-9, 3e-9, 4e-9]))
    with pytest.raises(BenchError):
        pump.whole_divider_cycles(edges[:6])


def test_ring_run_stops_on_its_edges_and_keeps_its_record(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    seen = {}

    def simulate(path):
        assert "wrdata ring_b2_estimate.txt" in path.read_text()
        ring_record(tmp_path / "ring_b2_estimate.txt", 1.05e9, after=7e-9)
        return {}, 1.0
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, seen))
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    assert pump.ring_frequency(Context, 2, 0.88, "b2_estimate") == pytest.approx(1.05e9, rel=1e-4)
    assert seen["stop"] == f"{pump.START_UP + 32e-9:.3e}" and seen["vctrl_set"] == "0.8800"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_edge_loop_stops_at_the_last_edge_after_the_start_up(tmp_path):
    # rises at 2.125 ns + k ns, the first after the start-up 0.125 ns past it
    step = 10e-12
    head = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"let step = {step:.4e}",
            f"let limit = {pump.RING_LIMIT:.3e}", f"let start_up = {pump.START_UP:.3e}", f"let edges = {pump.RING_EDGES}"]
    lines = head + pump.run_lines(None, "0.8", "b1_low", 1.8) + pump.frequency_lines("f_b1_low", 1.8)
    lines += ["let now = time[length(time) - 1]", 'echo "f_b1_low = $&f_b1_low"', 'echo "end = $&now"']
    deck = tmp_path / "edges.sp"
    deck.write_text("edges\nVctrl vctrl 0 0.8\nVring ring_out 0 pulse(0 1.8 2.1n 50p 50p 450p 1n)\n"
                    "Rring ring_out 0 1k\n.option method=trap\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    figures = echoed(deck)
    last = pump.START_UP + 0.125e-9 + (pump.RING_EDGES - 1) * 1e-9
    assert last <= figures["end"] <= last + step
    assert figures["f_b1_low"] == pytest.approx(1e9, rel=1e-4)
    assert pump.ring_file_frequency(tmp_path / "ring_b1_low.txt", 0.9) == pytest.approx(1e9, rel=1e-4)


def test_ring_run_without_a_record_fails(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    (tmp_path / "ring_b2_estimate.txt").write_text("left from an earlier run\n")
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, {}))
    monkeypatch.setattr(pump, "run_ngspice", lambda path: ({}, 1.0))
    with pytest.raises(MeasurementError):
        pump.ring_frequency(Context, 2, 0.88, "b2_estimate")


def lock_deck_answers(tmp_path, monkeypatch, figures):
    class Context:
        folder = tmp_path
        vdd = 1.8

    def simulate(path):
        for label, frequency in (("b1_estimate", 1.08e9), ("b1_second", 1.04e9)):
            ring_record(tmp_path / f"ring_{label}.txt", frequency, after=7e-9)
        return figures, 1.0
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, {}))
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    return pump.lock_runs(Context, 1, 0.8)


def test_lock_deck_points_come_with_their_voltages(tmp_path, monkeypatch):
    runs = lock_deck_answers(tmp_path, monkeypatch, {"volts_estimate": 0.8, "volts_second": 0.76})
    assert set(runs) == {"b1_estimate", "b1_second"}
    assert runs["b1_second"][0] == 0.76
    assert runs["b1_second"][1] == pytest.approx(1.04e9, rel=1e-4)


def test_lock_deck_point_without_its_record_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        lock_deck_answers(tmp_path, monkeypatch, {"volts_estimate": 0.8, "volts_second": 0.76, "volts_lock": 0.75})


def test_deck_points_are_used_only_at_the_voltage_asked(monkeypatch):
    calls = []

    def separate(context, band, volts, label):
        calls.append((band, volts, label))
        return 1.0e9
    monkeypatch.setattr(pump, "ring_frequency", separate)
    done = {"b1_second": (0.76, 1.04e9)}
    assert pump.ring_point(None, 1, 0.76, "b1_second", done) == 1.04e9
    assert pump.ring_point(None, 1, 0.84, "b1_second", done) == 1.0e9
    assert pump.ring_point(None, 1, 0.8, "b1_estimate", done) == 1.0e9
    assert calls == [(1, 0.84, "b1_second"), (1, 0.8, "b1_estimate")]


def test_ring_gain_takes_the_lock_deck_points(monkeypatch):
    ring = log_linear_ring(0.59, 250e6)
    use_ring(monkeypatch, ring)

    def deck(context, band, estimate):
        second = round(estimate - pump.KVCO_STEP, 4)
        return {f"b{band}_estimate": (estimate, ring(None, band, estimate, "") * 1.01),
                f"b{band}_second": (second, ring(None, band, second, "") * 1.01)}
    monkeypatch.setattr(pump, "lock_runs", deck)
    monkeypatch.setattr(pump, "ring_frequency", None)
    gain = pump.ring_gain(context=None)
    # the deck's frequencies run 1% fast, so the lock lies lower by ln(1.01)/0.59 V
    band = gain["band"]
    vlock = (math.log(TARGET / (250e6 * 1.3 ** band)) - math.log(1.01)) / 0.59
    assert gain["vlock"] == pytest.approx(vlock, abs=1e-6)
    assert gain["ring_runs"] == 10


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


def fake_decks(tmp_path, monkeypatch):
    """A context in tmp_path, and the parameters that each written deck was given."""
    class Context:
        folder = tmp_path
    seen = {}

    def deck(context, template, name, parameters):
        seen.update(parameters)
        return tmp_path / name
    monkeypatch.setattr(pump, "write_deck", deck)
    return Context, seen


def test_currents_deck_gets_the_points_and_reports_the_window(tmp_path, monkeypatch):
    Context, seen = fake_decks(tmp_path, monkeypatch)

    def simulate(path):
        (tmp_path / "pump_currents.log").write_text(LOG.format(rows=log_rows([0.4, 0.9])))
        return {"window_load_f": 1.2e-13}, 1.0
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    table, leakage, window = pump._currents(Context, [0.4, 0.9])
    assert seen["count"] == 2 and seen["point1"] == "0.90000" and seen["point2"] == "0.00000"
    assert window == pytest.approx(120e-15)
    assert table[7, 1, 1] == pytest.approx(8 * 7.9e-6)


def test_balance_offset_takes_either_sign():
    # 1.2 fC short with the edges together and 38 nA/ps of slope balance 31.6 ps late
    assert pump.balance_offset(-1.2e-15, -0.06e-15, 30e-12) == pytest.approx(31.58e-12, rel=1e-3)
    assert pump.balance_offset(0.07e-15, 1.21e-15, 30e-12) == pytest.approx(-1.842e-12, rel=1e-3)


def test_balance_offset_without_a_rising_charge_or_far_off_fails():
    for together, late in ((0.5e-15, 0.5e-15), (0.5e-15, -0.5e-15), (-40e-15, -39.9e-15)):
        with pytest.raises(BenchError):
            pump.balance_offset(together, late, 30e-12)


def pulse_run(tmp_path, monkeypatch, figures):
    Context, seen = fake_decks(tmp_path, monkeypatch)
    monkeypatch.setattr(pump, "run_ngspice", lambda path: (figures, 1.0))
    return pump.reset_pulse(Context, 6, 0.88223), seen


def test_reset_pulse_reads_widths_and_balance_at_the_lock(tmp_path, monkeypatch):
    figures = {"up_width_ps": 203.3, "dn_width_ps": 218.3, "together_fc": 0.067, "late_fc": 1.225, "lag_ps": 30}
    (up, dn, balance), seen = pulse_run(tmp_path, monkeypatch, figures)
    assert (up, dn) == (pytest.approx(203.3e-12), pytest.approx(218.3e-12))
    assert balance == pytest.approx(-1.736e-12, rel=1e-3)
    assert (seen["code2"], seen["code1"], seen["code0"]) == (1, 1, 0) and seen["vctrl_set"] == "0.88223"


def test_reset_pulse_with_a_figure_missing_fails(tmp_path, monkeypatch):
    figures = {"up_width_ps": 203.3, "dn_width_ps": 218.3, "together_fc": 0.067, "late_fc": 1.225, "lag_ps": 30}
    for name in figures:
        partial = {key: value for key, value in figures.items() if key != name}
        with pytest.raises(BenchError):
            pulse_run(tmp_path, monkeypatch, partial)


def test_offset_drift_is_the_change_between_the_halves():
    errors = np.concatenate([np.full(5, 31.9e-12), np.full(5, 32.2e-12)])
    assert pump.offset_drift(errors) == pytest.approx(0.3e-12)
    assert pump.offset_drift(errors[::-1]) == pytest.approx(0.3e-12)


def test_offset_still_moving_fails():
    # 0.12 ps a cycle is over the 0.1 ps a cycle that the check allows, whichever way it runs
    errors = 30e-12 + 0.12e-12 * np.arange(10)
    for record in (errors, errors[::-1]):
        with pytest.raises(BenchError):
            pump.offset_drift(record)
    assert pump.offset_drift(30e-12 + 0.08e-12 * np.arange(10)) == pytest.approx(0.4e-12)


def test_offset_drift_of_a_short_odd_or_broken_window_fails():
    for errors in (np.zeros(2), np.zeros(9), np.array([0, 0, np.nan, 0])):
        with pytest.raises(BenchError):
            pump.offset_drift(errors)


def ladder_deck_answers(tmp_path, monkeypatch, figures, near=("estimate", "second")):
    class Context:
        folder = tmp_path
        vdd = 1.8
    seen = {}

    def simulate(path):
        seen["text"] = path.read_text()
        for band in BANDS:
            ring_record(tmp_path / f"ring_b{band}_low.txt", (0.5 + 0.25 * band) * 1e9, after=17e-9)
            ring_record(tmp_path / f"ring_b{band}_high.txt", (0.8 + 0.3 * band) * 1e9, after=17e-9)
        for name, frequency in zip(near, (1.08e9, 1.04e9)):
            ring_record(tmp_path / f"ring_near_{name}.txt", frequency, after=7e-9)
        return figures, 1.0
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, {}))
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    counts, runs = pump.ladder_and_lock(Context, calibration.LADDER)
    return counts, runs, seen["text"]


def test_ladder_deck_counts_every_band_and_names_its_lock_runs(tmp_path, monkeypatch):
    figures = {"near_band": 2, "volts_estimate": 0.8123, "volts_second": 0.7723}
    counts, runs, text = ladder_deck_answers(tmp_path, monkeypatch, figures)
    assert counts[3] == (pytest.approx(1.25e9, rel=1e-4), pytest.approx(1.7e9, rel=1e-4))
    assert counts[0][0] == pytest.approx(0.5e9, rel=1e-4)
    assert set(runs) == {"b2_estimate", "b2_second"}
    assert runs["b2_second"] == (0.7723, pytest.approx(1.04e9, rel=1e-4))
    assert (tmp_path / "ring_b2_estimate.txt").is_file() and not (tmp_path / "ring_near_estimate.txt").exists()
    # the ladder comes first, then the band rule, then the runs near the lock
    assert text.index("ring_b3_high.txt") < text.index("let best = -1\nlet nearest = 1e9") < text.index(
        "ring_near_estimate.txt")
    # the ladder at the coarser step, the runs near the lock at the ring step
    ladder_step, ring_step = f"let step = {pump.LADDER_STEP:.4e}", f"let step = {pump.RING_STEP:.4e}"
    assert text.index(ladder_step) < text.index("ring_b0_low.txt") < text.index("ring_b3_high.txt")
    assert text.index("ring_b3_high.txt") < text.rindex(ring_step) < text.index("ring_near_estimate.txt")


def test_ladder_deck_without_a_band_leaves_the_lock_runs_out(tmp_path, monkeypatch):
    counts, runs, _ = ladder_deck_answers(tmp_path, monkeypatch, {"near_band": -1}, near=())
    assert len(counts) == 4 and runs == {}


def test_ladder_deck_lock_run_without_its_record_fails(tmp_path, monkeypatch):
    figures = {"near_band": 1, "volts_estimate": 0.8123, "volts_second": 0.7723, "volts_lock": 0.75}
    with pytest.raises(MeasurementError):
        ladder_deck_answers(tmp_path, monkeypatch, figures)


def test_ring_gain_runs_the_lock_deck_when_the_ladder_deck_chose_otherwise(monkeypatch):
    ring = log_linear_ring(0.59, 250e6)
    use_ring(monkeypatch, ring)
    asked = []

    def ladder(context, ladder):
        counts = {band: tuple(ring(None, band, v, "") for v in ladder) for band in BANDS}
        return counts, {"b0_estimate": (0.9, 1.0e9), "b0_second": (0.86, 0.98e9)}

    def deck(context, band, estimate):
        asked.append((band, estimate))
        return {}
    monkeypatch.setattr(pump, "ladder_and_lock", ladder)
    monkeypatch.setattr(pump, "lock_runs", deck)
    gain = pump.ring_gain(context=None)
    assert asked == [(gain["band"], pytest.approx(gain["vlock"], abs=1e-4))]
    assert gain["band"] != 0 and gain["ring_runs"] == 10


def test_ladder_counts_alone_run_every_band_in_one_deck(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path
        vdd = 1.8
    decks = []

    def simulate(path):
        decks.append(path.read_text())
        for band in BANDS:
            ring_record(tmp_path / f"ring_b{band}_low.txt", (0.5 + 0.25 * band) * 1e9, after=17e-9)
            ring_record(tmp_path / f"ring_b{band}_high.txt", (0.8 + 0.3 * band) * 1e9, after=17e-9)
        return {}, 1.0
    monkeypatch.setattr(pump, "write_deck", ring_deck_writer(tmp_path, {}))
    monkeypatch.setattr(pump, "run_ngspice", simulate)
    counts = pump.ladder_counts(Context, calibration.LADDER)
    assert len(decks) == 1 and f"let step = {pump.LADDER_STEP:.4e}" in decks[0] and "ring_near" not in decks[0]
    assert counts[1] == (pytest.approx(0.75e9, rel=1e-4), pytest.approx(1.1e9, rel=1e-4))
