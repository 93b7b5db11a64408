# renders a drawn cell for the docs: klayout -b -r layout/snapshot.py -rd gds=CELL.gds -rd png=CELL.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 560, 0, 0, 0, pya.DBox(), False)
