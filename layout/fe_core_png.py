# Front-end core picture

import pya

gds = globals().get("gds", "build/layout/fe_core.gds")
png = globals().get("png", "build/layout/fe_core_layout.png")
layers = globals().get("layers", "")
width = int(globals().get("width", "900"))

# Draw the layout with the kit's layer colours, without hidden text or cell frames
view = pya.LayoutView()
view.load_layout(gds, True)
if layers:
    view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.max_hier()
view.zoom_fit()

# Keep the picture's aspect ratio to the layout's
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")
