"""Range ends, copy ratio and bias poles of the ring as signoff hands it, biased and loaded as in the loop."""
import math
import re

import numpy as np

from chril import measure, netlist, ring
from chril.common import BenchError, require_cells, run_ngspice, write_deck

SLOW = (0, 0.45)
FAST = (3, 1.30)
F_LOW, F_HIGH = 600e6, 1050e6
STAGES = (1, 2, 3)
CELLS = ("chril_bias", "chril_ring", "chril_divide3")
UNDRAWN = ("chril_bias",)
COPY_SWEEP = (0.40, 1.35, 0.05)
POLE_VCTRL = (0.40, 0.875, 1.35)
POLE_SWEEP = "dec 40 1e4 1e11"
LEVELS = {"supply": "$&supply", "half": "$&half", "ground": "0"}


def span_margins(f_slow, f_fast):
    """Margins in percent of the slowest band under 600 MHz and the fastest band over 1050 MHz."""
    if not (f_slow > 0 and f_fast > 0) or not (math.isfinite(f_slow) and math.isfinite(f_fast)):
        raise BenchError(f"ring frequencies {f_slow} and {f_fast} Hz are not both positive")
    low = 100 * (1 - f_slow / F_LOW)
    high = 100 * (f_fast / F_HIGH - 1)
    return {
        "f_slow_mhz": f_slow / 1e6,
        "f_fast_mhz": f_fast / 1e6,
        "margin_low_pct": low,
        "margin_high_pct": high,
        "span_margin_least_pct": min(low, high),
    }


def ring_devices(context):
    """The handed ring's devices; the bias block and the divider that loads the ring come in the same netlists."""
    cells = require_cells(context, CELLS, UNDRAWN)
    try:
        _, devices = netlist.read_subckt(cells["chril_ring"].text, "chril_ring")
    except netlist.NetlistError as error:
        raise BenchError(f"chril_ring: {error}") from None
    return devices


def find_roles(devices):
    """Each stage's starving devices and the head of each reference chain, as (device, orientation) lists."""
    roles = {}
    for stage in STAGES:
        roles[f"down_{stage}"] = netlist.select_mos(devices, "nfet", "bias_n", f"foot_{stage}", "vss")
        roles[f"up_{stage}"] = netlist.select_mos(devices, "pfet", "bias_p", f"top_{stage}", "vdd")
    # every series chain of the reference starts at its diode's own net
    roles["down_reference"] = netlist.select_mos(devices, "nfet", "bias_n", "bias_n")
    roles["up_reference"] = netlist.select_mos(devices, "pfet", "bias_p", "bias_p")
    missing = [name for name, found in roles.items() if not found]
    if missing:
        raise BenchError(f"no ring device found for {missing}")
    nets = {net for device in devices for net in device.nets}
    held = {f"stage_{stage}" for stage in STAGES}
    if not held <= nets:
        raise BenchError(f"the ring has no net {sorted(held - nets)} to hold")
    return roles


def held_levels(side, stage):
    """Stage node levels while one stage's pull-down or pull-up is read.

    Its input sits at the rail that turns that inverter half fully on and its
    output at half the supply, mid-way through the transition that the copy
    times. The third node takes the other rail.
    """
    if side not in ("down", "up") or stage not in STAGES:
        raise BenchError(f"no copy {side} for stage {stage}")
    index = STAGES.index(stage)
    before = STAGES[index - 1]
    after = STAGES[(index + 1) % len(STAGES)]
    on, off = ("supply", "ground") if side == "down" else ("ground", "supply")
    return {before: on, stage: "half", after: off}


def probe(device):
    return f"@m.xring.{device.name}.m{device.model}[id]"


def role_current(table, found, name):
    """Summed drain current in A of one role at every point, which must be positive throughout.

    ngspice reports a kit transistor's id in the sense that it conducts, whichever end the netlist lists
    first (an op run of one nfet listed both ways read 1.289e-4 A for each), so a reversed device of the
    extraction adds as read.
    """
    total = 0
    for device, _ in found:
        vector = probe(device)
        if vector not in table:
            raise measure.MeasurementError(f"no current {vector} for {name}")
        total = total + table[vector]
    if not np.all(total > 0):
        raise measure.MeasurementError(f"{name} carries no forward current at some points")
    return total


def copy_ratio(table, roles, side, stage):
    """One stage's pull-down over the nfet chains' current, or its pull-up over the pfet chains'."""
    name = f"{side}_{stage}"
    reference = f"{side}_reference"
    return role_current(table, roles[name], name) / role_current(table, roles[reference], reference)


def ratio_extremes(ratios):
    """Least and greatest copy ratio by side over stages and points, from ratios keyed (side, stage)."""
    figures = {}
    for side in ("down", "up"):
        arrays = [values for (ratio_side, _), values in ratios.items() if ratio_side == side]
        if len(arrays) != len(STAGES):
            raise measure.MeasurementError(f"{len(arrays)} stages of copy {side}, where {len(STAGES)} are expected")
        values = np.concatenate(arrays)
        figures[f"copy_{side}_least"] = float(np.min(values))
        figures[f"copy_{side}_greatest"] = float(np.max(values))
    return figures


