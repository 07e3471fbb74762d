"""Decks and reductions of the lock bench."""

import dataclasses
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from waiquad import divcount, loopparams, measure, pumpbench, spice, vcobench

FREF = 250e6
PERIOD = 1 / FREF
MODULUS = 30
TARGET = MODULUS * FREF
MAX_STEPS = (2.5e-12, 2.2e-12, 2e-12, 1.8e-12)  # 53 steps a cycle at 7.5 GHz; the kit's models stall now and then
# The ff models stalled every IP run at 2.0 to 2.5 ps, at a different time in each, in the
# clean-clone sign-offs of 5c2d466 and 3bbf243, so ff starts where those runs ended.
FIRST_STEP = {"ff": 1.8e-12}
PRESETTLE = 16e-9                            # longest pre-run; fdiv edges are read after a quarter of it
PRERUN_MARGIN = 1e-9                         # pre-run beyond its third late fdiv edge in the probe
PROBE = 8e-9                                 # first frequency estimate: run length,
PROBE_SETTLE = 4e-9                          # and tap edges read after this, where the bias has settled as in the pre-run
LEAD_IN = 1.5e-9                             # pfd released this long before the first compared edge
DRIVER_DELAY = 8e-12                         # ref source to the pfd input
PLACEMENT = 10e-12                           # largest miss of a placed first phase error
CYCLES = 16
TOLERANCE = 10e-12
FREQUENCY_MATCH = 5e-4                       # pre-run frequency within 2 ps a reference cycle
TOP = spice.ROOT / "spice" / "waiquad.spice"

# Blocks that the settling run replaces by the phase integrator and its driver
BEHAVIOURAL = ("vco", "buf", "div")
SETTLE_MAX_STEPS = (3e-12, 2.5e-12, 2e-12, 1.5e-12)  # 3.5 ps and more stalled at a driver, reference or fdiv edge
# At ff the settling deck stalled at 35.6 ns at 3 ps and at 43.5 ns at 2.5 ps in every run of the
# same deck, with either linear solver, and ran at 2 ps. The solution turns NaN at a pump edge; the
# node that the log names is only the first free node of the deck.
SETTLE_FIRST_STEP = {"ff": 2e-12}
SETTLE_RELEASE = 2e-9

DRIVER = spice.inverter_pair("lockdrv", 4, 8)


# NETLISTS

def upper_levels():
    return sorted((spice.ROOT / "spice").glob("*.spice"))


def leaf_cells(text=None):
    found = re.search(r"^\*\s*leaf cells:(.*)$", text or TOP.read_text(), re.M)
    if not found:
        raise spice.SimulationError(f"{TOP} has no leaf cells line")
    return found.group(1).split()


@dataclass
class Netlists:
    cells: Path
    levels: list
    top: str

    def text(self):
        return "\n".join(path.read_text() for path in [self.cells, *self.levels])


def snapshot(c, folder):
    """The leaf cells and upper levels copied once into the bench's folder. Cells rebuilt while a
    long bench runs would otherwise reach only its later runs, and the divider's start-up from
    the operating point, which places every step, moves by a whole oscillator period."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = TOP.read_text()
    cells = folder / "cells.spice"
    cells.write_text(Path(spice.netlist(c, leaf_cells(top))).read_text())
    levels = []
    for path in upper_levels():
        copy = folder / path.name
        copy.write_text(top if path == TOP else path.read_text())
        levels.append(copy)
    return Netlists(cells, levels, top)


def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise spice.SimulationError(f"no subcircuit {name}")


def instance(label, cell, ports, nets):
    """Instance line from a port-to-net map, so that a reordered or grown port list still connects."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"{cell}: no net for port(s) {' '.join(missing)}")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


