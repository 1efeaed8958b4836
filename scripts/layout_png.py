# Generated-figure script: renders the drawn MCCTA core (the GDS that `signoff extract` writes) to a small PNG
# for the datasheet. klayout -zz -r scripts/layout_png.py -rd gds=build/extracted/mccta.gds -rd png=doc/plots/mccta_layout.png
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
for lp in view.each_layer():
    name = lp.source
    # devices and the two lower metals; well and implant outlines would hide them
    lp.visible = any(name.startswith(f"{n}/") for n in (64, 65, 66, 67, 68, 69, 70, 93, 94))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 1200)
