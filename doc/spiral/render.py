# Render a GDS to a PNG with the kit's layer colours:
#   klayout -zz -r doc/spiral/render.py -rd gds=build/gds/inductor2_le.gds -rd png=doc/spiral/inductor2_le.png
# Optional: -rd size=PIXELS (default 800) and -rd box=LEFT,BOTTOM,RIGHT,TOP in um for a detail.

import os

import pya

size = int(globals().get("size", "800"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
if "box" in globals():
    left, bottom, right, top = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(left, bottom, right, top))
else:
    view.zoom_fit()
view.save_image(png, size, size)
print(f"render: {gds} -> {png}")
