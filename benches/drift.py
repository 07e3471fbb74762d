#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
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
WORKERS = 6
FS_GUESS = 7.5e9                             # band 12 near the window's centre
MODULI = range(model.N_MIN, model.N_MAX + 1)
LIMIT_CYCLES = 4000                          # from the start of a relock case's drift to a new calibration

# A real drift passes its band's reach slowly, so the logic first sees a cycle slipped only now
# and then. The marginal case stops the drift where the held band is 0.5 % past its reach, which
# slips one cycle in 200.
MARGINAL = 0.005
MARGINAL_PROCESSES = ("tt",)


def cpu_seconds():
    return 60 * bench.cpu_minutes()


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
                           for key, value in figures.items() if key not in ("faults", "passed")
                           and not isinstance(value, list))
        print(f"# {'pass' if figures['passed'] else 'fail'} {name}: {detail}"
              + (f"; {figures['faults']}" if figures["faults"] else ""))
    return [figures for figures in results.values() if figures["passed"]]


def track_case(process, start, end, entries, params):
    """The tracking case of one direction for the logic: its held modulus with the least fs room."""
    least = drift.least_fs_room([entry for entry in entries if entry.held] or entries)
    first, second = f"{process}_{start}", f"{process}_{end}"
    return {"name": f"{first}_to_{end}_{least.n}", "start": first, "end": second, "n": least.n,
            "drift_cycles": drift.DRIFT_CYCLES, "hold_cycles": drift.HOLD_CYCLES,
            "mirror_tau_s": drift.drift_tau(params[first], params[second])}


def logic_job(function, cases, ends, folder):
    began = cpu_seconds()
    return function(cases, ends, folder), cpu_seconds() - began


