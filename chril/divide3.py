"""Lock margin of the drawn divide-by-3 at the ring's two range ends, biased by the ring's schematic."""
from chril import lockedge
from chril.common import ROOT, BenchError

POINTS = ((0, 0.4), (3, 1.35))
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
    # the analog configuration hands over the extracted divider alone
    schematics = [ROOT / "ip" / "chril_bias.spice", ROOT / "ip" / "chril_ring.spice"]
    divider = [path for path in context.netlists if path.name != "chril_bias.spice"
               and path.name != "chril_ring.spice"]
    if not divider:
        raise BenchError("no divide-by-3 netlist")
    context.netlists = schematics + divider
    points = [lockedge.Point(band, vctrl) for band, vctrl in POINTS]
    seconds, _ = lockedge.sweep(context, points, rounds=ROUNDS)
    lines = report(points)
    lines["run_minutes"] = seconds / 60
    return lines
