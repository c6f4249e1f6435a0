# Splitter layout picture
#
# Generates doc/splitter_layout.png from the built GDS. Run through `make plot`, as:
# klayout -zz -rd gds=build/gds/temtrim_splitter.gds -rd png=doc/splitter_layout.png -r layout/plot.py
import os

import pya

WIDTH = 2400
HEIGHT = 420

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# hide the marker layers that only cover other shapes
for layer in view.each_layer():
    if layer.source_layer in (40, 51, 63):
        layer.visible = False

view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"plot: {png}, {os.path.getsize(png)} bytes")
