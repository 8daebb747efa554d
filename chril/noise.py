"""Jitter estimate at 1050 MHz from .noise at the locked bias points and the ring's impulse sensitivity."""
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from chril import fitting, measure, netlist, pump
from chril.calibration import trim_code
from chril.common import BANDS, FREF, BenchError, handed_cells, run_ngspice, write_deck
from chril.kit import CORNERS
from model.linear import open_loop, sampled_loop_figures, sampled_open_loop

RATIO = 21
BAND = (10e3, 25e6)
BOLTZMANN = 1.380649e-23
STEPS_PER_CYCLE = 200
STAGES = 3

# kicks on stage_1, one a window, each at a later phase
KICKS = 24
KICK_SPACING = 9
KICK_SETTLE = 3
KICK_CHARGE = 1e-15
KICK_STEPS = 2
FIRST_KICK = 30e-9

# bias points of the cycle for the stage noise
PHASES = 16

# source groups of the ring's devices by its nets, since an extraction numbers its devices and names
# the inner nets of a series chain itself
VTOI_NETS = {"vi_source", "vi_foot"}
CTAT_NETS = {"ctat_top", "ctat_low", "ctat_source"}
STARVING_GATES = {"bias_n", "bias_p"}
RAILS = {"vdd", "vss"}

# ring nets that the decks hold, sense or kick by their hierarchical names
DECK_NETS = ("stage_1", "stage_2", "stage_3", "ib_filtered")

GRID_POINTS = 400


def jobs():
    """ngspice runs at once, 2 unless CHRIL_NOISE_JOBS sets 1 for a machine whose cores are shared."""
    value = os.environ.get("CHRIL_NOISE_JOBS", "2")
    if value not in ("1", "2"):
        raise NoiseError(f"CHRIL_NOISE_JOBS is {value!r}, not 1 or 2")
    return int(value)


class NoiseError(BenchError):
    pass


# raw files

