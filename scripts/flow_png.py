# =====================================================================================================
# flow_png.py: picture of the routed logic (the stock flow's 6_final.gds) for the datasheet
# =====================================================================================================
# Usage: $PYTHON_EXE -m scripts.flow_png IN.gds OUT.png [WIDTH]   (make flow-png)
import sys

import klayout.lay as lay

LAYERS = [  # (layer, datatype, name, colour, dither pattern: 0 solid, 1 hollow)
    (10, 0, "Metal2", 0xd04040, 0),
    (30, 0, "Metal3", 0x20a020, 0),
    (50, 0, "Metal4", 0xd0a000, 0),
    (67, 0, "Metal5", 0x9040c0, 0),
    (126, 0, "TopMetal1", 0x606060, 1),
    (134, 0, "TopMetal2", 0x303030, 1),
]


def main(src, out, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(src, False)
    view.clear_layers()  # only the layers below, not every layer of the file
    for layer, datatype, name, colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    cellview = view.cellview(view.active_cellview_index)
    box = cellview.cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(out, width, height)
    print(f"{out}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: flow_png.py IN.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