class Run:
    """The bench's jobs in one pool, each started as soon as what it needs is done: the twelve
    ends, then the bands that each end of a pairing lacks against the other, so that a band held
    through the drift has a curve at both ends, then the pairing's drifts in the model and its
    relock cases, and after both directions its tracking cases. Every logic case runs in its own
    simulator and folder, and the cases are reported in a fixed order, not as they finish."""

    def __init__(self, pool, build):
        self.pool, self.build = pool, build
        self.pending = {}
        self.params, self.files, self.cpu = {}, {}, {}
        self.lacking = {}
        self.runs, self.relock, self.track = {}, {}, {}
        self.places = {}
        self.follow_cpu = self.logic_cpu = 0.0

    def submit(self, kind, key, function, *args):
        self.pending[self.pool.submit(function, *args)] = (kind, key)

    def start(self):
        for process in PROCESSES:
            for pairing, ends in PAIRINGS.items():
                for end in ends:
                    self.submit("end", (process, pairing, end), bench_end, process, end,
                                self.build / "ends" / f"{process}_{end}")

    def wait(self):
        """Run until every job is done. A failed job fails the bench, and the jobs not yet started
        are dropped."""
        try:
            while self.pending:
                done, _ = concurrent.futures.wait(self.pending, return_when=concurrent.futures.FIRST_COMPLETED)
                for job in done:
                    kind, key = self.pending.pop(job)
                    result, seconds = job.result()
                    getattr(self, kind)(key, result, seconds)
        except BaseException:
            for job in self.pending:
                job.cancel()
            raise

    def end(self, key, result, seconds):
        process, pairing, end = key
        self.params[f"{process}_{end}"] = result
        self.cpu[f"{process}_{end}"] = seconds
        names = [f"{process}_{each}" for each in PAIRINGS[pairing]]
        if not all(name in self.params for name in names):
            return
        self.lacking[(process, pairing)] = 0
        for here, there in (names, names[::-1]):
            missing = [band for band, entry in enumerate(self.params[there]["bands"])
                       if entry is not None and self.params[here]["bands"][band] is None]
            if missing:
                self.lacking[(process, pairing)] += 1
                each = here[len(process) + 1:]
                self.submit("bands", (process, pairing, each), bench_bands, process, each,
                            self.build / "ends" / here, missing, known_curves(self.params[here]))
        if not self.lacking[(process, pairing)]:
            self.ready(process, pairing)

    def bands(self, key, result, seconds):
        process, pairing, end = key
        name = f"{process}_{end}"
        for band, (volts, freqs) in result.items():
            self.params[name]["bands"][band] = {"vctrl_v": [float(v) for v in volts],
                                                "freq_hz": [float(f) for f in freqs]}
        self.cpu[name] += seconds
        self.lacking[(process, pairing)] -= 1
        if not self.lacking[(process, pairing)]:
            self.ready(process, pairing)

    def ready(self, process, pairing):
        ends = PAIRINGS[pairing]
        for end in ends:
            name = f"{process}_{end}"
            self.files[name] = loopparams.write(self.build / f"params_{name}.json", self.params[name])
        loaded = {f"{process}_{end}": model.load(self.params[f"{process}_{end}"]) for end in ends}
        cases = []
        for start, end in (ends, ends[::-1]):
            self.submit("follow", (process, pairing, start, end), follow_direction,
                        self.files[f"{process}_{start}"], self.files[f"{process}_{end}"])
            cases += relock_cases(process, start, end, loaded)
        for index, case in enumerate(cases):
            self.submit("logic", ("relock", process, pairing, index), logic_job, drift.relock, [case],
                        self.pair_files(process, pairing), self.build / "relock" / case["name"])

    def pair_files(self, process, pairing):
        return {f"{process}_{end}": self.files[f"{process}_{end}"] for end in PAIRINGS[pairing]}

    def follow(self, key, result, seconds):
        self.runs[key] = result
        self.follow_cpu += seconds
        process, pairing = key[:2]
        ends = PAIRINGS[pairing]
        keys = [(process, pairing, *ends), (process, pairing, *ends[::-1])]
        if all(each in self.runs for each in keys):
            for index, each in enumerate(keys):
                case = track_case(process, *each[2:], [entry for entry, _ in self.runs[each]], self.params)
                self.submit("logic", ("track", process, pairing, index), logic_job, drift.track_logic, [case],
                            self.pair_files(process, pairing), self.build / "track" / case["name"])

    def logic(self, key, result, seconds):
        kind, process, pairing, index = key
        place = (PROCESSES.index(process), list(PAIRINGS).index(pairing), index)
        for name in result:
            self.places[kind, name] = place
        getattr(self, kind).update(result)
        self.logic_cpu += seconds

    def cases(self, kind):
        """Figures of every relock or track case, by process and pairing in the order of PROCESSES
        and PAIRINGS, and within a pairing in the order it listed them."""
        found = getattr(self, kind)
        return {name: found[name] for name in sorted(found, key=lambda name: self.places[kind, name])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(os.environ["SIGNOFF_DIR"], "drift")
                        if os.environ.get("SIGNOFF_DIR") else str(ROOT / "build" / "drift"))
    args = parser.parse_args()
    build = Path(args.build).resolve()
    began = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        run = Run(pool, build)
        run.start()
        run.wait()

    # ENDS BENCHED IN THIS RUN
    for name in sorted(run.params):
        benched = [str(band) for band, entry in enumerate(run.params[name]["bands"]) if entry is not None]
        fs = run.params[name]["fs"]
        print(f"# {name}: bands {' '.join(benched)}, fs step {fs['step_pct']:.3f} %, "
              f"mirror line {fs['mirror_tau_s'] * 1e6:.2f} us for {fs['mirror_step_v'] * 1e3:.2f} mV")
        print(f"{name}_cpu_minutes = {run.cpu[name] / 60:.2f}")
        print(f"{name}_mirror_tau_us = {fs['mirror_tau_s'] * 1e6:.3f}")
    print(f"benches_cpu_minutes = {sum(run.cpu.values()) / 60:.2f}")
    print(f"follow_cpu_minutes = {run.follow_cpu / 60:.2f}")
    print(f"logic_cpu_minutes = {run.logic_cpu / 60:.2f}")
    print_cases(run)
    print(f"wall_minutes = {(time.monotonic() - began) / 60:.2f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


def print_cases(run):
    """Figures of the drifts in the model and of the logic's cases."""
    # LOCKED LOOP THROUGH THE DRIFT, MODEL
    entries, held = [], []
    for key in directions():
        process, _, start, end = key
        found = run.runs[key]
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
            errors = [f.step_error_s for each, f in held if each == process]
            if errors:
                print(f"fs_step_error_ps_{process} = {max(errors) * 1e12:.3f}")
        print(f"fs_step_error_ps_max = {max(f.step_error_s for _, f in held) * 1e12:.3f}")

    # LOSS AND NEW CALIBRATION WITH FS HELD, LOGIC AGAINST THE MODEL
    relock = run.cases("relock")
    passed = logic_lines(relock)
    print(f"relock_cases = {len(relock)}")
    print(f"relock_failures = {len(relock) - len(passed)}")
    if passed:
        print(f"relock_us_max = {max(figures['relock_us'] for figures in passed):.3f}")
        print(f"loss_to_lock_us_max = {max(figures['loss_to_lock_us'] for figures in passed):.3f}")
    if relock:
        print(f"clk_out_error_pct_max = {max(figures['clk_out_error_pct'] for figures in relock.values()):.3f}")

    # TRACKING, LOGIC AGAINST THE MODEL
    track = run.cases("track")
    passed = logic_lines(track)
    print(f"track_cases = {len(track)}")
    print(f"track_failures = {len(track) - len(passed)}")


if __name__ == "__main__":
    bench.run("drift", main)
