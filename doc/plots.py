"""Makes the committed plots in doc/.

ring_tuning.png: model/tables/ring_{tt,ss,ff}.csv, extracted ring runs written by `make tables`.
lock_transient.png: the loop records of `signoff sim signoff/chril.toml loop --corner C --out build/loop_C`
for tt and ss (extracted divide-by-3), which must have been run first.
cold_start.png: the model's controller run of `signoff sim signoff/chril.toml model --corner C
--out build/model_C` (CORNER, default tt), which must have been run first.
phase_noise.png: phase_noise.csv of `signoff sim signoff/chril.toml noise --corner ss --out build/noise_ss`,
the noise budget's estimate by source, which must have been run first.
With RUN set to a sign-off run folder (build/signoff/chril after `signoff run signoff/chril.toml`),
the plots read that run's spec/loop/C, spec/model/C and spec/noise/ss instead.
"""
import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from chril import measure, model  # noqa: E402

CORNER_STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def run_folder(bench, corner):
    if os.environ.get("RUN"):
        return Path(os.environ["RUN"]).resolve() / "spec" / bench / corner
    return ROOT / "build" / f"{bench}_{corner}" / "spec" / bench / corner


def read_table(path):
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(rows) < 3 or not rows[0].startswith("vctrl,"):
        raise SystemExit(f"{path}: not a tuning table")
    data = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    return data[:, 0], data[:, 1:]


def ring_tuning():
    figure, axis = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for corner, style in CORNER_STYLE.items():
        volts, bands = read_table(ROOT / "model" / "tables" / f"ring_{corner}.csv")
        for band in range(bands.shape[1]):
            axis.semilogy(volts, bands[:, band], style, color=f"C{band}",
                          label=f"band {band}" if corner == "tt" else None)
    for corner, style in CORNER_STYLE.items():
        axis.plot([], [], style, color="0.3", label=corner)
    axis.axhspan(600, 1050, color="0.9", zorder=0)
    ticks = [300, 600, 1050, 1500, 2200]
    axis.set_yticks(ticks)
    axis.set_yticklabels([str(t) for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Ring tuning at tt, ss and ff, extracted ring (make tables)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ring_tuning.png")


def lock_transient(corners=("tt", "ss")):
    figure, axes = plt.subplots(2, len(corners), figsize=(8, 4.5), dpi=100, sharex=True, squeeze=False)
    for column, corner in enumerate(corners):
        folder = run_folder("loop", corner)
        wave = measure.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
        threshold = float(wave["v(ref)"].max()) / 2
        reference = measure.rising_edges(wave["time"], wave["v(ref)"], threshold)
        feedback = measure.rising_edges(wave["time"], wave["v(fb)"], threshold)
        reference = reference[reference <= feedback[-1] + 10e-9]
        errors = measure.phase_errors(reference, feedback)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(wave["time"] * 1e6, wave["v(vctrl)"], lw=0.8)
        top.set_title(f"Transistor loop at {corner}, 1050 MHz, extracted divide-by-3", fontsize=9)
        bottom.plot(reference * 1e6, errors * 1e12, ".-", ms=3)
        bottom.axhline(100, color="0.6", lw=0.8)
        bottom.axhline(-100, color="0.6", lw=0.8)
        bottom.set_xlabel("time (us)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("vctrl (V)")
    axes[1][0].set_ylabel("fb - ref (ps)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_transient.png")


def staircase(changes, names, stop):
    times = sorted({0.0, stop, *[t for name in names for t, _ in changes[name]]})
    values = [sum(model.value_at(changes[name], t) << bit for bit, name in enumerate(names)) for t in times]
    return np.array(times), np.array(values)


def cold_start(corner):
    folder = run_folder("model", corner)
    changes = model.read_vcd(folder / "controller.vcd")
    wave = measure.read_wrdata(folder / "controller.txt", ["vctrl"])
    stop = float(wave["time"][-1])
    band_times, thermometer = staircase(changes, ["band0", "band1", "band2"], stop)
    code_times, code = staircase(changes, ["code0", "code1", "code2"], stop)
    band = np.array([{0: 0, 1: 1, 3: 2, 7: 3}.get(int(value), -1) for value in thermometer])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 5.0), dpi=100, sharex=True)
    top.plot(wave["time"] * 1e6, wave["vctrl"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Model cold start at {corner}: calibration, lock and hops (model bench)", fontsize=9)
    middle.step(band_times * 1e6, band, where="post")
    middle.set_ylabel("band")
    bottom.step(code_times * 1e6, code, where="post", color="C1")
    bottom.set_ylabel("pump code")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "cold_start.png")


NOISE_LABELS = {"stages": "ring stages", "copies": "stage copies of the reference", "reference": "starving reference",
                "vtoi": "V-to-I", "ctat": "ctat offset", "bias": "bias and ptat offset", "pump": "detector and pump",
                "filter": "filter resistor", "dividers": "dividers"}


def phase_noise(corner="ss"):
    path = run_folder("noise", corner) / "phase_noise.csv"
    rows = [line.split(",") for line in path.read_text().splitlines()]
    if len(rows) < 3 or rows[0][0] != "frequency":
        raise SystemExit(f"{path}: not a phase noise table")
    names = rows[0][1:]
    data = np.array([[float(field) for field in row] for row in rows[1:]])
    frequency = data[:, 0]
    figure, axis = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for column, name in enumerate(names, start=1):
        axis.semilogx(frequency, 10 * np.log10(np.maximum(data[:, column], 1e-30)), lw=1,
                      label=NOISE_LABELS.get(name, name))
    axis.semilogx(frequency, 10 * np.log10(data[:, 1:].sum(axis=1)), "k", lw=1.6, label="sum")
    axis.axvspan(10e3, 25e6, color="0.92", zorder=0)
    axis.set_ylim(-160, -70)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at 1050 MHz, {corner}, estimate (noise bench)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    ring_tuning()
    lock_transient()
    cold_start(os.environ.get("CORNER", "tt"))
    phase_noise()
