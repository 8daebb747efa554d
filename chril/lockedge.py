"""Lock edges of the divide-by-3 against an injection frequency swept around the ring."""
from dataclasses import dataclass, field

import numpy as np

from chril import measure
from chril.common import BenchError, band_alters, corner_key, ring_guess, ring_line, run_ngspice, write_deck

# lock probes keep the ring enable at 1 ns, because the inject phase at release decides a marginal edge.
# The divider is released once the drawn ring has settled, as the controller releases it two reference
# cycles after the ring's enable. Released at 6 ns, during the ring's start-up, it fell into divide-by-2
# at band 0 and 0.4 V 5% under the ring at tt and stayed there
ENABLE = 1e-9
RELEASE = 22e-9
HOLD_FALL = 100e-12
# ring records, enabled at the start and read after the start-up of the slowest corner
RING_ENABLE = 1e-12
RING_START_UP = 22e-9
# first record by band, with steps twice those of RING_STEP, long enough for eight periods of the
# slowest band at 0.4 V at ss after the start-up
RING_FIRST_STOP = {0: 58e-9, 1: 48e-9, 2: 42e-9, 3: 38e-9}
RING_FIRST_SCALE = 2
# ring step by band and vctrl, 55 steps a period of the ff ring below 1.35 V and 50 at it
RING_STEP = {
    (0, 0.4): 35e-12, (0, 0.875): 18e-12, (0, 1.35): 16e-12,
    (1, 0.4): 27e-12, (1, 0.875): 15e-12, (1, 1.35): 12e-12,
    (2, 0.4): 21e-12, (2, 0.875): 12e-12, (2, 1.35): 9e-12,
    (3, 0.4): 16e-12, (3, 0.875): 10e-12, (3, 1.35): 8e-12,
}
# second record, its step and length set from the first record's frequency
RING_REACH = 1.1
RING_PERIODS = 8
RING_EDGES = 4
PULL_IN = 5
WINDOW = 5
# phase spread that a locked out3 keeps over WINDOW periods, in input periods: a rate held 1% off a
# third moves the phase by 0.15 over five periods
PHASE_SPREAD = 0.15
FIRST_OFFSET = 0.05
PROBES = 3
CLEAR = 0.15
STEPS_PER_CYCLE = 50
SOURCE_EDGE = 50e-12
# a tanh of a sine in place of the pulse, with its slope and timing at mid-swing. It sets no
# breakpoints, where each pulse corner cut the step and the integration order
SMOOTH_SOURCE = ["Vphase phase 0 sin(0 1 1e9)", "Bsource source 0 v = {vdd/2}*(1 + tanh(v(phase)))"]


def out3_places(table, release, stop, threshold, window=WINDOW):
    """Places of the last window + 1 out3 edges among the inject edges, in input periods, or None
    when out3 has too few edges after release, stopped before the end, or started before the inject.

    Each out3 edge is placed among the inject edges by interpolation. Counting the inject edges
    inside a period is ambiguous once out3 is retimed onto the inject edges, which puts an out3
    edge within picoseconds of an inject edge.
    """
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasurementError(
            f"record ends at {time[-1] * 1e9:.3f} ns, before the {stop * 1e9:.3f} ns asked for (truncated)")
    inject = measure.rising_edges(time, table["v(inject)"], threshold)
    inject = inject[inject > release]
    if inject.size < 3 * window + 2:
        raise measure.MeasurementError(f"{inject.size} inject edges after release, too few to judge lock")
    input_period = measure.period(inject)
    out3 = measure.rising_edges(time, table["v(out3)"], threshold)
    out3 = out3[(out3 > release) & (out3 < inject[-1])]
    if out3.size < window + 1:
        return None

    # out3 must still be running at the end of the record
    if stop - out3[-1] > 4.5 * input_period:
        return None

    edges = out3[-(window + 1):]
    if edges[0] < inject[0]:
        return None
    return np.interp(edges, inject, np.arange(inject.size))


