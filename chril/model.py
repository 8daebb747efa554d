"""Behavioural loop model: preset and controller runs, and the model bench."""
import math
import os
import shutil
import subprocess
import time

import numpy as np

from chril import fitting, kit, measure
from chril.calibration import LADDER
from chril.common import BANDS, FREF, RATIOS, ROOT, BenchError


# model decks

def _tuning_sets(fits):
    """Coefficient set of each band at -40, 27 and 125 C.

    Each is the fit at that temperature, else the band's fit at the nearest
    fitted temperature, else the corner's own.
    """
    sets = {}
    for band in BANDS:
        fitted = [key for key in fitting.TEMPERATURES if f"tuning_{key}_{band}" in fits]
        # a band left out of the fit keeps the model's defaults, and a preset in it is refused
        if not fitted and f"tuning_corner_{band}" not in fits and "tuning_bands" in fits:
            continue
        for name, key in zip(("cold", "room", "hot"), fitting.TEMPERATURES):
            if fitted:
                nearest = min(fitted, key=lambda other: abs(other - key))
                sets[(name, band)] = fits[f"tuning_{nearest}_{band}"]
            elif f"tuning_corner_{band}" in fits:
                sets[(name, band)] = fits[f"tuning_corner_{band}"]
            else:
                raise BenchError(f"no tuning fit for band {band}")
    return sets


# the controller runs place one time point just after each rising ring edge (see the ring model)
EDGE_SHARPNESS = 0.5
EDGE_AFTER = 4e-12
CONTROLLER_STEPS = 10


def write_model_files(context, fits, temperature, release=0.0, edge_step=None):
    folder = context.folder
    source = ROOT / "model" / "chril_ring_model.va"
    shutil.copy(source, folder / source.name)
    result = subprocess.run(["openvaf", source.name], cwd=folder, capture_output=True, text=True)
    osdi = folder / "chril_ring_model.osdi"
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {source.name}: {result.stdout}{result.stderr}")

    low, high = fits.get("tuning_span", (min(fitting.TUNING_POINTS), max(fitting.TUNING_POINTS)))
    parameters = [f"tau={fits['ring_tau']:.6g}", f"vdd={context.vdd}", f"low={low:.4g}", f"high={high:.4g}"]
    if "divider_delay_cold" in fits:
        parameters += [f"delay_cold={fits['divider_delay_cold']:.6g}", f"delay_hot={fits['divider_delay_hot']:.6g}"]
    if "warming" in fits:
        parameters.append(f"warm_start={release:.6g}")
        parameters += [f"warm_{name}={fits['warming'][name]:.6g}"
                       for name in ("offset", "slope", "centre", "fast", "fast_tau", "slow", "slow_tau")]
    if edge_step is not None:
        parameters += [f"sharpness={EDGE_SHARPNESS}", f"edge_after={EDGE_AFTER:.4g}", f"edge_step={edge_step:.4e}"]
    for (name, band), coefficients in _tuning_sets(fits).items():
        for k, value in enumerate(coefficients):
            parameters.append(f"b{band}_{name}_c{k}={value:.10g}")
    lines = [".model ring_oscillator chril_ring_model("]
    lines += [f"+ {parameter}" for parameter in parameters]
    lines.append("+ )")
    (folder / "ring_model.spice").write_text("\n".join(lines) + "\n")

    pump = fits["pump"]
    volts = pump[4][0]
    middle = int(np.argmin(np.abs(volts - fitting.CENTRE)))
    up = [pump[code][1][middle] for code in range(8)]
    dn = [pump[code][2][middle] for code in range(8)]
    # common linear slope of the pump current in vctrl, relative to its value at 0.875 V
    inside = (volts >= 0.4) & (volts <= 1.35)
    up_slope = float(np.polyfit(volts[inside] - fitting.CENTRE, pump[4][1][inside] / up[4], 1)[0])
    dn_slope = float(np.polyfit(volts[inside] - fitting.CENTRE, pump[4][2][inside] / dn[4], 1)[0])
    values = {
        "fref": FREF,
        "divide3_latency": fits["divide3_latency"],
        "counter_latency": fits["counter_latency"],
        "pfd_reset_delay": max(fits["pulse"] - 21e-12, 1e-12),
        "pump_up_slope": up_slope,
        "pump_dn_slope": dn_slope,
        "standby_ron": 300,
        "force_ron": 2e3,
        "window_low_trip": fits["window_low"],
        "window_high_trip": fits["window_high"],
        "vctrl_load": fits["vctrl_load"],
    }
    for code in range(8):
        values[f"pump_up_{code}"] = up[code]
        values[f"pump_dn_{code}"] = dn[code]
    text = "".join(f".param {name}={value:.6g}\n" for name, value in values.items())
    (folder / "loop_fit.spice").write_text(text)
    return values


