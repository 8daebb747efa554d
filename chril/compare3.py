"""Highest dividing input and power at 1050 MHz of the standard-cell and the relaxation divide-by-3.

python3 -m chril.compare3 [--schematic-cells] CORNER ... runs outside CI on the extracted netlists in
build/extracted (make divider-compare) and writes build/compare3/CORNER/ and build/compare3/results.csv.
"""
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from chril import kit, lockedge, measure
from chril.calibration import LADDER, band_rule
from chril.common import FREF, ROOT, BenchError, band_alters, run_ngspice, write_deck
from chril.loop import find_vctrl
from chril.pump import ladder_counts

OUT = ROOT / "build" / "compare3"
EXTRACTED = ROOT / "build" / "extracted"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TARGET = 21 * FREF
# the release of the recorded comparison runs, earlier than the divider benches' release after the ring settles
RELEASE = 6e-9
PULL_IN = 5
COUNT = 10
STEPS_PER_CYCLE = 50
PERIOD_TOLERANCE = 0.10
MEAN_TOLERANCE = 0.005
RESOLUTION = 20e6
# absolute for the flops, which divide from DC, and from the ring's own frequency for the relaxation
# divider, which divides only in a band around its free-running rate
CELL_FREQUENCIES = (0.5e9, 0.75e9, 1.0e9, 1.25e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9, 4.0e9, 5.0e9)
RELAXATION_OFFSETS = (0.0, 0.05, 0.10, 0.15, 0.20, 0.30, 0.45)
# the top of the ring's range, where the divider bench sets its bias for the upper lock edge
TOP = (3, 1.35)
VECTORS = "v(inject) v(out3) i(vdivider) i(vdrive)"


class Context:
    """A run folder and netlists for one corner, laid out as chril.common.Context."""

    def __init__(self, corner, folder, netlists):
        self.name = "compare3"
        self.corner = corner
        self.folder = folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = folder / "header.spice"
        self.header.write_text(kit.header(corner))
        self.netlists = netlists
        self.vdd = kit.CORNERS[corner]["vdd"]
        for path in [self.header, *netlists]:
            if not path.is_file():
                raise BenchError(f"missing input {path}")


def read_probe(path):
    return measure.read_wrdata(path, VECTORS.split())


def divides_by_three(table, stop, threshold, count=COUNT):
    """True when each of the last count output periods holds three input edges and lasts about three
    input periods, and together they last three times count input periods.

    A period may stray by PERIOD_TOLERANCE, because the counter's input load moves with its state
    and shifts the flops' output edges by up to 20 ps (3.4% of the input period at ff and 1750 MHz).
    """
    if not lockedge.periods_within(table, RELEASE, stop, threshold, count, 3 * PERIOD_TOLERANCE):
        return False
    time = table["time"]
    inject = measure.rising_edges(time, table["v(inject)"], threshold)
    out3 = measure.rising_edges(time, table["v(out3)"], threshold)
    span = out3[-1] - out3[-(count + 1)]
    return abs(span / (3 * count * measure.period(inject[inject > RELEASE])) - 1) <= MEAN_TOLERANCE


def supply_power(table, count, vdd, current="i(vdivider)"):
    """Mean supply power in W over the last count output periods."""
    time = table["time"]
    out3 = measure.rising_edges(time, table["v(out3)"], vdd / 2)
    if out3.size < count + 1:
        raise measure.MeasurementError(f"{out3.size} output edges, {count + 1} needed for power")
    start, end = out3[-(count + 1)], out3[-1]
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    charge = np.trapezoid(np.interp(times, time, table[current]), times)
    return -charge / (end - start) * vdd


def bracket(results):
    """Highest frequency that divides with every lower one, and the lowest that fails above it.

    results maps frequency to whether it divides by 3. A pass above the first
    failure is left out, because a divider that has once failed is not trusted
    higher up.
    """
    ordered = sorted(results.items())
    if not ordered:
        raise measure.MeasurementError("no frequencies run")
    if not ordered[0][1]:
        raise measure.MeasurementError(f"no divide-by-3 at the lowest frequency, {ordered[0][0] / 1e6:.1f} MHz")
    good, bad = ordered[0][0], None
    for frequency, divides in ordered:
        if not divides:
            bad = frequency
            break
        good = frequency
    return good, bad


