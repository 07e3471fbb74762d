#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import measure, spice, tuning  # noqa: E402

# SWEEP
EDGE = 0.20                                  # pump window margin from each rail, V
FRACTIONS = (0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
TAPS = (0.3, 0.7)                            # trim taps as fractions of the window, centre tap at 0.5
TARGET = 7.5e9
STEPS = 50                                   # time steps a cycle
MAX_STEP = 2e-12                             # 0.5 ps moves the 8.8 GHz point by 0.1 %
RETRY_STEPS = (1.0, 0.85, 0.7)               # the kit's models stall now and then at one time point
START = 0.6e-9                               # the ring runs fast for about 0.5 ns after start-up
EDGE_TIME = 5e-12                            # vctrl step time constant
CYCLES = 2.5                                 # cycles measured at each vctrl level
FIRST_GUESS = 1.4e9                          # lowest frequency expected in band 0
BANDS = 16
CENTRE = FRACTIONS.index(0.5)


def levels(c):
    low, high = EDGE, c.vdd - EDGE
    return low, high, np.array([low + x * (high - low) for x in FRACTIONS])


def band_deck(c, cells, band, volts, holds, step):
    # smooth steps, since a PWL breakpoint can stall the kit's models ("timestep too small")
    starts = np.cumsum(holds)[:-1]
    terms = " + ".join(f"{(b - a) / 2:.4f}*(1+tanh((time-{t:.5e})/{EDGE_TIME:.1e}))"
                       for a, b, t in zip(volts[:-1], volts[1:], starts))
    time = float(np.sum(holds))
    bits = "\n".join(f"vband{k} band{k} 0 {{vdd}}" if (band >> k) & 1 else f"vband{k} band{k} 0 0" for k in range(4))
    return f"""* loop bench, vco tuning curve of band {band}
.include {spice.header(c)}
.include {cells}
vvco vddvco 0 {{vdd}}
vbuf vddbuf 0 {{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vgate gate 0 {{vdd}}
{bits}
bctrl vctrl 0 v={volts[0]:.4f} + {terms}

* OSCILLATOR AND BUFFER
xvco vctrl band3 band2 band1 band0 en osc vddvco 0 vco
xbuf osc gate clk tap vddbuf 0 buf
cspine clk 0 {{20f*cspread}}

* DIVIDER INPUT
xsplit tap ck ckb vdd 0 split
* gate load of the first div2 on each clock phase
Nloadck 0 ck 0 0 nmos_lvt l=20n nfin=28
Nloadckb 0 ckb 0 0 nmos_lvt l=20n nfin=28

* The ring would otherwise start at its metastable operating point.
.ic v(osc)=0
.tran {step:.3e} {time:.5e} 0 {step:.3e}
.meas tran oscmax max v(osc)
.control
set wr_singlescale
set wr_vecnames
run
wrdata band{band}.txt v(osc) v(clk) i(vvco) i(vbuf)
.endc
"""


def measure_band(c, cells, band, volts, holds, step):
    name = f"band{band}"
    spice.run(band_deck(c, cells, band, volts, holds, step), c.folder, name, expected=["oscmax"])
    wave = spice.read_wrdata(c.folder / f"{name}.txt", ["osc", "clk", "i(vvco)", "i(vbuf)"])
    time = wave["time"]
    freqs, vco_power, buf_power, duty = [], [], [], None
    starts = np.concatenate([[0.0], np.cumsum(holds)])
    for i in range(len(volts)):
        start, stop = starts[i] + (START if i == 0 else 4 * EDGE_TIME), starts[i + 1] - 4 * EDGE_TIME
        inside = (time >= start) & (time <= stop)
        edges = measure.crossings(time[inside], wave["osc"][inside], c.vdd / 2)
        if edges.size < 3:
            raise measure.MeasureError(f"band {band}: {edges.size} edges at vctrl {volts[i]:.3f} V")
        # first period after the step is left out
        edges = edges[1:] if edges.size > 3 else edges
        freqs.append((edges.size - 1) / (edges[-1] - edges[0]))
        vco_power.append(measure.average_power(time, wave["i(vvco)"], c.vdd, edges[0], edges[-1]))
        buf_power.append(measure.average_power(time, wave["i(vbuf)"], c.vdd, edges[0], edges[-1]))
        if band in (0, BANDS - 1) and i == CENTRE:
            settled = (time >= edges[0] - 1e-12) & (time <= stop)
            duty = measure.duty(time[settled], wave["clk"][settled], c.vdd / 2, skip=0)
    return np.array(freqs), np.array(vco_power), np.array(buf_power), duty


def attempt(c, cells, band, volts, holds, step):
    """One band, run again with a shorter step after a convergence stall and with longer holds after too few edges."""
    error = None
    for scale in RETRY_STEPS:
        try:
            return measure_band(c, cells, band, volts, holds, scale * step)
        except spice.SimulationError as failure:
            error = failure
        except measure.MeasureError as failure:
            error = failure
            holds = 2 * holds
    raise error


def sweep(c, cells):
    low, high, volts = levels(c)
    results = []
    below = np.full(len(volts), FIRST_GUESS)
    fastest = 4 * FIRST_GUESS
    for band in range(BANDS):
        # each band is faster than the one below, whose curve sets the holds and the step
        holds = 30e-12 + (CYCLES + 1.2) / below
        holds[0] += START
        if band in (0, BANDS - 1):
            # more cycles at the centre level for the duty figure
            holds[CENTRE] += 3.0 / below[CENTRE]
        step = min(MAX_STEP, 1.0 / (STEPS * 1.25 * fastest))
        results.append(attempt(c, cells, band, volts, holds, step))
        below = results[-1][0]
        fastest = below.max()
    return low, high, volts, results


def plot(path, volts, results, c):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, result in enumerate(results):
        axes.plot(volts, result[0] / 1e9, marker=".", label=str(band) if band in (0, 15) else None)
    axes.axhline(4.0, color="grey", linestyle=":")
    axes.axhline(7.5, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bands 0 to 15, {c.name}, wirex {c.wirex:g}")
    axes.legend(title="band")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    c, args = spice.bench_corner("loop", plot=True)
    cells = spice.netlist(c, ["vco", "buf", "split"])

    low, high, volts, results = sweep(c, cells)
    curves = [(volts, result[0]) for result in results]
    taps = tuple(low + x * (high - low) for x in TAPS)

    # RANGE AND OVERLAP
    print(f"fmin_ghz = {tuning.fmin(curves, low, high) / 1e9:.4f}")
    print(f"fmax_ghz = {tuning.fmax(curves, low, high) / 1e9:.4f}")
    print(f"overlap_pct = {tuning.overlap_min(curves, low, high):.3f}")
    print(f"tuning_min_pct = {tuning.tuning_min(curves, low, high):.3f}")
    print(f"slope_ratio_worst = {tuning.slope_ratio_worst(curves, low, high, taps):.4f}")

    # BAND FOR 7.5 GHZ
    band = tuning.band_for(curves, low, high, TARGET)
    freqs, vco_power, buf_power, _ = results[band]
    vctrl, kvco = tuning.crossing(volts, freqs, TARGET)
    print(f"band_7g5 = {band}")
    print(f"vctrl_7g5_v = {vctrl:.4f}")
    print(f"kvco_7g5_ghz_per_v = {kvco / 1e9:.4f}")
    for volt, freq in zip(volts, freqs):
        print(f"f7g5_v{volt * 1000:03.0f}mv_ghz = {freq / 1e9:.4f}")
    print(f"vco_power_mw = {np.interp(vctrl, volts, vco_power) * 1e3:.4f}")
    print(f"buf_power_mw = {np.interp(vctrl, volts, buf_power) * 1e3:.4f}")

    # DUTY AT THE WINDOW CENTRE
    print(f"buf_duty_pct_band0 = {100 * results[0][3]:.3f}")
    print(f"buf_duty_pct_band15 = {100 * results[-1][3]:.3f}")

    if args.plot:
        plot(args.plot, volts, results, c)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
