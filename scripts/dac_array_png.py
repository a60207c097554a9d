# Generates the raw picture of the drawn dac cell, each array site tinted by the leg that owns it, and
# the visible box in um beside it; scripts/dac_array_plot.py adds the axes and legend of doc/plots/dac_array.png.
# Run through KLayout: klayout -zz -r scripts/dac_array_png.py -rd gds=build/layout/dac.gds -rd png=build/layout/dac_array_raw.png
# The placement map and the site pitch are read from layout/dac.tcl, so the tint follows the script that drew the cell.
import json
import re

import pya

source = open("layout/dac.tcl").read()
rows = re.findall(r"^\s*\{([0-9A-Z ]+)\}\s*$", source.split("set map {", 1)[1].split("\n}", 1)[0], re.M)
ux = [float(v) for v in re.search(r"proc ux \{j\} \{expr \{([\d.]+) \+ ([\d.]+) \* \$j\}\}", source).groups()]
uy = [float(v) for v in re.search(r"proc uy \{i\} \{expr \{([\d.]+) \+ ([\d.]+) \* \$i\}\}", source).groups()]

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
layout = view.active_cellview().layout()
top = layout.top_cell()
tint = {}
colours = {"R": 0xe41a1c, "C": 0xff7f00, "S": 0x984ea3, "B": 0x4daf4a, "D": 0x000000,
           "0": 0xffff33, "1": 0xa65628, "2": 0xf781bf, "3": 0x999999, "4": 0x66c2a5, "5": 0x377eb8, "6": 0x80b1d3}
for r, row in enumerate(rows):
    i = len(rows) - r  # core rows are 1..17 from the bottom; row 0 and 18 are the dummy ring
    for j, kind in enumerate(row.split(), start=1):
        if kind not in tint:
            tint[kind] = layout.layer(200 + len(tint), 0)
        x, y = ux[0] + ux[1] * j, uy[0] + uy[1] * i
        top.shapes(tint[kind]).insert(pya.DBox(x - 4.3, y - 0.75, x + 7.6, y + 0.75))

view.clear_layers()
drawn = {(31, 0): 0xc8c8ff, (1, 0): 0x40a040, (5, 0): 0xd03030, (8, 0): 0x2050c0, (10, 0): 0xc0a000,
         (30, 0): 0x00a0a0, (50, 0): 0xa000a0}
for (number, datatype), colour in drawn.items():
    p = pya.LayerPropertiesNode()
    p.source = f"{number}/{datatype}@1"
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 5
    view.insert_layer(view.end_layers(), p)
for kind, index in tint.items():
    info = layout.get_info(index)
    p = pya.LayerPropertiesNode()
    p.source = f"{info.layer}/{info.datatype}@1"
    p.fill_color = p.frame_color = colours[kind]
    p.dither_pattern = 0
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = top.dbbox().enlarged(2.0, 2.0)
width = 1400
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)  # noqa: F821
with open(png.replace(".png", ".json"), "w") as handle:  # noqa: F821
    json.dump({"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top, "colours": colours}, handle)
