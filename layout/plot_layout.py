# A small PNG of a GDS, with the kit's layer colours:
#   klayout -zz -r layout/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
import os
import pya

lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view = pya.LayoutView()
view.load_layout(gds, 0)            # noqa: F821  (-rd gds=...)
view.load_layer_props(lyp)
view.max_hier()
# outlines, fills and markers that only clutter a picture this small
hide = {(51, 0), (52, 0), (63, 0), (40, 0), (235, 4), (189, 4)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) in hide:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bb = view.active_cellview().layout().top_cell().dbbox()
h = 1000
view.save_image(png, int(h * bb.width() / bb.height()) + 20, h + 20)  # noqa: F821
