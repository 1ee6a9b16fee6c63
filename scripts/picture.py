# Draw a PNG of each GDS given, in the kit's layer colours
import os
import sys

import klayout.db as db
import klayout.lay as lay

# The kit's layer colours are pale, so they are drawn on black.
BACKGROUND = "#000000"
PIXELS_PER_MICRON = 20
LONG_SIDE = (1200, 4000)
SHORT_SIDE_MIN = 300
MARGIN = 0.03


def fail(message):
    sys.exit(f"picture: {message}")


def read(layout, path):
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")


def image_size(box):
    long, short = max(box.width(), box.height()), min(box.width(), box.height())
    long_pixels = min(max(round(long * PIXELS_PER_MICRON), LONG_SIDE[0]), LONG_SIDE[1])
    short_pixels = max(round(long_pixels * short / long), SHORT_SIDE_MIN)
    if box.width() >= box.height():
        return long_pixels, short_pixels
    return short_pixels, long_pixels


# Arguments and the layer file
if len(sys.argv) < 3:
    fail("usage: picture.py OUTPUT_FOLDER GDS...")
output = sys.argv[1]
paths = sys.argv[2:]
pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(properties):
    fail(f"no layer properties file {properties}")
for path in paths:
    if not os.path.isfile(path):
        fail(f"no GDS {path}")

# Cells of each file
tops = {}
defined = {}
referenced = {}
for path in paths:
    layout = db.Layout()
    read(layout, path)
    top_cells = layout.top_cells()
    if len(top_cells) != 1:
        names = " ".join(sorted(cell.name for cell in top_cells)) or "none"
        fail(f"{path} must hold one top cell, found {names}")
    tops[path] = top_cells[0].name
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            referenced.setdefault(cell.name, path)
        elif cell.name in defined:
            fail(f"cell {cell.name} is defined in both {defined[cell.name]} and {path}")
        else:
            defined[cell.name] = path

# Every reference resolved
missing = sorted(name for name in referenced if name not in defined)
for name in missing:
    print(f"picture: cell {name} referenced in {referenced[name]} is defined in no GDS given", file=sys.stderr)
if missing:
    fail(f"{len(missing)} undefined cell(s)")

# All files in one layout
# The reader joins cells by name, so a reference read before its definition is filled in later.
layout = db.Layout()
for path in paths:
    read(layout, path)

# Area of each picture
boxes = {}
for path in paths:
    box = layout.cell(tops[path]).dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        fail(f"cell {tops[path]} of {path} draws nothing")
    boxes[path] = box.enlarged(MARGIN * max(box.width(), box.height()))

# View with the kit's layers
view = lay.LayoutView()
view.set_config("background-color", BACKGROUND)
view.set_config("grid-visible", "false")
index = view.show_layout(layout, True)
view.load_layer_props(properties, index, True)

# One picture per file
try:
    os.makedirs(output, exist_ok=True)
except OSError as error:
    fail(f"can't make {output}: {error}")
for path in paths:
    view.cellview(index).cell = layout.cell(tops[path])
    view.max_hier()
    box = boxes[path]
    width, height = image_size(box)
    name = os.path.splitext(os.path.basename(path))[0]
    picture = os.path.join(output, name + ".png")
    try:
        if os.path.lexists(picture):
            os.remove(picture)
        view.save_image_with_options(picture, width, height, 0, 2, 0, box, False)
    except (OSError, RuntimeError) as error:
        fail(f"can't write {picture}: {error}")
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        fail(f"can't write {picture}")
