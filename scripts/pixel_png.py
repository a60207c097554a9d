# Draws raw pictures of the pixel tile and of the stack, with the visible box in um beside each;
# scripts/pixel_plot.py adds the axes and labels of doc/plots/pixel_tile.png and doc/plots/pixel_stack.png.
# Run through KLayout: klayout -zz -r scripts/pixel_png.py -rd tile=build/layout/pixel.gds
#   -rd stack=build/layout/pixel_stack.gds -rd out=build/layout
import json

import pya

drawn = {(31, 0): 0xc8c8ff, (1, 0): 0x40a040, (5, 0): 0xd03030, (8, 0): 0x2050c0, (10, 0): 0xc0a000,
         (30, 0): 0x00a0a0, (50, 0): 0xa000a0}


def picture(gds, png, scale):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    top = view.active_cellview().layout().top_cell()
    view.clear_layers()
    for (number, datatype), colour in drawn.items():
        p = pya.LayerPropertiesNode()
        p.source = f"{number}/{datatype}@1"
        p.fill_color = p.frame_color = colour
        p.dither_pattern = 5
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = top.dbbox().enlarged(0.5, 0.5)
    view.save_image_with_options(png, round(box.width() * scale), round(box.height() * scale), 0, 0, 0, box, False)
    with open(png.replace(".png", ".json"), "w") as handle:
        json.dump({"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}, handle)


picture(tile, f"{out}/pixel_tile_raw.png", 24.0)  # noqa: F821 (set by -rd)
picture(stack, f"{out}/pixel_stack_raw.png", 12.0)  # noqa: F821
