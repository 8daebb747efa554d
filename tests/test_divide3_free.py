import numpy as np
import pytest

from chril import divide3_free, measure

VDD = 1.8
THRESHOLD = VDD / 2
RING = 900e6
INJECT_STOP = 30e-9
STOP = 80e-9
EDGE = 40e-12


def trapezoid(times, rises, high):
    wave = np.zeros_like(times)
    for rise in rises:
        up = np.clip((times - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((times - rise - high + EDGE / 2) / EDGE, 0, 1)
        wave += VDD * (up - down)
    return wave


def record(out3_edges, stop=STOP, ring=RING, inject_stop=INJECT_STOP):
    """Ring edges from 1 ns, inject on the ring's edges until inject_stop, out3 at the given rising edges."""
    times = np.arange(0, stop + 1e-12, 5e-12)
    ring_edges = np.arange(1e-9, stop, 1 / ring)
    inject_edges = ring_edges[ring_edges < inject_stop]
    out3_edges = np.asarray(out3_edges, dtype=float)
    return {"time": times, "v(ring_out)": trapezoid(times, ring_edges, 0.5 / ring),
            "v(inject)": trapezoid(times, inject_edges, 0.5 / ring),
            "v(out3)": trapezoid(times, out3_edges[out3_edges < stop - 1e-9], 1 / ring)}


def locked(until=INJECT_STOP):
    """out3 edges on every third ring edge from 10 ns until the given time."""
    return np.arange(1e-9 + 9 / RING, until, 3 / RING)


def test_free_rate_under_a_third_of_the_ring():
    free = INJECT_STOP + 1.5e-9 + np.arange(0, 60) * 4e-9
    frequency, rate = divide3_free.free_rate(record(np.concatenate([locked(), free])), INJECT_STOP, STOP, THRESHOLD)
    assert frequency == pytest.approx(RING, rel=1e-6)
    assert rate == pytest.approx(250e6, rel=1e-6)
    lines = divide3_free.report([divide3_free.probe(0, 0)], [(frequency, rate)])
    # a factor of 2 either way, or a rate read against the ring rather than its third, reads far from 0.8333
    assert lines["b0_v0p4_free_ratio"] == pytest.approx(0.8333, abs=2e-4)
    assert lines["free_error_greatest_pct"] == pytest.approx(16.667, abs=0.02)


def test_out3_that_stops_reads_zero():
    frequency, rate = divide3_free.free_rate(record(locked()), INJECT_STOP, STOP, THRESHOLD)
    assert frequency == pytest.approx(RING, rel=1e-6)
    assert rate == 0.0
    lines = divide3_free.report([divide3_free.probe(1, 2)], [(frequency, rate)])
    assert lines["b1_v1p35_free_ratio"] == 0.0
    assert lines["free_error_greatest_pct"] == pytest.approx(100)


def test_two_edges_after_the_stop_read_zero():
    free = INJECT_STOP + 5e-9 + np.arange(2) * 3.4e-9
    _, rate = divide3_free.free_rate(record(np.concatenate([locked(), free])), INJECT_STOP, STOP, THRESHOLD)
    assert rate == 0.0


def test_locked_rate_for_a_while_then_stopping_reads_zero():
    running = np.arange(locked()[-1] + 3 / RING, INJECT_STOP + 20e-9, 3 / RING)
    _, rate = divide3_free.free_rate(record(np.concatenate([locked(), running])), INJECT_STOP, STOP, THRESHOLD)
    assert rate == 0.0


def test_locked_rate_then_slower_reads_the_free_rate():
    # one more edge at the locked rate falls inside the settling period and is left out
    last = locked()[-1]
    carried = [last + 3 / RING]
    free = carried[-1] + 4e-9 + np.arange(0, 14) * 4e-9
    edges = np.concatenate([locked(), carried, free])
    assert carried[0] < INJECT_STOP + 3 / RING
    _, rate = divide3_free.free_rate(record(edges), INJECT_STOP, STOP, THRESHOLD)
    assert rate == pytest.approx(250e6, rel=1e-6)


def test_locked_rate_running_on_reads_a_ratio_of_one():
    edges = locked(STOP)
    frequency, rate = divide3_free.free_rate(record(edges), INJECT_STOP, STOP, THRESHOLD)
    assert rate / (frequency / 3) == pytest.approx(1, abs=1e-6)


def test_swapped_ring_and_out3_fail():
    free = INJECT_STOP + 1.5e-9 + np.arange(0, 60) * 4e-9
    table = record(np.concatenate([locked(), free]))
    table["v(ring_out)"], table["v(out3)"] = table["v(out3)"], table["v(ring_out)"]
    with pytest.raises(measure.MeasurementError):
        divide3_free.free_rate(table, INJECT_STOP, STOP, THRESHOLD)


def test_truncated_record_fails():
    table = record(locked(), stop=70e-9)
    with pytest.raises(measure.MeasurementError, match="before the stop"):
        divide3_free.free_rate(table, INJECT_STOP, STOP, THRESHOLD)


@pytest.mark.parametrize("column", ["v(ring_out)", "v(out3)", "v(inject)"])
def test_missing_column_fails(column):
    table = record(locked())
    del table[column]
    with pytest.raises(measure.MeasurementError, match="no"):
        divide3_free.free_rate(table, INJECT_STOP, STOP, THRESHOLD)


def test_ring_too_slow_for_the_record_fails():
    with pytest.raises(measure.MeasurementError, match="ring edges"):
        divide3_free.free_rate(record(locked(), ring=500e6), INJECT_STOP, STOP, THRESHOLD)


def test_inject_that_runs_on_fails():
    table = record(locked())
    table["v(inject)"] = table["v(ring_out)"]
    with pytest.raises(measure.MeasurementError, match="inject"):
        divide3_free.free_rate(table, INJECT_STOP, STOP, THRESHOLD)


@pytest.mark.parametrize("band,index", [(0, 0), (3, 2)])
def test_probe_covers_the_lock_and_the_free_periods(band, index):
    point = divide3_free.probe(band, index)
    fast = divide3_free.FAST[band][index] * 1e6
    slow = divide3_free.SLOW[band][index] * 1e6
    assert 1 / (point["step"] * fast) >= divide3_free.STEPS_PER_CYCLE
    assert (point["inject_stop"] - divide3_free.RELEASE) * slow / 3 >= divide3_free.LOCKED
    # settling and five periods at half a third of the slowest ring, with the edges that the check asks for
    free_periods = (point["stop"] - point["inject_stop"]) * slow / 3 * divide3_free.SLOWEST
    assert free_periods >= divide3_free.SETTLING + divide3_free.FREE
    assert (point["stop"] - point["inject_stop"]) * slow >= divide3_free.RING_EDGES + 1


def test_own_line_sets_step_stop_and_record():
    own, _ = divide3_free.corner_lines(("tt", 27, 1.8))
    point = divide3_free.probe(0, 0, own, own)
    assert point["step"] == pytest.approx(1 / (50 * 1.1 * 308e6))
    assert point["inject_stop"] == pytest.approx(22e-9 + 15 * 1.1 / 308e6)
    assert point["stop"] == pytest.approx(point["inject_stop"] + 36 * 1.1 / 308e6)


def test_every_listed_corner_has_its_own_line():
    assert len(divide3_free.FULL_LINES) == 9
    fast, slow = divide3_free.corner_lines(("ss", -40.0, 1.89))
    assert fast == slow
    assert fast[3] == (584, 994, 1377)
    fast, slow = divide3_free.corner_lines(("tt", 125.0, 1.8))
    assert fast is divide3_free.FAST and slow is divide3_free.SLOW


def test_control_block_moves_the_stop_per_point():
    points = [divide3_free.probe(0, 0), divide3_free.probe(3, 2)]
    lines = divide3_free.control_block(points, 1.8)
    alters = [line for line in lines if line.startswith("alter @vinject_enable[pwl]")]
    assert len(alters) == 2
    for line, point in zip(alters, points):
        values = [float(value) for value in line.split("[", 2)[2].strip(" []").split()]
        assert values == pytest.approx([0, 1.8, point["inject_stop"], 1.8, point["inject_stop"] + 100e-12, 0])
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "wrdata divide3_free_point_1.txt v(ring_out) v(out3) v(inject)" in lines
    assert "alter vband2 dc = 1.8" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_whichever_comes_first(order):
    probes = [divide3_free.probe(0, 0), divide3_free.probe(2, 1), divide3_free.probe(3, 2)]
    results = [(900e6, 264e6), (900e6, 330e6), (900e6, 285e6)][::order]
    lines = divide3_free.report(probes, results)
    assert lines["free_ratio_least"] == pytest.approx(0.88)
    assert lines["free_ratio_greatest"] == pytest.approx(1.1)
    assert lines["free_error_greatest_pct"] == pytest.approx(12)
    results = [(900e6, 270e6), (900e6, 345e6), (900e6, 285e6)][::order]
    lines = divide3_free.report(probes, results)
    assert lines["free_ratio_least"] == pytest.approx(0.9)
    assert lines["free_ratio_greatest"] == pytest.approx(1.15)
    assert lines["free_error_greatest_pct"] == pytest.approx(15)
