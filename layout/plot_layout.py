# ------------------------------------------------------------------------------------------
# plot_layout.py : generates doc/ctia_core_layout.png from the drawn core
# ------------------------------------------------------------------------------------------
"""Run as: klayout -zz -r layout/plot_layout.py -rd gds=build/layout/ctia_core.gds
-rd png=doc/ctia_core_layout.png (from the project's root). Shows the drawing layers with the
kit's layer colours; the MIM plates are drawn as outlines so that the wiring under them shows."""

import os

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (36, 0)}
OUTLINE = {(67, 0), (126, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set by -rd)
view.load_layer_props(KIT)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    if key in OUTLINE:
        props.dither_pattern = 1
        props.width = 1
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 720)  # noqa: F821
