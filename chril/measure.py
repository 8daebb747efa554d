"""Edge times, period, ratio and phase error from simulated waveforms."""
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names=None, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's vector names. The
    first column is the scale, "time" after a transient, "v-sweep" after a DC
    sweep and "frequency" after an AC run, and must increase.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: first line is not a header starting with {scale!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns where the header has {len(header)}"
                " (truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not increase")
    table = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name not in table:
            raise MeasurementError(f"{path}: no vector {name!r}")
    return table


def rising_edges(time, signal, threshold, hysteresis=0.1):
    """Times where signal rises through threshold, linearly interpolated.

    A new edge is only counted after the signal has fallen below
    threshold - hysteresis, so that ringing near the threshold is not
    counted twice.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal-length arrays of two or more samples")
    low = threshold - hysteresis
    edges = []
    armed = signal[0] < low
    for index in range(1, time.size):
        if not armed:
            if signal[index] < low:
                armed = True
            continue
        if signal[index - 1] < threshold <= signal[index]:
            fraction = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def falling_edges(time, signal, threshold, hysteresis=0.1):
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold, hysteresis)


def period(edges, count=None):
    """Mean period of the last count intervals (all of them by default)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges, so no period")
    if count is not None:
        if edges.size < count + 1:
            raise MeasurementError(f"{edges.size} edges, fewer than the {count + 1} asked for")
        edges = edges[-(count + 1):]
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, count=None):
    return 1.0 / period(edges, count)


def ratio(fast_edges, slow_edges):
    """Fast edges per slow interval, counted between the first and last slow edge."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasurementError("fewer than two slow edges, so no ratio")
    inside = np.count_nonzero((fast_edges >= slow_edges[0]) & (fast_edges < slow_edges[-1]))
    if inside == 0:
        raise MeasurementError("no fast edge between the slow edges")
    return inside / (slow_edges.size - 1)


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference time for each reference edge, from the nearest feedback edge.

    Positive means that the feedback edge lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to compare")
    nearest = np.searchsorted(feedback_edges, reference_edges)
    errors = []
    for edge, index in zip(reference_edges, nearest):
        candidates = [feedback_edges[i] for i in (index - 1, index) if 0 <= i < feedback_edges.size]
        closest = min(candidates, key=lambda t: abs(t - edge))
        errors.append(closest - edge)
    return np.array(errors)


def last_cycles_error(reference_edges, feedback_edges, cycles=10):
    """Largest absolute and mean absolute phase error over the last reference cycles.

    Only reference edges that have a feedback edge after them in the record
    count, so a run that stops just after a reference edge does not report
    a spurious error for it.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size == 0:
        raise MeasurementError("no feedback edges")
    reference_period = period(reference_edges)
    usable = reference_edges[reference_edges <= feedback_edges[-1] + 0.5 * reference_period]
    if usable.size < cycles:
        raise MeasurementError(
            f"{usable.size} reference edges with feedback, fewer than the {cycles} asked for"
            " (truncated run?)")
    window = usable[-cycles:]
    errors = phase_errors(window, feedback_edges)
    paired = np.searchsorted(feedback_edges, window + errors - 0.25 * reference_period)
    if np.any(np.diff(paired) != 1):
        raise MeasurementError("feedback edges do not pair one to one with reference edges: not locked")
    return float(np.max(np.abs(errors))), float(np.mean(np.abs(errors))), errors


def settling_time(reference_edges, errors, bound):
    """Time of the last reference edge whose absolute error exceeds bound."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference_edges.shape != errors.shape or errors.size == 0:
        raise MeasurementError("edges and errors must be equal-length, non-empty arrays")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return float(reference_edges[0])
    if outside[-1] == errors.size - 1:
        raise MeasurementError("still outside the bound at the end of the record")
    return float(reference_edges[outside[-1] + 1])


def log_interpolate(voltages, frequencies, target):
    """vctrl at which a log-linear fit through the two nearest points reaches target."""
    points = sorted(zip(voltages, frequencies))
    if len(points) < 2:
        raise MeasurementError("two points are needed to interpolate")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= 0 or f1 <= 0:
            raise MeasurementError("frequencies must be positive")
        if f1 <= f0:
            raise MeasurementError("tuning is not monotonic")
    lows = [p for p in points if p[1] <= target]
    highs = [p for p in points if p[1] > target]
    if lows and highs:
        (v0, f0), (v1, f1) = lows[-1], highs[0]
    elif highs:
        (v0, f0), (v1, f1) = points[0], points[1]
    else:
        (v0, f0), (v1, f1) = points[-2], points[-1]
    slope = (math.log(f1) - math.log(f0)) / (v1 - v0)
    return v0 + (math.log(target) - math.log(f0)) / slope
