# This script generates doc/mv_ctrl_layout.png from the flow's GDS (make flow-png).
import sys

import klayout.lay as lay

GDS = "build/flow/results/sky130hd/mv_ctrl/base/6_final.gds"
PNG = "doc/mv_ctrl_layout.png"

# LAYERS
# GDS layer, datatype, colour, KLayout stipple, name; drawn bottom to top
LAYERS = [
    (64, 20, 0x6fa8dc, 3, "nwell"),
    (65, 20, 0x38761d, 0, "diffusion"),
    (66, 20, 0xcc0000, 0, "poly"),
    (67, 20, 0x8e7cc3, 1, "li"),
    (68, 20, 0x0b5394, 5, "metal1"),
    (69, 20, 0xa64d79, 9, "metal2"),
    (70, 20, 0x45818e, 2, "metal3"),
    (71, 20, 0xbf9000, 7, "metal4"),
    (72, 20, 0x666666, 1, "metal5"),
]


def main(gds=GDS, png=PNG):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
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
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, 700, 700)


if __name__ == "__main__":
    main(*sys.argv[1:])
