"""Draws chril_divide3 from the sizes and nets of ip/chril_divide3.spice."""
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
}
RAILS = {"nfet": "vss", "pfet": "vdd"}
PORTS = "vdd vss inject bias_p bias_n band2 band1 band0 hold out3".split()

# two rows share the rails, each with a channel of met2 tracks on its far side reached by met1 stubs.
# The MIMs stand in a line above the upper channel, so no plate covers a track, because with the plates
# over the channel each coupling plate that band 3 leaves floating carried 20 to 30 fF of wiring.

# each string is one device type. The mirror fingers stay 8 and 4.8 um wide, because narrower ones fall
# in the kit's narrow-width range and copied the ring's current 30% high (pfet, 4 um) and 14% low (nfet,
# 2.4 um) at vctrl 0.4 V. The pmos and nmos halves of a gate alternate in small groups, because
# halves far apart gave every logic net about 12 fF and slowed the switch delay from 0.27 to 0.9 ns.
# The band switches stand under their units, the step and kick drivers beside them, then the pulse
# logic of both rows, and the timing loop at the right end of both rows. The kick driver stays by the
# switches, because beside the timing loop its longer track coupled 8.6 fF to cd, against 5.9 fF here.
ROW_UPPER = [
    "XMb0p", "XMb0n XMu0 XMp0n", "XMp0p XMstep0p XMkick0p", "XMstep0n XMkick0n",
    "XMb1p", "XMb1n XMu1 XMp1n", "XMp1p XMstep1p XMkick1p", "XMstep1n XMkick1n",
    "XMb2p", "XMb2n XMu2 XMp2n", "XMp2p XMstep2p XMkick2p", "XMstep2n XMkick2n XMstep_n",
    "XMstep_p XMstep_p", "XMkb2n XMkb2n XMkb2n", "XMkb2p XMkb2p XMkb2p",
    "XMlt2n XMlt3n XMlt4n", "XMlt2p XMlt3p XMlt4p", "XMlt1n XMmx1n XMmx2n", "XMlt1p XMmx1p XMmx2p",
    "XMpbn", "XMpbp",
    "XMt2 XMreset XMro1", "XMt1 XMcs XMcs", "XMds1 XMds2",
    "dummy XMcm XMcm XMcm dummy XMro2",
    "dummy XMdm1 XMdm2 XMdm2 XMdm1 dummy",
]
ROW_LOWER = [
    "XMhp", "XMhn", "XMh1p XMh4p XMh2p XMh3p", "XMh1n XMh4n XMh2n XMh3n", "XMh5p XMh8p XMh6p XMh7p",
    "XMh5n XMh8n XMh6n XMh7n", "XMh9p XMi1p XMi2p", "XMh9n XMi1n XMi2n",
    "XMpa1 XMpa2", "XMpa3 XMpa4",
    "XMe1p XMe2p", "XMe1n XMe2n XMl0 XMs0", "XMe3p", "XMe3n XMl1 XMs1 XMl2 XMs2",
    "XMn1 XMn2 XMt3 XMt5", "XMn3 XMn4 XMt4 XMt6", "XMsp XMrp", "XMsn XMrn",
    "XMd1 XMd2", "XMd3 XMd4", "XMo1 XMo2 XMo3 XMo7", "XMo4 XMo5 XMo6 XMo8",
]
# capacitor columns from the left, each stacked upward from its first; a column whose first plate
# goes to vss stands at the right end, where its strip drops to the rail
COLUMNS = [["XCu0", "XCstep0", "XCkick0"], ["XCu1", "XCstep1", "XCkick1"], ["XCu2", "XCstep2", "XCkick2"],
           ["XCstep_fix", "XCkick_fix"], ["XCfix"]]

# row geometry in um, y measured from the shared vss rail
DIFF_BOTTOM = 2.0
NWELL_BOTTOM = 0.7
NTAP = (0.95, 1.25)
VDD_VIA = 1.45
PITCH = 0.34
TRACK_PITCH = 0.46
STRIP_GAP = 0.6
TYPE_GAP = 1.0
# met3 must keep 1.34 um from any other MIM
MIM_CLEAR = 1.4


