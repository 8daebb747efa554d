"""Draws chril_ring from the sizes and nets of ip/chril_ring.spice."""
import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chril_divide3 import MIM_CLEAR, PITCH, STRIP_GAP, TYPE_GAP, Layout, draw_row, fingers, free_x, pack, place

ROOT = Path(__file__).resolve().parent.parent
EXTRA_LAYERS = {"lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13)}
PORTS = "vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n".split()
LVT_GAP = 1.0

# hi-po heads: a 2.0 um contact slot, 0.08 um of poly past it
HEAD = 2.08
RES_PITCH = 1.6

# The three stages stand side by side as columns, starving pfets, inverter pfet, a corridor, inverter nfet
# and starving nfets from the shared vss rail up. Their starving strips are shared, so the stage pitch is two
# starving fingers, and every stage node lives in the corridor: its inverter drains, the next stage's gate
# and its gate load, with short links between the columns. Each stage's band units stand in a group beside
# the core at corridor height, their MIMs in a line and each unit's switch and tie next to its own plate.
# The groups are mirror images: stage 1 upper left, stage 2 upper right, stage 3 lower right.
STRAP_GAP = 0.375
ROW_GAP = 0.6
CORRIDOR = 0.8
WRAP, PAD, EXIT = -0.5, 0.0, 0.5
BUS_PITCH = 0.46
BUS = ["band0", "band0_b", "band1", "band1_b", "band2", "band2_b", "enable_b", "enable"]
RISERS = BUS + ["bias_n"]

# unit group, in its own frame: u away from the core, v away from the corridor's middle
LANDING = 0.5
MIM_BOTTOM = 0.8
MIM_REACH = 1.6
MIM_GAP = 1.5
FIRST_MIM = 1.7
UNIT_GAP = 0.3
DEVICE_GAP = 0.6
PARK = 2.0
BUS_BOTTOM = 8.4
RISE = 1.5
# stage 1 enters its units a little further out, which evens its wiring with the other two stages
LEFT_REACH = 2.0


def read_netlist():
    devices, capacitors, resistors = {}, {}, {}
    for line in (ROOT / "ip" / "chril_ring.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        sizes = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        if words[3].startswith("sky130_fd_pr__cap_mim"):
            capacitors[words[0]] = (words[1], words[2], sizes["w"], sizes["l"])
        elif words[4].startswith("sky130_fd_pr__res"):
            resistors[words[0]] = (words[1], words[2], sizes["w"], sizes["l"])
        else:
            kind = "pfet" if "pfet" in words[5] else "nfet"
            devices[words[0]] = dict(drain=words[1], gate=words[2], source=words[3], kind=kind,
                                     w=sizes["w"], l=sizes["l"], lvt=words[5].endswith("_lvt"),
                                     nf=int(sizes.get("nf", 1)))
    return devices, capacitors, resistors


def bias_row(devices):
    """The bias, then the band and enable inverters and the output driver, in one row below the rail."""
    unit_p = devices["XMrefp_a1"]["w"]
    unit_n = devices["XMrefn_a1"]["w"]
    widest = max(unit_p, unit_n)

    def split(name, width=widest):
        count = max(devices[name]["nf"], math.ceil(devices[name]["w"] / width - 1e-9))
        return " ".join([name] * count)

    def chains(prefix):
        names = []
        for index, letter in enumerate("abcd"):
            order = range(1, 5) if index % 2 == 0 else range(4, 0, -1)
            names += [f"{prefix}_{letter}{unit}" for unit in order]
        return " ".join(names)

    return [["XMstopp", "XMoffen", "XMoffdump", "XMctatfeed XMib XMoff", split("XMvid"), split("XMvic")],
            ["XMstopn", "XMdump", split("XMvien"), split("XMctathigh"), split("XMctatlow"), split("XMctat"),
             split("XMvi")],
            [chains("XMrefp"), chains("XMrefn"), chains("XMrefc")],
            ["XMenp", "XMb0p", "XMb1p", "XMb2p", split("XMr3p"), split("XMr4p"), split("XMr2p"), "XMkd1p", "XMkd2p",
             "XMkd3p", "XMkp1", "XMkp2", "XMenn", "XMb0n", "XMb1n", "XMb2n", split("XMr3n"), split("XMr4n"),
             split("XMr2n"), "XMkd1n", "XMkd2n", "XMkd3n", "XMkn1", "XMkn2"]]


def place_row(devices, blocks):
    """Places groups left to right, wider gaps where the type or the threshold changes."""
    placed, spans, runs = [], [], []
    x, previous = 0.0, None
    for block in blocks:
        start = None
        for group in block:
            first = devices[group.split()[0]]
            key = (first["kind"], first["lvt"])
            if previous:
                x += TYPE_GAP if key[0] != previous[0] else LVT_GAP if key != previous else STRIP_GAP
            strips = place(fingers(devices, [group]), x)
            x = strips[-1][1][-1][0]
            start = strips[0][1][0][0] if start is None else start
            if first["lvt"]:
                low = strips[0][1][0][0]
                if runs and runs[-1][2] == key and previous == key:
                    runs[-1][1] = x
                else:
                    runs.append([low, x, key, []])
                runs[-1][3] += [strip[0]["w"] for strip, _ in strips]
            placed += strips
            previous = key
        spans.append((start, x))
    return placed, spans, runs


class Frame:
    """Draws through a mirror and a shift: x = x0 + sx * u, y = y0 + sy * v."""

    def __init__(self, drawing, x0, y0, sx=1, sy=1):
        self.drawing, self.x0, self.y0, self.sx, self.sy = drawing, x0, y0, sx, sy

    def at(self, u, v):
        return self.x0 + self.sx * u, self.y0 + self.sy * v

    def box(self, layer, u0, v0, u1, v1):
        self.drawing.box(layer, *self.at(u0, v0), *self.at(u1, v1))

    def square(self, layer, u, v, half):
        self.box(layer, u - half, v - half, u + half, v + half)


def mos(d, x, y0, w, l, gates):
    """One diffusion strip: columns from x on, diffusion from y0 to y0 + w, every column contacted on li."""
    step = max(PITCH, l / 2 + 0.2)
    columns = [x + 2 * step * i for i in range(gates + 1)]
    d.box("diff", columns[0] - 0.15, y0, columns[-1] + 0.15, y0 + w)
    count = int((w - 0.29) / 0.34 + 1e-6) + 1
    first = y0 + (w - (count - 1) * 0.34) / 2
    last = first + (count - 1) * 0.34
    for cx in columns:
        for index in range(count):
            d.square("licon", cx, first + 0.34 * index, 0.085)
        d.box("li", cx - 0.085, min(first - 0.165, y0 - 0.05), cx + 0.085, max(last + 0.165, y0 + w + 0.05))
    for cx in columns[:-1]:
        d.box("poly", cx + step - l / 2, y0 - 0.13, cx + step + l / 2, y0 + w + 0.13)
    return columns, [cx + step for cx in columns[:-1]], first, last


def notched(d, x, top, widths, l):
    """A strip whose gates differ in width, all up to top; each column contacted as high as its wider side."""
    step = max(PITCH, l / 2 + 0.2)
    columns = [x + 2 * step * i for i in range(len(widths) + 1)]
    gates = [cx + step for cx in columns[:-1]]
    for index, w in enumerate(widths):
        d.box("diff", columns[index] - 0.15, top - w, columns[index + 1] + 0.15, top)
        d.box("poly", gates[index] - l / 2, top - w - 0.13, gates[index] + l / 2, top + 0.13)
    firsts = []
    for index, cx in enumerate(columns):
        w = max(widths[max(index - 1, 0):index + 1])
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        first = top - w + (w - (count - 1) * 0.34) / 2
        for row in range(count):
            d.square("licon", cx, first + 0.34 * row, 0.085)
        d.box("li", cx - 0.085, min(first - 0.165, top - w - 0.05), cx + 0.085, top + 0.05)
        firsts.append(first)
    return columns, gates, firsts


def gate_pad(d, x, l, edge, y):
    """Poly from a gate's end to a contact pad at y."""
    d.box("poly", x - l / 2, edge, x + l / 2, y)
    half = max(l / 2, 0.135)
    d.box("poly", x - half, y - 0.165, x + half, y + 0.165)
    d.square("licon", x, y, 0.085)
    d.square("npc", x, y, 0.185)
    d.box("li", x - 0.085, y - 0.2, x + 0.085, y + 0.2)


def mcon(d, x, y):
    d.square("mcon", x, y, 0.085)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via1(d, x, y):
    d.square("via1", x, y, 0.075)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(d, x, y):
    d.square("via2", x, y, 0.1)
    d.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    d.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(d, x, y):
    d.square("via3", x, y, 0.1)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def landing(d, x, y):
    """From met1 up to met4 at one point."""
    via1(d, x, y)
    via2(d, x, y)
    via3(d, x, y)


def mim(d, u, v, width, length, contacts):
    """A MIM with its met3 plate and a top contact on met4 at each point given."""
    d.box("capm", u, v, u + width, v + length)
    d.box("met3", u - 0.14, v - 0.14, u + width + 0.14, v + length + 0.14)
    for cu, cv in contacts:
        d.square("via3", cu, cv, 0.1)
        d.square("met4", cu, cv, 0.25)


def draw_group(d, k, devices, capacitors, park):
    """Stage k's band units in the frame d; returns the bus stubs (u, v, net), the vss line's ends and its v."""
    stubs, edges = [], []
    tie = devices[f"XMt0_{k}"]
    switch = devices[f"XMu0_{k}"]
    switch_w = switch["w"] / switch["nf"]
    sizes = [capacitors[f"XCu{unit}_{k}"][2:] for unit in range(3)]
    tallest = max(length for _, length in sizes)
    vss_y = MIM_BOTTOM + tallest + DEVICE_GAP + switch_w + 1.1
    landing(d, 0.0, LANDING)
    bar = MIM_BOTTOM + 0.35
    d.box("met4", -0.25, LANDING, 0.25, bar + 0.15)
    a = FIRST_MIM
    low_device = None
    for unit, (width, length) in enumerate(sizes):
        # each unit at its own plate's height: the tie's met3 landing keeps its 1.34 um from the plate,
        # the switch spans it and sits clear of the plate's tab
        t = a + 0.3
        high = MIM_BOTTOM + length - 0.35
        mim(d, a, MIM_BOTTOM, width, length, [(t, bar), (t, high)])
        last = t
        tie_y = MIM_BOTTOM + length + MIM_REACH
        bottom = MIM_BOTTOM + length + DEVICE_GAP
        top = bottom + switch_w
        gate_y = top + 0.5
        low_device = bottom if low_device is None else min(low_device, bottom)
        columns, gates, _, _ = mos(d, t, tie_y - tie["w"] / 2, tie["w"], tie["l"], 1)
        gate_pad(d, gates[0], tie["l"], tie_y + tie["w"] / 2 + 0.13, gate_y)
        mcon(d, gates[0], gate_y)
        stubs.append((gates[0], gate_y, f"band{unit}"))
        u = t + 0.68 + 0.15 + UNIT_GAP + 0.15 + 0.68
        columns, gates, first, last_contact = mos(d, u - 0.68, bottom, switch_w, switch["l"], 2)
        for gx in gates:
            d.box("poly", gx - switch["l"] / 2, top, gx + switch["l"] / 2, gate_y)
        d.box("poly", gates[0] - switch["l"] / 2, gate_y - 0.165, gates[1] + switch["l"] / 2, gate_y + 0.165)
        d.square("licon", u, gate_y, 0.085)
        d.square("npc", u, gate_y, 0.185)
        d.box("li", u - 0.085, gate_y - 0.2, u + 0.085, gate_y + 0.2)
        mcon(d, u, gate_y)
        stubs.append((u, gate_y, f"band{unit}_b"))
        # unit node: plate tab up to the switch's drain, and over met2 to the tie's drain
        step = bottom - 0.3
        d.box("met3", min(u - 0.165, a + width - 0.2), MIM_BOTTOM + length - 0.2, u + 0.165, step + 0.165)
        via2(d, u, step)
        via1(d, u, step)
        mcon(d, u, first)
        d.box("met1", u - 0.13, step, u + 0.13, first)
        near = first + 0.34 * round((tie_y - first) / 0.34)
        mcon(d, t + 0.68, tie_y)
        mcon(d, u, near)
        d.box("met1", u - 0.13, min(near, tie_y) - 0.16, u + 0.13, max(near, tie_y) + 0.16)
        via1(d, t + 0.68, tie_y)
        via1(d, u, tie_y)
        d.box("met2", t + 0.68, tie_y - 0.13, u, tie_y + 0.13)
        # stage: the tie's source up to met4 and down onto its own top plate
        mcon(d, t, tie_y)
        landing(d, t, tie_y)
        d.box("met4", t - 0.15, high, t + 0.15, tie_y)
        # vss: the switch's outer columns up to the vss line
        for cx in (u - 0.68, u + 0.68):
            mcon(d, cx, last_contact)
            via1(d, cx, vss_y)
            d.box("met1", cx - 0.13, last_contact, cx + 0.13, vss_y)
            edges.append(cx)
        d.box("nsdm", t - 0.275, bottom - 0.125, u + 0.955, top + 0.125)
        a += max(width + MIM_GAP, u + 0.165 + 1.34 + 0.01 - a)
    # top plates joined along their lower edge
    d.box("met4", -0.15, bar - 0.15, last + 0.15, bar + 0.15)
    if park:
        device = devices[park]
        w = device["w"]
        columns, gates, first, last_contact = mos(d, 0.35, PARK, w, device["l"], 1)
        d.box("li", 0.265, LANDING - 0.1, 0.435, PARK)
        mcon(d, 0.35, LANDING)
        d.box("met1", 0.0, LANDING - 0.16, 0.35, LANDING + 0.16)
        gate_pad(d, gates[0], device["l"], PARK + w + 0.13, PARK + w + 0.385)
        mcon(d, gates[0], PARK + w + 0.385)
        stubs.append((gates[0], PARK + w + 0.385, device["gate"]))
        mcon(d, columns[1], last_contact)
        d.box("met1", columns[1] - 0.07, last_contact, columns[1] + 0.07, vss_y)
        via1(d, columns[1], vss_y)
        edges.append(columns[1])
        d.box("nsdm", columns[0] - 0.275, PARK - 0.125, columns[1] + 0.275, PARK + w + 0.125)
    # a substrate tap under the vss line, tied to it at every switch
    d.box("tap", min(edges) - 0.3, vss_y - 0.15, max(edges) + 0.3, vss_y + 0.15)
    d.box("psdm", min(edges) - 0.425, vss_y - 0.275, max(edges) + 0.425, vss_y + 0.275)
    d.box("li", min(edges) - 0.3, vss_y - 0.15, max(edges) + 0.3, vss_y + 0.15)
    for cx in edges:
        d.square("licon", cx, vss_y, 0.085)
        d.square("mcon", cx, vss_y, 0.085)
    return stubs, (min(edges), max(edges)), vss_y


def draw_ring(drawing, devices, capacitors, x0):
    """The ring core, its gate loads and band units; returns the points where nets drop to the bias row."""
    d = drawing
    box = d.box

    def X(u):
        return x0 + u

    sp, sn, ip, in_ = devices["XMs1p"], devices["XMs1n"], devices["XMi1p"], devices["XMi1n"]
    wsp, wsn = devices["XMrefp_a1"]["w"], devices["XMrefn_a1"]["w"]
    step_p, step_n = max(PITCH, sp["l"] / 2 + 0.2), max(PITCH, sn["l"] / 2 + 0.2)
    fingers_p, fingers_n = round(sp["w"] / wsp), round(sn["w"] / wsn)
    pitch = 2 * step_p * fingers_p
    assert fingers_p == fingers_n == 2 and abs(pitch - 2 * step_n * fingers_n) < 1e-9
    l_inv = ip["l"]
    inv_step = max(PITCH, l_inv / 2 + 0.2)

    p_strap = 2.125
    p_starve = p_strap + STRAP_GAP
    p_row = p_starve + wsp + ROW_GAP + ip["w"]
    n_row = p_row + CORRIDOR
    n_starve = n_row + in_["w"] + ROW_GAP
    n_strap = n_starve + wsn + STRAP_GAP
    top_tap = n_strap + 0.675
    mid = (p_row + n_row) / 2
    wrap, pad_y, exit_y = mid + WRAP, mid + PAD, mid + EXIT
    xs = [X(pitch * k) for k in range(3)]

    # starving strips, vdd from the band below, vss to a tap rail above
    columns_p, gates_p, first_p, last_p = mos(d, X(-step_p * 2), p_starve, wsp, sp["l"], 6)
    columns_n, gates_n, first_n, last_n = mos(d, X(-step_n * 2), n_starve, wsn, sn["l"], 6)
    for gx in gates_p:
        box("poly", gx - sp["l"] / 2, p_strap, gx + sp["l"] / 2, p_starve)
    for gx in gates_n:
        box("poly", gx - sn["l"] / 2, n_starve + wsn, gx + sn["l"] / 2, n_strap)
    bias_p_x = columns_p[0] - 0.5
    bias_n_x = columns_n[0] - 0.55
    box("poly", bias_p_x - 0.135, p_strap - 0.165, gates_p[-1] + sp["l"] / 2, p_strap + 0.165)
    box("poly", bias_n_x - 0.135, n_strap - 0.165, gates_n[-1] + sn["l"] / 2, n_strap + 0.165)
    for x, y in ((bias_p_x, p_strap), (bias_n_x, n_strap)):
        d.square("licon", x, y, 0.085)
        d.square("npc", x, y, 0.185)
        box("li", x - 0.085, y - 0.2, x + 0.085, y + 0.2)
        mcon(d, x, y)
        via1(d, x, y)
        via2(d, x, y)
    for cx in columns_p[::2]:
        box("li", cx - 0.085, 0.95, cx + 0.085, first_p)
        mcon(d, cx, first_p)
        box("met1", cx - 0.13, 0.95, cx + 0.13, first_p + 0.145)
        d.square("via1", cx, 1.45, 0.075)
        d.square("licon", cx, 1.1, 0.085)
        d.square("mcon", cx, 1.1, 0.085)
    for cx in columns_n[::2]:
        box("li", cx - 0.085, last_n, cx + 0.085, top_tap + 0.15)
        d.square("licon", cx, top_tap, 0.085)
        d.square("mcon", cx, top_tap, 0.085)
    box("tap", columns_n[0] - 0.25, top_tap - 0.15, columns_n[-1] + 0.25, top_tap + 0.15)
    box("psdm", columns_n[0] - 0.375, top_tap - 0.275, columns_n[-1] + 0.375, top_tap + 0.275)
    box("li", columns_n[0] - 0.25, top_tap - 0.15, columns_n[-1] + 0.25, top_tap + 0.15)
    box("met1", columns_n[0] - 0.3, top_tap - 0.2, columns_n[-1] + 0.3, top_tap + 0.2)

    # inverters: drains joined across the corridor, gates on one poly contacted in its middle
    for k, x in enumerate(xs):
        mos(d, x, p_row - ip["w"], ip["w"], l_inv, 1)
        mos(d, x, n_row, in_["w"], l_inv, 1)
        box("li", x - 0.085, p_starve + wsp, x + 0.085, p_row - ip["w"])
        box("li", x - 0.085, n_row + in_["w"], x + 0.085, n_starve)
        box("li", x + 2 * inv_step - 0.085, p_row, x + 2 * inv_step + 0.085, n_row)
        gx = x + inv_step
        box("poly", gx - l_inv / 2, p_row, gx + l_inv / 2, n_row)
        gate_pad(d, gx, l_inv, p_row, pad_y)
    box("lvtn", xs[0] - 0.33, n_row - 0.18, xs[-1] + 2 * inv_step + 0.33, n_row + in_["w"] + 0.18)

    # gate loads beside the core: each a pfet below the corridor and an nfet above it on one gate
    def load(x, p_nets, n_nets, p_w, n_w):
        p = mos(d, x, p_row - p_w, p_w, l_inv, len(p_nets) - 1)
        n = mos(d, x, n_row, n_w, l_inv, len(n_nets) - 1)
        return p, n

    def corridor_gate(x, low, high):
        box("poly", x - l_inv / 2, p_row, x + l_inv / 2, n_row)
        gate_pad(d, x, l_inv, p_row, pad_y)
        box("li", x - 0.085, min(low, pad_y - 0.2), x + 0.085, max(high, pad_y + 0.2))

    def corridor_drain(x):
        box("li", x - 0.085, p_row, x + 0.085, n_row)

    # stage 1's dummy on the left, its vdd and vss from the starving strips' end columns
    wd = devices["XMd1p"]["w"]
    left = columns_p[0]
    load(left - 2 * inv_step, ["dummy_1", "vdd"], ["dummy_1", "vss"], wd, devices["XMd1n"]["w"])
    box("li", left - 0.085, p_starve + wsp, left + 0.085, p_row - wd)
    box("li", left - 0.085, n_row + devices["XMd1n"]["w"], left + 0.085, n_starve)
    corridor_gate(left - inv_step, pad_y, exit_y + 0.115)
    corridor_drain(left - 2 * inv_step)
    mcon(d, left - inv_step, exit_y)

    # stage 1's park, a pfet, vdd over met1 from the dummy's column
    park1 = devices["XMpark1"]
    park_x = left - 2 * inv_step - 0.15 - STRIP_GAP - 0.15 - 2 * inv_step
    cols, gates, first, _ = mos(d, park_x, p_row - park1["w"], park1["w"], park1["l"], 1)
    box("li", cols[0] - 0.085, p_row, cols[0] + 0.085, exit_y + 0.115)
    mcon(d, cols[0], exit_y)
    mcon(d, cols[1], first)
    d.square("mcon", left, p_row - 0.16, 0.085)
    box("met1", cols[1] - 0.13, first - 0.16, left + 0.13, p_row)
    enable_left = p_row - park1["w"] - 0.365
    gate_pad(d, gates[0], park1["l"], p_row - park1["w"] - 0.13, enable_left)
    mcon(d, gates[0], enable_left)
    enable_left_y = enable_left - 0.7
    box("met1", gates[0] - 0.13, enable_left_y, gates[0] + 0.13, enable_left)
    via1(d, gates[0], enable_left_y)
    via2(d, gates[0], enable_left_y)
    points = defaultdict(list)
    points["enable"].append((gates[0], enable_left_y))
    points["bias_p"].append((bias_p_x, p_strap))

    # the restore input first on the right: its stage 3 pfet beside its enable pfet, the stage 3 nfet with
    # the enable nfet stacked above it, vdd and vss over met1 from the starving strips' end columns
    right = columns_p[-1]
    rx = right + 2 * inv_step
    r1p, r1e, r1n, r1m = devices["XMr1p"], devices["XMr1e"], devices["XMr1n"], devices["XMr1m"]
    cols, gates, firsts = notched(d, rx, p_row, [r1p["w"], r1e["w"]], l_inv)
    first = firsts[2]
    r1p_low = p_row - max(r1p["w"], r1e["w"])
    ncols, ngates, _, _ = mos(d, rx, n_row, r1n["w"], l_inv, 1)
    corridor_gate(gates[0], wrap - 0.115, pad_y)
    corridor_drain(cols[1])
    mcon(d, gates[0], wrap)
    via1(d, gates[0], wrap)
    stack = n_row + r1n["w"] + 0.6
    mcols, mgates, mfirst, mlast = mos(d, rx, stack, r1m["w"], r1m["l"], 1)
    box("li", rx - 0.085, n_row + r1n["w"], rx + 0.085, stack)
    row = mfirst + 0.34 * round((first_n - mfirst) / 0.34)
    mcon(d, right, first_n)
    mcon(d, mcols[1], row)
    box("met1", right - 0.13, min(row, first_n) - 0.16, mcols[1] + 0.13, max(row, first_n) + 0.16)
    enable_top = stack + r1m["w"] + 0.385
    gate_pad(d, mgates[0], r1m["l"], stack + r1m["w"] + 0.13, enable_top)
    mcon(d, mgates[0], enable_top)
    mcon(d, right, last_p)
    box("met1", right - 0.13, last_p - 0.16, rx + 0.13, last_p + 0.16)
    box("met1", rx - 0.13, last_p - 0.16, rx + 0.13, first)
    enable_pad = r1p_low - 0.365
    gate_pad(d, gates[1], l_inv, p_row - r1e["w"] - 0.13, enable_pad)
    mcon(d, gates[1], enable_pad)
    via1(d, gates[1], enable_pad)
    enable_right = rx
    box("met2", enable_right - 0.185, enable_pad - 0.14, gates[1] + 0.16, enable_pad + 0.14)
    via2(d, enable_right, enable_pad)
    points["enable"].append((enable_right, enable_pad))
    restore_y = enable_pad - 0.635
    box("li", cols[1] - 0.085, restore_y - 0.15, cols[1] + 0.085, r1p_low)
    mcon(d, cols[1], restore_y)
    via1(d, cols[1], restore_y)
    via2(d, cols[1], restore_y)
    points["restore_b"].append((cols[1], restore_y))
    stage3_entry = cols[2] + 0.15 + STRIP_GAP / 2

    # stage 2's dummy beyond it, its vdd column clear of stage 3's park tie below
    dx = stage3_entry + 0.7
    wd2 = devices["XMd2p"]["w"]
    load(dx, ["vdd", "dummy_2"], ["vss", "dummy_2"], wd2, devices["XMd2n"]["w"])
    corridor_gate(dx + inv_step, pad_y, exit_y + 0.115)
    corridor_drain(dx + 2 * inv_step)
    mcon(d, dx + inv_step, exit_y)
    for cx in (rx, cols[2], dx):
        mcon(d, cx, first)
    box("met1", rx - 0.13, first - 0.16, dx + 0.13, first + 0.16)
    box("li", dx - 0.085, n_row, dx + 0.085, mfirst + 0.115)
    mcon(d, dx, mfirst)
    mcon(d, mcols[1], mfirst)
    box("met1", mcols[1] - 0.13, mfirst - 0.16, dx + 0.13, mfirst + 0.16)
    restore_end = dx + 2 * inv_step + 0.15

    # an n-tap at the left end of the pfet row, within latch-up reach of every pfet there
    tap_left = park_x - 0.15 - 0.27 - 0.3
    box("tap", tap_left, p_row - 1.0, tap_left + 0.3, p_row)
    box("li", tap_left, p_row - 1.0, tap_left + 0.3, p_row)
    for y in (p_row - 0.75, p_row - 0.25):
        d.square("licon", tap_left + 0.15, y, 0.085)
    box("nsdm", tap_left - 0.125, p_row - 1.125, tap_left + 0.425, p_row + 0.125)
    mcon(d, tap_left + 0.15, p_row - 0.25)
    box("met1", tap_left + 0.02, p_row - 0.41, park_x + 2 * inv_step, p_row)

    # implants and wells of the core and its loads; right of the starving strip only the pfet row
    p_left, p_core, p_right = tap_left, columns_p[-1] + 0.15, restore_end
    n_left, n_right = left - 2 * inv_step - 0.15, restore_end
    box("nwell", p_left - 0.3, 0.7, p_core + 0.3, p_row + 0.18)
    p_low = min(r1p_low, p_row - wd2)
    box("nwell", p_core, p_low - 0.18, p_right + 0.3, p_row + 0.18)
    box("psdm", park_x - 0.275, p_starve - 0.125, p_core + 0.125, p_row + 0.125)
    box("psdm", p_core, p_low - 0.125, p_right + 0.125, p_row + 0.125)
    box("nsdm", n_left - 0.125, n_row - 0.125, n_right + 0.125, n_starve + wsn + 0.125)
    box("tap", p_left - 0.1, 0.95, p_core + 0.1, 1.25)
    box("nsdm", p_left - 0.225, 0.825, p_core + 0.225, 1.375)
    box("li", p_left - 0.1, 0.95, p_core + 0.1, 1.25)
    for x in (p_left + 0.15, p_core - 0.15):
        d.square("licon", x, 1.1, 0.085)
        d.square("mcon", x, 1.1, 0.085)
        box("met1", x - 0.13, 0.95, x + 0.13, 1.61)
        d.square("via1", x, 1.45, 0.075)

    # links in the corridor: stage 1 and 2 on li to the next gate, stage 3 back across on met2
    for k in range(2):
        box("li", xs[k] + 2 * inv_step, pad_y - 0.085, xs[k + 1] + inv_step, pad_y + 0.085)
    box("li", xs[0] + inv_step - 0.085, wrap - 0.115, xs[0] + inv_step + 0.085, pad_y)
    box("li", xs[2] + inv_step - 0.085, pad_y, xs[2] + inv_step + 0.085, exit_y + 0.115)
    for x in (xs[0] + inv_step, xs[2] + 2 * inv_step):
        mcon(d, x, wrap)
        via1(d, x, wrap)
    mcon(d, xs[0] + 2 * inv_step, exit_y)
    mcon(d, xs[2] + inv_step, exit_y)

    groups = {}
    group_left = park_x - 0.9 - LEFT_REACH
    group_right = restore_end + 0.45
    group_low = stage3_entry
    box("met1", group_left - 0.115, exit_y - 0.115, xs[0] + 2 * inv_step, exit_y + 0.115)
    box("met1", xs[2] + inv_step, exit_y - 0.115, group_right + 0.115, exit_y + 0.115)
    box("met2", xs[0] + inv_step, wrap - 0.115, group_low + 0.115, wrap + 0.115)
    # the groups stand clear of the corridor, entered by a short rise, so that the two on the right keep apart
    for x, y, layer in ((group_left, exit_y, "met1"), (group_right, exit_y, "met1"), (group_low, wrap, "met2")):
        end = mid + RISE + LANDING if y > mid else mid - RISE - LANDING
        box(layer, x - 0.115, min(y, end), x + 0.115, max(y, end))
    frames = {1: Frame(d, group_left, mid + RISE, -1, 1), 2: Frame(d, group_right, mid + RISE, 1, 1),
              3: Frame(d, group_low, mid - RISE, 1, -1)}
    parks = {1: None, 2: "XMpark2", 3: "XMpark3"}
    for k, frame in frames.items():
        groups[k] = (frame,) + draw_group(frame, k, devices, capacitors, parks[k])
    vss_line = groups[1][3]
    outer = max(groups[1][2][1], groups[2][2][1]) + 0.8

    # vss lines: stage 1's down the far left, stage 2's to the core's tap rail and down the far right
    # past stage 3's to the shared rail
    reach = {1: outer, 2: outer, 3: outer + group_right - group_low}
    for k, (frame, stubs, (low, high), _) in groups.items():
        frame.box("met2", low - 0.13, vss_line - 0.13, reach[k] + 0.13, vss_line + 0.13)
    frame = groups[1][0]
    via1(frame, outer, vss_line)
    x_far_left = frame.at(outer, 0)[0]
    box("met2", x_far_left - 0.13, 2.3, x_far_left + 0.13, mid + RISE + vss_line)
    via1(d, x_far_left, 2.3)
    box("met1", x_far_left - 0.13, 0.0, x_far_left + 0.13, 2.3)
    frame = groups[2][0]
    via1(frame, outer, vss_line)
    x_far_right = frame.at(outer, 0)[0]
    via1(groups[3][0], reach[3], vss_line)
    box("met1", x_far_right - 0.13, 0.0, x_far_right + 0.13, mid + RISE + vss_line)
    low2 = groups[2][2][0]
    x_bridge = frame.at(low2, 0)[0]
    vss_top = mid + RISE + vss_line
    box("met1", columns_n[-1], top_tap - 0.2, columns_n[-1] + 0.6, vss_top + 0.16)
    via1(d, columns_n[-1] + 0.45, vss_top)
    box("met2", columns_n[-1] + 0.29, vss_top - 0.13, x_bridge + 0.13, vss_top + 0.13)

    # band and enable bus: one set over the top of the core for stages 1 and 2, one below stage 3's units
    riser_x = {net: x_far_right + 1.2 + 0.8 * index for index, net in enumerate(RISERS)}
    bus_top = {net: mid + RISE + BUS_BOTTOM + BUS_PITCH * index for index, net in enumerate(BUS)}
    bus_low = {net: mid - RISE - BUS_BOTTOM - BUS_PITCH * index for index, net in enumerate(BUS)}
    spans = defaultdict(list)
    for k in (1, 2):
        frame, stubs, _, _ = groups[k]
        for u, v, net in stubs:
            x, y0 = frame.at(u, v)
            box("met1", x - 0.07, y0, x + 0.07, bus_top[net])
            via1(d, x, bus_top[net])
            spans[("top", net)].append(x)
    frame, stubs, _, _ = groups[3]
    for u, v, net in stubs:
        x, y0 = frame.at(u, v)
        box("met1", x - 0.07, bus_low[net], x + 0.07, y0)
        via1(d, x, bus_low[net])
        spans[("low", net)].append(x)
    # the restore's enable nfet takes enable from the top bus
    box("met1", mgates[0] - 0.07, enable_top, mgates[0] + 0.07, bus_top["enable"])
    via1(d, mgates[0], bus_top["enable"])
    spans[("top", "enable")].append(mgates[0])
    for (side, net), xs_net in spans.items():
        y = (bus_top if side == "top" else bus_low)[net]
        box("met2", min(xs_net) - 0.16, y - 0.13, riser_x[net] + 0.185, y + 0.13)
        via2(d, riser_x[net], y)
    bias_y = bus_top[BUS[-1]] + 0.8
    box("met3", bias_n_x - 0.165, n_strap, bias_n_x + 0.165, bias_y + 0.165)
    box("met3", bias_n_x - 0.165, bias_y - 0.165, riser_x["bias_n"] + 0.165, bias_y + 0.165)
    for net in RISERS:
        top = bias_y if net == "bias_n" else bus_top[net]
        points[net].append((riser_x[net], top))
    return points, (x_far_left - 0.13, riser_x["bias_n"] + 0.165, bias_y + 0.165)


def main(path):
    devices, capacitors, resistors = read_netlist()
    drawing = Layout()
    drawing.top.name = "chril_ring"
    for name, number in EXTRA_LAYERS.items():
        drawing.index[name] = drawing.layout.layer(*number)
    box, square = drawing.box, drawing.square

    lower, block_spans, lower_runs = place_row(devices, bias_row(devices))
    right_end = lower[-1][1][-1][0] + 0.9
    left_end = -0.9

    # which nets need a stub
    columns_of = defaultdict(int)
    for strip, columns in lower:
        for _, net in columns:
            columns_of[net] += 1
        for finger in strip:
            columns_of[finger["gate"]] += 1
    for first, second, _, _ in list(capacitors.values()) + list(resistors.values()):
        columns_of[first] += 2
        columns_of[second] += 2

    def routed(net):
        return net not in ("vdd", "vss") and (columns_of[net] > 1 or net in PORTS)

    stubs_lower, top_lower = draw_row(drawing, -1, lower, routed)

    # low threshold implant over each run of lvt strips
    diff_top = top_lower - 0.6
    for low, high, _, widths in lower_runs:
        box("lvtn", low - 0.33, -(diff_top - max(widths) - 0.18), high + 0.33, -(diff_top + 0.18))

    # the ring above the rail, its risers over the inverters at the right end of the bias row
    x0 = block_spans[-1][1] - 40.0
    points, (ring_left, ring_right, ring_top) = draw_ring(drawing, devices, capacitors, x0)
    left_end = min(left_end, ring_left - 0.5)
    right_end = max(right_end, ring_right + 0.5)

    # rails: vss on met1 and a met2 lane, vdd on two met2 bands joined at the ends
    box("tap", left_end, -0.2, right_end, 0.2)
    box("psdm", left_end - 0.125, -0.325, right_end + 0.125, 0.325)
    box("li", left_end, -0.2, right_end, 0.2)
    box("met1", left_end, -0.3, right_end, 0.3)
    x = left_end + 0.3
    while x < right_end - 0.3:
        square("licon", x, 0, 0.085)
        square("mcon", x, 0, 0.085)
        x += 0.5
    box("met2", left_end, 0.45, right_end, 1.8)
    box("met2", left_end, -1.8, right_end, -0.45)
    box("met2", left_end - 0.6, -1.8, left_end, 1.8)
    box("met2", right_end, -1.8, right_end + 0.6, 1.8)
    box("met2", left_end + 0.3, -0.16, right_end - 0.3, 0.16)
    x = left_end + 0.5
    while x < right_end - 0.3:
        square("via1", x, 0, 0.075)
        x += 2.0
    drawing.label("met1", "vss", left_end + 0.3, 0)
    drawing.label("met2", "vdd", left_end + 0.3, 1.2)

    # resistors below the bias row: the filter as a folded chain, then the ctat and v-to-i resistors
    x_res = left_end + 2.0
    bars = []
    for index, name in enumerate(("XRf1", "XRf2", "XRf3", "XRf4")):
        ends = resistors[name][:2]
        bars.append(dict(name=name, x=x_res, row=index, ends=ends if index % 2 == 0 else ends[::-1]))
    x = x_res + 3.0
    for name in ("XRctat", "XRvi"):
        bars.append(dict(name=name, x=x, row=4, ends=resistors[name][:2]))
        x += resistors[name][3] + 2 * HEAD + 1.2
    for bar in bars:
        bar["w"], bar["l"] = resistors[bar["name"]][2:]
    # drops from heads to the channel: the filter's two outer heads and both heads of the others
    drops = []
    drops.append(("ib_ring", x_res + 0.5, bars[0], 0))
    drops.append((bars[3]["ends"][0], x_res + 1.6, bars[3], 0))
    for bar in bars[4:]:
        drops.append((bar["ends"][0], bar["x"] + 1.0, bar, 0))
        drops.append((bar["ends"][1], bar["x"] + bar["l"] + HEAD + 1.0, bar, 1))

    taken = [(x - 0.3, x + 0.3) for _, x, _, _ in drops]

    # filter capacitors above the rail at the left end, their vdd plates dropped onto the vdd band
    filters = {}
    cursor = left_end + 0.5
    for name in ("XCf1", "XCf2"):
        top, bottom, width, length = capacitors[name]
        strip = cursor + 0.3
        filters[name] = dict(x=strip + 0.44, w=width, l=length, strip=strip, net=bottom, top=top)
        cursor = strip + 0.44 + width + MIM_CLEAR
    filter_net = filters["XCf1"]["top"]
    last = filters["XCf2"]
    filter_x = free_x(last["x"] + last["w"] + 1.6, taken, 0.2)

    # the ring's drops to the channel
    for net, ends in points.items():
        for x, _ in ends:
            assert all(x + 0.165 + 0.3 <= low or x - 0.165 - 0.3 >= high for low, high in taken), net
            taken.append((x - 0.165, x + 0.165))

    extra = defaultdict(list)
    for net, x, _, _ in drops:
        extra[net].append(x)
    extra[filter_net].append(filter_x)
    for net, ends in points.items():
        extra[net] += [x for x, _ in ends]

    spans_lower = {}
    for net, points_lower in stubs_lower.items():
        xs = [px for px, _ in points_lower] + extra[net]
        spans_lower[net] = (min(xs) - 0.3, max(xs) + 0.3)
    level_lower, channel_bottom = pack(spans_lower, top_lower)

    for net, (start, end) in spans_lower.items():
        height = -level_lower[net]
        box("met2", start, height - 0.13, end, height + 0.13)
        for px, py in stubs_lower[net]:
            box("met1", px - 0.07, -py, px + 0.07, height)
            box("met1", px - 0.13, height - 0.16, px + 0.13, height + 0.16)
            box("met2", px - 0.16, height - 0.13, px + 0.16, height + 0.13)
            square("via1", px, height, 0.075)
        if net in PORTS:
            drawing.label("met2", net, start + 0.2, height)

    for net, ends in points.items():
        for x, y in ends:
            via2(drawing, x, -level_lower[net])
            box("met3", x - 0.165, -level_lower[net] - 0.165, x + 0.165, y + 0.165)

    def filter_mim(cap, cy, reach):
        cx, width, length = cap["x"], cap["w"], cap["l"]
        box("capm", cx, cy, cx + width, cy + length)
        box("met3", cx - 0.14, cy - 0.14, cx + width + 0.14, cy + length + 0.14)
        box("met4", cx + 0.1, cy + 0.1, cx + width - 0.1, cy + min(1.3, length - 0.1))
        count = int((width - 0.6) / 0.4 + 1e-6) + 1
        first = cx + (width - 0.4 * (count - 1)) / 2
        for i in range(count):
            for row in (0.5, 0.9):
                square("via3", first + 0.4 * i, cy + row, 0.1)
        strip = cap["strip"]
        box("met3", strip - 0.3, min(reach, cy) - 0.3, strip + 0.3, max(reach, cy + length) + 0.3)
        box("met3", strip, cy - 0.14, cx, cy + length + 0.14)
        via2(drawing, strip, reach)

    # hi-po resistors: body under the poly resistor marker, heads with a 0.19 x 2.0 slot per row
    res_top = -(channel_bottom + 2.0)
    y_of, row_y = {}, {}
    low_x, high_x = [], []
    cursor = res_top
    for row in sorted({bar["row"] for bar in bars}):
        width = max(bar["w"] for bar in bars if bar["row"] == row)
        row_y[row] = cursor - width / 2
        cursor -= width + RES_PITCH - 0.35
    for bar in bars:
        w, length, x0 = bar["w"], bar["l"], bar["x"]
        y = y_of[bar["name"]] = row_y[bar["row"]]
        end = x0 + length + 2 * HEAD
        box("poly", x0, y - w / 2, end, y + w / 2)
        box("polyres", x0 + HEAD, y - w / 2, end - HEAD, y + w / 2)
        slots = max(1, math.floor(0.5 + (w - 0.33) / 0.36))
        reach = (slots - 1) * 0.18 + 0.175
        for slot_x in (x0 + 0.08, end - 2.08):
            for slot in range(slots):
                sy = y + (slot - (slots - 1) / 2) * 0.36
                box("licon", slot_x, sy - 0.095, slot_x + 2.0, sy + 0.095)
            box("li", slot_x, y - reach, slot_x + 2.0, y + reach)
            for position in (0.5, 1.0, 1.5):
                square("mcon", slot_x + position, y, 0.085)
            box("met1", slot_x + 0.2, y - 0.16, slot_x + 1.8, y + 0.16)
        low_x.append(x0)
        high_x.append(end)
        box("psdm", x0 - 0.11, y - w / 2 - 0.11, end + 0.11, y + w / 2 + 0.11)
        box("npc", x0 - 0.095, y - w / 2 - 0.095, end + 0.095, y + w / 2 + 0.095)
    res_bottom = min(y_of[bar["name"]] - bar["w"] / 2 for bar in bars)
    box("rpm", min(low_x) - 0.2, res_bottom - 0.2, max(high_x) + 0.2, res_top + 0.2)

    # filter chain joined at alternate ends
    for index in range(3):
        upper_bar, lower_bar = bars[index], bars[index + 1]
        slot_x = upper_bar["x"] + upper_bar["l"] + 2 * HEAD - 2.08 if index % 2 == 0 else upper_bar["x"] + 0.08
        box("met1", slot_x + 0.3, y_of[lower_bar["name"]] - 0.16, slot_x + 1.7, y_of[upper_bar["name"]] + 0.16)

    for net, x, bar, _ in drops:
        y = y_of[bar["name"]]
        reach = 0.0 if net == "vss" else -level_lower[net]
        square("via1", x, y, 0.075)
        via2(drawing, x, y)
        box("met3", x - 0.165, y - 0.165, x + 0.165, reach + 0.165)
        via2(drawing, x, reach)

    # filter capacitors: top plates joined on met4 along their lower edge and dropped to their track
    cy = 2.6
    for cap in filters.values():
        filter_mim(cap, cy, 1.1)
    box("met4", filters["XCf1"]["x"] + 0.1, cy + 0.1, filter_x + 0.2, cy + 1.0)
    square("via3", filter_x, cy + 0.5, 0.1)
    box("met3", filter_x - 0.2, -level_lower[filter_net] - 0.165, filter_x + 0.2, cy + 0.75)
    via2(drawing, filter_x, -level_lower[filter_net])

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
