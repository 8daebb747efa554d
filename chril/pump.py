"""Detector, pump and filter locked at 1050 MHz, with the ring's gain at the corner."""
import math

import numpy as np

from chril import loop, measure, spur
from chril.common import BANDS, FREF, BenchError, run_ngspice, write_deck

RATIO = 21
LADDER = (0.6, 1.1)
TRIM_TARGET = 0.733
RESISTOR = 9.1e3
C1 = 36e-12
C2 = 3.6e-12
CHECK_POINTS = (0.4, 0.6, 0.875, 1.1, 1.35)
VCTRL_RANGE = (0.4, 1.35)
KVCO_STEP = 0.04
# three decays leave the spur within 0.1 dB and the static offset within 0.1 ps of four decays at tt and ss
SETTLE_DECAYS = 3
WINDOW_CYCLES = 20
OFFSET_DRIFT_PS = 1.0
MAX_POINTS = 8
START_UP = 8e-9
RING_STOP = 24e-9


def code_bits(code):
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def trim_code(f_low, f_high):
    """The controller's gain trim from the counts at the two forced voltages.

    The controller's small correction table by lock position is not applied.
    """
    spread = (f_high - f_low) / (f_high + f_low)
    if spread <= 0:
        raise BenchError("ring frequency does not rise between the forced voltages")
    return min(range(8), key=lambda code: abs((1 + code) * spread - TRIM_TARGET))


def _currents(context, vctrl_points):
    points = [float(v) for v in vctrl_points]
    if not 1 <= len(points) <= MAX_POINTS:
        raise BenchError(f"{len(points)} vctrl points, the deck takes 1 to {MAX_POINTS}")
    parameters = {"count": len(points), "fref": f"{FREF:.6e}"}
    for index in range(MAX_POINTS):
        parameters[f"point{index}"] = f"{points[index] if index < len(points) else 0:.5f}"
    deck = write_deck(context, "pump_currents.sp", "pump_currents.sp", parameters)
    figures, _ = run_ngspice(deck)
    table, leakage = read_currents(deck.parent / "pump_currents.log", points)
    return table, leakage, window_load(figures)


def window_load(figures):
    """The window's capacitance on vctrl in F, as pump_currents.sp printed it."""
    value = figures.get("window_load_f")
    if value is None or not 10e-15 < value < 10e-12:
        raise BenchError(f"pump_currents.sp: window load {value!r} F is missing or out of range")
    return value


def read_currents(path, points):
    """Currents of every code at points, and the disabled leakage, from the deck's log."""
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    table = np.full((8, len(points), 2), np.nan)
    leakage = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("source", "sink", "disabled"):
            continue
        try:
            if fields[0] == "disabled" and len(fields) == 3:
                leakage[fields[1]] = float(fields[2])
                continue
            if len(fields) != 4:
                raise ValueError
            code, point, current = int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"{path.name}: cannot read {line!r}") from None
        matches = [i for i, v in enumerate(points) if abs(v - point) < 1e-4]
        if not 0 <= code < 8 or not matches:
            raise BenchError(f"{path.name}: unexpected code or point in {line!r}")
        for index in matches:
            table[code, index, 0 if fields[0] == "source" else 1] = current
    if np.isnan(table).any() or set(leakage) != {"source", "sink"}:
        raise BenchError(f"{path.name}: currents missing for some code or point")
    return table, leakage


def worst_mismatch(table, points):
    """Largest up/down difference in percent of their mean, over every code and the points in range."""
    columns = [i for i, v in enumerate(points) if VCTRL_RANGE[0] <= v <= VCTRL_RANGE[1]]
    if not columns:
        raise BenchError(f"no point between {VCTRL_RANGE[0]} and {VCTRL_RANGE[1]} V")
    up, down = table[:, columns, 0], table[:, columns, 1]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a pump current is zero or of the wrong sign")
    return float(np.max(100 * np.abs(up - down) / (0.5 * (up + down))))


def pump_currents(context, vctrl_points):
    """Up and down current in A for codes 0 to 7 at each point, as an array of shape (8, points, 2)."""
    return _currents(context, vctrl_points)[0]


def reset_pulse(context):
    """Up and dn pulse widths in s with ref and fb edges together, as (up, dn)."""
    deck = write_deck(context, "pump_pulse.sp", "pump_pulse.sp", {})
    figures, _ = run_ngspice(deck)
    widths = []
    for name in ("up_width_ps", "dn_width_ps"):
        if name not in figures or figures[name] <= 0:
            raise BenchError(f"pump_pulse.sp: no {name}")
        widths.append(figures[name] * 1e-12)
    return tuple(widths)


def ladder_runs(ladder):
    """Band, forced voltage and label of each ring run that the band rule needs."""
    return [(band, volts, f"b{band}_{name}") for band in BANDS for name, volts in zip(("low", "high"), ladder)]