def read_raw(path):
    """Vectors of an ngspice ascii raw file of one real plot, by name."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise output")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path.name}: no variable or point count in the header") from None
    if header.get("Flags") != "real" or index == len(lines):
        raise NoiseError(f"{path.name}: not a real ascii raw file")
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path.name}: garbled variable line {line!r}")
        names.append(fields[1])
    start = index + 1 + count
    if start >= len(lines) or lines[start] != "Values:":
        raise NoiseError(f"{path.name}: no values section")
    values = [line.split() for line in lines[start + 1:] if line.strip()]
    if len(values) != count * points:
        raise NoiseError(f"{path.name}: {len(values)} value lines, {count * points} expected (truncated)")
    data = np.empty((points, count))
    try:
        for point in range(points):
            block = values[point * count:(point + 1) * count]
            if len(block[0]) != 2 or int(block[0][0]) != point:
                raise ValueError
            data[point, 0] = float(block[0][1])
            data[point, 1:] = [float(row[0]) for row in block[1:]]
    except (ValueError, IndexError):
        raise NoiseError(f"{path.name}: garbled value near point {point}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
OTHER_GENERATORS = ("_1overf", "_thermal", "_ib", "_ic", "_rb", "_rc", "_re")


def generator(name):
    """Device instance and flicker flag of a per-generator noise vector, or None for a total.

    MOS generators read onoise.m.PATH.MODEL.KIND, resistors and bipolars onoise_r.PATH.PART_KIND.
    """
    for prefix in ("onoise.", "onoise_"):
        if name.startswith(prefix):
            parts = name[len(prefix):].split(".")
            break
    else:
        return None
    if len(parts) >= 5 and parts[-1] in MOS_GENERATORS:
        return ".".join(parts[1:-2]), parts[-1] == "1overf"
    if len(parts) >= 4 and parts[-1].endswith(OTHER_GENERATORS):
        return ".".join(parts[1:-1]), parts[-1].endswith("_1overf")
    return None


def noise_spectra(raw):
    """Frequency, total density and each device's density and flicker part, all squared, from a noise raw file.

    A total that is zero, or that differs from the sum of the generators by more than 1%, fails.
    """
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise NoiseError("noise output has no frequency or onoise_spectrum")
    frequency = raw["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies do not rise")
    total = raw["onoise_spectrum"] ** 2
    if not np.all(total > 0):
        raise NoiseError("output noise is zero somewhere, which a held or shorted output gives")
    whole = {}
    flicker = {}
    for name, values in raw.items():
        found = generator(name)
        if found is None:
            continue
        device, slow = found
        whole[device] = whole.get(device, 0.0) + values ** 2
        flicker.setdefault(device, np.zeros_like(frequency))
        if slow:
            flicker[device] = flicker[device] + values ** 2
    if not whole:
        raise NoiseError("noise output has no device contributions")
    summed = sum(whole.values())
    if np.any(np.abs(summed / total - 1) > 0.01):
        raise NoiseError("device contributions do not add up to the output noise")
    return frequency, total, whole, flicker


# impulse sensitivity

def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """One kick every spacing cycles, each 1/kicks of a cycle later in its window than the one before."""
    return np.array([start + (k * spacing + k / kicks) * period for k in range(kicks)])


def kick_source(times, charge, width):
    """PWL points of triangular kicks that each carry charge."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def edge_shifts(reference, kicked, times, period, settle=KICK_SETTLE):
    """Mean edge delay of the kicked record against the reference in the window after each kick,
    from settle cycles after it to the next kick, over whole divide-by-3 cycles, and before the first."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 4 or kicked.size < 4:
        raise NoiseError("too few edges in the kick records")
    # edges pair by nearest, and a shift near half a cycle is a lost or extra edge
    paired = kicked[np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)]
    earlier = kicked[np.clip(np.searchsorted(kicked, reference) - 1, 0, kicked.size - 1)]
    nearest = np.where(np.abs(paired - reference) < np.abs(earlier - reference), paired, earlier)
    shift = nearest - reference
    if np.any(np.abs(shift) > 0.25 * period):
        raise NoiseError(f"an edge moved {np.max(np.abs(shift)) * 1e12:.0f} ps, more than a quarter cycle")
    bounds = [times[0] - (times[1] - times[0]) + settle * period, *(times + settle * period)]
    ends = [times[0], *times[1:], reference[-1] + period / 2]
    shifts = []
    for low, high in zip(bounds, ends):
        window = shift[(reference > low) & (reference < high)]
        whole = window.size // 3 * 3
        if whole < 3:
            raise NoiseError(f"{window.size} edges in a kick window, 3 needed")
        shifts.append(float(window[:whole].mean()))
    return np.array(shifts)


def isf(shifts, charge, period):
    """Phase shift per unit charge in rad/C of each kick, from the cumulative edge delays.

    Charge into the node that moves the edges earlier advances the phase, so h is positive there.
    """
    steps = np.diff(np.asarray(shifts, dtype=float))
    return -2 * math.pi * steps / period / charge


def kick_phases(times, width, rises, period):
    """Phase in cycles of each kick's centre after the reference record's last stage_1 rise."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for start in times:
        centre = start + width / 2
        before = rises[rises <= centre]
        if before.size == 0:
            raise NoiseError("a kick comes before the first stage_1 rise")
        phases.append(((centre - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interpolate(phases, values, at):
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % 1.0, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


# noise of the cyclostationary stage

def stage_spectrum(h_at_points, whole, flicker):
    """Phase-equivalent current density in A^2/Hz weighted by h: white parts by their mean of h^2 S,
    each device's flicker by its mean of h sqrt(S) squared, since only the ISF's dc part upconverts it."""
    h = np.asarray(h_at_points, dtype=float)
    white = 0.0
    slow = 0.0
    for name in whole:
        part_white = np.array([np.maximum(whole[name][j] - flicker[name][j], 0) for j in range(h.size)])
        part_flicker = np.array([flicker[name][j] for j in range(h.size)])
        white = white + np.mean(h[:, None] ** 2 * part_white, axis=0)
        slow = slow + np.mean(h[:, None] * np.sqrt(part_flicker), axis=0) ** 2
    return white, slow


def phase_noise_from_rate(rate, frequency):
    """L(f) of a free-running phase driven by a white rate density S (rad^2/s^2/Hz, one-sided)."""
    return rate / (2 * (2 * math.pi * np.asarray(frequency)) ** 2)


# loop shaping

def loop_gain(frequency, ip, kvco, r, c1, c2, ring_tau, delay, ratio=RATIO):
    """Open-loop gain with the ring's pole and the dividers' latency, sampled at fref below fref/2.

    At and above fref/2 the continuous gain with the same lags stands in, since
    the band integrated ends at 25 MHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    continuous = open_loop(frequency, ip, kvco / ratio, r, c1, c2) / (1 + s * ring_tau) * np.exp(-s * delay)
    below = frequency < FREF / 2
    sampled = sampled_open_loop(np.where(below, frequency, FREF / 4), ip, kvco / ratio, r, c1, c2, FREF, ring_tau, delay)
    return np.where(below, sampled, continuous)


def resistor_transfer(frequency, r, c1, c2):
    """vctrl per volt of noise in series with R, with the pump open."""
    s = 2j * math.pi * np.asarray(frequency)
    return (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))


def integrated_jitter(frequency, phase_noise, f0, band=BAND):
    """sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f0) over band, L in 1/Hz on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise NoiseError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise NoiseError("phase noise is negative or not finite")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), GRID_POINTS * 4)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300))))
    integral = np.trapezoid(values, grid)
    return math.sqrt(2 * integral) / (2 * math.pi * f0)


