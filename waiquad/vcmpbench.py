"""Offset, kickback and decision time of the vz comparators."""

import re

import numpy as np

from waiquad import measure, mismatch, spice

LATCHES = ("t1", "t2", "t4", "t5")
GATES = {"vz": "xv.vzl", **{tap: f"xv.tl{tap[1]}" for tap in LATCHES}}   # latch inputs behind the filters
PORTS = {"clk": "clk", "vz": "vz", "t1": "t1", "t2": "t2", "t4": "t4", "t5": "t5",
         "above": "above", "below": "below", "outside": "outside", "vdd": "vdd", "vss": "0"}
STEP = 30e-3                                 # V between neighbouring taps in the kickback and timing decks
EDGE = 20e-12
PERIOD = 4e-9                                # the reference
DECISION_PERIOD = 1e-9                       # clk period of the timing deck, whose decisions take under 0.1 ns
OVERDRIVE = 1e-3

# OFFSET RAMP
# vz climbs one rung a clock across all four thresholds at once, which are tied to mid-supply.
# Only the latch cores are simulated, clocked and driven from the bench at their gates: the
# inverters after op and om load both sides alike, and the input filters are matched passives
# far slower than the ramp, so neither adds to the offset. The cores start in reset, so the
# first rung needs no flush. A core resolves and recovers within 0.15 ns at ss, 0.665 V, 105 C,
# so the ramp clocks at 0.3 ns. The offsets read at 0.4 ns lay within 0.1 mV of these.
RAMP_PERIOD = 0.3e-9
RUNGS = np.arange(-18e-3, 18e-3 + 1e-6, 3e-3)
CORE = re.compile(r"^Nxv\.m(tail|inp|inn|nlp|nln|plp|pln|pra|prb|prc|prd)\d$")
MAX_STEPS = (5e-12, 2e-12)                   # the second after a stall, which 20 ps met in every deck


class VcmpError(measure.MeasureError):
    pass


# PART

def part_lines(text):
    """Flat element lines of one vcmp, nets named by port."""
    try:
        library = mismatch.subcircuits(text)
        ports, _ = library["vcmp"]
    except (mismatch.NetlistError, KeyError) as error:
        raise spice.SimulationError(f"vcmp: {error}") from None
    missing = [port for port in ports if port not in PORTS] + [port for port in PORTS if port not in ports]
    if missing:
        raise spice.SimulationError(f"vcmp ports differ: {' '.join(missing)}")
    line = f"xv {' '.join(PORTS[port] for port in ports)} vcmp"
    return mismatch.flatten(library, [line])


def filter_part(text):
    """Flat element lines of the loop filter, from vctrl (vc) to vz."""
    try:
        return mismatch.flatten(mismatch.subcircuits(text), ["xlf vc vz 0 lf"])
    except mismatch.NetlistError as error:
        raise spice.SimulationError(f"lf: {error}") from None


def copies(lines, seeds, shared=tuple(PORTS.values())):
    """One copy of the part for each seed, sharing the shared nets; seed None is the nominal part."""
    nets = {net: net for net in shared}
    out = []
    for seed in seeds:
        part = lines if seed is None else mismatch.with_offsets(lines, np.random.default_rng(seed))[0]
        out += mismatch.copy(part, f"p{seed}.", nets)
    return out


def core(lines):
    """The four latch cores and the wire loads of their nets."""
    devices = [line for line in lines if CORE.match(line.split()[0])]
    nets = {node for line in devices for node in line.split()[1:4]}
    loads = [line for line in lines if line[0] in "cC" and line.split()[1] in nets]
    if len(devices) != 44:
        raise spice.SimulationError(f"vcmp: {len(devices)} latch core devices where 44 were due")
    return devices + loads


def _run(deck, folder, name):
    """A transient deck at the first step ceiling and, after a stall, once more at the second."""
    for step in MAX_STEPS:
        try:
            return spice.run(deck.replace("{max_step}", f"{step:.3g}"), folder, name, expected=["probe"])
        except spice.SimulationError:
            if step == MAX_STEPS[-1]:
                raise


def _head(c, title):
    return f"* {title}\n.include {spice.header(c)}\n.options method=trap\nvdd vdd 0 {{vdd}}\n"


def _clock(period, cycles, first):
    points = ["0 0"]
    for k in range(cycles):
        rise = first + k * period
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {{vdd}}",
                   f"{rise + period / 2:.6g} {{vdd}}", f"{rise + period / 2 + EDGE:.6g} 0"]
    return f"vclk clk 0 pwl({' '.join(points)})\n"


