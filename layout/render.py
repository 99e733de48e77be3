import pya

# run as: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG -rd lyp=LAYER_PROPERTIES
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1000)