def on_grid(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


# benches

def locked_point(context):
    """Band, lock vctrl, Kvco and trim code at 1050 MHz by the controller's own rules."""
    gain = pump.ring_gain(context)
    code = trim_code(gain["f_low"], gain["f_high"], RATIO * FREF)
    return gain["band"], gain["vlock"], gain["kvco"], code


def kick_records(context, band, vctrl):
    """Ring records with and without kicks, run side by side, and the kick times and width."""
    f0 = RATIO * FREF
    step = 1 / f0 / STEPS_PER_CYCLE
    width = KICK_STEPS * step
    times = kick_times(FIRST_KICK, 1 / f0)
    stop = times[-1] + KICK_SPACING / f0
    band2, band1, band0 = BANDS[band]
    decks = []
    for label, charge in (("isf_kicked", KICK_CHARGE), ("isf_reference", 0.0)):
        deck = write_deck(context, "noise_isf.sp", f"{label}.sp", {
            "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}",
            "stop": f"{stop:.4e}", "step": f"{step:.4e}"})
        text = deck.read_text()
        if text.count("Ikick 0 xring.stage_1 pwl(0 0)") != 1 or text.count("wrdata isf.txt") != 1:
            raise NoiseError("noise_isf.sp has no single kick source or record line")
        text = text.replace("Ikick 0 xring.stage_1 pwl(0 0)",
                            f"Ikick 0 xring.stage_1 pwl({kick_source(times, charge, width)})")
        deck.write_text(text.replace("wrdata isf.txt", f"wrdata {label}.txt"))
        (context.folder / f"{label}.txt").unlink(missing_ok=True)
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        seconds = max(result[1] for result in pool.map(run_ngspice, decks))
    names = ["v(ring_out)", "v(xring.stage_1)", "v(xring.stage_2)", "v(xring.stage_3)",
             "v(out3)", "v(fb)", "v(bias_n)", "v(bias_p)"]
    kicked = measure.read_wrdata(context.folder / "isf_kicked.txt", names)
    reference = measure.read_wrdata(context.folder / "isf_reference.txt", names)
    return kicked, reference, times, width, seconds


def ring_isf(context, kicked, reference, times, width):
    """h (rad/C) and phase of each kick, the ring's period, q_max and the stage_1 rises of the reference."""
    threshold = context.vdd / 2
    reference_edges = measure.rising_edges(reference["time"], reference["v(ring_out)"], threshold)
    kicked_edges = measure.rising_edges(kicked["time"], kicked["v(ring_out)"], threshold)
    late = reference_edges[reference_edges > FIRST_KICK / 2]
    period = measure.period(late)
    shifts = edge_shifts(reference_edges[reference_edges > FIRST_KICK / 2],
                         kicked_edges[kicked_edges > FIRST_KICK / 4], times, period)
    h = isf(shifts, KICK_CHARGE, period)
    rises = measure.rising_edges(reference["time"], reference["v(xring.stage_1)"], threshold)
    phases = kick_phases(times, width, rises, period)

    # q_max from the node's step at the end of each kick; losses during the kick only lower the step
    ends = times + width
    steps = (np.interp(ends, kicked["time"], kicked["v(xring.stage_1)"])
             - np.interp(ends, reference["time"], reference["v(xring.stage_1)"]))
    if np.max(steps) <= 0:
        raise NoiseError("no kick raised stage_1")
    capacitance = KICK_CHARGE / np.max(steps)
    return h, phases, period, capacitance * context.vdd, rises, shifts[0]


def stage_points(reference, rises, period, phases=PHASES):
    """Stage voltages at phases of one kick-free cycle and the mean starving gate voltages over it."""
    rises = np.asarray(rises, dtype=float)
    start = rises[rises < FIRST_KICK][-1]
    at = start + (np.arange(phases) + 0.5) / phases * period
    voltages = [np.interp(at, reference["time"], reference[f"v(xring.stage_{n})"]) for n in (1, 2, 3)]
    inside = (reference["time"] >= start) & (reference["time"] <= start + period)
    return (np.arange(phases) + 0.5) / phases, np.column_stack(voltages), (
        float(np.mean(reference["v(bias_n)"][inside])), float(np.mean(reference["v(bias_p)"][inside])))


def stage_noise(context, band, vctrl, voltages, gates):
    """Each stage_1 device's density and flicker part at each point of the cycle, in A^2/Hz."""
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "noise_ring.sp", "noise_ring.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}",
        "bias_n_set": f"{gates[0]:.5f}", "bias_p_set": f"{gates[1]:.5f}"})
    lines = []
    for index, (v1, v2, v3) in enumerate(voltages):
        (context.folder / f"noise_ring{index}.raw").unlink(missing_ok=True)
        lines += [f"alter vhold1 dc = {v1:.5f}", f"alter vhold2 dc = {v2:.5f}", f"alter vhold3 dc = {v3:.5f}",
                  "noise v(sense) vhold1 dec 10 1k 100meg 1", "setplot previous",
                  f"write noise_ring{index}.raw all", "destroy all"]
    text = deck.read_text()
    if text.count("* phases\n") != 1:
        raise NoiseError("noise_ring.sp has no phases marker")
    deck.write_text(text.replace("* phases\n", "\n".join(lines) + "\n"))
    _, seconds = run_ngspice(deck)
    frequency = None
    whole = {}
    flicker = {}
    for index in range(len(voltages)):
        raw = read_raw(context.folder / f"noise_ring{index}.raw")
        this, _, devices, slow = noise_spectra(raw)
        if frequency is None:
            frequency = this
        elif this.shape != frequency.shape or np.any(np.abs(this / frequency - 1) > 1e-9):
            raise NoiseError("the phase points' noise runs have different frequencies")
        for name in devices:
            whole.setdefault(name, []).append(devices[name])
            flicker.setdefault(name, []).append(slow[name])
    return frequency, {n: np.array(v) for n, v in whole.items()}, {n: np.array(v) for n, v in flicker.items()}, seconds


