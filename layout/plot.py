# Colfold core picture: writes doc/layout.png from build/layout/*.gds
#
# Run from the project root with `klayout -zz -r layout/plot.py` (make layout-plot).

import os
import sys

import pya

CELLS = ["colfold_modulator", "colfold_ota", "colfold_cmfb"]
GAP = 20.0
OUTPUT = "doc/layout.png"


def fail(message):
    print(f"layout plot: error: {message}", file=sys.stderr)
    sys.exit(1)


# Place the three cells side by side in one layout
overview = pya.Layout()
overview.dbu = 0.001
top = overview.create_cell("colfold_core")
x = 0.0
for name in CELLS:
    path = os.path.join("build", "layout", f"{name}.gds")
    if not os.path.exists(path):
        fail(f"{path} is missing; run make layout first")
    part = pya.Layout()
    part.read(path)
    source = part.cell(name)
    if source is None:
        fail(f"{path} has no cell {name}")
    copy = overview.create_cell(name)
    copy.copy_tree(source)
    box = copy.dbbox()
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    print(f"layout plot: {name} {box.width():.1f} x {box.height():.1f} um")
    x += box.width() + GAP
combined = os.path.join("build", "layout", "colfold_core.gds")
overview.write(combined)

# Draw every level flat on white and save a small picture
view = pya.LayoutView()
view.load_layout(combined, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(OUTPUT, 1200, 560)
size = os.path.getsize(OUTPUT)
if size > 200_000:
    fail(f"{OUTPUT} is {size // 1000} kB, more than 200 kB")
print(f"layout plot: wrote {OUTPUT}, {size // 1000} kB")
