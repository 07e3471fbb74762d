#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, fsbench, lockbench, loopparams, measure, model, pumpbench, spice, tuning, vcobench  # noqa: E402
from waiquad.lockbench import CYCLES, MODULUS, PERIOD, TARGET, TOLERANCE  # noqa: E402

STEP = 240e-12
HOLD_ERROR = 30e-12
HOLD_CYCLES = 10
KICK_CYCLE = HOLD_CYCLES + 1                 # first compared edge of the hold run's early half
HOLD_LENGTH = lockbench.LEAD_IN + (2 * HOLD_CYCLES + 1.75) * PERIOD
POWER_CYCLES = 4                             # the one hold run with wire loads doubled, where power alone is judged
SETTLE_MARGIN = 1.25                         # settling run over the model's settling time
SETTLE_SHORTEST = 200e-9
SETTLE_LONGEST = 2e-6
STATIC = 2e-12                               # a loop settled beyond the limit moves no more than this
WHOLE_LIMIT = 30                             # CPU minutes beyond which the whole run is left to the two-run form
DEVICE_POINT = 21e-6                         # CPU seconds a device and time point: 7 us an iteration, three a point


def settle_figures(run, vdd):
    times, errors = lockbench.phase_errors(run, vdd)
    return times, errors, measure.settled_time(times, errors, TOLERANCE, STATIC, CYCLES)


