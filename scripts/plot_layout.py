#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : PNG of the drawn pair for the docs
# ==============================================================================

import argparse
import pathlib
import sys

# GDS layer, fill colour; TopMetal1 is hatched so that the cells show through it
LAYERS = {
    (1, 0):   "#40a040",
    (5, 0):   "#d03030",
    (8, 0):   "#3050d0",
    (10, 0):  "#c040c0",
    (30, 0):  "#30b0b0",
    (50, 0):  "#a0a020",
    (67, 0):  "#808080",
    (36, 0):  "#e08080",
    (126, 0): "#a06000",
}
HATCHED = (126, 0)


def render(gds, out, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if props.visible:
            props.fill_color = props.frame_color = int(LAYERS[key][1:], 16)
            props.dither_pattern = 1 if key == HATCHED else 5
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the drawn pair's GDS to a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--size", default="560x691", help="width x height in pixels")
    args = parser.parse_args(argv)
    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no {gds} (run make layout)", file=sys.stderr)
        return 1
    width, height = (int(value) for value in args.size.split("x"))
    render(gds, args.out, width, height)
    print(f"plot     {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
