"""Temperature ramps across -40 to 125 C through the model in lock at N = 21 and N = 12, under the controller."""
import time

import numpy as np

from chril import fitting, measure, model
from chril.calibration import CENTRE, LADDER, USABLE, band_rule
from chril.common import BANDS, FREF, RATIOS, BenchError

COLD, HOT = -40, 125
TIE = 0.02
RATIO_WRITE_AT = 1e-6
RAMP_TIME = 20e-6
FIRST_RAMP = 80e-6
HOP_AT = FIRST_RAMP + RAMP_TIME + 0.3e-6
SECOND_RAMP = HOP_AT + 6e-6
STOP = SECOND_RAMP + RAMP_TIME + 0.3e-6
# N = 21 warms and N = 12 cools, so each ratio crosses the whole range once
RAMPS = ((21, FIRST_RAMP, COLD, HOT), (12, SECOND_RAMP, HOT, COLD))
STEPS_A_CYCLE = 50
STEP_MARGIN = 1.2
NAMES = dict(zip(fitting.TEMPERATURES, ("cold", "room", "hot")))


def ratio_index(ratio):
    m_sel1, m_sel0 = RATIOS[ratio]
    return 2 * m_sel1 + m_sel0


def temperature_points(ramps, ramp_time, stop):
    """PWL (time, C) that holds each ramp's start until it begins and moves linearly over ramp_time."""
    points = [(0.0, ramps[0][2])]
    for _, start, begin, end in ramps:
        if start <= points[-1][0] or points[-1][1] != begin:
            raise BenchError(f"ramp at {start * 1e6:.1f} us does not follow the one before")
        points += [(start, begin), (start + ramp_time, end)]
    if stop <= points[-1][0]:
        raise BenchError("the run stops before the last ramp ends")
    points.append((stop, points[-1][1]))
    return points


def predicted_bands(fits, ratio, key=COLD, tie=TIE):
    """Bands the controller's rule can pick for a ratio from the fitted tuning at the ladder points, near-ties included."""
    counts = {band: tuple(float(fitting.tuning_frequency(fits[f"tuning_{key}_{band}"], v)) for v in LADDER)
              for band in BANDS}
    best, estimates = band_rule(counts, ratio * FREF)
    distance = abs(estimates[best] - CENTRE)
    return sorted(band for band, estimate in estimates.items()
                  if USABLE[0] <= estimate <= USABLE[1] and abs(estimate - CENTRE) <= distance + tie)


def ramp_errors(reference, feedback, start, stop, least=10):
    """fb minus ref at each reference edge from start to stop, which must pair one to one."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    window = reference[(reference >= start) & (reference <= stop)]
    if window.size < least:
        raise measure.MeasurementError(f"{window.size} reference edges in the ramp, {least} needed")
    if window[-1] < stop - 1.5 / FREF or feedback.size == 0 or feedback[-1] < window[-1]:
        raise measure.MeasurementError("the record ends inside the ramp")
    errors = measure.phase_errors(window, feedback)
    paired = np.searchsorted(feedback, window + errors - 0.25 / FREF)
    if np.any(np.diff(paired) != 1):
        raise measure.MeasurementError("feedback edges do not pair one to one with reference edges in the ramp")
    return errors


def greatest(errors_by_ratio):
    """Ratio and error of largest magnitude over every ratio's errors."""
    if not errors_by_ratio or any(len(errors) == 0 for errors in errors_by_ratio.values()):
        raise measure.MeasurementError("no ramp errors to pick from")
    worst = {ratio: float(np.max(np.abs(errors))) for ratio, errors in errors_by_ratio.items()}
    ratio = max(worst, key=worst.get)
    return ratio, worst[ratio]