def cell_of(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def modulus_bits(modulus):
    step = modulus - 16
    if not 0 <= step <= 15:
        raise ValueError(f"modulus {modulus} outside 16 to 31")
    return {"m3": step >> 3 & 1, "m2": step >> 2 & 1, "div1": step >> 1 & 1, "div0": step & 1}


def ip_nets(band, code, modulus=MODULUS, sel=3, fs=vcobench.FS_MID):
    """The IP's nets in lock: every block enabled but the preset, fast low, the clock gate open."""
    high = lambda value: "vdd" if value else "vss"
    nets = {name: name for name in ("ref", "rst", "clk_out", "fdiv", "ck4", "above", "below", "outside",
                                    "vctrl", "vdd", "vss")}
    nets.update(en_bias="vdd", en_cp="vdd", en_vco="vdd", en_pre="vss", fast="vss", gate="vdd")
    for bit in range(4):
        nets[f"band{bit}"] = high(band >> bit & 1)
        nets[f"code{bit}"] = high(code >> bit & 1)
    for bit in range(3):
        nets[f"sel{bit}"] = high(sel >> bit & 1)
    nets.update(vcobench.fs_tied(fs, "vdd", "vss"))
    nets.update({name: high(value) for name, value in modulus_bits(modulus).items()})
    return nets


def top_lines(text):
    return loopparams.subcircuit(text, "waiquad")


def internal_net(cell, port, netlists):
    """The top's net on one port of the first instance of a cell (for example lf's vz)."""
    ports = subckt_ports(netlists.text(), cell)
    for words in top_lines(netlists.top):
        if words[0][0].lower() == "x" and cell_of(words) == cell:
            nets = [word for word in words[1:] if "=" not in word][:-1]
            return nets[ports.index(port)]
    raise spice.SimulationError(f"no {cell} instance in the top")


def servo_nodeset(c, netlists, folder, path, code, vctrl):
    """A nodeset for the pump's servo at its idle values. Without it the whole IP's operating
    point failed at tt, where gmin and source stepping both gave up."""
    for words in top_lines(netlists.top):
        if words[0][0].lower() == "x" and cell_of(words) == "cp":
            pump = f"{path}.{words[0].lower()}"
            break
    else:
        raise spice.SimulationError("no cp instance in the top")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    hold = pumpbench.servo_hold(dataclasses.replace(c, folder=folder), netlists.cells, code, vctrl)
    return f".nodeset v({pump}.dump)={hold['dump']:.5f} v({pump}.zc)={hold['zc']:.5f}"


def core(text):
    """The top without the oscillator, buffer and divider, as subcircuit waiquad_core, and its ports."""
    ports = subckt_ports(text, "waiquad")
    kept = [words for words in top_lines(text)
            if not (words[0][0].lower() == "x" and cell_of(words) in BEHAVIOURAL)]
    used = {word for words in kept for word in words[1:] if "=" not in word}
    ports = [port for port in ports if port in used]
    body = "\n".join(" ".join(words) for words in kept)
    return f".subckt waiquad_core {' '.join(ports)}\n{body}\n.ends\n", ports


def count_devices(texts, top):
    """Transistors in the flattened hierarchy under top."""
    cells, name = {}, None
    for text in texts:
        for line in re.sub(r"\n\+", " ", text).splitlines():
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
        return sum(1 if words[0][0] in "nN" else count(cell_of(words)) for words in cells[cell])

    return count(top.lower())


# CPU

class Stopwatch:
    """CPU seconds of the ngspice children started since the last reading."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        now = self.now()
        spent, self.last = now - self.last, now
        return spent


# CALIBRATION BLOCKS

def pump_blocks(blocks, netlist):
    """Pump currents at mid-supply, leakage and the preset with its tracking taps."""
    currents = pumpbench.currents(blocks, netlist)["mid"]
    leakage = pumpbench.leakage(blocks, netlist)
    preset = pumpbench.preset(blocks, netlist)
    preset["track_taps_v"] = pumpbench.track_taps(blocks, netlist)["track_taps_v"]
    return currents, leakage, preset


# OSCILLATOR BENCHES

def oscillator(text, bands, fs=vcobench.FS_MID):
    """The oscillator with its bias where it takes one, loaded by the buffer; band bits tied to the
    nets given."""
    vco_ports = subckt_ports(text, "vco")
    nets = {"vctrl": "vctrl", "en": "vdd", "fast": "0", "ibn": "ibn", "out": "osc", "vdd": "vdd", "vss": "0"}
    nets.update({f"band{bit}": bands[bit] for bit in range(4)})
    nets.update(vcobench.fs_tied(fs))
    lines = []
    if "ibn" in vco_ports:
        lines.append(instance("xbias", "bias", subckt_ports(text, "bias"),
                              {"vdd": "vdd", "vss": "0", "en": "vdd", "ibn": "ibn", "ibp": "ibp"}))
    lines.append(instance("xvco", "vco", vco_ports, nets))
    lines.append(instance("xbuf", "buf", subckt_ports(text, "buf"),
                          {"in": "osc", "gate": "vdd", "out": "clk", "tap": "tap", "vdd": "vdd", "vss": "0"}))
    return "\n".join(lines)


def input_capacitance(c, netlists, folder, band, vctrl):
    """Small-signal capacitance of the oscillator's vctrl input at the lock point."""
    bands = ["vdd" if band >> bit & 1 else "0" for bit in range(4)]
    deck = f"""* lock bench, vco input capacitance
.include {spice.header(c)}
.include {netlists.cells}
vdd vdd 0 {{vdd}}
vin vctrl 0 dc {vctrl:.4f} ac 1
{oscillator(netlists.cells.read_text(), bands)}
.ac lin 1 1meg 1meg
.control
run
let cin = abs(imag(i(vin)))/(2*pi*1e6)
print cin
.endc
"""
    values = spice.run(deck, folder, "vcoinput", expected=["cin"])
    return values["cin"]


def frequency_fit(volts, freqs, vlock, target=TARGET, points=4):
    """Quadratic fit of the tuning curve near the lock point, as coefficients of f/target - 1
    in powers of (vctrl - vlock) from the first order up."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    nearest = np.sort(np.argsort(np.abs(volts - vlock))[:points])
    coefficients = np.polyfit(volts[nearest] - vlock, freqs[nearest] / target - 1, 2)
    # shift the fit so that it passes through the target at vlock exactly
    return float(coefficients[1]), float(coefficients[0])


# IP ON TRANSISTORS

def ip_deck(c, netlists, title, body, stop, step, vectors, measures=""):
    includes = "\n".join(f".include {path}" for path in netlists.levels)
    return f"""* {title}
.include {spice.header(c)}
.include {netlists.cells}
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


def clock_sources(delay, release, kick=None):
    # tanh edges of about 20 ps, so the sources add no breakpoints. The reference is held low
    # until 1 ns after release, so that every run starts from the same operating point and the
    # divider runs as it did in the pre-run that placed the reference.
    # A kick (time, size) delays every later reference edge by size. It is given at the top of a
    # high half-period, where the sine is flat and the source's output does not move.
    phase = f"time-{delay:.6g}"
    if kick is not None:
        phase += f"-{kick[1]:.6g}/2*(1+tanh((time-{kick[0]:.6g})/10p))"
    return f"""brefsrc refsrc vss v={{vdd}}/4*(1+tanh(70*sin(2*pi*({phase})/{PERIOD:.4g})))*(1+tanh((time-{release + 1e-9:.6g})/10p))
xrefdrv refsrc ref vdrv vss lockdrv
brstsrc rstsrc vss v={{vdd}}/2*(1-tanh((time-{release:.6g})/10p))
xrstdrv rstsrc rst vdrv vss lockdrv"""


@dataclass
class Run:
    wave: dict
    release: float
    stop: float
    step: float
    cpu: float
    points: int
    placed: float = 0.0
    kick: tuple = None                       # first compared reference edge after the kick, and its size


@dataclass
class Transistors:
    """The IP on transistors at one corner, band and code, with its pre-runs kept by step."""
    c: spice.Corner
    netlists: Netlists
    folder: Path
    band: int
    code: int
    vstart: float
    clock: Stopwatch = field(default_factory=Stopwatch)
    preruns: dict = field(default_factory=dict)
    stalled: set = field(default_factory=set)
    probe_edge: float = None
    servo: str = ""

    def nets(self):
        netlists = self.netlists
        return (instance("xip", "waiquad", subckt_ports(netlists.top, "waiquad"), ip_nets(self.band, self.code)),
                internal_net("lf", "vz", netlists),
                internal_net("div", "ck", netlists),
                internal_net("vco", "out", netlists))

    def simulate(self, name, delay, release, stop, step, kick=None):
        line, vz, tap, osc = self.nets()
        if not self.servo:
            self.servo = servo_nodeset(self.c, self.netlists, self.folder / "servo", "xip", self.code, self.vstart)
        body = f"""{clock_sources(delay, release, kick)}
{line}
.ic v(xip.{osc})=0 v(vctrl)={self.vstart:.5f} v(xip.{vz})={self.vstart:.5f}
{self.servo}"""
        names = ["ref", "fdiv", "vctrl", "clk_out", "i(vdd)"]
        vectors = [f"v({n})" for n in names[:-1]] + [f"v(xip.{vz})", f"v(xip.{tap})", "i(vdd)"]
        deck = ip_deck(self.c, self.netlists, f"lock, band {self.band}, code {self.code}, N {MODULUS}", body,
                       stop, step, vectors, f".meas tran vlast find v(vctrl) at={0.999 * stop:.5g}")
        self.clock.lap()
        spice.run(deck, self.folder / name, name, expected=["vlast"], minutes=120)
        cpu = self.clock.lap()
        wave = spice.read_wrdata(self.folder / name / "wave.txt", names + [f"xip.{vz}", f"xip.{tap}"])
        wave["vz"], wave["tap"] = wave.pop(f"xip.{vz}"), wave.pop(f"xip.{tap}")
        return Run(wave, release, stop, step, cpu, wave["time"].size)

    def prerun(self, step):
        """fdiv edges with the pfd held in reset, from the same operating point as every run."""
        if step not in self.preruns:
            length = self.prerun_length()
            while True:
                run = self.simulate(f"presettle_{step * 1e12:.1f}ps", 1e-9, 2 * PRESETTLE, length, step)
                edges = measure.crossings(run.wave["time"], run.wave["fdiv"], self.c.vdd / 2)
                late = edges[edges > PRESETTLE / 4]
                if late.size >= 3 or length >= PRESETTLE:
                    break
                print(f"# pre-run of {length * 1e9:.2f} ns ends before its third fdiv edge, run again")
                length = PRESETTLE
            if late.size < 3 or np.any(np.abs(np.diff(late) / PERIOD - 1) > 0.05):
                raise measure.MeasureError(f"fdiv not running near {FREF / 1e6:.0f} MHz before release")
            self.preruns[step] = (run, late)
        return self.preruns[step]

    def prerun_length(self):
        """The pre-run ends a margin after its third fdiv edge past a quarter of PRESETTLE, as the
        probe placed it. A full-length pre-run never holds a fourth such edge, so the shorter one
        reads the same edges. The divider's start moves with vstart (0.66 ns between the probe and
        the pre-run at ff), and a pre-run that misses its third edge is run again at full length."""
        if self.probe_edge is None:
            return PRESETTLE
        return min(PRESETTLE, self.probe_edge + 2 * PERIOD + PRERUN_MARGIN)

    def attempt(self, name, action):
        """action(step) at the first step that has not stalled. A step that stalls once is not used
        again, so that every later run is placed by a pre-run at its own step."""
        first = FIRST_STEP.get(self.c.process, MAX_STEPS[0])
        for step in MAX_STEPS:
            if step in self.stalled or step > first:
                continue
            try:
                return action(step)
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or step == MAX_STEPS[-1]:
                    raise
                self.stalled.add(step)
                print(f"# {name}: stalled at a {step * 1e12:.1f} ps maximum step, pre-run and run again")
        raise spice.SimulationError(f"{name}: every time step stalled")

    def frequency(self):
        """Oscillator frequency at vstart on the whole IP, from the pre-run's late fdiv periods."""
        def measure_at(step):
            run, late = self.prerun(step)
            return MODULUS * (late.size - 1) / (late[-1] - late[0]), run
        return self.attempt("pre-run", measure_at)

    def probe_frequency(self):
        """A first estimate of the oscillator frequency at vstart, from the divider's input tap in a
        short run with the pfd in reset; the pre-run at the corrected vstart confirms it on fdiv."""
        def measure_at(step):
            run = self.simulate(f"probe_{step * 1e12:.1f}ps", 1e-9, 2 * PRESETTLE, PROBE, step)
            edges = measure.crossings(run.wave["time"], run.wave["tap"], self.c.vdd / 2)
            late = edges[edges > PROBE_SETTLE]
            if late.size < 10:
                raise measure.MeasureError(f"{late.size} tap edges in the probe run after {PROBE_SETTLE * 1e9:g} ns")
            fdiv = measure.crossings(run.wave["time"], run.wave["fdiv"], self.c.vdd / 2)
            fdiv = fdiv[fdiv > PRESETTLE / 4]
            self.probe_edge = float(fdiv[0]) if fdiv.size else None
            return (late.size - 1) / (late[-1] - late[0])
        return self.attempt("probe", measure_at)

    def first_edge(self):
        """The fdiv edge that placed runs are timed from, in the pre-run at the first usable step."""
        return self.attempt("pre-run", lambda step: self.prerun(step)[1][0])

    def divider_delay(self):
        """fdiv after the divider's input tap over the late edges of the pre-run at the first usable
        step. The pfd is held in reset there, but the divider runs at the lock frequency from the
        same supply, so it sees the delay that it has in lock."""
        def delay_at(step):
            run, late = self.prerun(step)
            return measure.latest_delay(measure.crossings(run.wave["time"], run.wave["tap"], self.c.vdd / 2), late)
        return self.attempt("pre-run", delay_at)

    def placed(self, name, offset, length, kick=None):
        """A run whose first compared fdiv edge comes offset after its reference edge. A kick
        (cycle, size) delays the reference by size from compared edge cycle on, a quarter period
        after the edge before it."""
        def run_at(step):
            edge = self.prerun(step)[1][0]
            release = edge - offset - LEAD_IN
            delay = (edge - offset - DRIVER_DELAY) % PERIOD
            timed = None
            if kick is not None:
                timed = (edge - offset - DRIVER_DELAY + (kick[0] - 0.75) * PERIOD, kick[1])
            run = self.simulate(f"{name}_{step * 1e12:.1f}ps", delay, release, release + length, step, timed)
            run.placed, run.kick = offset, kick
            errors = phase_errors(run, self.c.vdd)[1]
            if abs(errors[0] - offset) > PLACEMENT:
                raise measure.MeasureError(f"{name}: first phase error {errors[0] * 1e12:.1f} ps, "
                                           f"placed at {offset * 1e12:.1f} ps")
            if kick is not None:
                check_kick(errors, *kick, name)
            return run
        return self.attempt(name, run_at)


def check_kick(errors, cycle, size, name):
    """The kick must move the phase error by its size, within the placement tolerance, from the
    cycle before it. The loop's own change over that cycle, a few ps in its tail, is within it."""
    if errors.size <= cycle:
        raise measure.MeasureError(f"{name}: {errors.size} phase errors, none after the kick at cycle {cycle}")
    moved = errors[cycle - 1] - errors[cycle]
    if abs(moved - size) > PLACEMENT:
        raise measure.MeasureError(f"{name}: the kick moved the phase error by {-moved * 1e12:.1f} ps, "
                                   f"given {-size * 1e12:.1f} ps")


def phase_errors(run, vdd):
    ref = measure.crossings(run.wave["time"], run.wave["ref"], vdd / 2)
    fdiv = measure.crossings(run.wave["time"], run.wave["fdiv"], vdd / 2)
    return measure.paired_phase_errors(ref, fdiv, run.release, run.stop)


def hold_figures(run, vdd, capacitances):
    """fdiv counts, pump corrections and supply power over the run after release. Corrections are
    checked for each sign given, and a sign with no cycle beyond the dead zone fails."""
    wave = run.wave
    time = wave["time"]
    times, errors = phase_errors(run, vdd)
    fdiv = measure.crossings(time, wave["fdiv"], vdd / 2)
    fdiv = fdiv[fdiv >= times[0] - PERIOD / 2]
    clock = measure.crossings(time, wave["clk_out"], vdd / 2)
    counts = divcount.cycle_counts(clock, fdiv)
    samples = np.append(times - PERIOD / 2, times[-1] + PERIOD / 2)
    samples = samples[samples <= time[-1]]
    charges = measure.filter_charges(time, wave["vctrl"], wave["vz"], *capacitances, samples)
    signs = {}
    for sign, part in sign_segments(errors[:charges.size], run.kick).items():
        signs[sign] = measure.wrong_sign_corrections(errors[part], charges[part], TOLERANCE)
        if signs[sign][0] == 0:
            raise measure.MeasureError(f"hold_{sign}: no cycle beyond {TOLERANCE * 1e12:.0f} ps to check "
                                       "the correction's sign")
    checked, wrong = (sum(values) for values in zip(*signs.values()))
    power = measure.average_power(time, wave["i(vdd)"], vdd, times[0], times[-1])
    delay = measure.latest_delay(measure.crossings(time, wave["tap"], vdd / 2), fdiv)
    return {"counts": counts, "errors": errors, "charges": charges, "checked": checked, "wrong": wrong,
            "signs": signs, "power": power, "delay": delay, "times": times}


def sign_segments(errors, kick):
    """Slices of a hold run's phase errors by the sign that was given: late from the start, early
    from the kick's cycle where there is a kick."""
    if kick is None:
        return {"late": slice(0, len(errors))}
    cycle = kick[0]
    if not 1 < cycle < len(errors) - 1:
        raise measure.MeasureError(f"kick at cycle {cycle} of {len(errors)} leaves a sign without two errors")
    return {"late": slice(0, cycle), "early": slice(cycle, len(errors))}


def residual_until(times, errors, release, end, cycles=CYCLES):
    """Largest |phase error| over the last cycles whose reference edges come by end after release,
    so that two runs of different lengths are read over the same cycles."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape:
        raise measure.MeasureError("one time per phase error")
    return measure.residual(errors[times - release <= end], cycles)


# SETTLING RUN

def settle_deck(c, netlists, core_text, core_ports, vz, band, code, vlock, slopes, delay, cin, offset, stop, step,
                servo=""):
    """pfd, pump, filter, preset and bias on transistors; the oscillator and divider as a phase
    integrator whose fdiv leaves through a real driver."""
    first = SETTLE_RELEASE + LEAD_IN
    ref_delay = (first - DRIVER_DELAY) % PERIOD
    place = (first + offset - DRIVER_DELAY) % PERIOD
    nets = ip_nets(band, code)
    linear, square = slopes
    ratio = f"({linear:.6g}*(v(vctrl)-{vlock:.5f})+{square:.6g}*(v(vctrl)-{vlock:.5f})**2)"
    body = f"""{clock_sources(ref_delay, SETTLE_RELEASE)}
{instance("xcore", "waiquad_core", core_ports, nets)}

* OSCILLATOR AND DIVIDER
* lead holds the divided phase's lead on the reference in ns: its capacitor integrates
* f/f0 - 1 of the band's fitted curve.
clead lead vss 1n
blead vss lead i={ratio}
* The divider's delay is taken to first order, lead(t - d) = lead(t) - d (f/f0 - 1).
bfdivsrc fdivsrc vss v={{vdd}}/2*(1+tanh(70*sin(2*pi*(time+1e-9*v(lead)-{delay:.4g}*(1+{ratio})-{place - delay:.6g})/{PERIOD:.4g})))
xfdivdrv fdivsrc fdiv vdrv vss lockdrv
cvcoinput vctrl vss {cin:.4g}
.ic v(lead)=0 v(vctrl)={vlock:.5f} v(xcore.{vz})={vlock:.5f}
{servo}"""
    return f"""* lock, settling run, band {band}, code {code}, N {MODULUS}
.include {spice.header(c)}
.include {netlists.cells}
{core_text}
{DRIVER}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vss vss 0 0
{body}
.options method=trap
.tran {step:.3g} {stop:.4g} 0 {step:.3g}
.meas tran vlast find v(vctrl) at={0.999 * stop:.5g}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fdiv) v(vctrl) v(lead)
run
wrdata wave.txt v(ref) v(fdiv) v(vctrl) v(lead)
.endc
"""


def settling_run(c, netlists, folder, band, code, vlock, slopes, delay, cin, offset, length):
    core_text, ports = core(netlists.top)
    vz = internal_net("lf", "vz", netlists)
    servo = servo_nodeset(c, netlists, folder / "servo", "xcore", code, vlock)
    clock = Stopwatch()
    stop = SETTLE_RELEASE + length
    error = None
    first = SETTLE_FIRST_STEP.get(c.process, SETTLE_MAX_STEPS[0])
    for step in [step for step in SETTLE_MAX_STEPS if step <= first]:
        deck = settle_deck(c, netlists, core_text, ports, vz, band, code, vlock, slopes, delay, cin, offset,
                           stop, step, servo)
        name = f"settle_{stop * 1e9:.0f}ns_{step * 1e12:.1f}ps"
        try:
            spice.run(deck, folder / name, name, expected=["vlast"], minutes=60)
            break
        except spice.SimulationError as failure:
            error = failure
            print(f"# settling run stalled at a {step * 1e12:.1f} ps maximum step, run again", flush=True)
    else:
        raise error
    wave = spice.read_wrdata(folder / name / "wave.txt", ["ref", "fdiv", "vctrl", "lead"])
    return Run(wave, SETTLE_RELEASE, stop, step, clock.lap(), wave["time"].size, offset)


# MODEL AGAINST TRANSISTORS

def model_errors(responses, respond, static):
    """Model error against each measured phase-error response, in percent of its first error.

    respond(step, cycles) gives the model's response with its own static error in it, so the model
    is started from the run's first error less that static error."""
    figures, modelled = {}, {}
    for name, errors in responses.items():
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or errors.size < 2:
            raise measure.MeasureError(f"{name}: fewer than two phase errors to compare with the model")
        modelled[name] = np.asarray(respond(errors[0] - static, errors.size), dtype=float)
        figures[name] = measure.response_error_pct(errors, modelled[name], errors[0])
    return figures, modelled


def kicked_model_errors(errors, kick, start, respond, static):
    """Model error against a hold run kicked once, in percent of the first error of each sign.

    start(step, cycles) gives the model's response from the run's start and respond(step, cycles)
    its response from lock, each with the model's static error in it. Over these errors the loop is
    linear, so the model's run is its response to the first error carried through the run, plus,
    from the kick's cycle on, its response to the kick alone. A kick of size s delays the reference,
    so it moves the phase error by -s."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the hold run's phase errors must be finite")
    segments = sign_segments(errors, kick)
    cycle, size = kick
    modelled = np.asarray(start(errors[0] - static, errors.size), dtype=float)
    kicked = np.asarray(respond(-size, errors.size - cycle), dtype=float) - static
    if modelled.shape != errors.shape or kicked.shape != (errors.size - cycle,):
        raise measure.MeasureError("the model's response does not cover the hold run")
    modelled = modelled + np.concatenate([np.zeros(cycle), kicked])
    figures = {f"hold_{sign}": measure.response_error_pct(errors[part], modelled[part], errors[part][0])
               for sign, part in segments.items()}
    return figures, modelled
