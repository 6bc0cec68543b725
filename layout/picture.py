import os

import pya

WIDTH = 480

# KLayout runs this with -rd gds=FILE -rd png=FILE.
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.bbox()
height = max(120, int(WIDTH * box.height() / max(1, box.width())))
view.save_image(png, WIDTH, height)  # noqa: F821