def probe(frequency, alters=()):
    period = 1 / frequency
    return {"frequency": frequency, "alters": list(alters), "step": period / STEPS_PER_CYCLE,
            "stop": RELEASE + 3 * (PULL_IN + COUNT) * period}


def control(probes, vdd):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for number, entry in enumerate(probes):
        lines += ["", *entry["alters"], lockedge.source_line(1 / entry["frequency"], vdd),
                  f"tran {entry['step']:.4e} {entry['stop']:.6e}",
                  f"wrdata probe_{number}.txt {VECTORS}", "destroy all"]
    return lines + [".endc", ".end"]


def run_probes(context, template, name, probes, parameters=None):
    deck = write_deck(context, template, f"{name}.sp", parameters or {})
    text = deck.read_text().splitlines()
    text = text[:text.index(".control")] + control(probes, context.vdd)
    deck.write_text("\n".join(text) + "\n")
    for number in range(len(probes)):
        (deck.parent / f"probe_{number}.txt").unlink(missing_ok=True)
    _, seconds = run_ngspice(deck)
    tables = []
    for number in range(len(probes)):
        path = deck.parent / f"probe_{number}.txt"
        table = read_probe(path)
        path.rename(deck.parent / f"{name}_probe_{number}.txt")
        tables.append(table)
    return tables, seconds


class Divider:
    """One divider's deck, probes and search at one corner."""

    def __init__(self, context, template, parameters=None):
        self.context = context
        self.template = template
        self.parameters = parameters or {}
        self.results = {}
        self.seconds = 0.0
        self.rounds = 0

    def run(self, probes):
        tables, seconds = run_probes(self.context, self.template, f"round_{self.rounds}", probes, self.parameters)
        self.rounds += 1
        self.seconds += seconds
        return tables

    def judge(self, frequencies, alters=(), extra=()):
        probes = [probe(frequency, alters) for frequency in frequencies] + list(extra)
        tables = self.run(probes)
        threshold = self.context.vdd / 2
        for entry, table in zip(probes[:len(frequencies)], tables):
            self.results[entry["frequency"]] = divides_by_three(table, entry["stop"], threshold)
        return tables[len(frequencies):]

    def search(self, frequencies, alters=(), extra=()):
        """Runs the fixed list (with any extra probes), then bisects to RESOLUTION."""
        extra_tables = self.judge(frequencies, alters, extra)
        good, bad = bracket(self.results)
        while bad is not None and bad - good > RESOLUTION:
            self.judge([(good + bad) / 2], alters)
            good, bad = bracket(self.results)
        return good, bad, extra_tables


def power_figures(table, entry, vdd):
    """Power at the target input, marked when the output there is not a divide-by-3."""
    return {"divides_at_target": divides_by_three(table, entry["stop"], vdd / 2),
            "power_mw": supply_power(table, COUNT, vdd) * 1e3,
            "drive_power_mw": supply_power(table, COUNT, vdd, "i(vdrive)") * 1e3}


def cells_corner(corner, schematic=False):
    started = time.monotonic()
    if schematic:
        netlists = [ROOT / "compare" / "chril_divide3_cells.spice", Path(os.environ["PDK_ROOT"]) / KIT_CELLS]
    else:
        netlists = [EXTRACTED / "chril_divide3_cells.spice"]
    source = "schematic" if schematic else "extracted"
    context = Context(corner, OUT / corner / f"cells_{source}", [ROOT / "ip" / "chril_counter.spice", *netlists])
    divider = Divider(context, "compare3_cells.sp")
    power_probe = probe(TARGET)
    good, bad, (power_table,) = divider.search(CELL_FREQUENCIES, extra=[power_probe])
    row = {"corner": corner, "divider": "cells", "source": source, "edge_mhz": good / 1e6,
           "first_fail_mhz": bad / 1e6 if bad else None, "ring_mhz": None, "band": None, "vctrl_v": None}
    row.update(power_figures(power_table, power_probe, context.vdd))
    row.update(ngspice_minutes=divider.seconds / 60, wall_minutes=(time.monotonic() - started) / 60)
    return row