def whole_divider_cycles(edges):
    """Edges after the start-up, cut to a whole number of divide-by-3 cycles.

    The divider draws on the ring's bias once every three periods, so the periods
    repeat in threes and a count that ends mid-pattern is off by up to 0.2 %.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > START_UP]
    if edges.size < 4:
        raise BenchError(f"{edges.size} ring edges after start-up, too few")
    return edges[:(edges.size - 1) // 3 * 3 + 1]


def ring_file_frequency(path, threshold):
    """Ring frequency from a ring deck's record, over whole divider cycles after the start-up."""
    wave = measure.read_wrdata(path, ["v(ring_out)"])
    edges = measure.rising_edges(wave["time"], wave["v(ring_out)"], threshold)
    try:
        return measure.frequency(whole_divider_cycles(edges))
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None


def ring_frequency(context, band, vctrl, label):
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "loop_ring.sp", f"ring_{label}.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}",
        "stop": f"{RING_STOP:.3e}"})
    record = deck.parent / f"ring_{label}.txt"
    record.unlink(missing_ok=True)
    run_ngspice(deck)
    if not (deck.parent / "ring.txt").is_file():
        raise BenchError(f"{deck.name}: no ring.txt")
    (deck.parent / "ring.txt").replace(record)
    return ring_file_frequency(record, context.vdd / 2)


def append_runs(text, runs, vdd):
    """Ring deck text with more runs after its own, each at another band and vctrl."""
    if text.count("\n.endc\n") != 1 or "\nwrdata ring.txt v(ring_out)\n" not in text:
        raise BenchError("loop_ring.sp: no single control block writing ring.txt")
    lines = []
    for band, volts, label in runs:
        for name, bit in zip(("vband2", "vband1", "vband0"), BANDS[band]):
            lines.append(f"alter {name} dc = {bit * vdd:g}")
        lines += [f"alter vctrl dc = {volts:.4f}", "destroy all", "run", f"wrdata ring_{label}.txt v(ring_out)"]
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def ladder_counts(context, ladder):
    """Frequency of every band at both forced voltages, as counts[band] = (f_low, f_high).

    All runs share one ngspice process, so the ring and its loads are parsed once
    (about a fifth of a separate run).
    """
    runs = ladder_runs(ladder)
    for name in ["ring.txt"] + [f"ring_{label}.txt" for _, _, label in runs]:
        (context.folder / name).unlink(missing_ok=True)
    band, volts, _ = runs[0]
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "loop_ring.sp", "ring_ladder.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{volts:.4f}",
        "stop": f"{RING_STOP:.3e}"})
    deck.write_text(append_runs(deck.read_text(), runs[1:], context.vdd))
    run_ngspice(deck)
    first = deck.parent / "ring.txt"
    if not first.is_file():
        raise BenchError(f"{deck.name}: no ring.txt from the first run")
    first.replace(deck.parent / f"ring_{runs[0][2]}.txt")

    counts = {}
    for band, _, label in runs:
        frequency = ring_file_frequency(deck.parent / f"ring_{label}.txt", context.vdd / 2)
        counts.setdefault(band, []).append(frequency)
    return {band: tuple(pair) for band, pair in counts.items()}


def ring_gain(context):
    """Band, lock voltage and local Kvco in Hz/V at 1050 MHz, with the counts the trim uses."""
    target = RATIO * FREF
    counts = ladder_counts(context, LADDER)
    band, _ = loop.band_rule(counts, target)
    f_low, f_high = counts[band]
    estimate = measure.log_interpolate(LADDER, [f_low, f_high], target)

    # one run at the estimate and one towards the target, a third only if the lock lies well outside
    points = {estimate: ring_frequency(context, band, estimate, f"b{band}_estimate")}
    second = estimate + (KVCO_STEP if points[estimate] < target else -KVCO_STEP)
    points[second] = ring_frequency(context, band, second, f"b{band}_second")
    volts, freqs = zip(*sorted(points.items()))
    vlock = measure.log_interpolate(volts, freqs, target)
    if not volts[0] - KVCO_STEP / 2 <= vlock <= volts[-1] + KVCO_STEP / 2:
        points[vlock] = ring_frequency(context, band, vlock, f"b{band}_lock")
        volts, freqs = zip(*sorted(points.items()))
        vlock = measure.log_interpolate(volts, freqs, target)

    nearest = sorted(points, key=lambda v: abs(v - vlock))[:2]
    low, high = sorted(nearest)
    if points[high] <= points[low]:
        raise BenchError(f"band {band}: frequency does not rise with vctrl near {vlock:.3f} V")
    kvco = target * math.log(points[high] / points[low]) / (high - low)
    return {"band": band, "vlock": vlock, "kvco": kvco, "f_low": f_low, "f_high": f_high,
            "ring_runs": 2 * len(counts) + len(points)}


