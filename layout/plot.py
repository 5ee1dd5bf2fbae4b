"""Makes a PNG plot of a drawn cell's GDS with the kit's layer colours (KLayout)"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def plot(gds, png, width, height):
    """Draw every layer of the GDS's top cell, fitted to the picture."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(lyp))
    # diffusion, poly, wells and the wiring; implants and markers hidden
    shown = {(1, 0), (5, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    plot(args.gds, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
