import cmath
import math

import numpy as np
import pytest

from model.linear import loop_figures, open_loop, sampled_loop_figures, sampled_open_loop

FREF = 50e6
PLAN = dict(ip=40e-6, kvco_per_n=0.59*FREF, r=9.1e3, c1=36e-12, c2=3.6e-12)


def test_plan_loop():
    figures = loop_figures(**PLAN)
    assert figures["crossover_hz"] == pytest.approx(1.562e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(56.4, abs=0.3)
    assert figures["bandwidth_hz"] == pytest.approx(2.507e6, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(2.0, abs=0.1)
    assert figures["zero_hz"] == pytest.approx(0.486e6, rel=0.01)
    assert figures["pole_hz"] == pytest.approx(5.34e6, rel=0.01)


def test_integrator_crossover_is_analytic():
    # with C1 of 1 F and no C2 the filter is R alone, so G = ip kvco r / s
    ip, kvco, r = 40e-6, 29.5e6, 9.1e3
    figures = loop_figures(ip=ip, kvco_per_n=kvco, r=r, c1=1.0, c2=0)
    expected = ip*kvco*r/(2*math.pi)
    assert figures["crossover_hz"] == pytest.approx(expected, rel=1e-4)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.01)
    doubled = loop_figures(ip=2*ip, kvco_per_n=kvco, r=r, c1=1.0, c2=0)
    assert doubled["crossover_hz"] == pytest.approx(2*expected, rel=1e-4)


def test_margin_matches_zero_and_pole():
    figures = loop_figures(**PLAN)
    f = figures["crossover_hz"]
    assert abs(open_loop(f, **PLAN)) == pytest.approx(1, rel=1e-6)
    lead = math.atan(f/figures["zero_hz"]) - math.atan(f/figures["pole_hz"])
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(lead), abs=1e-6)


@pytest.mark.parametrize("name, value", [
    ("ip", "40u"),
    ("ip", -40e-6),
    ("r", float("nan")),
    ("c1", 0),
    ("c2", None),
    ("kvco_per_n", float("inf")),
])
def test_garbled_input_raises(name, value):
    with pytest.raises((TypeError, ValueError)):
        loop_figures(**dict(PLAN, **{name: value}))


# sampled loop

def test_sampled_loop_equals_continuous_far_above_crossover():
    continuous = loop_figures(**PLAN)
    sampled = sampled_loop_figures(**PLAN, fref=1000*FREF)
    assert sampled["crossover_hz"] == pytest.approx(continuous["crossover_hz"], rel=1e-4)
    assert sampled["phase_margin_deg"] == pytest.approx(continuous["phase_margin_deg"], abs=0.01)
    assert sampled["bandwidth_hz"] == pytest.approx(continuous["bandwidth_hz"], rel=1e-4)


