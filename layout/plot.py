"""doc/dac_array.png: the drawn dac_array, for the datasheet (make layout-png; KLayout in batch).

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/dac_array.gds \
        -rd png=doc/dac_array.png -r layout/plot.py

Drawn with the kit's layer colours (sg13g2.lyp), the whole block at 640 x 1600 pixels, fill patterns
off so that the PNG stays small.
"""
import os

import pya

lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    p = it.current().dup()
    p.dither_pattern = 1                       # solid fill: compresses far better than hatching
    p.fill_color = p.frame_color
    view.set_layer_properties(it, p)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 1600)
print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))
