#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, fsbench, measure, spice  # noqa: E402

DECK = Path(__file__).with_name("start.sp")
CELLS = ["bias", "vco", "buf"]
RAMP_END = 50e-9                             # the supply's ramp, as in the deck (en follows it)
STEP = 4.0e-6                                # coarse fs step, as in the deck
BIAS_BAND = 1e-3                             # V on ibn, about 1 % of its current


def bias_start(times, ibn, final, after=RAMP_END):
    """Time from the ramp's end until ibn stays within BIAS_BAND of its final value."""
    times, ibn = np.asarray(times, float), np.asarray(ibn, float)
    later = times >= after
    if not np.any(later) or times[-1] <= after:
        raise measure.MeasureError("start: the waveform ends before the ramp does")
    outside = np.nonzero(later & (np.abs(ibn - final) > BIAS_BAND))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise measure.MeasureError("start: ibn never settles")
    return float(times[outside[-1] + 1] - after)


def main():
    c, _ = spice.bench_corner("start")
    folder = Path(c.folder) / "start"
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().replace(".include header.spice", f".include {spice.header(c)}")
    deck = deck.replace(".include cells.spice", f".include {spice.netlist(c, CELLS)}")
    found = spice.run(deck, folder, "start",
                      expected=["rest_v", "ibn_final"])
    wave = spice.read_wrdata(folder / "start.txt", ["ibn", "xvco.ibf", "xvco.fsd"])

    print(f"start_rest_mv = {1e3 * abs(found['rest_v']):.4f}")
    print(f"bias_start_ns = {1e9 * bias_start(wave['time'], wave['ibn'], found['ibn_final']):.2f}")
    print(f"fast_tau_ns = {1e9 * fsbench.settling_tau(wave['time'], wave['xvco.ibf'], STEP):.3f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
