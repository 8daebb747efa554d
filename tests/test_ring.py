import math
from pathlib import Path

import pytest

from chril import common, ring
from chril.common import BenchError

CASES = Path(__file__).parent / "cases"


def ring_context(tmp_path, monkeypatch, header, cells):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return common.Context("ring")


@pytest.fixture
def context(tmp_path, monkeypatch):
    return ring_context(tmp_path, monkeypatch, "* stand-in\n", "* stand-in\n")


def replay(monkeypatch, case):
    def fake_run(deck):
        figures = {}
        for line in (CASES / case).read_text().splitlines():
            match = common.FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures, 0.0
    monkeypatch.setattr(ring, "run_ngspice", fake_run)


def test_table_follows_the_requested_order(context, monkeypatch):
    replay(monkeypatch, "ring_table.log")
    table = ring.tuning_table(context, (1.35, 0.4, 0.875), bands=(0, 1))
    assert table[0] == [610e6, 350e6, 460e6]
    assert table[1] == [793e6, 455e6, 598e6]
    deck = (context.folder / next(context.folder.glob("ring_*.sp")).name).read_text()
    assert ".param vctrl_0=0.40000" in deck
    assert ".param vctrl_2=1.35000" in deck
    assert ".param vctrl_count=3" in deck


def test_table_with_temperatures(context, monkeypatch):
    replay(monkeypatch, "ring_table.log")
    table = ring.tuning_table(context, (0.4, 0.875, 1.35), (125,), bands=(0, 1))
    assert table[125][1][2] == 793e6


@pytest.mark.parametrize("case", ["ring_table_garbled.log", "ring_table_truncated.log"])
def test_table_with_a_bad_log_fails(context, monkeypatch, case):
    replay(monkeypatch, case)
    with pytest.raises(BenchError):
        ring.tuning_table(context, (0.4, 0.875, 1.35), bands=(0, 1))


def test_table_refuses_too_many_points(context):
    with pytest.raises(BenchError):
        ring.tuning_table(context, [0.3 + 0.04 * i for i in range(25)])


def test_overlap_in_either_order():
    ranges = [(400e6, 700e6), (520e6, 910e6), (690e6, 1200e6)]
    # 180 of 390 MHz, then 220 of 510 MHz
    least, overlaps = ring.band_overlap(ranges)
    assert overlaps == pytest.approx([100 * 180 / 390, 100 * 220 / 510])
    assert least == pytest.approx(100 * 220 / 510)
    assert ring.band_overlap(list(reversed(ranges)))[0] == pytest.approx(least)
    assert ring.band_overlap([ranges[1], ranges[2], ranges[0]])[1] == pytest.approx(overlaps)


def test_overlap_gap_is_negative():
    least, _ = ring.band_overlap([(400e6, 500e6), (550e6, 700e6)])
    assert least == pytest.approx(-100 * 50 / 150)


@pytest.mark.parametrize("ranges", [[(400e6, 700e6)], [(400e6, 700e6), (900e6, 800e6)]])
def test_overlap_with_bad_bands_fails(ranges):
    with pytest.raises(BenchError):
        ring.band_overlap(ranges)


def test_drift_keeps_its_sign_and_picks_the_largest():
    cold = {0.4: 400e6, 0.875: 600e6, 1.35: 800e6}
    hot = {0.4: 376e6, 0.875: 624e6, 1.35: 800e6}
    worst, changes = ring.temperature_drift(cold, hot)
    assert worst == pytest.approx(-6.0)
    assert changes[0.875] == pytest.approx(4.0)
    worst, _ = ring.temperature_drift(hot, cold)
    assert worst == pytest.approx(100 * 24 / 376)


@pytest.mark.parametrize("hot", [{0.4: 380e6}, {0.4: 380e6, 0.875: 0.0}])
def test_drift_with_bad_points_fails(hot):
    with pytest.raises(BenchError):
        ring.temperature_drift({0.4: 400e6, 0.875: 600e6}, hot)


def test_log_value_between_points():
    assert ring.log_value([0.4, 0.6], [100e6, 400e6], 0.5) == pytest.approx(200e6)
    with pytest.raises(BenchError):
        ring.log_value([0.4, 0.6], [100e6, 400e6], 0.7)


