#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, drift, fsbench, loopparams, model, pumpbench, spice, vcobench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff")
ENDS = {"cold_high": (0.0, 0.735), "hot_low": (105.0, 0.665),       # temperature in C, supply in V
        "cold_low": (0.0, 0.665), "hot_high": (105.0, 0.735)}
PAIRINGS = {"a": ("cold_high", "hot_low"), "b": ("cold_low", "hot_high")}
CELLS = ["bias", "cp", "vpreset", "lf", "vco", "buf", "split", "div2"]
WORKERS = 4
FS_GUESS = 7.5e9                             # band 12 near the window's centre
MODULI = range(model.N_MIN, model.N_MAX + 1)
LIMIT_CYCLES = 4000                          # from the start of a relock case's drift to a new calibration

# A real drift passes its band's reach slowly, so the logic first sees a cycle slipped only now
# and then. The marginal case stops the drift where the held band is 0.5 % past its reach, which
# slips one cycle in 200.
MARGINAL = 0.005
MARGINAL_PROCESSES = ("tt",)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def end_corner(process, end, folder):
    temp, vdd = ENDS[end]
    c = spice.corner("tt", folder=folder, process=process, vdd=vdd, temp=temp)
    return c, spice.netlist(c, CELLS)


# BENCHES AT ONE END

def bench_end(process, end, folder):
    """Pump, leakage, taps, fs figures and the mirror line at one end, and the bands that the
    model's calibration asks for over every modulus. Returns the partial parameter set and the
    CPU seconds spent."""
    began = cpu_seconds()
    c, netlist = end_corner(process, end, folder)
    low, high, levels = vcobench.levels(c)
    currents = pumpbench.currents(c, netlist)["mid"]
    leakage = pumpbench.leakage(c, netlist)
    preset = pumpbench.preset(c, netlist)
    preset["track_taps_v"] = pumpbench.track_taps(c, netlist)["track_taps_v"]
    fs = fsbench.figures(c, netlist, fsbench.BAND, 0.5 * (low + high), FS_GUESS)
    fs.update(fsbench.mirror_figures(c, netlist))
    # The pump's offset plays no part in calibration or in the slow drift, so it is left at 0.
    pump = {"up_a": currents["up"], "dn_a": currents["dn"], "leakage_a": leakage["idle"], "offset_s": 0.0}
    loop_filter = loopparams.filter_values(Path(netlist).read_text(),
                                           {"rspread": c.rspread, "cspread": c.cspread, "wirex": c.wirex})
    curves = [None] * vcobench.BANDS

    def parameters():
        return loopparams.assemble(c, f"drift bench at {c.name}", (low, high), curves, pump, preset,
                                   loop_filter, fs=fs)

    for n in MODULI:
        while True:
            try:
                model.calibrate(parameters(), n)
                break
            except model.MissingBand as missing:
                curves[missing.band] = sweep_band(c, netlist, missing.band, levels, curves)
    return parameters(), cpu_seconds() - began


def sweep_band(c, netlist, band, levels, curves):
    curve = vcobench.lone_band(c, netlist, band, levels, vcobench.expected_centre(curves, band),
                               vcobench.SWEEP_MAX_STEP)
    return curve.volts, curve.freqs


def bench_bands(process, end, folder, bands, known):
    """Curves of bands that the other end of the pairing needs, with known the (volts, freqs) or
    None of each band benched here already."""
    began = cpu_seconds()
    c, netlist = end_corner(process, end, folder)
    _, _, levels = vcobench.levels(c)
    curves = list(known)
    for band in bands:
        curves[band] = sweep_band(c, netlist, band, levels, curves)
    return {band: curves[band] for band in bands}, cpu_seconds() - began


def known_curves(params):
    return [None if entry is None else (entry["vctrl_v"], entry["freq_hz"]) for entry in params["bands"]]


def bench_all(folder):
    """Every end of every process, twelve in all, in a pool. Each pairing's two ends are then given
    the bands benched at the other, so that a band held through the drift has a curve at both
    ends. Returns the parameter sets by end name (tt_cold_high) and the CPU seconds of each."""
    params, cpu = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        pending = {}
        for process in PROCESSES:
            for pairing in PAIRINGS.values():
                for end in pairing:
                    job = pool.submit(bench_end, process, end, Path(folder) / f"{process}_{end}")
                    pending[job] = ("end", process, end)
        while pending:
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in done:
                kind, process, end = pending.pop(job)
                name = f"{process}_{end}"
                result, seconds = job.result()
                cpu[name] = cpu.get(name, 0.0) + seconds
                if kind == "bands":
                    for band, (volts, freqs) in result.items():
                        params[name]["bands"][band] = {"vctrl_v": [float(v) for v in volts],
                                                       "freq_hz": [float(f) for f in freqs]}
                    continue
                params[name] = result
                other = next(e for pairing in PAIRINGS.values() if end in pairing for e in pairing if e != end)
                if f"{process}_{other}" not in params:
                    continue
                for first, second in ((end, other), (other, end)):
                    here, there = params[f"{process}_{first}"], params[f"{process}_{second}"]
                    missing = [band for band, entry in enumerate(there["bands"])
                               if entry is not None and here["bands"][band] is None]
                    if missing:
                        job = pool.submit(bench_bands, process, first, Path(folder) / f"{process}_{first}",
                                          missing, known_curves(here))
                        pending[job] = ("bands", process, first)
    return params, cpu