def settle_time(current, kvco):
    """Time for the slowest closed-loop pole to decay SETTLE_DECAYS times."""
    series = C1 * C2 / (C1 + C2)
    gain = current * kvco / RATIO
    poles = np.roots([(C1 + C2) * RESISTOR * series, C1 + C2, gain * RESISTOR * C1, gain])
    if np.any(poles.real >= 0):
        raise BenchError(f"loop with {current * 1e6:.1f} uA and {kvco / 1e6:.0f} MHz/V is not stable")
    return SETTLE_DECAYS / float(np.min(-poles.real))


def run(context):
    figures = {}

    # ring gain and trim
    gain = ring_gain(context)
    code = trim_code(gain["f_low"], gain["f_high"])
    figures.update(band=gain["band"], code=code, vlock_v=gain["vlock"],
                   kvco_mhz_per_v=gain["kvco"] / 1e6, ring_runs=gain["ring_runs"])

    # pump currents and mismatch over the range
    points = list(CHECK_POINTS) + [gain["vlock"]]
    table, leakage, window_capacitance = _currents(context, points)
    up, down = table[..., 0], table[..., 1]
    in_range = [i for i, v in enumerate(points) if VCTRL_RANGE[0] <= v <= VCTRL_RANGE[1]]
    units = 0.5 * (up + down) / (1 + np.arange(8))[:, None]
    figures.update(
        unit_current_min_ua=float(units[:, in_range].min() * 1e6),
        unit_current_max_ua=float(units[:, in_range].max() * 1e6),
        mismatch_pct=worst_mismatch(table, points),
        disabled_leakage_na=max(abs(value) for value in leakage.values()) * 1e9,
        window_load_ff=window_capacitance * 1e15)
    for number in range(8):
        figures[f"ip_code{number}_ua"] = float(0.5 * (up[number, -1] + down[number, -1]) * 1e6)

    up_width, dn_width = reset_pulse(context)
    figures.update(reset_up_ps=up_width * 1e12, reset_dn_ps=dn_width * 1e12)

    # closed loop from the lock voltage, sized from the loop's slowest pole
    current = 0.5 * (up[code, -1] + down[code, -1])
    window = WINDOW_CYCLES / FREF
    stop = settle_time(current, gain["kvco"]) + window
    stop = math.ceil(stop * FREF) / FREF
    code2, code1, code0 = code_bits(code)
    deck = write_deck(context, "pump.sp", "pump.sp", {
        "vlock": f"{gain['vlock']:.6f}", "kvco": f"{gain['kvco']:.6e}", "ratio": RATIO,
        "fref": f"{FREF:.6e}", "code2": code2, "code1": code1, "code0": code0,
        "stop": f"{stop:.4e}", "cwindow": f"{window_capacitance:.4e}"})
    _, seconds = run_ngspice(deck)
    wave = measure.read_wrdata(deck.parent / "pump_loop.txt",
                               ["v(vctrl)", "v(ref)", "v(fb)", "v(up)", "v(dn)"])
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"pump.sp stopped at {time[-1]:.3e} s of {stop:.3e} s")

    # static offset, settled across the window
    half = context.vdd / 2
    reference = measure.rising_edges(time, wave["v(ref)"], half)
    feedback = measure.rising_edges(time, wave["v(fb)"], half)
    _, _, errors = measure.last_cycles_error(reference, feedback, cycles=WINDOW_CYCLES)
    first, second = errors[:WINDOW_CYCLES // 2].mean(), errors[WINDOW_CYCLES // 2:].mean()
    drift_ps = abs(second - first) * 1e12
    if drift_ps > OFFSET_DRIFT_PS:
        raise BenchError(f"static offset still moving by {drift_ps:.2f} ps across the window")

    # lock pulses over the window
    widths = {}
    for name in ("up", "dn"):
        rises = measure.rising_edges(time, wave[f"v({name})"], half)
        falls = measure.falling_edges(time, wave[f"v({name})"], half)
        rises = rises[rises > time[-1] - window]
        falls = falls[falls > rises[0]] if rises.size else falls[:0]
        count = min(rises.size, falls.size)
        pulses = falls[:count] - rises[:count]
        if count < 2 or np.any(pulses <= 0) or np.any(pulses > 0.5 / FREF):
            raise BenchError(f"no clean {name} pulses in the last cycles of pump.sp")
        widths[name] = float(pulses.mean()) * 1e12

    amplitude = spur.fourier_amplitude(time, wave["v(vctrl)"], FREF, WINDOW_CYCLES)
    figures.update(
        spur_dbc=spur.spur_dbc(gain["kvco"], amplitude, FREF),
        ripple_uv=amplitude * 1e6,
        static_offset_ps=float(errors.mean() * 1e12),
        offset_drift_ps=drift_ps,
        lock_up_width_ps=widths["up"],
        lock_dn_width_ps=widths["dn"],
        vctrl_mean_v=float(np.mean(wave["v(vctrl)"][time > time[-1] - window])),
        loop_us=stop * 1e6,
        loop_minutes=seconds / 60)
    return figures
