import math
from pathlib import Path

import numpy as np
import pytest

from chril import fitting, loop, measure
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
DECAY_PS = [2000, -1000, 500, 200, -90, 50, 20, -10, 5, 3, 2, 1, 1, 0, 0]


def edges_with_errors(errors_ps, first=58e-9):
    reference = first + PERIOD * np.arange(len(errors_ps))
    return reference, reference + np.asarray(errors_ps, dtype=float) * 1e-12


def test_settling_counts_from_the_first_reference_edge():
    reference, feedback = edges_with_errors(DECAY_PS)
    settled, usable, errors = loop.settling(reference, feedback)
    assert settled == pytest.approx(4 * PERIOD, abs=1e-15)
    assert errors[1] == pytest.approx(-1000e-12, abs=1e-15)
    assert usable.size == len(DECAY_PS)
    settled, _, _ = loop.settling(reference, feedback, bound=40e-12, cycles=8)
    assert settled == pytest.approx(6 * PERIOD, abs=1e-15)


def test_settling_fails_when_the_record_ends_too_soon():
    reference, feedback = edges_with_errors(DECAY_PS[:12])
    with pytest.raises(MeasurementError):
        loop.settling(reference, feedback)
    reference, feedback = edges_with_errors([2000, 1000, 500, 300, 200])
    with pytest.raises(MeasurementError):
        loop.settling(reference, feedback, cycles=1)
    with pytest.raises(MeasurementError):
        loop.settling(reference, [])


