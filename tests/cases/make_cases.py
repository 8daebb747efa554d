"""Writes the synthetic waveform cases in this folder (generated files, made by this script).

Each signal is a trapezoid wave with 40 ps edges, sampled only at its
corners, so the files stay small and every edge time is known exactly.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 40e-12


def corners(rises, falls):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return np.array(points)


def sample(points, times):
    return np.interp(times, points[:, 0], points[:, 1])


def write(name, signals, stop):
    grid = sorted({0.0, stop, *[t for p in signals.values() for t in p[:, 0] if t <= stop]})
    times = np.array(grid)
    columns = [times] + [sample(p, times) for p in signals.values()]
    lines = [" ".join(["time", *signals])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def locked_loop():
    ring_period = 20e-9 / 21
    ring_rises = 1e-9 + ring_period * np.arange(0, 21 * 21)
    ring_falls = ring_rises + ring_period / 2
    reference_rises = 5e-9 + 20e-9 * np.arange(0, 20)
    reference_falls = reference_rises + 10e-9
    # fb lags ref by these errors; the last ten are listed in the test
    errors = np.array([2000, 1500, 900, 500, 300, 150, 80, 40, 20, 10,
                       -12, 25, -31, 18, -44, 7, 29, -9, 3, 36]) * 1e-12
    feedback_rises = reference_rises + errors
    feedback_falls = feedback_rises + 6 * ring_period
    write("locked_loop.txt", {
        "v(ref)": corners(reference_rises, reference_falls),
        "v(fb)": corners(feedback_rises, feedback_falls),
        "v(ring)": corners(ring_rises, ring_falls),
    }, stop=400e-9)


def duty_thirty():
    rises = 1e-9 + 3e-9 * np.arange(10)
    write("duty_thirty.txt", {"v(out)": corners(rises, rises + 0.9e-9)}, stop=31e-9)


def broken_copies():
    text = (HERE / "duty_thirty.txt").read_text().splitlines()
    (HERE / "truncated.txt").write_text("\n".join(text[:40] + [text[40].split()[0]]) + "\n")
    garbled = list(text)
    garbled[20] = garbled[20].replace("e", "x", 1)
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    (HERE / "no_header.txt").write_text("\n".join(text[1:]) + "\n")


if __name__ == "__main__":
    locked_loop()
    duty_thirty()
    broken_copies()
