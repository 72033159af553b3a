"""Render a GDS to a PNG with KLayout's own layer colours."""

import sys

import klayout.lay as lay


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bounds = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, round(width * bounds.height() / bounds.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *[int(a) for a in sys.argv[3:]])
