# ==============================================================================
# picture.py    PNG of each drawn block from the built GDS
# ==============================================================================
# klayout -zz -r layout/picture.py  writes doc/output_stage_layout.png and
# doc/bias_driver_layout.png

import os
import pya

SOURCE = os.environ.get("LAYOUT_DIR", "build/layout")
TARGET = os.environ.get("PICTURE_DIR", "doc")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for name in ("output_stage", "bias_driver"):
    view = pya.LayoutView()
    view.load_layout(os.path.join(SOURCE, name + ".gds"), False)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = 1000 / max(box.width(), box.height())
    path = os.path.join(TARGET, name + "_layout.png")
    view.save_image(path, int(box.width() * scale), int(box.height() * scale))
    print(f"picture.py: wrote {path}")
