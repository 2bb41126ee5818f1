# =====================================================================================================
# layout_png.py: picture of a drawn layout for the datasheet
# =====================================================================================================
# Usage: $PYTHON_EXE -m scripts.layout_png IN.gds OUT.png
import sys

import klayout.lay as lay

LAYERS = [  # (layer, datatype, name, fill colour, hatch pattern)
    (1, 0, "Activ", 0x00c000, 0),
    (5, 0, "GatPoly", 0xff0000, 0),
    (31, 0, "NWell", 0xc0c0c0, 1),
    (128, 0, "PolyRes", 0xffa000, 0),
    (8, 0, "Metal1", 0x4060ff, 1),
    (10, 0, "Metal2", 0xa040ff, 1),
    (30, 0, "Metal3", 0x00c0c0, 1),
    (50, 0, "Metal4", 0xc0a000, 1),
    (67, 0, "Metal5", 0x808000, 1),
    (36, 0, "MIM", 0xff60c0, 1),
    (126, 0, "TopMetal1", 0xff8080, 3),
]


def draw(src, out, layers, width, margin, only_listed=False):
    """The GDS's top cell, flat, in the listed layers, width px wide, margin um round it."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(src, False)
    if only_listed:
        view.clear_layers()
    for layer, datatype, name, colour, pattern in layers:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    cellview = view.cellview(view.active_cellview_index)
    box = cellview.cell.dbbox().enlarged(margin, margin)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(out, width, height)
    print(f"{out}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


def main(src, out):
    draw(src, out, LAYERS, 1200, 1.0)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(*sys.argv[1:])
