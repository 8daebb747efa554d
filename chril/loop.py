"""Transistor loop at 1050 MHz from the band and pump code that the calibration rules pick and the warm ring's lock vctrl."""
import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from chril import fitting, measure, model, pump
from chril.calibration import LADDER, band_rule, trim_code
from chril.common import BANDS, FREF, RATIOS, BenchError, run_ngspice, run_ngspice_cpu, write_deck
from chril.ring import ring_frequency

HOLD_RELEASE = 40e-9
PHASE_LEAD = 2e-9
MODEL_STOP = 4e-6
MATCH_TRIES = 5
MATCH_TOLERANCE = 5e-12
VCTRL_TOLERANCE = 0.3e-3
LOCK_WINDOW = 200e-9
STEPS_PER_CYCLE = 50
# on the drawn ring the lock vctrl sits about 20 mV below, 34 mV above and 56 mV below the ladder's
# log-linear estimate at tt, ss and ff, and the estimate moves whenever the ladder's read does, so a first
# pair that misses the lock is followed by one pair centred on it
WARM_POINTS = (-0.06, -0.02)
# the divide-by-3's start at release pulls bias_p down about 6 mV, which the ring's reference takes 13 ns
# to restore at ss, so each warm record is read from 20 ns after release
WARM_STOP = 90e-9
WARM_SETTLE = 20e-9
WARM_DRIFT = 5e-4
# a fixed count of reference cycles at each corner with no stop rule in the deck, because the tail creeps
# in steps and pauses; in 160-cycle records the error came to rest after 87, 124 and 71 cycles at tt, ss
# and ff, at 6.6 to 8.0 s of one core a cycle, and any other corner, such as a crossing, runs the longest
RECORD_CYCLES = {"tt": 105, "ss": 140, "ff": 90}
ERROR_BOUND = 100e-12
REST_SPREAD = 10e-12
REST_DRIFT = 0.1e-12
REST_CYCLES = 10
# the slope is read over twenty cycles, because at ff the drawn ring's fb edges toggle by up to 4 ps
# from cycle to cycle in lock, which alone gives ten-cycle slopes of 0.3 ps a cycle
REST_DRIFT_CYCLES = 20
# a cycle counts once the record runs this far past its reference edge
CYCLE_COMPLETE = 10.5e-9


def record_cycles(corner):
    return RECORD_CYCLES.get(corner, max(RECORD_CYCLES.values()))


def choose_band(context, target, ladder):
    """Band by the controller's rule from ring runs at both forced points."""
    low, high = ladder
    counts = {}
    for band in BANDS:
        f_low = ring_frequency(context, band, low, f"b{band}_low")
        f_high = ring_frequency(context, band, high, f"b{band}_high")
        counts[band] = (f_low, f_high)
    band, estimates = band_rule(counts, target)
    return band, estimates, counts


def find_vctrl(context, band, target, start, points, tries=6):
    """Log-linear secant search on the ring alone, bounded by a count of runs."""
    volts = [v for v, _ in points]
    freqs = [f for _, f in points]
    vctrl = start
    for attempt in range(tries):
        frequency = ring_frequency(context, band, vctrl, f"b{band}_search{attempt}")
        volts.append(vctrl)
        freqs.append(frequency)
        if abs(frequency / target - 1) < 0.002:
            return vctrl, frequency
        # secant through the two runs nearest the target, because a bracket kept from the far
        # ladder point stalls like regula falsi on the curved tuning
        nearest = sorted(zip(volts, freqs), key=lambda point: abs(math.log(point[1] / target)))[:2]
        vctrl = measure.log_interpolate([v for v, _ in nearest], [f for _, f in nearest], target)
        vctrl = min(max(vctrl, 0.3), 1.5)
    raise BenchError(f"vctrl for {target / 1e6:.0f} MHz not found in {tries} runs: {list(zip(volts, freqs))}")


def warm_point(ring, fb, release, settle=WARM_SETTLE, drift=WARM_DRIFT):
    """Ring frequency from settle after release and the first fb edge's delay from release in ring cycles.

    The frequency is taken over whole divide-by-3 cycles, and its two halves
    must agree within drift, so that a ring still warming up fails.
    """
    ring = np.asarray(ring, dtype=float)
    fb = np.asarray(fb, dtype=float)
    edges = ring[ring > release + settle]
    half = (edges.size - 1) // 6 * 3
    if half < 6:
        raise measure.MeasurementError(f"{edges.size} ring edges after release, 13 needed")
    early = measure.frequency(edges[:half + 1])
    late = measure.frequency(edges[half:2 * half + 1])
    if abs(late / early - 1) > drift:
        raise measure.MeasurementError(f"ring frequency moves {(late / early - 1) * 1e6:.0f} ppm within the record")
    frequency = measure.frequency(edges[:2 * half + 1])
    released = fb[fb > release]
    if released.size == 0:
        raise measure.MeasurementError("no fb edge after release")
    return frequency, (released[0] - release) * frequency