def channel_sets(devices):
    """Transistors joined through their channels, on any net but a rail or a starving gate, as sets of names."""
    parent = {}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    owner = {}
    for device in devices:
        if netlist.polarity(device) is None:
            continue
        parent.setdefault(device.name, device.name)
        drain, _, source, _ = device.nets
        for net in {drain, source} - RAILS - STARVING_GATES:
            if net in owner:
                parent[root(device.name)] = root(owner[net])
            else:
                owner[net] = device.name
    sets = {}
    for name in parent:
        sets.setdefault(root(name), set()).add(name)
    return {name: sets[root(name)] for name in parent}


def ring_group(device, joined, by_name):
    """Source group of one ring device by its nets: the V-to-I, the CTAT offset, the starving reference,
    the stages' copies of it, or the rest of the bias.

    A transistor on a starving gate is a copy when its channel joins a transistor on another gate, as the
    stages' inverters are, and part of the reference when its whole channel chain sits on starving gates
    and ends on bias_n or bias_p.
    """
    nets = set(device.nets)
    gate = device.nets[1] if netlist.polarity(device) else None
    if nets & CTAT_NETS:
        return "ctat"
    if nets & VTOI_NETS or gate == "vi_mirror":
        return "vtoi"
    if gate in STARVING_GATES:
        chain = [by_name[name] for name in joined[device.name]]
        if any(member.nets[1] not in STARVING_GATES for member in chain):
            return "copies"
        if any({member.nets[0], member.nets[2]} & STARVING_GATES for member in chain):
            return "reference"
    return "bias"


