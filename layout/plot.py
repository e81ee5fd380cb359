import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# drawn layers worth seeing at this scale
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        gds = Path(sys.argv[1])
        plot(gds, Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / f"{gds.stem}_layout.png")
    else:
        for cell in ("quantizer", "clockgen"):
            plot(ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"{cell}_layout.png")
