"""Locked vctrl at one temperature end with the band that the controller chose at the other."""
import math

from chril import measure
from chril.calibration import CENTRE, LADDER as FORCED, band_rule as choose_band
from chril.common import FREF, RATIOS, BenchError
from chril.ring import BANDS, COLD, HOT, Point, guess_frequency, point_frequencies

SHAPE_BAND = 1
SEARCH_LIMITS = (0.2, 1.6)
TOLERANCE = 0.002
PARABOLA_SPACING = 0.01
PARABOLA_REACH = 0.1
# search runs land within a few percent of their target, so a run steps for 1.1 times it, and its
# limit allows twenty cycles at a quarter of it
STEP_REACH = 1.1
STEP_FLOOR = 4


def parabola_vctrl(points, target, guess):
    """vctrl where a parabola in ln f through three (vctrl, f) points meets target, taking the root nearest guess."""
    if len(points) != 3 or any(not f > 0 for _, f in points):
        raise BenchError(f"three points of positive frequency are needed, not {points}")
    volts = sorted(v for v, _ in points)
    if min(high - low for low, high in zip(volts, volts[1:])) < PARABOLA_SPACING:
        return guess
    (v0, l0), (v1, l1), (v2, l2) = sorted((v, math.log(f)) for v, f in points)

    # ln f = l0 + s01 (v - v0) + curvature (v - v0)(v - v1)
    s01 = (l1 - l0) / (v1 - v0)
    curvature = ((l2 - l1) / (v2 - v1) - s01) / (v2 - v0)
    a = curvature
    b = s01 - curvature * (v0 + v1)
    c = l0 - s01 * v0 + curvature * v0 * v1 - math.log(target)
    if abs(a) < 1e-12:
        roots = [-c / b] if b else []
    else:
        discriminant = b * b - 4 * a * c
        roots = [] if discriminant < 0 else [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    roots = [root for root in roots if v0 - PARABOLA_REACH <= root <= v2 + PARABOLA_REACH]
    return min(roots, key=lambda root: abs(root - guess)) if roots else guess


def next_vctrl(points, target):
    """The next vctrl to run in a search for target from the (vctrl, f) points so far."""
    # secant through the two points nearest the target, because a bracket that keeps a far
    # forced point stalls like regula falsi on the curved tuning
    nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))
    volts, frequencies = zip(*sorted(nearest[:2]))
    vctrl = measure.log_interpolate(volts, frequencies, target)

    # a parabola through the three nearest points follows the curvature, so it usually lands
    # within the tolerance one run sooner
    if len(nearest) >= 3:
        vctrl = parabola_vctrl(nearest[:3], target, vctrl)
    return min(max(vctrl, SEARCH_LIMITS[0]), SEARCH_LIMITS[1])


def lock_vctrls(frequencies_at, searches, first=None, tries=6):
    """vctrl where each search meets its target, every open search taking one run a round.

    searches maps a key to (target, known (vctrl, f) points), first may give a search's first
    vctrl, and frequencies_at takes {key: vctrl} and gives {key: f}.
    """
    points = {key: list(known) for key, (_, known) in searches.items()}
    locked = {}
    for round_index in range(tries):
        requests = {}
        for key, (target, _) in searches.items():
            if key in locked:
                continue
            if round_index == 0 and first and key in first:
                requests[key] = first[key]
            else:
                requests[key] = next_vctrl(points[key], target)
        measured = frequencies_at(requests)
        for key, vctrl in requests.items():
            target = searches[key][0]
            if key not in measured:
                raise BenchError(f"no frequency for the search {key}")
            if abs(measured[key] / target - 1) < TOLERANCE:
                locked[key] = vctrl
                continue
            if any(abs(vctrl - v) < 1e-4 for v, _ in points[key]):
                raise BenchError(f"{target / 1e6:.0f} MHz lies beyond {vctrl:.3f} V: {sorted(points[key])}")
            points[key].append((vctrl, measured[key]))
        if len(locked) == len(searches):
            return locked
    missed = [f"{searches[key][0] / 1e6:.0f} MHz: {sorted(points[key])}" for key in searches if key not in locked]
    raise BenchError(f"no vctrl within {tries} runs for {'; '.join(missed)}")


