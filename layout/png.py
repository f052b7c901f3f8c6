# Picture of a layout for the docs

# Run as: klayout -zz -r layout/png.py -rd gds=build/gds/core.gds -rd out=doc/core_layout.png
# -rd width=N sets the width in pixels (800 unless given)

import os

import pya

view = pya.LayoutView()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                   "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)  # noqa: F821  set by -rd
view.max_hier()

# hide the kit's text and marker layers
for layer in view.each_layer():
    if layer.source_layer in (51, 63, 128, 52):
        layer.visible = False

box = view.cellview(index).layout().top_cell().dbbox()
width = int(globals().get("width", 800))
view.save_image(out, width, int(width * box.height() / box.width()))  # noqa: F821
print(f"png: wrote {out}")  # noqa: F821
