# Generates doc/CELL_layout.png from the cell's GDS with KLayout's Python module.
import sys

import klayout.db as db
import klayout.lay as lay

# GDS LAYER, COLOUR
LAYERS = [
    ((1, 0), 0x40a040),   # Activ
    ((5, 0), 0xd04040),   # GatPoly
    ((31, 0), 0xa0a0ff),  # NWell
    ((8, 0), 0x4060ff),   # Metal1
    ((10, 0), 0xc080ff),  # Metal2
    ((30, 0), 0x20c0c0),  # Metal3
    ((50, 0), 0xe0a000),  # Metal4
    ((67, 0), 0xff80c0),  # Metal5
    ((36, 0), 0x808080),  # MIM
    ((126, 0), 0xffd080), # TopMetal1
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(64, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
