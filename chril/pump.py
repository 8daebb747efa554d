"""Detector, pump and filter locked at 1050 MHz, with the ring's gain at the corner."""
import math

import numpy as np

from chril import measure, ring, spur
from chril.calibration import CENTRE, LADDER, USABLE, band_rule, trim_code
from chril.common import BANDS, FREF, BenchError, run_ngspice, write_deck

RATIO = 21
RESISTOR = 9.1e3
C1 = 36e-12
C2 = 3.6e-12
CHECK_POINTS = (0.4, 0.6, 0.875, 1.1, 1.35)
VCTRL_RANGE = (0.4, 1.35)
KVCO_STEP = 0.04
# the run starts from the lag where the pump's charge balances, so it is sized for half a decay
# of the slowest pole and not three
SETTLE_DECAYS = 0.5
WINDOW_CYCLES = 10
# offset drift allowed for each cycle between the centres of the window's halves
DRIFT_PS_PER_CYCLE = 0.1
MAX_POINTS = 8
BALANCE_LIMIT = 500e-12
# the ring's period settles over about 20 ns after its first edge at ss, so the counts start after it
START_UP = ring.START_UP
# two divide-by-3 cycles after the start-up, at 50 steps a cycle of the target
RING_EDGES = 7
RING_STEP = 1 / (50 * RATIO * FREF)
# the ladder only picks the band and the code, so it runs at 1.5 times the step; at ff
# that moved its counts by at most 0.21% and changed neither
LADDER_STEP = 1.5 * RING_STEP
RING_LIMIT = START_UP + 32e-9
# the run pauses at the start-up and then at every crossing, twice for each edge counted
RING_PAUSES = 2 * RING_EDGES + 6


def code_bits(code):
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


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


def balance_offset(together, late, lag):
    """Feedback lag in s at which the pump's charge per cycle is zero, from the charge with
    the edges together and with feedback lag late, by a straight line through the two."""
    if not late > together:
        raise BenchError(f"pump charge {together:.3g} C together and {late:.3g} C with fb late does not rise")
    offset = -together * lag / (late - together)
    if abs(offset) > BALANCE_LIMIT:
        raise BenchError(f"pump charge balances {offset * 1e12:.0f} ps off, outside {BALANCE_LIMIT * 1e12:.0f} ps")
    return offset


def reset_pulse(context, code, vctrl):
    """Up and dn pulse widths in s with ref and fb edges together, and the balancing lag in s."""
    code2, code1, code0 = code_bits(code)
    deck = write_deck(context, "pump_pulse.sp", "pump_pulse.sp", {
        "vctrl_set": f"{vctrl:.5f}", "code2": code2, "code1": code1, "code0": code0})
    figures, _ = run_ngspice(deck)
    widths = []
    for name in ("up_width_ps", "dn_width_ps"):
        if name not in figures or figures[name] <= 0:
            raise BenchError(f"pump_pulse.sp: no {name}")
        widths.append(figures[name] * 1e-12)
    for name in ("together_fc", "late_fc", "lag_ps"):
        if name not in figures:
            raise BenchError(f"pump_pulse.sp: no {name}")
    offset = balance_offset(figures["together_fc"] * 1e-15, figures["late_fc"] * 1e-15, figures["lag_ps"] * 1e-12)
    return widths[0], widths[1], offset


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
    """Ring frequency from a ring deck's record, over the first RING_EDGES edges after the start-up."""
    wave = measure.read_wrdata(path, ["v(ring_out)"])
    edges = measure.rising_edges(wave["time"], wave["v(ring_out)"], threshold)
    try:
        edges = whole_divider_cycles(edges)
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if edges.size < RING_EDGES:
        raise BenchError(f"{path.name}: {edges.size} ring edges after start-up, {RING_EDGES} needed")
    return measure.frequency(edges[:RING_EDGES])


def edge_loop(vdd):
    """Control lines that run the ring until RING_EDGES rising edges after the start-up, or to its limit.

    The run pauses first at the start-up and then at every crossing, so that the
    edges before the start-up cost no pause.
    """
    half = f"{vdd / 2:g}"
    return [
        "let rises = 0",
        "let pauses = 0",
        "stop when time > $&start_up",
        "tran $&step $&limit 0 $&step",
        f"while pauses < {RING_PAUSES}",
        "  let pauses = pauses + 1",
        "  let now = time[length(time) - 1]",
        "  if now > limit - step",
        "    break",
        "  end",
        "  let level = v(ring_out)[length(time) - 1]",
        f"  if level > {half}",
        "    if pauses > 1",
        "      let rises = rises + 1",
        "    end",
        "  end",
        "  if rises >= edges",
        "    break",
        "  end",
        "  delete all",
        f"  if level > {half}",
        f"    stop when v(ring_out) < {half}",
        "  else",
        f"    stop when v(ring_out) > {half}",
        "  end",
        "  resume",
        "end",
        "delete all"]


