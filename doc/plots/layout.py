"""Picture of drawn layouts for the docs, through KLayout with the kit's layer colours; several are set side by side,
left to right, at one scale.

    $PYTHON_EXE doc/plots/layout.py build/gds/prescaler.gds doc/plots/prescaler_layout.png
    $PYTHON_EXE doc/plots/layout.py ROUTED.gds build/gds/prescaler.gds doc/plots/flow_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0

*sources, png = sys.argv[1:]
if not sources:
    sys.exit("usage: layout.py GDS [GDS ...] PNG")

layout = db.Layout()
layout.read(sources[0])
tops = [layout.top_cell()]
for source in sources[1:]:
    other = db.Layout()
    other.read(source)
    copy = layout.create_cell(other.top_cell().name)
    copy.copy_tree(other.top_cell())
    tops.append(copy)

picture = tops[0]
if len(tops) > 1:
    picture = layout.create_cell("side_by_side")
    x = 0.0
    for top in tops:
        box = top.dbbox()
        picture.insert(db.DCellInstArray(top.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# a row of layouts at 600 px high, to keep the file small
box = picture.dbbox()
if len(tops) == 1:
    view.save_image(png, 800, 800)
else:
    view.save_image(png, round(600 * box.width() / box.height()), 600)
print(f"wrote {png}")
