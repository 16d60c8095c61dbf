# ---------------------------------------------------------------------------
# png.py : picture of the integrator layout
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 400


def render(layout_path, image_path):
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(image_path, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
