"""Standby droop on transistors at 125 C, then the model's relock from the drooped state."""
import os
import re
import time

import numpy as np

from chril import fitting, measure, model
from chril.calibration import LADDER, band_rule, trim_code
from chril.common import BANDS, FREF, RATIOS, ROOT, BenchError, run_ngspice, write_deck

PARK_TEMPERATURE = 125.0
PARK_TIME = 100e-6
OPEN_TIME = 1e-6
C1 = 36e-12
C2 = 3.6e-12
PHASE_BOUND = 1e-9
FREQUENCY_BOUND_PPM = 100.0
RELEASE = 100e-9
EXIT_RECORD = 4e-6
HOP_AT = 76e-6
STANDBY_AT = 84e-6
EXIT_AT = 86e-6
CONTROLLER_RECORD = 3e-6


def park_temperature(context):
    """Temperature of the standby runs, from signoff or forced into the bench's own header."""
    if "SIGNOFF_HEADER" in os.environ:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temperature != PARK_TEMPERATURE:
            raise BenchError(f"standby is judged at {PARK_TEMPERATURE:g} C, signoff gave {temperature:g} C")
        return temperature
    # outside signoff the header carries the corner's own temperature
    text = context.header.read_text()
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {PARK_TEMPERATURE:g}", text)
    if count != 1:
        raise BenchError(f"{context.header}: no single .temp line to set")
    context.header.write_text(text)
    return PARK_TEMPERATURE


def level_at(time, signal, when):
    """Signal at a time inside the record, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise measure.MeasurementError(f"{when:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, signal))


def standby_shift(time, signal, open_time, park_time, settle=0.5e-6):
    """Change from the held level before c1 opens, after the opening kick and at the end of standby."""
    before = level_at(time, signal, open_time - 0.1e-6)
    kick = level_at(time, signal, open_time + settle) - before
    total = level_at(time, signal, open_time + park_time) - before
    return before, kick, total


def reconnected_shift(c1_shift, vctrl_shift, c1=C1, c2=C2):
    """Shift of vctrl once c1 and c2 share their charge again at standby exit."""
    return (c1 * c1_shift + c2 * vctrl_shift) / (c1 + c2)


def worst(values):
    """Entry of largest magnitude, with its sign."""
    if not values:
        raise measure.MeasurementError("no values to pick a worst from")
    return max(values, key=abs)


def droop(context, band, code, vctrl, label):
    """Parked chril_analog from vctrl: c1 and vctrl levels and their shifts over standby."""
    band2, band1, band0 = BANDS[band]
    code2, code1, code0 = (code >> 2) & 1, (code >> 1) & 1, code & 1
    m_sel1, m_sel0 = RATIOS[21]
    deck = write_deck(context, "relock_droop.sp", f"droop_{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0,
        "code2": code2, "code1": code1, "code0": code0,
        "m_sel1": m_sel1, "m_sel0": m_sel0, "vctrl_park": f"{vctrl:.4f}",
        "open_time": f"{OPEN_TIME:.3e}", "stop": f"{OPEN_TIME + PARK_TIME + 0.5e-6:.4e}"})
    _, seconds = run_ngspice(deck)
    wave_file = deck.parent / "droop.txt"
    wave = measure.read_wrdata(wave_file, ["v(vctrl)", "v(xdut.xfilter.c1_plate)"])
    wave_file.rename(deck.parent / f"droop_{label}.txt")
    c1_before, c1_kick, c1_shift = standby_shift(wave["time"], wave["v(xdut.xfilter.c1_plate)"],
                                                 OPEN_TIME, PARK_TIME)
    vctrl_before, vctrl_kick, vctrl_shift = standby_shift(wave["time"], wave["v(vctrl)"],
                                                          OPEN_TIME, PARK_TIME)
    if abs(c1_before - vctrl) > 5e-3 or abs(vctrl_before - vctrl) > 5e-3:
        raise BenchError(f"{deck.name}: held levels {c1_before:.4f} and {vctrl_before:.4f} V, preset {vctrl:.4f} V")
    return {"c1_before": c1_before, "c1_kick": c1_kick, "c1_shift": c1_shift,
            "vctrl_before": vctrl_before, "vctrl_kick": vctrl_kick, "vctrl_shift": vctrl_shift,
            "seconds": seconds}


def cycle_ppm(reference, time, phase, target):
    """Ring frequency error over the reference cycle that ends at each edge, from the oscillator's phase in cycles."""
    reference = np.asarray(reference, dtype=float)
    time = np.asarray(time, dtype=float)
    if reference.size < 2 or reference[0] < time[0] or reference[-1] > time[-1]:
        raise measure.MeasurementError("reference edges run outside the phase record")
    cycles = np.interp(reference, time, phase)
    ppm = np.full(reference.size, np.inf)
    ppm[1:] = (np.diff(cycles) / np.diff(reference) / target - 1) * 1e6
    return ppm


