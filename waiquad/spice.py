"""Corner set-up and ngspice runs for the project's benches."""

import argparse
import hashlib
import os
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
LIMITS = ROOT / "signoff" / "waiquad.limits.toml"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines that void a run even when ngspice exits with 0
FATAL = re.compile(
    r"Timestep too small|simulation\(s\) aborted|aborted|doAnalyses: .*|"
    r"^\s*(Error|ERROR|Fatal)\b|error:|Unable to open|Undefined parameter|"
    r"Too (few|many) parameters|no such command|could not find a valid modelname|"
    r"unknown subckt|incomplete or empty netlist", re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)
FAILED_MEASURE = re.compile(r"(?:meas\w*\s+\w+\s+(\w+).*failed|error: measure\s+(\w+))", re.I)

WORKERS = 3                                  # ngspice runs a bench keeps going at once
CORES = len(os.sched_getaffinity(0))
IDLE_POLL = 5.0                              # s between looks at the load


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rspread: float
    cspread: float
    wirex: float
    seed: int | None
    header: Path | None   # set by signoff
    netlist: Path | None  # set by signoff
    folder: Path


def _corner_table():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner_names():
    """Names of the corners in the limits file."""
    return set(_corner_table())


def corner(name=None, folder=None, wirex=None, process=None, vdd=None, temp=None, rspread=None,
           cspread=None):
    """The corner of this run: signoff's environment, or a corner of the limits file for a hand run.
    A hand run may set the models, supply and temperature apart from the row's, which names the
    corner after them (ff_v0.665_t105). Passive spreads set apart from the row's are added to
    that name (ss_v0.665_t105_r0.8_c0.8)."""
    env = os.environ
    if "SIGNOFF_CORNER" in env and name is None:
        seed = env.get("SIGNOFF_SEED") or None
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_RSPREAD"]),
                      float(env["SIGNOFF_CSPREAD"]), float(env["SIGNOFF_WIREX"]),
                      int(seed) if seed else None, Path(env["SIGNOFF_HEADER"]),
                      Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))
    name = name or env.get("WAIQUAD_CORNER", "tt")
    row = _corner_table()[name]
    params = dict(row["params"])
    if wirex is not None:
        params["wirex"] = wirex
    if process is not None and process not in MODELS:
        raise ValueError(f"no models for process {process}")
    for spread in (rspread, cspread):
        if spread is not None and not spread > 0:
            raise ValueError(f"passive spread {spread} is not positive")
    crossing = (process, vdd, temp, rspread, cspread) != (None,) * 5
    passives = (rspread, cspread) != (None, None)
    process = process or row["process"]
    vdd = row["vdd"] if vdd is None else vdd
    temp = row["temp"] if temp is None else temp
    params["rspread"] = params["rspread"] if rspread is None else rspread
    params["cspread"] = params["cspread"] if cspread is None else cspread
    if crossing:
        name = f"{process}_v{vdd:g}_t{temp:g}"
    if passives:
        name += f"_r{params['rspread']:g}_c{params['cspread']:g}"
    folder = Path(folder or ROOT / "build" / "hand" / f"{name}_w{params['wirex']:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(name, process, vdd, temp, params["rspread"],
                  params["cspread"], params["wirex"], None, None, None, folder)


def bench_corner(bench, description=None, plot=False, options=None):
    """A bench's corner and arguments: signoff's corner, or --corner and --wirex for a hand run
    in a folder of the bench's own (build/hand/BENCH_CORNER_wWIREX). --process, --vdd, --temp,
    --rspread and --cspread move a hand run off the row's models, supply, temperature and passive
    spreads, to the crossings of two rows. options adds a bench's own arguments to the parser."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted(MODELS))
    parser.add_argument("--wirex", type=float)
    parser.add_argument("--process", choices=sorted(MODELS), help="models, default the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, default the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, default the corner's")
    parser.add_argument("--rspread", type=float, help="resistor spread, default the corner's")
    parser.add_argument("--cspread", type=float, help="capacitor spread, default the corner's")
    if plot:
        parser.add_argument("--plot", help="PNG to write")
    if options:
        options(parser)
    args = parser.parse_args()
    hand = (args.corner, args.wirex, args.process, args.vdd, args.temp, args.rspread, args.cspread)
    if "SIGNOFF_CORNER" in os.environ and all(value is None for value in hand):
        return corner(), args
    name = args.corner or "tt"
    c = corner(name, folder=ROOT / "build" / "hand", wirex=args.wirex, process=args.process,
               vdd=args.vdd, temp=args.temp, rspread=args.rspread, cspread=args.cspread)
    c.folder = ROOT / "build" / "hand" / f"{bench}_{c.name}_w{c.wirex:g}"
    c.folder.mkdir(parents=True, exist_ok=True)
    return c, args


def inverter_pair(name, first, second):
    """Two inverters of kit devices with their wire loads, for bench drivers and loads."""
    return f""".subckt {name} in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin={first}
