from pathlib import Path

import numpy as np
import pytest

from chril import lockedge, measure

CASES = Path(__file__).parent / "cases"
RELEASE = 6e-9
STOP = 36e-9
HALF = 0.9


def case(name):
    return measure.read_wrdata(CASES / f"lockedge_{name}.txt", ["v(inject)", "v(out3)"])


def test_divide_by_three_is_locked():
    assert lockedge.locked(case("locked"), RELEASE, STOP, HALF)


def test_out3_edges_on_inject_edges_are_locked():
    assert lockedge.locked(case("coincident"), RELEASE, STOP, HALF)


@pytest.mark.parametrize("name", ["wobble", "pattern"])
def test_periods_that_wobble_about_three_with_a_held_phase_are_locked(name):
    assert lockedge.locked(case(name), RELEASE, STOP, HALF)


@pytest.mark.parametrize("name", ["ratio4", "missed_edge", "beat", "drift", "stopped", "offset"])
def test_not_divide_by_three_is_not_locked(name):
    assert not lockedge.locked(case(name), RELEASE, STOP, HALF)


def test_truncated_record_fails():
    with pytest.raises(measure.MeasurementError):
        case("truncated")


def test_record_shorter_than_the_run_fails():
    with pytest.raises(measure.MeasurementError):
        lockedge.locked(case("short"), RELEASE, STOP, HALF)


def test_missing_injection_fails():
    table = case("locked")
    table["v(inject)"] = np.zeros_like(table["v(inject)"])
    with pytest.raises(measure.MeasurementError):
        lockedge.locked(table, RELEASE, STOP, HALF)


def test_inject_to_out3_delay():
    # out3 rises 0.3 ns after the inject edge, 0.7 ns before the next one
    assert lockedge.inject_to_out3(case("locked"), HALF) == pytest.approx(0.3e-9, abs=2e-12)


def search(edge, true_offset, budget=lockedge.PROBES):
    offsets = []
    while (offset := edge.next_offset(budget)) is not None:
        assert len(offsets) < 2 * budget - 1
        offsets.append(offset)
        edge.record(offset, offset <= true_offset)
    return edge.good, offsets


@pytest.mark.parametrize("true_offset, proven, probes", [
    (0.01, 0.0, 5), (0.02, 0.0125, 5), (0.03, 0.025, 5), (0.04, 0.0375, 5), (0.06, 0.05, 3),
    (0.12, 0.10, 2), (0.15, 0.15, 1), (0.24, 0.15, 1)])
def test_edge_search_brackets_the_edge(true_offset, proven, probes):
    good, offsets = search(lockedge.Edge(-1), true_offset)
    assert good == pytest.approx(proven)
    assert len(offsets) == probes


def test_edge_search_comes_down_from_clear_to_the_limit():
    _, offsets = search(lockedge.Edge(+1), 0.07)
    assert offsets == pytest.approx([0.15, 0.10, 0.05])


@pytest.mark.parametrize("true_offset, proven", [
    (0.055, 0.05), (0.07, 0.0625), (0.09, 0.0875), (0.12, 0.1125), (0.14, 0.1375), (0.045, 0.04375)])
def test_longer_budget_bisects_further(true_offset, proven):
    good, _ = search(lockedge.Edge(-1), true_offset, budget=5)
    assert good == pytest.approx(proven)


@pytest.mark.parametrize("budget", [3, 5])
def test_edge_search_lands_on_the_grid_of_its_budget(budget):
    above = (lockedge.CLEAR - lockedge.FIRST_OFFSET) / 2 ** (budget - 2)
    below = lockedge.FIRST_OFFSET / 2 ** (budget - 1)
    for true_offset in np.arange(0.0003, 0.3, 0.001):
        if true_offset >= lockedge.CLEAR:
            expected = lockedge.CLEAR
        elif true_offset >= lockedge.FIRST_OFFSET:
            expected = lockedge.FIRST_OFFSET + (true_offset - lockedge.FIRST_OFFSET) // above * above
        else:
            expected = true_offset // below * below
        good, _ = search(lockedge.Edge(-1), true_offset, budget)
        assert good == pytest.approx(expected), true_offset


