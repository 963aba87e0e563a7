"""Picture of a built layout, for the documents: python3 layout/plot.py CORE.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=900):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(size * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, size, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