def test_difference_is_taken_on_the_transistor_time():
    assert loop.settling_difference_pct(0.70e-6, 0.74e-6) == pytest.approx(5.4054, abs=1e-3)
    assert loop.settling_difference_pct(0.74e-6, 0.70e-6) == pytest.approx(5.7143, abs=1e-3)
    assert loop.settling_difference_pct(1.5e-6, 0.75e-6) == pytest.approx(100.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        loop.settling_difference_pct(0.7e-6, 0.0)


def test_model_state_reads_first_error_start_and_lock():
    reference, feedback = edges_with_errors(DECAY_PS)
    time = np.linspace(0, 400e-9, 4001)
    vctrl = 0.9 - 0.02 * (time > 100e-9)
    result = {"ref": reference, "fb": feedback, "time": time, "vctrl": vctrl}
    first, start, lock = loop.model_state(result, time[time > 300e-9])
    assert first == pytest.approx(2000e-12, abs=1e-15)
    assert start == pytest.approx(0.9)
    assert lock == pytest.approx(0.88)
    with pytest.raises(MeasurementError):
        loop.model_state(result, np.array([350e-9, 450e-9]))
    with pytest.raises(MeasurementError):
        loop.model_state(result, np.array([]))


def ring_edges(frequency, stop=loop.WARM_STOP, start=8e-9, creep=0.0, release=40e-9):
    """Rising edges of a ring at frequency, rising by creep (a fraction) from release to stop."""
    time = np.arange(start, stop, 1e-12)
    rate = frequency * (1 + creep * np.clip((time - release) / (stop - release), 0, None))
    phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    return np.interp(np.arange(0, math.floor(phase[-1]) + 1), phase, time)


def test_warm_point_reads_frequency_and_first_fb():
    ring = ring_edges(1.05e9)
    frequency, cycles = loop.warm_point(ring, [20e-9, 61.2e-9, 81.2e-9], 40e-9)
    assert frequency == pytest.approx(1.05e9, rel=1e-5)
    assert cycles == pytest.approx(21.2e-9 * 1.05e9, rel=1e-5)


def test_warm_point_fails_on_a_warming_ring_a_short_record_or_no_fb():
    with pytest.raises(MeasurementError):
        loop.warm_point(ring_edges(1.05e9, creep=0.004), [61.2e-9], 40e-9)
    with pytest.raises(MeasurementError):
        loop.warm_point(ring_edges(1.05e9, stop=50e-9), [61.2e-9], 40e-9)
    with pytest.raises(MeasurementError):
        loop.warm_point(ring_edges(1.05e9), [20e-9], 40e-9)
    with pytest.raises(MeasurementError):
        loop.warm_point([], [61.2e-9], 40e-9)


def recorded_edges(name):
    edges = {"ring": [], "fb": []}
    for line in (CASES / name).read_text().splitlines():
        kind, time = line.split()
        edges[kind].append(float(time))
    return np.array(edges["ring"]), np.array(edges["fb"])


def test_warm_point_waits_out_the_divider_start_at_ss():
    # the drawn ring at ss and 0.7897 V recorded to 250 ns, with hold released at 40 ns
    ring, fb = recorded_edges("loop_warm_ss_edges.txt")
    at_rest = measure.frequency(ring[(ring > 100e-9)][:91])
    frequency, cycles = loop.warm_point(ring[ring < loop.WARM_STOP], fb, 40e-9)
    assert frequency == pytest.approx(at_rest, rel=1e-4)
    assert frequency == pytest.approx(957.13e6, rel=1e-4)
    assert cycles == pytest.approx((fb[0] - 40e-9) * frequency, rel=1e-9)
    assert cycles == pytest.approx(20.383, abs=0.002)
    # read from 5 ns after release, the ring is still recovering
    with pytest.raises(MeasurementError, match="moves"):
        loop.warm_point(ring[ring < 70e-9], fb, 40e-9, settle=5e-9)


def recovering_edges(frequency, offset, decay, release=40e-9, stop=loop.WARM_STOP):
    """Rising edges of a ring offset by a fraction at release that decays with time constant decay."""
    time = np.arange(8e-9, stop, 1e-12)
    rate = frequency * (1 + offset * np.exp(-np.clip(time - release, 0, None) / decay) * (time >= release))
    phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    return np.interp(np.arange(0, math.floor(phase[-1]) + 1), phase, time)


def test_warm_point_reads_past_a_quick_recovery_and_fails_on_a_slow_one():
    # 0.4% fast at release, recovering in 3 ns, as the ring at ss
    frequency, _ = loop.warm_point(recovering_edges(1.05e9, 0.004, 3e-9), [61.2e-9], 40e-9)
    assert frequency == pytest.approx(1.05e9, rel=2e-5)
    for offset in (0.01, -0.01):
        with pytest.raises(MeasurementError, match="moves"):
            loop.warm_point(recovering_edges(1.05e9, offset, 10e-9), [61.2e-9], 40e-9)


def test_warm_preset_interpolates_in_either_order():
    records = [(0.86, 1043.6e6, 22.0), (0.90, 1076.5e6, 22.4)]
    slope = math.log(1076.5 / 1043.6) / 0.04
    expected = 0.86 + math.log(1050 / 1043.6) / slope
    for order in (records, records[::-1]):
        vctrl, delay = loop.warm_preset(order, 1050e6)
        assert vctrl == pytest.approx(expected, abs=1e-6)
        assert delay == pytest.approx(22.2 / 1050e6, rel=1e-9)


def test_second_warm_pair_is_centred_on_the_lock_in_either_order():
    # the ss records of the drawn ring, 40 mV apart and both below 1050 MHz
    records = [(0.7897, 957.72e6, 20.40), (0.8297, 987.82e6, 20.44)]
    slope = math.log(987.82 / 957.72) / 0.04
    lock = 0.8297 + math.log(1050 / 987.82) / slope
    assert lock == pytest.approx(0.9086, abs=2e-4)
    for order in (records, records[::-1]):
        low, high = loop.recentred_points(order, 1050e6)
        assert low == pytest.approx(lock - 0.02, abs=1e-9)
        assert high == pytest.approx(lock + 0.02, abs=1e-9)
    above = [(0.95, 1060e6, 20.4), (0.99, 1090e6, 20.4)]
    low, high = loop.recentred_points(above, 1050e6)
    below = 0.95 - math.log(1060 / 1050) / (math.log(1090 / 1060) / 0.04)
    assert (low + high) / 2 == pytest.approx(below, abs=1e-9)
    assert high - low == pytest.approx(0.04, abs=1e-12)


def test_no_second_warm_pair_when_the_lock_lies_between():
    assert loop.recentred_points([(0.86, 1043.6e6, 22.0), (0.90, 1076.5e6, 22.4)], 1050e6) is None
    assert loop.recentred_points([(0.90, 1076.5e6, 22.4), (0.86, 1043.6e6, 22.0)], 1050e6) is None
    with pytest.raises(MeasurementError):
        loop.recentred_points([(0.86, 1076.5e6, 22.0), (0.90, 1043.6e6, 22.4)], 1050e6)
    with pytest.raises(MeasurementError):
        loop.recentred_points([(0.86, 1043.6e6, 22.0)], 1050e6)


def test_warm_preset_fails_far_outside_or_on_a_falling_tuning():
    with pytest.raises(MeasurementError):
        loop.warm_preset([(0.86, 900e6, 22.0), (0.90, 920e6, 22.0)], 1050e6)
    with pytest.raises(MeasurementError):
        loop.warm_preset([(0.86, 1076.5e6, 22.0), (0.90, 1043.6e6, 22.0)], 1050e6)


def test_warm_offset_is_taken_against_the_fitted_tuning():
    fits = fitting.Fits()
    fits.put("tuning_corner_2", [math.log(1e9), 1.0, 0.0, 0.0], "test")
    points = [(0.875, 1e9 * 1.01), (0.925, 1e9 * math.exp(0.05) * 1.03)]
    warming = fitting.put_warming(fits, 2, points)
    assert warming["offset"] == pytest.approx((math.log(1.01) + math.log(1.03)) / 2, abs=1e-9)
    assert warming["centre"] == pytest.approx(0.9)
    # the warm ring is 2% steeper over 50 mV than the fit: 0.4 /V more slope
    assert warming["slope"] == pytest.approx((math.log(1.03) - math.log(1.01)) / 0.05, abs=1e-9)
    assert warming["error"] == pytest.approx(0, abs=1e-12)
    assert fitting.warm_log_offset(warming, 0.875) == pytest.approx(math.log(1.01), abs=1e-9)
    assert fitting.warm_log_offset(warming, 0.925) == pytest.approx(math.log(1.03), abs=1e-9)
    assert warming["fast"] == warming["slow"] == 0
    reversed_order = fitting.put_warming(fits, 2, points[::-1])
    assert reversed_order["offset"] == pytest.approx(warming["offset"], abs=1e-12)
    assert reversed_order["slope"] == pytest.approx(warming["slope"], abs=1e-12)
    # a shallower warm ring gives a negative slope
    shallow = fitting.put_warming(fits, 2, [(0.875, 1e9), (0.925, 1e9 * math.exp(0.05) * 0.99)])
    assert shallow["slope"] == pytest.approx(math.log(0.99) / 0.05, abs=1e-9)
    single = fitting.put_warming(fits, 2, points[:1])
    assert single["slope"] == 0 and single["offset"] == pytest.approx(math.log(1.01), abs=1e-9)
    three = fitting.put_warming(fits, 2, points + [(0.9, 1e9 * math.exp(0.025) * 1.03)])
    assert three["error"] > 0.005
    with pytest.raises(MeasurementError):
        fitting.put_warming(fits, 2, [])
    with pytest.raises(KeyError):
        fitting.put_warming(fits, 1, points)


def test_rest_needs_the_last_cycles_inside_and_flat():
    resting = np.array([900, -300, 120, 40, -8, -7, -6, -5, -5, -4, -4, -4, -4, -4], dtype=float) * 1e-12
    assert loop.at_rest(resting)
    # one cycle fewer brings the 40 ps error back into the last ten
    assert not loop.at_rest(resting[:-1])
    assert not loop.at_rest(np.concatenate([resting, [-20e-12]]))
    assert not loop.at_rest(np.concatenate([resting, [12e-12]]))
    assert loop.at_rest(np.concatenate([resting, [2e-12]]))
    # inside the spread but outside the bound on either side
    assert not loop.at_rest(np.full(10, 101e-12))
    assert not loop.at_rest(np.full(10, -101e-12))
    assert loop.at_rest(np.full(10, -99e-12))
    with pytest.raises(MeasurementError):
        loop.at_rest(resting[-9:])
    with pytest.raises(MeasurementError):
        loop.at_rest(np.concatenate([resting, [np.nan]]))


def test_rest_cycle_counts_from_the_last_window_that_moves():
    # an exponential tail of 30 ps and 8 cycles, then flat: the local slope falls under 0.1 ps a cycle
    # near cycle 29 (30 ps e^(-n/8)/8 < 0.1 ps when n > 8 ln 37.5), and the twenty-cycle slope some cycles later
    tail = 4e-12 - 30e-12 * np.exp(-np.arange(80) / 8)
    first = loop.rest_cycle(tail)
    assert 30 <= first <= 50
    assert loop.at_rest(tail[:first]) and abs(loop.tail_drift(tail[:first])) < loop.REST_DRIFT
    assert not abs(loop.tail_drift(tail[:first - 1])) < loop.REST_DRIFT or not loop.at_rest(tail[:first - 1])
    # a step of 3 ps late in the record moves rest past it
    stepped = np.concatenate([tail, np.full(40, tail[-1] + 3e-12)])
    assert loop.rest_cycle(stepped) > 90
    # a tail still creeping at its end never rests
    assert loop.rest_cycle(4e-12 + 0.3e-12 * np.arange(40)) is None
    with pytest.raises(MeasurementError):
        loop.rest_cycle(np.concatenate([tail, [np.nan]]))
    with pytest.raises(MeasurementError):
        loop.rest_cycle(tail[:19])


def test_tail_drift_known_slope_and_sign():
    rising = 3e-12 + 0.9e-12 * np.arange(24)
    assert loop.tail_drift(rising) == pytest.approx(0.9e-12, rel=1e-9)
    assert loop.tail_drift(rising[::-1]) == pytest.approx(-0.9e-12, rel=1e-9)
    assert loop.tail_drift(np.full(20, 7e-12)) == pytest.approx(0.0, abs=1e-18)


def test_tail_drift_short_or_nan_fails():
    with pytest.raises(MeasurementError):
        loop.tail_drift(np.zeros(19))
    with pytest.raises(MeasurementError):
        loop.tail_drift(np.concatenate([np.zeros(19), [np.nan]]))


def test_resting_drift_in_both_directions():
    # a tail that creeps 0.2 ps a cycle up or down is not at rest, one that moves 0.05 ps a cycle is
    creeping = 4e-12 + 0.2e-12 * np.arange(30)
    with pytest.raises(MeasurementError):
        loop.resting_drift(creeping)
    with pytest.raises(MeasurementError):
        loop.resting_drift(creeping[::-1])
    resting = np.concatenate([creeping[:10], 6e-12 + 0.05e-12 * np.arange(20)])
    assert loop.resting_drift(resting) == pytest.approx(0.05e-12, rel=1e-9)
    assert loop.resting_drift(-resting) == pytest.approx(-0.05e-12, rel=1e-9)
    with pytest.raises(MeasurementError):
        loop.resting_drift(np.zeros(5))


def ff_tail():
    lines = (CASES / "loop_tail_ff.txt").read_text().splitlines()
    return np.array([float(line) for line in lines if not line.startswith("#")]) * 1e-12


def test_toggling_tail_at_ff_rests_but_a_creep_on_it_does_not():
    # the ff lock's fb edges toggle by up to 4 ps, whose ten-cycle slope reads 0.33 ps a cycle
    tail = ff_tail()
    assert tail.size == 40
    assert abs(loop.tail_drift(tail, cycles=10)) > loop.REST_DRIFT
    assert abs(loop.resting_drift(tail)) < loop.REST_DRIFT
    # the tail itself reads -0.06 ps a cycle over twenty cycles, so a creep of 0.2 ps a cycle shows either way
    ramp = 0.2e-12 * np.arange(tail.size)
    for creep in (ramp, -ramp):
        with pytest.raises(MeasurementError):
            loop.resting_drift(tail + creep)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_record_holds_the_counted_cycles(corner):
    # the deck's record ends half a cycle after the last counted reference edge
    cycles = loop.record_cycles(corner)
    reference = 60e-9 + 20e-9 * np.arange(cycles + 1)
    end = reference[0] + (cycles + 0.5) * 20e-9
    assert loop.complete_cycles(reference[reference <= end], end).size == cycles


def test_record_by_corner():
    assert loop.record_cycles("ss") > loop.record_cycles("tt") > loop.record_cycles("ff")
    # a crossing runs the longest record
    assert loop.record_cycles("ss_cold") == loop.record_cycles("tt_passives_low") == loop.record_cycles("ss")


def test_complete_cycles_drop_an_unfinished_edge():
    reference = 100e-9 + 20e-9 * np.arange(6)
    # the record ends 5 ns after the last reference edge, so that cycle is not counted
    kept = loop.complete_cycles(reference, reference[-1] + 5e-9)
    assert kept.size == 5 and kept[-1] == pytest.approx(reference[-2])
    # and 10.5 ns after it, so it is
    assert loop.complete_cycles(reference, reference[-1] + 10.5e-9).size == 6


def test_complete_cycles_window_decides_rest_on_a_creeping_tail():
    # a tail creeping 1 ps a cycle whose last edge moves 2.5 ps: the last ten complete cycles span
    # 9 ps, and with the unfinished edge they span 10.5 ps
    reference = 100e-9 + 20e-9 * np.arange(12)
    errors = -20e-12 + 1e-12 * np.arange(12)
    errors[-1] = errors[-2] + 2.5e-12
    kept = loop.complete_cycles(reference, reference[-1] + 4e-9)
    assert loop.at_rest(errors[:kept.size])
    assert not loop.at_rest(errors)


def test_complete_cycles_fails_on_a_record_shorter_than_a_cycle():
    with pytest.raises(MeasurementError):
        loop.complete_cycles([100e-9], 105e-9)
