"""Run with the Python that has the klayout module: $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/hk_vco_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
# the boundary and the implants hide the devices at this scale
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    if p.source_layer in (235, 93, 94, 95, 79) or (p.source_layer, p.source_datatype) == (64, 20):
        p.visible = False
        view.set_layer_properties(it, p)
    it.next()
view.zoom_fit()
view.save_image(png, 1000, 1000)
print(f"wrote {png}")
