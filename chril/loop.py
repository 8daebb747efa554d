"""Transistor loop at 1050 MHz from the band and vctrl that the calibration rule picks."""
import math
import time

import numpy as np

from chril import measure, model
from chril.common import BANDS, FREF, RATIOS, BenchError, run_ngspice, write_deck

CODE = 4
HOLD_RELEASE = 40e-9
PHASE_LEAD = 2e-9
MODEL_STOP = 4e-6
MATCH_TRIES = 5
MATCH_TOLERANCE = 5e-12
VCTRL_TOLERANCE = 0.3e-3
LOCK_WINDOW = 200e-9
WARMING_RECORD = 400e-9
# the sizing run starts from a 2 ns lead, and the transistor loop's first error lands up to about 1 ns away
RECORD_MARGIN = 1.5


def ring_frequency(context, band, vctrl, label):
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "loop_ring.sp", f"ring_{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}"})
    run_ngspice(deck)
    wave_file = deck.parent / "ring.txt"
    wave = measure.read_wrdata(wave_file, ["v(ring_out)"])
    wave_file.rename(deck.parent / f"ring_{label}.txt")
    edges = measure.rising_edges(wave["time"], wave["v(ring_out)"], context.vdd / 2)
    # the first 8 ns hold the start-up from the enable step
    edges = edges[edges > 8e-9]
    if edges.size < 4:
        raise BenchError(f"{deck.name}: {edges.size} ring edges after start-up, too few")
    return measure.frequency(edges)


def band_rule(counts, target):
    """The controller's rule: the band whose lock-voltage estimate lies nearest 0.875 V."""
    estimates = {}
    for band, (f_low, f_high) in counts.items():
        if f_high <= f_low:
            raise BenchError(f"band {band}: frequency does not rise with vctrl")
        estimates[band] = 0.6 + 0.5 * (target - f_low) / (f_high - f_low)
    usable = {band: v for band, v in estimates.items() if 0.45 <= v <= 1.30}
    if not usable:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz: estimates {estimates}")
    return min(usable, key=lambda b: abs(usable[b] - 0.875)), estimates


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


