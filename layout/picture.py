# Layout pictures for the documents, run as: klayout -zz -r layout/picture.py -rd names="comparator pump"
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for name in names.split():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{name}.gds", True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Width follows the block's aspect ratio, so a long row stays legible
    box = view.active_cellview().cell.dbbox()
    width = 1400
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(f"doc/{name}_layout.png", width, height)
    print(f"doc/{name}_layout.png {width} x {height}")
