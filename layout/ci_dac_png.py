# Picture of the ci_dac layout: klayout -zz -r layout/ci_dac_png.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# the implants and markers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 95, 125, 78, 86, 66) and layer.source_datatype in (44, 20, 13):
        if (layer.source_layer, layer.source_datatype) not in ((66, 20), (66, 44)):
            layer.visible = False
view.zoom_fit()
view.save_image(png, 1000, 1000)
