import argparse
import hashlib
import json
import math
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "waiquad.limits.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BENCHES = ("pump", "loop", "divider")
KEPT = "## Findings"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.+)$")

# Figures without a row, shown beside the rows to judge whether a block still works
OTHER = {
    "pump": ["cp_unit_ua", "cp_code_range", "cp_mismatch_pct", "cp_offset_ps", "cp_offset_window_ps",
             "pfd_ref_lead_ps", "pfd_div_lead_ps", "pfd_reset_min_ps", "pfd_reset_ps", "cp_leak_hot_na",
             "preset_leak_na", "bias_start_ns", "preset_settle_ns", "preset_centre_frac", "cp_start_ns",
             "cp_dump_mv", "pump_uw"],
    "loop": ["band_7g5", "vctrl_7g5_v", "kvco_7g5_ghz_per_v", "drift_below_pct", "drift_above_pct",
             "step_min_pct", "step_max_pct", "tuning_min_pct", "tuning_max_pct", "slope_ratio_worst",
             "buf_duty_pct_band0", "buf_duty_pct_band15", "icp_code6_ua", "offset_ps", "leakage_na",
             "code_min", "code_max", "bw_max_icp_held_mhz", "pm_min_icp_held_deg"],
    "divider": ["periods"],
}


class CrossingError(RuntimeError):
    pass


def netlists_digest():
    """Digest of the cell netlists and hand SPICE that every bench reads."""
    digest = hashlib.sha1()
    for path in sorted([*(ROOT / "build" / "netlist").glob("*.spice"), *(ROOT / "spice").glob("*.spice")]):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


# CROSSINGS FROM THE CORNER TABLE

def crossings(table):
    """Slow and cold, fast and hot at low supply, and each process corner with the passives of the
    other. Supply, temperature and spread ends are the extremes of the corner table."""
    corners = {row["name"]: row for row in table["corner"]}
    low = min(row["vdd"] for row in corners.values())
    cold = min(row["temp"] for row in corners.values())
    hot = max(row["temp"] for row in corners.values())
    spreads = [row["params"][name] for row in corners.values() for name in ("rspread", "cspread")]
    least, most = min(spreads), max(spreads)

    def crossing(base, about, vdd=None, temp=None, spread=None):
        row = corners[base]
        return {"about": about, "corner": base, "process": row["process"],
                "vdd": row["vdd"] if vdd is None else vdd, "temp": row["temp"] if temp is None else temp,
                "rspread": row["params"]["rspread"] if spread is None else spread,
                "cspread": row["params"]["cspread"] if spread is None else spread,
                "options": ([] if vdd is None else ["--vdd", f"{vdd:g}"]) +
                           ([] if temp is None else ["--temp", f"{temp:g}"]) +
                           ([] if spread is None else ["--rspread", f"{spread:g}", "--cspread", f"{spread:g}"])}

    return {
        "slow_cold": crossing("ss", "slow and cold", vdd=low, temp=cold),
        "fast_hot": crossing("ff", "fast and hot at low supply", vdd=low, temp=hot),
        "slow_rc_low": crossing("ss", "slow devices, low R and C", spread=least),
        "fast_rc_high": crossing("ff", "fast devices, high R and C", spread=most),
    }


def command(bench, crossing):
    return ["python3", f"benches/{bench}.py", "--corner", crossing["corner"], "--wirex", "1",
            *crossing["options"]]


# ONE BENCH AT ONE CROSSING

def run(bench, name, table):
    if bench not in BENCHES:
        raise CrossingError(f"unknown bench {bench}")
    crossing = crossings(table)[name]
    words = command(bench, crossing)
    RUNS.mkdir(parents=True, exist_ok=True)
    stem = RUNS / f"{bench}_{name}"
    stem.with_suffix(".json").unlink(missing_ok=True)
    netlists = netlists_digest()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    # A netlist rebuilt while the bench ran leaves no telling which one each deck read.
    if netlists_digest() != netlists:
        raise CrossingError(f"the netlists changed while {bench} ran at {name}: run it again")
    stem.with_suffix(".log").write_text(done.stdout + ("\n# STDERR\n" + done.stderr if done.stderr else ""))

    # The record is written even when the bench fails, so that the failure reaches the document.
    record = {"bench": bench, "crossing": name, "command": " ".join(words), "exit": done.returncode,
              "cpu_minutes": round(cpu, 2), "netlists": netlists, "stdout": done.stdout,
              "stderr": done.stderr}
    stem.with_suffix(".json").write_text(json.dumps(record, indent=1))
    print(f"{bench} at {name}: exit {done.returncode}, {cpu:.2f} CPU minutes")


