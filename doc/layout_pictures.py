# ------------------------------------------------------------------------------
# layout_pictures.py: pictures of the drawn blocks and the macro from their GDS
# ------------------------------------------------------------------------------
# Run with KLayout's Python after make layout:
#   $PYTHON_EXE doc/layout_pictures.py [BLOCK ... | nanbgr]

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
BUILT  = ROOT / "build" / "layout"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
BLOCKS = ["nanbgr_core", "nanbgr_prereg", "nanbgr_shunt_ota", "nanbgr_startup", "nanbgr_testmux"]
WIDTH  = 900

# Macro: pin marks, leaders and names on a layer of their own
MACRO       = "nanbgr"
MACRO_WIDTH = 700
PIN_LAYER   = (255, 0)
PIN_COLOUR  = 0xd00000
NAME_PITCH  = 16.0
NAME_GAP    = 40.0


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


def lef_pins(path):
    """{pin: first rectangle (x1, y1, x2, y2)} from the PIN sections of a LEF file."""
    pins, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            name = words[1]
        elif name and words[:1] == ["END"] and words[1:2] == [name]:
            name = None
        elif name and words[:1] == ["RECT"] and name not in pins:
            pins[name] = tuple(float(value) for value in words[1:5])
    if not pins:
        sys.exit(f"{path}: no pin with a rectangle")
    return pins


def spread(points, low):
    """Name positions along one edge, in order, at least NAME_PITCH apart and centred on the pins."""
    placed = []
    for point in sorted(points):
        placed.append(max(point, low if not placed else placed[-1] + NAME_PITCH))
    shift = (sum(placed) - sum(points)) / len(placed)
    return [value - shift for value in placed]


def macro_picture():
    gds, lef = (BUILT / MACRO / f"{MACRO}.{kind}" for kind in ("gds", "lef"))
    for path in (gds, lef):
        if not path.exists():
            sys.exit(f"{path}: not built (make layout)")
    out = ROOT / "doc" / f"{MACRO}_layout.png"

    layout = db.Layout(True)
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()

    # Only the pin names are shown, so every label of the cells goes
    for index in layout.layer_indexes():
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    # The pins of one side lie close together, so each name stands outside
    # the cell on a leader, spread along that side
    marks = top.shapes(layout.layer(*PIN_LAYER))
    sides = {"left": [], "right": [], "bottom": [], "top": []}
    for name, (x1, y1, x2, y2) in lef_pins(lef).items():
        marks.insert(db.DBox(x1, y1, x2, y2))
        distance = {"left": x1 - box.left, "right": box.right - x2, "bottom": y1 - box.bottom, "top": box.top - y2}
        side = min(distance, key=distance.get)
        along = (y1 + y2) / 2 if side in ("left", "right") else (x1 + x2) / 2
        sides[side].append((along, name))

    for side, pins in sides.items():
        if not pins:
            continue
        pins.sort()
        low = box.bottom if side in ("left", "right") else box.left
        for (along, name), at in zip(pins, spread([along for along, _ in pins], low)):
            start, end, shift = {
                "left":   (db.DPoint(box.left, along), db.DPoint(box.left - NAME_GAP, at), db.DVector(-4, 0)),
                "right":  (db.DPoint(box.right, along), db.DPoint(box.right + NAME_GAP, at), db.DVector(4, 0)),
                "bottom": (db.DPoint(along, box.bottom), db.DPoint(at, box.bottom - NAME_GAP), db.DVector(0, -6)),
                "top":    (db.DPoint(along, box.top), db.DPoint(at, box.top + NAME_GAP), db.DVector(0, 6)),
            }[side]
            marks.insert(db.DPath([start, end], 0.8))
            text = db.DText(name, db.DTrans(end + shift))
            text.halign = {"left": db.HAlign.HAlignRight, "right": db.HAlign.HAlignLeft}.get(side, db.HAlign.HAlignCenter)
            text.valign = db.VAlign.VAlignCenter
            marks.insert(text)

    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(LAYERS))
    node = lay.LayerPropertiesNode()
    node.source = f"{PIN_LAYER[0]}/{PIN_LAYER[1]}@1"
    node.fill_color = node.frame_color = PIN_COLOUR
    node.dither_pattern = 0
    node.width = 2
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    # The leaders set the frame, with room for the names beyond their ends
    frame = top.dbbox().enlarged(60.0, 15.0)
    view.zoom_box(frame)
    view.save_image(str(out), MACRO_WIDTH, round(MACRO_WIDTH * frame.height() / frame.width()))
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


for cell in sys.argv[1:] or BLOCKS + [MACRO]:
    if cell == MACRO:
        macro_picture()
    else:
        picture(cell)
