# Picture of a GDS for the docs: klayout -zz -r layout/plot_layout.py -rd gds=IN -rd png=OUT
import os

import pya

# metals down to Metal1, the MIM and the devices' own layers; fill and text stay off
SHOWN = ["1/0", "5/0", "128/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0"]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    source = props.source.split("@")[0].strip()
    props.visible = source in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 760)
