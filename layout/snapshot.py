import os

import pya

gds = os.environ.get("SNAPSHOT_GDS", "build/gds/cap_array.gds")
png = os.environ.get("SNAPSHOT_PNG", "doc/cap_array.png")
width, height = (int(value) for value in os.environ.get("SNAPSHOT_SIZE", "900x540").split("x"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print("snapshot written to", png)
