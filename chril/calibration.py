"""The controller's calibration rules: python3 -m chril.calibration prints the trim scale for rtl/chril_control.sv."""
import functools
import math
import sys
from pathlib import Path

import numpy as np

from chril import tables
from chril.common import FREF, RATIOS, ROOT, BenchError
from chril.measure import MeasurementError

LADDER = (0.6, 1.1)
USABLE = (0.45, 1.30)
CENTRE = 0.875

# (1 + code) * g against the target, 755 / 1024 in the controller, so that (1 + code) * lambda = 2.95 /V
TRIM_TARGET = 755 / 1024
TRIM_BIN = 0.03125
TRIM_BINS = 28
SCALE_UNIT = 128
SCALE_LIMIT = 511

# the slope at a lock point is read over +-25 mV, inside the table's 0.40 to 1.35 V
SLOPE_STEP = 0.025
LOCK_RANGE = (0.425, 1.325)
SHAPE_SAMPLES = 2000
TYPICAL = tables.TABLES / "ring_tt.csv"


# raised as both error types, so that a caller catching either one still sees it
class CalibrationError(BenchError, MeasurementError):
    pass


def lock_estimate(f_low, f_high, target):
    """The controller's straight-line vctrl for target between the ladder counts."""
    # the ladder's span is written as 0.5, because 1.1 - 0.6 differs from it in the last bit
    return 0.6 + 0.5 * (target - f_low) / (f_high - f_low)


def band_rule(counts, target):
    """The controller's rule: the band whose lock-voltage estimate lies nearest 0.875 V."""
    estimates = {}
    for band, (f_low, f_high) in counts.items():
        if f_high <= f_low:
            raise BenchError(f"band {band}: frequency does not rise with vctrl")
        estimates[band] = lock_estimate(f_low, f_high, target)
    usable = {band: v for band, v in estimates.items() if USABLE[0] <= v <= USABLE[1]}
    if not usable:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz: estimates {estimates}")
    return min(usable, key=lambda b: abs(usable[b] - CENTRE)), estimates


def trim_bin(estimate):
    return min(max(math.floor((estimate - USABLE[0]) / TRIM_BIN), 0), TRIM_BINS - 1)


def trim_code(f_low, f_high, target, scale=None):
    """The controller's gain trim: (1 + code)(f_high - f_low)/(f_high + f_low) nearest the target scaled by
    the typical ring's secant over its local slope at the estimate, codes 0 to 7, in exact arithmetic."""
    if f_high <= f_low:
        raise CalibrationError("ring frequency does not rise between the forced voltages")
    scale = typical_scale() if scale is None else scale
    if len(scale) != TRIM_BINS:
        raise CalibrationError(f"{len(scale)} trim scale entries, {TRIM_BINS} expected")
    spread = (f_high - f_low) / (f_high + f_low)
    goal = TRIM_TARGET * scale[trim_bin(lock_estimate(f_low, f_high, target))] / SCALE_UNIT
    return min(range(8), key=lambda code: abs((1 + code) * spread - goal))


def interpolate(points, frequencies, vctrl):
    return float(np.exp(np.interp(vctrl, points, np.log(frequencies))))


def lock_point(points, frequencies, frequency):
    logs = np.log(frequencies)
    if not logs[0] <= math.log(frequency) <= logs[-1]:
        return None
    return float(np.interp(math.log(frequency), logs, points))


def shape_scale(points, frequencies):
    """Trim scale entries in 1/128: each bin's mean of 4g over the local slope of ln f at the true lock point,
    over every band and lock frequency whose estimate falls in the bin."""
    sums = np.zeros(TRIM_BINS)
    counts = np.zeros(TRIM_BINS)
    for series in frequencies.values():
        f_low, f_high = (interpolate(points, series, volts) for volts in LADDER)
        spread = (f_high - f_low) / (f_high + f_low)
        for frequency in np.linspace(series[0], series[-1], SHAPE_SAMPLES):
            estimate = lock_estimate(f_low, f_high, frequency)
            vctrl = lock_point(points, series, frequency)
            if vctrl is None or not USABLE[0] <= estimate < USABLE[0] + TRIM_BINS * TRIM_BIN:
                continue
            if not LOCK_RANGE[0] <= vctrl <= LOCK_RANGE[1]:
                continue
            slope = (math.log(interpolate(points, series, vctrl + SLOPE_STEP))
                     - math.log(interpolate(points, series, vctrl - SLOPE_STEP))) / (2 * SLOPE_STEP)
            index = math.floor((estimate - USABLE[0]) / TRIM_BIN)
            sums[index] += 4 * spread / slope
            counts[index] += 1
    filled = np.flatnonzero(counts)
    if filled.size == 0:
        raise CalibrationError("no lock point falls in a trim bin")

    # an empty bin repeats the nearest filled one below it, or the first one
    entries = []
    for index in range(TRIM_BINS):
        source = filled[filled <= index][-1] if index >= filled[0] else filled[0]
        entries.append(min(round(sums[source] / counts[source] * SCALE_UNIT), SCALE_LIMIT))
    return tuple(entries)


@functools.lru_cache(maxsize=None)
def typical_scale(path=TYPICAL):
    points, frequencies = tables.read_table(path)
    return shape_scale(points, frequencies)


def calibrate(points, frequencies, ratios=RATIOS, scale=None):
    """The controller's band, code and estimate for each ratio on a tuning table, with the true lock voltage.

    A ratio that no band reaches is calibration_failed, with band, code and estimate None. The true lock
    voltage is None where the chosen band's table does not reach the target.
    """
    counts = {band: tuple(interpolate(points, series, volts) for volts in LADDER)
              for band, series in frequencies.items()}
    results = {}
    for ratio in ratios:
        target = ratio * FREF
        try:
            band, estimates = band_rule(counts, target)
        except BenchError:
            results[ratio] = dict(band=None, code=None, estimate=None, lock=None, failed=True)
            continue
        results[ratio] = dict(band=band, code=trim_code(*counts[band], target, scale),
                              estimate=estimates[band], lock=lock_point(points, frequencies[band], target),
                              failed=False)
    return results


def verilog_parameter(scale):
    return "{" + ", ".join(f"9'd{entry}" for entry in reversed(scale)) + "}"


def generated(path=TYPICAL):
    """The comment and parameter lines for rtl/chril_control.sv, naming the ring that the table measured."""
    path = Path(path)
    source = tables.read_provenance(path)
    scale = typical_scale(path)
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    return [f"// generated by python3 -m chril.calibration from {shown}",
            "//" + tables.provenance_line(source).removeprefix("#"),
            f"parameter logic [{9 * TRIM_BINS - 1}:0] TRIM_SCALE = {verilog_parameter(scale)}"]


def main(argv):
    try:
        lines = generated(Path(argv[1]) if len(argv) > 1 else TYPICAL)
    except BenchError as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
