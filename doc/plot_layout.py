"""Generates doc/divide3_layout.png and doc/ring_layout.png from build/gds (run `make layout` first)."""
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLOTS = [("chril_divide3", "divide3_layout.png", 900), ("chril_ring", "ring_layout.png", 700)]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
# drawn layers only, so fill markers, labels and pins don't cover the devices; 125/44 is the low-Vt implant
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (125, 44)}


def plot(cell, name, width):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    png = ROOT / "doc" / name
    if not gds.exists():
        raise SystemExit(f"{gds}: no layout, run `make layout` first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bounds = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(png), width, round(width * bounds.height() / bounds.width()))
    print(f"wrote {png}")


def main():
    for cell, name, width in PLOTS:
        plot(cell, name, width)


if __name__ == "__main__":
    main()
