# ==============================================================================
# sspd_png.py         plot of the sspd layout for the datasheet
# ==============================================================================
import sys

# klayout module of $PYTHON_EXE
import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sspd.gds"
PNG = "doc/plots/sspd_layout.png"
WIDTH = 1000

# layer, datatype, colour, name
LAYERS = [
    (31,  0, 0x9A9A9A, "NWell"),
    (1,   0, 0x2E9E3E, "Activ"),
    (5,   0, 0xD03030, "GatPoly"),
    (128, 0, 0x8B4513, "PolyRes"),
    (8,   0, 0x2060D0, "Metal1"),
    (10,  0, 0xD0A000, "Metal2"),
    (30,  0, 0x20A0A0, "Metal3"),
    (50,  0, 0xA030C0, "Metal4"),
    (67,  0, 0xE07020, "Metal5"),
    (36,  0, 0x404040, "MIM"),
    (126, 0, 0x60C060, "TopMetal1"),
]


# optional arguments: output path, then a window x1 y1 x2 y2 in um
def main(argv):
    out = argv[1] if len(argv) > 1 else PNG
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if len(argv) == 6:
        x1, y1, x2, y2 = (float(value) for value in argv[2:6])
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(out, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv)
