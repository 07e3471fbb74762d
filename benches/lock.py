#!/usr/bin/env python3
import importlib.util
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import measure, spice, tuning  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop", Path(__file__).resolve().parent / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

FREF = 250e6
PERIOD = 1 / FREF
N = 30
TARGET = N * FREF
CODE = 8
MAX_STEPS = (2e-12, 1.8e-12, 1.6e-12)        # the kit's models stall now and then at one time point
PRESETTLE = 16e-9
LOCK = 260e-9
STEP = 240e-12
CYCLES = 16
TOLERANCE = 10e-12
DRIVER_DELAY = 8e-12                         # ref source to the pfd input

DRIVER = spice.inverter_pair("lockdrv", 4, 8)


def leaf_cells():
    text = (spice.ROOT / "spice" / "waiquad.spice").read_text()
    found = re.search(r"^\*\s*leaf cells:(.*)$", text, re.M)
    if not found:
        raise spice.SimulationError("spice/waiquad.spice has no leaf cells line")
    return found.group(1).split()


def upper_levels():
    return sorted((spice.ROOT / "spice").glob("*.spice"))


def count_devices(paths, top="waiquad"):
    """Transistors in the flattened hierarchy under top."""
    cells, name = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                cells[name] = []
            elif head == ".ends":
                name = None
            elif name and head[0] in "nx":
                cells[name].append(words)

    def count(cell):
        if cell not in cells:
            raise spice.SimulationError(f"subcircuit {cell} not found")
        total = 0
        for words in cells[cell]:
            if words[0][0] in "nN":
                total += 1
            else:
                total += count([word for word in words[1:] if "=" not in word][-1].lower())
        return total

    return count(top)


def ip_line(band, code):
    bits = lambda value: " ".join("vdd" if value >> bit & 1 else "vss" for bit in (3, 2, 1, 0))
    # en_bias en_cp en_vco en_pre, sel = 3, band, code, m3 m2 div1 div0 = 1 1 1 0, gate
    return (f"xip ref rst vdd vdd vdd vss vss vdd vdd {bits(band)} {bits(code)} "
            f"vdd vdd vdd vss vdd clk_out fdiv ck4 vctrl vdd vss waiquad")


def deck(c, title, body, stop, step, vectors, measures=""):
    includes = "\n".join(f".include {path}" for path in upper_levels())
    return f"""* {title}
.include {spice.header(c)}
.include {spice.netlist(c, leaf_cells())}
{includes}
{DRIVER}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vss vss 0 0
{body}
cclk clk_out vss {{20f*cspread}}
xck4load ck4 ck4load vdrv vss lockdrv
xfdivload fdiv fdivload vdrv vss lockdrv
.options method=trap
* From the operating point: the bias and the pump's replica loop start settled, as they are
* when calibration closes the loop. The ring is held at one node during it so that it starts.
.tran {step:.3g} {stop:.4g} 0 {step:.3g}
{measures}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
run
wrdata wave.txt {' '.join(vectors)}
.endc
"""


def preset(c, cells):
    """Band nearest the target at mid window, and vctrl at the target on that band's curve."""
    low, high, volts = loop.levels(c)
    middle = 0.5 * (low + high)
    step = min(loop.MAX_STEP, 1 / (loop.STEPS * 1.25 * TARGET))
    found = {}

    def at_middle(band):
        if band not in found:
            # two equal levels, the first carrying the ring's start-up
            holds = np.array([1.6e-9, 1.2e-9])
            found[band] = loop.attempt(c, cells, band, [middle, middle], holds, step)[0][1]
            print(f"# band {band} at {middle:.3f} V: {found[band] / 1e9:.3f} GHz")
        return found[band]

    first, last = 0, loop.BANDS - 1
    while first < last:
        band = (first + last + 1) // 2
        if at_middle(band) <= TARGET:
            first = band
        else:
            last = band - 1
    candidates = [band for band in (first, first + 1) if band < loop.BANDS]
    band = min(candidates, key=lambda b: abs(np.log(at_middle(b) / TARGET)))

    # the first level also carries the ring's start-up
    holds = 30e-12 + (loop.CYCLES + 1.2) / np.full(len(volts), 0.8 * TARGET)
    holds[0] += 1.6e-9
    freqs = loop.attempt(c, cells, band, volts, holds, step)[0]
    for volt, freq in zip(volts, freqs):
        print(f"# band {band} at {volt:.3f} V: {freq / 1e9:.3f} GHz")
    vstart, _ = tuning.crossing(volts, freqs, TARGET)
    return band, vstart