def figures(text):
    """name = value lines of a bench's output. A line of that form whose value is neither a number
    nor JSON raises."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            values[name] = float(value)
        except ValueError:
            try:
                values[name] = json.loads(value)
            except json.JSONDecodeError:
                raise CrossingError(f"unreadable figure line: {line}") from None
    return values


def load(bench, name):
    path = RUNS / f"{bench}_{name}.json"
    if not path.exists():
        raise CrossingError(f"no record {path}: run make crossings")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    if {"command", "exit", "cpu_minutes", "netlists", "stdout", "stderr"} - record.keys():
        raise CrossingError(f"{path}: incomplete record")
    record["figures"] = figures(record["stdout"])
    return record


# ROWS AGAINST THE LIMITS

def pending_rows():
    rows = set()
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and ":spec:" in words[0]:
            rows.add(words[0].split(":spec:")[1])
    return rows


def rows_for(table, bench, crossing):
    """Rows of the bench that hold at this crossing: no wire load other than its own, and a corner
    list, if any, that holds the crossing's base corner."""
    found = []
    for spec in table["spec"]:
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench:
            continue
        if any(key != "wirex" or value != 1 for key, value in spec.get("at", {}).items()):
            continue
        if "corners" in spec and crossing["corner"] not in spec["corners"]:
            continue
        found.append(dict(spec, name_in_bench=figure))
    return found


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def judge(spec, record, pending):
    """Value and result of one row at one crossing. A figure printed before the bench failed is
    still judged, since it came from a finished simulation."""
    value = record["figures"].get(spec["name_in_bench"])
    if value is None:
        if record["exit"] != 0:
            return "", "not measured, the bench failed"
        if spec["name"] in pending:
            return "", "not built (pending)"
        if spec.get("stretch"):
            return "", "not measured (stretch)"
        raise CrossingError(f"{record['command']} printed no {spec['name_in_bench']}")
    if not isinstance(value, float) or math.isnan(value):
        return str(value), "missed, not a number"
    met = spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
    result = "met" if met else "missed"
    return f"{value:g}", result + (" (stretch)" if spec.get("stretch") else "")


# DOCUMENT

def failure_text(record):
    lines = [line.strip() for line in record["stderr"].splitlines() if line.strip()]
    if not lines:
        return f"exit {record['exit']} with nothing on stderr"
    # A bench's message can name its run folder; the document gives it from the project's root.
    text = re.sub(r"^\w+ bench failed(?: at \S+)?: ", "", lines[-1])
    return text.replace(f"{ROOT}/", "")


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False, break_long_words=False)