def status(changes, start, stop):
    """Locked and drift at stop, and whether lost_lock was set between start and stop, from the status register."""
    flags = {}
    for name, bit in (("locked", "reg_rdata1"), ("drift", "reg_rdata4"), ("lost_lock", "reg_rdata2")):
        if bit not in changes:
            raise measure.MeasurementError(f"no {bit} in the record")
    for name, bit in (("locked", "reg_rdata1"), ("drift", "reg_rdata4")):
        flags[name] = model.value_at(changes[bit], stop)
    levels = [model.value_at(changes["reg_rdata2"], start)]
    levels += [level for at, level in changes["reg_rdata2"] if start < at <= stop]
    flags["lost_lock"] = max(levels)
    if min(flags.values()) < 0 or min(levels) < 0:
        raise measure.MeasurementError(f"unknown status bits between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    return flags


def steady(changes, names, start, stop):
    """Word of bits (least significant first) at start, which must not change before stop."""
    for name in names:
        if any(start < at <= stop for at, _ in changes[name]):
            raise measure.MeasurementError(f"{name} changes during the ramp")
    return sum(model.value_at(changes[name], start) << bit for bit, name in enumerate(names))


def fit(context):
    """Block fits at the corner, every band swept at -40 C, then the bands the ratios use at 27 and 125 C and their latencies."""
    fits = fitting.Fits()
    fitting.put_blocks(fits, fitting.blocks_fit(context))
    seconds = fitting.sweep_fit(context, fits, [(COLD, band, None, None) for band in BANDS], "sweep_cold")

    used = {ratio: predicted_bands(fits, ratio) for ratio, *_ in RAMPS}
    bands = sorted(set().union(*used.values()))
    latency_band = used[21][0]
    hold = min(max(fitting.lock_voltage(fits[f"tuning_{COLD}_{latency_band}"], 21 * FREF), fitting.SWEEP_LOW), 1.3)

    def step(band, vctrl):
        frequency = float(fitting.tuning_frequency(fits[f"tuning_{COLD}_{band}"], vctrl))
        return 1 / (STEPS_A_CYCLE * STEP_MARGIN * frequency)

    # holds run at 10 ps steps, at which the divide-by-3's latency reads within 0.7 ps of 5 ps steps (1.6 ps at 15 ps)
    plan = [(temperature, latency_band, fitting.HOLD_STEP, hold) for temperature in fitting.TEMPERATURES]
    plan += [(temperature, band, step(band, fits[f"span_{COLD}_{band}"][1]), None)
             for temperature in fitting.TEMPERATURES[1:] for band in bands]
    seconds += fitting.sweep_fit(context, fits, plan, "sweep_warm")

    divide3 = [fits[f"divide3_latency_{temperature}_{latency_band}"] for temperature in fitting.TEMPERATURES]
    counter = []
    for temperature in fitting.TEMPERATURES:
        found = [value for name, value in fits.items() if name.startswith(f"counter_latency_{temperature}_")]
        if not found:
            raise BenchError(f"no sweep at {temperature} C reached an fb edge")
        counter.append(float(np.mean(found)))
    totals = [a + b for a, b in zip(divide3, counter)]
    room = f"27_{latency_band}"
    fits.put("ring_tau", fits[f"tau_{room}"], f"sweep at 27 C, band {latency_band}")
    fits.put("divide3_latency", divide3[1], fits.sources[f"divide3_latency_{room}"])
    fits.put("counter_latency", counter[1], "sweeps at 27 C, out3 edge to fb edge, divide by 7, mean over bands")
    fits.put("divider_delay_cold", totals[0] - totals[1], "ring-to-fb latency at -40 C less that at 27 C")
    fits.put("divider_delay_hot", totals[2] - totals[1], "ring-to-fb latency at 125 C less that at 27 C")
    spans = [value for name, value in fits.items() if name.startswith("span_")]
    fits.put("tuning_span", (max(low for low, _ in spans), min(high for _, high in spans)),
             "lagged vctrl reached by every sweep")
    fits.put("used_bands", used, "the controller's band rule on the -40 C sweeps")
    fits.put("sweep_seconds", seconds, "wall time of the sweep decks")
    return fits


def run(context):
    started = time.monotonic()
    model.start_controller_build(context)
    fits = fit(context)
    fit_seconds = time.monotonic() - started
    for name in ("ring_tau", "divide3_latency", "counter_latency", "divider_delay_cold", "divider_delay_hot",
                 "pulse", "window_low", "window_high"):
        print(f"fit {name}: {fits[name]:.4g} from {fits.sources[name]}")
    for temperature in fitting.TEMPERATURES:
        for band in BANDS:
            name = f"tuning_{temperature}_{band}"
            if name in fits:
                print(f"fit {name} ln f coefficients {[round(c, 4) for c in fits[name]]} "
                      f"in powers of (vctrl - {fitting.CENTRE} V), {fits.sources[name]}")

    writes = [(RATIO_WRITE_AT, 0, ratio_index(21) << 2), (HOP_AT, 0, ratio_index(12) << 2)]
    points = temperature_points(RAMPS, RAMP_TIME, STOP)
    result = model.controller(context, fits, writes=writes, stop=STOP, temperature=points, label="ramp")
    changes = result["changes"]

    lines = {}
    errors = {}
    for ratio, start, begin, end in RAMPS:
        stop = start + RAMP_TIME
        if model.value_at(changes["reg_rdata1"], start) != 1:
            drift = model.value_at(changes["reg_rdata4"], start)
            raise BenchError(f"N = {ratio} is not locked when its ramp starts at {start * 1e6:.1f} us (drift {drift})")
        if steady(changes, ["m_sel0", "m_sel1"], start, stop) != ratio_index(ratio):
            raise BenchError(f"m_sel is not N = {ratio} during its ramp")
        band = {0: 0, 1: 1, 3: 2, 7: 3}.get(steady(changes, ["band0", "band1", "band2"], start, stop))
        if not all(f"tuning_{temperature}_{band}" in fits for temperature in fitting.TEMPERATURES):
            raise BenchError(f"N = {ratio} ramps in band {band}, which was not swept at every temperature")
        errors[ratio] = ramp_errors(result["ref"], result["fb"], start, stop)
        flags = status(changes, start, stop)
        prefix = f"n{ratio}_"
        lines[prefix + "phase_error_greatest_ps"] = float(np.max(np.abs(errors[ratio]))) * 1e12
        lines[prefix + "phase_error_mean_ps"] = float(np.mean(errors[ratio])) * 1e12
        lines[prefix + "locked"] = flags["locked"]
        lines[prefix + "drift"] = flags["drift"]
        lines[prefix + "lost_lock"] = flags["lost_lock"]
        lines[prefix + "band"] = band
        lines[prefix + "code"] = steady(changes, ["code0", "code1", "code2"], start, stop)
        lines[prefix + "vctrl_start_v"] = float(np.interp(start, result["time"], result["vctrl"]))
        lines[prefix + "vctrl_end_v"] = float(np.interp(stop, result["time"], result["vctrl"]))
        lines[prefix + "from_c"] = begin
        lines[prefix + "to_c"] = end
    _, worst = greatest(errors)
    lines["phase_error_greatest_ps"] = worst * 1e12
    lines["ramp_rate_c_per_us"] = (HOT - COLD) / (RAMP_TIME * 1e6)

    for temperature in fitting.TEMPERATURES:
        for band in BANDS:
            key = f"{temperature}_{band}"
            if f"tuning_error_{key}" in fits:
                lines[f"tuning_error_{NAMES[temperature]}_band{band}_pct"] = fits[f"tuning_error_{key}"] * 100
    lines["ring_lag_ns"] = fits["ring_tau"] * 1e9
    lines["divide3_latency_ps"] = fits["divide3_latency"] * 1e12
    lines["counter_latency_ps"] = fits["counter_latency"] * 1e12
    lines["divider_delay_cold_ps"] = fits["divider_delay_cold"] * 1e12
    lines["divider_delay_hot_ps"] = fits["divider_delay_hot"] * 1e12
    lines["fit_minutes"] = fit_seconds / 60
    lines["controller_run_minutes"] = result["seconds"] / 60
    lines["run_minutes"] = (time.monotonic() - started) / 60
    return lines
