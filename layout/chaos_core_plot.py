"""Picture of the drawn chaos_core for the design notes (doc/plots/chaos_core_layout.png)."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype with their fill colour
COLOURS = {
    (64, 20): 0x9ccc65,  # nwell
    (65, 20): 0x43a047,  # diffusion
    (66, 20): 0xe53935,  # poly
    (67, 20): 0x5c6bc0,  # li
    (68, 20): 0xab47bc,  # metal 1
    (69, 20): 0x26c6da,  # metal 2
    (70, 20): 0xffa726,  # metal 3
    (71, 20): 0x8d6e63,  # metal 4
    (72, 20): 0x78909c,  # metal 5
    (89, 44): 0xfdd835,  # MIM
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 2
        view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
