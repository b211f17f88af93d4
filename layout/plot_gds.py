"""Draw build/layout/spiloc_vco_core.gds to docs/vco_core_layout.png (KLayout's Python module).

Run by `make layout` with $PYTHON_EXE (the interpreter that has the klayout module)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1400, 420)
