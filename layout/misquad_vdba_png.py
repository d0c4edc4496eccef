# Picture of the drawn VDBA cell for the documents, run as
# klayout -zz -r layout/misquad_vdba_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
