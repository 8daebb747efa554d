"""Transistor loop at 1050 MHz from the band and vctrl that the calibration rule picks."""
from chril import measure
from chril.common import BANDS, FREF, RATIOS, BenchError, run_ngspice, write_deck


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


def choose_band(context, target, ladder):
    """The controller's rule: the band whose lock-voltage estimate lies nearest 0.875 V."""
    low, high = ladder
    estimates = {}
    counts = {}
    for band in BANDS:
        f_low = ring_frequency(context, band, low, f"b{band}_low")
        f_high = ring_frequency(context, band, high, f"b{band}_high")
        counts[band] = (f_low, f_high)
        if f_high <= f_low:
            raise BenchError(f"band {band}: frequency does not rise with vctrl")
        estimates[band] = 0.6 + 0.5 * (target - f_low) / (f_high - f_low)
    usable = {band: v for band, v in estimates.items() if 0.45 <= v <= 1.30}
    if not usable:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz: estimates {estimates}")
    band = min(usable, key=lambda b: abs(usable[b] - 0.875))
    return band, estimates, counts


def find_vctrl(context, band, target, start, points, tries=4):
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
        pairs = sorted(zip(volts, freqs))
        vctrl = measure.log_interpolate([v for v, _ in pairs], [f for _, f in pairs], target)
        vctrl = min(max(vctrl, 0.3), 1.5)
    raise BenchError(f"vctrl for {target / 1e6:.0f} MHz not found in {tries} runs: {list(zip(volts, freqs))}")


def run(context):
    target = 21 * FREF
    # forced points of the filter's ladder follow vdd
    ladder = (0.6 * context.vdd / 1.8, 1.1 * context.vdd / 1.8)
    band, estimates, counts = choose_band(context, target, ladder)
    f_low, f_high = counts[band]
    start = ladder[0] + (ladder[1] - ladder[0]) * (target - f_low) / (f_high - f_low)
    vctrl, f_preset = find_vctrl(context, band, target, start,
                                 [(ladder[0], f_low), (ladder[1], f_high)])

    band2, band1, band0 = BANDS[band]
    m_sel1, m_sel0 = RATIOS[21]
    stop = 2e-6
    deck = write_deck(context, "loop.sp", "loop.sp", {
        "band2": band2, "band1": band1, "band0": band0,
        "m_sel1": m_sel1, "m_sel0": m_sel0,
        "vctrl_preset": f"{vctrl:.4f}", "stop": f"{stop:.3e}",
        "step": f"{1 / target / 50:.3e}"})
    figures, seconds = run_ngspice(deck)
    if "loop.power_mw" not in figures:
        raise BenchError("loop deck printed no power")

    wave = measure.read_wrdata(context.folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    threshold = context.vdd / 2
    reference = measure.rising_edges(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
    worst, mean, _ = measure.last_cycles_error(reference, feedback, cycles=10)
    usable = reference[reference <= feedback[-1] + 10e-9]
    errors = measure.phase_errors(usable, feedback)
    settled = measure.settling_time(usable, errors, 100e-12)
    lines = {
        "phase_error_ps": worst * 1e12,
        "static_phase_error_ps": mean * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "settling_us": (settled - usable[0]) * 1e6,
        "power_mw": figures["loop.power_mw"],
        "band": band,
        "vctrl_preset_v": vctrl,
        "ring_preset_mhz": f_preset / 1e6,
        "vctrl_final_v": float(wave["v(vctrl)"][-1]),
        "transistor_run_minutes": seconds / 60,
    }
    for band_number, estimate in estimates.items():
        lines[f"estimate_band{band_number}_v"] = estimate
    return lines
