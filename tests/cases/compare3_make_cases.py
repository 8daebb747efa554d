"""Writes the compare3_*.txt waveform cases beside this script.

Every signal is a trapezoid with 40 ps edges sampled at its corners only, so each
threshold crossing falls exactly at the listed edge time. The divider draws 1 mA
until 15 ns and 0.2 mA after it, and the source 0.1 mA throughout.
"""
from pathlib import Path

import numpy as np

from lockedge_make_cases import EDGE, OUT3_DELAY, PERIOD, RELEASE, VDD, trapezoid

HERE = Path(__file__).parent
STOP = 51e-9
CURRENT_STEP = 15e-9


def write(name, inject_rises, out3_rises, stop=STOP, cut=None, header="time v(inject) v(out3) i(vdivider) i(vdrive)"):
    inject = trapezoid(inject_rises, PERIOD / 2)
    out3 = trapezoid(out3_rises, PERIOD)
    grid = {0.0, stop, CURRENT_STEP - 1e-12, CURRENT_STEP}
    for wave in (inject, out3):
        grid.update(round(t, 15) for t in wave[:, 0] if 0 <= t <= stop)
    times = np.array(sorted(grid))
    lines = [header]
    for t, a, b in zip(times, np.interp(times, *inject.T), np.interp(times, *out3.T)):
        divider = -1e-3 if t < CURRENT_STEP else -2e-4
        lines.append(f"{t:.12e} {a:.6e} {b:.6e} {divider:.6e} {-1e-4:.6e}")
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[:int(len(text) * cut)]
    (HERE / name).write_text(text)


def main():
    inject = np.arange(0.5e-9, STOP, PERIOD)
    after = inject[inject > RELEASE + 1e-9]
    write("compare3_divide3.txt", inject, after[::3] + OUT3_DELAY)
    write("compare3_divide2.txt", inject, after[::2] + OUT3_DELAY)
    write("compare3_divide4.txt", inject, after[::4] + OUT3_DELAY)
    # edges moved by up to 0.034 input periods in a pattern of seven, as the counter's load moves them
    wobble = np.tile([0.0, 0.024, -0.034, -0.002, 0.012, -0.012, 0.012], 3)
    out3 = after[::3] + OUT3_DELAY
    write("compare3_wobble.txt", inject, out3 + wobble[:out3.size] * PERIOD)
    # one edge 0.45 input periods late, so a period of 3.45 and one of 2.55, each holding three edges
    out3 = after[::3] + OUT3_DELAY
    out3[-4] += 0.45 * PERIOD
    write("compare3_stretched.txt", inject, out3)

    # cut mid-line, and a whole record that ends before the run's stop
    write("compare3_truncated.txt", inject, after[::3] + OUT3_DELAY, cut=0.55)
    write("compare3_short.txt", inject, after[::3] + OUT3_DELAY, stop=40e-9)
    write("compare3_no_drive.txt", inject, after[::3] + OUT3_DELAY,
          header="time v(inject) v(out3) i(vdivider) i(vsupply)")


if __name__ == "__main__":
    main()