def plot(path, title, runs, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for label, (run, times, errors) in runs.items():
        top.plot((run.wave["time"] - run.release) * 1e9, run.wave["vctrl"], lw=0.6, label=label)
        bottom.plot((times - run.release) * 1e9, errors * 1e12, ".-", ms=3, lw=0.6, label=label)
    if model is not None:
        times, errors, release = model
        bottom.plot((times - release) * 1e9, errors * 1e12, "x", ms=3, label="model")
    top.set_ylabel("vctrl (V)")
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("fdiv - ref (ps)")
    bottom.set_xlabel("time after release (ns)")
    bottom.legend(fontsize=7)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


# JOBS
# Each runs in a process of its own beside the others, and counts the CPU of its own simulators.

def offset_job(c, blocks, netlists, folder, code, icp, band, vlock):
    """The pump's offset at the code, or the reason it could not be benched, and the oscillator's
    input capacitance at the lock point."""
    clock = lockbench.Stopwatch()
    offset = failure = None
    try:
        offset = pumpbench.offset(blocks, netlists.cells, code=code, icp={"mid": icp})["mid"]["offset_s"]
    except (spice.SimulationError, measure.MeasureError) as error:
        failure = str(error)
    input_capacitance = lockbench.input_capacitance(c, netlists, folder / "tuning", band, vlock)
    return offset, failure, input_capacitance, clock.lap()


def hold_job(ip, kick):
    clock = lockbench.Stopwatch()
    run = ip.placed("hold", HOLD_ERROR, HOLD_LENGTH, kick)
    return run, ip, clock.lap()


def settle_job(c, netlists, folder, band, code, vlock, slopes, delay, input_capacitance, length):
    """The settling run, run again twice as long when it has not settled 16 cycles before its end.
    A loop that settles to a static error beyond the limit counts as settled, since a longer run
    would not change it."""
    clock = lockbench.Stopwatch()
    while True:
        settle = lockbench.settling_run(c, netlists, folder, band, code, vlock, slopes, delay,
                                        input_capacitance, STEP, length)
        times, errors, settle_time = settle_figures(settle, c.vdd)
        if settle_time is not None and times[-1] - times[0] - settle_time >= CYCLES * PERIOD:
            break
        if length >= SETTLE_LONGEST:
            print(f"# settling run still moving by {length * 1e9:.0f} ns", flush=True)
            break
        print(f"# settling run of {length * 1e9:.0f} ns not settled, run again twice as long", flush=True)
        length = min(2 * length, SETTLE_LONGEST)
    return settle, times, errors, length, clock.lap()


def whole_job(ip, length):
    clock = lockbench.Stopwatch()
    run = ip.placed("lock", STEP, length)
    return run, clock.lap()


def wall(start, stage):
    print(f"# {stage} at {(time.monotonic() - start) / 60:.1f} minutes of wall time", flush=True)


def main():
    c, args = spice.bench_corner("lock", plot=True, options=lambda parser: parser.add_argument(
        "--whole", action="store_true", help="run the whole transistor deck whatever its estimate"))
    folder = Path(c.folder) / "lock"
    start = time.monotonic()
    total = lockbench.Stopwatch()
    clock = lockbench.Stopwatch()
    netlists = lockbench.snapshot(c, folder / "netlist")
    cells = netlists.cells.read_text()
    core_text, _ = lockbench.core(netlists.top)

    # DEVICES
    devices = lockbench.count_devices([netlists.text()], 'waiquad')
    print(f"devices = {devices}")
    print(f"devices_settle = {lockbench.count_devices([cells, core_text], 'waiquad_core')}")

    # TUNING CURVES, PUMP AND PRESET
    spreads = {"rspread": c.rspread, "cspread": c.cspread, "wirex": c.wirex}
    netlist = netlists.cells
    tuning_corner = dataclasses.replace(c, folder=folder / "tuning")
    blocks = dataclasses.replace(c, folder=folder / "pump")
    for each in (tuning_corner, blocks):
        each.folder.mkdir(parents=True, exist_ok=True)
    low, high, levels = vcobench.levels(tuning_corner)
    curves = [None] * vcobench.BANDS          # swept as calibration asks for them
    loop_filter = loopparams.filter_values(cells, spreads)

    def sweep(band):
        curve = vcobench.lone_band(tuning_corner, netlist, band, levels, vcobench.expected_centre(curves, band),
                                   vcobench.SWEEP_MAX_STEP)
        curves[band] = (curve.volts, curve.freqs)

    # Calibration's coarse step asks for bands 15 and 0 first, before it reads the fs block, so
    # those two are swept here while the pump and fs runs go on beside them. The threads end
    # before the process pool below forks its workers.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as runs:
        pump_runs = runs.submit(lockbench.pump_blocks, blocks, netlist)
        fs_runs = runs.submit(fsbench.figures, tuning_corner, netlist, fsbench.BAND, 0.5 * (low + high), TARGET)
        for first in (vcobench.BANDS - 1, 0):
            sweep(first)
        currents, leakage, preset = pump_runs.result()
        fs = fs_runs.result()
    fsbench.report(fs)
    pump = {"up_a": currents["up"], "dn_a": currents["dn"], "leakage_a": leakage["idle"], "offset_s": 0.0}

    def parameters():
        return loopparams.assemble(c, f"lock bench at {c.name}, wirex {c.wirex:g}", (low, high), curves,
                                   pump, preset, loop_filter, fs=fs)

    # BAND AND CODE FROM CALIBRATION
    # The model calibrates, and a band's curve is swept on transistors only when the model first
    # needs it: the four search decisions, the neighbour and the trim ask for four to six bands.
    # The pump's offset plays no part in calibration, so it is benched once the code is known.
    # With the wire loads doubled only power is judged, so the offset and the oscillator's input
    # capacitance, which serve the settling run and the model, are not benched there.
    while True:
        try:
            calibration = model.calibrate(parameters(), MODULUS)
            break
        except model.MissingBand as missing:
            sweep(missing.band)
    print(f"# bands swept for calibration: {' '.join(str(b) for b, curve in enumerate(curves) if curve is not None)}")
    band, code = calibration.band, calibration.code
    volts, freqs = curves[band]
    for volt, freq in zip(volts, freqs):
        print(f"# band {band} at {volt:.3f} V: {freq / 1e9:.4f} GHz")
    vcurve, kvco = tuning.crossing(volts, freqs, TARGET)
    slopes = lockbench.frequency_fit(volts, freqs, vcurve)
    icp = 0.5 * (currents["up"][code] + currents["dn"][code])
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"cal_fail = {int(calibration.cal_fail)}")
    print(f"vctrl_curve_v = {vcurve:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"icp_ua = {1e6 * icp:.2f}")
    blocks_cpu = clock.lap()
    wall(start, "calibration done")

    # PUMP OFFSET AND OSCILLATOR INPUT
    # Both serve the settling run and the model alone, so they run beside the probe and pre-runs.
    pool = None
    if c.wirex == 1:
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=3 if args.whole else 2)
        offset_future = pool.submit(offset_job, c, blocks, netlists, folder, code, icp, band, vcurve)

    # START IN LOCK ON TRANSISTORS
    # A short probe moves vstart first; each pre-run then confirms the frequency on fdiv.
    ip = lockbench.Transistors(c, netlists, folder, band, code, vcurve)
    frequency = ip.probe_frequency()
    print(f"# probe at {ip.vstart:.4f} V: {frequency / 1e9:.4f} GHz")
    for _ in range(3):
        if abs(frequency / TARGET - 1) >= lockbench.FREQUENCY_MATCH:
            ip.vstart += (TARGET - frequency) / (TARGET * (slopes[0] + 2 * slopes[1] * (ip.vstart - vcurve)))
            ip.preruns.clear()
        frequency, _ = ip.frequency()
        print(f"# pre-run at {ip.vstart:.4f} V: {frequency / 1e9:.4f} GHz")
        if abs(frequency / TARGET - 1) < lockbench.FREQUENCY_MATCH:
            break
    else:
        raise measure.MeasureError("the IP's frequency does not come within reach of the target")
    print(f"vctrl_start_v = {ip.vstart:.4f}")

    # The hold and whole runs start at the pre-run's frequency, not on target, so the model
    # compared with them starts with vctrl offset by the same frequency error.
    start_error = frequency / TARGET - 1
    start_offset = start_error / slopes[0]
    print(f"start_frequency_error_ppm = {start_error * 1e6:.1f}")
    print(f"model_start_offset_mv = {start_offset * 1e3:.4f}")
    print(f"prerun_cpu_minutes = {clock.lap() / 60:.2f}")
    wall(start, "pre-runs done")
    capacitances = (loop_filter["c1_f"], loop_filter["c2_f"])

    if c.wirex != 1:
        # WIRE LOADS DOUBLED
        # Only power is judged here, so one short hold run serves, and the pump's offset, the
        # oscillator's input capacitance, the settling and whole runs are left out.
        print(f"blocks_cpu_minutes = {blocks_cpu / 60:.2f}")
        params = parameters()
        loopparams.write(folder / "params.json", params)
        hold = ip.placed("hold_late", HOLD_ERROR, lockbench.LEAD_IN + (POWER_CYCLES + 0.75) * PERIOD)
        figures = lockbench.hold_figures(hold, c.vdd, capacitances)
        report_hold(hold, figures)
        print(f"hold_cpu_minutes = {clock.lap() / 60:.2f}")
        print(f"cpu_minutes = {total.lap() / 60:.1f}")
        wall(start, "bench done")
        return

    # HOLD RUN, BESIDE THE REST
    # The run starts HOLD_ERROR late, and after HOLD_CYCLES cycles beyond its first the reference
    # steps later by HOLD_ERROR and by the late error that the model leaves at that cycle, so the
    # early half starts near -HOLD_ERROR as the late half starts near +HOLD_ERROR. The pump's
    # offset is not benched yet, but it adds a static error alone, which is taken out.
    unbenched = parameters()
    late = model.phase_step(unbenched, band, code, MODULUS, HOLD_ERROR, KICK_CYCLE + 1, vctrl_offset_v=start_offset)
    kick = (KICK_CYCLE, HOLD_ERROR + late[KICK_CYCLE] - model.load(unbenched).static_error(code))
    print(f"hold_kick_ps = {kick[1] * 1e12:.1f}")
    hold_future = pool.submit(hold_job, ip, kick)

    offset, failure, input_capacitance, offset_cpu = offset_future.result()
    offset_benched = offset is not None
    if offset_benched:
        pump["offset_s"] = offset
        print(f"pump_offset_ps = {offset * 1e12:.2f}")
    else:
        print(f"# pump offset bench failed: {failure}")
    print(f"vco_input_ff = {input_capacitance * 1e15:.3f}")
    print(f"blocks_cpu_minutes = {(blocks_cpu + offset_cpu) / 60:.2f}")
    params = parameters()
    loopparams.write(folder / "params.json", params)

    # MODEL'S SETTLING TIME
    guess = model.phase_step(params, band, code, MODULUS, STEP, int(SETTLE_LONGEST / PERIOD))
    guess -= model.load(params).static_error(code)
    try:
        guess = measure.settling_time(np.arange(guess.size) * PERIOD, guess, TOLERANCE)
    except measure.MeasureError:
        guess = SETTLE_LONGEST / SETTLE_MARGIN
    length = max(SETTLE_SHORTEST, SETTLE_MARGIN * guess + (CYCLES + 8) * PERIOD)
    print(f"# settling run of {length * 1e9:.0f} ns, the model settles in {guess * 1e9:.0f} ns")

    # SETTLING RUN BESIDE THE HOLD RUN
    # The settling run's divider delay comes from the pre-run, so it need not wait for the hold
    # run. The delay enters its fdiv only times f/f0 - 1, a few ps at most while the loop slews.
    delay = ip.divider_delay()
    print(f"fdiv_after_tap_ps = {delay * 1e12:.1f}")
    settle_future = pool.submit(settle_job, c, netlists, folder, band, code, vcurve, slopes, delay,
                                input_capacitance, length)

    settle, times, errors, length, settle_cpu = settle_future.result()
    settle_errors = (times, errors)
    print(f"settle_step_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_residual_ps = {measure.residual(errors, CYCLES) * 1e12:.2f}")
    try:
        print(f"settle_ns = {measure.settling_time(times, errors, TOLERANCE) * 1e9:.1f}")
    except measure.MeasureError:
        print(f"# settling run not within {TOLERANCE * 1e12:.0f} ps by its end")
    print(f"settle_points = {settle.points}")
    print(f"settle_cpu_minutes = {settle_cpu / 60:.2f}")
    wall(start, "settling run done")

    # WHOLE RUN ON REQUEST
    # --whole (make run) starts the whole transistor run once the settling run's length is known,
    # so that both end the same time after release, beside the hold run.
    whole_future = None
    if args.whole:
        whole_ip = dataclasses.replace(ip, folder=folder / "whole", clock=lockbench.Stopwatch())
        whole_future = pool.submit(whole_job, whole_ip, length)

    # HOLD RUN FIGURES
    hold, ip, hold_cpu = hold_future.result()
    figures = lockbench.hold_figures(hold, c.vdd, capacitances)
    report_hold(hold, figures)
    per_point = hold.cpu / hold.points
    print(f"# fdiv after tap in the hold run: {figures['delay'] * 1e12:.1f} ps")
    print(f"step_cpu_ms = {per_point * 1e3:.2f}")
    print(f"hold_cpu_minutes = {hold_cpu / 60:.2f}")
    wall(start, "hold run done")

    # WHOLE RUN ELSEWHERE, WHERE IT FITS
    # The cost is counted in device time points, so the choice does not depend on the load.
    whole = None
    if whole_future is not None:
        whole, whole_cpu = whole_future.result()
    else:
        release = ip.first_edge() - STEP - lockbench.LEAD_IN
        points = (release + length) * hold.points / hold.stop
        estimate = DEVICE_POINT * devices * points / 60
        print(f"whole_estimate_cpu_minutes = {estimate:.1f}")
        if estimate <= WHOLE_LIMIT:
            whole, whole_cpu = whole_job(ip, length)
        else:
            print(f"# whole run left to the two-run form: {estimate:.0f} CPU minutes estimated for "
                  f"{length * 1e9:.0f} ns, over {WHOLE_LIMIT}")
    pool.shutdown()
    clock.lap()
    runs = {"settling run": (settle, *settle_errors)}
    if whole is not None:
        times, errors = lockbench.phase_errors(whole, c.vdd)
        runs["transistors"] = (whole, times, errors)
        window_times = measure.last_cycles(times, CYCLES, whole.stop)
        grid = np.linspace(*window_times, 4001)
        final = float(np.mean(np.interp(grid, whole.wave["time"], whole.wave["vctrl"])))
        end = times[-1] - whole.release
        print(f"step_ps = {errors[0] * 1e12:.1f}")
        print(f"residual_ps = {measure.residual(errors, CYCLES) * 1e12:.2f}")
        print(f"residual_end_ns = {end * 1e9:.1f}")
        print(f"settle_residual_same_end_ps = "
              f"{lockbench.residual_until(*settle_errors, settle.release, end, CYCLES) * 1e12:.2f}")
        try:
            print(f"whole_settle_ns = {measure.settling_time(times, errors, TOLERANCE) * 1e9:.1f}")
        except measure.MeasureError:
            print(f"# whole run not settled within {TOLERANCE * 1e12:.0f} ps by its end")
        print(f"vctrl_final_v = {final:.4f}")
        print(f"vctrl_start_error_mv = {(ip.vstart - final) * 1e3:.1f}")
        print(f"whole_points = {whole.points}")
        print(f"whole_cpu_minutes = {whole_cpu / 60:.2f}")

    # MODEL AGAINST TRANSISTORS
    # The model starts from the first error of each run. The settling run's oscillator and divider
    # are fitted to the same curve as the model, so only the hold and whole runs can show an
    # error in the benched oscillator gain.
    run, times, _ = list(runs.values())[-1]
    modelled = None
    if offset_benched:
        static = model.load(params).static_error(code)
        respond = lambda step, cycles: model.phase_step(params, band, code, MODULUS, step, cycles)
        started = lambda step, cycles: model.phase_step(params, band, code, MODULUS, step, cycles,
                                                        vctrl_offset_v=start_offset)
        agreement, modelled_runs = lockbench.model_errors({"settle": settle_errors[1]}, respond, static)
        kicked, _ = lockbench.kicked_model_errors(figures["errors"], hold.kick, started, respond, static)
        agreement.update(kicked)
        if whole is not None:
            whole_agreement, whole_modelled = lockbench.model_errors({"whole": runs["transistors"][2]}, started,
                                                                     static)
            agreement.update(whole_agreement)
            modelled_runs.update(whole_modelled)
        for label, value in agreement.items():
            print(f"model_error_{label}_pct = {value:.2f}")
        worst, value = measure.worst_figure(agreement)
        print(f"# model's largest error against the {worst} run")
        print(f"model_error_pct = {value:.2f}")
        print(f"model_static_ps = {static * 1e12:.2f}")
        modelled = modelled_runs["whole" if whole is not None else "settle"]
        print(f"model_residual_ps = {measure.residual(modelled, CYCLES) * 1e12:.2f}")
    else:
        print("# model comparison not made: the pump's offset is not benched")
    print(f"cpu_minutes = {total.lap() / 60:.1f}")
    wall(start, "bench done")

    if args.plot:
        plot(args.plot, f"lock at {c.name}, wirex {c.wirex:g}", runs, None if modelled is None else (times, modelled, run.release))


def report_hold(run, figures):
    """Counts, errors and charges of a hold run by sign, and its figures."""
    print(f"# {run.points} points, fdiv counts {' '.join(str(n) for n in figures['counts'])}")
    for sign, part in lockbench.sign_segments(figures["errors"], run.kick).items():
        print(f"# hold_{sign}: errors ps {' '.join(f'{e * 1e12:.1f}' for e in figures['errors'][part])}")
        print(f"# hold_{sign}: charges fC {' '.join(f'{q * 1e15:.2f}' for q in figures['charges'][part])}")
        print(f"hold_{sign}_step_ps = {figures['errors'][part][0] * 1e12:.1f}")
    print(f"hold_count_errors = {int(np.count_nonzero(figures['counts'] != MODULUS))}")
    print(f"hold_sign_errors = {figures['wrong']}")
    print(f"hold_cycles_checked = {figures['checked']}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")


if __name__ == "__main__":
    bench.run("lock", main)