def pole_frequency(frequency, gain):
    """First frequency in Hz where gain falls 3 dB under its value at the sweep's start, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 3:
        raise measure.MeasurementError("frequency and gain must be equal-length arrays of three or more points")
    if not np.all(gain > 0) or not np.all(frequency > 0):
        raise measure.MeasurementError("gain and frequency must be positive")
    # a sweep that starts on the slope would read the pole too low
    if abs(gain[1] / gain[0] - 1) > 0.01:
        raise measure.MeasurementError(f"gain already moves by {100 * abs(gain[1] / gain[0] - 1):.2g}% "
                                       "at the sweep's start")
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise measure.MeasurementError(f"gain stays within 3 dB up to {frequency[-1]:g} Hz")
    i = below[0]
    fraction = (math.log(target) - math.log(gain[i - 1])) / (math.log(gain[i]) - math.log(gain[i - 1]))
    return float(math.exp(math.log(frequency[i - 1]) + fraction * math.log(frequency[i] / frequency[i - 1])))


def _substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, lambda _: replacement, text, count=1, flags=re.M | re.S)
    if count != 1:
        raise BenchError(f"ring.sp has no {what}")
    return text


def copy_deck(context, roles):
    """ring.sp with its loads kept and its tuning runs replaced by held-stage DC sweeps and AC runs."""
    deck = write_deck(context, "ring.sp", "ring_copy.sp", {})
    text = deck.read_text()
    probes = sorted({probe(device) for found in roles.values() for device, _ in found})

    # a ring at rest draws no current through its starving devices, so the stage nodes are held by
    # sources, and ring_out at its standby level so that the divider rests too
    holds = ["* stage nodes held, ring_out at its standby level"]
    holds += [f"Vhold_{stage} xring.stage_{stage} 0 {{vdd/2}}" for stage in STAGES]
    holds += ["Vhold_out ring_out 0 0"]

    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "let half = supply/2"]
    for side in ("down", "up"):
        for stage in STAGES:
            levels = held_levels(side, stage)
            control += [f"alter vhold_{node} dc = {LEVELS[levels[node]]}" for node in STAGES]
            control += [f"dc vctrl {COPY_SWEEP[0]} {COPY_SWEEP[1]} {COPY_SWEEP[2]}",
                        f"wrdata ring_copy_{side}_{stage}.txt " + " ".join(probes)]

    # the bias poles are read with every stage node at half the supply, where both halves of every
    # stage conduct, so each starving gate loads its bias net as it does in mid-transition
    control += [f"alter vhold_{node} dc = $&half" for node in STAGES]
    for index, vctrl in enumerate(POLE_VCTRL):
        control += [f"alter vctrl dc = {vctrl}",
                    f"ac {POLE_SWEEP}",
                    "let bias_p_gain = mag(v(bias_p))",
                    "let bias_n_gain = mag(v(bias_n))",
                    f"wrdata ring_poles_{index}.txt bias_p_gain bias_n_gain"]
    control += [".endc"]

    text = _substitute(text, r"^Vctrl vctrl 0 .*?$", "Vctrl vctrl 0 dc 0.875 ac 1", "Vctrl line")
    text = _substitute(text, r"^Vring_enable ring_enable 0 .*?$", "Vring_enable ring_enable 0 {vdd}",
                       "Vring_enable line")
    saves = [f".save {vector}" for vector in ["v(bias_p)", "v(bias_n)", *probes]]
    text = _substitute(text, r"^\.save .*?$", "\n".join(saves), ".save line")
    text = _substitute(text, r"^\.control$.*^\.endc$", "\n".join(holds + [""] + control), "control block")
    deck.write_text(text)
    return deck


def copy_and_poles(context, roles):
    deck = copy_deck(context, roles)
    run_ngspice(deck)
    expected = np.arange(COPY_SWEEP[0], COPY_SWEEP[1] + COPY_SWEEP[2] / 2, COPY_SWEEP[2])
    ratios = {}
    for side in ("down", "up"):
        for stage in STAGES:
            table = measure.read_wrdata(deck.parent / f"ring_copy_{side}_{stage}.txt", scale="v-sweep")
            if table["v-sweep"].size != expected.size or not np.allclose(table["v-sweep"], expected):
                raise measure.MeasurementError(f"ring_copy_{side}_{stage}.txt does not hold the whole vctrl sweep")
            ratios[(side, stage)] = copy_ratio(table, roles, side, stage)
    figures = ratio_extremes(ratios)

    poles = {"bias_p": [], "bias_n": []}
    for index, vctrl in enumerate(POLE_VCTRL):
        gains = measure.read_wrdata(deck.parent / f"ring_poles_{index}.txt",
                                    ["bias_p_gain", "bias_n_gain"], scale="frequency")
        for net in poles:
            pole = pole_frequency(gains["frequency"], gains[f"{net}_gain"])
            poles[net].append(pole)
            figures[f"{net}_pole_{vctrl:.3g}v_mhz".replace(".", "p")] = pole / 1e6
    for net, values in poles.items():
        figures[f"{net}_pole_mhz"] = min(values) / 1e6
    return figures


def run(context):
    devices = ring_devices(context)
    roles = find_roles(devices)

    points = [ring.Point(None, band, vctrl, None, ring.guess_frequency(band, vctrl), 2, 1.6)
              for band, vctrl in (SLOW, FAST)]
    f_slow, f_fast = ring.point_frequencies(context, points)
    figures = span_margins(f_slow, f_fast)
    figures.update(copy_and_poles(context, roles))
    return figures
