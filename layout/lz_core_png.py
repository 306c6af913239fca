# Writes doc/lz_core_layout.png, the picture of the drawn core, from build/gds/lz_core.gds:
#   klayout -zz -r layout/lz_core_png.py       (make layout-png)
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# LAYERS SHOWN
# Devices, the wiring metals and the MIM caps; implants, wells and text are left out.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/gds/lz_core.gds"), True)
view.load_layer_props(kit)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc/lz_core_layout.png"), 900, 900)