def ring_netlist():
    """The ring's extraction; the ring is drawn, so its schematic is never simulated here."""
    extracted = EXTRACTED / "chril_ring.spice"
    if not extracted.is_file():
        raise BenchError(f"the ring is drawn but {extracted} is missing: run signoff extract signoff/chril_ring.toml chril_ring")
    return extracted


def relaxation_corner(corner):
    started = time.monotonic()
    schematics = [ROOT / "ip" / f"{leaf}.spice" for leaf in ("chril_bias", "chril_buffer", "chril_counter")]
    context = Context(corner, OUT / corner / "relaxation_extracted",
                      [*schematics, ring_netlist(), EXTRACTED / "chril_divide3.spice"])

    # the ring at the top of its range, by the divider bench's ring round
    point = lockedge.Point(*TOP)
    seconds = lockedge.ring_frequencies(context, [point])

    # band and vctrl for 1050 MHz, by the loop bench's band rule and the ring's secant search
    counts = ladder_counts(context, LADDER)
    band, _ = band_rule(counts, TARGET)
    estimate = measure.log_interpolate(LADDER, counts[band], TARGET)
    vctrl, ring_at_bias = find_vctrl(context, band, TARGET, estimate, list(zip(LADDER, counts[band])))

    divider = Divider(context, "compare3_relaxation.sp",
                      {"release": f"{RELEASE:.4e}", "enable": f"{lockedge.ENABLE:.4e}"})
    divider.seconds = seconds
    power_probe = probe(TARGET, band_alters(band, round(vctrl, 4), context.vdd))
    frequencies = [point.ring * (1 + offset) for offset in RELAXATION_OFFSETS]
    good, bad, (power_table,) = divider.search(frequencies, band_alters(*TOP, context.vdd), [power_probe])
    row = {"corner": corner, "divider": "relaxation", "source": "extracted", "edge_mhz": good / 1e6,
           "first_fail_mhz": bad / 1e6 if bad else None, "ring_mhz": point.ring / 1e6, "band": band,
           "vctrl_v": round(vctrl, 4), "ring_at_bias_mhz": ring_at_bias / 1e6}
    row.update(power_figures(power_table, power_probe, context.vdd))
    row.update(ngspice_minutes=divider.seconds / 60, wall_minutes=(time.monotonic() - started) / 60)
    return row


FIELDS = ["corner", "divider", "source", "edge_mhz", "first_fail_mhz", "ring_mhz", "band", "vctrl_v",
          "ring_at_bias_mhz", "divides_at_target", "power_mw", "drive_power_mw", "ngspice_minutes", "wall_minutes"]


def main(argv):
    schematic = "--schematic-cells" in argv
    corners = [word for word in argv[1:] if not word.startswith("--")] or ["ss", "ff"]
    unknown = [corner for corner in corners if corner not in kit.CORNERS]
    if unknown:
        print(f"unknown corner {unknown[0]}", file=sys.stderr)
        return 2
    jobs = []
    for corner in corners:
        jobs.append((cells_corner, corner, False))
        if schematic:
            jobs.append((cells_corner, corner, True))
        jobs.append((relaxation_corner, corner))
    rows = []
    failed = False
    # two ngspice runs side by side at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(job[0], *job[1:]) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                rows.append(future.result())
            except (BenchError, measure.MeasurementError) as error:
                print(f"{job[0].__name__} {job[1]} failed: {error}", file=sys.stderr)
                failed = True
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'corner':6} {'divider':10} {'source':9} {'edge MHz':>9} {'fails MHz':>9} {'power mW':>9}"
          f" {'drive mW':>9} {'band':>4} {'vctrl':>6} {'minutes':>7}")
    for row in rows:
        fails = f"{row['first_fail_mhz']:.0f}" if row["first_fail_mhz"] else "none"
        band = "" if row["band"] is None else str(row["band"])
        vctrl = "" if row["vctrl_v"] is None else f"{row['vctrl_v']:.3f}"
        # power where the output is not a divide-by-3 is printed in brackets
        power = f"{row['power_mw']:.3f}" if row["divides_at_target"] else f"({row['power_mw']:.3f})"
        print(f"{row['corner']:6} {row['divider']:10} {row['source']:9} {row['edge_mhz']:9.0f} {fails:>9}"
              f" {power:>9} {row['drive_power_mw']:9.3f} {band:>4} {vctrl:>6} {row['wall_minutes']:7.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
