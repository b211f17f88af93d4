"""Draw build/layout/spiloc_vco_core.gds to docs/vco_core_layout.png (KLayout's Python module).

Run by `make layout-png` with $PYTHON_EXE (the interpreter that has the klayout module)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
# the picture takes the cell's own proportions, about 640 pixels on its longer side
box = view.active_cellview().layout().top_cell().dbbox()
scale = 640.0 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)