def record_stop(first_reference, model_settling, cycles=10, margin=RECORD_MARGIN):
    """Transistor run length: margin times the model's settling and the measured cycles after the first reference edge."""
    if model_settling < 0:
        raise measure.MeasurementError(f"negative settling time {model_settling:.3g} s")
    return first_reference + margin * model_settling + (cycles + 1) / FREF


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
    # the forcing ladder hangs from the buffered vref
    ladder = (0.6, 1.1)
    band, estimates, counts = choose_band(context, target, ladder)
    f_low, f_high = counts[band]
    start = ladder[0] + (ladder[1] - ladder[0]) * (target - f_low) / (f_high - f_low)
    vctrl, f_preset = find_vctrl(context, band, target, start,
                                 [(ladder[0], f_low), (ladder[1], f_high)])

    # model first, from the same codes, vctrl and phase lead, to size the transistor record
    # the divide-by-3's pull on the ring eases for about a microsecond after release, which the model takes
    # from a ring record at the preset
    fits = model.fit(context, bands=(band,))
    edges = model.warming_record(context, band, vctrl, HOLD_RELEASE, HOLD_RELEASE + WARMING_RECORD, 1 / target / 50)
    model.put_warming(fits, edges, band, vctrl, HOLD_RELEASE)
    sizing = model.preset(context, fits, band, CODE, 21, vctrl, phase_lead=PHASE_LEAD,
                          release=HOLD_RELEASE, stop=MODEL_STOP, label="loop_model")
    sizing_settled, _, sizing_errors = settling(sizing["ref"], sizing["fb"])

    band2, band1, band0 = BANDS[band]
    code2, code1, code0 = (CODE >> 2) & 1, (CODE >> 1) & 1, CODE & 1
    m_sel1, m_sel0 = RATIOS[21]
    # the transistor reference goes where the model's goes, 2 ns ahead of the fitted first fb edge
    transistor_lead = HOLD_RELEASE + 1 / FREF - sizing["ref_first"]
    stop = record_stop(sizing["ref_first"], sizing_settled)
    deck = write_deck(context, "loop.sp", "loop.sp", {
        "band2": band2, "band1": band1, "band0": band0,
        "code2": code2, "code1": code1, "code0": code0,
        "m_sel1": m_sel1, "m_sel0": m_sel0,
        "vctrl_preset": f"{vctrl:.4f}", "stop": f"{stop:.4e}",
        "hold_release": f"{HOLD_RELEASE:.3e}", "phase_lead": f"{transistor_lead:.4e}",
        "step": f"{1 / target / 50:.3e}"})
    figures, seconds = run_ngspice(deck)
    if "loop.power_mw" not in figures:
        raise BenchError("loop deck printed no power")

    wave = measure.read_wrdata(context.folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    threshold = context.vdd / 2
    reference = measure.rising_edges(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    worst, mean, _ = measure.last_cycles_error(reference, feedback, cycles=10)
    # a record that ends before the error settles stops the bench here
    settled, _, errors = settling(reference, feedback)

    # the model again from the transistor loop's own state: its first error, its vctrl at that edge,
    # which sits a few mV below the preset, and its lock vctrl, which sits off the ring deck's
    # a few runs are needed, because the first up pulse also speeds the ring before fb arrives
    lock_window = wave["time"] >= wave["time"][-1] - LOCK_WINDOW
    transistor_lock = float(np.mean(wave["v(vctrl)"][lock_window]))
    transistor_start = float(np.interp(reference[0], wave["time"], wave["v(vctrl)"]))
    slope = float(model.tuning_slope(fits[f"tuning_corner_{band}"], vctrl))
    deck_warming = dict(fits["warming"])
    deck_source = fits.sources["warming"]
    warming = dict(deck_warming)
    lead, shift = PHASE_LEAD, 0.0
    state = model_state(sizing, wave["time"][lock_window])
    model_seconds = sizing["seconds"]
    for attempt in range(MATCH_TRIES):
        lead += errors[0] - state[0]
        shift += transistor_start - state[1]
        warming["offset"] += slope * (state[2] - transistor_lock)
        fits.put("warming", dict(warming), deck_source + ", offset moved to the transistor loop's lock vctrl")
        matched = model.preset(context, fits, band, CODE, 21, vctrl + shift, c1=vctrl + shift, phase_lead=lead,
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
        "model_sizing_settling_us": sizing_settled * 1e6,
        "model_sizing_initial_phase_error_ps": sizing_errors[0] * 1e12,
        "settling_difference_pct": settling_difference_pct(model_settled, settled),
        "power_mw": figures["loop.power_mw"],
        "band": band,
        "vctrl_preset_v": vctrl,
        "ring_preset_mhz": f_preset / 1e6,
        "model_ring_preset_mhz": sizing["ring_frequency"] / 1e6,
        "ring_warming_start_pct": deck_warming["offset"] * 100,
        "ring_warming_pct": (deck_warming["offset"] + deck_warming["fast"] + deck_warming["slow"]) * 100,
        "ring_warming_fast_ns": deck_warming["fast_tau"] * 1e9,
        "ring_warming_slow_ns": deck_warming["slow_tau"] * 1e9,
        "ring_warming_fit_error_ppm": deck_warming["error"] * 1e6,
        "model_lock_offset_pct": (warming["offset"] - deck_warming["offset"]) * 100,
        "model_vctrl_shift_mv": shift * 1e3,
        "transistor_lock_vctrl_v": transistor_lock,
        "vctrl_final_v": float(wave["v(vctrl)"][-1]),
        "transistor_stop_us": stop * 1e6,
        "transistor_phase_lead_ns": transistor_lead * 1e9,
        "transistor_run_minutes": seconds / 60,
        "model_run_minutes": model_seconds / 60,
        "bench_minutes": (time.monotonic() - started) / 60,
    }
    for band_number, estimate in estimates.items():
        lines[f"estimate_band{band_number}_v"] = estimate
    return lines
