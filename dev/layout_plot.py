import argparse
import os
import re
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description="PNG of a routed layout, drawn with KLayout's layer colours for asap7")
parser.add_argument("gds", help="GDS of the routed block")
parser.add_argument("png", help="PNG to write")
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
if not layers.exists():
    raise SystemExit(f"no layer properties at {layers}")
view = lay.LayoutView()
view.load_layout(args.gds, 0)
view.load_layer_props(str(layers))
# Metal and via layers only: the wells, implants and boundary cover the whole core.
shown = re.compile(r"^\d+\s*/\s*0\s+(M[1-9]|V[1-9]) drawing$")
for layer in view.each_layer():
    layer.visible = bool(shown.match(layer.name or layer.source_name or ""))
view.max_hier()
view.zoom_fit()
view.save_image(args.png, args.width, args.width)