def read_netlist():
    devices, capacitors = {}, {}
    for line in (ROOT / "ip" / "chril_divide3.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        sizes = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        if words[3].startswith("sky130_fd_pr__cap_mim"):
            capacitors[words[0]] = (words[1], words[2], sizes["w"], sizes["l"])
        else:
            kind = "pfet" if "pfet" in words[5] else "nfet"
            devices[words[0]] = dict(drain=words[1], gate=words[2], source=words[3], kind=kind,
                                     lvt=words[5].endswith("_lvt"), w=sizes["w"], l=sizes["l"])
    return devices, capacitors


def check_placement(devices, capacitors):
    """Every device of the netlist is placed once at least and every capacitor once, and nothing else."""
    placed = {name for group in ROW_UPPER + ROW_LOWER for name in group.split()} - {"dummy"}
    stacked = [name for column in COLUMNS for name in column]
    faults = []
    for what, wanted, drawn in (("transistor", devices, placed), ("capacitor", capacitors, set(stacked))):
        faults += [f"{what} {name} is not placed" for name in sorted(set(wanted) - drawn)]
        faults += [f"{what} {name} is not in the netlist" for name in sorted(drawn - set(wanted))]
    twice = sorted({name for name in stacked if stacked.count(name) > 1})
    faults += [f"capacitor {name} is placed twice" for name in twice]
    if faults:
        raise SystemExit("\n".join(faults))


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("chril_divide3")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                     round(max(x0, x1) * 1000), round(max(y0, y1) * 1000))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        self.square(f"{metal}_pin", x, y, 0.07)
        self.top.shapes(self.index[f"{metal}_label"]).insert(
            db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path), options)


def fingers(devices, groups):
    """Splits each group into strips of fingers that share diffusion."""
    count = defaultdict(int)
    for group in groups:
        for name in group.split():
            count[name] += 1
    strips = []
    for group in groups:
        names = group.split()
        previous = None
        for position, name in enumerate(names):
            if name == "dummy":
                # a dummy takes the size of the device whose rail end it continues
                after = previous and previous["right"] == RAILS[previous["kind"]] and position
                neighbour = names[position - 1] if after else names[position + 1]
                model = devices[neighbour]
                rail = RAILS[model["kind"]]
                finger = dict(kind=model["kind"], lvt=model["lvt"], l=model["l"], w=model["w"] / count[neighbour],
                              gate=rail, ends=(rail, rail))
            else:
                device = devices[name]
                finger = dict(kind=device["kind"], lvt=device["lvt"], l=device["l"], w=device["w"] / count[name],
                              gate=device["gate"], ends=(device["source"], device["drain"]))
            left, right = finger["ends"]
            shares = previous and previous["w"] == finger["w"] and previous["kind"] == finger["kind"] \
                and previous["lvt"] == finger["lvt"] and previous["right"] in finger["ends"]
            if shares:
                left = previous["right"]
                right = finger["ends"][1] if left == finger["ends"][0] else finger["ends"][0]
            elif position + 1 < len(names):
                following = names[position + 1]
                ahead = {RAILS[finger["kind"]]} if following == "dummy" else \
                    {devices[following]["source"], devices[following]["drain"]}
                if left in ahead and right not in ahead:
                    left, right = right, left
            finger.update(left=left, right=right)
            if not shares:
                strips.append([])
            strips[-1].append(finger)
            previous = finger
    return strips


def place(strips, x):
    """Gives each strip its x positions from x on: diffusion columns and gates alternate."""
    kind = None
    placed = []
    for strip in strips:
        x += TYPE_GAP if kind and strip[0]["kind"] != kind else STRIP_GAP if kind else 0
        kind = strip[0]["kind"]
        columns = [(x, strip[0]["left"])]
        for finger in strip:
            step = max(PITCH, finger["l"] / 2 + 0.2)
            finger["x"] = x + step
            x += 2 * step
            columns.append((x, finger["right"]))
        placed.append((strip, columns))
    return placed