def restart_time(time, phase, rise=0.01):
    """Time at which a parked oscillator's phase has moved rise cycles from its held value."""
    time = np.asarray(time, dtype=float)
    moved = np.asarray(phase, dtype=float) - phase[0]
    after = np.nonzero(moved > rise)[0]
    if after.size == 0 or after[0] == 0:
        raise measure.MeasurementError("the oscillator never restarts in the record")
    i = after[0]
    return float(time[i - 1] + (rise - moved[i - 1]) / (moved[i] - moved[i - 1]) * (time[i] - time[i - 1]))


def relock_time(reference, feedback, ppm, start, hold=10):
    """Time from start to the reference edge from which phase and frequency stay inside their bounds."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    ppm = np.asarray(ppm, dtype=float)
    if feedback.size == 0 or ppm.shape != reference.shape:
        raise measure.MeasurementError("no feedback edges, or a frequency error for other edges")
    keep = (reference >= start) & (reference <= feedback[-1] + 0.5 / FREF)
    reference, ppm = reference[keep], ppm[keep]
    if reference.size < hold + 1:
        raise measure.MeasurementError(f"{reference.size} reference edges after the exit, too few")
    errors = measure.phase_errors(reference, feedback)
    outside = (np.abs(errors) > PHASE_BOUND) | ~(np.abs(ppm) <= FREQUENCY_BOUND_PPM)
    last = np.nonzero(outside)[0]
    settled = 0 if last.size == 0 else last[-1] + 1
    if reference.size - settled < hold:
        raise measure.MeasurementError(
            f"only {reference.size - settled} cycles inside the bounds at the end of the record, {hold} needed")
    return float(reference[settled] - start), reference, errors, ppm


def buffer_delay(path=ROOT / "rtl" / "chril_control.sv"):
    """Reference cycles from pump enable to buffer_enable on a clean exit, from the controller's parameter."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    found = re.findall(r"parameter\s+int\s+BUFFER_DELAY\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path.name}: no single BUFFER_DELAY parameter")
    return int(found[0])



def first_rise(changes, after):
    """Time of a signal's first rise from 0 to 1 after a time."""
    for (time_point, level), (_, before) in zip(changes[1:], changes[:-1]):
        if time_point > after and level == 1 and before == 0:
            return time_point
    raise measure.MeasurementError(f"no rise after {after * 1e6:.3f} us")


def exit_sequence(changes, standby):
    """Times from the exit (ring_enable and c1_connect back) to pump_enable and to buffer_enable."""
    ring = first_rise(changes["ring_enable"], standby)
    connect = first_rise(changes["c1_connect"], standby)
    if abs(ring - connect) > 1e-9:
        raise measure.MeasurementError(f"ring_enable and c1_connect return {abs(ring - connect) * 1e9:.2f} ns apart")
    pump = first_rise(changes["pump_enable"], ring)
    buffer = first_rise(changes["buffer_enable"], ring)
    return ring, pump - ring, buffer - ring


