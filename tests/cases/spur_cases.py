"""Writes the spur cases in this folder (generated files, made by this script).

spur_ripple.txt holds 0.9 V with a 0.3 mV drift over the record, a 200 uV
sine at 50 MHz, a 150 uV second harmonic, and samples that crowd near the
reference edge as the simulator's do.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREF = 50e6
AMPLITUDE = 200e-6
CYCLES = 30


def ripple(times):
    angle = 2 * np.pi * FREF * times
    return (0.9 + 0.3e-3 * times / times[-1] + AMPLITUDE * np.sin(angle + 0.7)
            + 150e-6 * np.cos(2 * angle))


def main():
    period = 1 / FREF
    coarse = np.linspace(0, CYCLES * period, CYCLES * 40 + 1)
    fine = np.concatenate([k * period + np.linspace(0, 300e-12, 31) for k in range(CYCLES)])
    times = np.unique(np.round(np.concatenate([coarse, fine]), 15))
    rows = "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(times, ripple(times)))
    (HERE / "spur_ripple.txt").write_text("time v(vctrl)\n" + rows + "\n")
    lines = rows.splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " 9.0e-01x"
    (HERE / "spur_garbled.txt").write_text("time v(vctrl)\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