def test_edge_unlocked_everywhere_proves_nothing():
    good, offsets = search(lockedge.Edge(+1), 0.0)
    assert good == 0.0
    assert offsets == pytest.approx([0.15, 0.10, 0.05, 0.025, 0.0125])


def test_edge_frequencies_lie_either_side_of_the_ring():
    point = lockedge.Point(2, 0.875, ring=1e9)
    point.low.record(0.05, True)
    point.high.record(0.05, True)
    point.high.record(0.15, True)
    assert point.edge_frequency(point.low) == pytest.approx(0.95e9)
    assert point.edge_frequency(point.high) == pytest.approx(1.15e9)


def test_labels():
    assert lockedge.Point(0, 0.4).label == "b0_v0p4"
    assert lockedge.Point(2, 0.875).label == "b2_v0p875"
    assert lockedge.Point(3, 1.35).label == "b3_v1p35"


def test_control_block_sets_band_vctrl_and_source():
    probe = lockedge.lock_probe(lockedge.Point(1, 0.4), 500e6)
    lines = lockedge.control_block([probe], 1.8)
    assert "alter vband2 dc = 0.0" in lines
    assert "alter vband1 dc = 0.0" in lines
    assert "alter vband0 dc = 1.8" in lines
    assert "alter vctrl dc = 0.4" in lines
    source = next(line for line in lines if line.startswith("alter @vsource"))
    assert source.split()[-2:] == ["2.000000e-09", "]"]
    assert "9.500000e-10" in source
    assert lines[-2:] == [".endc", ".end"]


def test_smooth_source_crosses_mid_swing_as_the_pulse_does():
    line = lockedge.source_line(2e-9, 1.8, smooth=True)
    assert line.startswith("alter @vphase[sin] = [ 0 ")
    _, gain, frequency, delay, damping, phase = line.split(" = [")[1].split()[:6]
    assert float(gain) == pytest.approx(2 / (2 * np.pi * 5e8 * 50e-12), rel=1e-5)
    assert float(frequency) == pytest.approx(5e8)
    assert (float(delay), float(damping), float(phase)) == pytest.approx((0, 0, -4.5))

    # mid-swing 25 ps after each pulse corner, with the pulse's slope of vdd per 50 ps
    def wave(time):
        return 0.9 * (1 + np.tanh(float(gain) * np.sin(2 * np.pi * 5e8 * time + np.radians(float(phase)))))
    assert wave(25e-12) == pytest.approx(0.9, abs=1e-6)
    assert wave(1.025e-9) == pytest.approx(0.9, abs=1e-6)
    assert (wave(26e-12) - wave(24e-12)) / 2e-12 == pytest.approx(1.8 / 50e-12, rel=1e-3)
    assert (wave(1.026e-9) - wave(1.024e-9)) / 2e-12 == pytest.approx(-1.8 / 50e-12, rel=1e-3)
    assert wave(0) < 0.25 and wave(0.5e-9) > 1.79 and wave(1.5e-9) < 0.01


def test_pulse_source_line_is_unchanged():
    line = lockedge.source_line(2e-9, 1.8)
    assert line == "alter @vsource[pulse] = [ 0 1.8 0 5.000e-11 5.000e-11 9.500000e-10 2.000000e-09 ]"


def test_smooth_deck_swaps_the_pulse_line():
    lines = ["title", "Vsource source 0 pulse(0 {vdd} 0 50p 50p 1n 2n)", "Xs1 source_b source vdd 0 inv", ".end"]
    swapped = lockedge.smooth_source(lines)
    assert swapped == ["title", *lockedge.SMOOTH_SOURCE, "Xs1 source_b source vdd 0 inv", ".end"]
    block = lockedge.control_block([lockedge.lock_probe(lockedge.Point(1, 0.4), 5e8)], 1.8, smooth=True)
    assert sum(line.startswith("alter @vphase[sin]") for line in block) == 1
    assert not any("@vsource" in line for line in block)


