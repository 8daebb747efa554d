"""Window comparator trips on a slow vctrl ramp both ways, with the bias's vref and ib_window."""
import numpy as np

from chril import measure
from chril.common import BenchError, run_ngspice, write_deck

RECORD = "window_ramp.txt"
COLUMNS = ["ramp_v", "low_v", "high_v"]


def crossings(time, signal, threshold):
    """Times where signal crosses threshold, each with +1 for a rise or -1 for a fall."""
    above = signal >= threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(instant), 1 if above[index + 1] else -1))
    return found


def ramp_direction(time, vctrl, instant):
    """+1 if vctrl rises through instant, -1 if it falls."""
    span = (time[-1] - time[0]) / 100
    before = np.interp(instant - span, time, vctrl)
    after = np.interp(instant + span, time, vctrl)
    if abs(after - before) < 1e-4:
        raise measure.MeasurementError(f"vctrl is not ramping at {instant:g} s")
    return 1 if after > before else -1


def comparator_edges(time, vctrl, output, threshold, name, asserting_direction):
    """vctrl where output asserts and where it releases.

    The output must rise exactly once and fall exactly once. It must rise while
    vctrl moves in asserting_direction (+1 rising, -1 falling) and fall while
    vctrl moves the other way.
    """
    edges = crossings(time, output, threshold)
    rises = [instant for instant, sign in edges if sign > 0]
    falls = [instant for instant, sign in edges if sign < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasurementError(
            f"{name}: {len(rises)} rises and {len(falls)} falls where one of each is expected")
    if ramp_direction(time, vctrl, rises[0]) != asserting_direction:
        raise measure.MeasurementError(f"{name} asserts on the wrong ramp")
    if ramp_direction(time, vctrl, falls[0]) != -asserting_direction:
        raise measure.MeasurementError(f"{name} releases on the wrong ramp")
    return float(np.interp(rises[0], time, vctrl)), float(np.interp(falls[0], time, vctrl))


def trips(time, vctrl, vc_low, vc_high, threshold):
    """Trip, release and hysteresis of both comparators from a ramp once up and once down, in either order."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    vc_low = np.asarray(vc_low, dtype=float)
    vc_high = np.asarray(vc_high, dtype=float)
    if not time.shape == vctrl.shape == vc_low.shape == vc_high.shape or time.size < 2:
        raise measure.MeasurementError("time, vctrl and both outputs must be equal-length arrays")
    trip_high, release_high = comparator_edges(time, vctrl, vc_high, threshold, "vc_high", 1)
    trip_low, release_low = comparator_edges(time, vctrl, vc_low, threshold, "vc_low", -1)
    return {
        "trip_low_v": trip_low,
        "trip_high_v": trip_high,
        "release_low_v": release_low,
        "release_high_v": release_high,
        "hysteresis_low_mv": (release_low - trip_low) * 1e3,
        "hysteresis_high_mv": (trip_high - release_high) * 1e3,
    }


def read_record(path):
    table = measure.read_wrdata(path, COLUMNS)
    return table["time"], table["ramp_v"], table["low_v"], table["high_v"]


def run(context):
    deck = write_deck(context, "window.sp", "window.sp", {})
    figures, seconds = run_ngspice(deck)
    result = trips(*read_record(deck.parent / RECORD), context.vdd / 2)
    for name in ("vref_v", "top_v", "tap_high_v", "tap_low_v", "current_ua"):
        if name not in figures:
            raise BenchError(f"{deck.name}: no figure {name}")
        result[name] = figures[name]
    result["minutes"] = seconds / 60
    return result
