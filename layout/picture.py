# PNG of a drawn cell in the kit's layer colours

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 640

if len(sys.argv) != 3:
    sys.exit("usage: picture.py GDS PNG")
gds, png = sys.argv[1:]

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"picture.py: no layer properties at {layers}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, WIDTH, HEIGHT)
print(f"picture.py: {png} from {gds}")
