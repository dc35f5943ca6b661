"""Layout picture"""

import os
import sys

import klayout.lay as lay

# Draw the cell with the kit's layer colours
source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Keep the picture small: 800 pixels on its long side
box = view.active_cellview().cell.dbbox()
scale = 800 / max(box.width(), box.height())
view.save_image(target, int(box.width() * scale), int(box.height() * scale))
print(f"picture: {target} from {source}", flush=True)
