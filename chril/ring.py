"""Ring tuning, range, band overlap and temperature drift with the ring's loop loads."""
import itertools
import math

from chril.common import BenchError, run_ngspice, write_deck

BANDS = (0, 1, 2, 3)
VCTRL_SLOTS = 24
TEMPERATURE_SLOTS = 3
LOW, MIDDLE, HIGH = 0.4, 0.875, 1.35
GRID = (0.4, 0.45, 0.6, 0.75, 0.875, 1.0, 1.1, 1.2, 1.3, 1.35)
SECANT = (0.6, 1.1)
LINEAR_SPAN = (0.45, 1.30)
COLD, HOT = -40, 125

_decks = itertools.count()


def _guess(band, vctrl):
    # near the slowest corner, so that the first run's stop is long enough
    return 0.35e9 * 1.3 ** band * math.exp(0.7 * (vctrl - LOW))


def tuning_table(context, vctrl_points, temperatures=None, bands=BANDS):
    """Frequency in Hz as table[band][i] for vctrl_points[i], or table[temperature][band][i] when temperatures are given."""
    points = sorted(set(float(v) for v in vctrl_points))
    if not points or len(points) > VCTRL_SLOTS:
        raise BenchError(f"between 1 and {VCTRL_SLOTS} vctrl points are needed, not {len(points)}")
    temps = list(temperatures) if temperatures else []
    if len(temps) > TEMPERATURE_SLOTS:
        raise BenchError(f"at most {TEMPERATURE_SLOTS} temperatures in one deck")
    bands = sorted(bands)
    if bands != list(range(bands[0], bands[-1] + 1)) or bands[0] < 0 or bands[-1] > 3:
        raise BenchError(f"bands {bands} are not a run of 0 to 3")

    parameters = {"band_first": bands[0], "band_last": bands[-1],
                  "temp_count": len(temps), "vctrl_count": len(points),
                  "f_guess": f"{_guess(bands[0], points[0]):.4e}"}
    for index in range(TEMPERATURE_SLOTS):
        parameters[f"temp_{index}"] = temps[index] if index < len(temps) else 27
    for index in range(VCTRL_SLOTS):
        parameters[f"vctrl_{index}"] = f"{points[index]:.5f}" if index < len(points) else 0
    deck = write_deck(context, "ring.sp", f"ring_{next(_decks)}.sp", parameters)
    figures, _ = run_ngspice(deck)

    runs = temps or [None]
    table = {}
    for t_index, temperature in enumerate(runs):
        bands_table = {}
        for band in bands:
            row = []
            for v_index in range(len(points)):
                key = f"f_b{band}_t{t_index}_v{v_index}"
                if key not in figures:
                    raise BenchError(f"{deck.name}: no {key} in the log")
                if not figures[key] > 0:
                    raise BenchError(f"{deck.name}: {key} is {figures[key]}")
                row.append(figures[key])
            lookup = dict(zip(points, row))
            bands_table[band] = [lookup[float(v)] for v in vctrl_points]
        table[temperature] = bands_table
    return table if temps else table[None]


def log_value(volts, frequencies, vctrl):
    """Frequency at vctrl, log-linear between the grid points either side."""
    pairs = sorted(zip(volts, frequencies))
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if v0 <= vctrl <= v1:
            if f0 <= 0 or f1 <= 0:
                raise BenchError("frequencies must be positive")
            share = (vctrl - v0) / (v1 - v0)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise BenchError(f"{vctrl} V lies outside the grid {pairs[0][0]} to {pairs[-1][0]} V")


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


def secant_ratios(volts, frequencies, secant=SECANT, span=LINEAR_SPAN):
    """Local d(ln f)/dvctrl of each grid segment inside span, over the secant slope."""
    pairs = sorted(zip(volts, frequencies))
    f_low = log_value(volts, frequencies, secant[0])
    f_high = log_value(volts, frequencies, secant[1])
    slope = (math.log(f_high) - math.log(f_low)) / (secant[1] - secant[0])
    if slope <= 0:
        raise BenchError("the secant slope is not positive")
    ratios = []
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if v0 >= span[0] - 1e-9 and v1 <= span[1] + 1e-9:
            ratios.append((math.log(f1) - math.log(f0)) / (v1 - v0) / slope)
    if not ratios:
        raise BenchError(f"no grid segment inside {span}")
    return ratios


def worst_ratio(ratios):
    return max(ratios, key=lambda ratio: abs(math.log(ratio)) if ratio > 0 else math.inf)


def run(context):
    table = tuning_table(context, GRID)
    drift_table = tuning_table(context, (LOW, MIDDLE, HIGH), (COLD, HOT))
    figures = {}

    ranges = []
    for band in BANDS:
        frequencies = table[band]
        ranges.append((frequencies[0], frequencies[-1]))
        figures[f"f_b{band}_low_mhz"] = frequencies[0] / 1e6
        figures[f"f_b{band}_high_mhz"] = frequencies[-1] / 1e6
        figures[f"span_b{band}"] = frequencies[-1] / frequencies[0]
    figures["f_lowest_mhz"] = min(low for low, _ in ranges) / 1e6
    figures["f_highest_mhz"] = max(high for _, high in ranges) / 1e6

    least, overlaps = band_overlap(ranges)
    figures["overlap_least_pct"] = least
    for band, overlap in enumerate(overlaps):
        figures[f"overlap_b{band}_b{band + 1}_pct"] = overlap
        step = (log_value(GRID, table[band + 1], MIDDLE) / log_value(GRID, table[band], MIDDLE))
        figures[f"step_b{band}_b{band + 1}"] = step

    all_ratios = []
    for band in BANDS:
        ratios = secant_ratios(GRID, table[band])
        all_ratios += ratios
        figures[f"secant_ratio_b{band}_least"] = min(ratios)
        figures[f"secant_ratio_b{band}_most"] = max(ratios)
    figures["secant_ratio_worst"] = worst_ratio(all_ratios)

    cold, hot = drift_table[COLD], drift_table[HOT]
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