# LOCKED LOOP THROUGH THE DRIFT, MODEL

def directions():
    """(process, pairing, start end, far end) of every drift: both ways across each pairing."""
    return [(process, pairing, first, second) for process in PROCESSES for pairing, ends in PAIRINGS.items()
            for first, second in (ends, ends[::-1])]


def follow_direction(start_path, end_path):
    """Every modulus carried from start to end with tracking, and the figures after the drift of
    each case that held."""
    began = cpu_seconds()
    start, end = model.load(start_path), model.load(end_path)
    tau = drift.drift_tau(start, end)
    entries = []
    for n in MODULI:
        entry = drift.follow(start, end, n, tau)
        entries.append((entry, drift.after(end, entry, drift.mirror_tau(end)) if entry.held else None))
    return entries, cpu_seconds() - began


def report(prefix, entries):
    """Comment lines and figures of one direction."""
    for entry, figures in entries:
        cal = entry.calibration
        state = "held" if entry.held else f"lost at cycle {entry.lost_cycle} ({entry.cause})"
        detail = ""
        if figures is not None:
            detail = (f", bandwidth {figures.loop.bandwidth_hz / 1e6:.2f} MHz, margin {figures.loop.margin_deg:.1f} deg"
                      f", fs step error {figures.step_error_s * 1e12:.2f} ps")
        print(f"# {prefix} N {entry.n}: band {cal.band}, code {cal.code} to {entry.code}, fs {cal.fs} to {entry.fs} "
              f"in {entry.steps} steps, track_limit {int(entry.track_limit)}, vz {entry.vz_v:.3f} V, "
              f"least tap room {entry.least_tap_mv:.1f} mV, fs room {entry.fs_room}, {state}{detail}")
    held = [(entry, figures) for entry, figures in entries if entry.held]
    print(f"{prefix}_held = {len(held)}")
    print(f"{prefix}_lost = {len(entries) - len(held)}")
    least = drift.least_fs_room([entry for entry, _ in entries])
    print(f"{prefix}_fs_room_n = {least.n}")
    print(f"{prefix}_fs_room = {least.fs_room}")
    if held:
        print(f"{prefix}_bw_min_mhz = {min(f.loop.bandwidth_hz for _, f in held) / 1e6:.3f}")
        print(f"{prefix}_bw_max_mhz = {max(f.loop.bandwidth_hz for _, f in held) / 1e6:.3f}")
        print(f"{prefix}_pm_min_deg = {min(f.loop.margin_deg for _, f in held):.2f}")


# LOSS AND NEW CALIBRATION, LOGIC AGAINST THE MODEL

def relock_cases(process, start, end, params):
    """With band and fs held through the fast drift of the relock cases, the case whose held band
    falls furthest short at the far end, and at the processes in MARGINAL_PROCESSES the same
    modulus stopped just past its band's reach. The logic case finds that stop from the band and
    fs it holds, because its own calibration can differ from the model's by an fs step, and a
    step is about 1.2 %."""
    first, second = f"{process}_{start}", f"{process}_{end}"
    rooms = [(n, drift.held_room(params[first], params[second], n)[1]) for n in MODULI]
    lost = [(n, room) for n, room in rooms if not room.reached]
    if not lost:
        return []
    n, _ = min(lost, key=lambda item: item[1].least_pct)
    name = f"{first}_to_{end}_{n}"
    cases = [{"name": name, "start": first, "end": second, "n": n, "ramp_cycles": drift.RAMP_CYCLES,
              "share": 1.0, "limit_cycles": LIMIT_CYCLES}]
    if process in MARGINAL_PROCESSES:
        marginal = {key: value for key, value in cases[0].items() if key != "share"}
        cases.append({**marginal, "name": name + "_marginal", "excess": MARGINAL})
    return cases


