"""Makes the committed plots in doc/ from the tt runs.

ring_tuning.png: benches/ring_tt.sp, run here (schematic, tt).
lock_transient.png: the waveform of `make loop` (schematic, tt), which must have been run first.
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from chril import measure  # noqa: E402

FIGURE = re.compile(r"^ring\.f_b(\d)_v(\d)p(\d+)_mhz\s*=\s*([-+0-9.eE]+)")


def ring_tuning():
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "ring_tt.sp")],
                            cwd=folder, capture_output=True, text=True, check=True)
    curves = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            band = int(match.group(1))
            volts = float(f"{match.group(2)}.{match.group(3)}")
            curves.setdefault(band, []).append((volts, float(match.group(4))))
    if len(curves) != 4:
        raise SystemExit(f"ring bench gave {len(curves)} bands, not 4")
    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axis.semilogy([v for v, _ in points], [f for _, f in points], "o-", label=f"band {band}")
    axis.axhspan(600, 1050, color="0.9", zorder=0)
    ticks = [400, 600, 800, 1050, 1300, 1600]
    axis.set_yticks(ticks)
    axis.set_yticklabels([str(t) for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Ring tuning, schematic, tt (benches/ring_tt.sp)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ring_tuning.png")


def lock_transient():
    wave_file = ROOT / "build" / "bench" / "loop" / "tt" / "loop.txt"
    wave = measure.read_wrdata(wave_file, ["v(ref)", "v(fb)", "v(vctrl)"])
    reference = measure.rising_edges(wave["time"], wave["v(ref)"], 0.9)
    feedback = measure.rising_edges(wave["time"], wave["v(fb)"], 0.9)
    reference = reference[reference <= feedback[-1] + 10e-9]
    errors = measure.phase_errors(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=100, sharex=True)
    top.plot(wave["time"] * 1e6, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Transistor loop at tt, 1050 MHz (make loop)", fontsize=9)
    bottom.plot(reference * 1e6, errors * 1e12, ".-", ms=3)
    bottom.axhline(100, color="0.6", lw=0.8)
    bottom.axhline(-100, color="0.6", lw=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    ring_tuning()
    lock_transient()
