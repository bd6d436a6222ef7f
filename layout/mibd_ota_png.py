"""Picture of the drawn core for doc/mibd_ota_layout.png, from the GDS that `make layout` writes.

    klayout -zz -r layout/mibd_ota_png.py    (from the project root, after make layout)

Every layer with the kit's colours (sky130A.lyp), all levels of the hierarchy, no cell frames.
"""
import os

import pya

root = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = "build/layout/mibd_ota.gds"
png = "doc/mibd_ota_layout.png"
if not os.path.isfile(gds):
    raise SystemExit(f"{gds} is missing: run make layout first")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("cell-box-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 640)
print(f"wrote {png}")
