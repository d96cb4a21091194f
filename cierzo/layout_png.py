"""A small PNG of a drawn cell, with KLayout's own renderer."""

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: layout_png.py CELL.gds OUTPUT.png\n")
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[0], 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[1], 1600, 300)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
