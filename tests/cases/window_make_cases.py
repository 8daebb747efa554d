"""Writes the synthetic window comparator records in this folder (generated files, made by this script).

vctrl is piecewise linear and each output switches with a 1 ns edge whose
middle lies exactly where vctrl crosses the comparator's threshold, so every
trip voltage is known.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 1e-9
LOW, HIGH = 0.3, 1.45
LEG = 40e-6
TRIP_LOW, RELEASE_LOW = 0.46, 0.475
TRIP_HIGH, RELEASE_HIGH = 1.29, 1.275


def ramp(first):
    """vctrl corners for one leg each way, rising first or falling first."""
    if first == "up":
        return [(0.0, LOW), (5e-6, LOW), (5e-6 + LEG, HIGH), (5e-6 + 2 * LEG, LOW), (88e-6, LOW)]
    return [(0.0, HIGH), (5e-6, HIGH), (5e-6 + LEG, LOW), (5e-6 + 2 * LEG, HIGH), (88e-6, HIGH)]


def crossing(corners, level, direction):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if v1 != v0 and (v1 - v0) * direction > 0 and min(v0, v1) <= level <= max(v0, v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise ValueError(f"no crossing of {level}")


def output(start, switches):
    """Corners of a rail-to-rail output starting at start (0 or 1) and toggling at each switch time."""
    state = start
    points = [(0.0, state * VDD)]
    for instant in sorted(switches):
        points += [(instant - EDGE / 2, state * VDD), (instant + EDGE / 2, (1 - state) * VDD)]
        state = 1 - state
    return np.array(points)


def comparators(corners):
    high_on = crossing(corners, TRIP_HIGH, 1)
    high_off = crossing(corners, RELEASE_HIGH, -1)
    low_on = crossing(corners, TRIP_LOW, -1)
    low_off = crossing(corners, RELEASE_LOW, 1)
    start_high = 1 if corners[0][1] > TRIP_HIGH else 0
    start_low = 1 if corners[0][1] < TRIP_LOW else 0
    return output(start_low, [low_on, low_off]), output(start_high, [high_on, high_off])


def write(name, columns, corners, extra_times=()):
    grid = {t for t, _ in corners} | set(extra_times)
    for points in columns.values():
        grid |= {t for t in points[:, 0]}
    times = np.array(sorted(t for t in grid if 0.0 <= t <= corners[-1][0]))
    vctrl = np.interp(times, *zip(*corners))
    data = [times, vctrl] + [np.interp(times, p[:, 0], p[:, 1]) for p in columns.values()]
    lines = [" ".join(["time", "ramp_v", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*data)]
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def main():
    for first in ("up", "down"):
        corners = ramp(first)
        low, high = comparators(corners)
        order = "up_down" if first == "up" else "down_up"
        write(f"window_{order}.txt", {"low_v": low, "high_v": high}, corners)

    corners = ramp("up")
    low, high = comparators(corners)
    write("window_swapped.txt", {"low_v": high, "high_v": low}, corners)
    inverted_high = np.column_stack([high[:, 0], VDD - high[:, 1]])
    write("window_inverted.txt", {"low_v": low, "high_v": inverted_high}, corners)
    rise = crossing(corners, TRIP_HIGH, 1)
    chatter = output(0, [rise - 2e-6, rise - 1.5e-6, rise, crossing(corners, RELEASE_HIGH, -1)])
    write("window_chatter.txt", {"low_v": low, "high_v": chatter}, corners)
    write("window_no_high.txt", {"low_v": low}, corners)
    lines = write("window_truncated.txt", {"low_v": low, "high_v": high}, corners)
    half = len(lines) // 2
    (HERE / "window_truncated.txt").write_text("\n".join(lines[:half] + [lines[half][:30]]) + "\n")
    garbled = lines[:half] + [lines[half].replace("e-", "x-", 1)] + lines[half + 1:]
    (HERE / "window_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
