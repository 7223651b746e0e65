# Picture of a drawn cell for the documents: python3 layout/picture.py CELL PNG
import sys

import klayout.db as db
import klayout.lay as lay

cell, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(f"build/layout/{cell}.gds", "sg13g2")
view.load_layer_props(sys.argv[3] if len(sys.argv) > 3 else
                      __import__("os").environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)
