# Run inside KLayout: klayout -zz -rd gds=GDS -rd png=PNG -rd layers=LYP -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(png, 900, 1200, 0, 1, 0, pya.DBox(), False)
