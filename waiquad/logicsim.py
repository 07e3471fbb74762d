import contextlib
import importlib
import json
import re
import shutil
import subprocess
import sys
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from waiquad import digest, model, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
PARAMS = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "logic"
SOURCES = ("reset_sync.sv", "ck4_counter.sv", "fdiv_counter.sv", "trim_rule.sv", "fs_steps.sv", "tracking.sv", "code_follow.sv",
           "ctrl.sv")
TIMESCALE = ("1ps", "1ps")
CAL_FAIL_CASES = ("no_band_reaches", "band_short", "band_short_slightly", "saturated_code", "fdiv_stopped_acquire",
                  "fdiv_stopped_locked", "ck4_stopped_acquire", "ck4_stopped_locked")
CORNERS = ("tt", "ss", "ff")
GROUPS = 3  # simulators of test_ctrl at once


class LogicSimError(RuntimeError):
    pass


def sources():
    files = [RTL / name for name in SOURCES]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise LogicSimError(f"missing RTL: {', '.join(missing)}")
    return files


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicSimError("iverilog and vvp must be on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicSimError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def build(folder, toplevel="tb_ctrl"):
    """Compile the logic with one of its harnesses into folder/toplevel."""
    folder = Path(folder) / toplevel
    harness = {"tb_ctrl": [TESTS / "tb_ctrl.sv"], "trim_rule": []}[toplevel]
    runner = _runner()
    try:
        runner.build(sources=sources() + harness, hdl_toplevel=toplevel, build_dir=folder,
                     timescale=TIMESCALE, always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise LogicSimError(f"Icarus could not compile {toplevel}: {error}") from error
    return runner, folder


_path_lock = threading.Lock()
_path_users = 0
_path_saved = None


@contextlib.contextmanager
def _test_path():
    """The project and the tests at the head of sys.path while any run needs them. The runner
    hands its own sys.path to the simulator's Python, and runs in threads share that list, so it
    is restored only when the last of them ends."""
    global _path_users, _path_saved
    with _path_lock:
        if not _path_users:
            _path_saved = list(sys.path)
            sys.path[:0] = [str(ROOT), str(TESTS)]
        _path_users += 1
    try:
        yield
    finally:
        with _path_lock:
            _path_users -= 1
            if not _path_users:
                sys.path[:] = _path_saved


def run(folder, test_module, toplevel="tb_ctrl", params_dir=PARAMS, cases=None):
    """Run the cocotb cases of test_module, or only those named in cases, and return (cases,
    figures): cases maps each case to pass or fail, figures holds what the cases recorded."""
    xml, results = _run(folder, test_module, toplevel, params_dir, cases)
    return _cases(xml), _figures(results)


def _run(folder, test_module, toplevel, params_dir, cases):
    """Run the cases and return the paths of the results and of the figures."""
    runner, build_dir = build(folder, toplevel)
    results = Path(folder) / f"{test_module}.jsonl"
    results.unlink(missing_ok=True)
    xml = Path(folder) / f"{test_module}.xml"
    xml.unlink(missing_ok=True)
    env = {
        "WAIQUAD_PARAMS_DIR": str(Path(params_dir).resolve()),
        "WAIQUAD_LOGIC_RESULTS": str(results.resolve()),
    }
    # Exact names, since the runner's testcase also takes every case whose name ends in one given
    chosen = None if cases is None else rf"^{re.escape(test_module)}\.({'|'.join(map(re.escape, cases))})$"
    try:
        with _test_path():
            runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir, test_dir=build_dir,
                        results_xml=str(xml.resolve()), extra_env=env, test_filter=chosen, seed=1,
                        timescale=TIMESCALE, log_file=Path(folder) / f"{test_module}.log")
    except (Exception, SystemExit) as error:
        raise LogicSimError(f"cocotb could not run {test_module}: {error}") from error
    return xml, results


def case_names(test_module):
    """Names of the cases of test_module in the order cocotb runs them. A case bound to two names
    in the module is found, and run, twice."""
    try:
        from cocotb._decorators import Test, TestGenerator
        with _test_path():
            module = importlib.import_module(test_module)
    except Exception as error:
        raise LogicSimError(f"cannot list the cases of {test_module}: {error}") from error
    names = []
    for item in vars(module).values():
        if isinstance(item, Test):
            names.append(item.name)
        elif isinstance(item, TestGenerator):
            names += [test.name for test in item.generate_tests()]
    if not names:
        raise LogicSimError(f"{test_module} holds no cases")
    return names


def groups(names, count=GROUPS):
    """The distinct names dealt out to count groups, back and forth, so that neighbours in the
    module, which tend to cost alike, land in different groups."""
    distinct = list(dict.fromkeys(names))
    count = max(1, min(count, len(distinct)))
    dealt = [[] for _ in range(count)]
    for index, name in enumerate(distinct):
        turn, place = divmod(index, count)
        dealt[place if turn % 2 == 0 else count - 1 - place].append(name)
    return dealt


def _entries(xml):
    """(case, pass or fail) of every case run, in the order run."""
    if not xml.is_file():
        raise LogicSimError(f"cocotb wrote no results to {xml}")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as error:
        raise LogicSimError(f"cannot read {xml}: {error}") from error
    entries = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        entries.append((case.get("name"), "fail" if failed else "pass"))
    if not entries:
        raise LogicSimError(f"{xml} holds no cases")
    return entries


def _cases(xml):
    return dict(_entries(xml))


def _figures(path):
    figures = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            try:
                entry = json.loads(line)
                figures[entry.pop("case")] = entry
            except (ValueError, KeyError, AttributeError) as error:
                raise LogicSimError(f"cannot read {path}: {error}") from error
    return figures


def lock_time_us(params_path, folder):
    """Time from the start of band search to the locked flag for N = 30 with this parameter file,
    from the logic closed around the model."""
    params_path = Path(params_path).resolve()
    folder = Path(folder)
    staged = folder / "params"
    staged.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(params_path, staged / "params_lock.json")
    cases, figures = run(folder, "test_lock_time", params_dir=staged)
    entry = figures.get("lock_time", {})
    if cases.get("lock_time") != "pass" or "lock_time_us" not in entry:
        raise LogicSimError(f"the logic did not lock at N = 30 with {params_path}")
    return entry["lock_time_us"]


RESET_LOCKS = 4  # first release, modulus write, forced start, reset while locked


def _icarus(folder, name, toplevel, files, figures):
    """Compile and run a plain Icarus test and return the named integer figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicSimError("iverilog and vvp must be on PATH")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", toplevel, *map(str, files)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicSimError(f"Icarus could not compile the {name} test: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = folder / f"{name}.log"
    log.write_text(ran.stdout + ran.stderr)
    found = [re.search(rf"^{figure} = (\d+)$", ran.stdout, re.M) for figure in figures]
    if ran.returncode != 0 or not all(found):
        raise LogicSimError(f"the {name} test did not finish, see {log}")
    return tuple(int(match.group(1)) for match in found)


def reset_test(folder):
    """Outputs left unknown after reset and the locks reached, from the Icarus reset test."""
    return _icarus(folder, "reset", "reset_tb", [*sources(), TESTS / "reset_tb.sv"],
                   ("reset_unknown", "reset_locks"))


def follow_test(folder):
    """Triples (code, fs_ref, fs) checked and those where code_follow differs from the code rule,
    from the exhaustive Icarus test."""
    return _icarus(folder, "follow", "follow_tb", [RTL / "code_follow.sv", TESTS / "follow_tb.sv"],
                   ("follow_checked", "follow_mismatches"))


def check_params(params_dir=PARAMS, tree=ROOT):
    """Read the parameter set of each corner and fail unless it was benched on this tree's
    netlists."""
    sets = {}
    for corner in CORNERS:
        path = Path(params_dir) / f"params_{corner}.json"
        try:
            sets[path] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise LogicSimError(f"cannot read the parameter file {path}: {error}") from error
    for path, data in sets.items():
        try:
            digest.check(data, path, "make params", tree)
            model.Parameters(data)
        except (digest.DigestError, model.ModelError) as error:
            raise LogicSimError(f"{path}: {error}") from None


def _ctrl_group(folder, names, params_dir):
    """One group's share of test_ctrl, checked to have run exactly the cases asked for."""
    xml, results = _run(folder, "test_ctrl", "tb_ctrl", params_dir, list(dict.fromkeys(names)))
    ran = [name for name, _ in _entries(xml)]
    if ran != names:
        raise LogicSimError(f"{xml} holds the cases {ran}, not {names}")
    return _cases(xml), _figures(results)


def _trim_and_reset(folder, params_dir):
    trim = run(folder, "test_trim", toplevel="trim_rule", params_dir=params_dir)
    return trim, reset_test(folder)


def run_all(folder=BUILD, params_dir=PARAMS, tree=ROOT):
    """Every case of the logic bench and the reset test: (cases, figures, totals)."""
    folder = Path(folder)
    check_params(params_dir, tree)

    # Groups of test_ctrl beside the trim and reset tests
    # Every case resets the logic and builds its own loop and plant, so its result does not hang
    # on the cases run before it in the same simulator. A case run twice stays in one group.
    order = case_names("test_ctrl")
    shares = [[name for name in order if name in group] for group in groups(order)]

    def job(index):
        if index < len(shares):
            return _ctrl_group(folder / f"ctrl_{index + 1}", shares[index], params_dir)
        return _trim_and_reset(folder, params_dir)

    # In one simulator the cases took 8.4 minutes at tt on a loaded machine, near the bench's 10-minute
    # limit, so every group runs whatever the load.
    found = spice.each(job, range(len(shares) + 1), workers=len(shares) + 1, steady=len(shares) + 1)
    (trim_cases, trim_figures), (unknown, locks) = found.pop()

    # Results in the order of a single run
    cases, figures = {}, {}
    for group_cases, group_figures in found:
        cases.update(group_cases)
        figures.update(group_figures)
    cases = {name: cases[name] for name in order}
    cases.update(trim_cases)
    figures.update(trim_figures)
    cases["reset_test"] = "pass" if unknown == 0 and locks == RESET_LOCKS else "fail"
    figures["reset_test"] = {"reset_unknown": unknown, "locks": locks, "locks_expected": RESET_LOCKS}
    reported = [name for name in CAL_FAIL_CASES
                if cases.get(name) == "pass" and figures.get(name, {}).get("reported") == 1]
    totals = {
        "failures": sum(1 for result in cases.values() if result != "pass"),
        "cases": len(cases),
        "cal_fail_cases": len(reported),
        "reset_unknown": unknown,
    }
    return cases, figures, totals
