"""Places the standard-cell divide-by-3 of compare/chril_divide3_cells.spice from the kit's cell GDS."""
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_GDS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
PREFIX = "sky130_fd_sc_hd__"
LAYERS = {"mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "met1_label": (68, 5), "met1_pin": (68, 16)}

# one row, a tap at each end, the nor between the flops
ROW = [("tap_left", "tapvpwrvgnd_1", 0.46), ("flop1", "dfxtp_1", 7.36), ("nor", "nor2_1", 1.38),
       ("flop2", "dfxtp_1", 7.36), ("tap_right", "tapvpwrvgnd_1", 0.46)]
HEIGHT = 2.72

# li pin points in cell coordinates, clear of the flop's own met1 at y 1.415 to 1.985
PINS = {
    ("dfxtp_1", "CLK"): (0.23, 1.19), ("dfxtp_1", "D"): (1.51, 0.90), ("dfxtp_1", "Q"): (7.05, 2.00),
    ("nor2_1", "A"): (1.15, 1.19), ("nor2_1", "B"): (0.23, 1.19), ("nor2_1", "Y"): (0.68, 0.60),
}

# met1 tracks above the vdd rail, met2 drops to the pins
NETS = [
    ("clock", 3.40, [("flop1", "CLK"), ("flop2", "CLK")]),
    ("d1", 4.00, [("nor", "Y"), ("flop1", "D")]),
    ("q1", 4.60, [("flop1", "Q"), ("nor", "A"), ("flop2", "D")]),
    ("out3", 5.20, [("flop2", "Q"), ("nor", "B")]),
]
TRACK_WIDTH = 0.32
DROP_WIDTH = 0.20
PAD = 0.32
VIA_PAD = (0.26, 0.32)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("chril_divide3_cells")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("met2", x, y, *VIA_PAD)

    def label(self, text, x, y):
        self.centred("met1_pin", x, y, 0.14, 0.14)
        self.top.shapes(self.index["met1_label"]).insert(db.DText(text, db.DTrans(x, y)))


def place(drawing):
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    cells = {}
    origins = {}
    x = 0.0
    for instance, cell, width in ROW:
        if cell not in cells:
            cells[cell] = drawing.layout.create_cell(PREFIX + cell)
            cells[cell].copy_tree(kit.cell(PREFIX + cell))
        drawing.top.insert(db.DCellInstArray(cells[cell].cell_index(), db.DTrans(x, 0)))
        origins[instance] = (cell, x)
        x += width
    return origins, x


def main(argv):
    if len(argv) != 2:
        print("usage: chril_divide3_cells.py OUT.gds", file=sys.stderr)
        return 2
    if not KIT_GDS.is_file():
        print(f"no kit cell GDS at {KIT_GDS}", file=sys.stderr)
        return 1
    drawing = Drawing()
    origins, width = place(drawing)

    # rails over the cells' own
    drawing.box("met1", 0, -0.24, width, 0.24)
    drawing.box("met1", 0, HEIGHT - 0.24, width, HEIGHT + 0.24)
    drawing.label("vss", 0.23, 0)
    drawing.label("vdd", 0.23, HEIGHT)

    for net, track, pins in NETS:
        columns = []
        for instance, pin in pins:
            cell, origin = origins[instance]
            x, y = PINS[cell, pin]
            x += origin
            columns.append(x)
            drawing.centred("mcon", x, y, 0.17, 0.17)
            drawing.centred("met1", x, y, PAD, PAD)
            drawing.via1(x, y)
            drawing.box("met2", x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, track)
            drawing.via1(x, track)
        drawing.box("met1", min(columns) - PAD / 2, track - TRACK_WIDTH / 2,
                    max(columns) + PAD / 2, track + TRACK_WIDTH / 2)
        if net in ("clock", "out3"):
            drawing.label(net, min(columns), track)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(argv[1], options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