def band_lines(band, vdd):
    return [f"alter {name} dc = {bit * vdd:g}" for name, bit in zip(("vband2", "vband1", "vband0"), BANDS[band])]


def run_lines(band, volts, label, vdd):
    """Control lines for one ring run at a vctrl (a number or a control variable),
    at a band or, for band None, at the band already set."""
    lines = [] if band is None else band_lines(band, vdd)
    lines.append(f"alter vctrl dc = {volts}")
    lines += edge_loop(vdd)
    lines.append(f"wrdata ring_{label}.txt v(ring_out)")
    return lines


def frequency_lines(name, vdd):
    """Control lines that set name to the run's frequency over the edges that ring_file_frequency takes."""
    half = f"{vdd / 2:g}"
    return [
        "let t_first = 0",
        "let t_last = 0",
        f"meas tran t_first when v(ring_out)={half} rise=1 td=$&start_up",
        f"meas tran t_last when v(ring_out)={half} rise={RING_EDGES} td=$&start_up",
        f"let {name} = {RING_EDGES - 1}/(t_last - t_first)"]


def ring_deck(context, name, band, volts, control):
    """Ring deck from loop_ring.sp with its control block replaced."""
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "loop_ring.sp", name, {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{volts:.4f}",
        "stop": f"{RING_LIMIT:.3e}", "step": f"{RING_STEP:.4e}"})
    text = deck.read_text()
    start, end = text.find("\n.control\n"), text.find("\n.endc\n")
    if start < 0 or end < start or text.count("\n.endc\n") != 1:
        raise BenchError(f"{deck.name}: no single control block")
    head = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"let step = {RING_STEP:.4e}", f"let limit = {RING_LIMIT:.3e}",
            f"let start_up = {START_UP:.3e}", f"let edges = {RING_EDGES}"]
    deck.write_text(text[:start + 1] + "\n".join(head + control) + text[end:])
    return deck


def ring_records(context, name, runs, step=RING_STEP):
    """Frequency of each run in one ngspice process, by label."""
    for _, _, label in runs:
        (context.folder / f"ring_{label}.txt").unlink(missing_ok=True)
    control = [f"let step = {step:.4e}"]
    for band, volts, label in runs:
        control += run_lines(band, f"{volts:.4f}", label, context.vdd) + ["destroy all"]
    deck = ring_deck(context, name, runs[0][0], runs[0][1], control)
    run_ngspice(deck)
    return {label: ring_file_frequency(deck.parent / f"ring_{label}.txt", context.vdd / 2)
            for _, _, label in runs}


def ring_frequency(context, band, vctrl, label):
    return ring_records(context, f"ring_{label}.sp", [(band, vctrl, label)])[label]


def ladder_counts(context, ladder):
    """Frequency of every band at both forced voltages, as counts[band] = (f_low, f_high),
    from one ngspice process."""
    runs = ladder_runs(ladder)
    frequencies = ring_records(context, "ring_ladder.sp", runs, LADDER_STEP)
    counts = {}
    for band, _, label in runs:
        counts.setdefault(band, []).append(frequencies[label])
    return {band: tuple(pair) for band, pair in counts.items()}


LOCK_NAMES = ("estimate", "second", "lock")
# made before the first run, so that destroy all leaves them
LOCK_VALUES = ("estimate", "f_estimate", "f_second", "second", "slope", "lock", "low", "high")


def lock_control(prefix, vdd):
    """Control lines for the runs near the lock, at the band already set and from the control
    variable estimate: the estimate, a second point towards the target, and a third at the
    log-linear lock voltage only if it lies well outside them.

    The deck picks its points as ring_gain would, so that one process serves all three, and
    ring_gain checks every point against its own choice.
    """
    estimate, second, lock = (f"{prefix}_{name}" for name in LOCK_NAMES)
    lines = run_lines(None, "$&estimate", estimate, vdd) + frequency_lines("f_estimate", vdd)
    lines += ['echo "volts_estimate = $&estimate"', "destroy all",
              "let second = estimate + kvco_step", "if f_estimate > target",
              "  let second = estimate - kvco_step", "end"]
    lines += run_lines(None, "$&second", second, vdd) + frequency_lines("f_second", vdd)
    lines += ['echo "volts_second = $&second"', "destroy all",
              "let slope = (log(f_second) - log(f_estimate))/(second - estimate)",
              "let lock = floor(1e4*(estimate + (log(target) - log(f_estimate))/slope) + 0.5)/1e4",
              "let low = estimate", "let high = second", "if second < estimate",
              "  let low = second", "  let high = estimate", "end",
              "if lock < low - kvco_step/2 | lock > high + kvco_step/2"]
    lines += ["  " + line for line in run_lines(None, "$&lock", lock, vdd)]
    lines += ['  echo "volts_lock = $&lock"', "  destroy all", "end"]
    return lines