@pytest.mark.parametrize("delay", [2e-9, 10e-9, 30e-9])
def test_delay_lowers_margin_by_its_phase_at_crossover(delay):
    plain = sampled_loop_figures(**PLAN, fref=1000*FREF)
    delayed = sampled_loop_figures(**PLAN, fref=1000*FREF, delay=delay)
    assert delayed["crossover_hz"] == pytest.approx(plain["crossover_hz"], rel=1e-4)
    expected = 360*plain["crossover_hz"]*delay
    assert plain["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(expected, rel=0.01)


def test_ring_pole_lowers_margin_by_its_phase_at_crossover():
    tau = 5e-9
    plain = sampled_loop_figures(**PLAN, fref=1000*FREF)
    lagged = sampled_loop_figures(**PLAN, fref=1000*FREF, ring_tau=tau)
    crossover = lagged["crossover_hz"]
    gain = open_loop(crossover, **PLAN)/(1 + 2j*math.pi*crossover*tau)
    assert abs(gain) == pytest.approx(1, rel=1e-4)
    assert lagged["phase_margin_deg"] == pytest.approx(180 + math.degrees(cmath.phase(gain)), abs=0.01)
    assert lagged["phase_margin_deg"] < plain["phase_margin_deg"] - 2


def time_domain_response(frequency, ip, kvco_per_n, r, c1, c2, fref, ring_tau, delay, cycles=400, amplitude=0.3e-9):
    """fb's timing over the reference's timing at frequency, from charge pulses of real width.

    States are C1's plate, vctrl, the ring's lagged vctrl and fb's delay in
    seconds. Each cycle the ref and fb edges are compared, and the pump runs
    for their difference from the earlier edge, with the state carried exactly
    between events.
    """
    period = 1/fref
    system = np.array([[-1/(r*c1), 1/(r*c1), 0, 0],
                       [1/(r*c2), -1/(r*c2), 0, 0],
                       [0, 1/ring_tau, -1/ring_tau, 0],
                       [0, 0, -kvco_per_n/fref, 0]])
    drive = np.array([0, 1/c2, 0, 0])

    def carry(state, current, span):
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = system*span
        augmented[:4, 4] = drive*span
        # exponential by scaling and squaring
        squarings = max(0, int(np.ceil(np.log2(np.abs(augmented).sum(axis=0).max() + 1e-30))) + 1)
        scaled = augmented/2**squarings
        exponential, term = np.eye(5), np.eye(5)
        for k in range(1, 18):
            term = term @ scaled/k
            exponential = exponential + term
        for _ in range(squarings):
            exponential = exponential @ exponential
        return exponential[:4, :4] @ state + exponential[:4, 4]*current

    # each cycle starts early enough that fb's edge (delay after the ring's) falls inside it
    early = 3e-9
    state = np.zeros(4)
    references, feedbacks = [], []
    for cycle in range(cycles):
        reference = amplitude*math.sin(2*math.pi*frequency*cycle*period)
        state = carry(state, 0, early - delay)
        feedback = state[3]
        start = min(reference, feedback) + delay
        width = abs(feedback - reference)
        current = ip if feedback > reference else -ip
        state = carry(state, 0, start)
        state = carry(state, current, width)
        state = carry(state, 0, period - early + delay - start - width)
        references.append(reference)
        feedbacks.append(feedback)
    phase = np.exp(-2j*math.pi*frequency*np.arange(cycles)*period)[cycles//2:]
    return np.sum(np.array(feedbacks)[cycles//2:]*phase)/np.sum(np.array(references)[cycles//2:]*phase)


@pytest.mark.parametrize("frequency", [1e6, 2.5e6])
def test_sampled_loop_matches_charge_pulses_in_time(frequency):
    loop = dict(PLAN, kvco_per_n=1.3*PLAN["kvco_per_n"])
    lags = dict(fref=FREF, ring_tau=1.25e-9, delay=1.5e-9)
    gain = sampled_open_loop(frequency, **loop, **lags)
    expected = gain/(1 + gain)
    measured = time_domain_response(frequency, **loop, **lags)
    assert abs(measured/expected - 1) < 0.005
    # the continuous loop misses it by more
    continuous = open_loop(frequency, **loop)
    assert abs(continuous/(1 + continuous)/expected - 1) > 0.01


def test_sampling_at_the_reference_costs_under_a_degree_on_the_plan_loop():
    # the charge lands on C2 at once, so the ring's phase starts from zero slope after each packet,
    # and the sampling costs far less than the 5.6 degrees of half a reference period
    continuous = loop_figures(**PLAN)
    sampled = sampled_loop_figures(**PLAN, fref=FREF)
    assert 0 < continuous["phase_margin_deg"] - sampled["phase_margin_deg"] < 1


def test_sampled_loop_fails_above_nyquist_crossover():
    with pytest.raises(ValueError):
        sampled_loop_figures(**dict(PLAN, ip=4e-3), fref=FREF)


@pytest.mark.parametrize("name, value", [
    ("fref", 0),
    ("fref", float("nan")),
    ("ring_tau", -1e-9),
    ("ring_tau", "1n"),
    ("delay", -0.5e-9),
    ("delay", float("inf")),
    ("ip", None),
])
def test_sampled_garbled_input_raises(name, value):
    arguments = dict(PLAN, fref=FREF, ring_tau=1e-9, delay=1e-9)
    arguments[name] = value
    with pytest.raises((TypeError, ValueError)):
        sampled_loop_figures(**arguments)
