"""Layout picture for the user guide"""

# Run as: klayout -zz -r tools/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd lyp=LAYERS.lyp]
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 600


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


# Read the arguments that klayout -rd sets
names = globals()
source = names.get("gds")
target = names.get("png")
layers = names.get("lyp") or os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                          "sg13g2.lyp")
if not source or not target:
    fail("give -rd gds=IN.gds and -rd png=OUT.png")
if not os.path.isfile(source):
    fail(f"layout {source} does not exist")
if not os.path.isfile(layers):
    fail(f"layer properties {layers} do not exist")

# Check the layout has one top cell
layout = db.Layout()
layout.read(source)
if len(layout.top_cells()) != 1:
    fail(f"{source} has {len(layout.top_cells())} top cells, expected one")

# Draw the whole hierarchy with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, WIDTH, HEIGHT)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    fail(f"no picture was written to {target}")
print(f"picture: wrote {target} from {source} ({WIDTH} x {HEIGHT})")