def _steps(values, period, first):
    """PWL of vz taking each value in turn, moving while clk is low."""
    points = [f"0 {values[0]:.6f}"]
    for k, value in enumerate(values[1:], start=1):
        move = first + (k - 0.25) * period
        points += [f"{move:.6g} {values[k - 1]:.6f}", f"{move + 50e-12:.6g} {value:.6f}"]
    return " ".join(points)


def _control(wave, vectors):
    return (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {wave} {' '.join(vectors)}\nquit\n.endc\n")


# OFFSET

def offsets(c, lines, seeds, folder, name="vcmp_ramp"):
    """Input offset (V, + when vz must rise above its tap to read above it) of each latch of each
    seed, from one ramp deck that holds every seed."""
    centre = c.vdd / 2
    values = [centre + rung for rung in RUNGS]
    first = 0.25e-9
    cycles = len(values)
    stop = first + cycles * RAMP_PERIOD
    deck = [_head(c, "vcmp offset ramp"), _clock(RAMP_PERIOD, cycles, first).replace(" clk ", " xv.clki "),
            f"vvz {GATES['vz']} 0 pwl({_steps(values, RAMP_PERIOD, first)})\n",
            "".join(f"v{tap} {GATES[tap]} 0 {centre:.6f}\n" for tap in LATCHES)]
    deck += [line + "\n" for line in copies(core(lines), seeds, (*GATES.values(), "vdd", "xv.clki"))]
    vectors = [f"v(p{seed}.xv.{side}{tap[1]})" for seed in seeds for tap in LATCHES for side in ("op", "om")]
    deck.append(f".meas tran probe find v(xv.clki) at={stop - 0.05e-9:.6g}\n.tran 1p {stop:.6g} 0 {{max_step}}\n")
    deck.append(_control(f"{name}.txt", vectors))
    _run("".join(deck), folder, name)
    wave = spice.read_wrdata(folder / f"{name}.txt", vectors)
    # Each rung is read late in its evaluation, after the core has resolved.
    reads = [first + k * RAMP_PERIOD + 0.12e-9 for k in range(cycles)]
    out = {}
    for seed in seeds:
        for tap in LATCHES:
            plus = np.interp(reads, wave["time"], wave[f"v(p{seed}.xv.op{tap[1]})"])
            minus = np.interp(reads, wave["time"], wave[f"v(p{seed}.xv.om{tap[1]})"])
            if np.min(np.abs(plus - minus)) < c.vdd / 2:
                raise VcmpError(f"seed {seed}, latch on {tap}: unresolved at a read")
            out[(seed, tap)] = trip_point(RUNGS, plus > minus)
    return out


def trip_point(rungs, decisions):
    """Midway between the last rung read low and the first read high. The decisions must rise
    once along the ramp and never fall."""
    rungs = np.asarray(rungs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if rungs.size != decisions.size or rungs.size < 2:
        raise VcmpError("rungs and decisions differ in length or are too few")
    if not np.all(np.diff(rungs) > 0):
        raise VcmpError("rungs must rise")
    if not decisions[-1]:
        raise VcmpError("the latch never read vz above its tap: offset beyond the ramp's top")
    if decisions[0]:
        raise VcmpError("the latch read vz above its tap at the ramp's foot: offset beyond its bottom")
    first = int(np.argmax(decisions))
    if not np.all(decisions[first:]):
        raise VcmpError("the decisions fall again along the ramp")
    return float(0.5 * (rungs[first - 1] + rungs[first]))


def sigma(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise VcmpError("two or more finite offsets are needed")
    return float(values.std(ddof=1))


def worst(values):
    """(key, value) of largest magnitude, sign kept."""
    if not values:
        raise VcmpError("no offsets")
    key = max(values, key=lambda k: abs(values[k]))
    if not np.isfinite(values[key]):
        raise VcmpError("offset not finite")
    return key, float(values[key])


# KICKBACK

def kickback(c, lines, filter_lines, folder, cycles=3):
    """Largest excursion of vz (V) within a cycle from its value at that cycle's clock edge, with
    vz held only through the filter from a fixed vctrl, vz midway between taps 2 and 4. Returns
    the kick and the slow shift of vz over the run."""
    centre = c.vdd / 2
    first = 1e-9
    stop = first + cycles * PERIOD
    taps = {"t1": centre - 2 * STEP, "t2": centre - STEP, "t4": centre + STEP, "t5": centre + 2 * STEP}
    deck = [_head(c, "vcmp kickback"), _clock(PERIOD, cycles, first),
            "".join(f"v{tap} {tap} 0 {volts:.6f}\n" for tap, volts in taps.items()),
            f"vvc vc 0 {centre:.6f}\n", "".join(line + "\n" for line in filter_lines)]
    deck += [line + "\n" for line in copies(lines, [None])]
    deck.append(f".meas tran probe find v(clk) at={stop - 0.1e-9:.6g}\n.tran 1p {stop:.6g} 0 {{max_step}}\n")
    deck.append(_control("vcmp_kick.txt", ["v(vz)"]))
    _run("".join(deck), folder, "vcmp_kick")
    wave = spice.read_wrdata(folder / "vcmp_kick.txt", ["vz"])
    edges = [first + k * PERIOD for k in range(cycles + 1)]
    shift = float(np.interp(stop, wave["time"], wave["vz"]) - np.interp(first, wave["time"], wave["vz"]))
    return cycle_excursion(wave["time"], wave["vz"], edges), shift


def cycle_excursion(time, value, edges):
    """Largest distance of value, within each span between successive edges, from its level at
    the span's first edge. A drift carried over from earlier cycles is not a kick and is left out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or len(edges) < 2:
        raise VcmpError("unequal arrays or fewer than two edges")
    worst = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10 or not np.all(np.isfinite(value[inside])):
            raise VcmpError("too few finite points in a cycle")
        rest = float(np.interp(start, time, value))
        worst = max(worst, float(np.max(np.abs(value[inside] - rest))))
    return worst


# DECISION TIME

# vz for each cycle, as (tap, side), and the outputs that must change after that cycle's edge
SEQUENCE = (("t3", 0), ("t4", 1), ("t4", -1), ("t2", -1), ("t2", 1), ("t5", 1), ("t5", -1),
            ("t1", -1), ("t1", 1))
TOGGLES = {"above": 4, "below": 3, "outside": 4}


def decision(c, lines, folder):
    """Longest time (s) from the clk edge to an output edge, vz 1 mV past a tap, nominal part."""
    centre = c.vdd / 2
    levels = {f"t{k}": centre + (k - 3) * STEP for k in (1, 2, 3, 4, 5)}
    values = [levels[tap] + side * OVERDRIVE for tap, side in SEQUENCE]
    first = 1e-9
    stop = first + len(values) * DECISION_PERIOD
    # The steps are applied behind the input filters as well, which would otherwise take 40 ns
    # to pass them.
    steps = _steps(values, DECISION_PERIOD, first)
    deck = [_head(c, "vcmp decision time"), _clock(DECISION_PERIOD, len(values), first),
            f"vvz vz 0 pwl({steps})\nvvzl {GATES['vz']} 0 pwl({steps})\n",
            "".join(f"v{tap} {tap} 0 {levels[tap]:.6f}\nvl{tap} {GATES[tap]} 0 {levels[tap]:.6f}\n"
                    for tap in LATCHES)]
    deck += [line + "\n" for line in copies(lines, [None], (*PORTS.values(), *GATES.values()))]
    vectors = ["v(clk)"] + [f"v({name})" for name in TOGGLES]
    deck.append(f".meas tran probe find v(clk) at={stop - 0.1e-9:.6g}\n.tran 1p {stop:.6g} 0 {{max_step}}\n")
    deck.append(_control("vcmp_decide.txt", vectors))
    _run("".join(deck), folder, "vcmp_decide")
    wave = spice.read_wrdata(folder / "vcmp_decide.txt", ["clk", *TOGGLES])
    half = c.vdd / 2
    clock = measure.crossings(wave["time"], wave["clk"], half)
    worst_delay = 0.0
    for name, count in TOGGLES.items():
        edges = np.sort(np.concatenate([measure.crossings(wave["time"], wave[name], half, rising)
                                        for rising in (True, False)]))
        # The first cycle only sets the latches from the operating point.
        edges = edges[edges > first + 0.75 * DECISION_PERIOD]
        worst_delay = max(worst_delay, longest_delay(clock, edges, count, DECISION_PERIOD))
    return worst_delay


def longest_delay(clock, edges, count, limit):
    """Longest time from each output edge back to the clock edge before it. There must be
    exactly count output edges, each within limit of a clock edge."""
    clock = np.asarray(clock, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size != count:
        raise VcmpError(f"{edges.size} output edges where {count} were due")
    if clock.size == 0 or edges.min() <= clock[0]:
        raise VcmpError("an output edge before the first clock edge")
    delays = edges - clock[np.searchsorted(clock, edges) - 1]
    if delays.max() > limit:
        raise VcmpError(f"an output edge {delays.max() * 1e9:.2f} ns after its clock edge")
    return float(delays.max())
