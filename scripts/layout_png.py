# This script generates doc/mv_network_layout.png from the built GDS (make layout-png).
import sys

import klayout.lay as lay

GDS = "build/layout/mv_network.gds"
PNG = "doc/mv_network_layout.png"

# LAYERS
# GDS layer, datatype, colour, KLayout stipple, name; drawn bottom to top
LAYERS = [
    (64, 20, 0x6fa8dc, 3, "nwell"),
    (65, 20, 0x38761d, 0, "diffusion and taps"),
    (66, 20, 0xcc0000, 0, "poly"),
    (67, 20, 0x8e7cc3, 1, "li"),
    (68, 20, 0x0b5394, 5, "metal1"),
    (69, 20, 0xa64d79, 9, "metal2"),
    (70, 20, 0x45818e, 2, "metal3"),
    (89, 44, 0xb45f06, 1, "MIM top plate"),
    (71, 20, 0xbf9000, 7, "metal4"),
    (72, 20, 0x666666, 1, "metal5"),
]


def draw(gds, png, width, height, margin, texts=True):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(margin, margin))
    view.save_image(png, width, height)


def main(gds=GDS, png=PNG):
    draw(gds, png, 900, 870, margin=2.0)


if __name__ == "__main__":
    main(*sys.argv[1:])
