import math
import time

import numpy as np

from chril import measure, pump, ring, window
from chril.common import BANDS, FREF, BenchError, run_ngspice, write_deck
from model.linear import loop_figures, sampled_loop_figures

TUNING_POINTS = (0.5, 0.65, 0.95, 1.25, 1.4)
TEMPERATURES = (-40, 27, 125)
CENTRE = 0.875
POLE_BAND = 2
POLE_STEP = (0.8, 0.95)
# the divider is released and the step's frequencies read once the ring has settled from its start-up
HOLD_RELEASE = ring.START_UP
STEP_AT = HOLD_RELEASE + 10e-9
STEP_RECORD = STEP_AT + 30e-9
# the record ends this long after the first fb edge that the band 2 tuning predicts
STEP_FB_MARGIN = 1.5e-9


class Fits(dict):
    """Fitted model parameters by name, with the source of each in sources."""

    def __init__(self):
        super().__init__()
        self.sources = {}

    def put(self, name, value, source):
        self[name] = value
        self.sources[name] = source


# fitting helpers

def fit_tuning(volts, frequencies, degree=3):
    """Coefficients c0..c3 of ln f in powers of (vctrl - 0.875), and the worst fit error as a fraction."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != frequencies.shape or volts.size < degree + 1:
        raise measure.MeasurementError(f"{volts.size} tuning points, {degree + 1} needed")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasurementError("tuning frequencies must be finite and positive")
    if np.any(np.diff(frequencies[np.argsort(volts)]) <= 0):
        raise measure.MeasurementError("tuning is not monotonic in vctrl")
    coefficients = np.polyfit(volts - CENTRE, np.log(frequencies), degree)[::-1]
    error = np.exp(np.polyval(coefficients[::-1], volts - CENTRE)) / frequencies - 1
    return [float(c) for c in coefficients], float(np.max(np.abs(error)))


def tuning_frequency(coefficients, vctrl):
    x = np.asarray(vctrl, dtype=float) - CENTRE
    return np.exp(sum(c * x**k for k, c in enumerate(coefficients)))


def tuning_slope(coefficients, vctrl):
    """Local d(ln f)/dvctrl of a fitted band, per volt."""
    x = np.asarray(vctrl, dtype=float) - CENTRE
    return sum(k * c * x**(k - 1) for k, c in enumerate(coefficients) if k)


def lock_voltage(coefficients, frequency, low=0.2, high=1.6):
    """vctrl at which a fitted band runs at frequency, by bisection."""
    target = math.log(frequency)

    def error(v):
        return math.log(float(tuning_frequency(coefficients, v))) - target

    if error(low) > 0 or error(high) < 0:
        raise measure.MeasurementError(f"{frequency / 1e6:.0f} MHz lies outside the band between {low} and {high} V")
    for _ in range(60):
        middle = (low + high) / 2
        if error(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def fit_pole(edges, step_time, taus=None):
    """Time constant, start and end frequency of a ring whose control steps at step_time.

    Each rising edge is one cycle of phase. Before the step the phase grows
    at f1, after it at f2 - (f2 - f1) exp(-(t - t0)/tau), and tau is found
    by a search with the rest solved by least squares.
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < step_time]
    after = edges[edges >= step_time]
    if before.size < 4 or after.size < 8:
        raise measure.MeasurementError(f"{before.size} edges before and {after.size} after the step, too few")
    f1 = measure.frequency(before)
    phase0 = np.count_nonzero(edges < step_time) - 1 + (step_time - before[-1]) * f1
    cycles = np.arange(before.size, edges.size) - phase0
    elapsed = after - step_time
    taus = np.logspace(-12, -7.5, 451) if taus is None else taus
    best = None
    for tau in taus:
        shape = tau * (1 - np.exp(-elapsed / tau))
        # cycles = f2 * elapsed - (f2 - f1) * shape + offset
        matrix = np.column_stack([elapsed - shape, np.ones_like(elapsed)])
        target = cycles - f1 * shape
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = float(np.sum((matrix @ solution - target)**2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution[0])
    _, tau, f2 = best
    if tau in (taus[0], taus[-1]):
        raise measure.MeasurementError(f"vctrl-to-frequency pole at the search limit ({tau:.3g} s)")
    return float(tau), float(f1), float(f2)


def pulse_width(time, signal, threshold):
    """Width of the last complete high pulse."""
    rises = measure.rising_edges(time, signal, threshold, hysteresis=0)
    falls = measure.falling_edges(time, signal, threshold, hysteresis=0)
    if rises.size == 0:
        raise measure.MeasurementError("no pulse")
    falls = falls[falls > rises[0]]
    pairs = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    if not pairs:
        raise measure.MeasurementError("no complete pulse")
    rise, fall = pairs[-1]
    return float(fall - rise)


# block fits

def model_deck(context, template, name, parameters, runs=None):
    deck = write_deck(context, f"../model/{template}", name, parameters)
    if runs is not None:
        text = deck.read_text()
        if "* runs\n" not in text:
            raise BenchError(f"{template} has no runs marker")
        deck.write_text(text.replace("* runs\n", "\n".join(runs) + "\n", 1))
    return deck


def _band_lines(band, supply):
    lines = []
    for name, bit in zip(("vband2", "vband1", "vband0"), BANDS[band]):
        lines.append(f"alter {name} dc = {bit * supply}")
    return lines


def step_record(table=None):
    """Length of the vctrl step record: just past the first fb edge, from band 2's tuning points, else STEP_RECORD.

    The divide-by-21 gives its first fb edge within 21 ring cycles of the
    release, at the low step frequency up to STEP_AT and the high one after.
    """
    if table is None:
        return STEP_RECORD
    coefficients, _ = fit_tuning(TUNING_POINTS, table)
    low, high = (float(tuning_frequency(coefficients, v)) for v in POLE_STEP)
    cycles = 21 - (STEP_AT - HOLD_RELEASE) * low
    return min(STEP_AT + max(cycles, 0) / high + STEP_FB_MARGIN, STEP_RECORD)


def ring_fit(context, temperatures=None, bands=tuple(BANDS)):
    """Tuning table of the bands (per temperature when asked), the vctrl pole and the divider latencies."""
    started = time.monotonic()
    if temperatures:
        tables = ring.tuning_table(context, TUNING_POINTS, temperatures, bands=bands)
    else:
        tables = {None: ring.tuning_table(context, TUNING_POINTS, bands=bands)}
    stop = step_record(tables[None].get(POLE_BAND)) if None in tables else STEP_RECORD
    fitted = pole_fit(context, stop)
    fitted.update(tables=tables, seconds=time.monotonic() - started)
    return fitted


def pole_fit(context, stop=STEP_RECORD):
    """The ring's vctrl pole, the divider latencies and the first fb edge in ring cycles, from one vctrl step."""
    runs = _band_lines(POLE_BAND, context.vdd)
    low, high = POLE_STEP
    runs += [f"alter @vctrl[pwl] = [ 0 {low} {STEP_AT} {low} {STEP_AT + 10e-12} {high} ]",
             f"tran 5p {stop:.4e}",
             "wrdata step.txt v(ring_out) v(out3) v(fb)"]
    deck = model_deck(context, "fit_ring.sp", "fit_ring.sp", {"hold_release": f"{HOLD_RELEASE:.4e}"}, runs)
    run_ngspice(deck)
    wave = measure.read_wrdata(context.folder / "step.txt", ["v(ring_out)", "v(out3)", "v(fb)"])
    threshold = context.vdd / 2
    ring_edges = measure.rising_edges(wave["time"], wave["v(ring_out)"], threshold)
    out3 = measure.rising_edges(wave["time"], wave["v(out3)"], threshold)
    fb = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    released = fb[fb > HOLD_RELEASE]
    if released.size == 0:
        raise BenchError("fit_ring.sp: no fb edge after hold release")
    ring_period = measure.period(ring_edges[ring_edges > HOLD_RELEASE])
    return {"pole": fit_pole(ring_edges[ring_edges > ring.START_UP], STEP_AT),
            "latency": divider_latency(ring_edges, out3, fb, HOLD_RELEASE),
            "first_fb_cycles": (released[0] - HOLD_RELEASE) / ring_period}


def load_fit(context, r, c1, c2):
    """The other blocks' capacitance on vctrl from the load deck, less C2 and the r-c1 branch."""
    deck = model_deck(context, "fit_load.sp", "fit_load.sp", {"frequency": f"{LOAD_FREQUENCY:.4e}"})
    figures, _ = run_ngspice(deck)
    if "vctrl_capacitance" not in figures:
        raise BenchError("fit_load.sp printed no vctrl_capacitance")
    return vctrl_load(figures["vctrl_capacitance"], LOAD_FREQUENCY, r, c1, c2)


def divider_latency(ring, out3, fb, release, settle=4):
    """Mean delay from a ring edge to the out3 edge it makes, and from out3 to fb, after settle out3 cycles."""
    ring, out3, fb = (np.asarray(x, dtype=float) for x in (ring, out3, fb))
    out3 = out3[out3 > release]
    fb = fb[fb > release]
    if out3.size < settle + 3 or fb.size < 1:
        raise measure.MeasurementError(f"{out3.size} out3 and {fb.size} fb edges after hold release, too few")
    late = out3[settle:]
    previous = np.array([ring[ring < edge][-1] for edge in late])
    ring_period = measure.period(ring[ring > release])
    divide3 = float(np.mean(late - previous))
    counter = float(np.mean([edge - out3[out3 < edge][-1] for edge in fb if np.any(out3 < edge)]))
    if not 0 < divide3 < ring_period or counter <= 0:
        raise measure.MeasurementError(f"divider latencies {divide3:.3g} s and {counter:.3g} s are out of range")
    return divide3, counter


# tuning sweeps over temperature

SWEEP_START = CENTRE
SWEEP_HIGH = 1.4
SWEEP_KNEE = 0.75
SWEEP_LOW = 0.5
# a sweep and a hold are read from the ring's settled start-up, and a sweep rises a few cycles later
SWEEP_SETTLED = ring.START_UP
SWEEP_RISE = SWEEP_SETTLED + 4e-9
SWEEP_RATE = 0.075e9
SWEEP_SLOW_RATE = 0.035e9
SWEEP_DWELL = 1e-9
# slow bands sweep for longer, so the slowest corner still gives enough edges
SWEEP_STRETCH = {0: 1.6, 1: 1.25, 2: 1.0, 3: 1.0}
SWEEP_RELEASE = 3e-9
SWEEP_HOLD = SWEEP_SETTLED + 20e-9
HOLD_STEP = 10e-12
# the earlier 0.2 to 5 ns grid's own points, carried on from 49 ps to 51 ns, so that a ring with more
# capacitance on its starving gates still finds its lag inside the grid
SWEEP_TAUS = 0.2e-9 * 25 ** (np.arange(-28, 111) / 64)
SWEEP_GRID = 1e-12
SWEEP_FIRST_STEP = 15e-12
SWEEP_GROWTH = 1.35
NEWTON_STEPS = 8


def sweep_schedule(hold=None, stretch=1.0):
    """vctrl PWL of one run and the time of its top.

    A sweep is held through the ring's settling, rises to SWEEP_HIGH and falls
    to SWEEP_LOW, slower below SWEEP_KNEE, where the ring's lag grows, with its
    rates divided by stretch. With hold (volts) the run stays there for
    SWEEP_HOLD, long enough for the divider's latency after the settling.
    """
    if hold is not None:
        return [(0.0, hold), (SWEEP_HOLD, hold)], SWEEP_SETTLED
    top = SWEEP_RISE + (SWEEP_HIGH - SWEEP_START) / SWEEP_RATE * stretch
    knee = top + (SWEEP_HIGH - SWEEP_KNEE) / SWEEP_RATE * stretch
    bottom = knee + (SWEEP_KNEE - SWEEP_LOW) / SWEEP_SLOW_RATE * stretch
    volts = [(0.0, SWEEP_START), (SWEEP_RISE, SWEEP_START), (top, SWEEP_HIGH), (knee, SWEEP_KNEE),
             (bottom, SWEEP_LOW), (bottom + SWEEP_DWELL, SWEEP_LOW)]
    return volts, top


def lagged(time, points, tau):
    """A PWL held at its first level before its first point, through a first-order lag of tau, at each time."""
    time = np.asarray(time, dtype=float)
    out = np.empty_like(time)
    level = points[0][1]
    before = time < points[0][0]
    out[before] = level
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        slope = (v1 - v0) / (t1 - t0)
        inside = (time >= t0) & (time < t1)
        elapsed = time[inside] - t0
        offset = level - v0 + slope * tau
        out[inside] = v0 + slope * (elapsed - tau) + offset * np.exp(-elapsed / tau)
        level = v1 - slope * tau + offset * math.exp(-(t1 - t0) / tau)
    t_last, v_last = points[-1]
    after = time >= t_last
    out[after] = v_last + (level - v_last) * np.exp(-(time[after] - t_last) / tau)
    return out


def _phase_fit(edges, grid, x):
    """Offset and ln f coefficients in powers of x for which the integral of f over grid meets edge j at cycle j."""
    cycles = np.arange(edges.size, dtype=float)
    middles = (edges[1:] + edges[:-1]) / 2
    coefficients = np.polyfit(np.interp(middles, grid, x), -np.log(np.diff(edges)), 3)[::-1]
    offset = 0.0
    powers = np.vstack([x**k for k in range(4)])
    steps = np.diff(grid)
    for _ in range(NEWTON_STEPS):
        weighted = powers * np.exp(coefficients @ powers)
        integrals = np.concatenate([np.zeros((4, 1)), np.cumsum((weighted[:, 1:] + weighted[:, :-1]) / 2 * steps, axis=1)],
                                   axis=1)
        columns = [np.interp(edges, grid, row) for row in integrals]
        residual = offset + columns[0] - cycles
        matrix = np.column_stack([np.ones_like(edges)] + columns)
        change, *_ = np.linalg.lstsq(matrix, -residual, rcond=None)
        offset += change[0]
        coefficients = coefficients + change[1:]
    weighted = np.exp(coefficients @ powers)
    phase = np.concatenate([[0.0], np.cumsum((weighted[1:] + weighted[:-1]) / 2 * steps)])
    at_edges = offset + np.interp(edges, grid, phase)
    # the divide-by-3 pulls alternate ring cycles, so the error is taken over three at a time
    return coefficients, float(np.sum((at_edges - cycles)**2)), (at_edges[3:] - at_edges[:-3]) / 3 - 1


def fit_sweep(edges, points, taus=SWEEP_TAUS, settled=SWEEP_SETTLED):
    """Tuning cubic of ln f in (lagged vctrl - 0.875), lag tau, worst error and lagged span of a ring under a vctrl PWL.

    The lagged vctrl is the PWL through the oscillator model's own first-order
    pole, and the fit makes the model's phase meet the ring's rising edges after
    settled, the end of the ring's start-up.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > settled]
    if edges.size < 10:
        raise measure.MeasurementError(f"{edges.size} ring edges after the start-up, 10 needed")
    grid = np.arange(edges[0], edges[-1] + SWEEP_GRID, SWEEP_GRID)

    def trial(tau):
        return (*_phase_fit(edges, grid, lagged(grid, points, tau) - CENTRE), tau)

    trials = [trial(tau) for tau in taus]
    index = min(range(len(trials)), key=lambda i: trials[i][1])
    if index in (0, len(taus) - 1):
        raise measure.MeasurementError(f"vctrl-to-frequency lag at the search limit ({taus[index]:.3g} s)")
    # a parabola in log tau through the best grid point and its neighbours
    logs = np.log(taus[index - 1:index + 2])
    residuals = [trials[i][1] for i in range(index - 1, index + 2)]
    curvature, slope, _ = np.polyfit(logs, residuals, 2)
    best = trials[index]
    if curvature > 0:
        refined = trial(float(np.exp(-slope / (2 * curvature))))
        best = min(best, refined, key=lambda entry: entry[1])
    coefficients, _, errors, tau = best
    span = lagged(edges, points, tau)
    return ([float(c) for c in coefficients], float(tau), float(np.max(np.abs(errors))),
            (float(np.min(span)), float(np.max(span))))


def ring_to_out3(ring, out3, release, settle=2):
    """Mean delay from a ring edge to the out3 edge that follows it, after settle out3 edges from release."""
    ring, out3 = np.asarray(ring, dtype=float), np.asarray(out3, dtype=float)
    late = out3[out3 > release][settle:]
    if late.size < 3:
        raise measure.MeasurementError(f"{late.size} settled out3 edges after hold release, 3 needed")
    delays = np.array([edge - ring[ring < edge][-1] for edge in late if np.any(ring < edge)])
    period = measure.period(ring[ring > release])
    if delays.size < 3 or np.any(delays <= 0) or np.any(delays >= period):
        raise measure.MeasurementError("ring-to-out3 delays are out of range")
    return float(np.mean(delays))


def counter_delay(out3, fb, release):
    """Mean delay from the last out3 edge to each fb edge after release."""
    out3, fb = np.asarray(out3, dtype=float), np.asarray(fb, dtype=float)
    delays = [edge - out3[out3 < edge][-1] for edge in fb[fb > release] if np.any(out3 < edge)]
    if not delays or min(delays) <= 0:
        raise measure.MeasurementError(f"no fb edge with an out3 edge before it after {release * 1e9:.1f} ns")
    return float(np.mean(delays))


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def sweeps(context, plan, label):
    """Run fit_temperature.sp once for each (temperature, band, step, hold) in plan, each from its own operating point.

    A run with hold (volts) keeps vctrl there and one without sweeps it. A step
    of None follows the top frequency of the run before, SWEEP_GROWTH faster.
    Returns each run's ring, out3 and fb edges and its vctrl points, in plan order.
    """
    threshold = context.vdd / 2
    runs = [f"let sweep_step = {SWEEP_FIRST_STEP:.4e}"]
    schedules = []
    for index, (temperature, band, step, hold) in enumerate(plan):
        volts, top = sweep_schedule(hold, SWEEP_STRETCH[band])
        schedules.append(volts)
        runs.append(f"option temp={temperature}")
        runs += _band_lines(band, context.vdd)
        runs.append(f"alter @vctrl[pwl] = [ {pwl(volts)} ]")
        if step is not None:
            runs.append(f"let sweep_step = {step:.4e}")
        runs += [f"tran $&sweep_step {volts[-1][0]:.4e} 0 $&sweep_step",
                 f"wrdata {label}_{index}.txt v(ring_out) v(out3) v(fb)",
                 "let top_first = 0",
                 "let top_last = 0",
                 f"meas tran top_first when v(ring_out)={threshold} rise=1 td={top:.4e}",
                 f"meas tran top_last when v(ring_out)={threshold} rise=4 td={top:.4e}",
                 f"let sweep_step = (top_last - top_first) / (3 * 50 * {SWEEP_GROWTH})",
                 "destroy all"]
    deck = model_deck(context, "fit_temperature.sp", f"{label}.sp", {"hold_release": f"{SWEEP_RELEASE:.4e}"}, runs)
    _, seconds = run_ngspice(deck)
    records = []
    for index, volts in enumerate(schedules):
        wave = measure.read_wrdata(context.folder / f"{label}_{index}.txt", ["v(ring_out)", "v(out3)", "v(fb)"])
        record = {name: measure.rising_edges(wave["time"], wave[f"v({name})"], threshold)
                  for name in ("ring_out", "out3", "fb")}
        record["volts"] = volts
        records.append(record)
    return records, seconds


def sweep_fit(context, fits, plan, label):
    """Run plan through sweeps and put each sweep's tuning, lag and counter latency, and each hold's divide-by-3 latency, into fits."""
    records, seconds = sweeps(context, plan, label)
    for (temperature, band, _, hold), record in zip(plan, records):
        key = f"{temperature:g}_{band}"
        where = f"{label}.sp at {temperature:g} C, band {band}"
        if hold is None:
            if np.any(record["fb"] > SWEEP_RELEASE):
                counter = counter_delay(record["out3"], record["fb"], SWEEP_RELEASE)
                fits.put(f"counter_latency_{key}", counter, f"{where}, out3 edge to fb edge, divide by 7")
            coefficients, tau, error, span = fit_sweep(record["ring_out"], record["volts"])
            fits.put(f"tuning_{key}", coefficients, f"{where}, vctrl swept {SWEEP_START} to {SWEEP_HIGH} to {SWEEP_LOW} V")
            fits.put(f"tau_{key}", tau, where)
            fits.put(f"tuning_error_{key}", error, f"{where}, worst error over three ring cycles")
            fits.put(f"span_{key}", span, f"{where}, lagged vctrl reached")
        else:
            ring = record["ring_out"]
            frequency = measure.frequency(ring[ring > SWEEP_SETTLED])
            divide3 = ring_to_out3(ring, record["out3"], SWEEP_SETTLED)
            fits.put(f"divide3_latency_{key}", divide3, f"{where}, vctrl held at {hold:.3f} V ({frequency / 1e6:.0f} MHz)")
            fits.put(f"hold_frequency_{key}", frequency, f"{where}, vctrl held at {hold:.3f} V")
    return seconds


PUMP_POINTS = (0.4, 0.6, 0.875, 1.1, 1.35)
# far above the filter's zero, where the r-c1 branch adds 1% of c2 to the reading
LOAD_FREQUENCY = 20e6


def vctrl_load(capacitance, frequency, r, c1, c2):
    """Capacitance of the other blocks on vctrl, from the whole node's reading at frequency less the filter's own.

    The r-c1 branch reads as c1 / (1 + (w r c1)^2) at frequency w.
    """
    values = (capacitance, frequency, r, c1, c2)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"vctrl load inputs {values} must be finite and positive")
    omega = 2 * math.pi * frequency
    load = capacitance - c2 - c1 / (1 + (omega * r * c1)**2)
    if not 0 <= load < c2:
        raise BenchError(f"vctrl load {load * 1e12:.3f} pF is outside 0 to C2 ({c2 * 1e12:.3f} pF)")
    return load


def blocks_fit(context):
    """Pump current of each code over vctrl, detector reset pulse, window trips and filter R, C1 and C2."""
    started = time.monotonic()
    currents = np.asarray(pump.pump_currents(context, PUMP_POINTS), dtype=float)
    if currents.shape != (8, len(PUMP_POINTS), 2) or np.any(currents <= 0):
        raise BenchError(f"pump currents of shape {currents.shape} are not (8, {len(PUMP_POINTS)}, 2) and positive")
    volts = np.array(PUMP_POINTS)
    currents_by_code = {code: (volts, currents[code, :, 0], currents[code, :, 1]) for code in range(8)}

    deck = model_deck(context, "fit_blocks.sp", "fit_blocks.sp", {})
    figures, _ = run_ngspice(deck)
    for name in ("resistance", "c1", "c2"):
        if name not in figures:
            raise BenchError(f"fit_blocks.sp printed no {name}")
    load = load_fit(context, figures["resistance"], figures["c1"], figures["c2"])
    folder = context.folder
    threshold = context.vdd / 2
    trips = window.run(context)
    wave = measure.read_wrdata(folder / "pulse.txt", ["v(up)", "v(dn)"])
    pulse = (pulse_width(wave["time"], wave["v(up)"], threshold), pulse_width(wave["time"], wave["v(dn)"], threshold))
    return {"pump": currents_by_code, "window": (trips["trip_low_v"], trips["trip_high_v"]), "pulse": pulse,
            "r": figures["resistance"], "c1": figures["c1"], "c2": figures["c2"], "vctrl_load": load,
            "seconds": time.monotonic() - started}


def pump_at(pump, code, vctrl):
    """Up and down current of a code at vctrl, interpolated in the measured sweep."""
    volts, up, dn = pump[code]
    return float(np.interp(vctrl, volts, up)), float(np.interp(vctrl, volts, dn))


def fit(context, temperatures=None, bands=tuple(BANDS)):
    """Run the block decks at the context's corner and return the model's Fits, with the tuning of the bands given."""
    fits = Fits()
    started = time.monotonic()
    ring = ring_fit(context, temperatures, bands)
    blocks = blocks_fit(context)
    corner = "chril.ring.tuning_table at the corner" if temperatures is None else "chril.ring.tuning_table"

    if tuple(bands) != tuple(BANDS):
        fits.put("tuning_bands", tuple(bands), "bands asked of the fit")
    for temperature, tables in ring["tables"].items():
        key = "corner" if temperature is None else temperature
        for band, frequencies in tables.items():
            coefficients, error = fit_tuning(TUNING_POINTS, frequencies)
            fits.put(f"tuning_{key}_{band}", coefficients, f"{corner}, band {band}, cubic in ln f over {len(TUNING_POINTS)} points")
            fits.put(f"tuning_error_{key}_{band}", error, "largest tuning fit error")
            fits.put(f"table_{key}_{band}", list(frequencies), corner)
    tau, f1, f2 = ring["pole"]
    fits.put("ring_tau", tau, f"ring deck, band {POLE_BAND} vctrl step {POLE_STEP[0]} to {POLE_STEP[1]} V ({f1 / 1e6:.0f} to {f2 / 1e6:.0f} MHz)")
    divide3, counter = ring["latency"]
    fits.put("divide3_latency", divide3, "ring deck, ring edge to out3 edge")
    fits.put("counter_latency", counter, "ring deck, out3 edge to fb edge, divide by 7")
    fits.put("first_fb_cycles", ring["first_fb_cycles"], "ring deck, hold release to the first fb edge in ring cycles, divide by 21")
    put_blocks(fits, blocks)
    fits.put("fit_seconds", time.monotonic() - started, "wall time of the block decks")
    return fits


def put_warming(fits, band, points):
    """Offset and slope of the warm ring's ln f against the band's fitted tuning, from (vctrl, frequency) points.

    The offset is taken at the points' mean vctrl, and the slope, from two or
    more points, corrects the fitted local Kvco near lock. The warm records
    start with the ring's band units uncharged and hold no rise, so both rises
    are zero, and the error is the largest residual of that line.
    """
    if not points:
        raise measure.MeasurementError("no warm ring points")
    volts = np.array([vctrl for vctrl, _ in points], dtype=float)
    offsets = np.array([math.log(frequency / float(tuning_frequency(fits[f"tuning_corner_{band}"], vctrl)))
                        for vctrl, frequency in points])
    centre = float(np.mean(volts))
    slope = 0.0
    if np.ptp(volts) > 0:
        slope = float(np.polyfit(volts - centre, offsets, 1)[0])
    residuals = offsets - np.mean(offsets) - slope * (volts - centre)
    warming = {"offset": float(np.mean(offsets)), "slope": slope, "centre": centre,
               "fast": 0.0, "fast_tau": 10e-9, "slow": 0.0, "slow_tau": 300e-9,
               "error": float(np.max(np.abs(residuals)))}
    listed = ", ".join(f"{vctrl:.4f}" for vctrl, _ in points)
    fits.put("warming", warming, f"warm ring deck at {listed} V in band {band}")
    return warming


def warm_log_offset(warming, vctrl):
    """ln f that the warm ring adds to the fitted tuning at vctrl."""
    return warming["offset"] + warming["slope"] * (vctrl - warming["centre"])


def put_blocks(fits, blocks):
    """Pump, detector, window and filter fits from blocks_fit."""
    fits.put("pump", blocks["pump"], "chril.pump.pump_currents")
    up, dn = blocks["pulse"]
    fits.put("pulse", (up + dn) / 2, f"blocks deck, detector in lock (up {up * 1e12:.0f} ps, dn {dn * 1e12:.0f} ps)")
    fits.put("window_low", blocks["window"][0], "chril.window bench, vc_low asserting on a falling vctrl ramp")
    fits.put("window_high", blocks["window"][1], "chril.window bench, vc_high asserting on a rising vctrl ramp")
    fits.put("r", blocks["r"], "blocks deck, res_high_po w=1.41 l=38.3")
    fits.put("c1", blocks["c1"], "blocks deck, cap_mim_m3_1 as in chril_filter")
    fits.put("c2", blocks["c2"], "blocks deck, cap_mim_m3_1 as in chril_filter")
    fits.put("vctrl_load", blocks["vctrl_load"], f"load deck, the other blocks on vctrl at {CENTRE} V and"
             f" {LOAD_FREQUENCY / 1e6:.0f} MHz, less C2 and the r-c1 branch")


# loop analysis

def loop_point(fits, band, code, vctrl, temperature_key="corner"):
    """Bandwidth, margin and their inputs at one ratio, on the loop sampled at the reference rate.

    The local tuning slope and the code's pump current set the gain, the other
    blocks' load on vctrl adds to C2, and the ring's fitted pole and the two
    dividers' fitted latencies stay in the loop.
    The continuous-time figures without them are returned as well.
    """
    coefficients = fits.get(f"tuning_{temperature_key}_{band}")
    if coefficients is None:
        raise BenchError(f"no tuning fit for band {band}")
    for name in ("ring_tau", "divide3_latency", "counter_latency", "vctrl_load"):
        if name not in fits:
            raise BenchError(f"no {name} fit for the sampled loop")
    slope = float(tuning_slope(coefficients, vctrl))
    up, dn = pump_at(fits["pump"], code, vctrl)
    ip = (up + dn) / 2
    kvco_per_n = slope * FREF
    passives = dict(ip=ip, kvco_per_n=kvco_per_n, r=fits["r"], c1=fits["c1"], c2=fits["c2"] + fits["vctrl_load"])
    delay = fits["divide3_latency"] + fits["counter_latency"]
    figures = sampled_loop_figures(**passives, fref=FREF, ring_tau=fits["ring_tau"], delay=delay)
    continuous = loop_figures(**passives)
    figures.update(ip=ip, slope=slope, kvco_per_n=kvco_per_n, delay=delay, ring_tau=fits["ring_tau"],
                   continuous_phase_margin_deg=continuous["phase_margin_deg"],
                   continuous_bandwidth_hz=continuous["bandwidth_hz"])
    return figures