def test_exponential_tuning_has_unit_ratios():
    volts = [0.4, 0.45, 0.6, 0.8, 1.1, 1.3, 1.35]
    ratios = ring.secant_ratios(volts, [400e6 * math.exp(0.59 * (v - 0.4)) for v in volts])
    assert len(ratios) == 4
    assert ratios == pytest.approx([1, 1, 1, 1])


def test_linear_tuning_ratios():
    volts = [0.4, 0.45, 0.6, 1.1, 1.3, 1.35]
    frequencies = [1e9 * (v + 0.867) for v in volts]
    ratios = ring.secant_ratios(volts, frequencies)
    secant = math.log(1.967 / 1.467) / 0.5
    assert ratios[0] == pytest.approx(math.log(1.467 / 1.317) / 0.15 / secant)
    assert ratios[-1] == pytest.approx(math.log(2.167 / 1.967) / 0.2 / secant)
    assert ratios[0] > 1.2 and ratios[-1] < 0.85


def test_worst_ratio_in_either_direction():
    assert ring.worst_ratio([0.7, 1.25]) == 0.7
    assert ring.worst_ratio([1.5, 0.8]) == 1.5


def test_run_figures(context, monkeypatch):
    def fake_table(context, points, temperatures=None, bands=ring.BANDS):
        def tuning(band, volts, temperature):
            slowdown = 1 - 0.0004 * (temperature + 40) * (1 + band / 10)
            return 420e6 * 1.3 ** band * math.exp(0.59 * (volts - 0.4)) * slowdown
        if temperatures:
            return {t: {b: [tuning(b, v, t) for v in points] for b in bands} for t in temperatures}
        return {b: [tuning(b, v, 27) for v in points] for b in bands}
    monkeypatch.setattr(ring, "tuning_table", fake_table)
    figures = ring.run(context)
    assert figures["f_lowest_mhz"] == pytest.approx(420 * (1 - 0.0004 * 67))
    span = math.exp(0.59 * 0.95)
    assert figures["span_b2"] == pytest.approx(span)
    assert figures["step_b1_b2"] == pytest.approx(1.3 * (1 - 0.0004 * 67 * 1.2) / (1 - 0.0004 * 67 * 1.1))
    assert figures["secant_ratio_worst"] == pytest.approx(1)
    assert figures["temperature_drift_signed_pct"] == pytest.approx(-100 * 0.0004 * 165 * 1.3)
    assert figures["temperature_drift_pct"] == pytest.approx(100 * 0.0004 * 165 * 1.3)
    assert figures["drift_b0_pct"] == pytest.approx(-100 * 0.0004 * 165)


def standin(tmp_path, monkeypatch, delay):
    return ring_context(tmp_path, monkeypatch, f".param vdd=1.8 ring_delay={delay} ring_period=2.5n\n",
                        (CASES / "ring_table_standin.spice").read_text())


def test_deck_measures_a_known_clock_and_stops_after_the_tenth_fall(tmp_path, monkeypatch):
    context = standin(tmp_path, monkeypatch, "6n")
    table = ring.tuning_table(context, (0.4, 0.875), bands=(0, 1))
    assert table == {band: [pytest.approx(400e6, rel=1e-4)] * 2 for band in (0, 1)}

    # tenth fall at 6 ns + 9.5 periods + half an edge, paused within one step of 37 ps or less
    log = next(tmp_path.glob("ring_*.log")).read_text().splitlines()
    figures = {match.group(1): float(match.group(2)) for match in map(common.FIGURE.match, log) if match}
    ends = {key[4:]: value for key, value in figures.items() if key.startswith("end_")}
    assert len(ends) == 4
    for point, end in ends.items():
        assert 29.775e-9 <= end <= 29.775e-9 + 37e-12
        assert figures["limit_" + point] > 2 * end


def test_deck_fails_when_the_clock_starts_after_the_limit(tmp_path, monkeypatch):
    context = standin(tmp_path, monkeypatch, "150n")
    with pytest.raises(BenchError, match="measure"):
        ring.tuning_table(context, (0.4,), bands=(0,))