Nn1 mid in vss vss nmos_lvt l=20n nfin={first}
Np2 out mid vdd vdd pmos_lvt l=20n nfin={second}
Nn2 out mid vss vss nmos_lvt l=20n nfin={second}
cw1 mid vss {{0.15f*wirex*cspread}}
cw2 out vss {{0.15f*wirex*cspread}}
.ends
"""


def _write_whole(path, text):
    """A hand run's header, cells and spiceinit are read by runs in other threads, so a file is
    replaced whole, and only when its text changes, never rewritten in place."""
    path = Path(path)
    if path.exists() and path.read_text() == text:
        return
    written = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    written.write_text(text)
    written.replace(path)


def header(c):
    """Path of the corner's model header; written for a hand run."""
    if c.header:
        return c.header
    path = c.folder / "header.spice"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    _write_whole(path,
                 f"* {c.name}\n.include {pdk}/asap7/models/ngspice/{MODELS[c.process]}\n"
                 f".option seed=1\n.temp {c.temp}\n.param vdd={c.vdd}\n"
                 f".param rspread={c.rspread}\n.param cspread={c.cspread}\n.param wirex={c.wirex}\n")
    return path


def netlist(c, cells):
    """Path of the leaf cells' netlist: signoff's, or the built netlists joined for a hand run."""
    if c.netlist:
        return c.netlist
    key = hashlib.sha1(" ".join(cells).encode()).hexdigest()[:8]
    path = c.folder / f"cells_{key}.spice"
    parts = []
    for cell in cells:
        source = NETLISTS / f"{cell}.spice"
        if not source.exists():
            raise SimulationError(f"no netlist {source}: run make netlists")
        parts.append(source.read_text())
    _write_whole(path, "".join(parts))
    return path


def _environment(folder):
    env = dict(os.environ)
    if "SIGNOFF_CORNER" not in env or "SPICE_USERINIT_DIR" not in env:
        pdk = env.get("PDK_ROOT", "/opt/pdk")
        init = folder / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        _write_whole(init / ".spiceinit", f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/{OSDI}\n")
        env["SPICE_USERINIT_DIR"] = str(init)
    return env


def check_log(text, expected=()):
    """Measures printed in an ngspice log. Any fatal line or a missing expected measure raises."""
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if fatal:
        raise SimulationError("ngspice failed: " + "; ".join(fatal[:3]))
    failed = {a or b for a, b in FAILED_MEASURE.findall(text)}
    values = {name: float(value) for name, value in MEASURE.findall(text) if name not in failed}
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError("measures missing or failed: " + ", ".join(missing))
    return values


def with_quit(deck):
    """In batch mode ngspice runs the deck's analyses again after a control block that does not
    quit, which doubles the time, so a quit is put before its end."""
    lines = deck.split("\n")
    for index, line in enumerate(lines):
        if line.strip().lower() == ".endc":
            block = lines[:index]
            opened = max(i for i, one in enumerate(block) if one.strip().lower() == ".control")
            if not any(one.strip().lower() == "quit" for one in block[opened:]):
                lines.insert(index, "quit")
            break
    return "\n".join(lines)


def run(deck, folder, name, expected=(), minutes=30):
    """Run a deck with ngspice in batch mode, single-threaded. Returns the measures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(with_quit(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n"))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=_environment(folder),
                              capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {minutes} min") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    return check_log(done.stdout + done.stderr, expected)


def _idle_core():
    return os.getloadavg()[0] < CORES - 0.5


def each(function, items, workers=WORKERS, steady=1):
    """function(item) for every item, in threads that each wait on their own ngspice run; the
    results in the items' order. After a failure no further item starts, and the failure of the
    earliest item is raised. steady threads take items whatever the load."""
    items = list(items)
    results, failures = [None] * len(items), {}
    pending = iter(enumerate(items))
    taking = threading.Lock()

    # The steady threads take every item they reach. The others start an item only while the
    # machine has a core to spare, because under a full signoff more runs at once only stretch
    # every bench's wall time and lengthen the chains that decide the time-outs.
    def work(always):
        while True:
            if not always and not _idle_core():
                time.sleep(IDLE_POLL)
                with taking:
                    if failures or exhausted[0]:
                        return
                continue
            with taking:
                if failures:
                    return
                index, item = next(pending, (None, None))
                if index is None:
                    exhausted[0] = True
                    return
            try:
                results[index] = function(item)
            except BaseException as failure:  # raised again below, in the caller's thread
                with taking:
                    failures[index] = failure

    exhausted = [False]
    threads = [threading.Thread(target=work, args=(number < steady,))
               for number in range(max(1, min(workers, len(items))))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[min(failures)]
    return results


def read_wrdata(path, names):
    """Vectors written by 'wrdata' with wr_singlescale and wr_vecnames set, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    heads = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(heads):
        raise SimulationError(f"{path}: ragged columns")
    out = {"time": data[:, 0]}
    for name in names:
        matches = [i for i, head in enumerate(heads) if head.lower() in (name.lower(), f"v({name.lower()})")]
        if not matches:
            raise SimulationError(f"{path}: no column {name}")
        out[name] = data[:, matches[0]]
    return out