def warm_record(context, band, vctrl, step, label):
    """Frequency and first fb delay in ring cycles of the warm ring at a forced vctrl."""
    band2, band1, band0 = BANDS[band]
    m_sel1, m_sel0 = RATIOS[21]
    deck = write_deck(context, "loop_warm.sp", f"{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0, "m_sel1": m_sel1, "m_sel0": m_sel0,
        "vctrl_set": f"{vctrl:.4f}", "hold_release": f"{HOLD_RELEASE:.3e}", "stop": f"{WARM_STOP:.3e}",
        "step": f"{step:.3e}"})
    deck.write_text(deck.read_text().replace("wrdata warm.txt", f"wrdata {label}.txt"))
    record = deck.parent / f"{label}.txt"
    record.unlink(missing_ok=True)
    run_ngspice(deck)
    wave = measure.read_wrdata(record, ["v(ring_out)", "v(fb)"])
    threshold = context.vdd / 2
    ring = measure.rising_edges(wave["time"], wave["v(ring_out)"], threshold)
    fb = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    try:
        return (vctrl, *warm_point(ring, fb, HOLD_RELEASE))
    except measure.MeasurementError as error:
        raise BenchError(f"{deck.name} at {vctrl:.4f} V: {error}") from None


def warm_records(context, band, volts, step, first):
    """Warm records at each forced vctrl, two processes side by side, labelled from index first."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(warm_record, context, band, vctrl, step, f"loop_warm{first + index}")
                for index, vctrl in enumerate(volts)]
        return [run.result() for run in runs]


def recentred_points(records, target):
    """Forced vctrl of a second warm pair centred on the lock, or None when the lock lies between the records."""
    volts = [vctrl for vctrl, _, _ in records]
    vctrl = measure.log_interpolate(volts, [frequency for _, frequency, _ in records], target)
    if min(volts) <= vctrl <= max(volts):
        return None
    half = (max(volts) - min(volts)) / 2
    return vctrl - half, vctrl + half


def warm_preset(records, target):
    """Lock vctrl of the warm ring by log-linear interpolation, and the first fb delay at that frequency.

    A lock further outside the two points than their spacing fails, as a missed search.
    """
    volts = [vctrl for vctrl, _, _ in records]
    vctrl = measure.log_interpolate(volts, [frequency for _, frequency, _ in records], target)
    spacing = max(volts) - min(volts)
    if not min(volts) - spacing <= vctrl <= max(volts) + spacing:
        raise measure.MeasurementError(f"lock vctrl {vctrl:.4f} V lies far outside the warm points {volts}")
    cycles = float(np.mean([delay for _, _, delay in records]))
    return vctrl, cycles / target


def settling(reference, feedback, bound=100e-12, cycles=10):
    """Settling of the ref-to-fb error into bound, from the first reference edge, with cycles inside after it."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise measure.MeasurementError("no edges to settle")
    usable = reference[reference <= feedback[-1] + 10e-9]
    errors = measure.phase_errors(usable, feedback)
    settled = measure.settling_time(usable, errors, bound)
    inside = np.count_nonzero(usable >= settled)
    if inside < cycles:
        raise measure.MeasurementError(
            f"the record ends {inside} cycles after the error settles, {cycles} are measured")
    return settled - usable[0], usable, errors


def complete_cycles(reference, end, margin=CYCLE_COMPLETE):
    """Reference edges that the record runs margin past, the cycles that the bench reads."""
    reference = np.asarray(reference, dtype=float)
    complete = reference[reference <= end - margin]
    if complete.size == 0:
        raise measure.MeasurementError(f"no reference edge {margin * 1e9:.1f} ns before the record's end")
    return complete


def at_rest(errors, bound=ERROR_BOUND, spread=REST_SPREAD, cycles=REST_CYCLES):
    """Whether the last cycles' errors all lie within bound and within spread of each other."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"{errors.size} phase errors, {cycles} finite ones needed")
    last = errors[-cycles:]
    return bool(np.all(np.abs(last) < bound) and np.ptp(last) < spread)


def tail_drift(errors, cycles=REST_DRIFT_CYCLES):
    """Least-squares slope in s per reference cycle of the last cycles' errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors[-cycles:])):
        raise measure.MeasurementError(f"{errors.size} phase errors, {cycles} finite ones needed")
    return float(np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0])


