import pytest

from chril import divide3, lockedge
from chril.common import BenchError


def point(band, vctrl, ring, low, high):
    result = lockedge.Point(band, vctrl, ring=ring)
    result.low.good = low
    result.high.good = high
    return result


@pytest.mark.parametrize("low, high", [(0.0625, 0.125), (0.125, 0.0625)])
def test_least_margin_takes_the_smaller_edge(low, high):
    lines = divide3.report([point(0, 0.4, 300e6, 0.15, 0.15), point(3, 1.35, 1.5e9, low, high)])
    assert lines["lock_margin_least_pct"] == pytest.approx(6.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_over_both_points_in_either_order(order):
    points = [point(0, 0.4, 300e6, 0.0875, 0.15), point(3, 1.35, 1.5e9, 0.10, 0.125)]
    lines = divide3.report([points[i] for i in order])
    assert lines["lock_margin_least_pct"] == pytest.approx(8.75)


def test_point_figures_are_percent_and_megahertz():
    lines = divide3.report([point(3, 1.35, 1.2e9, 0.05, 0.10)])
    assert lines["b3_v1p35_ring_mhz"] == pytest.approx(1200)
    assert lines["b3_v1p35_margin_low_pct"] == pytest.approx(5)
    assert lines["b3_v1p35_margin_high_pct"] == pytest.approx(10)


class FakeContext:
    def __init__(self, netlists):
        self.netlists = netlists


def test_range_ends_only_with_the_schematic_ring_and_bias(monkeypatch, tmp_path):
    seen = {}

    def fake_sweep(context, points, target=None, rounds=3):
        seen["points"] = [(p.band, p.vctrl) for p in points]
        seen["rounds"] = rounds
        seen["netlists"] = [path.name for path in context.netlists]
        for p in points:
            p.ring = 1e9
        return 120.0, {}

    monkeypatch.setattr(lockedge, "sweep", fake_sweep)
    extracted = tmp_path / "netlist.spice"
    lines = divide3.run(FakeContext([extracted]))
    assert seen["points"] == [(0, 0.4), (3, 1.35)]
    assert seen["rounds"] == 5
    assert seen["netlists"] == ["chril_bias.spice", "chril_ring.spice", "netlist.spice"]
    assert lines["run_minutes"] == pytest.approx(2.0)


def test_no_divider_netlist_fails():
    with pytest.raises(BenchError):
        divide3.run(FakeContext([]))
