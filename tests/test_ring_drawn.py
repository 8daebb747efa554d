import math
from pathlib import Path

import numpy as np
import pytest

from chril import common, netlist, ring, ring_drawn
from chril.common import BenchError
from chril.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
RING_CASE = CASES / "ring_drawn_extracted.spice"
SWEEP = np.arange(0.40, 1.35 + 0.025, 0.05)
FREQUENCIES = np.logspace(4, 11, 281)
NEIGHBOURS = """* chril_bias
.subckt chril_bias vdd vss
.ends chril_bias
* chril_divide3
.subckt chril_divide3 vdd vss
.ends chril_divide3
"""


@pytest.fixture
def context(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* stand-in\n")
    (tmp_path / "cells.spice").write_text(NEIGHBOURS + RING_CASE.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return common.Context("ring_drawn")


@pytest.fixture
def roles():
    _, devices = netlist.read_subckt(RING_CASE.read_text(), "chril_ring")
    return ring_drawn.find_roles(devices)


def test_margins_are_percent_of_the_range_ends():
    figures = ring_drawn.span_margins(570e6, 1155e6)
    assert figures["f_slow_mhz"] == pytest.approx(570)
    assert figures["f_fast_mhz"] == pytest.approx(1155)
    assert figures["margin_low_pct"] == pytest.approx(5)
    assert figures["margin_high_pct"] == pytest.approx(10)


@pytest.mark.parametrize("f_slow, f_fast, low, high", [(570e6, 1155e6, 5, 10), (540e6, 1102.5e6, 10, 5)])
def test_least_margin_is_the_smaller_end(f_slow, f_fast, low, high):
    figures = ring_drawn.span_margins(f_slow, f_fast)
    assert figures["margin_low_pct"] == pytest.approx(low)
    assert figures["margin_high_pct"] == pytest.approx(high)
    assert figures["span_margin_least_pct"] == pytest.approx(5)


def test_a_ring_outside_the_range_gives_negative_margins():
    figures = ring_drawn.span_margins(660e6, 945e6)
    assert figures["margin_low_pct"] == pytest.approx(-10)
    assert figures["margin_high_pct"] == pytest.approx(-10)


@pytest.mark.parametrize("f_slow, f_fast", [(0, 1.1e9), (5e8, -1.1e9), (math.nan, 1.1e9), (5e8, math.inf)])
def test_no_frequency_fails(f_slow, f_fast):
    with pytest.raises(BenchError):
        ring_drawn.span_margins(f_slow, f_fast)


def test_roles_found_by_nets_with_their_orientation(roles):
    def listed(name):
        return sorted((device.name, sign) for device, sign in roles[name])
    assert listed("down_1") == [("x0", 1), ("x1", -1)]
    assert listed("down_3") == [("x3", -1)]
    assert listed("up_2") == [("x5", -1)]
    assert listed("down_reference") == [("x7", 1), ("x8", -1)]
    assert listed("up_reference") == [("x11", 1)]


def test_a_missing_stage_device_or_net_fails():
    text = RING_CASE.read_text()
    _, devices = netlist.read_subckt(text.replace("X6 top_3 bias_p", "X6 top_3 bias_n"), "chril_ring")
    with pytest.raises(BenchError, match="up_3"):
        ring_drawn.find_roles(devices)
    _, devices = netlist.read_subckt(text.replace("stage_2", "stage_b"), "chril_ring")
    with pytest.raises(BenchError, match="stage_2"):
        ring_drawn.find_roles(devices)


def test_held_levels_put_the_input_on_the_rail():
    assert ring_drawn.held_levels("down", 1) == {3: "supply", 1: "half", 2: "ground"}
    assert ring_drawn.held_levels("up", 2) == {1: "ground", 2: "half", 3: "supply"}
    assert ring_drawn.held_levels("down", 3) == {2: "supply", 3: "half", 1: "ground"}
    with pytest.raises(BenchError):
        ring_drawn.held_levels("sideways", 1)


def copy_table(roles, reference, stages):
    """Drain currents as ngspice reports them, positive in either orientation, each role split evenly."""
    table = {"v-sweep": SWEEP}
    for name, current in [("down_reference", reference), ("up_reference", reference)] + [
            (f"{side}_{stage}", ratio * reference) for (side, stage), ratio in stages.items()]:
        for device, orientation in roles[name]:
            table[ring_drawn.probe(device)] = current / len(roles[name])
    return table


def test_copy_ratio_adds_reversed_devices_as_read(roles):
    reference = 20e-6 + 150e-6 * (SWEEP - 0.4)
    table = copy_table(roles, reference, {("down", 1): 2.0})
    assert [orientation for _, orientation in roles["down_1"]].count(-1) == 1
    assert ring_drawn.copy_ratio(table, roles, "down", 1) == pytest.approx(np.full(SWEEP.size, 2.0))


def test_a_reversed_or_missing_current_fails(roles):
    reference = np.full(SWEEP.size, 50e-6)
    table = copy_table(roles, reference, {("down", 1): 2.0})
    for device, _ in roles["down_1"]:
        table[ring_drawn.probe(device)] = -table[ring_drawn.probe(device)]
    with pytest.raises(MeasurementError):
        ring_drawn.copy_ratio(table, roles, "down", 1)
    table = copy_table(roles, reference, {("down", 1): 2.0})
    del table["@m.xring.x7.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(MeasurementError, match="x7"):
        ring_drawn.copy_ratio(table, roles, "down", 1)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_extremes_over_stages_in_either_order(order):
    ratios = {("down", 1): np.array([2.0, 2.1]), ("down", 2): np.array([2.4, 2.2]),
              ("down", 3): np.array([1.9, 2.0]), ("up", 1): np.array([1.5, 1.7]),
              ("up", 2): np.array([2.0, 2.1]), ("up", 3): np.array([1.8, 1.6])}
    figures = ring_drawn.ratio_extremes(dict(list(ratios.items())[::order]))
    assert figures == {"copy_down_least": 1.9, "copy_down_greatest": 2.4,
                       "copy_up_least": 1.5, "copy_up_greatest": 2.1}
    del ratios[("up", 2)]
    with pytest.raises(MeasurementError):
        ring_drawn.ratio_extremes(ratios)


def single_pole(corner, low=0.12):
    return low / np.sqrt(1 + (FREQUENCIES / corner) ** 2)


def test_pole_of_a_single_pole_response():
    assert ring_drawn.pole_frequency(FREQUENCIES, single_pole(100e6)) == pytest.approx(100e6, rel=0.01)
    two = single_pole(100e6) * single_pole(300e6, 1)
    assert ring_drawn.pole_frequency(FREQUENCIES, two) == pytest.approx(91.2e6, rel=0.01)


def test_pole_needs_a_flat_start_and_a_fall():
    with pytest.raises(MeasurementError):
        ring_drawn.pole_frequency(FREQUENCIES, single_pole(1e4))
    with pytest.raises(MeasurementError):
        ring_drawn.pole_frequency(FREQUENCIES, single_pole(1e12))
    with pytest.raises(MeasurementError):
        ring_drawn.pole_frequency(FREQUENCIES, np.zeros(FREQUENCIES.size))
    with pytest.raises(MeasurementError):
        ring_drawn.pole_frequency(FREQUENCIES[:2], single_pole(1e8)[:2])


def test_handed_ring_among_its_neighbours(context):
    devices = ring_drawn.ring_devices(context)
    assert len(devices) == 23
    assert context.netlists == [context.folder / "cells.spice"]


@pytest.mark.parametrize("cells", ["* no ring\n", RING_CASE.read_text()])
def test_a_missing_cell_or_a_ring_twice_fails(context, cells):
    (context.folder / "extra.spice").write_text(cells)
    if "no ring" in cells:
        (context.folder / "cells.spice").write_text(NEIGHBOURS)
    context.netlists = [context.netlists[0], context.folder / "extra.spice"]
    with pytest.raises(BenchError):
        ring_drawn.ring_devices(context)


def test_copy_deck_holds_the_stages_and_drives_vctrl(context, roles):
    ring_drawn.ring_devices(context)
    text = ring_drawn.copy_deck(context, roles).read_text()
    lines = text.splitlines()
    assert "Vctrl vctrl 0 dc 0.875 ac 1" in lines
    assert "Vring_enable ring_enable 0 {vdd}" in lines
    assert "Vhold_3 xring.stage_3 0 {vdd/2}" in lines
    assert ".save @m.xring.x8.msky130_fd_pr__nfet_01v8[id]" in lines
    assert f".include {context.folder / 'cells.spice'}" in lines
    assert sum(line.startswith("dc vctrl 0.4 1.35 0.05") for line in lines) == 6
    assert sum(line.startswith("ac dec") for line in lines) == 3
    assert "tran" not in text and "pwl" not in text


def fake_ngspice(roles, stages, poles, sweep=SWEEP):
    def run(deck):
        reference = 20e-6 + 150e-6 * (sweep - 0.4)
        for (side, stage), ratio in stages.items():
            table = copy_table(roles, reference, {(side, stage): ratio})
            table["v-sweep"] = sweep
            names = list(table)
            rows = np.column_stack([table[name] for name in names])
            np.savetxt(deck.parent / f"ring_copy_{side}_{stage}.txt", rows, header=" ".join(names), comments="")
        for index, (corner_p, corner_n) in enumerate(poles):
            rows = np.column_stack([FREQUENCIES, single_pole(corner_p), single_pole(corner_n, 0.1)])
            np.savetxt(deck.parent / f"ring_poles_{index}.txt", rows, header="frequency bias_p_gain bias_n_gain",
                       comments="")
        return {}, 0.0
    return run


STAGE_RATIOS = {("down", 1): 2.0, ("down", 2): 2.3, ("down", 3): 1.9,
                ("up", 1): 1.5, ("up", 2): 2.1, ("up", 3): 1.8}
POLES = [(60e6, 130e6), (85e6, 140e6), (120e6, 170e6)]


def test_copy_and_poles_from_the_runs(context, roles, monkeypatch):
    monkeypatch.setattr(ring_drawn, "run_ngspice", fake_ngspice(roles, STAGE_RATIOS, POLES))
    figures = ring_drawn.copy_and_poles(context, roles)
    assert figures["copy_down_least"] == pytest.approx(1.9)
    assert figures["copy_down_greatest"] == pytest.approx(2.3)
    assert figures["copy_up_least"] == pytest.approx(1.5)
    assert figures["copy_up_greatest"] == pytest.approx(2.1)
    assert figures["bias_p_pole_mhz"] == pytest.approx(60, rel=0.01)
    assert figures["bias_n_pole_mhz"] == pytest.approx(130, rel=0.01)
    assert figures["bias_p_pole_0p875v_mhz"] == pytest.approx(85, rel=0.01)
    assert figures["bias_n_pole_1p35v_mhz"] == pytest.approx(170, rel=0.01)


def test_a_short_sweep_or_a_missing_run_fails(context, roles, monkeypatch):
    monkeypatch.setattr(ring_drawn, "run_ngspice", fake_ngspice(roles, STAGE_RATIOS, POLES, SWEEP[:-3]))
    with pytest.raises(MeasurementError):
        ring_drawn.copy_and_poles(context, roles)
    for path in context.folder.glob("ring_*.txt"):
        path.unlink()
    monkeypatch.setattr(ring_drawn, "run_ngspice", fake_ngspice(roles, STAGE_RATIOS, POLES[:2]))
    with pytest.raises(MeasurementError, match="ring_poles_2"):
        ring_drawn.copy_and_poles(context, roles)


def test_run_measures_band_0_low_and_band_3_high(context, monkeypatch):
    seen = []

    def fake_points(_, points):
        seen.extend((point.band, point.vctrl, point.temperature) for point in points)
        return [570e6, 1155e6]
    monkeypatch.setattr(ring, "point_frequencies", fake_points)
    monkeypatch.setattr(ring_drawn, "copy_and_poles", lambda *_: {"bias_p_pole_mhz": 150.0})
    figures = ring_drawn.run(context)
    assert seen == [(0, 0.45, None), (3, 1.30, None)]
    assert figures["span_margin_least_pct"] == pytest.approx(5)
    assert figures["bias_p_pole_mhz"] == 150.0
