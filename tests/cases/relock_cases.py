"""Writes the parked-filter records used by tests/test_relock.py."""
from pathlib import Path

HERE = Path(__file__).parent
OPEN = 1e-6
STOP = 101.5e-6


def level(time, held, kick, slope):
    if time <= OPEN:
        return held
    return held + kick + slope * (time - OPEN)


def main():
    times = [0.0, 0.5e-6, OPEN, OPEN + 100e-12, 2e-6, 10e-6, 50e-6, 101e-6, STOP]
    lines = [" time v(vctrl) v(xdut.xfilter.c1_plate)"]
    for time in times:
        vctrl = level(time, 0.95, -2e-3, -500.0)
        plate = level(time, 0.95, 0.6e-3, -40.0)
        lines.append(f" {time:.15e} {vctrl:.15e} {plate:.15e}")
    (HERE / "relock_droop.txt").write_text("\n".join(lines) + "\n")
    # the same record cut inside its last line
    (HERE / "relock_droop_truncated.txt").write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")


if __name__ == "__main__":
    main()