def draw_row(drawing, sign, placed, routed):
    """Devices, wells and rail ties of one row; returns its stubs and the height of its top.

    The diffusions line up at their top edge, so every signal stub is short and the rail ties take up
    the difference in width.
    """
    box = drawing.box
    diff_top = DIFF_BOTTOM + max(strip[0]["w"] for strip, _ in placed)

    def y(value):
        return sign * value

    stubs = defaultdict(list)
    for strip, columns in placed:
        kind = strip[0]["kind"]
        rail = RAILS[kind]
        w = strip[0]["w"]
        top = diff_top
        bottom = top - w
        box("diff", columns[0][0] - 0.15, y(bottom), columns[-1][0] + 0.15, y(top))
        if strip[0]["lvt"]:
            # low-Vt implant, 0.18 around the gates; the strip gap keeps it 0.36 from the next strip's gates
            box("lvtn", columns[0][0] - 0.33, y(bottom - 0.18), columns[-1][0] + 0.33, y(top + 0.18))

        # diffusion contacts
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        first = bottom + (w - (count - 1) * 0.34) / 2
        last = first + (count - 1) * 0.34
        for x, net in columns:
            for index in range(count):
                drawing.square("licon", x, y(first + index * 0.34), 0.085)
            box("li", x - 0.085, y(min(first - 0.165, bottom - 0.05)),
                x + 0.085, y(max(last + 0.165, top + 0.05)))
            if net == rail:
                drawing.square("mcon", x, y(first), 0.085)
                if kind == "pfet":
                    box("met1", x - 0.13, y(NTAP[0]), x + 0.13, y(first + 0.145))
                    drawing.square("via1", x, y(VDD_VIA), 0.075)
                    drawing.square("licon", x, y(sum(NTAP) / 2), 0.085)
                    drawing.square("mcon", x, y(sum(NTAP) / 2), 0.085)
                else:
                    box("met1", x - 0.13, 0, x + 0.13, y(first + 0.145))
            elif routed(net):
                drawing.square("mcon", x, y(last), 0.085)
                box("met1", x - 0.115, y(last - 0.145), x + 0.115, y(last + 0.145))
                stubs[net].append((x, last))

        # gates, contacted below the diffusion when tied to the rail
        for finger in strip:
            x, half = finger["x"], finger["l"] / 2
            pad_half = max(half, 0.135)
            if finger["gate"] == rail:
                pad = bottom - 0.365
                box("poly", x - half, y(pad), x + half, y(top + 0.13))
            else:
                pad = top + 0.385
                box("poly", x - half, y(bottom - 0.13), x + half, y(pad))
            box("poly", x - pad_half, y(pad - 0.165), x + pad_half, y(pad + 0.165))
            drawing.square("licon", x, y(pad), 0.085)
            drawing.square("npc", x, y(pad), 0.185)
            box("li", x - 0.085, y(pad - 0.2), x + 0.085, y(pad + 0.2))
            drawing.square("mcon", x, y(pad), 0.085)
            if finger["gate"] == "vss":
                box("met1", x - 0.13, 0, x + 0.13, y(pad + 0.145))
            elif finger["gate"] == "vdd":
                box("met1", x - 0.13, y(NTAP[0]), x + 0.13, y(pad + 0.145))
                drawing.square("via1", x, y(VDD_VIA), 0.075)
            elif routed(finger["gate"]):
                box("met1", x - 0.115, y(pad - 0.145), x + 0.115, y(pad + 0.145))
                stubs[finger["gate"]].append((x, pad))

    # implants and wells a section at a time
    sections = []
    for strip, columns in placed:
        info = dict(kind=strip[0]["kind"], x0=columns[0][0] - 0.15, x1=columns[-1][0] + 0.15,
                    bottom=diff_top - strip[0]["w"])
        if sections and sections[-1]["kind"] == info["kind"]:
            sections[-1]["x1"] = info["x1"]
            sections[-1]["bottom"] = min(sections[-1]["bottom"], info["bottom"])
        else:
            sections.append(info)
    top = diff_top
    for section in sections:
        x0, x1 = section["x0"], section["x1"]
        implant = "psdm" if section["kind"] == "pfet" else "nsdm"
        box(implant, x0 - 0.125, y(section["bottom"] - 0.125), x1 + 0.125, y(top + 0.125))
        if section["kind"] == "pfet":
            box("nwell", x0 - 0.3, y(NWELL_BOTTOM), x1 + 0.3, y(top + 0.3))
            box("tap", x0 - 0.1, y(NTAP[0]), x1 + 0.1, y(NTAP[1]))
            box("nsdm", x0 - 0.225, y(NTAP[0] - 0.125), x1 + 0.225, y(NTAP[1] + 0.125))
            box("li", x0 - 0.1, y(NTAP[0]), x1 + 0.1, y(NTAP[1]))
            # a well tie at the left end too, for sections without a vdd source
            tie = x0 + 0.15
            drawing.square("licon", tie, y(sum(NTAP) / 2), 0.085)
            drawing.square("mcon", tie, y(sum(NTAP) / 2), 0.085)
            box("met1", tie - 0.13, y(NTAP[0]), tie + 0.13, y(VDD_VIA + 0.16))
            drawing.square("via1", tie, y(VDD_VIA), 0.075)
    return stubs, diff_top + 0.6