@pytest.mark.parametrize("lines", [["title", ".end"], ["Vsource source 0 pulse(0 1 0)"] * 2])
def test_smooth_deck_without_one_pulse_line_fails(lines):
    with pytest.raises(lockedge.BenchError):
        lockedge.smooth_source(lines)


def trapezoid(times, rises, high_time, vdd=1.8, edge=40e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                    (rise + high_time - edge / 2, vdd), (rise + high_time + edge / 2, 0.0)]
    corners = np.array(corners)
    return np.interp(times, corners[:, 0], corners[:, 1])


def synthetic(probe, ring, low, high):
    """A divider that locks from ring*(1 - low) to ring*(1 + high), else runs at 2.9 input periods."""
    period = probe["period"]
    stop = probe["stop"]
    times = np.linspace(0, stop, int(stop / period * 100) + 1)
    inject = np.arange(0.5 * period, stop, period)
    after = inject[inject > lockedge.RELEASE + period]
    frequency = 1 / period
    if ring * (1 - low) <= frequency <= ring * (1 + high):
        out3 = after[::3] + 0.2 * period
    else:
        out3 = after[0] + np.arange(0, stop / period / 2.9) * 2.9 * period
    return {"time": times,
            "v(inject)": trapezoid(times, inject, period / 2),
            "v(out3)": trapezoid(times, out3[out3 < stop], period),
            "v(ring_out)": trapezoid(times, np.arange(0.1e-9, stop, 1 / ring), 0.5 / ring),
            "i(vdivider)": np.full(times.size, -2e-4)}


class FakeContext:
    corner = "tt"
    vdd = 1.8


@pytest.fixture(autouse=True)
def unlisted_corner(monkeypatch):
    """Runs at 0 C, a temperature that RING_MHZ does not list, so the first ring record runs."""
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


def test_sweep_finds_each_edge_on_its_own_side(monkeypatch):
    rings = {0: 400e6, 1: 600e6}
    ranges = {0: (0.12, 0.07), 1: (0.30, 0.03)}

    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        tables = []
        for probe in probes:
            band = probe["band"]
            if name.startswith("ring"):
                probe = dict(probe, period=1 / rings[band])
            tables.append(synthetic(probe, rings[band], *ranges[band]))
        return tables, 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    points = [lockedge.Point(0, 0.4), lockedge.Point(1, 0.4)]
    seconds, timing = lockedge.sweep(FakeContext(), points, target=610e6)
    assert points[0].ring == pytest.approx(400e6, rel=1e-3)
    assert points[0].low.good == pytest.approx(0.10)
    assert points[0].high.good == pytest.approx(0.05)
    assert points[1].low.good == pytest.approx(0.15)
    assert points[1].high.good == pytest.approx(0.025)
    assert points[1].edge_frequency(points[1].low) < points[1].ring < points[1].edge_frequency(points[1].high)
    assert timing["power_band"] == 1
    assert timing["inject_latency_ns"] == pytest.approx(0.2 / 0.61, rel=0.01)
    assert timing["power_mw"] == pytest.approx(0.2 * 1.8, rel=1e-3)
    period = 1 / 610e6
    first = 0.5 * period + np.ceil((lockedge.RELEASE + 0.5 * period) / period) * period + 0.2 * period
    release = lockedge.RELEASE + lockedge.HOLD_FALL / 2
    assert timing["release_latency_ns"] == pytest.approx((first - release) * 1e9, abs=0.01)
    assert seconds > 0


def test_wide_lock_range_takes_one_lock_round(monkeypatch):
    rounds = {}

    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        rounds[name] = len(probes)
        return [synthetic(probe, 600e6, 0.2, 0.2) for probe in probes], 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    points = [lockedge.Point(1, 0.4), lockedge.Point(2, 0.4)]
    lockedge.sweep(FakeContext(), points)
    assert rounds == {"ring_first": 2, "ring": 2, "lock_0": 4}
    assert all(edge.good == pytest.approx(0.15) for p in points for edge in (p.low, p.high))


