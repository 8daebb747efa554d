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

    return {
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "bandwidth_hz": bandwidth,
        "peaking_db": 20*math.log10(response.max()),
        "zero_hz": 1/(2*np.pi*r*c1),
        "pole_hz": (c1 + c2)/(2*np.pi*r*c1*c2) if c2 else math.inf,
    }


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