def pack(spans, base):
    """Left-edge packing of net spans onto tracks; returns each net's track height."""
    ends, level = [], {}
    for net in sorted(spans, key=lambda item: spans[item][0]):
        start, end = spans[net]
        index = next((i for i, last in enumerate(ends) if last + 0.4 <= start), len(ends))
        if index == len(ends):
            ends.append(end)
        ends[index] = end
        level[net] = base + 0.5 + TRACK_PITCH * index
    return level, base + 0.5 + TRACK_PITCH * len(ends)


def free_x(wanted, taken, half):
    """The x nearest wanted where a met3 piece of this half width keeps 0.3 um from all taken ones."""
    for step in range(400):
        for x in (wanted + 0.05 * step, wanted - 0.05 * step):
            if all(x + half + 0.3 <= low or x - half - 0.3 >= high for low, high in taken):
                taken.append((x - half, x + half))
                return x
    raise SystemExit(f"no room for met3 near x={wanted:.2f}")


def main(path):
    devices, capacitors = read_netlist()
    check_placement(devices, capacitors)
    drawing = Layout()
    box = drawing.box

    upper = place(fingers(devices, ROW_UPPER), 0.0)
    lower = place(fingers(devices, ROW_LOWER), 0.0)
    right_end = upper[-1][1][-1][0] + 0.15
    lower = place(fingers(devices, ROW_LOWER), right_end - 0.15 - lower[-1][1][-1][0])
    left_end = min(upper[0][1][0][0], lower[0][1][0][0]) - 0.75

    # which nets need a stub
    columns_of = defaultdict(int)
    for strip, columns in upper + lower:
        for _, net in columns:
            columns_of[net] += 1
        for finger in strip:
            columns_of[finger["gate"]] += 1
    for top, bottom, _, _ in capacitors.values():
        columns_of[top] += 2
        columns_of[bottom] += 2

    def routed(net):
        return net not in RAILS.values() and (columns_of[net] > 1 or net in PORTS)

    stubs_upper, top_upper = draw_row(drawing, 1, upper, routed)
    stubs_lower, top_lower = draw_row(drawing, -1, lower, routed)

    # shared rails
    box("tap", left_end, -0.2, right_end, 0.2)
    box("psdm", left_end - 0.125, -0.325, right_end + 0.125, 0.325)
    box("li", left_end, -0.2, right_end, 0.2)
    box("met1", left_end, -0.3, right_end, 0.3)
    box("met2", left_end, -1.8, right_end, 1.8)
    x = left_end + 0.3
    while x < right_end - 0.3:
        drawing.square("licon", x, 0, 0.085)
        drawing.square("mcon", x, 0, 0.085)
        x += 0.5
    drawing.label("met1", "vss", left_end + 0.3, 0)
    drawing.label("met2", "vdd", left_end + 0.3, 1.2)

    # capacitor columns, each plate reached by a met3 strip on its left (the ground plate on its right),
    # from the upper row's left end so that the units stand over their switches
    caps = {}
    cursor = upper[0][1][0][0] - 0.15
    for column in COLUMNS:
        if any(capacitors[name][1] == "vss" for name in column[1:]):
            raise SystemExit(f"a ground plate must come first in its column: {' '.join(column)}")
        grounded = capacitors[column[0]][1] == "vss"
        width = max(capacitors[name][2] for name in column)
        # each strip further left, so that it keeps MIM_CLEAR from every plate below its own
        offsets = [-0.44 - 1.26 * index for index in range(grounded, len(column))]
        cx = cursor + (0.3 - offsets[-1] if offsets else 0.14)
        if grounded:
            cx = max(cx, right_end + 0.2 - width)
        y = 0.0
        for name in column:
            cap_width, length = capacitors[name][2:]
            x = cx + width - cap_width
            net = capacitors[name][1]
            strip = x + cap_width + 0.44 if net == "vss" else cx + offsets.pop(0)
            caps[name] = dict(x=x, y=y, w=cap_width, l=length, strip=strip, net=net)
            y += length + 1.6
        cursor = cx + width + MIM_CLEAR
    taken = [(cap["strip"] - 0.3, cap["strip"] + 0.3) for cap in caps.values()]

    # crossings between the channels and the drops from the top plates to cd, near their stubs
    riser_x = {}
    for net in sorted(set(stubs_upper) & set(stubs_lower)):
        xs = sorted(px for px, _ in stubs_upper[net] + stubs_lower[net])
        riser_x[net] = free_x(xs[len(xs) // 2], taken, 0.165)
    cd_xs = sorted(px for px, _ in stubs_upper["cd"])
    cd_x = free_x(cd_xs[len(cd_xs) // 2], taken, 0.2)

    # channel tracks
    spans = {}
    for net, points in stubs_upper.items():
        xs = [px for px, _ in points] + [riser_x.get(net, px) for px, _ in points[:1]]
        xs += [cap["strip"] for cap in caps.values() if cap["net"] == net]
        xs += [cd_x] if net == "cd" else []
        spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
    level_upper, channel_top = pack(spans, top_upper)
    spans_lower = {}
    for net, points in stubs_lower.items():
        xs = [px for px, _ in points] + [riser_x.get(net, px) for px, _ in points[:1]]
        spans_lower[net] = (min(xs) - 0.3, max(xs) + 0.3)
    level_lower, _ = pack(spans_lower, top_lower)
    for sign, stubs, spans_row, level in ((1, stubs_upper, spans, level_upper),
                                          (-1, stubs_lower, spans_lower, level_lower)):
        for net, (start, end) in spans_row.items():
            height = sign * level[net]
            box("met2", start, height - 0.13, end, height + 0.13)
            for px, py in stubs[net]:
                # a narrow stub passes the next column's pads, so the columns stand 0.34 um apart
                box("met1", px - 0.07, sign * py, px + 0.07, height)
                box("met1", px - 0.13, height - 0.16, px + 0.13, height + 0.16)
                box("met2", px - 0.16, height - 0.13, px + 0.16, height + 0.13)
                drawing.square("via1", px, height, 0.075)
            if net in PORTS:
                drawing.label("met2", net, start + 0.2, height)

    def via2(x, y):
        drawing.square("via2", x, y, 0.1)
        box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    for net, x in riser_x.items():
        via2(x, level_upper[net])
        via2(x, -level_lower[net])
        box("met3", x - 0.165, -level_lower[net] - 0.165, x + 0.165, level_upper[net] + 0.165)

    # capacitors: plates, strips, and top plates contacted along their lower edge
    base = channel_top + 2.3
    for name, cap in caps.items():
        cx, cy, width, length = cap["x"], base + cap["y"], cap["w"], cap["l"]
        box("capm", cx, cy, cx + width, cy + length)
        box("met3", cx - 0.14, cy - 0.14, cx + width + 0.14, cy + length + 0.14)
        box("met4", cx + 0.1, cy + 0.1, cx + width - 0.1, cy + 1.3)
        count = int((width - 0.6) / 0.4 + 1e-6) + 1
        first = cx + (width - 0.4 * (count - 1)) / 2
        for i in range(count):
            for j in range(2):
                drawing.square("via3", first + 0.4 * i, cy + 0.5 + 0.4 * j, 0.1)
        strip = cap["strip"]
        reach = 0.0 if cap["net"] == "vss" else level_upper[cap["net"]]
        box("met3", strip - 0.3, reach - 0.3, strip + 0.3, cy + length + 0.14)
        box("met3", min(strip, cx), cy - 0.14, max(strip, cx + width), cy + length + 0.14)
        if cap["net"] == "vss":
            # the ground plate drops to the rail beyond the vdd band
            via2(strip, 0.0)
            drawing.square("via1", strip + 0.5, 0.0, 0.075)
            box("met2", strip - 0.185, -0.16, strip + 0.75, 0.16)
            box("met1", right_end, -0.3, strip + 0.7, 0.3)
        else:
            via2(strip, reach)
        if cap["y"] > 0:
            box("met4", cx + width - 1.3, base + 0.1, cx + width - 0.1, cy + 1.3)

    # top plates joined on met4 and brought down to cd
    cd_level = level_upper["cd"]
    box("met4", min(cap["x"] for cap in caps.values()), base + 0.1,
        max(cap["x"] + cap["w"] for cap in caps.values()) - 0.1, base + 1.3)
    via2(cd_x, cd_level)
    box("met3", cd_x - 0.2, cd_level - 0.165, cd_x + 0.2, cd_level + 0.7)
    drawing.square("via3", cd_x, cd_level + 0.45, 0.1)
    box("met4", cd_x - 0.2, cd_level + 0.25, cd_x + 0.2, base + 1.3)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
