# ------------------------------------------------------------------------------
# png.py: picture of the built H0 section layout
# ------------------------------------------------------------------------------
# klayout -zz -r layout/png.py -rd gds=IN.gds -rd png=OUT.png

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide the implants and markers, which cover the devices in flat colour
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    name = props.name.split()[0].split(".")[0].lower() if props.name else ""
    if props.source_layer >= 0 and not any(name.startswith(n) for n in shown):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

view.save_image(png, 1600, 560)
