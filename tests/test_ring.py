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
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return common.Context("ring")


@pytest.fixture
def context(tmp_path, monkeypatch):
    return ring_context(tmp_path, monkeypatch, "* stand-in\n", "* stand-in\n")


def replay(monkeypatch, case):
    decks = []

    def fake_run(deck):
        decks.append(deck.read_text())
        figures = {}
        for line in (CASES / case).read_text().splitlines():
            match = common.FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures, 0.0
    monkeypatch.setattr(ring, "run_ngspice", fake_run)
    return decks


def composed(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"compose {name} values "))
    values = [float(value.strip("()")) for value in line.split()[3:]]
    assert values[-1] == 0
    return values[:-1]


def test_table_follows_the_requested_order(context, monkeypatch):
    decks = replay(monkeypatch, "ring_table.log")
    table = ring.tuning_table(context, (1.35, 0.4, 0.875), bands=(0, 1))
    assert table[0] == [610e6, 350e6, 460e6]
    assert table[1] == [793e6, 455e6, 598e6]
    assert composed(decks[0], "vctrl_values") == [0.4, 0.875, 1.35] * 2
    assert composed(decks[0], "band_values") == [0, 0, 0, 1, 1, 1]
    assert composed(decks[0], "fixed_values") == [0] * 6


def test_table_with_temperatures(context, monkeypatch):
    decks = replay(monkeypatch, "ring_table.log")
    table = ring.tuning_table(context, (0.4, 0.875, 1.35), (125,), bands=(0, 1))
    assert table[125][1][2] == 793e6
    assert composed(decks[0], "temp_values") == [125] * 6
    assert composed(decks[0], "fixed_values") == [1] * 6


def test_steps_follow_the_band_and_temperature_firsts(context, monkeypatch):
    decks = []

    def fake_run(deck):
        decks.append(deck.read_text())
        return {f"f_{index}": 4e8 + 1e7 * index for index in range(8)}, 0.0
    monkeypatch.setattr(ring, "run_ngspice", fake_run)
    table = ring.tuning_table(context, (0.9, 0.5), (-40, 125), bands=(1, 2))
    assert table[125][2] == [4.7e8, 4.6e8]
    deck = decks[0]
    assert composed(deck, "temp_values") == [-40] * 4 + [125] * 4
    # last point in a band, the band's first at a new band, the temperature's first at a new one
    assert composed(deck, "reference_values") == [-1, 0, 0, 2, 0, 4, 4, 6]
    assert composed(deck, "reach_values") == [2, 1.35, 1.35, 1.35, 1.6, 1.35, 1.35, 1.35]
    assert composed(deck, "floor_values") == [1.6, 1.3, 1.3, 1.3, 1.6, 1.3, 1.3, 1.3]
    assert composed(deck, "guess_values")[0] == pytest.approx(0.35e9 * 1.3 * math.exp(0.7 * 0.1), rel=1e-4)


@pytest.mark.parametrize("case", ["ring_table_garbled.log", "ring_table_truncated.log"])
def test_table_with_a_bad_log_fails(context, monkeypatch, case):
    replay(monkeypatch, case)
    with pytest.raises(BenchError):
        ring.tuning_table(context, (0.4, 0.875, 1.35), bands=(0, 1))


@pytest.mark.parametrize("points, temperatures, bands", [
    ((), None, (0, 1)), ((0.4,), (125, 125), (0,)), ((0.4,), None, (0, 2)), ((0.4,), None, (3, 4))])
def test_table_refuses_bad_requests(context, points, temperatures, bands):
    with pytest.raises(BenchError):
        ring.tuning_table(context, points, temperatures, bands)


@pytest.mark.parametrize("points", [
    [],
    [ring.Point(None, 0, 0.4, None, None, 2, 1.6)],
    [ring.Point(None, 0, 0.4, None, 4e8, 2, 1.6), ring.Point(None, 0, 0.5, 1, None, 1.35, 1.3)],
    [ring.Point(27, 0, 0.4, None, 4e8, 2, 1.6), ring.Point(None, 0, 0.5, 0, None, 1.35, 1.3)],
    [ring.Point(None, 4, 0.4, None, 4e8, 2, 1.6)],
    [ring.Point(None, 0, 0.4, None, 4e8, 0, 1.6)],
])
def test_points_refused(context, points):
    with pytest.raises(BenchError):
        ring.point_frequencies(context, points)


def test_corner_temperature(context, monkeypatch):
    assert ring.corner_temperature(context) == 27
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert ring.corner_temperature(context) == 125
    for value in ("hot", None):
        if value is None:
            monkeypatch.delenv("SIGNOFF_TEMP")
        else:
            monkeypatch.setenv("SIGNOFF_TEMP", value)
        with pytest.raises(BenchError):
            ring.corner_temperature(context)

    # outside signoff, the corner's own temperature from chril.kit
    monkeypatch.delenv("SIGNOFF_HEADER")
    context.corner = "ss"
    assert ring.corner_temperature(context) == 125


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


