"""Lock margin of the drawn divide-by-3 at the ring's two range ends, with the ring and bias that signoff hands over."""
from chril import lockedge
from chril.common import require_cells

POINTS = ((0, 0.4), (3, 1.35))
CELLS = ("chril_bias", "chril_ring", "chril_divide3")
UNDRAWN = ("chril_bias",)
ROUNDS = 5


def report(points):
    lines = {}
    margins = []
    for point in points:
        low = point.low.good * 100
        high = point.high.good * 100
        margins += [low, high]
        lines[f"{point.label}_ring_mhz"] = point.ring / 1e6
        lines[f"{point.label}_margin_low_pct"] = low
        lines[f"{point.label}_margin_high_pct"] = high
        lines[f"{point.label}_probes"] = point.low.probes + point.high.probes
    lines["lock_margin_least_pct"] = min(margins)
    return lines


def run(context):
    require_cells(context, CELLS, UNDRAWN)
    points = [lockedge.Point(band, vctrl) for band, vctrl in POINTS]
    seconds, _ = lockedge.sweep(context, points, rounds=ROUNDS)
    lines = report(points)
    lines["run_minutes"] = seconds / 60
    return lines