def ring_rounds(monkeypatch, rings, second_scale=1.0):
    """Fake rounds with a ring of rings[band, vctrl], second_scale times faster in the second record."""
    rounds = {}

    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        rounds[name] = (probes, smooth)
        tables = []
        for probe in probes:
            ring = rings[probe["band"], probe["vctrl"]] * (second_scale if name == "ring" else 1.0)
            if name.startswith("ring"):
                probe = dict(probe, period=1 / ring)
            tables.append(synthetic(probe, ring, 0.2, 0.2))
        return tables, 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    return rounds


def test_ring_steps_follow_each_point_s_first_record(monkeypatch):
    rings = {(0, 0.4): 230e6, (3, 1.35): 2.2e9}
    rounds = ring_rounds(monkeypatch, rings)
    points = [lockedge.Point(0, 0.4), lockedge.Point(3, 1.35)]
    lockedge.sweep(FakeContext(), points, smooth=True)
    first, smooth_first = rounds["ring_first"]
    second, smooth_second = rounds["ring"]
    assert smooth_first and smooth_second and rounds["lock_0"][1]
    assert [probe["step"] for probe in first] == pytest.approx([70e-12, 16e-12])
    assert [probe["stop"] for probe in first] == pytest.approx([58e-9, 38e-9])
    for probe, ring in zip(second, (230e6, 2.2e9)):
        assert probe["step"] == pytest.approx(1 / (55 * ring), rel=2e-3)
        assert probe["stop"] == pytest.approx(22e-9 + 9.5 / ring, rel=2e-3)
    assert points[0].ring == pytest.approx(230e6, rel=1e-3)
    assert points[1].ring == pytest.approx(2.2e9, rel=1e-3)


def test_ring_faster_in_its_second_record_fails(monkeypatch):
    ring_rounds(monkeypatch, {(0, 0.4): 230e6, (3, 1.35): 2.2e9}, second_scale=1.12)
    with pytest.raises(lockedge.BenchError, match="b0_v0p4.*steps a period"):
        lockedge.sweep(FakeContext(), [lockedge.Point(0, 0.4), lockedge.Point(3, 1.35)])


def test_ring_within_its_reach_passes(monkeypatch):
    ring_rounds(monkeypatch, {(0, 0.4): 230e6}, second_scale=1.08)
    points = [lockedge.Point(0, 0.4)]
    lockedge.sweep(FakeContext(), points)
    assert points[0].ring == pytest.approx(1.08 * 230e6, rel=1e-3)


def test_ring_record_steps_cover_every_point():
    assert set(lockedge.RING_STEP) == {(b, v) for b in range(4) for v in (0.4, 0.875, 1.35)}
    for band in range(4):
        steps = [lockedge.RING_STEP[band, v] for v in (0.4, 0.875, 1.35)]
        assert steps == sorted(steps, reverse=True)


def test_timing_run_that_does_not_lock_fails(monkeypatch):
    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        return [synthetic(probe, 600e6, -0.02, 0.05) for probe in probes], 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    with pytest.raises(lockedge.BenchError):
        lockedge.sweep(FakeContext(), [lockedge.Point(1, 0.4)], target=605e6)


def test_far_target_falls_back_to_the_ring(monkeypatch):
    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        return [synthetic(probe, 600e6, 0.1, 0.1) for probe in probes], 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    _, timing = lockedge.sweep(FakeContext(), [lockedge.Point(1, 0.4)], target=700e6)
    assert timing["power_inject_mhz"] == pytest.approx(600, rel=1e-3)


def test_swapped_columns_are_never_locked():
    table = case("locked")
    table["v(inject)"], table["v(out3)"] = table["v(out3)"], table["v(inject)"]
    with pytest.raises(measure.MeasurementError):
        lockedge.locked(table, RELEASE, STOP, HALF)


def ring_wave(starts_at, first_periods, period, stop, step=5e-12):
    """A square ring output starting late with long first periods, then steady."""
    edges = [starts_at]
    for length in first_periods:
        edges.append(edges[-1] + length)
    while edges[-1] + period < stop:
        edges.append(edges[-1] + period)
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + period / 2)] = 1.8
    return time, wave


