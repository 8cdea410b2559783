import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
parser.add_argument("--size", type=int, nargs=2, default=[1600, 900])
options = parser.parse_args()

view = lay.LayoutView()
view.load_layout(options.gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
if options.window:
    view.zoom_box(db.DBox(*options.window))
else:
    view.zoom_fit()
view.save_image(options.png, *options.size)
