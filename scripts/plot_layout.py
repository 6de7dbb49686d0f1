import argparse
import os

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a drawn cell with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=240)
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