def ring_devices(netlists):
    """Ports and devices of the handed chril_ring, which must carry the nets that the decks reach into."""
    cells = handed_cells(netlists)
    if "chril_ring" not in cells:
        raise NoiseError("no chril_ring in the netlists handed over")
    try:
        ports, devices = netlist.read_subckt(cells["chril_ring"].text, "chril_ring")
    except netlist.NetlistError as error:
        raise NoiseError(f"chril_ring: {error}") from None
    for device in devices:
        if device.model.startswith(("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")) and len(device.nets) != 4:
            raise NoiseError(f"chril_ring: {device.name} is a transistor with {len(device.nets)} nets")
    nets = set(ports).union(*(device.nets for device in devices))
    missing = [net for net in DECK_NETS if net not in nets]
    if missing:
        raise NoiseError(f"chril_ring has no net {', '.join(missing)}, which the noise decks hold or sense")
    return ports, devices


def ring_groups(netlists):
    """Group of every ring device, keyed by its instance path in the benches, from the handed ring netlist."""
    _, devices = ring_devices(netlists)
    joined = channel_sets(devices)
    by_name = {device.name: device for device in devices}
    return {f"xring.{device.name}": ring_group(device, joined, by_name) for device in devices}


def group_of(device, groups):
    """Source group of a noise generator's instance path on the starving path.

    A kit device can be a subcircuit of its own, as the extraction's res_high_po_0p35 is around
    res_high_po, so a ring path takes the group of the ring device that it lies in.
    """
    if device.startswith("xbias."):
        return "bias"
    if device.startswith("xring."):
        parts = device.split(".")
        for end in range(len(parts), 1, -1):
            owner = ".".join(parts[:end])
            if owner in groups:
                return groups[owner]
        raise NoiseError(f"{device} lies in no device of the ring netlist")
    return "other"


BIAS_GROUPS = ("vtoi", "reference", "copies", "ctat", "bias", "other")


def bias_groups(raw, ring):
    """vctrl-referred density in V^2/Hz of each starving-bias group and its flicker part, from one noise run,
    with ring from ring_groups."""
    frequency, total, whole, flicker = noise_spectra(raw)
    if "inoise_spectrum" not in raw:
        raise NoiseError("the bias noise output has no inoise_spectrum")
    referred = (raw["inoise_spectrum"] ** 2) / total
    groups = dict.fromkeys(BIAS_GROUPS, 0.0)
    slow = dict.fromkeys(BIAS_GROUPS, 0.0)
    for name, value in whole.items():
        group = group_of(name, ring)
        groups[group] = groups[group] + value * referred
        slow[group] = slow[group] + flicker[name] * referred
    return frequency, groups, slow


