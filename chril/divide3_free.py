"""Divide-by-3's free-running rate once its input stops, biased by the running ring, every band at three vctrl points."""
from concurrent.futures import ThreadPoolExecutor

from chril import measure
from chril.common import (BANDS, RING_MHZ, BenchError, band_alters, corner_key, require_cells, ring_guess, ring_line,
                          run_ngspice, write_deck)

CELLS = ("chril_bias", "chril_ring", "chril_divide3", "chril_counter", "chril_buffer")
UNDRAWN = ("chril_bias", "chril_counter", "chril_buffer")
VCTRL_POINTS = (0.4, 0.875, 1.35)
RELEASE = 22e-9
# out3 periods locked before the stop, so that the hold retimer has released
LOCKED = 5
SETTLING = 1
FREE = 5
# slowest free rate the record still holds, as a fraction of a third of the ring
SLOWEST = 0.5
STEPS_PER_CYCLE = 50
ENABLE_EDGE = 100e-12
GROUPS = 2
REACH = 1.1
COLUMNS = ("v(ring_out)", "v(out3)", "v(inject)")
# ring edges after the stop that the record must hold for SETTLING and FREE periods at the SLOWEST rate
RING_EDGES = round(3 * (SETTLING + FREE) / SLOWEST)

# fastest and slowest of the RING_MHZ lines that list every point, for a corner without its own line
FULL_LINES = [line for line in RING_MHZ.values() if all(any(abs(v - p) < 1e-9 for v in line) for p in VCTRL_POINTS)]
FAST = {band: tuple(max(ring_guess(line, band, v) for line in FULL_LINES) / 1e6 for v in VCTRL_POINTS)
        for band in BANDS}
SLOW = {band: tuple(min(ring_guess(line, band, v) for line in FULL_LINES) / 1e6 for v in VCTRL_POINTS)
        for band in BANDS}


def corner_lines(key):
    """Fastest and slowest ring table for the run: its own RING_MHZ line twice where it lists every point,
    else the envelope FAST and SLOW."""
    line = ring_line(key)
    if line is not None and all(ring_guess(line, band, v) for band in BANDS for v in VCTRL_POINTS):
        own = {band: tuple(ring_guess(line, band, v) / 1e6 for v in VCTRL_POINTS) for band in BANDS}
        return own, own
    return FAST, SLOW


def probe(band, index, fast_table=FAST, slow_table=SLOW):
    fast = fast_table[band][index] * 1e6 * REACH
    slow = slow_table[band][index] * 1e6 / REACH
    inject_stop = RELEASE + 3 * LOCKED / slow
    return {"band": band, "vctrl": VCTRL_POINTS[index],
            "step": 1 / (STEPS_PER_CYCLE * fast),
            "inject_stop": inject_stop,
            "stop": inject_stop + 3 * (SETTLING + FREE) / (SLOWEST * slow)}


def free_rate(table, inject_stop, stop, threshold):
    """Ring frequency and out3's free-running rate after inject stops, the rate 0 where out3 stands still.

    The rate is read over the out3 edges from one period of a third of the ring after the stop to the
    end. Fewer than three edges there, or a last edge more than two of out3's own periods before the
    end, is a divider that stalled.
    """
    missing = [name for name in ("time",) + COLUMNS if name not in table]
    if missing:
        raise measure.MeasurementError(f"no {', '.join(missing)} in the record")
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasurementError(f"record ends at {time[-1] * 1e9:.3f} ns, before the stop at {stop * 1e9:.3f} ns")

    ring = measure.rising_edges(time, table["v(ring_out)"], threshold)
    ring = ring[ring > inject_stop]
    if ring.size < RING_EDGES:
        raise measure.MeasurementError(f"{ring.size} ring edges after the input stopped, under {RING_EDGES}")
    frequency = measure.frequency(ring)
    ring_period = 1 / frequency

    inject = measure.rising_edges(time, table["v(inject)"], threshold)
    late = inject[inject > inject_stop + ring_period]
    if late.size:
        raise measure.MeasurementError(f"inject still rises at {late[0] * 1e9:.3f} ns, after it was stopped")

    out3 = measure.rising_edges(time, table["v(out3)"], threshold)
    out3 = out3[out3 > inject_stop + SETTLING * 3 * ring_period]
    if out3.size < 3:
        return frequency, 0.0
    period = (out3[-1] - out3[0]) / (out3.size - 1)
    if time[-1] - out3[-1] > 2 * period:
        return frequency, 0.0
    return frequency, 1 / period


