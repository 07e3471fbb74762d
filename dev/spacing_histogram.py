import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LIMIT = 3.0  # ps, the phase spacing row

parser = argparse.ArgumentParser(description="Spacing errors over the mismatch seeds from spacing bench runs' samples.json")
parser.add_argument("png", help="PNG to write")
parser.add_argument("runs", nargs="+", help="LABEL=PATH of a samples.json")
args = parser.parse_args()

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
bins = np.arange(-LIMIT, LIMIT + 0.125, 0.25)
for run in args.runs:
    label, path = run.split("=", 1)
    data = json.loads(Path(path).read_text())
    errors = np.array(list(data["samples_ps"].values()))
    worst = np.max(np.abs(errors))
    axes.hist(errors.ravel(), bins=bins, histtype="step", lw=1.2,
              label=f"{label}: {errors.shape[0]} seeds, worst {worst:.2f} ps")
for edge in (-LIMIT, LIMIT):
    axes.axvline(edge, color="grey", linestyle=":")
axes.set_xlabel("switched period - 5 T (ps), four periods a seed")
axes.set_ylabel("periods")
axes.set_title("Divide-by-4 phase spacing at the multiplexer, 7.5 GHz, N = 29")
axes.legend(fontsize=8)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(args.png)
