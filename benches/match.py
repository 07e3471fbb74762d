#!/usr/bin/env python3
import contextlib
import dataclasses
import functools
import io
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, fsbench, loopparams, match, mismatch, model, pumpbench, spice, vcmpbench, vcobench  # noqa: E402

CELLS = ["bias", "cp", "vpreset", "vcmp", "lf", "vco", "buf", "split", "div2"]


def numpy_scalar(value):
    """numpy's scalars (the model's flags) as JSON numbers and booleans."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON serializable")


def main():
    c, _ = spice.bench_corner("match")
    folder = Path(c.folder)
    parts = folder / "parts"
    tuning = dataclasses.replace(c, folder=folder / "tuning")
    blocks = dataclasses.replace(c, folder=folder / "preset")
    for each in (parts, tuning.folder, blocks.folder):
        each.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(Path(spice.netlist(c, CELLS)).read_text())
    text = netlist.read_text()
    clock = bench.cpu_minutes()

    # RUNS
    # Once the nominal part's nodes are known, no run waits on another except the nominal part's
    # trim. It needs the preset, the fs runs and the nominal part, and it sweeps the bands it asks
    # for (at tt every band the bench sweeps). That chain is the longest, so it goes first and the
    # comparators' ramp next, and the other runs share the remaining workers.
    lines = match.part_lines(text)
    nodes = match.run_nominal(c, lines, parts)
    comparator = vcmpbench.part_lines(text)
    dac = fsbench.line_part(text, netlist)
    low, high, levels = vcobench.levels(tuning)
    spreads = {"rspread": c.rspread, "cspread": c.cspread, "wirex": c.wirex}
    loop_filter = loopparams.filter_values(text, spreads)
    curves = [None] * vcobench.BANDS

    # The tuning curves are nominal, and a band is swept on transistors only when calibration
    # of some part first asks for it.
    def rows_of(part, label, settle, fs):
        pump = {"up_a": part.up, "dn_a": part.dn, "leakage_a": part.idle, "offset_s": part.offset}
        preset = {"taps_v": part.taps, "settle_s": settle, "track_taps_v": part.track}
        while True:
            params = loopparams.assemble(c, f"match bench at {c.name}, {label}", (low, high), curves, pump,
                                         preset, loop_filter, fs=fs)
            try:
                return match.after_trim(params)
            except model.MissingBand as missing:
                curve = vcobench.lone_band(tuning, netlist, missing.band, levels,
                                           vcobench.expected_centre(curves, missing.band), vcobench.SWEEP_MAX_STEP)
                curves[missing.band] = (curve.volts, curve.freqs)

    def nominal_trim():
        nominal = match.run_part(c, lines, parts, "nominal", nodes)
        settle = pumpbench.preset(blocks, netlist)["settle_s"]
        fs = fsbench.figures(tuning, netlist, fsbench.BAND, 0.5 * (low + high), 7.5e9)
        return nominal, settle, fs, rows_of(nominal, "nominal part", settle, fs)

    runs = {"nominal": nominal_trim, "trips": lambda: vcmpbench.offsets(c, comparator, list(match.SEEDS), parts)}
    for seed in match.SEEDS:
        runs["part", seed] = functools.partial(match.run_part, c, match.part(lines, seed), parts, f"seed{seed}",
                                               nodes)
    for seed in (None, *match.SEEDS):
        name = "fs_nominal" if seed is None else f"fs_seed{seed}"
        runs["dac", seed] = functools.partial(fsbench.run_part, c, match.part(dac, seed), parts, name)
    runs["kick"] = lambda: vcmpbench.kickback(c, comparator, vcmpbench.filter_part(text), parts)
    runs["decision"] = lambda: vcmpbench.decision(c, comparator, parts)
    # A band sweep may print a note, which is held back to its place with the tuning below. In
    # series the runs take about 19 CPU minutes at tt, near the bench's 20-minute limit on a slow
    # machine, so all three threads run whatever the load.
    notes = io.StringIO()
    try:
        with contextlib.redirect_stdout(notes):
            done = dict(zip(runs, spice.each(lambda run: run(), runs.values(), steady=spice.WORKERS)))
    except Exception:
        print(notes.getvalue(), end="")
        raise
    nominal, settle, fs, nominal_rows = done["nominal"]
    blocks_cpu = bench.cpu_minutes() - clock

    # NOMINAL PART
    print(f"devices_offset = {sum(line[0] == 'N' for line in lines)}")
    print(f"nominal_icp_code6_ua = {1e6 * nominal.icp(match.NOMINAL_CODE):.3f}")
    print(f"nominal_mismatch_code6_pct = {match.mismatch_pct(nominal.up[6], nominal.dn[6]):.3f}")
    print(f"nominal_offset_ps = {1e12 * nominal.offset:.3f}")
    print(f"nominal_leakage_idle_pa = {1e12 * nominal.idle:.2f}")
    print(f"nominal_bias_ua = {1e6 * nominal.bias:.3f}")
    print(f"# nominal taps mV {' '.join(f'{1e3 * tap:.1f}' for tap in nominal.taps)}")
    print(f"# nominal taps in lock mV {' '.join(f'{1e3 * nominal.track[tap]:.1f}' for tap in match.TRACK)}")

    # PARTS WITH OFFSETS
    # Runs overlap, so the CPU time up to the trim of the parts with offsets is one figure, the
    # nominal part's band sweeps included.
    found = {seed: done["part", seed] for seed in match.SEEDS}
    print(f"blocks_cpu_min = {blocks_cpu:.2f}")

    # COMPARATORS
    decision, (kick, drift), trips = done["decision"], done["kick"], done["trips"]
    spreads_mv, worst_mv = {}, {}
    for tap in vcmpbench.LATCHES:
        of_latch = {seed: trips[(seed, tap)] for seed in match.SEEDS}
        spreads_mv[tap] = 1e3 * vcmpbench.sigma(of_latch.values())
        seed, worst = vcmpbench.worst(of_latch)
        worst_mv[tap] = 1e3 * worst
        print(f"# latch on {tap}: offset mean {1e3 * np.mean(list(of_latch.values())):+.2f} mV, sigma "
              f"{spreads_mv[tap]:.2f} mV, worst seed {seed} at {worst_mv[tap]:+.2f} mV")
    print(f"vcmp_offset_sigma_mv = {max(spreads_mv.values()):.3f}")
    print(f"vcmp_offset_worst_mv = {max(abs(value) for value in worst_mv.values()):.3f}")
    print(f"# offsets read on a ramp of {1e3 * (vcmpbench.RUNGS[1] - vcmpbench.RUNGS[0]):g} mV rungs, "
          "so each is known to half a rung")
    print(f"vcmp_kickback_mv = {1e3 * kick:.4f}")
    print(f"# vz moved {1e3 * drift:+.4f} mV over the kickback run as the input filters settled")
    print(f"vcmp_decision_ns = {1e9 * decision:.4f}")

    # MODEL FOR EACH PART
    fsbench.report(fs)

    # FIXED-SHARE DAC
    # The steps are judged on the diode's current, which the fixed-share device copies into the
    # ring, because the line's voltage steps shrink as the diode's gm rises with the code.
    line, current = done["dac", None]
    gap = fsbench.agrees(line, fs["line_v"])
    lines_of = {seed: done["dac", seed][0] for seed in match.SEEDS}
    currents_of = {seed: done["dac", seed][1] for seed in match.SEEDS}
    dac_spread = fsbench.spread(currents_of)
    line_spread = fsbench.spread(lines_of)
    print(f"fs_devices_offset = {sum(element[0] == 'N' for element in dac)}")
    (least, _), (greatest, _) = fsbench.step_ratios(current)
    print(f"# fs nominal DAC: current steps {least:.3f} to {greatest:.3f} of the mean step")
    print(f"# fs DAC part within {1e6 * gap:.3f} uV of the whole cells' line at every code (nominal)")
    print(f"fs_reversals = {dac_spread['reversals']}")
    print(f"fs_step_ratio_min = {dac_spread['ratio_min']:.4f}")
    print(f"fs_step_ratio_min_seed = {dac_spread['ratio_min_seed']}")
    print(f"fs_step_ratio_max = {dac_spread['ratio_max']:.4f}")
    print(f"fs_step_ratio_max_seed = {dac_spread['ratio_max_seed']}")
    print(f"# fs steps of the diode current: least from code {dac_spread['ratio_min_code']}, "
          f"greatest from code {dac_spread['ratio_max_code']}")
    print(f"fs_line_reversals = {line_spread['reversals']}")
    print(f"fs_line_step_ratio_min = {line_spread['ratio_min']:.4f}")
    print(f"fs_line_step_ratio_max = {line_spread['ratio_max']:.4f}")
    print(f"# fs line steps: least seed {line_spread['ratio_min_seed']} from code {line_spread['ratio_min_code']}, "
          f"greatest seed {line_spread['ratio_max_seed']} from code {line_spread['ratio_max_code']}")

    print(notes.getvalue(), end="")
    clock = bench.cpu_minutes()
    rows = {seed: rows_of(part, f"seed {seed}", settle, fs) for seed, part in found.items()}
    print(f"# bands swept: {' '.join(str(b) for b, curve in enumerate(curves) if curve is not None)}")
    print(f"tuning_cpu_min = {bench.cpu_minutes() - clock:.2f}")

    # WORST OVER THE PARTS
    reached = {seed: [row for row in table if row["reached"]] for seed, table in rows.items()}
    unreached = sum(len(table) - len(reached[seed]) for seed, table in rows.items())
    if not all(reached.values()):
        raise model.ModelError("a part reaches no modulus from 16 to 30")
    static = {seed: match.largest({row["n"]: row["static_s"] for row in table})[1] for seed, table in rows.items()}
    bw_low = {seed: min(row["bw_hz"] for row in table) for seed, table in reached.items()}
    bw_high = {seed: max(row["bw_hz"] for row in table) for seed, table in reached.items()}
    margin = {seed: min(row["pm_deg"] for row in table) for seed, table in reached.items()}
    codes = [row["code"] for table in rows.values() for row in table]
    saturated = sum(row["saturated"] for table in rows.values() for row in table)
    pulse = {seed: part.offset for seed, part in found.items()}
    mismatch6 = {seed: match.mismatch_pct(part.up[6], part.dn[6]) for seed, part in found.items()}
    mismatch0 = {seed: match.mismatch_pct(part.up[0], part.dn[0]) for seed, part in found.items()}

    offset_seed, offset_worst = match.largest(static)
    low_seed, bw_min = match.lowest(bw_low)
    high_seed, bw_max = match.highest(bw_high)
    margin_seed, pm_min = match.lowest(margin)
    pulse_seed, pulse_worst = match.largest(pulse)
    mismatch_seed, mismatch_worst = match.largest(mismatch6)
    print(f"samples = {len(found)}")
    print(f"sigma_mv_one_fin = {1e3 * mismatch.SIGMA_ONE_FIN:g}")
    print(f"offset_ps_worst = {1e12 * abs(offset_worst):.3f}")
    print(f"# offset_ps_worst is seed {offset_seed} at {1e12 * offset_worst:+.3f} ps, static error over N = 16 to 30")
    print(f"bw_min_mhz = {bw_min / 1e6:.3f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.3f}")
    print(f"pm_min_deg = {pm_min:.2f}")
    print(f"offset_seed = {offset_seed}")
    print(f"bw_min_seed = {low_seed}")
    print(f"bw_max_seed = {high_seed}")
    print(f"pm_min_seed = {margin_seed}")
    print(f"pulse_offset_ps_worst = {1e12 * pulse_worst:.3f}")
    print(f"pulse_offset_seed = {pulse_seed}")
    print(f"pulse_offset_sigma_ps = {1e12 * np.std(list(pulse.values()), ddof=1):.3f}")
    print(f"mismatch_code6_sigma_pct = {np.std(list(mismatch6.values()), ddof=1):.3f}")
    print(f"mismatch_code6_worst_pct = {mismatch_worst:.3f}")
    print(f"mismatch_code6_seed = {mismatch_seed}")
    print(f"mismatch_code0_sigma_pct = {np.std(list(mismatch0.values()), ddof=1):.3f}")
    print(f"icp_code6_sigma_pct = {match.sigma_pct({s: p.icp(6) for s, p in found.items()}):.3f}")
    print(f"icp_code0_sigma_pct = {match.sigma_pct({s: p.icp(0) for s, p in found.items()}):.3f}")
    print(f"bias_sigma_pct = {match.sigma_pct({s: p.bias for s, p in found.items()}):.3f}")
    print(f"tap_step_sigma_pct = {match.sigma_pct({s: p.taps[5] - p.taps[1] for s, p in found.items()}):.3f}")
    shift = {seed: max(abs(part.track[tap] - part.taps[int(tap[1])]) for tap in match.TRACK)
             for seed, part in found.items()}
    shift_seed, shift_worst = match.largest(shift)
    print(f"lock_tap_shift_mv_worst = {1e3 * shift_worst:.3f}")
    print(f"# lock_tap_shift_mv_worst: seed {shift_seed}, taps 1, 2, 4 and 5 in lock against the trim's")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"saturated_cases = {saturated}")
    print(f"saturated_parts = {sum(any(row['saturated'] for row in table) for table in rows.values())}")
    room_low, room_high = zip(*(match.code_room(table) for table in rows.values()))
    print(f"code_room_low = {min(room_low):.3f}")
    print(f"code_room_high = {min(room_high):.3f}")
    nominal_low, nominal_high = match.code_room(nominal_rows)
    print(f"nominal_code_room_low = {nominal_low:.3f}")
    print(f"nominal_code_room_high = {nominal_high:.3f}")
    print("# nominal trim by N: " + ", ".join(f"{row['n']} code {row['code']} ({row['units']:.2f} units)"
                                             for row in nominal_rows))
    print(f"unreached_cases = {unreached}")
    print(f"nominal_bw_min_mhz = {min(row['bw_hz'] for row in nominal_rows if row['reached']) / 1e6:.3f}")
    print(f"nominal_bw_max_mhz = {max(row['bw_hz'] for row in nominal_rows if row['reached']) / 1e6:.3f}")
    print(f"nominal_pm_min_deg = {min(row['pm_deg'] for row in nominal_rows if row['reached']):.2f}")
    outside = sum(1 for seed in reached if bw_low[seed] < 6e6 or bw_high[seed] > 12e6)
    print(f"parts_outside_6_12_mhz = {outside}")

    # PER PART
    table = {seed: {"up_a": part.up, "dn_a": part.dn, "idle_a": part.idle, "bias_a": part.bias,
                    "taps_v": part.taps, "offset_s": part.offset, "rows": rows[seed]}
             for seed, part in found.items()}
    (folder / "match_parts.json").write_text(json.dumps(table, indent=1, default=numpy_scalar) + "\n")
    for seed in found:
        print(f"# seed {seed}: up/dn {mismatch6[seed]:+.1f} %, pulse {1e12 * pulse[seed]:+.2f} ps, "
              f"bw {bw_low[seed] / 1e6:.2f} to {bw_high[seed] / 1e6:.2f} MHz, pm {margin[seed]:.1f} deg, "
              f"codes {min(r['code'] for r in rows[seed])} to {max(r['code'] for r in rows[seed])}")
    print(f"cpu_min = {bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    bench.run("match", main)
