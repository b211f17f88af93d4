"""Draw the routed logic's GDS (the flow's 6_final.gds) as a small PNG for the datasheet
(docs/ctrl_layout.png, by `make flow`), with KLayout's Python module ($PYTHON_EXE).

    $PYTHON_EXE flow/plot_layout.py 6_final.gds ctrl_layout.png

As layout/plot_gds.py (the core's picture), with the metal layers alone (met1 to met5:
the cells' rails and pins, the routing, the supply grid), at 480 pixels on the longer side to
stay small."""
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
SHOW = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}   # met1 to met5 drawing (the kit's GDS numbers)
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOW
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
box = view.active_cellview().layout().top_cell().dbbox()
scale = 480.0 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
