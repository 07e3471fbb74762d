#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
REPORT_FOLDER = Path("reports/asap7/ctrl/base")
LOG_FOLDER = Path("logs/asap7/ctrl/base")


class FlowError(Exception):
    pass


def read_sections(text):
    """Split a corner report into its '== name' sections."""
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise FlowError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def read_corner(text, corner):
    """Figures of one corner's timing report: slacks in ns, cells and areas."""
    sections = read_sections(text)
    for name in ("check_setup", "setup", "hold", "electrical", "figures"):
        if name not in sections:
            raise FlowError(f"{corner} report has no {name} section")

    warnings = [line for line in sections["check_setup"] if line.strip()]
    if warnings:
        raise FlowError(f"{corner} constraints are not clean: {warnings[0].strip()}")

    values = {}
    for line in sections["figures"]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] in values:
            raise FlowError(f"unreadable figure line in the {corner} report: {line!r}")
        values[fields[0]] = fields[1]

    needed = ("corner", "time_unit_s", "setup_slack", "hold_slack", "cells", "cell_area_um2",
              "core_area_um2")
    missing = [name for name in needed if name not in values]
    if missing:
        raise FlowError(f"{corner} report lacks {', '.join(missing)}")
    if values["corner"] != corner:
        raise FlowError(f"{corner} report was written for corner {values['corner']}")

    try:
        unit = float(values["time_unit_s"])
        setup = float(values["setup_slack"]) * unit * 1e9
        hold = float(values["hold_slack"]) * unit * 1e9
        cells = int(values["cells"])
        cell_area = float(values["cell_area_um2"])
        core_area = float(values["core_area_um2"])
    except ValueError as error:
        raise FlowError(f"{corner} report: {error}") from None

    # OpenSTA gives an infinite slack when nothing is timed.
    for name, slack in (("setup", setup), ("hold", hold)):
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"{corner} {name} slack {slack} ns: no timed path")
    if cells <= 0 or cell_area <= 0 or core_area <= cell_area:
        raise FlowError(f"{corner} report: {cells} cells, {cell_area} um2 in a core of {core_area} um2")

    electrical = sum(line.rstrip().endswith("(VIOLATED)") for line in sections["electrical"])
    return {"setup": setup, "hold": hold, "electrical": electrical, "cells": cells,
            "cell_area": cell_area, "core_area": core_area}


def read_violations(log_text, report_text):
    """Violations left by the last detailed routing pass, from its log and its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed-route log does not show routing complete")
    logged = int(counts[-1])

    reported = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    if reported != logged:
        raise FlowError(f"detailed routing logged {logged} violations and reported {reported}")
    return logged


def worst(corners):
    """Worst setup and hold slack over the corners."""
    return {name: min(figures[name] for figures in corners.values()) for name in ("setup", "hold")}


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            print(line, file=sys.stderr)
        raise FlowError(f"the flow stopped with status {status}, log in {log}")


def main():
    parser = argparse.ArgumentParser()
    default_work = (Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR")
                    else ROOT / "build" / "flow")
    parser.add_argument("--work", type=Path, default=default_work, help="folder of the flow's run")
    args = parser.parse_args()

    try:
        run_flow(args.work)
        corners = {corner: read_corner(read_file(args.work / REPORT_FOLDER / f"7_sta_{corner}.rpt"),
                                       corner)
                   for corner in CORNERS}
        violations = read_violations(read_file(args.work / LOG_FOLDER / "5_2_route.log"),
                                     read_file(args.work / REPORT_FOLDER / "5_route_drc.rpt"))
        if len({(figures["cells"], figures["core_area"]) for figures in corners.values()}) != 1:
            raise FlowError("the corners read different layouts")
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    layout = corners["slow"]
    print("# ctrl through the stock ORFS flow on asap7, each corner timed alone on the extracted layout")
    print("# 5 % derate early and late on cells and nets, slow is SS 0.63 V 100 C and fast is FF 0.77 V 25 C")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
        print(f"slew_cap_violations_{corner} = {corners[corner]['electrical']}")
    slacks = worst(corners)
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {layout['cells']}")
    print(f"cell_area_um2 = {layout['cell_area']:.1f}")
    print(f"core_area_um2 = {layout['core_area']:.1f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
