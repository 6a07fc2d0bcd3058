# Run as: klayout -zz -r layout/plot_layout.py -rd gds=build/gds/sylvect_core.gds -rd png=doc/layout.png
# and with -rd layers=macro for the macro, whose wiring runs on the upper metals.
import os
import pya

technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds):
    raise SystemExit("no layout at %s; run make layout first" % gds)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(technology)

# Show the layers a reader follows: in the core diffusion, poly, wells, the three routing metals and
# the MIM; in the macro poly (R2 and RAG), Metal3 to TopMetal1, the MIM and the boundary.
if globals().get("layers", "core") == "macro":
    shown = {(5, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (189, 0), (30, 25)}
    width, height = 1000, 1040
else:
    shown = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (36, 0), (30, 25)}
    width, height = 900, 1200
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(node, properties)
    node.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