def lock_head():
    return [f"let target = {RATIO * FREF:.6e}", f"let kvco_step = {KVCO_STEP:g}"] + [
        f"let {name} = 0" for name in LOCK_VALUES]


def deck_runs(figures, folder, band, prefix, vdd):
    """The near-lock runs that a deck reported, as {label: (vctrl, frequency)}, with each
    record renamed to its band's label."""
    runs = {}
    for name in LOCK_NAMES:
        volts = figures.get(f"volts_{name}")
        if volts is None:
            continue
        label = f"b{band}_{name}"
        record = folder / f"ring_{prefix}_{name}.txt"
        if prefix != f"b{band}" and record.is_file():
            record = record.replace(folder / f"ring_{label}.txt")
        runs[label] = (volts, ring_file_frequency(record, vdd / 2))
    return runs


def lock_runs(context, band, estimate):
    """Runs near the lock in a process of their own, as {label: (vctrl, frequency)}."""
    for name in LOCK_NAMES:
        (context.folder / f"ring_b{band}_{name}.txt").unlink(missing_ok=True)
    control = lock_head() + [f"let estimate = {estimate:.4f}"] + band_lines(band, context.vdd)
    deck = ring_deck(context, f"ring_b{band}_near_lock.sp", band, estimate,
                     control + lock_control(f"b{band}", context.vdd))
    figures, _ = run_ngspice(deck)
    return deck_runs(figures, context.folder, band, f"b{band}", context.vdd)


def band_rule_lines(ladder):
    """Control lines that pick the band as calibration.band_rule does, into best (-1 for none),
    and set its bits and the log-linear estimate between its ladder counts."""
    low, high = ladder
    lines = ["let best = -1", "let nearest = 1e9"]
    for band in BANDS:
        lines += [f"let guess = {low:g} + {high - low:g}*(target - f_b{band}_low)/(f_b{band}_high - f_b{band}_low)",
                  f"if f_b{band}_high > f_b{band}_low",
                  f"  if guess >= {USABLE[0]:g} & guess <= {USABLE[1]:g}",
                  f"    if abs(guess - {CENTRE:g}) < nearest",
                  f"      let nearest = abs(guess - {CENTRE:g})",
                  f"      let best = {band}",
                  "    end", "  end", "end"]
    for band in BANDS:
        lines += [f"if best = {band}", f"  let f_low = f_b{band}_low", f"  let f_high = f_b{band}_high", "end"]
    lines.append(f"let estimate = floor(1e4*({low:g} + {high - low:g}*(log(target) - log(f_low))"
                 "/(log(f_high) - log(f_low))) + 0.5)/1e4")
    return lines


def ladder_and_lock(context, ladder):
    """Every band at both forced voltages, as counts[band] = (f_low, f_high), and the runs near
    the lock of the band that the deck picked by the same rule, as {label: (vctrl, frequency)}.

    All runs share one ngspice process, so the kit is parsed once.
    """
    runs = ladder_runs(ladder)
    for name in [label for _, _, label in runs] + [f"near_{name}" for name in LOCK_NAMES]:
        (context.folder / f"ring_{name}.txt").unlink(missing_ok=True)
    control = lock_head() + [f"let f_{label} = 0" for _, _, label in runs] + [
        "let best = -1", "let nearest = 0", "let guess = 0", "let f_low = 0", "let f_high = 0"]
    control.append(f"let step = {LADDER_STEP:.4e}")
    for band, volts, label in runs:
        control += run_lines(band, f"{volts:.4f}", label, context.vdd)
        control += frequency_lines(f"f_{label}", context.vdd) + ["destroy all"]
    control += band_rule_lines(ladder)
    control.append('echo "near_band = $&best"')
    for band in BANDS:
        control += [f"if best = {band}"] + ["  " + line for line in band_lines(band, context.vdd)] + ["end"]
    control.append(f"let step = {RING_STEP:.4e}")
    control += ["if best >= 0"] + ["  " + line for line in lock_control("near", context.vdd)] + ["end"]
    deck = ring_deck(context, "ring_ladder.sp", runs[0][0], runs[0][1], control)
    figures, _ = run_ngspice(deck)

    counts = {}
    for band, _, label in runs:
        counts.setdefault(band, []).append(ring_file_frequency(deck.parent / f"ring_{label}.txt", context.vdd / 2))
    near = {}
    if figures.get("near_band") in BANDS:
        near = deck_runs(figures, deck.parent, int(figures["near_band"]), "near", context.vdd)
    return {band: tuple(pair) for band, pair in counts.items()}, near


