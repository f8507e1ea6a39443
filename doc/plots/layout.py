"""Picture of a drawn layout for the docs, through KLayout with the kit's layer colours.

    $PYTHON_EXE doc/plots/layout.py build/gds/prescaler.gds doc/plots/prescaler_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 800, 800)
print(f"wrote {png}")
