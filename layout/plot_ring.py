import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, back to front, with their colours
LAYERS = [
    ((31, 0), "NWell", 0xb0d0ff),
    ((1, 0), "Activ", 0x40c040),
    ((5, 0), "GatPoly", 0xd04040),
    ((128, 0), "PolyRes", 0xff9000),
    ((8, 0), "Metal1", 0x4060ff),
    ((10, 0), "Metal2", 0xa0a0a0),
    ((30, 0), "Metal3", 0xe0c000),
    ((50, 0), "Metal4", 0x00c0c0),
    ((67, 0), "Metal5", 0xc000c0),
    ((126, 0), "TopMetal1", 0x804000),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
