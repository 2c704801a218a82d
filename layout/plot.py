"""Picture of the slicer pair layout with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
PDK = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(PDK, 'libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(png, int(height * box.width() / box.height()) + 20, height)
print(png)
