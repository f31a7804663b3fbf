# Generates doc/CELL.png from build/layout/CELL.gds: klayout -zz -r layout/vtc_core_picture.py [-rd cell=vtc_tail]
import os
import pya

name = globals().get("cell", "vtc_core")
sizes = {"vtc_core": (520, 620), "vtc_tail": (1100, 520), "vtc_bank": (460, 1000), "vtc_tank": (480, 1000)}
width, height = sizes.get(name, (800, 800))

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout(f"build/layout/{name}.gds", True)
view.load_layer_props(os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(f"doc/{name}.png", width, height)