def locked(table, release, stop, threshold, window=WINDOW, spread=PHASE_SPREAD):
    """True when the last window out3 periods keep a phase to the input within spread input periods.

    An out3 edge's phase is its place among the inject edges less three input periods for each
    out3 period before it. A slip moves the phase by a whole input period, and a rate held d input
    periods a period off three moves it by window * d. An out3 that alternates between
    2.93 and 3.07 input periods, or repeats any short pattern of periods that add to three each,
    keeps its phase and is locked, where a bound on each single period would call it unlocked.
    A mean over the window is not enough, because a divider that slips once per beat can average
    close to three.
    """
    places = out3_places(table, release, stop, threshold, window)
    if places is None:
        return False
    return bool(np.ptp(places - 3 * np.arange(places.size)) <= spread + 1e-9)


def periods_within(table, release, stop, threshold, window, tolerance):
    """True when each of the last window out3 periods spans three input periods within tolerance."""
    places = out3_places(table, release, stop, threshold, window)
    if places is None:
        return False
    return bool(np.all(np.abs(np.diff(places) - 3) <= tolerance))


def inject_to_out3(table, threshold):
    """Mean delay from the last inject edge before each out3 edge, over the final out3 periods."""
    time = table["time"]
    inject = measure.rising_edges(time, table["v(inject)"], threshold)
    out3 = measure.rising_edges(time, table["v(out3)"], threshold)[-WINDOW:]
    delays = []
    for edge in out3:
        before = inject[inject < edge]
        if before.size == 0:
            raise measure.MeasurementError("no inject edge before an out3 edge")
        delays.append(edge - before[-1])
    return float(np.mean(delays))


@dataclass
class Edge:
    sign: int
    good: float = 0.0
    bad: float | None = None
    probes: int = 0

    def next_offset(self, budget=PROBES):
        """Offset of the next probe, None once the edge is settled.

        The first probe goes to CLEAR, where most edges lock. Below CLEAR the
        bracket is halved down to the limit (FIRST_OFFSET), which is taken to
        hold until a probe there fails, so an edge that locks above the limit
        is never probed at it. The steps are (CLEAR - FIRST_OFFSET) / 2**(budget - 2)
        above the limit and FIRST_OFFSET / 2**(budget - 1) below it, those of
        a search of budget probes that starts at the limit and steps out to CLEAR.
        """
        if self.good >= CLEAR:
            return None
        if self.probes == 0:
            return CLEAR
        if self.bad > FIRST_OFFSET:
            low = max(self.good, FIRST_OFFSET)
            resolution = (CLEAR - FIRST_OFFSET) / 2 ** (budget - 2)
        else:
            low = self.good
            resolution = FIRST_OFFSET / 2 ** (budget - 1)
        if self.bad - low > resolution + 1e-9:
            return (low + self.bad) / 2
        if self.good < low:
            return FIRST_OFFSET
        return None

    def record(self, offset, is_locked):
        self.probes += 1
        if is_locked:
            self.good = max(self.good, offset)
        elif self.bad is None or offset < self.bad:
            self.bad = offset


@dataclass
class Point:
    band: int
    vctrl: float
    ring: float = 0.0
    low: Edge = field(default_factory=lambda: Edge(-1))
    high: Edge = field(default_factory=lambda: Edge(+1))

    @property
    def label(self):
        return f"b{self.band}_v{self.vctrl:g}".replace(".", "p")

    def edge_frequency(self, edge):
        return self.ring * (1 + edge.sign * edge.good)


def source_line(period, vdd, smooth=False):
    if not smooth:
        width = period / 2 - SOURCE_EDGE
        return f"alter @vsource[pulse] = [ 0 {vdd} 0 {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {width:.6e} {period:.6e} ]"
    frequency = 1 / period
    gain = 2 / (2 * np.pi * frequency * SOURCE_EDGE)
    phase = -360 * frequency * SOURCE_EDGE / 2
    return f"alter @vphase[sin] = [ 0 {gain:.6e} {frequency:.9e} 0 0 {phase:.6f} ]"


