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


def lock_vctrl(frequency_at, target, known, tries=6):
    """vctrl where frequency_at(vctrl) meets target, by log-linear steps from the known (vctrl, f) points."""
    points = list(known)
    for _ in range(tries):
        # secant through the two points nearest the target, because a bracket that keeps a far
        # forced point stalls like regula falsi on the curved tuning
        nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))[:2]
        volts, frequencies = zip(*sorted(nearest))
        vctrl = measure.log_interpolate(volts, frequencies, target)
        vctrl = min(max(vctrl, SEARCH_LIMITS[0]), SEARCH_LIMITS[1])
        frequency = frequency_at(vctrl)
        if abs(frequency / target - 1) < TOLERANCE:
            return vctrl
        if any(abs(vctrl - v) < 1e-4 for v, _ in points):
            raise BenchError(f"{target / 1e6:.0f} MHz lies beyond {vctrl:.3f} V: {sorted(points)}")
        points.append((vctrl, frequency))
    raise BenchError(f"no vctrl for {target / 1e6:.0f} MHz within {tries} runs: {sorted(points)}")


def run(context):
    forced = tuning_table(context, FORCED, (COLD, HOT))
    names = {COLD: "cold", HOT: "hot"}
    figures = {}
    locked = []
    for ratio in RATIOS:
        target = ratio * FREF
        for chosen, used in ((COLD, HOT), (HOT, COLD)):
            band, _ = choose_band({b: tuple(f) for b, f in forced[chosen].items()}, target)

            def frequency_at(vctrl, band=band, used=used):
                return tuning_table(context, (vctrl,), (used,), bands=(band,))[used][band][0]

            known = list(zip(FORCED, forced[used][band]))
            vctrl = lock_vctrl(frequency_at, target, known)
            label = f"n{ratio}_{names[chosen]}_to_{names[used]}"
            figures[f"band_{label}"] = band
            figures[f"vctrl_{label}_v"] = vctrl
            locked.append(vctrl)
    figures["vctrl_lowest_v"] = min(locked)
    figures["vctrl_highest_v"] = max(locked)
    return figures
