"""Bias start-up on 1 us and 100 us supply ramps, vref and the output currents."""
import numpy as np

from chril import measure
from chril.common import BenchError, run_ngspice, write_deck

RAMP_ENDS = {"fast": 2e-6, "slow": 101e-6}
SETTLE = 5e-6
RECORD_END = 130e-6
# ib_ring and ib_window are 10 uA outputs and the row judges them, ib_pump is 8 uA and printed apart
JUDGED = ("window", "ring")
EXTRA = ("pump",)


def least_current(table, ramp, outputs, start, stop):
    """Least current (uA) over the outputs of one ramp from start to stop, and the output that gives it."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"{ramp}: fewer than two samples from {start:g} to {stop:g} s")
    least = None
    for output in outputs:
        name = f"{ramp}_{output}"
        if name not in table:
            raise measure.MeasurementError(f"no vector {name!r}")
        value = float(np.min(table[name][inside]))
        if least is None or value < least[0]:
            least = (value, output)
    return least


def settle_time(time, values, start, tolerance):
    """Time from start until values stay within tolerance (a fraction) of their final value.

    The final value is the mean over the last tenth of the record, which must
    lie inside the band itself.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise measure.MeasurementError("time and values must be equal-length arrays of two or more samples")
    if not time[0] <= start < time[-1]:
        raise measure.MeasurementError(f"start {start:g} s lies outside the record")
    tail = time >= time[-1] - (time[-1] - time[0]) / 10
    final = float(np.mean(values[tail]))
    outside = np.abs(values - final) > tolerance * abs(final)
    if np.any(outside & tail):
        raise measure.MeasurementError("still outside the band at the end of the record")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - start)


def run(context):
    deck = write_deck(context, "bias.sp", "bias.sp", {})
    figures, seconds = run_ngspice(deck)
    names = [f"{ramp}_{output}" for ramp in RAMP_ENDS for output in JUDGED + EXTRA + ("vref",)]
    table = measure.read_wrdata(deck.parent / "bias_ramps.txt", names)
    if table["time"][-1] < RECORD_END * 0.999:
        raise BenchError(f"bias_ramps.txt ends at {table['time'][-1]:g} s")

    result = {}
    judged = []
    for ramp, ramp_end in RAMP_ENDS.items():
        value, output = least_current(table, ramp, JUDGED, ramp_end + SETTLE, RECORD_END)
        judged.append(value)
        result[f"current_least_{ramp}_ua"] = value
        pump, _ = least_current(table, ramp, EXTRA, ramp_end + SETTLE, RECORD_END)
        result[f"pump_least_{ramp}_ua"] = pump
    result["current_least_ua"] = min(judged)
    for ramp, ramp_end in RAMP_ENDS.items():
        settle = settle_time(table["time"], table[f"{ramp}_vref"], ramp_end, 0.01)
        result[f"vref_settle_{ramp}_us"] = settle * 1e6

    for name in ("vref_v", "vref_27c_v", "vref_drift_pct", "ib_pump_27c_ua", "ib_window_27c_ua",
                 "ib_ring_27c_ua", "ib_ring_tc_ppm", "ib_pump_r_mv", "ib_pump_r_drift_pct",
                 "ib_pump_supply_ratio", "vref_supply_mv", "power_uw"):
        if name not in figures:
            raise BenchError(f"{deck.name}: no figure {name}")
        result[name] = figures[name]
    result["minutes"] = seconds / 60
    return result