def controller_exit(context, fits, temperature):
    """Calibrate, hop to N = 21, park and leave standby under the controller; clk_out's return."""
    writes = [(HOP_AT, 0, 3 << 2), (STANDBY_AT, 0, 3 << 2 | 1), (EXIT_AT, 0, 3 << 2)]
    result = model.controller(context, fits, writes=writes, stop=EXIT_AT + CONTROLLER_RECORD,
                              temperature=temperature, label="controller_exit")
    changes = result["changes"]
    before = STANDBY_AT - 50e-9
    if model.value_at(changes["reg_rdata1"], before) != 1:
        raise BenchError(f"the controller is not locked at {before * 1e6:.2f} us, before standby")
    if model.value_at(changes["m_sel1"], before) != 1 or model.value_at(changes["m_sel0"], before) != 1:
        raise BenchError("the controller is not at N = 21 before standby")
    if model.value_at(changes["reg_rdata4"], before) != 0:
        raise BenchError("drift is pending before a clean exit")
    exit, pump, buffer = exit_sequence(changes, STANDBY_AT)
    return exit, pump, buffer, result["seconds"]

def run(context):
    started = time.monotonic()
    temperature = park_temperature(context)
    model.start_controller_build(context)

    # band, code and lock voltage by the controller's rules on the fitted ring
    fits = fitting.fit(context)
    target = 21 * FREF
    counts = {band: tuple(float(fitting.tuning_frequency(fits[f"tuning_corner_{band}"], v)) for v in LADDER)
              for band in BANDS}
    band, estimates = band_rule(counts, target)
    code = trim_code(*counts[band], target)
    vctrl = fitting.lock_voltage(fits[f"tuning_corner_{band}"], target)

    # droop on transistors
    levels = {"lock": vctrl, "low": 0.45, "high": 1.30}
    droops = {name: droop(context, band, code, level, name) for name, level in levels.items()}
    lock = droops["lock"]

    # exit in the model from the drooped state
    behaviour = model.preset(context, fits, band, code, 21, vctrl + lock["vctrl_shift"],
                             c1=vctrl + lock["c1_shift"], release=RELEASE, stop=RELEASE + EXIT_RECORD,
                             standby_exit=True, temperature=temperature, label="exit")
    exit_time = restart_time(behaviour["time"], behaviour["phase"])
    ring_ppm = cycle_ppm(behaviour["ref"], behaviour["time"], behaviour["phase"], target)
    relock, edges, errors, ppm = relock_time(behaviour["ref"], behaviour["fb"], ring_ppm, exit_time)
    compared = edges > exit_time + 2.5 / FREF

    # clk_out's return under the controller, against the count it is meant to keep
    _, pump_delay, clean_return, controller_seconds = controller_exit(context, fits, temperature)
    counted_return = pump_delay + buffer_delay() / FREF

    figures = {
        "relock_us": relock * 1e6,
        "clk_out_return_us": clean_return * 1e6,
        "clk_out_margin_us": (clean_return - relock) * 1e6,
        "clk_out_return_counted_us": counted_return * 1e6,
        "pump_enable_delay_us": pump_delay * 1e6,
        "c1_droop_mv": lock["c1_shift"] * 1e3,
        "vctrl_droop_mv": lock["vctrl_shift"] * 1e3,
        "reconnected_shift_mv": reconnected_shift(lock["c1_shift"], lock["vctrl_shift"]) * 1e3,
        "c1_kick_mv": lock["c1_kick"] * 1e3,
        "vctrl_kick_mv": lock["vctrl_kick"] * 1e3,
        "c1_droop_worst_mv": worst([d["c1_shift"] for d in droops.values()]) * 1e3,
        "vctrl_droop_worst_mv": worst([d["vctrl_shift"] for d in droops.values()]) * 1e3,
        "exit_phase_error_peak_ps": float(np.max(np.abs(errors[compared]))) * 1e12,
        "exit_frequency_error_peak_ppm": float(np.max(np.abs(ppm[compared & np.isfinite(ppm)]))),
        "park_temperature_c": temperature,
        "band": band,
        "code": code,
        "vctrl_lock_v": vctrl,
        "droop_minutes": sum(d["seconds"] for d in droops.values()) / 60,
        "model_run_minutes": behaviour["seconds"] / 60,
        "controller_run_minutes": controller_seconds / 60,
        "bench_minutes": (time.monotonic() - started) / 60,
    }
    for band_number, estimate in estimates.items():
        figures[f"estimate_band{band_number}_v"] = estimate
    return figures
