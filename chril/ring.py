"""Ring tuning, range, band overlap and temperature drift with the ring's loop loads."""
import itertools
import math
import os
import re
from collections import namedtuple

from chril import kit, measure
from chril.common import BANDS as BAND_BITS, BenchError, run_ngspice, write_deck

BANDS = (0, 1, 2, 3)
LOW, MIDDLE, HIGH = 0.4, 0.875, 1.35
COLD, HOT = -40, 125

# one run of the ring deck: temperature None keeps the header's; the step and the limit follow the
# frequency of the earlier point given by reference, or guess where reference is None
# the drawn ring's period settles about 12 ns after its first edge at tt and 20 ns at ss, at 0.4 V
START_UP = 22e-9
RECORD = 45e-9
# six periods are two cycles of the divide-by-3, whose pull repeats every third period
PERIODS = 6

Point = namedtuple("Point", "temperature band vctrl reference guess reach floor")

_decks = itertools.count()
_POINTS = re.compile(r"^let point_count .*?^\* end of points$", re.M | re.S)


def guess_frequency(band, vctrl):
    """A frequency near the slowest corner's, so that a first run's limit is long enough."""
    return 0.35e9 * 1.3 ** band * math.exp(0.7 * (vctrl - LOW))


def corner_temperature(context):
    """The corner's own temperature in C, as signoff or chril.kit sets it in the header."""
    if "SIGNOFF_HEADER" not in os.environ:
        return kit.CORNERS[context.corner]["temp"]
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP is {os.environ.get('SIGNOFF_TEMP')!r}, not a temperature") from None


def _compose(name, values, form):
    # a trailing 0 keeps one point a vector, because ngspice can't index a vector of one
    return f"compose {name} values " + " ".join(f"({form % value})" for value in [*values, 0])


def point_frequencies(context, points):
    """Frequency in Hz of each point, run in the given order in one deck, over PERIODS periods from the
    first rising edge after START_UP."""
    if not points:
        raise BenchError("no ring points to run")
    fixed = False
    for index, point in enumerate(points):
        if point.band not in BANDS:
            raise BenchError(f"point {index}: band {point.band} is not one of {BANDS}")
        if point.reference is None:
            if not point.guess or point.guess <= 0:
                raise BenchError(f"point {index}: neither a reference nor a guess")
        elif not 0 <= point.reference < index:
            raise BenchError(f"point {index}: reference {point.reference} is not an earlier point")
        if not (point.reach > 0 and point.floor > 0):
            raise BenchError(f"point {index}: reach and floor must be positive")
        # an option temp can't be undone, so header points go first
        if point.temperature is None and fixed:
            raise BenchError(f"point {index} keeps the header's temperature after a fixed one")
        fixed = fixed or point.temperature is not None

    lines = [
        f"let point_count = {len(points)}",
        _compose("vctrl_values", [p.vctrl for p in points], "%.5f"),
        _compose("band_values", [p.band for p in points], "%d"),
        _compose("temp_values", [27 if p.temperature is None else p.temperature for p in points], "%g"),
        _compose("fixed_values", [p.temperature is not None for p in points], "%d"),
        _compose("reference_values", [-1 if p.reference is None else p.reference for p in points], "%d"),
        _compose("guess_values", [p.guess or 0 for p in points], "%.4e"),
        _compose("reach_values", [p.reach for p in points], "%g"),
        _compose("floor_values", [p.floor for p in points], "%g"),
        f"let start_up = {START_UP:.4e}",
        f"let periods = {PERIODS}",
        "* end of points",
    ]
    deck = write_deck(context, "ring.sp", f"ring_{next(_decks)}.sp", {})
    text, count = _POINTS.subn(lambda _: "\n".join(lines), deck.read_text(), count=1)
    if count != 1:
        raise BenchError("ring.sp has no block of points")
    deck.write_text(text)
    figures, _ = run_ngspice(deck)

    frequencies = []
    for index in range(len(points)):
        key = f"f_{index}"
        if key not in figures:
            raise BenchError(f"{deck.name}: no {key} in the log")
        if not figures[key] > 0:
            raise BenchError(f"{deck.name}: {key} is {figures[key]}")
        frequencies.append(figures[key])
    return frequencies


def ring_frequency(context, band, vctrl, label):
    """Frequency of one loop_ring.sp run at a forced vctrl, over every edge after the start-up."""
    band2, band1, band0 = BAND_BITS[band]
    deck = write_deck(context, "loop_ring.sp", f"ring_{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}", "stop": f"{RECORD:.3e}"})
    run_ngspice(deck)
    wave_file = deck.parent / "ring.txt"
    wave = measure.read_wrdata(wave_file, ["v(ring_out)"])
    wave_file.rename(deck.parent / f"ring_{label}.txt")
    edges = measure.rising_edges(wave["time"], wave["v(ring_out)"], context.vdd / 2)
    edges = edges[edges > START_UP]
    if edges.size < 4:
        raise BenchError(f"{deck.name}: {edges.size} ring edges after start-up, too few")
    return measure.frequency(edges)