def resting_drift(errors, limit=REST_DRIFT, cycles=REST_DRIFT_CYCLES):
    """Slope of the last cycles' errors, which must stay under limit a cycle for the record to be at rest."""
    drift = tail_drift(errors, cycles)
    if abs(drift) >= limit:
        raise measure.MeasurementError(f"the last {cycles} errors still move {drift * 1e12:.2f} ps a cycle"
                                       f" after {len(errors)} cycles, not at rest")
    return drift


def rest_cycle(errors, cycles=REST_CYCLES, drift_cycles=REST_DRIFT_CYCLES):
    """Count of reference cycles after which every later record end is at rest, or None if the last is not."""
    errors = np.asarray(errors, dtype=float)
    needed = max(cycles, drift_cycles)
    if errors.size < needed or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"{errors.size} phase errors, {needed} finite ones needed")
    first = None
    for end in range(errors.size, needed - 1, -1):
        head = errors[:end]
        if not (at_rest(head, cycles=cycles) and abs(tail_drift(head, drift_cycles)) < REST_DRIFT):
            break
        first = end
    return first


def model_state(result, lock_times):
    """First ref-to-fb error, vctrl at the first reference edge and mean vctrl over lock_times of a model run."""
    _, _, errors = settling(result["ref"], result["fb"])
    start = float(np.interp(result["ref"][0], result["time"], result["vctrl"]))
    if lock_times.size == 0 or lock_times[-1] > result["time"][-1]:
        raise measure.MeasurementError("the model run ends before the transistor loop's lock window")
    lock = float(np.mean(np.interp(lock_times, result["time"], result["vctrl"])))
    return float(errors[0]), start, lock


def settling_difference_pct(model_settling, transistor_settling):
    if transistor_settling <= 0:
        raise measure.MeasurementError("the transistor loop settled at its first edge, so no ratio")
    return abs(model_settling - transistor_settling) / transistor_settling * 100