def smooth_source(lines):
    """Deck lines with the pulse source swapped for SMOOTH_SOURCE."""
    found = [number for number, line in enumerate(lines) if line.startswith("Vsource source 0 pulse(")]
    if len(found) != 1:
        raise BenchError(f"{len(found)} pulse lines for the inject source, where one is needed")
    return lines[:found[0]] + SMOOTH_SOURCE + lines[found[0] + 1:]


def control_block(probes, vdd, smooth=False):
    """One .control section that runs every probe of a round in turn."""
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for number, probe in enumerate(probes):
        lines += [""] + band_alters(probe["band"], probe["vctrl"], vdd) + [
            source_line(probe["period"], vdd, smooth),
            f"tran {probe['step']:.4e} {probe['stop']:.6e}",
            f"wrdata probe_{number}.txt {probe['vectors']}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return lines


def run_round(context, name, probes, release, enable=ENABLE, smooth=False):
    """Write one deck for a list of probes, run it and return each probe's waveform table."""
    parameters = {"release": f"{release:.4e}", "enable": f"{enable:.4e}"}
    deck = write_deck(context, "divider.sp", f"{name}.sp", parameters)
    text = deck.read_text().splitlines()
    if ".control" not in text:
        raise BenchError(f"{deck.name}: no .control section to replace")
    if smooth:
        text = smooth_source(text)
    text = text[:text.index(".control")] + control_block(probes, context.vdd, smooth)
    deck.write_text("\n".join(text) + "\n")
    for number in range(len(probes)):
        (deck.parent / f"probe_{number}.txt").unlink(missing_ok=True)
    _, seconds = run_ngspice(deck)
    tables = []
    for number, probe in enumerate(probes):
        path = deck.parent / f"probe_{number}.txt"
        table = measure.read_wrdata(path, ["v(inject)", "v(out3)"])
        path.rename(deck.parent / f"{name}_probe_{number}.txt")
        tables.append(table)
    return tables, seconds


def running_frequency(time, wave, threshold):
    """Ring frequency from the edges after the start-up."""
    edges = measure.rising_edges(time, wave, threshold)
    edges = edges[edges > RING_START_UP]
    if edges.size < RING_EDGES:
        raise measure.MeasurementError(f"{edges.size} ring edges after start-up, too few")
    return measure.frequency(edges)


def ring_probe(point, step, stop):
    return {"band": point.band, "vctrl": point.vctrl, "period": 1e-9, "step": step, "stop": stop,
            "vectors": "v(inject) v(out3) v(ring_out)"}


def ring_round(context, name, points, probes, smooth=False):
    """Frequency of each point's ring, with hold asserted so that the divider's kicks stay off its bias."""
    tables, seconds = run_round(context, name, probes, release=1.0, enable=RING_ENABLE, smooth=smooth)
    frequencies = []
    for point, table in zip(points, tables):
        if "v(ring_out)" not in table:
            raise BenchError(f"{name} round wrote no v(ring_out)")
        try:
            frequencies.append(running_frequency(table["time"], table["v(ring_out)"], context.vdd / 2))
        except measure.MeasurementError as error:
            raise BenchError(f"{point.label}: {error}") from None
    return frequencies, seconds


def listed_guesses(context, points):
    """Each point's ring frequency from RING_MHZ at the run's corner, or None unless it lists every point."""
    line = ring_line(corner_key(context))
    guesses = [ring_guess(line, point.band, point.vctrl) for point in points]
    return None if any(guess is None for guess in guesses) else guesses


def ring_frequencies(context, points, smooth=False):
    """Ring frequency of every point, from a record whose step follows a first guess of its frequency.

    The guess is the corner's RING_MHZ line where it lists every point; elsewhere a first record
    at twice the steps of RING_STEP gives it. The record runs STEPS_PER_CYCLE * RING_REACH steps
    a period of the guess, for RING_PERIODS periods after the start-up, and its frequency must
    still leave STEPS_PER_CYCLE steps a period.
    """
    guesses, seconds = listed_guesses(context, points), 0.0
    if guesses is None:
        first = [ring_probe(p, RING_STEP[p.band, p.vctrl] * RING_FIRST_SCALE, RING_FIRST_STOP[p.band])
                 for p in points]
        guesses, seconds = ring_round(context, "ring_first", points, first, smooth)
    probes = [ring_probe(p, 1 / (STEPS_PER_CYCLE * RING_REACH * guess), RING_START_UP + (RING_PERIODS + 1.5) / guess)
              for p, guess in zip(points, guesses)]
    frequencies, spent = ring_round(context, "ring", points, probes, smooth)
    for point, probe, frequency in zip(points, probes, frequencies):
        point.ring = frequency
        steps = 1 / (frequency * probe["step"])
        if steps < STEPS_PER_CYCLE:
            raise BenchError(f"{point.label}: ring at {frequency / 1e6:.0f} MHz had {steps:.1f} steps a period,"
                             f" under {STEPS_PER_CYCLE}")
    return seconds + spent


def lock_probe(point, frequency):
    period = 1 / frequency
    return {"band": point.band, "vctrl": point.vctrl, "period": period,
            "step": period / STEPS_PER_CYCLE,
            "stop": RELEASE + 3 * (PULL_IN + WINDOW) * period,
            "vectors": "v(inject) v(out3) i(vdivider)"}


def sweep(context, points, target=None, rounds=PROBES, smooth=False):
    """Ring frequency at each point, then both lock edges in a number of rounds.

    With target (Hz), the first lock round also drives the point whose ring
    lies nearest it at exactly that frequency, for latency and power.
    smooth drives every round from SMOOTH_SOURCE.
    """
    seconds = ring_frequencies(context, points, smooth)
    threshold = context.vdd / 2
    extra = {}
    # an edge below the limit takes the limit, CLEAR and every step of both brackets
    for round_number in range(2 * rounds - 1):
        probes, owners = [], []
        for point in points:
            for edge in (point.low, point.high):
                offset = edge.next_offset(rounds)
                if offset is None:
                    continue
                probes.append(lock_probe(point, point.ring * (1 + edge.sign * offset)))
                owners.append((edge, offset))
        if not probes:
            break
        if target and round_number == 0:
            nearest = min(points, key=lambda p: abs(np.log(p.ring / target)))
            # a corner whose ring passes no nearer than 3% is driven at its own ring frequency
            if abs(nearest.ring / target - 1) > 0.03:
                target = nearest.ring
            probes.append(lock_probe(nearest, target))
        tables, spent = run_round(context, f"lock_{round_number}", probes, RELEASE, smooth=smooth)
        seconds += spent
        for (edge, offset), probe, table in zip(owners, probes, tables):
            edge.record(offset, locked(table, RELEASE, probe["stop"], threshold))
        if target and round_number == 0:
            extra = timing(tables[-1], probes[-1], nearest, target, context.vdd)
    return seconds, extra


def timing(table, probe, point, target, vdd):
    threshold = vdd / 2
    if not locked(table, RELEASE, probe["stop"], threshold):
        raise BenchError(f"{point.label}: not locked at {target / 1e6:.0f} MHz, so no latency or power")
    out3 = measure.rising_edges(table["time"], table["v(out3)"], threshold)
    first = out3[out3 > RELEASE][0]
    window = table["time"] >= out3[-(WINDOW + 1)]
    current = np.trapezoid(table["i(vdivider)"][window], table["time"][window])
    span = table["time"][window][-1] - table["time"][window][0]
    return {
        "power_band": point.band,
        "power_vctrl_v": point.vctrl,
        "power_inject_mhz": target / 1e6,
        "power_mw": -current / span * vdd * 1e3,
        "release_latency_ns": (first - RELEASE - HOLD_FALL / 2) * 1e9,
        "inject_latency_ns": inject_to_out3(table, threshold) * 1e9,
    }
