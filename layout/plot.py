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
