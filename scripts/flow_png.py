# =====================================================================================================
# flow_png.py: picture of the routed logic (the stock flow's 6_final.gds) for the datasheet
# =====================================================================================================
# Usage: $PYTHON_EXE -m scripts.flow_png IN.gds OUT.png [WIDTH]   (make flow-png)
import sys

from scripts.layout_png import draw

LAYERS = [  # (layer, datatype, name, colour, dither pattern: 0 solid, 1 hollow)
    (10, 0, "Metal2", 0xd04040, 0),
    (30, 0, "Metal3", 0x20a020, 0),
    (50, 0, "Metal4", 0xd0a000, 0),
    (67, 0, "Metal5", 0x9040c0, 0),
    (126, 0, "TopMetal1", 0x606060, 1),
    (134, 0, "TopMetal2", 0x303030, 1),
]


def main(src, out, width=700):
    draw(src, out, LAYERS, width, 2.0, only_listed=True)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: flow_png.py IN.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