def test_running_frequency_leaves_out_the_start_up():
    # fast while the bias overshoots, then 2 ns periods from 20 ns
    time, wave = ring_wave(5e-9, [1.5e-9] * 10, 2e-9, 40e-9)
    assert lockedge.running_frequency(time, wave, 0.9) == pytest.approx(500e6, rel=2e-3)


def test_running_frequency_of_a_fast_ring():
    time, wave = ring_wave(5e-9, [], 0.5e-9, 28e-9, step=2e-12)
    assert lockedge.running_frequency(time, wave, 0.9) == pytest.approx(2e9, rel=2e-3)


def test_running_frequency_needs_enough_edges():
    time, wave = ring_wave(11e-9, [3e-9], 2.5e-9, 29e-9)
    with pytest.raises(measure.MeasurementError):
        lockedge.running_frequency(time, wave, 0.9)


def test_missing_ring_record_fails(monkeypatch):
    def fake_round(context, name, probes, release, enable=lockedge.ENABLE, smooth=False):
        tables = [synthetic(dict(probe, period=1e-9), 1e9, 0.2, 0.2) for probe in probes]
        for table in tables:
            del table["v(ring_out)"]
        return tables, 1.0

    monkeypatch.setattr(lockedge, "run_round", fake_round)
    with pytest.raises(lockedge.BenchError, match="v\\(ring_out\\)"):
        lockedge.sweep(FakeContext(), [lockedge.Point(1, 0.4)])


def test_listed_corner_skips_the_first_record(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    rings = {(0, 0.4): 308e6 * 0.97, (3, 1.35): 1608e6 * 1.05}
    rounds = ring_rounds(monkeypatch, rings)
    points = [lockedge.Point(0, 0.4), lockedge.Point(3, 1.35)]
    lockedge.sweep(FakeContext(), points)
    assert "ring_first" not in rounds
    second, _ = rounds["ring"]
    for probe, listed in zip(second, (308e6, 1608e6)):
        assert probe["step"] == pytest.approx(1 / (55 * listed))
        assert probe["stop"] == pytest.approx(22e-9 + 9.5 / listed)
    assert points[0].ring == pytest.approx(308e6 * 0.97, rel=1e-3)
    assert points[1].ring == pytest.approx(1608e6 * 1.05, rel=1e-3)


def test_listed_corner_with_a_ring_far_faster_than_its_line_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    ring_rounds(monkeypatch, {(1, 0.875): 740e6 * 1.12})
    with pytest.raises(lockedge.BenchError, match="b1_v0p875.*steps a period"):
        lockedge.sweep(FakeContext(), [lockedge.Point(1, 0.875)])


def test_point_that_the_line_lacks_runs_the_first_record(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    rounds = ring_rounds(monkeypatch, {(0, 0.4): 308e6, (0, 0.6): 420e6})
    lockedge.RING_STEP[0, 0.6] = 30e-12
    try:
        lockedge.sweep(FakeContext(), [lockedge.Point(0, 0.4), lockedge.Point(0, 0.6)])
    finally:
        del lockedge.RING_STEP[0, 0.6]
    assert len(rounds["ring_first"][0]) == 2


def test_bound_on_each_period_refuses_a_wobble_that_the_phase_rule_locks():
    assert lockedge.periods_within(case("locked"), RELEASE, STOP, HALF, lockedge.WINDOW, 0.03)
    assert not lockedge.periods_within(case("wobble"), RELEASE, STOP, HALF, lockedge.WINDOW, 0.03)
    assert lockedge.periods_within(case("wobble"), RELEASE, STOP, HALF, lockedge.WINDOW, 0.1)


def test_phase_spread_sets_the_wobble_that_counts_as_locked():
    # the wobble's phase moves by 0.07 input periods
    assert lockedge.locked(case("wobble"), RELEASE, STOP, HALF, spread=0.08)
    assert not lockedge.locked(case("wobble"), RELEASE, STOP, HALF, spread=0.06)