def run(context):
    started = time.monotonic()
    target = 21 * FREF
    step = 1 / target / STEPS_PER_CYCLE

    # band by the controller's rule, then the warm ring's lock vctrl near the ladder's estimate
    counts = pump.ladder_counts(context, LADDER)
    band, estimates = band_rule(counts, target)
    estimate = measure.log_interpolate(LADDER, counts[band], target)
    code = trim_code(*counts[band], target)
    records = warm_records(context, band, [estimate + offset for offset in WARM_POINTS], step, 0)
    second = recentred_points(records, target)
    if second is not None:
        records = warm_records(context, band, second, step, len(records))
    vctrl, first_fb = warm_preset(records, target)

    band2, band1, band0 = BANDS[band]
    code2, code1, code0 = (code >> 2) & 1, (code >> 1) & 1, code & 1
    m_sel1, m_sel0 = RATIOS[21]
    reference_first = HOLD_RELEASE + first_fb - PHASE_LEAD
    # half a cycle over the count leaves exactly that many complete cycles
    cycles = record_cycles(context.corner)
    record_end = reference_first + (cycles + 0.5) / FREF
    deck = write_deck(context, "loop.sp", "loop.sp", {
        "band2": band2, "band1": band1, "band0": band0,
        "code2": code2, "code1": code1, "code0": code0,
        "m_sel1": m_sel1, "m_sel0": m_sel0,
        "vctrl_preset": f"{vctrl:.4f}", "hold_release": f"{HOLD_RELEASE:.3e}",
        "ref_first": f"{reference_first:.4e}", "longest": f"{record_end:.4e}", "step": f"{step:.3e}"})

    # the model's fits and its own run from the same preset go on beside the transistor loop
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(run_ngspice_cpu, deck)
        fits = fitting.fit(context, bands=(band,))
        fitting.put_warming(fits, band, [(volts, frequency) for volts, frequency, _ in records])
        first_model = model.preset(context, fits, band, code, 21, vctrl, phase_lead=PHASE_LEAD,
                                   release=HOLD_RELEASE, stop=MODEL_STOP, label="loop_model")
        preset_settled, _, preset_errors = settling(first_model["ref"], first_model["fb"])
        figures, seconds, cpu = transistors.result()
    for name in ("loop.power_mw", "loop.record_us"):
        if name not in figures:
            raise BenchError(f"loop deck printed no {name}")

    wave = measure.read_wrdata(context.folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    threshold = context.vdd / 2
    reference = complete_cycles(measure.rising_edges(wave["time"], wave["v(ref)"], threshold), wave["time"][-1])
    feedback = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    worst, mean, _ = measure.last_cycles_error(reference, feedback, cycles=10)
    # a record that ends before the error settles, or before it comes to rest, stops the bench here
    settled, _, errors = settling(reference, feedback, bound=ERROR_BOUND)
    if not at_rest(errors):
        raise BenchError(f"the record ends with the last {REST_CYCLES} errors spread over"
                         f" {np.ptp(errors[-REST_CYCLES:]) * 1e12:.1f} ps, not at rest")
    drift = resting_drift(errors)

    # the model again from the transistor loop's own state: its first error, its vctrl at that edge
    # and its lock vctrl, which sits off the ring deck's
    # a few runs are needed, because the first up pulse also speeds the ring before fb arrives
    lock_window = wave["time"] >= wave["time"][-1] - LOCK_WINDOW
    transistor_lock = float(np.mean(wave["v(vctrl)"][lock_window]))
    transistor_start = float(np.interp(reference[0], wave["time"], wave["v(vctrl)"]))
    slope = float(fitting.tuning_slope(fits[f"tuning_corner_{band}"], vctrl)) + fits["warming"]["slope"]
    deck_warming = dict(fits["warming"])
    deck_source = fits.sources["warming"]
    warming = dict(deck_warming)
    lead, shift = PHASE_LEAD, 0.0
    state = model_state(first_model, wave["time"][lock_window])
    model_seconds = first_model["seconds"]
    for attempt in range(MATCH_TRIES):
        lead += errors[0] - state[0]
        shift += transistor_start - state[1]
        warming["offset"] += slope * (state[2] - transistor_lock)
        fits.put("warming", dict(warming), deck_source + ", offset moved to the transistor loop's lock vctrl")
        matched = model.preset(context, fits, band, code, 21, vctrl + shift, c1=vctrl + shift, phase_lead=lead,
                               release=HOLD_RELEASE, stop=MODEL_STOP, label=f"loop_model_matched{attempt}")
        model_seconds += matched["seconds"]
        model_settled, _, model_errors = settling(matched["ref"], matched["fb"])
        state = model_state(matched, wave["time"][lock_window])
        if (abs(state[0] - errors[0]) <= MATCH_TOLERANCE and abs(state[1] - transistor_start) <= VCTRL_TOLERANCE
                and abs(state[2] - transistor_lock) <= VCTRL_TOLERANCE):
            break
    else:
        raise BenchError(f"model's first error {state[0] * 1e12:.1f} ps, start and lock vctrl {state[1]:.4f} and"
                         f" {state[2]:.4f} V after {MATCH_TRIES} runs, the transistor loop's {errors[0] * 1e12:.1f} ps,"
                         f" {transistor_start:.4f} and {transistor_lock:.4f} V")

    lines = {
        "phase_error_ps": worst * 1e12,
        "static_phase_error_ps": mean * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "settling_us": settled * 1e6,
        "model_settling_us": model_settled * 1e6,
        "model_initial_phase_error_ps": model_errors[0] * 1e12,
        "model_preset_settling_us": preset_settled * 1e6,
        "model_preset_initial_phase_error_ps": preset_errors[0] * 1e12,
        "settling_difference_pct": settling_difference_pct(model_settled, settled),
        "tail_drift_ps_per_cycle": drift * 1e12,
        "rest_cycles": rest_cycle(errors),
        "power_mw": figures["loop.power_mw"],
        "band": band,
        "code": code,
        "vctrl_preset_v": vctrl,
        "model_ring_preset_mhz": first_model["ring_frequency"] / 1e6,
        "ring_warm_offset_pct": deck_warming["offset"] * 100,
        "model_lock_offset_pct": (warming["offset"] - deck_warming["offset"]) * 100,
        "model_vctrl_shift_mv": shift * 1e3,
        "transistor_lock_vctrl_v": transistor_lock,
        "vctrl_final_v": float(wave["v(vctrl)"][-1]),
        "transistor_record_us": figures["loop.record_us"],
        "transistor_record_cycles": cycles,
        "transistor_reference_first_ns": reference_first * 1e9,
        "transistor_run_minutes": seconds / 60,
        "transistor_cpu_minutes": cpu / 60,
        "model_run_minutes": model_seconds / 60,
        "bench_minutes": (time.monotonic() - started) / 60,
    }
    for band_number, estimate in estimates.items():
        lines[f"estimate_band{band_number}_v"] = estimate
    return lines
