"""doc/ash_ota_layout.png from build/gds/ash_ota.gds: run by the kit's $PYTHON_EXE (klayout)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "ash_ota.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "ash_ota_layout.png")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 1400, 900)
