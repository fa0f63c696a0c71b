# ---------------------------------------------------------------------------
# image.py    PNG of a drawn cell for the documents
# ---------------------------------------------------------------------------

import sys

import klayout.lay as lay

# Wells, implants and cut layers only clutter a small picture.
SHOWN = {
    (64, 20): "#b8a060",
    (66, 20): "#d04040",
    (67, 20): "#9060c0",
    (68, 20): "#4080e0",
    (69, 20): "#e0a020",
    (70, 20): "#40b060",
    (71, 20): "#e060a0",
    (72, 20): "#606060",
}
WIDTH = 900
HEIGHT = 1100


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: image.py CELL.gds IMAGE.png")
    source, image = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()

    layout = view.active_cellview().layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = SHOWN.get((info.layer, info.datatype))
        properties = lay.LayerProperties()
        properties.source = f"{info.layer}/{info.datatype}@1"
        properties.visible = colour is not None
        if colour:
            properties.fill_color = int(colour[1:], 16)
            properties.frame_color = int(colour[1:], 16)
            properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.remove_unused_layers()

    view.zoom_fit()
    view.save_image(image, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
