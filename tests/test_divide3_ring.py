import numpy as np
import pytest

from chril import common, divide3_ring, measure

VDD = 1.8
RELEASE = 22e-9
PERIOD = 1e-9
EDGE = 40e-12


def trapezoid(times, rises, high):
    wave = np.zeros_like(times)
    for rise in rises:
        up = np.clip((times - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((times - rise - high + EDGE / 2) / EDGE, 0, 1)
        wave += VDD * (up - down)
    return wave


def record(out3_steps, stop=100e-9, ring_period=PERIOD, first=RELEASE + 0.5e-9):
    """Ring edges every ring_period from 1 ns, out3 edges after first at the given ring-period steps."""
    times = np.arange(0, stop, 5e-12)
    ring = np.arange(1e-9, stop, ring_period)
    out3 = first + np.cumsum([0] + list(out3_steps)) * ring_period
    out3 = out3[out3 < stop - ring_period]
    return {"time": times, "v(ring_out)": trapezoid(times, ring, ring_period / 2),
            "v(out3)": trapezoid(times, out3, ring_period)}


def test_divide_by_three_on_the_ring_edges_holds():
    # each out3 edge sits on a ring edge
    table = record([3] * 30)
    counts, frequency = divide3_ring.periods(table, RELEASE, VDD / 2)
    assert frequency == pytest.approx(1e9, rel=1e-6)
    assert counts == pytest.approx([3.0] * len(counts), abs=1e-3)
    assert len(counts) >= divide3_ring.JUDGED
    assert divide3_ring.holds(counts)


def test_out3_a_picosecond_either_side_of_a_ring_edge_holds():
    steps = [3 + 1e-3 * (-1) ** index for index in range(30)]
    counts, _ = divide3_ring.periods(record(steps), RELEASE, VDD / 2)
    assert divide3_ring.holds(counts)


@pytest.mark.parametrize("steps", [[3, 4] * 15, [2] * 40, [4] * 20, [3, 3, 3, 3, 4] * 6])
def test_slips_and_other_ratios_miss(steps):
    counts, _ = divide3_ring.periods(record(steps), RELEASE, VDD / 2)
    assert not divide3_ring.holds(counts)


def test_slow_ring_frequency_is_read_from_its_edges():
    _, frequency = divide3_ring.periods(record([3] * 20, stop=200e-9, ring_period=2.5e-9), RELEASE, VDD / 2)
    assert frequency == pytest.approx(400e6, rel=1e-6)


def test_stalled_divider_misses():
    table = record([3] * 8)
    counts, _ = divide3_ring.periods(table, RELEASE, VDD / 2)
    assert counts[-1] == 0.0
    assert not divide3_ring.holds(counts)


def test_too_few_judged_periods_miss():
    counts = [3.0] * (divide3_ring.JUDGED - 1)
    assert not divide3_ring.holds(counts)


def test_short_record_fails():
    with pytest.raises(measure.MeasurementError):
        divide3_ring.periods(record([3] * 30, stop=40e-9), RELEASE, VDD / 2)


def test_swapped_signals_miss_or_fail():
    table = record([3] * 30)
    table["v(ring_out)"], table["v(out3)"] = table["v(out3)"], table["v(ring_out)"]
    with pytest.raises(measure.MeasurementError):
        divide3_ring.periods(table, RELEASE, VDD / 2)


def test_missing_ring_fails():
    table = record([3] * 30)
    table["v(ring_out)"] = np.zeros_like(table["v(ring_out)"])
    with pytest.raises(measure.MeasurementError):
        divide3_ring.periods(table, RELEASE, VDD / 2)


def test_report_counts_the_points_that_slip():
    probes = [divide3_ring.probe(0, 0), divide3_ring.probe(3, 4)]
    results = [([3.0] * 12, 300e6), ([3.0, 4.0] * 6, 1600e6)]
    lines = divide3_ring.report(probes, results)
    assert lines["points_slipped"] == 1
    assert lines["b0_v0p4_periods_not_three"] == 0
    assert lines["b3_v1p35_periods_not_three"] == 6
    assert lines["b3_v1p35_ring_mhz"] == pytest.approx(1600)


def test_probe_step_and_record_cover_both_corners():
    point = divide3_ring.probe(3, 4)
    assert 1 / (point["step"] * 2186e6) >= divide3_ring.STEPS_PER_CYCLE
    periods = (point["stop"] - divide3_ring.RELEASE) * 1168e6 / 3
    assert periods >= divide3_ring.PULL_IN + divide3_ring.JUDGED + 1


def test_control_block_sets_band_and_vctrl():
    lines = divide3_ring.control_block([divide3_ring.probe(1, 2)], 1.8)
    assert "alter vband0 dc = 1.8" in lines
    assert "alter vband1 dc = 0.0" in lines
    assert "alter vctrl dc = 1.1" in lines


class Run:
    def __init__(self, corner, vdd):
        self.corner = corner
        self.vdd = vdd


def test_listed_corner_takes_its_own_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    key = common.corner_key(Run("ss", 1.71))
    assert key == ("ss", -40.0, 1.71)
    fast, slow = divide3_ring.corner_lines(key)
    assert fast == slow
    assert fast[0] == (216, 375, 450, 481, 504)
    assert fast[3][4] == 1168


def test_outside_signoff_the_kit_corner_gives_the_key(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert common.corner_key(Run("ff", 1.89)) == ("ff", -40, 1.89)


# ss at 1.89 V and -40 C is listed at three vctrl points only, which is not enough here
@pytest.mark.parametrize("key", [("ss", -40.0, 1.89), ("tt", 125.0, 1.8), ("nokit", 27.0, 1.8)])
def test_unlisted_or_partly_listed_corner_takes_the_envelope(key):
    fast, slow = divide3_ring.corner_lines(key)
    assert fast is divide3_ring.FAST and slow is divide3_ring.SLOW


def test_envelope_is_fastest_and_slowest_of_the_full_lines():
    assert len(divide3_ring.FULL_LINES) == 5
    assert divide3_ring.FAST[0][0] == 440
    assert divide3_ring.SLOW[3][4] == 1168
    # ss at 1.89 V reaches 1396 MHz at band 3 and 1.35 V, but lists no 1.1 or 1.225 V, so it is left out
    assert divide3_ring.FAST[3][4] == 2186
    for band in divide3_ring.FAST:
        assert all(f > s for f, s in zip(divide3_ring.FAST[band], divide3_ring.SLOW[band]))


def test_own_line_runs_fewer_steps_than_the_envelope():
    own, _ = divide3_ring.corner_lines(("tt", 27, 1.8))
    mine = divide3_ring.probe(0, 0, own, own)
    wide = divide3_ring.probe(0, 0)
    assert mine["stop"] / mine["step"] < 0.7 * wide["stop"] / wide["step"]
    # 50 steps a period of 1.1 times 308 MHz, and 16 out3 periods at 308 / 1.1 MHz after release
    assert mine["step"] == pytest.approx(1 / (50 * 1.1 * 308e6))
    assert mine["stop"] == pytest.approx(22e-9 + 48 * 1.1 / 308e6)


def test_garbled_temperature_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(common.BenchError):
        common.corner_key(Run("ss", 1.71))


def test_ring_guess_reads_band_and_vctrl():
    line = common.ring_line(("ff", 125.0, 1.71))
    assert common.ring_guess(line, 3, 0.875) == pytest.approx(1671e6)
    assert common.ring_guess(line, 0, 1.35) == pytest.approx(984e6)
    assert common.ring_guess(line, 0, 1.1) is None
    assert common.ring_guess(None, 0, 0.4) is None
    # the supply tells the crossings apart
    assert common.ring_guess(common.ring_line(("ff", 125.0, 1.89)), 3, 0.875) == pytest.approx(1794e6)
