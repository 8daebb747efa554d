import math

import numpy as np


def _positive(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be a finite {'non-negative' if allow_zero else 'positive'} number, not {value!r}")
    return value


def filter_impedance(s, r, c1, c2):
    return (1 + s*r*c1) / (s*(c1 + c2) + s**2*r*c1*c2)


def open_loop(f, ip, kvco_per_n, r, c1, c2):
    # kvco_per_n is in Hz/V and the detector gives ip/(2 pi) per radian
    s = 2j*np.pi*np.asarray(f, dtype=float)
    return ip/(2*np.pi) * 2*np.pi*kvco_per_n/s * filter_impedance(s, r, c1, c2)


def _bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = math.sqrt(low*high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low*high)


def _figures(crossover, margin, bandwidth, peak, r, c1, c2):
    return {
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "bandwidth_hz": bandwidth,
        "peaking_db": 20*math.log10(peak),
        "zero_hz": 1/(2*np.pi*r*c1),
        "pole_hz": (c1 + c2)/(2*np.pi*r*c1*c2) if c2 else math.inf,
    }


def loop_figures(ip, kvco_per_n, r, c1, c2):
    ip = _positive("ip", ip)
    kvco_per_n = _positive("kvco_per_n", kvco_per_n)
    r = _positive("r", r)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2, allow_zero=True)

    def gain(f):
        return open_loop(f, ip, kvco_per_n, r, c1, c2)

    def closed(f):
        g = gain(f)
        return abs(g/(1 + g))

    # crossover
    low, high = 1e-3, 1e15
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError("loop gain does not cross unity between 1 mHz and 1 PHz")
    crossover = _bisect(lambda f: abs(gain(f)) - 1, low, high)
    margin = 180 + math.degrees(np.angle(gain(crossover)))

    # closed-loop -3 dB above the peak
    grid = np.logspace(math.log10(crossover) - 3, math.log10(crossover) + 3, 6001)
    response = closed(grid)
    peak = grid[np.argmax(response)]
    bandwidth = _bisect(lambda f: closed(f) - 1/math.sqrt(2), peak, high)

    return _figures(crossover, margin, bandwidth, response.max(), r, c1, c2)


def sampled_open_loop(f, ip, kvco_per_n, r, c1, c2, fref, ring_tau=0.0, delay=0.0):
    """Loop gain at f (below fref/2) of the loop sampled by the detector at fref.

    Each reference cycle's error leaves the pump as one charge packet, so the
    gain is the impulse-invariant transform of the continuous loop with the
    ring's vctrl pole (ring_tau) and the dividers' latency (delay) in it. The
    continuous impulse response, K t + B + sum of r exp(p t), is summed in
    closed form over the samples after each packet.
    """
    period = 1/fref
    gain = ip*kvco_per_n/(c1 + c2)
    zero = r*c1
    poles = [tau for tau in (r*c1*c2/(c1 + c2), ring_tau) if tau > 0]
    # equal time constants would make a double pole, so the second is moved by a part in 10^6
    if len(poles) == 2 and math.isclose(poles[0], poles[1], rel_tol=1e-6):
        poles[1] *= 1 + 1e-6
    ramp = gain
    step = gain*(zero - sum(poles))
    exponentials = []
    for index, tau in enumerate(poles):
        p = -1/tau
        others = math.prod(1 + p*other for position, other in enumerate(poles) if position != index)
        exponentials.append((gain*(1 + p*zero)/(p**2*tau*others), p))

    whole, rest = divmod(delay, period)
    u = np.exp(-2j*np.pi*np.asarray(f, dtype=float)*period)
    total = ramp*(period*u/(1 - u)**2 - rest*u/(1 - u)) + step*u/(1 - u)
    for residue, p in exponentials:
        decay = math.exp(p*period)
        total = total + residue*math.exp(-p*rest)*decay*u/(1 - decay*u)
    return period*total*u**whole


def sampled_loop_figures(ip, kvco_per_n, r, c1, c2, fref, ring_tau=0.0, delay=0.0):
    """Crossover, phase margin and closed-loop bandwidth of the sampled loop, as loop_figures gives them."""
    ip = _positive("ip", ip)
    kvco_per_n = _positive("kvco_per_n", kvco_per_n)
    r = _positive("r", r)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2, allow_zero=True)
    fref = _positive("fref", fref)
    ring_tau = _positive("ring_tau", ring_tau, allow_zero=True)
    delay = _positive("delay", delay, allow_zero=True)
    nyquist = fref/2

    def gain(f):
        return sampled_open_loop(f, ip, kvco_per_n, r, c1, c2, fref, ring_tau, delay)

    # crossover, on a grid from far below it so that the phase unwraps from -180 degrees
    grid = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist), 6001)[:-1]
    response = gain(grid)
    magnitude = np.abs(response)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError(f"sampled loop gain does not cross unity below fref/2 ({nyquist:.4g} Hz)")
    index = below[0]
    crossover = _bisect(lambda f: abs(gain(f)) - 1, grid[index - 1], grid[index])
    phase = np.unwrap(np.angle(response))
    phase += 2*math.pi*round((-math.pi - phase[0])/(2*math.pi))
    margin = 180 + math.degrees(phase[index - 1] + np.angle(gain(crossover)/response[index - 1]))

    closed = np.abs(response/(1 + response))
    peak = int(np.argmax(closed))
    outside = np.flatnonzero(closed[peak:] < 1/math.sqrt(2))
    if outside.size == 0:
        raise ValueError("sampled closed loop does not fall 3 dB below fref/2")
    edge = peak + outside[0]
    bandwidth = _bisect(lambda f: abs(gain(f)/(1 + gain(f))) - 1/math.sqrt(2), grid[edge - 1], grid[edge])
    return _figures(crossover, margin, bandwidth, closed.max(), r, c1, c2)


def main():
    fref = 50e6
    figures = loop_figures(ip=40e-6, kvco_per_n=0.59*fref, r=9.1e3, c1=36e-12, c2=3.6e-12)
    print(f"model.crossover_mhz = {figures['crossover_hz']/1e6:.3f}")
    print(f"model.phase_margin_deg = {figures['phase_margin_deg']:.1f}")
    print(f"model.bandwidth_mhz = {figures['bandwidth_hz']/1e6:.3f}")
    print(f"model.peaking_db = {figures['peaking_db']:.2f}")
    print(f"model.zero_mhz = {figures['zero_hz']/1e6:.3f}")
    print(f"model.pole_mhz = {figures['pole_hz']/1e6:.3f}")


if __name__ == "__main__":
    main()
