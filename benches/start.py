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
RING = 4.15e-6                               # the ring's enable, as in the deck
SETTLED = STEP - 20e-9                       # ibn read before the coarse fs step, as in the deck
BIAS_BAND = 1e-3                             # V on ibn, about 1 % of its current
STEADY_BAND = 0.01                           # of the final period
STEADY_PERIODS = 10
FINAL_PERIODS = 10
TREND_FIT = 40e-9                            # the line's settling is fitted over this before the enable


def bias_start(times, ibn, final, after=RAMP_END, before=SETTLED):
    """Time from the ramp's end until ibn stays within BIAS_BAND of its final value, read up to
    the coarse fs step: that step's edge kicks ibn by about 1 mV through the DAC's gate
    capacitance, which is the step's, not the bias start's."""
    times, ibn = np.asarray(times, float), np.asarray(ibn, float)
    inside = times <= before
    times, ibn = times[inside], ibn[inside]
    later = times >= after
    if not np.any(later) or times[-1] <= after:
        raise measure.MeasureError("start: the waveform ends before the ramp does")
    outside = np.nonzero(later & (np.abs(ibn - final) > BIAS_BAND))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise measure.MeasureError("start: ibn never settles")
    return float(times[outside[-1] + 1] - after)


def ring_start(times, osc, level, enable=RING):
    """Time from the enable to the rising edge that begins the first STEADY_PERIODS periods all
    within STEADY_BAND of the final period (the mean of the last FINAL_PERIODS). Also returns the
    final period."""
    edges = measure.crossings(times, osc, level)
    edges = edges[edges > enable]
    periods = np.diff(edges)
    if periods.size < STEADY_PERIODS + FINAL_PERIODS:
        raise measure.MeasureError(f"start: the ring ran {periods.size} periods after its enable")
    final = float(np.mean(periods[-FINAL_PERIODS:]))
    steady = np.abs(periods / final - 1) <= STEADY_BAND
    for index in range(periods.size - STEADY_PERIODS + 1):
        if np.all(steady[index:index + STEADY_PERIODS]):
            return float(edges[index] - enable), final
    raise measure.MeasureError("start: the ring never ran steady")


def ring_kick(times, line, tau, enable=RING, fit=TREND_FIT):
    """Largest move of the filter line away from its own settling once the ring is enabled. The
    settling is fitted over the fit window before the enable as an exponential of time constant tau
    and carried on over the run, so the figure holds the fit's error over the run as well."""
    times, line = np.asarray(times, float), np.asarray(line, float)
    if times[0] > enable - fit or times[-1] <= enable:
        raise measure.MeasureError("start: the waveform does not span the fit and the ring's run")
    before = (times >= enable - fit) & (times < enable)
    if np.count_nonzero(before) < 10:
        raise measure.MeasureError("start: too few points to fit the line's settling")
    basis = np.column_stack([np.ones(times.size), np.exp(-(times - enable) / tau)])
    weights, *_ = np.linalg.lstsq(basis[before], line[before], rcond=None)
    running = times >= enable
    return float(np.max(np.abs(line[running] - basis[running] @ weights)))


def main():
    c, _ = spice.bench_corner("start")
    folder = Path(c.folder) / "start"
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().replace(".include header.spice", f".include {spice.header(c)}")
    deck = deck.replace(".include cells.spice", f".include {spice.netlist(c, CELLS)}")
    found = spice.run(deck, folder, "start",
                      expected=["rest_v", "ibn_final", "ring_period"])
    wave = spice.read_wrdata(folder / "start.txt", ["ibn", "xvco.ibf", "xvco.fsd", "osc"])
    start, period = ring_start(wave["time"], wave["osc"], c.vdd / 2)
    running = wave["time"] > RING
    steps = period * (np.count_nonzero(running) - 1) / (wave["time"][-1] - wave["time"][running][0])

    print(f"start_rest_mv = {1e3 * abs(found['rest_v']):.4f}")
    print(f"bias_start_ns = {1e9 * bias_start(wave['time'], wave['ibn'], found['ibn_final']):.2f}")
    tau = fsbench.settling_tau(wave["time"], wave["xvco.ibf"], STEP)
    print(f"fast_tau_ns = {1e9 * tau:.3f}")
    print(f"ring_start_ns = {1e9 * start:.3f}")
    print(f"ring_kick_mv = {1e3 * ring_kick(wave['time'], wave['xvco.ibf'], tau):.4f}")
    print(f"ring_ghz = {1e-9 / period:.3f}")
    print(f"ring_steps_per_cycle = {steps:.1f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    bench.run("start", main)
