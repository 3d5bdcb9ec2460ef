"""PNG of a drawn GDS with the kit's layer colours, for the datasheet."""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"picture: no {args.gds}; make layout draws it")

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width()) + 1
    view.resize(args.width, height)
    view.zoom_fit()
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