def lock_vctrl(frequency_at, target, known, tries=6):
    """vctrl where frequency_at(vctrl) meets target, by steps from the known (vctrl, f) points."""
    def frequencies_at(requests):
        return {key: frequency_at(vctrl) for key, vctrl in requests.items()}
    return lock_vctrls(frequencies_at, {None: (target, known)}, tries=tries)[None]


def forced_points():
    """The forced points of every band at both ends, and the centre of the shape band."""
    points = []
    for temperature in (COLD, HOT):
        temperature_first = len(points)
        for band in BANDS:
            band_first = len(points)
            for vctrl in (FORCED[0], CENTRE, FORCED[1]) if band == SHAPE_BAND else FORCED:
                # as in the tuning tables, except that a run steps from the one before it in its
                # band with the guess's slope over the wider vctrl step
                if not points:
                    step = (None, guess_frequency(band, vctrl), 2, 1.6)
                elif len(points) == temperature_first:
                    step = (previous_temperature_first, None, 1.6, 1.6)
                elif len(points) == band_first:
                    step = (previous_band_first, None, 1.35, 1.3)
                else:
                    reach = 1.35 * guess_frequency(band, vctrl) / guess_frequency(band, points[-1].vctrl)
                    step = (len(points) - 1, None, reach, 1.3)
                points.append(Point(temperature, band, vctrl, *step))
            previous_band_first = band_first
        previous_temperature_first = temperature_first
    return points


def centre_estimate(forced, band, shape):
    """Frequency at the centre from a band's forced points, bowed as the shape band is."""
    (_, f_low), (_, f_high) = forced[band]
    (_, shape_low), (_, shape_centre), (_, shape_high) = shape
    share = math.log(shape_centre / shape_low) / math.log(shape_high / shape_low)
    return f_low * (f_high / f_low) ** share


def run(context):
    points = forced_points()
    forced = {COLD: {}, HOT: {}}
    for point, frequency in zip(points, point_frequencies(context, points)):
        forced[point.temperature].setdefault(point.band, []).append((point.vctrl, frequency))

    # the controller's rule reads the forced points alone. The centre only serves the search: it
    # is run in one band at each end, and the other bands' first runs take their bow from it
    searches = {}
    first = {}
    for ratio in RATIOS:
        target = ratio * FREF
        for chosen, used in ((COLD, HOT), (HOT, COLD)):
            counts = {b: (pairs[0][1], pairs[-1][1]) for b, pairs in forced[chosen].items()}
            band, _ = choose_band(counts, target)
            known = forced[used][band]
            key = (ratio, chosen, used, band)
            searches[key] = (target, known)
            if band != SHAPE_BAND:
                centre = (CENTRE, centre_estimate(forced[used], band, forced[used][SHAPE_BAND]))
                first[key] = next_vctrl([*known, centre], target)

    # each round of the searches is one deck
    def frequencies_at(requests):
        keys = sorted(requests, key=lambda key: (key[2], key[3], requests[key]))
        points = []
        for key in keys:
            _, _, used, band = key
            points.append(Point(used, band, requests[key], None, searches[key][0], STEP_REACH, STEP_FLOOR))
        return dict(zip(keys, point_frequencies(context, points)))

    locked = lock_vctrls(frequencies_at, searches, first)
    names = {COLD: "cold", HOT: "hot"}
    figures = {}
    for ratio, chosen, used, band in searches:
        vctrl = locked[(ratio, chosen, used, band)]
        label = f"n{ratio}_{names[chosen]}_to_{names[used]}"
        figures[f"band_{label}"] = band
        figures[f"vctrl_{label}_v"] = vctrl
    figures["vctrl_lowest_v"] = min(locked.values())
    figures["vctrl_highest_v"] = max(locked.values())
    return figures
