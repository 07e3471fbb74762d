import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

parser = argparse.ArgumentParser(description="Tuning curves of every band from loop bench runs' params.json")
parser.add_argument("png", help="PNG to write")
parser.add_argument("runs", nargs="+", help="LABEL=PATH of a params.json")
args = parser.parse_args()

figure, panels = plt.subplots(1, len(args.runs), figsize=(3.2 * len(args.runs), 4), dpi=80, sharey=True)
for panel, run in zip(panels if len(args.runs) > 1 else [panels], args.runs):
    label, path = run.split("=", 1)
    params = json.loads(Path(path).read_text())
    bands = params["bands"]
    for band, curve in enumerate(bands):
        panel.plot(curve["vctrl_v"], [f / 1e9 for f in curve["freq_hz"]], lw=0.9, marker=".", ms=3,
                   color=plt.cm.viridis(band / (len(bands) - 1)),
                   label=str(band) if band in (0, len(bands) - 1) else None)
    for level in (4.0, 7.5):
        panel.axhline(level, color="grey", linestyle=":")
    panel.set_title(label, fontsize=9)
    panel.set_xlabel("vctrl (V)")
    panel.grid(alpha=0.3)
panels[0].set_ylabel("frequency (GHz)")
panels[0].legend(title="band", fontsize=7)
figure.tight_layout()
figure.savefig(args.png)
