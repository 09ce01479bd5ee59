# KLAYOUT PICTURE
# Run as `klayout -zz -r layout/plot_bq1.py` from the project's root after
# `make layout`. KLayout has no Tcl, so this one script is Python.
import pya

view = pya.LayoutView()
view.load_layout("build/layout/lapis_bq1.gds", 0)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image("doc/lapis_bq1_layout.png", 1100, 700)