def control_block(probes, vdd, name="divide3_free"):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for number, point in enumerate(probes):
        falls = point["inject_stop"]
        lines += [""] + band_alters(point["band"], point["vctrl"], vdd) + [
            f"alter @vinject_enable[pwl] = [ 0 {vdd} {falls:.6e} {vdd} {falls + ENABLE_EDGE:.6e} 0 ]",
            f"tran {point['step']:.4e} {point['stop']:.6e}",
            f"wrdata {name}_point_{number}.txt {' '.join(COLUMNS)}",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def run_group(context, number, probes):
    name = f"divide3_free_{number}"
    deck = write_deck(context, "divide3_free.sp", f"{name}.sp", {"release": f"{RELEASE:.4e}"})
    text = deck.read_text().splitlines()
    text = text[:text.index(".control")] + control_block(probes, context.vdd, name)
    deck.write_text("\n".join(text) + "\n")
    paths = [deck.parent / f"{name}_point_{index}.txt" for index in range(len(probes))]
    for path in paths:
        path.unlink(missing_ok=True)
    _, seconds = run_ngspice(deck)
    return [measure.read_wrdata(path, list(COLUMNS)) for path in paths], seconds


def report(probes, results):
    lines = {}
    ratios = []
    for point, (frequency, rate) in zip(probes, results):
        label = f"b{point['band']}_v{point['vctrl']:g}".replace(".", "p")
        ratio = rate / (frequency / 3)
        lines[f"{label}_ring_mhz"] = frequency / 1e6
        lines[f"{label}_free_mhz"] = rate / 1e6
        lines[f"{label}_free_ratio"] = ratio
        ratios.append(ratio)
    lines["free_ratio_least"] = min(ratios)
    lines["free_ratio_greatest"] = max(ratios)
    lines["free_error_greatest_pct"] = 100 * max(abs(ratio - 1) for ratio in ratios)
    return lines


def run(context):
    require_cells(context, CELLS, UNDRAWN)
    fast_table, slow_table = corner_lines(corner_key(context))
    probes = [probe(band, index, fast_table, slow_table) for band in BANDS for index in range(len(VCTRL_POINTS))]

    # alternate points go to each group, so each group holds every band and the groups end together
    groups = [probes[number::GROUPS] for number in range(GROUPS)]
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        done = list(pool.map(lambda item: run_group(context, *item), enumerate(groups)))
    ordered, seconds = [], 0.0
    for number, (tables, spent) in enumerate(done):
        seconds = max(seconds, spent)
        ordered += list(zip(groups[number], tables))
    ordered.sort(key=lambda item: probes.index(item[0]))

    threshold = context.vdd / 2
    results = []
    for point, table in ordered:
        where = f"band {point['band']}, vctrl {point['vctrl']} V"
        try:
            frequency, rate = free_rate(table, point["inject_stop"], point["stop"], threshold)
        except measure.MeasurementError as error:
            raise BenchError(f"{where}: {error}") from None
        if frequency * point["step"] * STEPS_PER_CYCLE > 1 + 1e-9:
            raise BenchError(f"{where}: ring at {frequency / 1e6:.0f} MHz had under {STEPS_PER_CYCLE} steps a period")
        results.append((frequency, rate))
    lines = report([point for point, _ in ordered], results)
    lines["run_minutes"] = seconds / 60
    return lines
