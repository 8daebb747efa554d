"""Locked vctrl at one temperature end with the band that the controller chose at the other."""
import math

from chril import measure
from chril.common import FREF, RATIOS, BenchError
from chril.ring import COLD, HOT, tuning_table

FORCED = (0.6, 1.1)
USABLE = (0.45, 1.30)
CENTRE = 0.875
SEARCH_LIMITS = (0.2, 1.6)
TOLERANCE = 0.002
PARABOLA_SPACING = 0.01
PARABOLA_REACH = 0.1


def choose_band(counts, target):
    """The controller's rule on counts[band] = (f at 0.6 V, f at 1.1 V): the usable band whose estimate lies nearest 0.875 V."""
    estimates = {}
    for band, (f_low, f_high) in counts.items():
        if not f_high > f_low > 0:
            raise BenchError(f"band {band}: {f_low} and {f_high} do not rise with vctrl")
        estimates[band] = FORCED[0] + (FORCED[1] - FORCED[0]) * (target - f_low) / (f_high - f_low)
    usable = {band: v for band, v in estimates.items() if USABLE[0] <= v <= USABLE[1]}
    if not usable:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz: estimates {estimates}")
    band = min(usable, key=lambda b: (abs(usable[b] - CENTRE), b))
    return band, estimates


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


def lock_vctrl(frequency_at, target, known, tries=6):
    """vctrl where frequency_at(vctrl) meets target, by steps from the known (vctrl, f) points."""
    points = list(known)
    for _ in range(tries):
        # secant through the two points nearest the target, because a bracket that keeps a far
        # forced point stalls like regula falsi on the curved tuning
        nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))
        volts, frequencies = zip(*sorted(nearest[:2]))
        vctrl = measure.log_interpolate(volts, frequencies, target)

        # a parabola through the three nearest points follows the curvature, so it usually lands
        # within the tolerance one run sooner
        if len(nearest) >= 3:
            vctrl = parabola_vctrl(nearest[:3], target, vctrl)
        vctrl = min(max(vctrl, SEARCH_LIMITS[0]), SEARCH_LIMITS[1])
        frequency = frequency_at(vctrl)
        if abs(frequency / target - 1) < TOLERANCE:
            return vctrl
        if any(abs(vctrl - v) < 1e-4 for v, _ in points):
            raise BenchError(f"{target / 1e6:.0f} MHz lies beyond {vctrl:.3f} V: {sorted(points)}")
        points.append((vctrl, frequency))
    raise BenchError(f"no vctrl for {target / 1e6:.0f} MHz within {tries} runs: {sorted(points)}")


def run(context):
    # the centre point only serves the search, the controller's rule reads the forced points
    forced = tuning_table(context, FORCED + (CENTRE,), (COLD, HOT))
    names = {COLD: "cold", HOT: "hot"}
    figures = {}
    locked = []
    for ratio in RATIOS:
        target = ratio * FREF
        for chosen, used in ((COLD, HOT), (HOT, COLD)):
            band, _ = choose_band({b: tuple(f[:2]) for b, f in forced[chosen].items()}, target)

            def frequency_at(vctrl, band=band, used=used):
                return tuning_table(context, (vctrl,), (used,), bands=(band,))[used][band][0]

            known = list(zip(FORCED + (CENTRE,), forced[used][band]))
            vctrl = lock_vctrl(frequency_at, target, known)
            label = f"n{ratio}_{names[chosen]}_to_{names[used]}"
            figures[f"band_{label}"] = band
            figures[f"vctrl_{label}_v"] = vctrl
            locked.append(vctrl)
    figures["vctrl_lowest_v"] = min(locked)
    figures["vctrl_highest_v"] = max(locked)
    return figures
