import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import drift, model  # noqa: E402

parser = argparse.ArgumentParser(description="vz, fs and the pump code through a drift, from a drift bench run's ends")
parser.add_argument("png", help="PNG to write")
parser.add_argument("ends", help="the drift bench's folder of params_PROCESS_END.json")
parser.add_argument("cases", nargs="+", help="PROCESS:START:END:N, for example ss:hot_high:cold_low:19")
args = parser.parse_args()

figure, panels = plt.subplots(3, len(args.cases), figsize=(3.6 * len(args.cases), 6), dpi=80, sharex=True,
                              squeeze=False)
for column, case in enumerate(args.cases):
    process, start, end, n = case.split(":")
    first = model.load(Path(args.ends) / f"params_{process}_{start}.json")
    last = model.load(Path(args.ends) / f"params_{process}_{end}.json")
    trace = []
    entry = drift.follow(first, last, int(n), drift.drift_tau(first, last), trace=trace)
    blend = drift.Blend(first, last)
    time_ms = [row[0] * first.period * 1e3 for row in trace]

    # VZ AGAINST THE TRACKING TAPS
    vz, taps = panels[0][column], {name: [] for name in model.TRACK_TAPS}
    for row in trace:
        blend.set(row[1])
        for name in taps:
            taps[name].append(1e3 * blend.track_taps[name])
    vz.plot(time_ms, [1e3 * row[2] for row in trace], lw=1.0, color="black", label="vz")
    for name, style in zip(model.TRACK_TAPS, (":", "--", "--", ":")):
        vz.plot(time_ms, taps[name], lw=0.8, linestyle=style, color="grey")
    vz.set_title(f"{process}, {start} to {end}, N = {n}, {'held' if entry.held else 'lost'}", fontsize=9)
    vz.set_ylabel("vz, taps 1 to 5 (mV)")

    # FS AND THE CODE THAT FOLLOWS IT
    panels[1][column].step(time_ms, [row[3] for row in trace], where="post", lw=1.0)
    panels[1][column].set_ylabel("fs")
    panels[1][column].set_ylim(0, model.FS_TOP)
    panels[2][column].step(time_ms, [row[4] for row in trace], where="post", lw=1.0, color="tab:red")
    panels[2][column].set_ylabel("pump code")
    panels[2][column].set_ylim(-0.5, 15.5)
    panels[2][column].set_xlabel("time (ms)")
    for panel in panels[:, column]:
        panel.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(args.png)
