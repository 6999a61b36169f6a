# -----------------------------------------------------------------------------
# picture.py : PNG of a drawn layout for the documents
# -----------------------------------------------------------------------------
# Run as klayout -zz -r layout/picture.py -rd gds=... -rd lyp=... -rd png=...
# with -rd box=x1,y1,x2,y2 (um) to show only part of the cell.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
try:
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
except NameError:
    view.zoom_fit()
view.save_image(png, 1000, 1000)
