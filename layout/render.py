# klayout -z -nc -rx -r layout/render.py -rd gds=FILE.gds -rd out=FILE.png (QT_QPA_PLATFORM=offscreen)
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 480)
