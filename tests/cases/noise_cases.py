"""Writes the noise budget cases in this folder (generated files, made by this script).

noise_kicks.txt holds the ring_out rising edges of a kick-free record and of a kicked
one, for 24 kicks of 1 fC spaced 9 cycles of 952 ps, with Gamma(phase) = 0.1 + 0.5 sin(2 pi phase)
and q_max = 20 fC, each edge moved by the phase that the kicks before it gave. The period
repeats in threes, as the divide-by-3 makes it. noise_stage1.txt holds the stage_1 rises.
noise_known_raw.txt is a noise run with two devices, noise_truncated_raw.txt the same file cut short,
noise_garbled_raw.txt one with a value that is not a number, and noise_nan_raw.txt one whose total is nan.
noise_extracted_raw.txt is a bias noise run on ring_chains_extracted.spice, whose generators carry the
extraction's numbered names and the kit's inner resistor x0, with the input noise a third of the output.
"""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
PERIOD = 952e-12
CHARGE = 1e-15
Q_MAX = 20e-15
KICKS = 24
SPACING = 9
FIRST = 30e-9
# stage_1 rises this long before each ring_out rise
STAGE_LEAD = 300e-12


def gamma(phase):
    return 0.1 + 0.5 * math.sin(2 * math.pi * phase)


def kick_times():
    return [FIRST + (k * SPACING + k / KICKS) * PERIOD for k in range(KICKS)]


def edges(count, pattern=(0.0, 4e-12, -4e-12)):
    times = []
    now = 5e-9
    for index in range(count):
        now += PERIOD + pattern[index % 3]
        times.append(now)
    return np.array(times)


def kicked_edges(reference, stage):
    moved = reference.copy()
    for start in kick_times():
        centre = start + 4.76e-12
        phase = ((centre - stage[stage <= centre][-1]) / PERIOD) % 1.0
        shift = -gamma(phase) * CHARGE / Q_MAX / (2 * math.pi) * PERIOD
        moved[reference > centre + PERIOD] += shift
    return moved


def raw_text(values, total=None):
    frequencies = [1e3, 1e4, 1e5, 1e6]
    names = ["frequency", "onoise_spectrum", "onoise.m.xring.xmi1p.msky130_fd_pr__pfet_01v8.1overf",
             "onoise.m.xring.xmi1p.msky130_fd_pr__pfet_01v8.id", "onoise_r.xring.xrvi.rbody_thermal"]
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        flicker, drain, resistor = values(frequency)
        whole = math.sqrt(flicker ** 2 + drain ** 2 + resistor ** 2) if total is None else total
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in (whole, flicker, drain, resistor)]
        lines.append("")
    return "\n".join(lines) + "\n"


def known(frequency):
    return 1e-11 * math.sqrt(1e6 / frequency), 1e-12, 2e-12


# generator, density in V/sqrt(Hz) at every frequency
EXTRACTED = (
    ("onoise.m.xring.x0.msky130_fd_pr__nfet_01v8.1overf", 3e-9),
    ("onoise.m.xring.x0.msky130_fd_pr__nfet_01v8.id", 1e-9),
    ("onoise.m.xring.x5.msky130_fd_pr__pfet_01v8.1overf", 2e-9),
    ("onoise.m.xring.x7.msky130_fd_pr__pfet_01v8.1overf", 2e-9),
    ("onoise.m.xring.x10.msky130_fd_pr__pfet_01v8.id", 1e-9),
    ("onoise_r.xring.x16.x0.rbody_thermal", 2e-9),
    ("onoise_r.xring.x16.x0.rhead_thermal", 1e-9),
    ("onoise_r.xring.x18.x0.rbody_1overf", 4e-9),
    ("onoise.m.xbias.xmn1a.msky130_fd_pr__nfet_01v8.id", 1e-9),
    ("onoise.m.xdivide3.x4.msky130_fd_pr__nfet_01v8.id", 5e-10),
)


def extracted_raw():
    frequencies = [1e3, 1e4, 1e5, 1e6]
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"] + [name for name, _ in EXTRACTED]
    total = math.sqrt(sum(value ** 2 for _, value in EXTRACTED))
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in (total, total / 3, *(value for _, value in EXTRACTED))]
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    reference = edges(SPACING * KICKS + 60)
    stage = reference - STAGE_LEAD
    moved = kicked_edges(reference, stage)
    rows = "\n".join(f"{r:.15e} {k:.15e}" for r, k in zip(reference, moved))
    (HERE / "noise_kicks.txt").write_text("reference kicked\n" + rows + "\n")
    (HERE / "noise_stage1.txt").write_text("\n".join(f"{t:.15e}" for t in stage) + "\n")

    text = raw_text(known)
    (HERE / "noise_known_raw.txt").write_text(text)
    (HERE / "noise_truncated_raw.txt").write_text("\n".join(text.splitlines()[:-9]) + "\n")
    (HERE / "noise_garbled_raw.txt").write_text(text.replace("1.000000000000000e-12", "1.0000O0000000000e-12", 1))
    (HERE / "noise_nan_raw.txt").write_text(raw_text(known, total=float("nan")))
    (HERE / "noise_extracted_raw.txt").write_text(extracted_raw())


if __name__ == "__main__":
    main()
