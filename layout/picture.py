# ==============================================================================
# picture.py  PNG of a built layout for the design notes
# ==============================================================================
"""Usage: python picture.py LAYOUT.gds OUT.png

Draws every layer with the kit's KLayout layer properties, no grid and no
text, on a white ground.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no layout {gds}")
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                         "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"picture.py: {gds} is empty")
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"picture.py: {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv)
