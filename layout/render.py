"""Writes a PNG of a GDS file with KLayout's default layer colours (run with $PYTHON_EXE)."""

import sys

import klayout.lay as lay


def render(gds, png, height=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(200, int(height * box.width() / box.height()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
