# Picture of a GDS for the docs: klayout -z -nc -rx -r layout/render.py -rd gds=IN -rd png=OUT
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
