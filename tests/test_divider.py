import pytest

from chril import divider, lockedge


def point(band, vctrl, ring, low, high):
    result = lockedge.Point(band, vctrl, ring=ring)
    result.low.good = low
    result.high.good = high
    return result


@pytest.mark.parametrize("low, high", [(0.10, 0.07), (0.07, 0.10)])
def test_least_margin_takes_the_smaller_edge(low, high):
    lines = divider.report([point(0, 0.4, 400e6, 0.20, 0.25), point(3, 1.35, 1.2e9, low, high)])
    assert lines["lock_margin_least_pct"] == pytest.approx(7)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_over_points_in_both_orders(order):
    points = [point(1, 0.875, 700e6, 0.15, 0.15), point(2, 0.4, 650e6, 0.15, 0.025)]
    lines = divider.report([points[i] for i in order])
    assert lines["lock_margin_least_pct"] == pytest.approx(2.5)


def test_point_figures():
    lines = divider.report([point(2, 0.875, 1e9, 0.05, 0.15)])
    assert lines["b2_v0p875_ring_mhz"] == pytest.approx(1000)
    assert lines["b2_v0p875_lock_low_mhz"] == pytest.approx(950)
    assert lines["b2_v0p875_lock_high_mhz"] == pytest.approx(1150)
    assert lines["b2_v0p875_margin_low_pct"] == pytest.approx(5)
    assert lines["b2_v0p875_margin_high_pct"] == pytest.approx(15)
    assert all(not name.startswith("divider.") for name in lines)


def test_every_band_and_vctrl_point_is_swept(monkeypatch):
    seen = []

    def fake_sweep(context, points, target, smooth):
        assert smooth
        seen.extend((p.band, p.vctrl) for p in points)
        for p in points:
            p.ring = 1e9
        return 60.0, {}

    monkeypatch.setattr(lockedge, "sweep", fake_sweep)
    lines = divider.run(object())
    assert sorted(seen) == [(b, v) for b in range(4) for v in (0.4, 0.875, 1.35)]
    assert lines["run_minutes"] == pytest.approx(1.0)
