"""Reference spur from the control-voltage ripple of a locked loop."""
import math

import numpy as np

from chril import measure
from chril.measure import MeasurementError


def fourier_amplitude(time, values, frequency, cycles, end=None):
    """Amplitude of the component at frequency over the last whole cycles before end.

    A slow drift of the settling loop leaks into the same bin, so the
    trend of the cycle means is taken out first. The wave is taken as
    linear between the simulator's own time points.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and values must be equal-length arrays of two or more samples")
    if not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("samples must be finite with increasing time")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise MeasurementError(f"cycle count {cycles!r} is not a whole number of two or more")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    cycles = int(cycles)
    period = 1.0 / frequency
    stop = time[-1] if end is None else float(end)
    start = stop - cycles * period
    if start < time[0] - 1e-3 * period or stop > time[-1] + 1e-3 * period:
        raise MeasurementError(
            f"{cycles} cycles from {start:.4e} s to {stop:.4e} s do not fit the record"
            f" ({time[0]:.4e} to {time[-1]:.4e} s)")

    # window with exact ends
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))

    # drift from the cycle means
    bounds = start + period * np.arange(cycles + 1)
    means = []
    for low, high in zip(bounds, bounds[1:]):
        grid = np.concatenate(([low], t[(t > low) & (t < high)], [high]))
        means.append(np.trapezoid(np.interp(grid, t, v), grid) / period)
    centres = 0.5 * (bounds[:-1] + bounds[1:])
    slope = np.polyfit(centres - start, means, 1)[0]
    v = v - slope * (t - start)

    # exact integral of the piecewise-linear wave against the complex exponential
    # a trapezoid on uneven steps lets the dc level leak into the bin
    v = v - np.mean(means)
    omega = 2 * math.pi * frequency
    x = t - start
    slope = np.diff(v) / np.diff(x)
    intercept = v[:-1] - slope * x[:-1]

    def antiderivative(at):
        return np.exp(-1j * omega * at) * (1j * (intercept + slope * at) / omega + slope / omega**2)

    component = np.sum(antiderivative(x[1:]) - antiderivative(x[:-1]))
    return float(2 * abs(component) / (cycles * period))


def spur_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband of a ripple of amplitude volts on a kvco Hz/V oscillator."""
    if kvco <= 0 or reference <= 0:
        raise MeasurementError("kvco and reference frequency must be positive")
    if amplitude <= 0:
        raise MeasurementError("ripple amplitude must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def spur_from_file(path, vector, reference, cycles, kvco, end=None):
    """Spur in dBc and the ripple amplitude in volts from a wrdata file."""
    wave = measure.read_wrdata(path, [vector])
    amplitude = fourier_amplitude(wave["time"], wave[vector], reference, cycles, end)
    return spur_dbc(kvco, amplitude, reference), amplitude
