import pytest

from chril import divide3, lockedge
from chril.common import ROOT, BenchError, add_undrawn, handed_cells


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


HANDED = """* The cells of bench divide3
* chril_divide3, extracted by Magic
.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3
.ends chril_divide3

* chril_bias
.subckt chril_bias vdd vss ib_pump ib_window ib_ring vref
.ends chril_bias

* chril_ring
.subckt chril_ring vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n
.ends chril_ring
"""


def run_on(text, monkeypatch, tmp_path):
    """divide3.run on a handed netlist of this text, with the sweep replaced; what the sweep saw, and the lines."""
    seen = {}

    def fake_sweep(context, points, target=None, rounds=3):
        seen["points"] = [(p.band, p.vctrl) for p in points]
        seen["rounds"] = rounds
        seen["netlists"] = list(context.netlists)
        for p in points:
            p.ring = 1e9
        return 120.0, {}

    monkeypatch.setattr(lockedge, "sweep", fake_sweep)
    handed = tmp_path / "cells.spice"
    handed.write_text(text)
    return handed, seen, divide3.run(FakeContext([handed]))


def test_range_ends_with_the_netlists_handed_over(monkeypatch, tmp_path):
    handed, seen, lines = run_on(HANDED, monkeypatch, tmp_path)
    assert seen["points"] == [(0, 0.4), (3, 1.35)]
    assert seen["rounds"] == 5
    assert seen["netlists"] == [handed]
    assert lines["run_minutes"] == pytest.approx(2.0)


@pytest.mark.parametrize("cell", ["chril_ring", "chril_divide3"])
def test_netlists_without_a_cell_fail(tmp_path, cell):
    handed = tmp_path / "cells.spice"
    handed.write_text(HANDED.replace(f".subckt {cell} ", ".subckt other "))
    with pytest.raises(BenchError, match=cell):
        divide3.run(FakeContext([handed]))


def test_no_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        divide3.run(FakeContext([tmp_path / "missing.spice"]))


def test_no_divider_netlist_fails():
    with pytest.raises(BenchError):
        divide3.run(FakeContext([]))


def test_the_undrawn_bias_comes_from_its_schematic(monkeypatch, tmp_path):
    handed, seen, _ = run_on(HANDED.replace(".subckt chril_bias ", ".subckt other "), monkeypatch, tmp_path)
    assert seen["netlists"] == [handed, ROOT / "ip" / "chril_bias.spice"]


def test_a_drawn_block_not_handed_over_fails(tmp_path):
    context = FakeContext([])
    with pytest.raises(BenchError, match="chril_ring is drawn"):
        add_undrawn(context, {}, ("chril_ring",))
    assert context.netlists == []


def test_a_handed_block_is_not_added_again(tmp_path):
    handed = tmp_path / "cells.spice"
    handed.write_text(HANDED)
    context = FakeContext([handed])
    add_undrawn(context, handed_cells([handed]), ("chril_bias",))
    assert context.netlists == [handed]
