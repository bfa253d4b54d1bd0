# ---------------------------------------------------------------------------
# picture.py   PNG of a drawn cell for the documents
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/picture.py CELL.gds OUT.png

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer/datatype, colour
LAYERS = [
    ((68, 20), 0x4040ff),   # metal1
    ((69, 20), 0xff40ff),   # metal2
    ((70, 20), 0x40c0c0),   # metal3
    ((71, 20), 0xc08000),   # metal4
    ((72, 20), 0xc0c0c0),   # metal5
    ((89, 44), 0xff4040),   # capm
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