def ring_point(context, band, volts, label, done):
    """Frequency at volts, from the lock deck's run of that label if it ran there."""
    if label in done and abs(done[label][0] - round(volts, 4)) < 0.5e-4:
        return done[label][1]
    return ring_frequency(context, band, volts, label)


def ring_gain(context):
    """Band, lock voltage and local Kvco in Hz/V at 1050 MHz, with the counts the trim uses."""
    target = RATIO * FREF
    counts, done = ladder_and_lock(context, LADDER)
    band, _ = band_rule(counts, target)
    f_low, f_high = counts[band]
    estimate = round(measure.log_interpolate(LADDER, [f_low, f_high], target), 4)
    if abs(done.get(f"b{band}_estimate", (math.inf,))[0] - estimate) >= 0.5e-4:
        done = lock_runs(context, band, estimate)
    runs = len(done)

    # one run at the estimate and one towards the target, a third only if the lock lies well outside
    points = {estimate: ring_point(context, band, estimate, f"b{band}_estimate", done)}
    second = round(estimate + (KVCO_STEP if points[estimate] < target else -KVCO_STEP), 4)
    points[second] = ring_point(context, band, second, f"b{band}_second", done)
    volts, freqs = zip(*sorted(points.items()))
    vlock = measure.log_interpolate(volts, freqs, target)
    if not volts[0] - KVCO_STEP / 2 <= vlock <= volts[-1] + KVCO_STEP / 2:
        vlock = round(vlock, 4)
        points[vlock] = ring_point(context, band, vlock, f"b{band}_lock", done)
        volts, freqs = zip(*sorted(points.items()))
        vlock = measure.log_interpolate(volts, freqs, target)
    runs = max(runs, len(points))

    nearest = sorted(points, key=lambda v: abs(v - vlock))[:2]
    low, high = sorted(nearest)
    if points[high] <= points[low]:
        raise BenchError(f"band {band}: frequency does not rise with vctrl near {vlock:.3f} V")
    kvco = target * math.log(points[high] / points[low]) / (high - low)
    return {"band": band, "vlock": vlock, "kvco": kvco, "f_low": f_low, "f_high": f_high,
            "ring_runs": 2 * len(counts) + runs}


def offset_drift(errors):
    """Change in s of the mean phase error from the first half of the window to the second.

    Fails when it exceeds DRIFT_PS_PER_CYCLE for each cycle between the halves' centres.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or errors.size % 2 or not np.all(np.isfinite(errors)):
        raise BenchError(f"{errors.size} phase errors, an even number of 4 or more is needed")
    half = errors.size // 2
    drift = abs(errors[half:].mean() - errors[:half].mean())
    limit = DRIFT_PS_PER_CYCLE * 1e-12 * half
    if drift > limit:
        raise BenchError(f"static offset still moving by {drift * 1e12:.2f} ps across the window,"
                         f" limit {limit * 1e12:.2f} ps")
    return float(drift)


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
    code = trim_code(gain["f_low"], gain["f_high"], RATIO * FREF)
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

    up_width, dn_width, balance = reset_pulse(context, code, gain["vlock"])
    figures.update(reset_up_ps=up_width * 1e12, reset_dn_ps=dn_width * 1e12, balance_offset_ps=balance * 1e12)

    # closed loop from the lock voltage and the balancing lag, sized from the loop's slowest pole
    current = 0.5 * (up[code, -1] + down[code, -1])
    window = WINDOW_CYCLES / FREF
    stop = settle_time(current, gain["kvco"]) + window
    stop = math.ceil(stop * FREF) / FREF
    code2, code1, code0 = code_bits(code)
    deck = write_deck(context, "pump.sp", "pump.sp", {
        "vlock": f"{gain['vlock']:.6f}", "kvco": f"{gain['kvco']:.6e}", "ratio": RATIO,
        "fref": f"{FREF:.6e}", "code2": code2, "code1": code1, "code0": code0,
        "stop": f"{stop:.4e}", "cwindow": f"{window_capacitance:.4e}", "excess0": f"{-balance * FREF:.6e}"})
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
    drift_ps = offset_drift(errors) * 1e12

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