def tuning_table(context, vctrl_points, temperatures=None, bands=BANDS):
    """Frequency in Hz as table[band][i] for vctrl_points[i], or table[temperature][band][i] when temperatures are given."""
    volts = sorted(set(float(v) for v in vctrl_points))
    if not volts:
        raise BenchError("no vctrl points")
    temps = list(temperatures) if temperatures else []
    if len(set(temps)) != len(temps):
        raise BenchError(f"temperatures {temps} repeat")
    bands = sorted(bands)
    if not bands or bands != list(range(bands[0], bands[-1] + 1)) or bands[0] < 0 or bands[-1] > 3:
        raise BenchError(f"bands {bands} are not a run of 0 to 3")

    # the step of each run follows the last frequency in its band, the band's first at a new band,
    # and the temperature's first at a new temperature, so each band starts at the lowest vctrl.
    # The first run allows for twice the guess, a new temperature for a change by half
    points = []
    for temperature in temps or [None]:
        temperature_first = len(points)
        for band in bands:
            band_first = len(points)
            for vctrl in volts:
                if not points:
                    step = (None, guess_frequency(bands[0], volts[0]), 2, 1.6)
                elif len(points) == temperature_first:
                    step = (previous_temperature_first, None, 1.6, 1.6)
                elif len(points) == band_first:
                    step = (previous_band_first, None, 1.35, 1.3)
                else:
                    step = (len(points) - 1, None, 1.35, 1.3)
                points.append(Point(temperature, band, vctrl, *step))
            previous_band_first = band_first
        previous_temperature_first = temperature_first
    frequencies = iter(point_frequencies(context, points))

    table = {}
    for temperature in temps or [None]:
        table[temperature] = {}
        for band in bands:
            lookup = {vctrl: next(frequencies) for vctrl in volts}
            table[temperature][band] = [lookup[float(v)] for v in vctrl_points]
    return table if temps else table[None]


def band_overlap(ranges):
    """Least overlap of adjacent bands in percent of the wider span, from (lowest, highest) per band in any order."""
    if len(ranges) < 2:
        raise BenchError("two bands or more are needed for an overlap")
    ordered = sorted(ranges, key=lambda pair: pair[0])
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ordered, ordered[1:]):
        if high_a <= low_a or high_b <= low_b:
            raise BenchError(f"a band's top is not above its bottom: {ordered}")
        wider = max(high_a - low_a, high_b - low_b)
        overlaps.append(100 * (high_a - low_b) / wider)
    return min(overlaps), overlaps


def temperature_drift(cold, hot):
    """Signed change from cold to hot in percent of the cold frequency, and the largest in size."""
    if set(cold) != set(hot) or not cold:
        raise BenchError("cold and hot points differ")
    changes = {}
    for point, f_cold in cold.items():
        if f_cold <= 0 or hot[point] <= 0:
            raise BenchError(f"frequency at {point} is not positive")
        changes[point] = 100 * (hot[point] - f_cold) / f_cold
    worst = max(changes, key=lambda point: abs(changes[point]))
    return changes[worst], changes


def run(context):
    # the corner's own temperature gives the range, and at ss and ff it is one of the drift's ends
    corner = corner_temperature(context)
    temperatures = [corner] + [t for t in (COLD, HOT) if t != corner]
    tables = tuning_table(context, (LOW, MIDDLE, HIGH), temperatures)
    table = tables[corner]
    figures = {}

    ranges = []
    for band in BANDS:
        low, _, high = table[band]
        ranges.append((low, high))
        figures[f"f_b{band}_low_mhz"] = low / 1e6
        figures[f"f_b{band}_high_mhz"] = high / 1e6
        figures[f"span_b{band}"] = high / low
    figures["f_lowest_mhz"] = min(low for low, _ in ranges) / 1e6
    figures["f_highest_mhz"] = max(high for _, high in ranges) / 1e6

    least, overlaps = band_overlap(ranges)
    figures["overlap_least_pct"] = least
    for band, overlap in enumerate(overlaps):
        figures[f"overlap_b{band}_b{band + 1}_pct"] = overlap
        figures[f"step_b{band}_b{band + 1}"] = table[band + 1][1] / table[band][1]

    cold, hot = tables[COLD], tables[HOT]
    changes = {}
    for band in BANDS:
        band_worst, band_changes = temperature_drift(
            {v: f for v, f in zip((LOW, MIDDLE, HIGH), cold[band])},
            {v: f for v, f in zip((LOW, MIDDLE, HIGH), hot[band])})
        figures[f"drift_b{band}_pct"] = band_worst
        changes.update({(band, v): change for v, change in band_changes.items()})
    signed = max(changes.values(), key=abs)
    figures["temperature_drift_pct"] = abs(signed)
    figures["temperature_drift_signed_pct"] = signed
    figures["drift_most_negative_pct"] = min(changes.values())
    figures["drift_most_positive_pct"] = max(changes.values())
    return figures
