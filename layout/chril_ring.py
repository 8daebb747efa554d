"""Draws chril_ring from the sizes and nets of ip/chril_ring.spice."""
import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chril_divide3 import MIM_CLEAR, STRIP_GAP, TRACK_PITCH, TYPE_GAP, Layout, draw_row, fingers, free_x, pack, place

ROOT = Path(__file__).resolve().parent.parent
EXTRA_LAYERS = {"lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13)}
PORTS = "vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n".split()
STAGES = ["stage_1", "stage_2", "stage_3"]
LVT_GAP = 1.0
# stage tracks three pitches apart, since at one pitch each pair coupled 6.8 fF
STAGE_PITCH = 3 * TRACK_PITCH

# hi-po heads: a 2.0 um contact slot, 0.08 um of poly past it
HEAD = 2.08
RES_PITCH = 1.6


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


def groups(devices):
    """Upper row: control inverters, the three stages and the output driver. Lower row: the bias."""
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

    upper = [["XMenp", "XMb0p", "XMb1p", "XMb2p", "XMenn", "XMb0n", "XMb1n", "XMb2n"]]
    for k in (1, 2, 3):
        # the copies take the reference's finger width, which keeps the narrow-width error alike
        pull = [split(f"XMs{k}p", unit_p), f"XMi{k}p"]
        push = [f"XMi{k}n", split(f"XMs{k}n", unit_n)]
        (pull if devices[f"XMpark{k}"]["kind"] == "pfet" else push).append(f"XMpark{k}")
        if k < 3:
            pull.append(f"XMd{k}p")
            push.append(f"XMd{k}n")
        else:
            pull.append("XMr1p XMr1e")
            push.append("XMr1n XMr1m")
        push += [split(f"XMu0_{k}"), f"XMt0_{k} XMt1_{k}", f"XMt2_{k}", split(f"XMu1_{k}"), split(f"XMu2_{k}")]
        upper.append(pull + push)
    upper.append([split("XMr2p"), split("XMr2n")])
    lower = [["XMstopp", "XMoffen", "XMoffdump", "XMctatfeed XMib XMoff", split("XMvid"), split("XMvic"),
              chains("XMrefp"), "XMstopn", "XMdump", split("XMvien"), split("XMctathigh"),
              split("XMctatlow"), split("XMctat"), split("XMvi"), chains("XMrefn"), chains("XMrefc")]]
    return upper, lower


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


def main(path):
    devices, capacitors, resistors = read_netlist()
    drawing = Layout()
    drawing.top.name = "chril_ring"
    for name, number in EXTRA_LAYERS.items():
        drawing.index[name] = drawing.layout.layer(*number)
    box, square = drawing.box, drawing.square

    upper_blocks, lower_blocks = groups(devices)
    upper, block_spans, upper_runs = place_row(devices, upper_blocks)
    lower, _, lower_runs = place_row(devices, lower_blocks)
    right_end = max(upper[-1][1][-1][0], lower[-1][1][-1][0]) + 0.9
    left_end = -0.9

    # which nets need a stub
    columns_of = defaultdict(int)
    for strip, columns in upper + lower:
        for _, net in columns:
            columns_of[net] += 1
        for finger in strip:
            columns_of[finger["gate"]] += 1
    for first, second, _, _ in list(capacitors.values()) + list(resistors.values()):
        columns_of[first] += 2
        columns_of[second] += 2

    def routed(net):
        return net not in ("vdd", "vss") and (columns_of[net] > 1 or net in PORTS)

    stubs_upper, top_upper = draw_row(drawing, 1, upper, routed)
    stubs_lower, top_lower = draw_row(drawing, -1, lower, routed)

    # low threshold implant over each run of lvt strips
    for sign, top, runs in ((1, top_upper, upper_runs), (-1, top_lower, lower_runs)):
        diff_top = top - 0.6
        for low, high, _, widths in runs:
            box("lvtn", low - 0.33, sign * (diff_top - max(widths) - 0.18), high + 0.33, sign * (diff_top + 0.18))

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

    # stage capacitors in a line over each stage, bottom plates reached by met3 strips on their left
    caps = {}
    cursor = left_end
    for k, (start, end) in zip((1, 2, 3), block_spans[1:4]):
        cursor = max(cursor, start - 0.5)
        for name in (f"XCu0_{k}", f"XCu1_{k}", f"XCu2_{k}"):
            top, bottom, width, length = capacitors[name]
            cx = cursor + 0.74
            caps[name] = dict(x=cx, w=width, l=length, strip=cx - 0.44, net=bottom, top=top)
            cursor = cx + width + MIM_CLEAR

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

    taken = [(cap["strip"] - 0.3, cap["strip"] + 0.3) for cap in caps.values()]
    taken += [(x - 0.3, x + 0.3) for _, x, _, _ in drops]

    filters = {}
    cursor = x_res + 4.0
    for name in ("XCf1", "XCf2"):
        top, bottom, width, length = capacitors[name]
        strip = free_x(cursor + 0.3, taken, 0.3)
        filters[name] = dict(x=strip + 0.44, w=width, l=length, strip=strip, net=bottom, top=top)
        cursor = strip + 0.44 + width + MIM_CLEAR

    # crossings between the channels, the stage drops, and the filter's top plate drop
    riser_x = {}
    for net in sorted(set(stubs_upper) & set(stubs_lower)):
        xs = sorted(px for px, _ in stubs_upper[net] + stubs_lower[net])
        riser_x[net] = free_x(xs[len(xs) // 2], taken, 0.165)
    top_x = {}
    for k in (1, 2, 3):
        xs = sorted(cap["x"] for cap in caps.values() if cap["top"] == f"stage_{k}")
        top_x[f"stage_{k}"] = free_x(xs[0], taken, 0.2)
    filter_net = filters["XCf1"]["top"]
    xs = sorted(px for px, _ in stubs_lower[filter_net])
    top_x[filter_net] = free_x(xs[len(xs) // 2], taken, 0.2)

    # channel spans; the three stage tracks share one span and the lowest levels
    extra = defaultdict(list)
    for cap in caps.values():
        if cap["net"] != "vss":
            extra[cap["net"]].append(cap["strip"])
    for net, x, _, _ in drops:
        extra[net].append(x)
    for net, x in list(riser_x.items()) + list(top_x.items()):
        extra[net].append(x)

    def spans_of(stubs):
        spans = {}
        for net, points in stubs.items():
            xs = [px for px, _ in points] + extra[net]
            spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
        return spans

    spans_upper = spans_of(stubs_upper)
    ring_span = (min(spans_upper[net][0] for net in STAGES), max(spans_upper[net][1] for net in STAGES))
    level_upper, channel_top = pack({net: span for net, span in spans_upper.items() if net not in STAGES},
                                    top_upper + len(STAGES) * STAGE_PITCH)
    for index, net in enumerate(STAGES):
        spans_upper[net] = ring_span
        level_upper[net] = top_upper + 0.5 + STAGE_PITCH * index
    spans_lower = spans_of(stubs_lower)
    level_lower, channel_bottom = pack(spans_lower, top_lower)

    for sign, stubs, spans, level in ((1, stubs_upper, spans_upper, level_upper),
                                      (-1, stubs_lower, spans_lower, level_lower)):
        for net, (start, end) in spans.items():
            height = sign * level[net]
            box("met2", start, height - 0.13, end, height + 0.13)
            for px, py in stubs[net]:
                box("met1", px - 0.07, sign * py, px + 0.07, height)
                box("met1", px - 0.13, height - 0.16, px + 0.13, height + 0.16)
                box("met2", px - 0.16, height - 0.13, px + 0.16, height + 0.13)
                square("via1", px, height, 0.075)
            if net in PORTS:
                drawing.label("met2", net, start + 0.2, height)

    def via2(x, y):
        square("via2", x, y, 0.1)
        box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(x, y):
        square("via3", x, y, 0.1)
        box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    for net, x in riser_x.items():
        via2(x, level_upper[net])
        via2(x, -level_lower[net])
        box("met3", x - 0.165, -level_lower[net] - 0.165, x + 0.165, level_upper[net] + 0.165)

    def mim(cap, cy, reach):
        cx, width, length = cap["x"], cap["w"], cap["l"]
        box("capm", cx, cy, cx + width, cy + length)
        box("met3", cx - 0.14, cy - 0.14, cx + width + 0.14, cy + length + 0.14)
        box("met4", cx + 0.1, cy + 0.1, cx + width - 0.1, cy + min(1.3, length - 0.1))
        count = int((width - 0.6) / 0.4 + 1e-6) + 1
        first = cx + (width - 0.4 * (count - 1)) / 2
        rows = [0.5, 0.9] if length >= 1.6 else [length / 2]
        for i in range(count):
            for row in rows:
                square("via3", first + 0.4 * i, cy + row, 0.1)
        strip = cap["strip"]
        box("met3", strip - 0.3, min(reach, cy) - 0.3, strip + 0.3, max(reach, cy + length) + 0.3)
        box("met3", strip, cy - 0.14, cx, cy + length + 0.14)
        via2(strip, reach)

    def join_tops(group, cy, net_level, x):
        # top plates joined on met4 and brought to their track
        low = min(cap["x"] for cap in group)
        high = max(cap["x"] + cap["w"] for cap in group)
        box("met4", low + 0.1, cy + 0.1, high - 0.1, cy + 1.0)
        via2(x, net_level)
        box("met3", x - 0.2, net_level - 0.165, x + 0.2, net_level + 0.7)
        via3(x, net_level + 0.45)
        box("met4", x - 0.2, min(net_level + 0.25, cy + 0.1), x + 0.2, max(net_level + 0.65, cy + 1.0))

    base = channel_top + 2.3
    for k in (1, 2, 3):
        group = [cap for cap in caps.values() if cap["top"] == f"stage_{k}"]
        for cap in group:
            mim(cap, base, 0.0 if cap["net"] == "vss" else level_upper[cap["net"]])
        join_tops(group, base, level_upper[f"stage_{k}"], top_x[f"stage_{k}"])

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
        via2(x, y)
        box("met3", x - 0.165, y - 0.165, x + 0.165, reach + 0.165)
        via2(x, reach)

    # filter capacitors below the resistors, bottom plates up to the vdd band
    cy = res_bottom - 3.0 - max(cap["l"] for cap in filters.values())
    for cap in filters.values():
        mim(cap, cy, -1.1)
    join_tops(list(filters.values()), cy, -level_lower[filter_net], top_x[filter_net])

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
