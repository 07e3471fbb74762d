#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, duty, mismatch, spice, vcobench  # noqa: E402

SEEDS = list(range(1, duty.SAMPLES + 1))


def band_figures(tag, result):
    values = 100 * np.array(list(result.duty.values()))
    print(f"{tag}_nominal_pct = {100 * result.nominal:.3f}")
    print(f"{tag}_min_pct = {values.min():.3f}")
    print(f"{tag}_max_pct = {values.max():.3f}")
    print(f"{tag}_sigma_pct = {values.std(ddof=1):.3f}")
    print(f"{tag}_f_ghz = {result.freq / 1e9:.4f}")
    print(f"{tag}_vctrl_v = {result.vctrl:.4f}")
    print(f"{tag}_period_spread_pct = {100 * max(map(abs, result.period_error.values())):.2f}")
    print(f"{tag}_cpu_minutes = {result.cpu / 60:.2f}")


def main():
    c, _ = spice.bench_corner("duty", "Buffer duty cycle over mismatch samples of the vco and buf")
    cells = spice.netlist(c, vcobench.CELLS)
    try:
        found = duty.library(cells)
        devices = duty.offset_devices(found)
    except mismatch.NetlistError as error:
        raise spice.SimulationError(f"netlist {cells}: {error}") from None
    low, high, _ = vcobench.levels(c)
    centre = 0.5 * (low + high)

    # OFFSETS
    print(f"# corner {c.name}: {c.process}, {c.vdd:g} V, {c.temp:g} C, wirex {c.wirex:g}, schematic netlists")
    print(f"# delvtrand on every FinFET of {' and '.join(duty.OFFSET_CELLS)} ({devices} a sample), "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}; bias and split carry none")
    print(f"sigma_one_fin_mv = {1e3 * mismatch.SIGMA_ONE_FIN:g}")
    print(f"offset_devices = {devices}")

    # NOMINAL BANDS
    top = duty.settle(c, found, cells, vcobench.BANDS - 1, centre, duty.FASTEST)
    bottom = duty.settle(c, found, cells, 0, centre, top.freq)
    band, vctrl, slope, curves = duty.search(c, cells, low, high, bottom.freq, top.freq)
    print(f"# bands swept for 7.5 GHz: {', '.join(str(number) for number in sorted(curves))} "
          f"at {low:.3f}, {centre:.3f} and {high:.3f} V")
    print(f"band_7g5 = {band}")
    middle = duty.lock_point(c, found, cells, band, vctrl, slope)

    # SAMPLES
    results = {}
    for tag, settled in (("band0", bottom), ("band15", top), ("band7g5", middle)):
        results[tag] = duty.samples(c, found, cells, settled, SEEDS)
        band_figures(tag, results[tag])

    # WORST OVER BANDS
    worst = duty.extremes(results.values(), SEEDS)
    lows, highs = worst.lows, worst.highs
    print(f"samples = {len(SEEDS)}")
    print(f"min_pct = {lows.min():.3f}")
    print(f"max_pct = {highs.max():.3f}")
    print(f"worst_low_seed = {worst.low_seed}")
    print(f"worst_high_seed = {worst.high_seed}")
    for name, figures in (("lowest", lows), ("highest", -highs)):
        listed = ", ".join(f"seed {SEEDS[i]} {abs(figures[i]):.2f}" for i in np.argsort(figures)[:5])
        print(f"# {name} samples over the three bands: {listed}")
    print(f"cpu_minutes = {duty.spice_cpu() / 60:.2f}")


if __name__ == "__main__":
    bench.run("duty", main)