def _run_deck(deck, label):
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation interrupted" in lowered:
            raise BenchError(f"{label}: {line.strip()}")
    return time.monotonic() - started


def preset(context, fits, band, code, ratio, vctrl, c1=None, phase_lead=2e-9, release=60e-9,
           stop=2e-6, standby_exit=False, temperature=None, label="preset"):
    """Run the model from preset band, code, ratio and vctrl; returns ref, fb and vctrl against time."""
    if ratio not in RATIOS or band not in BANDS or code not in range(8):
        raise BenchError(f"no such preset: ratio {ratio}, band {band}, code {code}")
    temperature = _corner_temperature(context) if temperature is None else temperature
    sets = _tuning_sets(fits)
    if (_temperature_name(temperature), band) not in sets:
        raise BenchError(f"band {band} was not fitted")
    coefficients = sets[(_temperature_name(temperature), band)]
    f_ring = float(fitting.tuning_frequency(coefficients, vctrl))
    if "warming" in fits:
        f_ring *= math.exp(fitting.warm_log_offset(fits["warming"], vctrl))
    c1 = vctrl if c1 is None else c1

    if standby_exit:
        # on an exit the controller releases 200 ps after a reference edge, so the reference keeps that grid
        ref_first = release - 3 / FREF - 200e-12
    else:
        # release is moved to the middle of a ring cycle, so no ring edge races it
        release = (math.floor(release * f_ring) + 0.5) / f_ring
        # the first out3 edge follows the first ring edge after release, and fb the M-th out3 edge
        first_ring = math.ceil(release * f_ring) / f_ring
        expected_fb = first_ring + (ratio - 3) / f_ring + fits["divide3_latency"] + fits["counter_latency"]
        ref_first = expected_fb - phase_lead
    write_model_files(context, fits, temperature, release)
    band2, band1, band0 = BANDS[band]
    m_sel1, m_sel0 = RATIOS[ratio]
    step = 1 / (30 * max(f_ring, ratio * FREF))
    deck = fitting.model_deck(context, "preset.sp", f"{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0,
        "code2": (code >> 2) & 1, "code1": (code >> 1) & 1, "code0": code & 1,
        "m_sel1": m_sel1, "m_sel0": m_sel0,
        "vctrl_preset": f"{vctrl:.6f}", "c1_preset": f"{c1:.6f}",
        "temperature": temperature, "release": f"{release:.6e}", "ref_first": f"{ref_first:.6e}",
        "exit": int(bool(standby_exit)), "stop": f"{stop:.6e}", "step": f"{step:.4e}"})
    deck.write_text(deck.read_text().replace("wrdata preset.txt", f"wrdata {label}.txt"))
    seconds = _run_deck(deck, label)
    wave = measure.read_wrdata(context.folder / f"{label}.txt",
                               ["v(ref)", "v(fb)", "v(vctrl)", "v(ring_phase)"])
    threshold = context.vdd / 2
    reference = measure.rising_edges(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    return {"time": wave["time"], "vctrl": wave["v(vctrl)"], "c1": wave["v(c1_plate)"],
            "phase": wave["v(ring_phase)"], "ref": reference, "fb": feedback,
            "ring_frequency": f_ring, "ref_first": ref_first, "seconds": seconds}


def _corner_temperature(context):
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return kit.CORNERS.get(context.corner, kit.CORNERS["tt"])["temp"]


def _temperature_name(temperature):
    if temperature <= -40:
        return "cold"
    if temperature >= 125:
        return "hot"
    return "room"


_builds = {}


def start_controller_build(context):
    """Start vlnggen on the controller in the background, so that it builds while the block decks run."""
    folder = context.folder
    wrapper = ROOT / "model" / "chril_cosim.v"
    rtl = ROOT / "rtl" / "chril_control.sv"
    for path in (wrapper, rtl):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    shutil.copy(wrapper, folder / wrapper.name)
    (folder / "chril_cosim.so").unlink(missing_ok=True)
    with open(folder / "vlnggen.log", "w") as log:
        _builds[folder] = subprocess.Popen(["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "chril_cosim",
                                            wrapper.name, str(rtl)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def build_controller(context):
    """chril_cosim.so in the run folder, from the build started earlier or from a new one."""
    if context.folder not in _builds:
        start_controller_build(context)
    returncode = _builds.pop(context.folder).wait()
    library = context.folder / "chril_cosim.so"
    if returncode != 0 or not library.is_file():
        raise BenchError("vlnggen did not build chril_cosim.so (see vlnggen.log)")
    return library


def register_sources(writes, reset_release, ref_first, stop):
    """PWL sources for the register port; each write is (time, select, data), held for one reference cycle.

    The select rests on the status register between writes.
    """
    period = 1 / FREF
    names = ["reg_select1", "reg_select0", "reg_write"] + [f"reg_wdata{bit}" for bit in range(7, -1, -1)]
    levels = {name: [(0.0, 1 if name.startswith("reg_select") else 0)] for name in names}
    last = 0.0
    for at, select, data in sorted(writes):
        if at <= max(last, reset_release) or at >= stop:
            raise BenchError(f"register write at {at:.3g} s is out of order or outside the run")
        # change half a cycle before a reference edge so the controller samples a settled word
        edge = ref_first + math.ceil((at - ref_first) / period) * period
        start, end = edge - period / 2, edge + period / 2
        word = {"reg_select1": (select >> 1) & 1, "reg_select0": select & 1, "reg_write": 1}
        word.update({f"reg_wdata{bit}": (data >> bit) & 1 for bit in range(8)})
        for name in names:
            levels[name] += [(start, levels[name][-1][1]), (start + 10e-12, word[name]),
                             (end, word[name]), (end + 10e-12, 1 if name.startswith("reg_select") else 0)]
        last = end + 10e-12
    lines = []
    for name in names:
        points = " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in levels[name])
        lines.append(f"v{name} {name}_v 0 pwl({points})")
    return "\n".join(lines) + "\n"


def read_vcd(path):
    """Changes of each signal in an eprvcd file: name to a list of (time, value), with x as -1."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    codes = {}
    changes = {}
    now = None
    scale = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("$timescale"):
            unit = line.split()[1:3]
            scale = {"1": 1, "10": 10, "100": 100}.get(unit[0]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[unit[1]]
        elif line.startswith("$var"):
            fields = line.split()
            codes[fields[3]] = fields[4]
            changes[fields[4]] = []
        elif line.startswith("#"):
            try:
                now = int(line[1:]) * scale
            except (TypeError, ValueError):
                raise measure.MeasurementError(f"{path}:{number}: bad time {line!r}") from None
        elif line[0] in "01xXzZ" and now is not None:
            code = line[1:]
            if code not in codes:
                raise measure.MeasurementError(f"{path}:{number}: unknown signal {code!r}")
            value = {"0": 0, "1": 1}.get(line[0], -1)
            changes[codes[code]].append((now, value))
        elif line[0] in "01xXzZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((0.0, {"0": 0, "1": 1}.get(line[0], -1)))
    if scale is None or not codes:
        raise measure.MeasurementError(f"{path}: no timescale or no signals")
    return changes


def value_at(changes, at):
    """Value of a signal's change list at a time."""
    value = -1
    for time_point, level in changes:
        if time_point > at:
            break
        value = level
    return value


def rising(changes):
    return np.array([t for (t, v), (_, before) in zip(changes[1:], changes[:-1]) if v == 1 and before == 0])


def controller(context, fits, writes=(), stop=100e-6, temperature=None, label="controller"):
    """Run the model under the controller from reset with register writes (time, select, data); returns its signals.

    The temperature is a number in C, or a list of (time, C) points for a PWL.
    """
    if "tuning_bands" in fits:
        raise BenchError(f"the controller can pick any band, and only bands {fits['tuning_bands']} were fitted")
    temperature = _corner_temperature(context) if temperature is None else temperature
    points = None
    if not isinstance(temperature, (int, float)):
        points = list(temperature)
        if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise BenchError("temperature points must be two or more, in time order")
        temperature = points[0][1]
    fastest = max(float(fitting.tuning_frequency(c, LADDER[1])) for c in _tuning_sets(fits).values())
    step = 1 / (CONTROLLER_STEPS * min(fastest, 1.2e9))
    write_model_files(context, fits, temperature, edge_step=step)
    build_controller(context)
    reset_release = 200e-9
    ref_first = 10e-9
    (context.folder / "registers.spice").write_text(register_sources(writes, reset_release, ref_first, stop))
    deck = fitting.model_deck(context, "controller.sp", f"{label}.sp", {
        "temperature": temperature, "reset_release": f"{reset_release:.6e}",
        "ref_first": f"{ref_first:.6e}", "stop": f"{stop:.6e}", "step": f"{step:.4e}"})
    text = deck.read_text().replace("controller.vcd", f"{label}.vcd").replace("wrdata controller.txt", f"wrdata {label}.txt")
    if points is not None:
        source = "vtemp temp 0 {temperature}\n"
        if source not in text:
            raise BenchError("controller.sp has no vtemp line to drive")
        text = text.replace(source, f"vtemp temp 0 pwl({fitting.pwl(points)})\n")
    deck.write_text(text)
    seconds = _run_deck(deck, label)
    changes = read_vcd(context.folder / f"{label}.vcd")
    wave = measure.read_wrdata(context.folder / f"{label}.txt", ["vctrl", "ring_phase"])
    return {"changes": changes, "time": wave["time"], "vctrl": wave["vctrl"], "phase": wave["ring_phase"],
            "ref": rising(changes["ref_d"]), "fb": rising(changes["fb_d"]),
            "ref_first": ref_first, "seconds": seconds, "step": step}


# measurements

def cycle_frequencies(time, phase, ref_first, start, stop, offset=5e-9):
    """Mean ring frequency over each reference cycle from start to stop, with the cycle start times."""
    period = 1 / FREF
    first = ref_first + offset + math.ceil((start - ref_first - offset) / period) * period
    points = np.arange(first, stop, period)
    if points.size < 3:
        raise measure.MeasurementError("fewer than three reference cycles in the window")
    if points[0] < time[0] or points[-1] > time[-1]:
        raise measure.MeasurementError("the window runs outside the record")
    sampled = np.interp(points, time, phase)
    return points[:-1], np.diff(sampled) / period


def settling_time(starts, frequencies, target, bound=100e-6):
    """Time after the first cycle at which the frequency stays within bound of target."""
    starts = np.asarray(starts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if starts.shape != frequencies.shape or starts.size == 0:
        raise measure.MeasurementError("cycle starts and frequencies must be equal-length, non-empty arrays")
    error = np.abs(frequencies / target - 1)
    outside = np.nonzero(error > bound)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= starts.size - 3:
        raise measure.MeasurementError(f"frequency still {error[-1] * 1e6:.0f} ppm from target at the end of the window")
    return float(starts[outside[-1] + 1] - starts[0])


# bench

HOPS = ((15, 84e-6), (18, 90.5e-6), (21, 97e-6))
STOP = 105e-6


def _ratio_index(ratio):
    return {12: 0, 15: 1, 18: 2, 21: 3}[ratio]


def _word(changes, names, at):
    return sum(value_at(changes[name], at) << bit for bit, name in enumerate(names))


def run(context):
    started = time.monotonic()
    start_controller_build(context)
    fits = fitting.fit(context)
    lines = {}
    for name in ("ring_tau", "divide3_latency", "counter_latency", "first_fb_cycles", "pulse",
                 "window_low", "window_high", "r", "c1", "c2", "vctrl_load"):
        print(f"fit {name}: {fits[name]:.4g} from {fits.sources[name]}")
    for band in BANDS:
        print(f"fit band {band} tuning {[round(f / 1e6, 1) for f in fits[f'table_corner_{band}']]} MHz "
              f"at {list(fitting.TUNING_POINTS)} V, fit error {fits[f'tuning_error_corner_{band}'] * 100:.2f}%")
        print(f"fit band {band} ln f coefficients {[round(c, 4) for c in fits[f'tuning_corner_{band}']]} "
              f"in powers of (vctrl - {fitting.CENTRE} V)")
        lines[f"tuning_fit_error_band{band}_pct"] = fits[f"tuning_error_corner_{band}"] * 100
    for code in range(8):
        up, dn = fitting.pump_at(fits["pump"], code, fitting.CENTRE)
        print(f"fit pump code {code}: up {up * 1e6:.2f} uA, down {dn * 1e6:.2f} uA at {fitting.CENTRE} V from {fits.sources['pump']}")
    lines["ring_pole_ns"] = fits["ring_tau"] * 1e9
    lines["divide3_latency_ps"] = fits["divide3_latency"] * 1e12
    lines["counter_latency_ps"] = fits["counter_latency"] * 1e12
    lines["divider_first_fb_cycles"] = fits["first_fb_cycles"]
    lines["reset_pulse_ps"] = fits["pulse"] * 1e12
    lines["window_low_v"] = fits["window_low"]
    lines["window_high_v"] = fits["window_high"]
    lines["filter_r_kohm"] = fits["r"] / 1e3
    lines["filter_c1_pf"] = fits["c1"] * 1e12
    lines["filter_c2_pf"] = fits["c2"] * 1e12
    lines["vctrl_load_pf"] = fits["vctrl_load"] * 1e12
    lines["fit_minutes"] = (time.monotonic() - started) / 60

    writes = [(at, 0, _ratio_index(ratio) << 2) for ratio, at in HOPS]
    result = controller(context, fits, writes=writes, stop=STOP)
    lines["controller_run_minutes"] = result["seconds"] / 60
    lines.update(summarise(context, fits, result, HOPS, STOP))
    lines["model_minutes"] = (time.monotonic() - started) / 60
    return lines


def summarise(context, fits, result, hops, stop):
    """Codes, lock voltage, bandwidth and margin of every ratio, and the hop settling, from a controller run."""
    lines = {}
    changes = result["changes"]
    # each ratio in turn: calibration locks N = 12 first, then the hops
    schedule = [(12, None)] + list(hops)
    ends = [at for _, at in hops] + [stop]
    locked = changes["reg_rdata1"]
    failed = changes["reg_rdata3"]
    bandwidths, margins = {}, {}
    for (ratio, at), end in zip(schedule, ends):
        index = _ratio_index(ratio)
        probe = end - 50e-9
        if value_at(locked, probe) != 1:
            raise BenchError(f"N = {ratio} not locked at {probe * 1e6:.1f} us")
        if value_at(failed, probe) != 0:
            raise BenchError(f"calibration_failed set for N = {ratio}")
        if _word(changes, ["m_sel0", "m_sel1"], probe) != index:
            raise BenchError(f"m_sel is not {index} at {probe * 1e6:.1f} us")
        band_bits = _word(changes, ["band0", "band1", "band2"], probe)
        band = {0: 0, 1: 1, 3: 2, 7: 3}.get(band_bits)
        if band is None:
            raise BenchError(f"band bits {band_bits:03b} are not a thermometer code")
        code = _word(changes, ["code0", "code1", "code2"], probe)
        window = (result["time"] > end - 1e-6) & (result["time"] < end - 50e-9)
        vctrl = float(np.mean(result["vctrl"][window]))
        point = fitting.loop_point(fits, band, code, vctrl)
        bandwidths[ratio] = point["bandwidth_hz"]
        margins[ratio] = point["phase_margin_deg"]
        lines[f"n{ratio}_band"] = band
        lines[f"n{ratio}_code"] = code
        lines[f"n{ratio}_lock_v"] = vctrl
        lines[f"n{ratio}_pump_ua"] = point["ip"] * 1e6
        lines[f"n{ratio}_slope_per_v"] = point["slope"]
        lines[f"n{ratio}_bandwidth_mhz"] = point["bandwidth_hz"] / 1e6
        lines[f"n{ratio}_phase_margin_deg"] = point["phase_margin_deg"]
        lines[f"n{ratio}_continuous_bandwidth_mhz"] = point["continuous_bandwidth_hz"] / 1e6
        lines[f"n{ratio}_continuous_phase_margin_deg"] = point["continuous_phase_margin_deg"]
        lock_rises = [t for t in rising(locked) if t > (at or 0) + 100e-9]
        if lock_rises:
            lines[f"n{ratio}_lock_declared_us"] = lock_rises[0] * 1e6
        if at is not None:
            starts, frequencies = cycle_frequencies(result["time"], result["phase"], result["ref_first"], at, end - 50e-9)
            lines[f"hop_to_n{ratio}_settle_us"] = settling_time(starts, frequencies, ratio * FREF) * 1e6
        low = {"ss": 21, "ff": 12}.get(context.corner)
        if ratio == low and code > 0:
            stepped = fitting.loop_point(fits, band, code - 1, vctrl)
            lines[f"n{ratio}_code_low_bandwidth_mhz"] = stepped["bandwidth_hz"] / 1e6
            lines[f"n{ratio}_code_low_phase_margin_deg"] = stepped["phase_margin_deg"]

    lines["bandwidth_least_mhz"] = min(bandwidths.values()) / 1e6
    lines["bandwidth_greatest_mhz"] = max(bandwidths.values()) / 1e6
    lines["phase_margin_least_deg"] = min(margins.values())
    lines["hop_settle_us"] = max(lines[f"hop_to_n{ratio}_settle_us"] for ratio, _ in hops)
    return lines