def closed_loop(c, folder, band, vstart, delay, release, stop, name):
    # tanh edges of about 20 ps, so the sources add no breakpoints. The reference is held low
    # until 0.5 ns before its first compared edge, so that every run starts from the same
    # operating point and the divider starts as it did in the pre-run that placed the reference.
    body = f"""brefsrc refsrc vss v={{vdd}}/4*(1+tanh(70*sin(2*pi*(time-{delay:.5g})/{PERIOD:.4g})))*(1+tanh((time-{release + 1e-9:.5g})/10p))
xrefdrv refsrc ref vdrv vss lockdrv
brstsrc rstsrc vss v={{vdd}}/2*(1-tanh((time-{release:.5g})/10p))
xrstdrv rstsrc rst vdrv vss lockdrv
{ip_line(band, CODE)}
.ic v(xip.osc)=0 v(vctrl)={vstart:.4f} v(xip.vz)={vstart:.4f}"""
    vectors = ["v(ref)", "v(fdiv)", "v(vctrl)", "i(vdd)"]
    measures = f".meas tran vlate avg v(vctrl) from={stop / 2:.4g} to={stop:.4g}"
    for step in MAX_STEPS:
        try:
            spice.run(deck(c, f"lock, band {band}, code {CODE}, N {N}", body, stop, step, vectors, measures),
                      folder / name, name, expected=["vlate"], minutes=120)
            break
        except spice.SimulationError:
            log = folder / name / f"{name}.log"
            stalled = log.exists() and "Timestep too small" in log.read_text()
            if not stalled or step == MAX_STEPS[-1]:
                raise
            print(f"# {name}: timestep too small at a {step * 1e12:.1f} ps maximum step, run again")
    return spice.read_wrdata(folder / name / "wave.txt", ["ref", "fdiv", "vctrl", "i(vdd)"])


def plot(path, times, errors, wave, release):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot((wave["time"] - release) * 1e9, wave["vctrl"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot((times - release) * 1e9, errors * 1e12, ".-", ms=3, lw=0.6)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("fdiv - ref (ps)")
    bottom.set_xlabel("time after release (ns)")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def main():
    c, args = spice.bench_corner("lock", plot=True)
    folder = Path(c.folder) / "lock"
    cells = spice.netlist(c, leaf_cells())

    # DEVICES
    devices = count_devices([cells, *upper_levels()])
    print(f"devices = {devices}")

    # PRESET BAND AND VCTRL
    band, vstart = preset(c, cells)
    print(f"band = {band}")
    print(f"code = {CODE}")
    print(f"vctrl_start_v = {vstart:.4f}")

    # DIVIDER PHASE WHILE THE PFD IS HELD IN RESET
    wave = closed_loop(c, folder, band, vstart, 1e-9, 2 * PRESETTLE, PRESETTLE, "presettle")
    edges = measure.crossings(wave["time"], wave["fdiv"], c.vdd / 2)
    late = edges[edges > PRESETTLE / 4]
    if late.size < 3 or np.any(np.abs(np.diff(late) / PERIOD - 1) > 0.05):
        raise measure.MeasureError(f"fdiv not running near {FREF / 1e6:.0f} MHz before release")
    edge = late[-1]
    release = edge - STEP - 1.5e-9
    delay = (edge - STEP - DRIVER_DELAY) % PERIOD
    stop = release + LOCK

    # CLOSED LOOP
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = usage.ru_utime + usage.ru_stime
    wave = closed_loop(c, folder, band, vstart, delay, release, stop, "lock")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    main_cpu = usage.ru_utime + usage.ru_stime - before

    # PHASE ERROR, SETTLING, POWER
    ref = measure.crossings(wave["time"], wave["ref"], c.vdd / 2)
    fdiv = measure.crossings(wave["time"], wave["fdiv"], c.vdd / 2)
    times, errors = measure.paired_phase_errors(ref, fdiv, release, stop)
    window = measure.last_cycles(ref, CYCLES, stop)
    power = measure.average_power(wave["time"], wave["i(vdd)"], c.vdd, *window)
    grid = np.linspace(*window, 4001)
    vfinal = float(np.mean(np.interp(grid, wave["time"], wave["vctrl"])))
    points = wave["time"].size

    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors, CYCLES) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    try:
        print(f"settle_ns = {measure.settling_time(times, errors, TOLERANCE) * 1e9:.1f}")
    except measure.MeasureError:
        print(f"# not settled within {TOLERANCE * 1e12:.0f} ps by the end of the run")
    print(f"vctrl_final_v = {vfinal:.4f}")
    print(f"vctrl_start_error_mv = {(vstart - vfinal) * 1e3:.1f}")
    print(f"time_points = {points}")
    print(f"step_cpu_ms = {main_cpu / points * 1e3:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")

    if args.plot:
        plot(args.plot, times, errors, wave, release)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
