"""Divide-by-3 on the ring's own output, every band and five vctrl points, wired as in chril_analog."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from chril import measure
from chril.common import (BANDS, RING_MHZ, BenchError, band_alters, corner_key, require_cells, ring_guess, ring_line,
                          run_ngspice, write_deck)

CELLS = ("chril_bias", "chril_ring", "chril_divide3", "chril_counter", "chril_buffer")
UNDRAWN = ("chril_bias", "chril_counter", "chril_buffer")
VCTRL_POINTS = (0.4, 0.875, 1.1, 1.225, 1.35)
RELEASE = 22e-9
PULL_IN = 4
JUDGED = 10
STEPS_PER_CYCLE = 50
# ring periods either side of three, read by interpolation between the ring's edges
TOLERANCE = 0.1
GROUPS = 2

# a run at a corner that RING_MHZ lists at every point takes its step and record length from that line, so that
# a fast corner does not run the slow corner's record at the fast corner's step; any other corner takes the
# fastest and the slowest of those lines (in MHz by band, then vctrl point)
FULL_LINES = [line for line in RING_MHZ.values() if all(any(abs(v - p) < 1e-9 for v in line) for p in VCTRL_POINTS)]
FAST = {band: tuple(max(ring_guess(line, band, v) for line in FULL_LINES) / 1e6 for v in VCTRL_POINTS)
        for band in BANDS}
SLOW = {band: tuple(min(ring_guess(line, band, v) for line in FULL_LINES) / 1e6 for v in VCTRL_POINTS)
        for band in BANDS}
# guard on both tables, for a corner a little outside them
REACH = 1.1


def periods(table, release, threshold, pull_in=PULL_IN):
    """Ring periods in each out3 period after release and pull-in, and the ring frequency after release.

    Each out3 edge is placed among the ring's rising edges by interpolation, so an out3 edge that
    falls on a ring edge counts the same either side of it. A record whose out3 stopped more than
    two of its own periods before the end gets a zero appended, so a divider that stalls reads as a miss.
    """
    time = table["time"]
    ring = measure.rising_edges(time, table["v(ring_out)"], threshold)
    ring = ring[ring > release]
    if ring.size < 3 * (pull_in + JUDGED) + 2:
        raise measure.MeasurementError(f"{ring.size} ring edges after release, too few to judge")
    out3 = measure.rising_edges(time, table["v(out3)"], threshold)
    out3 = out3[(out3 > ring[0]) & (out3 < ring[-1])][pull_in:]
    position = np.interp(out3, ring, np.arange(ring.size))
    counts = list(np.diff(position))
    frequency = measure.frequency(ring)
    last = out3[-1] if out3.size else release
    if time[-1] - last > 2 * 3 / frequency:
        counts.append(0.0)
    return counts, frequency


def holds(counts):
    """True when at least JUDGED out3 periods were judged and each lasted three ring periods."""
    return len(counts) >= JUDGED and all(abs(count - 3) <= TOLERANCE for count in counts)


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
    return {"band": band, "vctrl": VCTRL_POINTS[index],
            "step": 1 / (STEPS_PER_CYCLE * fast),
            "stop": RELEASE + 3 * (PULL_IN + JUDGED + 2) / slow}


def control_block(probes, vdd, name="divide3_ring"):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for number, point in enumerate(probes):
        lines += [""] + band_alters(point["band"], point["vctrl"], vdd) + [
            f"tran {point['step']:.4e} {point['stop']:.6e}",
            f"wrdata {name}_point_{number}.txt v(ring_out) v(out3)",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def run_group(context, number, probes):
    name = f"divide3_ring_{number}"
    deck = write_deck(context, "divide3_ring.sp", f"{name}.sp", {"release": f"{RELEASE:.4e}"})
    text = deck.read_text().splitlines()
    text = text[:text.index(".control")] + control_block(probes, context.vdd, name)
    deck.write_text("\n".join(text) + "\n")
    paths = [deck.parent / f"{name}_point_{index}.txt" for index in range(len(probes))]
    for path in paths:
        path.unlink(missing_ok=True)
    _, seconds = run_ngspice(deck)
    return [measure.read_wrdata(path, ["v(ring_out)", "v(out3)"]) for path in paths], seconds


def report(probes, results):
    lines = {}
    slipped = 0
    for point, (counts, frequency) in zip(probes, results):
        label = f"b{point['band']}_v{point['vctrl']:g}".replace(".", "p")
        lines[f"{label}_ring_mhz"] = frequency / 1e6
        lines[f"{label}_periods_judged"] = len(counts)
        lines[f"{label}_periods_not_three"] = sum(abs(count - 3) > TOLERANCE for count in counts)
        slipped += not holds(counts)
    lines["points_slipped"] = slipped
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
        try:
            counts, frequency = periods(table, RELEASE, threshold)
        except measure.MeasurementError as error:
            raise BenchError(f"band {point['band']}, vctrl {point['vctrl']} V: {error}") from None
        if frequency * point["step"] * STEPS_PER_CYCLE > 1 + 1e-9:
            raise BenchError(f"band {point['band']}, vctrl {point['vctrl']} V: ring at {frequency / 1e6:.0f} MHz had "
                             f"under {STEPS_PER_CYCLE} steps a period")
        results.append((counts, frequency))
    lines = report([point for point, _ in ordered], results)
    lines["run_minutes"] = seconds / 60
    return lines
