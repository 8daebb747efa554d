import numpy as np
import math

import pytest

from chril import common, tempends
from chril.common import BenchError

# estimates at 900 MHz: band 0 at 1.32 V (out of the usable range), band 1 at 0.95 V, band 2 at 0.70 V
COUNTS = {0: (600e6, 600e6 + 300e6 / 1.44), 1: (780e6, 780e6 + 120e6 / 0.7), 2: (860e6, 1060e6)}


def test_band_nearest_the_centre_inside_the_range():
    band, estimates = tempends.choose_band(COUNTS, 900e6)
    assert estimates[0] == pytest.approx(1.32)
    assert estimates[1] == pytest.approx(0.95)
    assert estimates[2] == pytest.approx(0.70)
    assert band == 1
    reordered = {key: COUNTS[key] for key in (2, 1, 0)}
    assert tempends.choose_band(reordered, 900e6)[0] == 1


def test_band_choice_moves_with_the_target():
    # 950 MHz: band 1 at 1.10 V and band 2 at 0.95 V
    assert tempends.choose_band(COUNTS, 950e6)[0] == 2


def test_no_usable_band_fails():
    with pytest.raises(BenchError):
        tempends.choose_band(COUNTS, 2e9)


def test_falling_counts_fail():
    with pytest.raises(BenchError):
        tempends.choose_band({0: (700e6, 600e6)}, 650e6)


def curve(vctrl):
    return 400e6 * math.exp(0.6 * (vctrl - 0.4)) * (1 + 0.2 * (vctrl - 0.875) ** 2)


def exact(target):
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) < target else (low, middle)
    return low


@pytest.mark.parametrize("target", [420e6, 560e6, 700e6])
def test_lock_vctrl_finds_the_known_answer(target):
    calls = []

    def frequency_at(vctrl):
        calls.append(vctrl)
        return curve(vctrl)

    known = [(v, curve(v)) for v in tempends.FORCED]
    vctrl = tempends.lock_vctrl(frequency_at, target, known)
    assert vctrl == pytest.approx(exact(target), abs=0.004)
    assert len(calls) <= 5


def test_lock_vctrl_out_of_reach_fails():
    def saturated(vctrl):
        return 500e6 + 100e6 * math.tanh(vctrl)

    known = [(v, saturated(v)) for v in tempends.FORCED]
    with pytest.raises(BenchError):
        tempends.lock_vctrl(saturated, 900e6, known)


