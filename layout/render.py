# renders the built mixer_core GDS to a small PNG, headless, with the kit's layer colours
#   klayout -b -r layout/render.py -rd gds=build/layout/mixer_core.gds -rd png=doc/mixer_core_layout.png
import os
import pya

gds = globals().get("gds", "build/layout/mixer_core.gds")
png = globals().get("png", "doc/mixer_core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.zoom_fit()
view.save_image(png, 640, 760)
print("wrote", png)
