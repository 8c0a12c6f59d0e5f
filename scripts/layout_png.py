import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, colour, KLayout dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    (64, 20, 0xe4e4e4, 0),   # nwell
    (65, 20, 0x9ccc65, 0),   # diffusion
    (65, 44, 0x6d4c41, 0),   # tap
    (66, 20, 0xe53935, 5),   # poly
    (68, 20, 0x1e88e5, 1),   # metal1
    (69, 20, 0xd81b60, 1),   # metal2
    (70, 20, 0xfb8c00, 0),   # metal3
    (89, 44, 0x8e24aa, 5),   # MIM top plate
    (71, 20, 0x00897b, 1),   # metal4
    (72, 20, 0x5e35b1, 1),   # metal5
    (68, 5, 0x000000, 1),    # metal1 labels
    (69, 5, 0x000000, 1),    # metal2 labels
    (70, 5, 0x000000, 1),    # metal3 labels
    (71, 5, 0x000000, 1),    # metal4 labels
]


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    # room for the labels of ports on the edges
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(12, 4)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 0, 0, box, False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
