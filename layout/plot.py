# layout picture of the readout unit

import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = arguments
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            print(f"Error: {path} not found", file=sys.stderr)
            return 1
    print(f"plotting {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
