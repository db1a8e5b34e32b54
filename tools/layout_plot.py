# ----------------------------------------------------------------------------
# layout_plot.py   Picture of the drawn row from its GDS
# ----------------------------------------------------------------------------
# Runs inside KLayout: klayout -zz -r tools/layout_plot.py -rd gds=IN -rd out=OUT

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

gds = globals().get("gds", "build/gds/row16.gds")
out = globals().get("out", "doc/plots/row16_layout.png")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# whole row, then the first mirrored pair of cells
view.zoom_fit()
view.save_image(out, 1400, 420)
view.zoom_box(pya.DBox(-0.6, -0.2, 6.2, 7.2))
view.save_image(out.replace(".png", "_pair.png"), 700, 760)