def report(table):
    pending = pending_rows()
    chosen = crossings(table)
    records = {(bench, name): load(bench, name) for name in chosen for bench in BENCHES}
    digests = {record["netlists"] for record in records.values()}
    if len(digests) != 1:
        raise CrossingError(f"the records come from {len(digests)} different sets of netlists: "
                            "run make crossings again")
    failed = [record for record in records.values() if record["exit"] != 0]
    missed = []
    total = sum(record["cpu_minutes"] for record in records.values())

    text = ["# Crossings", "",
            paragraph("Each block's shortest bench was run once, outside CI, at the crossings of the "
                      "corner table that the specification's ranges allow. The pump bench covers the "
                      "bias, PFD, charge pump and preset, the loop bench covers the oscillator's tuning "
                      "sweep and the model's loop figures, and the divider bench covers exact division. "
                      "Tuning, pump and divider figures come from the schematic netlists with estimated "
                      "wire loads (wirex 1). Bandwidth, margin, lock time, jitter and spurs are model "
                      "figures, with parameters benched by the loop bench at the same crossing."), "",
            paragraph("The tables were written by `dev/crossings.py report` from the run of "
                      f"`make -j2 crossings`, which took {total:.1f} CPU minutes for the {len(records)} "
                      "bench runs, all on the same netlists (digest "
                      f"{digests.pop()} of build/netlist and spice). Limits are the specification's rows "
                      "that hold at the crossing's base corner with single wire loads. A bench that "
                      "stopped after printing some figures still has those figures judged."), "",
            "| Crossing | Models | Supply (V) | Temperature (C) | rspread | cspread |",
            "|---|---|---|---|---|---|"]
    for name, crossing in chosen.items():
        text.append(f"| {name} ({crossing['about']}) | {crossing['process']} | {crossing['vdd']:g} | "
                    f"{crossing['temp']:g} | {crossing['rspread']:g} | {crossing['cspread']:g} |")

    text += ["", "## Results", ""]
    for name, crossing in chosen.items():
        text += [f"### {name}", "", "| Row | Figure | Value | Limit | Result |", "|---|---|---|---|---|"]
        for bench in BENCHES:
            record = records[(bench, name)]
            for spec in rows_for(table, bench, crossing):
                value, result = judge(spec, record, pending)
                if result.startswith("missed") and not spec.get("stretch"):
                    missed.append((name, spec["name"], value))
                text.append(f"| {spec['name']} | {spec['figure']} | {value} | {limit_text(spec)} | {result} |")
        text += ["", "| Bench | Command | Exit | CPU minutes |", "|---|---|---|---|"]
        for bench in BENCHES:
            record = records[(bench, name)]
            text.append(f"| {bench} | `{record['command']}` | {record['exit']} | {record['cpu_minutes']:.2f} |")
        for bench in BENCHES:
            record = records[(bench, name)]
            if record["exit"] != 0:
                text += ["", paragraph(f"The {bench} bench stopped at {name} with exit {record['exit']}: "
                                       f"`{failure_text(record)}`")]
        text.append("")

    text += ["### Figures without a row", "",
             paragraph("These figures have no row of their own in the specification. They show "
                       "whether each block still works at the crossing, and the pump figures reach "
                       "the rows through the model's parameters."), "",
             "| Figure | " + " | ".join(chosen) + " |", "|---|" + "---|" * len(chosen)]
    for bench in BENCHES:
        for figure in OTHER[bench]:
            cells = []
            for name in chosen:
                record = records[(bench, name)]
                value = record["figures"].get(figure)
                if value is None and record["exit"] != 0:
                    cells.append("failed")
                elif not isinstance(value, float):
                    raise CrossingError(f"{record['command']} printed no {figure}")
                else:
                    cells.append(f"{value:.4g}")
            text.append(f"| {bench}.{figure} | " + " | ".join(cells) + " |")

    kept = ""
    if DOC.exists():
        old = DOC.read_text()
        if KEPT in old:
            kept = old[old.index(KEPT):]
    DOC.write_text("\n".join(text) + "\n" + ("\n" + kept if kept else ""))
    print(f"wrote {DOC.relative_to(ROOT)}: {len(failed)} bench runs failed, {len(missed)} rows missed")
    for record in failed:
        print(f"  failed: {record['command']}: {failure_text(record)}")
    for name, row, value in missed:
        print(f"  missed: {row} at {name} ({value})")
    return 1 if failed or missed else 0


def main():
    parser = argparse.ArgumentParser(description="Block benches at the crossings of the corner table")
    sub = parser.add_subparsers(dest="action", required=True)
    one = sub.add_parser("run", help="run one bench at one crossing into build/crossings")
    one.add_argument("bench", choices=BENCHES)
    one.add_argument("crossing")
    sub.add_parser("report", help="write doc/crossings.md from the records in build/crossings")
    args = parser.parse_args()
    table = tomllib.loads(LIMITS.read_text())
    try:
        if args.action == "run":
            if args.crossing not in crossings(table):
                parser.error(f"unknown crossing {args.crossing}, one of {', '.join(crossings(table))}")
            run(args.bench, args.crossing, table)
            return 0
        return report(table)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
