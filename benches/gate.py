#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, gatebench, spice  # noqa: E402

DECK = Path(__file__).with_name("gate.sp")
CELLS = ["buf", "split", "div2"]
TIMING = ["clock_period", "walk_step", "count_from", "count_to"]


def main():
    c, _ = spice.bench_corner("gate", "Clock gate opened and closed over one period at 7.5 GHz")
    folder = Path(c.folder) / "gate"
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().replace(".include header.spice", f".include {spice.header(c)}")
    deck = deck.replace(".include cells.spice", f".include {spice.netlist(c, CELLS)}")
    found = spice.run(deck, folder, "gate", expected=["clk_max", "gate_end", *TIMING])
    period, step, start, stop = (found[name] for name in TIMING)
    wave = spice.read_wrdata(folder / "gate.txt", ["clk", "tap", "gate"])
    placed = gatebench.sweep(wave["time"], wave["clk"], wave["tap"], wave["gate"], c.vdd, start, stop)
    (folder / "placements.json").write_text(json.dumps(
        [{"opening": one.opening, "phase_ps": 1e12 * one.phase, "high_ps": 1e12 * one.high,
          "low_ps": 1e12 * one.low, "runt_pct": 100 * one.runt} for one in placed], indent=1))

    # WORST PLACEMENTS
    print(f"# corner {c.name}: {c.process}, {c.vdd:g} V, {c.temp:g} C, wirex {c.wirex:g}, schematic netlists")
    print(f"# 7.5 GHz sine into buf, 20 fF spine, split and div2 on tap; gate walks {1e12 * step:g} ps an edge")
    for name, opening in (("open", True), ("close", False)):
        chosen = [one for one in placed if one.opening == opening]
        for polarity in ("high", "low"):
            at = min(chosen, key=lambda one: np.nan_to_num(getattr(one, polarity), nan=np.inf))
            print(f"# {name}: narrowest {polarity} pulse {1e12 * getattr(at, polarity):.1f} ps, "
                  f"gate {1e12 * at.phase:.1f} ps after tap rises")
        at = max(chosen, key=lambda one: one.runt)
        print(f"# {name}: highest runt {100 * at.runt:.2f} % of vdd, gate {1e12 * at.phase:.1f} ps after tap rises")
        print(f"{name}_narrowest_pct = {100 * gatebench.worst(placed, opening)[0] / period:.3f}")
    narrow, runt = gatebench.worst(placed)
    covered = min(gatebench.placements([one.phase for one in placed if one.opening == kind], period, step)
                  for kind in (True, False))
    print(f"narrowest_pct = {100 * narrow / period:.3f}")
    print(f"runt_pct = {100 * runt:.3f}")
    print(f"placements = {covered}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    bench.run("gate", main)