def bias_noise(context, band, vctrl, ring):
    """Starving-bias groups and their flicker parts as they stand, and the groups with the offset's filter shorted."""
    band2, band1, band0 = BANDS[band]
    deck = write_deck(context, "noise_bias.sp", "noise_bias.sp", {
        "band2": band2, "band1": band1, "band0": band0, "vctrl_set": f"{vctrl:.4f}"})
    for name in ("noise_bias", "noise_bias_unfiltered"):
        (context.folder / f"{name}.raw").unlink(missing_ok=True)
    figures, seconds = run_ngspice(deck)
    if abs(figures.get("sense_gain", 0) - 1) > 0.01:
        raise NoiseError(f"noise_bias.sp: the sense node follows vctrl by {figures.get('sense_gain')!r}, not 1")
    frequency, groups, flicker = bias_groups(read_raw(context.folder / "noise_bias.raw"), ring)
    shorted_frequency, shorted, _ = bias_groups(read_raw(context.folder / "noise_bias_unfiltered.raw"), ring)
    if shorted_frequency.shape != frequency.shape:
        raise NoiseError("the bias noise runs have different frequencies")
    return frequency, groups, flicker, shorted, seconds


def pump_noise(context, code, vctrl):
    """Pump current density in A^2/Hz with both switches on and with both off, each with its flicker part."""
    code2, code1, code0 = pump.code_bits(code)
    deck = write_deck(context, "noise_pump.sp", "noise_pump.sp", {
        "code2": code2, "code1": code1, "code0": code0, "vctrl_set": f"{vctrl:.4f}"})
    for name in ("on", "off"):
        (context.folder / f"noise_pump_{name}.raw").unlink(missing_ok=True)
    _, seconds = run_ngspice(deck)
    frequency, on, _, on_flicker = noise_spectra(read_raw(context.folder / "noise_pump_on.raw"))
    off_frequency, off, _, off_flicker = noise_spectra(read_raw(context.folder / "noise_pump_off.raw"))
    if off_frequency.shape != frequency.shape:
        raise NoiseError("the pump's on and off noise runs have different frequencies")
    return frequency, on, sum(on_flicker.values()), off, sum(off_flicker.values()), seconds


def stage_groups(whole, flicker, ring):
    """The stage_1 devices' densities split into the starving copies and the rest of the stage."""
    split = {"copies": ({}, {}), "stages": ({}, {})}
    for name in whole:
        part = "copies" if group_of(name, ring) == "copies" else "stages"
        split[part][0][name] = whole[name]
        split[part][1][name] = flicker[name]
    for part, (devices, _) in split.items():
        if not devices:
            raise NoiseError(f"no stage_1 device of the {part} in the ring noise runs")
    return split


def passives(context):
    """R, C1, C2 with the other blocks' load on vctrl, the detector's reset pulses and the ring's vctrl pole
    at the corner, from the model's blocks, load and ring step decks."""
    started = time.monotonic()
    deck = fitting.model_deck(context, "fit_blocks.sp", "fit_blocks.sp", {})
    figures, _ = run_ngspice(deck)
    for name in ("resistance", "c1", "c2"):
        if name not in figures:
            raise NoiseError(f"fit_blocks.sp printed no {name}")
    wave = measure.read_wrdata(context.folder / "pulse.txt", ["v(up)", "v(dn)"])
    threshold = context.vdd / 2
    pulses = [fitting.pulse_width(wave["time"], wave[f"v({name})"], threshold) for name in ("up", "dn")]
    load = fitting.load_fit(context, figures["resistance"], figures["c1"], figures["c2"])
    tau, _, _ = fitting.pole_fit(context)["pole"]
    return {"r": figures["resistance"], "c1": figures["c1"], "c2": figures["c2"] + load, "load": load,
            "pulse": float(np.mean(pulses)), "ring_tau": tau, "seconds": time.monotonic() - started}


def budget(frequency, sources, f0):
    """Each source's jitter in s and the root sum of squares, by integrating L(f) over the band."""
    shares = {name: integrated_jitter(frequency, values, f0) for name, values in sources.items()}
    total = integrated_jitter(frequency, sum(sources.values()), f0)
    return shares, total


