# Comparator unit picture
# Run as: klayout -zz -r layout/render.py -rd gds=build/layout/comparator_unit.gds -rd png=doc/comparator_unit.png

import os

import pya

WIDTH_PX = 900
HEIGHT_PX = 520

# Open the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write the picture
print(f"render: writing {png}")
view.save_image(png, WIDTH_PX, HEIGHT_PX)
