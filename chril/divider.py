"""Divide-by-3 lock margin behind the ring's own bias, every band at three vctrl points."""
from chril import lockedge
from chril.common import BANDS, FREF

VCTRL_POINTS = (0.4, 0.875, 1.35)


def report(points):
    """Per-point figures and the least margin over every edge, in percent."""
    lines = {}
    margins = []
    for point in points:
        low = point.low.good * 100
        high = point.high.good * 100
        margins += [low, high]
        label = point.label
        lines[f"{label}_ring_mhz"] = point.ring / 1e6
        lines[f"{label}_lock_low_mhz"] = point.edge_frequency(point.low) / 1e6
        lines[f"{label}_lock_high_mhz"] = point.edge_frequency(point.high) / 1e6
        lines[f"{label}_margin_low_pct"] = low
        lines[f"{label}_margin_high_pct"] = high
    lines["lock_margin_least_pct"] = min(margins)
    return lines


def run(context):
    points = [lockedge.Point(band, vctrl) for band in BANDS for vctrl in VCTRL_POINTS]
    seconds, timing = lockedge.sweep(context, points, target=21 * FREF, smooth=True)
    lines = report(points)
    lines.update(timing)
    lines["run_minutes"] = seconds / 60
    return lines
