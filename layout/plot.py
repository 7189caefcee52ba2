"""PNG of a drawn layout with the kit's layer colours.

Usage: python3 layout/plot.py LAYOUT.gds OUT.png [width_px]
"""
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    layout, image = argv[:2]
    width = int(argv[2]) if len(argv) == 3 else 900
    if not os.path.isfile(layout):
        sys.exit(f"no layout: {layout}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout, True)
    view.load_layer_props(KIT)
    view.max_hier()

    # The view's own box follows its window, so the frame is taken from the top cell
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(image, width, height)
    print(f"wrote {image}, {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1:])
