"""Command benches: python3 -m chril.bench NAME.

Under signoff the corner's models and the leaf netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR.
Run by hand, the tt header is written by chril.kit, the leaves are read
from ip/ and the run folder is build/bench/NAME/CORNER.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from chril import kit, measure
from chril.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["chril_bias", "chril_pfd", "chril_pump", "chril_filter", "chril_ring",
          "chril_window", "chril_divide3", "chril_counter", "chril_buffer"]
FREF = 50e6
RATIOS = {12: (0, 0), 15: (0, 1), 18: (1, 0), 21: (1, 1)}
BANDS = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


class Context:
    def __init__(self, name):
        self.name = name
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.folder = ROOT / "build" / "bench" / name / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(kit.header(self.corner))
            self.netlists = [ROOT / "ip" / f"{leaf}.spice" for leaf in LEAVES]
            self.vdd = kit.CORNERS[self.corner]["vdd"]
        for path in [self.header, *self.netlists]:
            if not path.is_file():
                raise BenchError(f"missing input {path}")


def write_deck(context, template, name, parameters):
    """Copy a deck from benches/ into the run folder with this corner's includes and parameters."""
    lines = (ROOT / "benches" / template).read_text().splitlines()
    out = []
    leaf_done = False
    seen = set()
    for line in lines:
        include = re.match(r"^\.include\s+\.\./(\S+)$", line)
        if include:
            target = include.group(1)
            if target.startswith("build/kit/"):
                out.append(f".include {context.header}")
            elif Path(target).stem in LEAVES:
                if not leaf_done:
                    out += [f".include {path}" for path in context.netlists]
                    leaf_done = True
            else:
                out.append(f".include {ROOT / target}")
            continue
        param = re.match(r"^\.param\s+(\w+)\s*=", line)
        if param and param.group(1) in parameters:
            key = param.group(1)
            out.append(f".param {key}={parameters[key]}")
            seen.add(key)
            continue
        out.append(line)
    missing = set(parameters) - seen
    if missing:
        raise BenchError(f"{template}: no .param line for {sorted(missing)}")
    deck = context.folder / name
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_ngspice(deck):
    """Run a deck in batch mode in its own folder and return its printed figures."""
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "measure" in lowered and "failed" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
        if "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{deck.name}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    return figures, time.monotonic() - started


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


def loop(context):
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


BENCHES = {"loop": loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m chril.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        context = Context(argv[1])
        figures = BENCHES[argv[1]](context)
    except (BenchError, MeasurementError) as error:
        print(f"bench {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    # signoff adds the bench's name to each figure
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
