import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # layer: (fill, frame)
    (31, 0): (0x9fc5e8, 0x3d85c6), (1, 0): (0x93c47d, 0x38761d), (14, 0): (0xf6b26b, 0xe69138),
    (5, 0): (0xe06666, 0xcc0000), (128, 0): (0xb4a7d6, 0x674ea7), (8, 0): (0x6fa8dc, 0x0b5394),
    (10, 0): (0xffd966, 0xbf9000), (30, 0): (0x8e7cc3, 0x351c75), (50, 0): (0x76a5af, 0x134f5c),
    (67, 0): (0xd5a6bd, 0x741b47), (36, 0): (0xead1dc, 0xa64d79), (126, 0): (0xcccccc, 0x666666),
}


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.active_cellview().layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LAYERS:
            continue
        fill, frame = LAYERS[info.layer, info.datatype]
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = fill, frame, 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
