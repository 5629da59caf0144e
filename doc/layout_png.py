#!/usr/bin/env python3
# ----------------------------------------------------------------------
# layout_png.py  picture of the drawn core for the datasheet
# ----------------------------------------------------------------------
"""Usage: $PYTHON_EXE doc/layout_png.py [GDS] [PNG]"""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "olexa_core.gds"
PNG = ROOT / "doc" / "olexa_core_layout.png"
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants and markers hide the devices, so they are left out
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (64, 20)}


def main():
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.exists():
        sys.exit(f"{gds}: no layout; run make build/gds/olexa_core.gds first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 800)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
