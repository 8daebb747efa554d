"""Writes the lockedge_*.txt waveform cases beside this script.

Every signal is a trapezoid with 40 ps edges sampled at its corners only,
so each threshold crossing falls exactly at the listed edge time.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 40e-12
PERIOD = 1e-9
RELEASE = 6e-9
STOP = 36e-9
OUT3_DELAY = 0.3e-9


def trapezoid(rises, high_time):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + high_time - EDGE / 2, VDD), (rise + high_time + EDGE / 2, 0.0)]
    return np.array(points)


def write(name, inject_rises, out3_rises, stop=STOP, cut=None):
    inject = trapezoid(inject_rises, PERIOD / 2)
    out3 = trapezoid(out3_rises, PERIOD)
    grid = {0.0, stop}
    for wave in (inject, out3):
        grid.update(round(t, 15) for t in wave[:, 0] if 0 <= t <= stop)
    times = np.array(sorted(grid))
    lines = ["time v(inject) v(out3) i(vdivider)"]
    for t, a, b in zip(times, np.interp(times, *inject.T), np.interp(times, *out3.T)):
        lines.append(f"{t:.12e} {a:.6e} {b:.6e} {-3e-4:.6e}")
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[:int(len(text) * cut)]
    (HERE / name).write_text(text)


def main():
    inject = np.arange(0.5e-9, STOP, PERIOD)
    after = inject[inject > RELEASE + 1e-9]

    # divide by 3, out3 a fixed delay after every third inject edge
    write("lockedge_locked.txt", inject, after[::3] + OUT3_DELAY)

    # divide by 4
    write("lockedge_ratio4.txt", inject, after[::4] + OUT3_DELAY)

    # one out3 edge missing inside the window, so one period is six input periods
    out3 = list(after[::3] + OUT3_DELAY)
    del out3[-4]
    write("lockedge_missed_edge.txt", inject, out3)

    # periods of two and four input periods in turn, a mean of exactly three
    steps = np.cumsum([0] + [2, 4] * 20)
    out3 = after[0] + OUT3_DELAY + steps * PERIOD
    write("lockedge_beat.txt", inject, out3[out3 < STOP - PERIOD])

    # free running at 2.9 input periods, never in step
    out3 = after[0] + OUT3_DELAY + np.arange(0, 12) * 2.9 * PERIOD
    write("lockedge_drift.txt", inject, out3)

    # locked with a wobble: periods of 3.07 and 2.93 input periods in turn, phase within 0.07
    steps = np.cumsum([0] + [3.07, 2.93] * 6)
    write("lockedge_wobble.txt", inject, after[0] + OUT3_DELAY + steps * PERIOD)

    # locked with a pattern of three periods that add to nine, phase within 0.12
    steps = np.cumsum([0] + [2.93, 2.95, 3.12] * 4)
    write("lockedge_pattern.txt", inject, after[0] + OUT3_DELAY + steps * PERIOD)

    # a steady 3.04 input periods, a phase that moves 0.2 over five periods
    out3 = after[0] + OUT3_DELAY + np.arange(0, 10) * 3.04 * PERIOD
    write("lockedge_offset.txt", inject, out3)

    # retimed onto the inject edges, each out3 edge a picosecond either side of one
    jitter = np.resize([1e-12, -1e-12], after[::3].size)
    write("lockedge_coincident.txt", inject, after[::3] + PERIOD + jitter)

    # out3 stops toggling halfway
    out3 = after[::3] + OUT3_DELAY
    write("lockedge_stopped.txt", inject, out3[out3 < 24e-9])

    # the locked record cut short, mid-line and at a line end
    write("lockedge_truncated.txt", inject, after[::3] + OUT3_DELAY, cut=0.6)
    write("lockedge_short.txt", inject, after[::3] + OUT3_DELAY, stop=30e-9)


if __name__ == "__main__":
    main()
