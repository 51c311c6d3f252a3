# Layout picture
import os
import pya

# the cell comes from `klayout -zz -rd cell=NAME -r layout/plot_layout.py` (default needa_core)
name = globals().get("cell", "needa_core")
height = {"needa_core": 760, "needa_lna": 620}.get(name, 700)
gds = f"build/gds/{name}.gds"
png = f"doc/{name}_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# KLayout's own view with the kit's layer colours
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(gds, True)
lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, 1400, height)
print(f"generated {png} from {gds} by layout/plot_layout.py")