def logic_lines(results):
    for name, figures in results.items():
        detail = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                           for key, value in figures.items() if key not in ("faults", "passed"))
        print(f"# {'pass' if figures['passed'] else 'fail'} {name}: {detail}"
              + (f"; {figures['faults']}" if figures["faults"] else ""))
    return [figures for figures in results.values() if figures["passed"]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(os.environ["SIGNOFF_DIR"], "drift")
                        if os.environ.get("SIGNOFF_DIR") else str(ROOT / "build" / "drift"))
    args = parser.parse_args()
    build = Path(args.build).resolve()
    began = time.monotonic()

    # ENDS BENCHED IN THIS RUN
    params, cpu = bench_all(build / "ends")
    files = {}
    for name in sorted(params):
        files[name] = loopparams.write(build / f"params_{name}.json", params[name])
        benched = [str(band) for band, entry in enumerate(params[name]["bands"]) if entry is not None]
        fs = params[name]["fs"]
        print(f"# {name}: bands {' '.join(benched)}, fs step {fs['step_pct']:.3f} %, "
              f"mirror {fs['mirror_tau_s'] * 1e6:.2f} us")
        print(f"{name}_cpu_minutes = {cpu[name] / 60:.2f}")
        print(f"{name}_mirror_tau_us = {fs['mirror_tau_s'] * 1e6:.3f}")
    print(f"benches_cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    loaded = {name: model.load(path) for name, path in files.items()}

    # LOCKED LOOP THROUGH THE DRIFT, MODEL
    runs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {key: pool.submit(follow_direction, files[f"{key[0]}_{key[2]}"], files[f"{key[0]}_{key[3]}"])
                for key in directions()}
        spent = 0.0
        for key, job in jobs.items():
            runs[key], seconds = job.result()
            spent += seconds
    print(f"follow_cpu_minutes = {spent / 60:.2f}")
    entries, held = [], []
    for (process, pairing, start, end), found in runs.items():
        report(f"{process}_{start}_to_{end}", found)
        entries += [entry for entry, _ in found]
        held += [(process, figures) for entry, figures in found if entry.held]
    print(f"lost_cases = {sum(not entry.held for entry in entries)}")
    print(f"cases = {len(entries)}")
    print(f"fs_room_min = {drift.least_fs_room(entries).fs_room}")
    if held:
        print(f"bw_after_min_mhz = {min(f.loop.bandwidth_hz for _, f in held) / 1e6:.3f}")
        print(f"bw_after_max_mhz = {max(f.loop.bandwidth_hz for _, f in held) / 1e6:.3f}")
        print(f"pm_after_min_deg = {min(f.loop.margin_deg for _, f in held):.2f}")
        for process in PROCESSES:
            errors = [f.step_error_s for p, f in held if p == process]
            if errors:
                print(f"fs_step_error_ps_{process} = {max(errors) * 1e12:.3f}")
        print(f"fs_step_error_ps_max = {max(f.step_error_s for _, f in held) * 1e12:.3f}")

    # LOSS AND NEW CALIBRATION WITH FS HELD, LOGIC AGAINST THE MODEL
    cases = [case for process, _, start, end in directions() for case in relock_cases(process, start, end, loaded)]
    results = drift.relock(cases, files, build / "relock") if cases else {}
    passed = logic_lines(results)
    print(f"relock_cases = {len(results)}")
    print(f"relock_failures = {len(results) - len(passed)}")
    if passed:
        print(f"relock_us_max = {max(figures['relock_us'] for figures in passed):.3f}")
        print(f"loss_to_lock_us_max = {max(figures['loss_to_lock_us'] for figures in passed):.3f}")
    if results:
        print(f"clk_out_error_pct_max = {max(figures['clk_out_error_pct'] for figures in results.values()):.3f}")

    # TRACKING, LOGIC AGAINST THE MODEL
    cases = []
    for (process, pairing, start, end), found in runs.items():
        pool_entries = [entry for entry, _ in found if entry.held] or [entry for entry, _ in found]
        least = drift.least_fs_room(pool_entries)
        first, second = f"{process}_{start}", f"{process}_{end}"
        cases.append({"name": f"{first}_to_{end}_{least.n}", "start": first, "end": second, "n": least.n,
                      "drift_cycles": drift.DRIFT_CYCLES, "hold_cycles": drift.HOLD_CYCLES,
                      "mirror_tau_s": drift.drift_tau(loaded[first], loaded[second])})
    results = drift.track_logic(cases, files, build / "track")
    passed = logic_lines(results)
    print(f"track_cases = {len(results)}")
    print(f"track_failures = {len(results) - len(passed)}")

    print(f"wall_minutes = {(time.monotonic() - began) / 60:.2f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    bench.run("drift", main)
