#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, drift  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff")
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))
LIMIT_CYCLES = 4000          # from the start of the drift to a new calibration

# A real drift passes its band's reach slowly, so the logic first sees a cycle slipped only now
# and then. The marginal case stops the drift where the held band is 0.5 % past its reach, which
# slips one cycle in 200.
MARGINAL = 0.005
MARGINAL_PROCESSES = ("tt",)


def report(process, start, end, holds):
    """Comment lines and figures of one direction; returns the lost holds."""
    prefix = f"{process}_{start}_to_{end}"
    for entry in holds:
        cal, room = entry.calibration, entry.room
        state = "held" if entry.held else "lost"
        detail = ""
        if entry.track is not None:
            detail = f", peak error {entry.track.peak_error_s * 1e12:.0f} ps"
        if entry.loop is not None:
            detail += (f", bandwidth {entry.loop.bandwidth_hz / 1e6:.2f} MHz, "
                       f"margin {entry.loop.margin_deg:.1f} deg")
        print(f"# {prefix} N {entry.n}: band {cal.band}, code {cal.code}, fs {cal.fs}, "
              f"vctrl {room.vctrl_v:.3f} V, room {room.below_mv:.1f} and {room.above_mv:.1f} mV, {room.below_pct:.2f} and "
              f"{room.above_pct:.2f} %, {state}{detail}")

    held = [entry for entry in holds if entry.held]
    lost = [entry for entry in holds if not entry.held]
    least_mv = drift.least_room(holds, "least_mv")
    least_pct = drift.least_room(holds, "least_pct")
    print(f"{prefix}_held = {len(held)}")
    print(f"{prefix}_lost = {len(lost)}")
    print(f"{prefix}_least_room_n = {least_mv.n}")
    print(f"{prefix}_least_room_mv = {least_mv.room.least_mv:.1f}")
    print(f"{prefix}_least_room_pct_n = {least_pct.n}")
    print(f"{prefix}_least_room_pct = {least_pct.room.least_pct:.2f}")
    if held:
        print(f"{prefix}_held_least_room_mv = {min(entry.room.least_mv for entry in held):.1f}")
        print(f"{prefix}_peak_error_ps = {max(entry.track.peak_error_s for entry in held) * 1e12:.1f}")
        print(f"{prefix}_bw_min_mhz = {min(entry.loop.bandwidth_hz for entry in held) / 1e6:.3f}")
        print(f"{prefix}_bw_max_mhz = {max(entry.loop.bandwidth_hz for entry in held) / 1e6:.3f}")
        print(f"{prefix}_pm_min_deg = {min(entry.loop.margin_deg for entry in held):.2f}")
    return lost


def logic_cases(process, start, end, lost):
    """The lost case with the largest shortfall, drifted the whole way, and at the processes in
    MARGINAL_PROCESSES the same modulus stopped just past its band's reach. The logic case finds
    that stop from the band and fs it holds, because its own calibration can differ from the
    model's by an fs step, and a step is about 1.3 %."""
    if not lost:
        return []
    worst = drift.least_room(lost, "least_pct")
    name = f"{process}_{start}_to_{end}_{worst.n}"
    cases = [{"name": name, "start": f"{process}_{start}", "end": f"{process}_{end}", "n": worst.n,
              "ramp_cycles": drift.RAMP_CYCLES, "share": 1.0, "limit_cycles": LIMIT_CYCLES}]
    if process in MARGINAL_PROCESSES:
        marginal = {key: value for key, value in cases[0].items() if key != "share"}
        cases.append({**marginal, "name": name + "_marginal", "excess": MARGINAL})
    return cases


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases"),
                        help="folder of params_drift_PROCESS_cold.json and _hot.json")
    parser.add_argument("--build", default=os.path.join(os.environ["SIGNOFF_DIR"], "drift")
                        if os.environ.get("SIGNOFF_DIR") else str(ROOT / "build" / "drift"))
    args = parser.parse_args()

    # HELD BAND AND CODE, MODEL
    files, cases, totals = {}, [], {"held": 0, "lost": 0, "mv": [], "pct": []}
    for process in PROCESSES:
        paths, parameters = drift.parameter_files(args.params, process)
        files.update({f"{process}_{end}": path for end, path in paths.items()})
        for start, end in DIRECTIONS:
            holds = drift.sweep(parameters[start], parameters[end])
            lost = report(process, start, end, holds)
            totals["held"] += len(holds) - len(lost)
            totals["lost"] += len(lost)
            totals["mv"] += [entry.room.least_mv for entry in holds]
            totals["pct"] += [entry.room.least_pct for entry in holds]
            cases += logic_cases(process, start, end, lost)
    print(f"held_cases = {totals['held']}")
    print(f"lost_cases = {totals['lost']}")
    print(f"least_room_mv = {min(totals['mv']):.1f}")
    print(f"least_room_pct = {min(totals['pct']):.2f}")

    # LOSS AND NEW CALIBRATION, LOGIC AGAINST THE MODEL
    results = drift.relock(cases, files, args.build) if cases else {}
    for name, figures in results.items():
        detail = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                           for key, value in figures.items() if key != "faults")
        print(f"# {'pass' if figures['passed'] else 'fail'} {name}: {detail}"
              + (f"; {figures['faults']}" if figures["faults"] else ""))
    passed = [figures for figures in results.values() if figures["passed"]]
    print(f"relock_cases = {len(results)}")
    print(f"relock_failures = {len(results) - len(passed)}")
    if passed:
        print(f"relock_us_max = {max(figures['relock_us'] for figures in passed):.3f}")
        print(f"loss_to_lock_us_max = {max(figures['loss_to_lock_us'] for figures in passed):.3f}")
    if results:
        print(f"clk_out_error_pct_max = {max(figures['clk_out_error_pct'] for figures in results.values()):.3f}")

    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    bench.run("drift", main)
