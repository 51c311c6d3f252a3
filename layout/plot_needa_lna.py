# needa_lna layout picture
import os
import pya

gds = "build/gds/needa_lna.gds"
png = "doc/needa_lna_layout.png"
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
lv.save_image(png, 1400, 620)
print(f"generated {png} from {gds} by layout/plot_needa_lna.py")
