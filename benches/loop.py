#!/usr/bin/env python3
import concurrent.futures
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, digest, fsbench, logicsim, loopparams, model, noisebench, pumpbench, spice, spurs, tuning, vcobench  # noqa: E402

TARGET = 7.5e9
PUMP_CELLS = ["bias", "pfd", "cp", "lf", "vpreset"]


def plot(path, curves, c):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for curve in curves:
        label = str(curve.band) if curve.band in (0, vcobench.BANDS - 1) else None
        axes.plot(curve.volts, curve.freqs / 1e9, marker=".", label=label)
    axes.axhline(4.0, color="grey", linestyle=":")
    axes.axhline(7.5, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bands 0 to 15, {c.name}, wirex {c.wirex:g}")
    axes.legend(title="band")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def tuning_part(c, cells, pool, start):
    """Tuning curves of all bands and their figures, printed and returned. The ring's jitter runs
    need only the 7.5 GHz lock point, so they go to the pool before the fs runs."""
    low, high, volts, curves = vcobench.sweep(c, cells)
    wall(start, "tuning sweep done")
    pairs = [(curve.volts, curve.freqs) for curve in curves]
    taps = tuple(low + x * (high - low) for x in vcobench.TAPS)

    # RANGE AND OVERLAP
    print(f"fmin_ghz = {tuning.fmin(pairs, low, high) / 1e9:.4f}")
    print(f"fmax_ghz = {tuning.fmax(pairs, low, high) / 1e9:.4f}")
    print(f"overlap_pct = {tuning.overlap_min(pairs, low, high):.3f}")

    # STEPS AND TUNING OF EACH BAND
    steps = tuning.band_steps(pairs, low, high)
    ranges = tuning.tuning_ranges(pairs, low, high)
    for band, step in enumerate(steps):
        print(f"step_{band}_{band + 1}_pct = {step:.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    print(f"step_max_pct = {steps.max():.3f}")
    for band, width in enumerate(ranges):
        print(f"tuning_band{band}_pct = {width:.3f}")
    print(f"tuning_min_pct = {ranges.min():.3f}")
    print(f"tuning_max_pct = {ranges.max():.3f}")
    print(f"slope_ratio_worst = {tuning.slope_ratio_worst(pairs, low, high, taps):.4f}")

    # LOCK POINT AT 7.5 GHZ
    band = tuning.band_for(pairs, low, high, TARGET)
    curve = curves[band]
    vctrl, kvco = tuning.crossing(curve.volts, curve.freqs, TARGET)
    below, above = tuning.drift_room(pairs, low, high, TARGET)
    varying = float(np.interp(vctrl, curve.volts, curve.varying))
    print(f"band_7g5 = {band}")
    print(f"vctrl_7g5_v = {vctrl:.4f}")
    print(f"kvco_7g5_ghz_per_v = {kvco / 1e9:.4f}")
    for volt, freq in zip(curve.volts, curve.freqs):
        print(f"f7g5_v{volt * 1000:03.0f}mv_ghz = {freq / 1e9:.4f}")
    print(f"drift_below_pct = {below:.3f}")
    print(f"drift_above_pct = {above:.3f}")
    print(f"fixed_share_pct = {100 * curve.fixed / (curve.fixed + varying):.2f}")
    print(f"vco_power_mw = {np.interp(vctrl, curve.volts, curve.vco_power) * 1e3:.4f}")
    print(f"buf_power_mw = {np.interp(vctrl, curve.volts, curve.buf_power) * 1e3:.4f}")
    ring = pool.submit(noisebench.ring_part, c, cells, band, vctrl)

    # FIXED SHARE AGAINST FS
    fs = fsbench.figures(c, cells, band, 0.5 * (low + high), TARGET)
    fsbench.report(fs)

    # DUTY AT THE WINDOW CENTRE
    print(f"buf_duty_pct_band0 = {100 * curves[0].duty:.3f}")
    print(f"buf_duty_pct_band15 = {100 * curves[-1].duty:.3f}")
    measured = {"low": low, "high": high, "taps": taps, "curves": curves, "band_7g5": band,
                "vctrl_7g5": vctrl, "kvco_7g5": kvco, "fs": fs}
    return measured, ring


def model_part(c, netlist, measured, pump, params_path, netlists=None):
    """The model's parameter file from the tuning sweep and the pump and preset benches, then the
    model's rows and the logic's lock time against it."""
    spreads = {"rspread": c.rspread, "cspread": c.cspread, "wirex": c.wirex}
    loop_filter = loopparams.filter_values(Path(netlist).read_text(), spreads)
    source = (f"written by benches/loop.py{f' --params {params_path}' if params_path else ''} at corner "
              f"{c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C, wirex {c.wirex:g}) from schematic netlists")
    curves = [(curve.volts, curve.freqs) for curve in measured["curves"]]
    params = loopparams.assemble(c, source, (measured["low"], measured["high"]), curves,
                                 pump["pump"], pump["preset"], loop_filter, fs=measured["fs"])
    if netlists:
        params["command"] = digest.command()
        params["netlists"] = netlists
    path = loopparams.write(params_path or Path(c.folder) / "params.json", params)
    print(f"icp_code6_ua = {1e6 * (params['pump']['up_a'][6] + params['pump']['dn_a'][6]) / 2:.3f}")
    print(f"offset_ps = {1e12 * params['pump']['offset_s']:.3f}")
    print(f"leakage_na = {1e9 * params['pump']['leakage_a']:.3f}")
    print(f"# taps mV {' '.join(f'{1e3 * tap:.1f}' for tap in params['preset']['taps_v'])}")
    track = pump["track"]
    for name in pumpbench.TRACK:
        print(f"track_{name}_mv = {1e3 * track['track_taps_v'][name]:.2f}")
        print(f"track_{name}_shift_mv = {1e3 * (track['track_taps_v'][name] - track['trim_taps_v'][name]):+.2f}")
    print(f"itap_running_pct = {100 * (track['itap_running_a'] / track['itap_trim_a'] - 1):+.2f}")

    # BANDWIDTH AND MARGIN AFTER TRIM
    # Every resistor of the filter's kind moves together, so the bias current, the pump unit and
    # the trim taps follow R and hold Icp R (resistor_tracks). R, C1 and C2 are swept over
    # +-20 % of nominal, of which this corner's spread is one point.
    scale = (c.rspread, c.cspread)
    rows = model.loop_rows(path, resistor_tracks=True, passive_scale=scale)
    if rows["unreached"]:
        raise model.ModelError(f"no band reaches N = {rows['unreached']}")
    for name, case in (("bw_min", rows["bw_min_case"]), ("bw_max", rows["bw_max_case"]),
                       ("pm_min", rows["pm_min_case"])):
        print(f"# {name}: N {case['n']}, band {case['band']}, code {case['code']}, "
              f"spread of R, C1, C2 {case['spread']}")
    print(f"bw_min_mhz = {rows['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {rows['bw_max_mhz']:.3f}")
    print(f"pm_min_deg = {rows['pm_min_deg']:.2f}")
    held = model.loop_rows(path, resistor_tracks=False, passive_scale=scale)
    print(f"bw_max_icp_held_mhz = {held['bw_max_mhz']:.3f}")
    print(f"pm_min_icp_held_deg = {held['pm_min_deg']:.2f}")
    codes = [model.calibrate(model.load(path), n).code for n in range(16, 31)]
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")

    # LOCK TIME, LOGIC AGAINST THE MODEL
    print(f"lock_time_us = {logicsim.lock_time_us(path, Path(c.folder) / 'logic'):.3f}")


def wall(start, stage):
    print(f"# {stage} at {(time.monotonic() - start) / 60:.1f} minutes of wall time", flush=True)


def main():
    start = time.monotonic()
    c, args = spice.bench_corner("loop", plot=True, options=lambda parser: parser.add_argument(
        "--params", help="where to write the model's parameter file"))
    # A committed set names the netlists it was benched on, taken before any is read.
    netlists = digest.digests(digest.cell_paths(vcobench.CELLS + PUMP_CELLS)) if args.params else None
    cells = spice.netlist(c, vcobench.CELLS)
    netlist = spice.netlist(c, PUMP_CELLS)

    # RUNS BESIDE THE TUNING SWEEP
    # The pump and preset runs go beside the sweep, and the ring's jitter runs beside the fs runs.
    # Each goes to a worker process so that its ngspice CPU is counted apart from the sweep's.
    # Shutting the pool down reaps the workers and adds their CPU to this process's children,
    # so it must come before the jitter report takes its own count.
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=2)
    try:
        pump = pool.submit(pumpbench.parameters, c, netlist)
        measured, ring = tuning_part(c, cells, pool, start)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"tuning_cpu_min = {usage.ru_utime / 60:.2f}")
        if args.plot:
            plot(args.plot, measured["curves"], c)
        model_part(c, netlist, measured, pump.result(), args.params, netlists)
        ring = ring.result()
    finally:
        pool.shutdown(cancel_futures=True)

    noisebench.report(c, netlist, measured, args.params or Path(c.folder) / "params.json", ring)
    spurs.report(c, args.params or Path(c.folder) / "params.json")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    wall(start, "done")


if __name__ == "__main__":
    bench.run("loop", main)