def fake_tables(monkeypatch):
    calls = []

    def fake_table(context, points, temperatures=None, bands=ring.BANDS):
        def tuning(band, volts, temperature):
            slowdown = 1 - 0.0004 * (temperature + 40) * (1 + band / 10)
            return 420e6 * 1.3 ** band * math.exp(0.59 * (volts - 0.4)) * slowdown
        calls.append((tuple(points), list(temperatures or [])))
        if temperatures:
            return {t: {b: [tuning(b, v, t) for v in points] for b in bands} for t in temperatures}
        return {b: [tuning(b, v, 27) for v in points] for b in bands}
    monkeypatch.setattr(ring, "tuning_table", fake_table)
    return calls


def test_run_figures(context, monkeypatch):
    calls = fake_tables(monkeypatch)
    figures = ring.run(context)
    assert calls == [((0.4, 0.875, 1.35), [27, -40, 125])]
    assert figures["f_lowest_mhz"] == pytest.approx(420 * (1 - 0.0004 * 67))
    assert figures["f_highest_mhz"] == pytest.approx(420 * 1.3 ** 3 * math.exp(0.59 * 0.95) * (1 - 0.0004 * 67 * 1.3))
    span = math.exp(0.59 * 0.95)
    assert figures["span_b2"] == pytest.approx(span)
    assert figures["step_b1_b2"] == pytest.approx(1.3 * (1 - 0.0004 * 67 * 1.2) / (1 - 0.0004 * 67 * 1.1))
    assert figures["temperature_drift_signed_pct"] == pytest.approx(-100 * 0.0004 * 165 * 1.3)
    assert figures["temperature_drift_pct"] == pytest.approx(100 * 0.0004 * 165 * 1.3)
    assert figures["drift_b0_pct"] == pytest.approx(-100 * 0.0004 * 165)


@pytest.mark.parametrize("corner, temperatures", [("125", [125, -40]), ("-40", [-40, 125])])
def test_run_takes_the_range_from_the_drift_end_at_the_corner(context, monkeypatch, corner, temperatures):
    monkeypatch.setenv("SIGNOFF_TEMP", corner)
    calls = fake_tables(monkeypatch)
    figures = ring.run(context)
    assert calls == [((0.4, 0.875, 1.35), temperatures)]
    assert figures["f_lowest_mhz"] == pytest.approx(420 * (1 - 0.0004 * (float(corner) + 40)))
    assert figures["temperature_drift_pct"] == pytest.approx(100 * 0.0004 * 165 * 1.3)


def standin(tmp_path, monkeypatch, delay):
    return ring_context(tmp_path, monkeypatch, f".param vdd=1.8 ring_delay={delay} ring_period=2.5n\n",
                        (CASES / "ring_table_standin.spice").read_text())


def test_deck_measures_a_known_clock_and_stops_at_the_last_rise(tmp_path, monkeypatch):
    context = standin(tmp_path, monkeypatch, "6n")
    table = ring.tuning_table(context, (0.4, 0.875), bands=(0, 1))
    assert table == {band: [pytest.approx(400e6, rel=1e-4)] * 2 for band in (0, 1)}

    # rises at 6 ns + k periods + half an edge, the first after the start-up at 23.525 ns and the last
    # six periods on, paused within one step of 37 ps or less
    log = next(tmp_path.glob("ring_*.log")).read_text().splitlines()
    figures = {match.group(1): float(match.group(2)) for match in map(common.FIGURE.match, log) if match}
    ends = {key[4:]: value for key, value in figures.items() if key.startswith("end_")}
    assert len(ends) == 4
    for point, end in ends.items():
        assert 38.525e-9 <= end <= 38.525e-9 + 37e-12
        assert figures["limit_" + point] >= ring.START_UP + 14 * 1.3 / 400e6 - 1e-12


def test_deck_reads_the_clock_after_it_has_settled(tmp_path, monkeypatch):
    # twice as fast at 2 ns, settling with 3 ns; from the fourth rise it reads 3% fast
    context = ring_context(tmp_path, monkeypatch,
                           ".param vdd=1.8 ring_delay=2n ring_period=2.5n ring_early=1.25n ring_settle=3n\n",
                           (CASES / "ring_table_settling.spice").read_text())
    assert ring.tuning_table(context, (0.4,), bands=(0,)) == {0: [pytest.approx(400e6, rel=1e-3)]}


def test_deck_runs_points_with_their_own_guesses_and_temperatures(tmp_path, monkeypatch):
    context = standin(tmp_path, monkeypatch, "6n")
    points = [ring.Point(-40, 2, 0.7, None, 4.1e8, 1.35, 4), ring.Point(125, 1, 0.9, None, 3.9e8, 1.35, 4)]
    assert ring.point_frequencies(context, points) == [pytest.approx(400e6, rel=1e-4)] * 2


def test_deck_fails_when_the_clock_starts_after_the_limit(tmp_path, monkeypatch):
    context = standin(tmp_path, monkeypatch, "150n")
    with pytest.raises(BenchError, match="measure"):
        ring.tuning_table(context, (0.4,), bands=(0,))
