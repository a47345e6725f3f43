# ------------------------------------------------------------------------------
# nanbgr_core_layout.py: picture of the drawn core from its GDS
# ------------------------------------------------------------------------------
# Run with KLayout's Python after make layout:
#   $PYTHON_EXE doc/nanbgr_core_layout.py

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT    = Path(__file__).resolve().parents[1]
GDS     = ROOT / "build" / "layout" / "nanbgr_core" / "nanbgr_core.gds"
PICTURE = ROOT / "doc" / "nanbgr_core_layout.png"
LAYERS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH   = 900
HEIGHT  = 900

if not GDS.exists():
    sys.exit(f"{GDS}: not built (make layout)")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PICTURE), WIDTH, HEIGHT)
print(f"wrote {PICTURE} ({PICTURE.stat().st_size // 1024} kB)")
