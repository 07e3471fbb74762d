import argparse
import os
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
view.max_hier()
view.zoom_fit()
view.save_image(args.png, args.width, args.width)
