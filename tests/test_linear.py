import math

import pytest

from model.linear import loop_figures, open_loop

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
