# This script generates doc/mv_ctrl_layout.png from the flow's GDS (make flow-png).
import sys

from layout_png import draw

GDS = "build/flow/results/sky130hd/mv_ctrl/base/6_final.gds"
PNG = "doc/mv_ctrl_layout.png"


def main(gds=GDS, png=PNG):
    draw(gds, png, 700, 700, margin=1.0, texts=False)


if __name__ == "__main__":
    main(*sys.argv[1:])
