import math
import os
from pathlib import Path

import pytest

from chril import common as bench, loop
from chril.measure import MeasurementError


@pytest.fixture
def context(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    return bench.Context("loop")


def test_deck_takes_the_corner_and_parameters(context):
    deck = bench.write_deck(context, "loop.sp", "loop.sp", {"vctrl_preset": "0.9123", "band2": 1})
    text = deck.read_text()
    assert f".include {context.header}" in text
    assert f".include {context.netlists[0]}" in text
    assert text.count(".include") == 3
    assert "chril_ring.spice" not in text
    assert ".param vctrl_preset=0.9123" in text
    assert ".param band2=1" in text
    assert "../build/kit" not in text
    assert context.vdd == pytest.approx(1.71)


def test_unknown_parameter_fails(context):
    with pytest.raises(bench.BenchError):
        bench.write_deck(context, "loop.sp", "loop.sp", {"no_such_parameter": 1})


def test_missing_netlist_fails(tmp_path, monkeypatch, context):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError):
        bench.Context("loop")


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nXbad a 0 no_such_subcircuit\n.tran 1n 10n\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(deck)


def test_figures_are_read_from_a_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("resistive divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\n"
                    "let half = v(b)\necho \"probe.v_b = $&half\"\n.endc\n.end\n")
    figures, _ = bench.run_ngspice(deck)
    assert figures["probe.v_b"] == pytest.approx(1.2, rel=1e-6)


def test_band_choice_follows_the_controller_rule(monkeypatch, context):
    # band 0 and 3 cannot reach 1050 MHz between 0.45 and 1.30 V, band 1 lands at 1.2 V, band 2 at 0.9 V
    table = {0: (400e6, 500e6), 1: (750e6, 1000e6), 2: (900e6, 1100e6), 3: (1300e6, 1500e6)}

    def fake(context, band, vctrl, label):
        low, high = table[band]
        return low if label.endswith("low") else high

    monkeypatch.setattr(loop, "ring_frequency", fake)
    band, estimates, _ = loop.choose_band(context, 1050e6, (0.6, 1.1))
    assert band == 2
    assert estimates[1] == pytest.approx(1.2)
    assert estimates[2] == pytest.approx(0.975)
    table[2] = (1080e6, 1200e6)
    band, _, _ = loop.choose_band(context, 1050e6, (0.6, 1.1))
    assert band == 1


def test_no_band_fails(monkeypatch, context):
    monkeypatch.setattr(loop, "ring_frequency", lambda context, band, vctrl, label: 100e6 if label.endswith("low") else 200e6)
    with pytest.raises(bench.BenchError):
        loop.choose_band(context, 1050e6, (0.6, 1.1))


def test_vctrl_search_converges_on_a_curved_tuning(monkeypatch, context):
    # ln f bends over toward the top, as the rings do near 1.35 V, so a bracket that keeps the far
    # ladder point would creep toward the target
    def fake(context, band, vctrl, label):
        return 400e6 * math.exp(1.6 * vctrl - 0.45 * vctrl ** 2)

    monkeypatch.setattr(loop, "ring_frequency", fake)
    points = [(0.6, fake(None, 0, 0.6, "low")), (1.1, fake(None, 0, 1.1, "high"))]
    vctrl, frequency = loop.find_vctrl(context, 0, 1050e6, 1.0, points)
    assert frequency == pytest.approx(1050e6, rel=0.002)
    assert fake(None, 0, vctrl + 0.01, "") > 1050e6 > fake(None, 0, vctrl - 0.01, "")


def test_vctrl_search_out_of_range_fails(monkeypatch, context):
    monkeypatch.setattr(loop, "ring_frequency", lambda context, band, vctrl, label: 500e6 + 100e6 * vctrl)
    with pytest.raises((bench.BenchError, MeasurementError)):
        loop.find_vctrl(context, 0, 1050e6, 1.0, [(0.6, 560e6), (1.1, 610e6)])


def test_outside_signoff_a_drawn_leaf_is_its_extraction():
    from chril.common import ROOT, leaf_netlist
    assert leaf_netlist("chril_ring") == ROOT / "build" / "extracted" / "chril_ring.spice"
    assert leaf_netlist("chril_divide3") == ROOT / "build" / "extracted" / "chril_divide3.spice"
    assert leaf_netlist("chril_pump") == ROOT / "ip" / "chril_pump.spice"
