"""Generates doc/divide3_layout.png from build/gds/chril_divide3.gds (run `make layout` first)."""
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "chril_divide3.gds"
PNG = ROOT / "doc" / "divide3_layout.png"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
# drawn layers only, so fill markers, labels and pins don't cover the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS}: no layout, run `make layout` first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bounds = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(PNG), 900, round(900 * bounds.height() / bounds.width()))
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
