# ------------------------------------------------------------------------------
# layout_pictures.py: pictures of the drawn blocks from their GDS
# ------------------------------------------------------------------------------
# Run with KLayout's Python after make layout:
#   $PYTHON_EXE doc/layout_pictures.py [BLOCK ...]

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
BUILT  = ROOT / "build" / "layout"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
BLOCKS = ["nanbgr_core", "nanbgr_prereg", "nanbgr_shunt_ota", "nanbgr_startup", "nanbgr_testmux"]
WIDTH  = 900


def picture(block):
    gds = BUILT / block / f"{block}.gds"
    if not gds.exists():
        sys.exit(f"{gds}: not built (make layout)")
    out = ROOT / "doc" / f"{block}_layout.png"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Height follows the cell's aspect, within 300 to 900 pixels
    box = view.active_cellview().cell.dbbox()
    height = min(max(round(WIDTH * box.height() / box.width()), 300), 900)
    view.save_image(str(out), WIDTH, height)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


for block in sys.argv[1:] or BLOCKS:
    picture(block)