def test_run_crosses_the_temperature_ends(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    context = common.Context("tempends")

    # 5% slower hot than cold at every band and vctrl
    def tuning(band, vctrl, temperature):
        return 420e6 * 1.3 ** band * math.exp(0.59 * (vctrl - 0.4)) * (0.95 if temperature > 0 else 1.0)

    decks = []

    def fake_points(context, points):
        decks.append(points)
        return [tuning(point.band, point.vctrl, point.temperature) for point in points]

    monkeypatch.setattr(tempends, "point_frequencies", fake_points)
    figures = tempends.run(context)
    assert decks[0] == tempends.forced_points()

    # every search in the first round's deck, each run stepped from its own target
    assert len(decks[1]) == 8
    assert all(point.reference is None and point.guess in (600e6, 750e6, 900e6, 1050e6) for point in decks[1])
    assert [point.temperature for point in decks[1]] == [-40] * 4 + [125] * 4
    assert sum(len(deck) for deck in decks[1:]) <= 10

    assert figures["band_n12_cold_to_hot"] == 0
    # chosen cold at 0.6 + 0.5 * (600 - f(0.6)) / (f(1.1) - f(0.6)), used hot 5% slower
    shift = math.log(1 / 0.95) / 0.59
    cold_lock = 0.4 + math.log(600 / 420) / 0.59
    assert figures["vctrl_n12_cold_to_hot_v"] == pytest.approx(cold_lock + shift, abs=0.004)
    assert figures["vctrl_n12_hot_to_cold_v"] == pytest.approx(cold_lock, abs=0.004)
    assert figures["vctrl_highest_v"] == max(value for key, value in figures.items()
                                             if key.startswith("vctrl_n"))
    assert figures["vctrl_lowest_v"] < figures["vctrl_highest_v"]


def test_forced_points_step_from_earlier_runs():
    points = tempends.forced_points()
    assert len(points) == 2 * (2 * 4 + 1)
    for temperature in (-40, 125):
        at = [point for point in points if point.temperature == temperature]
        assert [(point.band, point.vctrl) for point in at] == [
            (0, 0.6), (0, 1.1), (1, 0.6), (1, 0.875), (1, 1.1), (2, 0.6), (2, 1.1), (3, 0.6), (3, 1.1)]
    assert points[0].reference is None and points[0].guess > 0
    for index, point in enumerate(points[1:], 1):
        reference = points[point.reference]
        assert point.reference < index
        assert point.reach >= 1.35
        # a wider vctrl step in the band reaches further, by the guess's exp(0.7 V) a volt
        if reference.band == point.band and reference.temperature == point.temperature:
            assert point.reach == pytest.approx(1.35 * math.exp(0.7 * (point.vctrl - reference.vctrl)))
    assert points[9].reference == 0 and points[9].reach == 1.6


def test_centre_estimate_takes_the_shape_bands_bow():
    # the shape band sits 70% of the way up in ln f at the centre
    shape = [(0.6, 400e6), (0.875, 400e6 * 2 ** 0.7), (1.1, 800e6)]
    forced = {2: [(0.6, 600e6), (1.1, 1500e6)]}
    assert tempends.centre_estimate(forced, 2, shape) == pytest.approx(600e6 * 2.5 ** 0.7)
    assert tempends.centre_estimate(forced, 2, shape) != pytest.approx(600e6 * 2.5 ** 0.3)


def test_first_runs_come_from_the_caller():
    rounds = []

    def frequencies_at(requests):
        rounds.append(dict(requests))
        return {key: curve(vctrl) for key, vctrl in requests.items()}

    known = [(v, curve(v)) for v in tempends.FORCED]
    locked = tempends.lock_vctrls(frequencies_at, {"a": (560e6, known), "b": (700e6, known)},
                                  first={"a": exact(560e6)})
    assert rounds[0]["a"] == exact(560e6)
    assert locked["a"] == exact(560e6)
    assert rounds[0]["b"] == tempends.next_vctrl(known, 700e6)
    assert locked["b"] == pytest.approx(exact(700e6), abs=0.004)


def test_lock_vctrl_does_not_stall_on_a_flat_top():
    # a flat top through three points of the ss run near 750 MHz
    volts = np.array([0.6, 0.9497, 1.1])
    logs = np.log([487.893e6, 751.559e6, 815.729e6])
    coefficients = np.polyfit(volts, logs, 2)

    def flat_top(vctrl):
        return float(np.exp(np.polyval(coefficients, vctrl)))

    known = [(v, flat_top(v)) for v in tempends.FORCED]
    vctrl = tempends.lock_vctrl(flat_top, 750e6, known)
    assert flat_top(vctrl) == pytest.approx(750e6, rel=tempends.TOLERANCE)
    assert 0.9 < vctrl < 0.95


def bowl(vctrl):
    # ln f falls to a minimum at 0.8 V and rises again, so 500 MHz is met at 0.7 and 0.9 V
    return 500e6 * math.exp(4 * ((vctrl - 0.8) ** 2 - 0.01))


@pytest.mark.parametrize("guess, expected", [(0.68, 0.7), (0.93, 0.9)])
def test_parabola_takes_the_root_nearest_the_guess(guess, expected):
    points = [(v, bowl(v)) for v in (0.6, 0.8, 1.05)]
    assert tempends.parabola_vctrl(points, 500e6, guess) == pytest.approx(expected, abs=1e-9)
    assert tempends.parabola_vctrl(points[::-1], 500e6, guess) == pytest.approx(expected, abs=1e-9)


def test_parabola_falls_back_to_the_guess():
    # no root within reach, and two points too close for a parabola
    points = [(v, bowl(v)) for v in (0.6, 0.8, 1.05)]
    assert tempends.parabola_vctrl(points, 300e6, 0.75) == 0.75
    assert tempends.parabola_vctrl([(0.6, 4e8), (0.605, 4.1e8), (1.1, 9e8)], 6e8, 0.9) == 0.9


def test_parabola_refuses_bad_points():
    with pytest.raises(BenchError):
        tempends.parabola_vctrl([(0.6, 4e8), (0.875, 0.0), (1.1, 9e8)], 6e8, 0.9)
    with pytest.raises(BenchError):
        tempends.parabola_vctrl([(0.6, 4e8), (1.1, 9e8)], 6e8, 0.9)


def test_lock_vctrl_with_the_centre_point_needs_one_run_on_a_parabola():
    coefficients = (-0.9, 2.6, math.log(2e8))

    def tuning(vctrl):
        return math.exp(np.polyval(coefficients, vctrl))

    calls = []

    def frequency_at(vctrl):
        calls.append(vctrl)
        return tuning(vctrl)

    known = [(v, tuning(v)) for v in tempends.FORCED + (tempends.CENTRE,)]
    vctrl = tempends.lock_vctrl(frequency_at, 8e8, known)
    assert len(calls) == 1
    assert tuning(vctrl) == pytest.approx(8e8, rel=1e-9)


def test_searches_share_rounds_and_lock_in_any_order():
    curves = {"a": lambda v: curve(v), "b": lambda v: 1.3 * curve(v)}
    rounds = []

    def frequencies_at(requests):
        rounds.append(dict(requests))
        return {key: curves[key](vctrl) for key, vctrl in requests.items()}

    searches = {"a": (560e6, [(v, curves["a"](v)) for v in tempends.FORCED]),
                "b": (900e6, [(v, curves["b"](v)) for v in tempends.FORCED])}
    locked = tempends.lock_vctrls(frequencies_at, searches)
    assert locked["a"] == pytest.approx(exact(560e6), abs=0.004)
    assert locked["b"] == pytest.approx(exact(900e6 / 1.3), abs=0.004)
    assert set(rounds[0]) == {"a", "b"}
    assert all(len(requests) <= 2 for requests in rounds)

    rounds.clear()
    reversed_locked = tempends.lock_vctrls(frequencies_at, dict(reversed(list(searches.items()))))
    assert reversed_locked == locked


def test_a_search_without_its_frequency_fails():
    with pytest.raises(BenchError):
        tempends.lock_vctrls(lambda requests: {}, {"a": (560e6, [(v, curve(v)) for v in tempends.FORCED])})


def test_one_missed_search_fails_the_rest():
    def frequencies_at(requests):
        return {key: (curve(vctrl) if key == "a" else 500e6 + 100e6 * math.tanh(vctrl))
                for key, vctrl in requests.items()}

    searches = {"a": (560e6, [(v, curve(v)) for v in tempends.FORCED]),
                "b": (900e6, [(v, 500e6 + 100e6 * math.tanh(v)) for v in tempends.FORCED])}
    with pytest.raises(BenchError, match="900 MHz"):
        tempends.lock_vctrls(frequencies_at, searches)
