# ---------------------------------------------------------------------------
# png.py    renders the ccii GDS to a small PNG
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

HEIGHT = 1000


def main(source, target):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(200, int(HEIGHT * box.width() / box.height()))
    view.resize(width, HEIGHT)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(target, width, HEIGHT)

    size = os.path.getsize(target)
    if size > 200_000:
        sys.exit(f"png: {target} is {size} bytes, over 200 kB")
    print(f"png: {target}, {width} x {HEIGHT}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
