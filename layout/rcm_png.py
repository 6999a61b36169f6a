# -----------------------------------------------------------------------------
# rcm_png.py : picture of the counter memory layout
# -----------------------------------------------------------------------------
# Run as klayout -zz -r layout/rcm_png.py -rd gds=... -rd lyp=... -rd png=...
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
view.zoom_fit()
view.save_image(png, 1000, 1000)