def run(context):
    started = time.monotonic()
    f0 = RATIO * FREF
    temperature = CORNERS.get(context.corner, {}).get("temp")
    if temperature is None:
        raise NoiseError(f"no temperature for corner {context.corner}")
    kelvin = temperature + 273.15
    ring = ring_groups(context.netlists)

    # locked point and passives
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        blocks = pool.submit(passives, context)
        point = pool.submit(locked_point, context)
        band, vctrl, kvco, code = point.result()
        fitted = blocks.result()
    r, c1, c2, pulse = fitted["r"], fitted["c1"], fitted["c2"], fitted["pulse"]
    currents = pump.pump_currents(context, [vctrl])
    ip = float(0.5 * (currents[code, 0, 0] + currents[code, 0, 1]))

    # impulse sensitivity, then the stage noise at the kick-free cycle's points
    kicked, reference, times, width, isf_seconds = kick_records(context, band, vctrl)
    h, phases, period, q_max, rises, baseline = ring_isf(context, kicked, reference, times, width)
    points, voltages, gates = stage_points(reference, rises, period)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        stage = pool.submit(stage_noise, context, band, vctrl, voltages, gates)
        bias = pool.submit(bias_noise, context, band, vctrl, ring)
        pumped = pool.submit(pump_noise, context, code, vctrl)
        ring_frequency, whole, flicker, _ = stage.result()
        bias_frequency, groups, bias_flicker, shorted, _ = bias.result()
        pump_frequency, pump_on, pump_on_flicker, pump_off, pump_off_flicker, _ = pumped.result()

    # stage spectra weighted by h at the same points, three stages alike
    h_points = periodic_interpolate(phases, h, points)
    grid = np.logspace(3, 8, GRID_POINTS)
    white_rate = 0.0
    free = {}
    for name, (devices, slow_parts) in stage_groups(whole, flicker, ring).items():
        white, slow = stage_spectrum(h_points, devices, slow_parts)
        white_rate += STAGES * float(np.interp(10e6, ring_frequency, white))
        free[name] = tuple(STAGES * phase_noise_from_rate(on_grid(ring_frequency, part, grid), grid)
                           for part in (white, slow))

    # divider latencies from the kick-free record
    threshold = context.vdd / 2
    ring_edges = measure.rising_edges(reference["time"], reference["v(ring_out)"], threshold)
    out3 = measure.rising_edges(reference["time"], reference["v(out3)"], threshold)
    fb = measure.rising_edges(reference["time"], reference["v(fb)"], threshold)
    try:
        divide3, counter = fitting.divider_latency(ring_edges, out3, fb, FIRST_KICK / 4)
    except measure.MeasurementError as error:
        raise NoiseError(f"divider latency: {error}") from None

    # loop from the corner's own fits, as the model bench takes it
    gain = loop_gain(grid, ip, kvco, r, c1, c2, fitted["ring_tau"], divide3 + counter)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    figures = sampled_loop_figures(ip=ip, kvco_per_n=kvco / RATIO, r=r, c1=c1, c2=c2, fref=FREF,
                                   ring_tau=fitted["ring_tau"], delay=divide3 + counter)

    # each source as its white and flicker parts of L(f)
    def tuning(density):
        return kvco ** 2 * on_grid(bias_frequency, density, grid) / (2 * grid ** 2) * high_pass

    parts = {name: (white * high_pass, slow * high_pass) for name, (white, slow) in free.items()}
    for name in ("reference", "copies", "vtoi", "ctat", "bias"):
        density = groups[name] + (groups["other"] if name == "bias" else 0.0)
        slow = bias_flicker[name] + (bias_flicker["other"] if name == "bias" else 0.0)
        bias_part = (tuning(np.maximum(density - slow, 0)), tuning(slow))
        if name in parts:
            parts[name] = (parts[name][0] + bias_part[0], parts[name][1] + bias_part[1])
        else:
            parts[name] = bias_part

    bias_unfiltered = tuning(shorted["bias"] + shorted["other"])

    # the pump's flicker in the reset pulse is sampled once a cycle, so it counts with the duty squared
    duty = pulse * FREF
    pump_white = duty * np.maximum(pump_on - pump_on_flicker, 0) + (1 - duty) * np.maximum(pump_off - pump_off_flicker, 0)
    pump_slow = duty ** 2 * pump_on_flicker + (1 - duty) * pump_off_flicker
    pump_scale = (2 * math.pi * RATIO / ip) ** 2 / 2 * low_pass
    parts["pump"] = tuple(on_grid(pump_frequency, density, grid) * pump_scale for density in (pump_white, pump_slow))

    resistor = 4 * BOLTZMANN * kelvin * r * np.abs(resistor_transfer(grid, r, c1, c2)) ** 2
    parts["filter"] = (kvco ** 2 * resistor / (2 * grid ** 2) * high_pass, np.zeros_like(grid))

    # dividers: the ring's own white jitter rate over their measured latency, sampled at fref
    jitter_rate = white_rate / (2 * math.pi * f0) ** 2
    edge_variance = jitter_rate * (divide3 + counter)
    parts["dividers"] = ((2 * math.pi * f0) ** 2 * edge_variance / FREF * low_pass * np.ones_like(grid),
                         np.zeros_like(grid))

    sources = {name: white + slow for name, (white, slow) in parts.items()}
    shares, total = budget(grid, sources, f0)
    write_spectra(context.folder / "phase_noise.csv", grid, sources)
    white_total = sum(white for white, _ in parts.values())
    flicker_total = sum(slow for _, slow in parts.values())
    ring_free = sum(white + slow for white, slow in free.values())

    gamma = h * q_max
    lines = {"jitter_rms_ps": total * 1e12}
    for name, value in shares.items():
        lines[f"jitter_{name}_ps"] = value * 1e12
    for name, (_, slow) in parts.items():
        if np.any(slow > 0):
            lines[f"jitter_{name}_flicker_ps"] = integrated_jitter(grid, slow, f0) * 1e12
    lines.update(
        jitter_white_ps=integrated_jitter(grid, white_total, f0) * 1e12,
        jitter_flicker_ps=integrated_jitter(grid, flicker_total, f0) * 1e12,
        jitter_bias_unfiltered_ps=integrated_jitter(grid, bias_unfiltered, f0) * 1e12,
        phase_noise_1mhz_dbc_hz=10 * math.log10(float(np.interp(1e6, grid, sum(sources.values())))),
        ring_free_1mhz_dbc_hz=10 * math.log10(float(np.interp(1e6, grid, ring_free))),
        gamma_rms=float(np.sqrt(np.mean(gamma ** 2))),
        gamma_dc=float(np.mean(gamma)),
        q_max_fc=q_max * 1e15,
        kicks=len(h),
        kick_baseline_fs=baseline * 1e15,
        ring_mhz=1 / period / 1e6,
        band=band, code=code, vlock_v=vctrl,
        kvco_mhz_per_v=kvco / 1e6, ip_ua=ip * 1e6,
        r_kohm=r / 1e3, c1_pf=c1 * 1e12, c2_pf=c2 * 1e12, vctrl_load_pf=fitted["load"] * 1e12,
        ring_pole_ns=fitted["ring_tau"] * 1e9, phase_margin_deg=figures["phase_margin_deg"],
        pump_duty_pct=duty * 100,
        bandwidth_mhz=figures["bandwidth_hz"] / 1e6,
        divider_latency_ns=(divide3 + counter) * 1e9,
        isf_minutes=isf_seconds / 60,
        bench_minutes=(time.monotonic() - started) / 60)
    return lines


def write_spectra(path, frequency, sources):
    names = list(sources)
    rows = ["frequency," + ",".join(names)]
    for index, f in enumerate(frequency):
        rows.append(f"{f:.6e}," + ",".join(f"{sources[name][index]:.6e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
