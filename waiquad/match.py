import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waiquad import measure, mismatch, model, pumpmeas, spice

SEEDS = range(1, 31)
CODES = 16
SELS = 8
NOMINAL_CODE = 6
IDLE = "idle15"                              # leakage at the largest code, as the pump bench takes it
LOCK = "lock"                                # taps 1, 2, 4 and 5 as vcmp reads them in lock
TRACK = ("t1", "t2", "t4", "t5")
GROUP = 4                                    # states a DC deck
MIRROR_FINS = 5                              # a load's mirror of ibn, l=40n, 2 uA a fin

# PULSES AT ZERO PHASE
# The pump settles from a pulse well within 0.5 ns, so the pulses come every 0.5 ns rather than
# every reference period, and the first pulse only flushes the operating point. Seven seeds at tt
# and ff read within 0.011 ps of their offsets at 1 ns spacing with the first pulse at 0.5 ns, and
# at tt the nominal part read the same at 1 ns and 4 ns. Cycles two and three at a 2 ps step ceiling
# lay within 0.1 ps of cycles two to six at 1 ps (nominal part and seed 1 at tt).
PERIOD = 0.5e-9
FIRST = 0.2e-9
WIDTH = 50e-12                               # up and dn together, about a PFD reset
EDGE = 12e-12
PULSES = 3
LEAD = 0.25 * PERIOD                         # each charge window opens this long before its pulse
MAX_STEPS = (2e-12, 1e-12)                   # the second after a stall

# Nets of the part by cell and port. A port that cp and vpreset both carry beyond these is taken
# as a link between the two and wired as a net of its own.
NETS = {
    "bias": {"vdd": "vdd", "vss": "0", "en": "en", "ibn": "ibn", "ibp": "ibp"},
    "cp": {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "code3": "code3", "code2": "code2",
           "code1": "code1", "code0": "code0", "en": "encp", "ibn": "ibn", "ibp": "ibp", "vctrl": "vc",
           "vdd": "vdd", "vss": "0"},
    "vpreset": {"en": "enpre", "sel2": "sel2", "sel1": "sel1", "sel0": "sel0", "ibn": "ibn",
                "vctrl": "tap", "vz": "tapz", "vdd": "vdd", "vss": "0", "t1": "t1", "t2": "t2", "t4": "t4",
                "t5": "t5"},
    "lf": {"vctrl": "tap", "vz": "tapz", "vss": "0"},
}
LABELS = {"bias": "xb", "cp": "xc", "vpreset": "xpre", "lf": "xlf"}
LINKED = ("cp", "vpreset")
CELLS = list(NETS)
CONTROLS = ("en", "encp", "enpre", "up", "upb", "dn", "dnb", "code3", "code2", "code1", "code0",
            "sel2", "sel1", "sel0")

DRIVER = spice.inverter_pair("matchdrv", 2, 4)


class MatchError(measure.MeasureError):
    pass


# PART

def ports(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", joined, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"no .subckt {cell} in the netlist")
    return [word.lower() for word in found.group(1).split() if "=" not in word]


def instances(text):
    """Instance lines of bias, cp, vpreset and the preset's filter, wired by port name."""
    lists = {cell: ports(text, cell) for cell in CELLS}
    extra = {cell: [port for port in lists[cell] if port not in NETS[cell]] for cell in CELLS}
    missing = {cell: [port for port in NETS[cell] if port not in lists[cell]] for cell in CELLS}
    for cell in CELLS:
        if missing[cell] or (cell not in LINKED and extra[cell]):
            raise spice.SimulationError(f"{cell}: ports missing {missing[cell]}, unknown {extra[cell]}")
    first, second = (set(extra[cell]) for cell in LINKED)
    if first ^ second:
        raise spice.SimulationError(f"no net for port(s) {' '.join(sorted(first ^ second))} of cp or vpreset")
    lines = []
    for cell in CELLS:
        nets = dict(NETS[cell], **{port: f"link_{port}" for port in extra[cell]})
        lines.append(f"{LABELS[cell]} {' '.join(nets[port] for port in lists[cell])} {cell}")
    return lines


def part_lines(text):
    """Flat element lines of the part, without offsets."""
    try:
        return mismatch.flatten(mismatch.subcircuits(text), instances(text))
    except mismatch.NetlistError as error:
        raise spice.SimulationError(str(error)) from None


def part(lines, seed, sigma=mismatch.SIGMA_ONE_FIN):
    """The part of one seed, every FinFET with an offset of its own from default_rng(seed).
    Seed None is the nominal part."""
    if seed is None:
        return list(lines)
    try:
        return mismatch.with_offsets(lines, np.random.default_rng(seed), sigma)[0]
    except mismatch.NetlistError as error:
        raise spice.SimulationError(str(error)) from None


# DC DECK

def _bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def dc_states(idle_codes=(CODES - 1,)):
    """(name, controls held high) of every operating point: dn at each code, the idle pump at
    the given codes, the preset taps with the pump off and the code at its value after reset,
    as in the first calibration, and the string's taps with the pump enabled and idle and the
    preset off, as in lock."""
    states = []
    for code in range(CODES):
        bits = {f"code{3 - k}" for k, bit in enumerate(_bits(code, 4)) if bit}
        states.append((f"dn{code}", bits | {"en", "encp", "upb", "dn"}))
    for code in idle_codes:
        bits = {f"code{3 - k}" for k, bit in enumerate(_bits(code, 4)) if bit}
        states.append((f"idle{code}", bits | {"en", "encp", "upb", "dnb"}))
    held = {f"code{3 - k}" for k, bit in enumerate(_bits(NOMINAL_CODE, 4)) if bit}
    for sel in range(SELS):
        bits = {f"sel{2 - k}" for k, bit in enumerate(_bits(sel, 3)) if bit}
        states.append((f"tap{sel}", bits | held | {"en", "enpre", "upb", "dnb"}))
    states.append((LOCK, held | {"en", "encp", "upb", "dnb"}))
    return states


def nominal_states():
    """The nominal part takes the idle pump at every code, because its nodes there are the
    nodeset of the both-on decks."""
    return dc_states(range(CODES))


def _head(c, title):
    # A disabled pump or preset leaves nodes on off devices only, where the operating point
    # fails at ff. One teraohm to ground gives them a DC path at under a picoampere.
    return (f"* {title}\n.include {spice.header(c)}\n.option rshunt=1e12\n"
            f"vdd vdd 0 {{vdd}}\nvhold hold 0 {c.vdd / 2:.5f}\n")


def _measured(name, prefix=""):
    """(vector, expression) of each figure a state gives."""
    if name == LOCK:
        return [(f"{LOCK}_{tap}", f"v({prefix}{tap})") for tap in TRACK]
    if name.startswith("tap"):
        return [(name, f"v({prefix}tap)")]
    return [(name, f"{'-' if name.startswith('dn') else ''}i(vm{prefix.rstrip('.')})")]


def _measures(name, prefix=""):
    return "\n".join(f"let {vector} = {expression}" for vector, expression in _measured(name, prefix))


def _mirror(c, node):
    return (f"vmirror mirror 0 {c.vdd / 2:.5f}\n"
            f"Nmirror mirror {node} 0 0 nmos_lvt l=40n nfin={MIRROR_FINS}")


def nominal_deck(c, lines, title):
    """The nominal part alone, taken through the states by alter, printing every node after each
    operating point for the nodeset of the parts with offsets."""
    sources = [f"v{control} {control} 0 0" for control in CONTROLS] + ["vm vc hold 0"]
    steps = []
    for name, high in nominal_states():
        steps += [f"alter v{control} dc={c.vdd if control in high else 0:.5f}" for control in CONTROLS]
        steps += ["op", f"echo state {name}", "print all", _measures(name)]
        steps += [f"print {vector}" for vector, _ in _measured(name)]
        if name == IDLE:
            steps += ["let ibias = -i(vmirror)", "print ibias"]
    return (_head(c, title) + "\n".join(sources) + "\n" + _mirror(c, "ibn") + "\n" + "\n".join(lines)
            + "\n\n.control\n" + "\n".join(steps) + "\nquit\n.endc\n.end\n")


def dc_deck(c, lines, title, nodeset, states):
    """One copy of the part for each of the states, every copy with the same offsets and its
    inputs tied high or low, vctrl held at mid window through an ammeter of its own. The nominal
    part's nodes are the nodeset, which takes an operating point from hundreds of Newton
    iterations to a few."""
    body, measures, guesses = [], [], []
    for name, high in states:
        nets = {control: "vdd" if control in high else "0" for control in CONTROLS}
        nets["vdd"] = "vdd"
        body += mismatch.copy(lines, f"{name}.", nets)
        body.append(f"vm{name} {name}.vc hold 0")
        measures.append(_measures(name, f"{name}."))
        guesses += [f"v({name}.{node})={volts:.7g}" for node, volts in (nodeset or {}).get(name, {}).items()
                    if node not in nets and node != "0"]
        if name == IDLE:
            body.append(_mirror(c, f"{IDLE}.ibn"))
            measures.append("let ibias = -i(vmirror)")
    body += [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]
    control = "\n".join(measures) + "\n" + "".join(f"print {vector}\n" for vector in names_of(states))
    return _head(c, title) + "\n".join(body) + "\n\n.control\nop\n" + control + "quit\n.endc\n.end\n"


def names_of(states):
    names = [vector for name, _ in states for vector, _ in _measured(name)]
    return names + ["ibias"] if IDLE in names else names


@dataclass
class Part:
    up: list                                 # A into vctrl at mid window, codes 0 to 15
    dn: list
    idle: float                              # A, + charges vctrl up
    bias: float                              # A, a 5-fin mirror of ibn
    taps: list                               # V, sel 0 to 7, pump off as in the trim
    track: dict                              # V, taps 1, 2, 4 and 5 in lock
    offset: float = math.nan                 # s, + when fdiv must lag

    def icp(self, code):
        return 0.5 * (self.up[code] + self.dn[code])


def _part_of(values, name, up):
    dn = [values[f"dn{code}"] for code in range(CODES)]
    if min(up + dn) <= 0 or values["ibias"] <= 0:
        raise MatchError(f"{name}: a pump or mirror current is zero or of the wrong sign")
    return Part(up=up, dn=dn, idle=values[IDLE], bias=values["ibias"],
                taps=[values[f"tap{sel}"] for sel in range(SELS)],
                track={tap: values[f"{LOCK}_{tap}"] for tap in TRACK})


def nodes_of(lines):
    found = set()
    for line in lines:
        words = line.split()
        found.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    return found


def run_nominal(c, lines, folder):
    """The voltage of every node of the nominal part in each state."""
    spice.run(nominal_deck(c, lines, "match bench, nominal part at DC"), folder, "nominal_dc",
              expected=names_of(nominal_states()))
    known = nodes_of(lines)
    nodes, state = {}, None
    for line in (Path(folder) / "nominal_dc.log").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            state = nodes.setdefault(words[1], {})
        elif state is not None and len(words) == 3 and words[1] == "=" and words[0] in known:
            state[words[0]] = float(words[2])
    for name, _ in nominal_states():
        if len(nodes.get(name, {})) < len(known) // 2:
            raise MatchError(f"nominal part: {len(nodes.get(name, {}))} nodes printed at {name}")
    return nodes


def _attempt(deck, nodeset, folder, name, expected):
    """A deck run with the nodeset and, where that fails, once more without it. At ff one part's
    Newton iterations from the nominal nodes ran to NaN, where gmin stepping from scratch holds."""
    try:
        return spice.run(deck(nodeset), folder, name, expected=expected)
    except spice.SimulationError:
        return spice.run(deck(None), folder, name, expected=expected)


def run_dc(c, lines, folder, name, nodeset):
    """The part's DC figures from decks of GROUP states each, and its up currents with both sides
    on. Newton needs more iterations the more copies a deck holds, and at 20 copies it fell back
    on gmin stepping."""
    states = dc_states()
    values = {}
    for first in range(0, len(states), GROUP):
        group = states[first:first + GROUP]
        title = f"match bench, {name} at DC, {group[0][0]} to {group[-1][0]}"
        values.update(_attempt(lambda guess: dc_deck(c, lines, title, guess, group), nodeset, folder,
                               f"{name}_dc{first // GROUP}", names_of(group)))
    dn = [values[f"dn{code}"] for code in range(CODES)]
    if min(dn) <= 0:
        raise MatchError(f"{name}: a dn current is zero or of the wrong sign")
    up = []
    for first in range(0, CODES, GROUP):
        codes = range(first, min(first + GROUP, CODES))
        wave = f"{name}_both{first // GROUP}.txt"
        title = f"match bench, {name} with both sides on, codes {codes[0]} to {codes[-1]}"
        vectors = [f"i(vmboth{code})" for code in codes]
        for step in BOTH_STEPS:
            try:
                _attempt(lambda guess: both_deck(c, lines, title, wave, guess, codes, step), nodeset, folder,
                         f"{name}_both{first // GROUP}", ["probe"])
                break
            except spice.SimulationError:
                if step == BOTH_STEPS[-1]:
                    raise
        data = spice.read_wrdata(Path(folder) / wave, vectors)
        up += [servoed_up(dn[code], data["time"], data[vector]) for code, vector in zip(codes, vectors)]
    return _part_of(values, name, up)


def run_part(c, lines, folder, name, nodeset):
    """The part's DC figures and its static offset in pump pulses."""
    found = run_dc(c, lines, folder, name, nodeset)
    found.offset = run_pulses(c, lines, folder, name, found.icp(NOMINAL_CODE), found.idle)
    return found


# BOTH SIDES ON
# A pump that servoes its up side from the dump node holds the servo only while both sides meet
# there, and a DC run with up alone on rails it. The up current is read instead as dn plus the
# net current with both sides switched on after an idle operating point, the dump left on its
# own capacitance, which serves a pump of either kind. The net current settles within 0.15 ns of
# the switch (0.3 nA from a read 0.4 to 0.75 ns after it, seed 1 at tt, pumps of both kinds). A
# 5 ps step ceiling stalls on the switching edge. Up at 3 ps and 4 ps ceilings lay within 0.04 nA
# of up at 2 ps (up to four seeds each at tt and ff), and 2 ps is kept for a deck that stalls.
BOTH_ON = 20e-12
READ = (0.17e-9, 0.27e-9)
BOTH_STEPS = (4e-12, 2e-12)
READ_POINTS = 10                             # time points a read at the least


def both_deck(c, lines, title, wave, nodeset, codes, step=BOTH_STEPS[0]):
    body, guesses, vectors = [], [], []
    for code in codes:
        name = f"both{code}"
        high = {f"code{3 - k}" for k, bit in enumerate(_bits(code, 4)) if bit} | {"en", "encp"}
        nets = {control: "vdd" if control in high else "0" for control in CONTROLS}
        nets.update(vdd="vdd", up="upon", dn="upon", upb="upoff", dnb="upoff")
        body += mismatch.copy(lines, f"{name}.", nets)
        body.append(f"vm{name} {name}.vc hold 0")
        vectors.append(f"i(vm{name})")
        guesses += [f"v({name}.{node})={volts:.7g}" for node, volts in (nodeset or {}).get(f"idle{code}", {}).items()
                    if node not in nets and node != "0"]
    body += [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]
    stop = READ[1] + 0.02e-9
    return (_head(c, title)
            + f"vup upon 0 pwl(0 0 {BOTH_ON:.4g} 0 {BOTH_ON + EDGE:.4g} {{vdd}})\n"
            f"vupb upoff 0 pwl(0 {{vdd}} {BOTH_ON:.4g} {{vdd}} {BOTH_ON + EDGE:.4g} 0)\n"
            + "\n".join(body) + f"\n\n.meas tran probe find v(upon) at={READ[1]:.4g}\n"
            f".tran 0.5p {stop:.4g} 0 {step:.3g}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata {wave} {' '.join(vectors)}\n"
            "quit\n.endc\n.end\n")


def servoed_up(dn, time, net, window=READ):
    """dn plus the mean net current into vctrl over the window, with both sides on. The switching
    edge leaves the ammeter's current ringing from one time point to the next under trap, by up to
    3 uA, so the mean is taken between the first and last time points inside the window, where
    the trapezoid rule cancels the ringing, and not between interpolated ends."""
    if isinstance(dn, bool) or not isinstance(dn, (int, float)) or not math.isfinite(dn) or dn <= 0:
        raise MatchError(f"a dn current of {dn!r} is not a positive number")
    time = np.asarray(time, dtype=float)
    start, stop = window
    if time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise MatchError(f"window {start:.4g} to {stop:.4g} outside the waveform")
    points = time[(time >= start) & (time <= stop)]
    if points.size < READ_POINTS:
        raise MatchError(f"{points.size} time points in the window {start:.4g} to {stop:.4g}")
    first, last = points[0], points[-1]
    return dn + float(pumpmeas.window_charges(time, net, [(first, last)])[0]) / (last - first)


# PULSE DECK

def pulse_times(pulses=PULSES):
    return [FIRST + k * PERIOD for k in range(pulses)]


def _pulse_source(name, node, times, high_first):
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start in times:
        points += [f"{start:.6g} {low}", f"{start + EDGE:.6g} {high}", f"{start + EDGE + WIDTH:.6g} {high}",
                   f"{start + 2 * EDGE + WIDTH:.6g} {low}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def pulse_deck(c, lines, title, wave, code=NOMINAL_CODE, pulses=PULSES, max_step=MAX_STEPS[0]):
    """Up and dn pulses of equal width at zero phase, each input through two kit inverters, into
    vctrl held at mid window. The preset is off, as it is in lock."""
    times = pulse_times(pulses)
    stop = times[-1] + PERIOD - LEAD + 0.1e-9
    sources = ["ven en 0 {vdd}", "vencp encp 0 {vdd}", "venpre enpre 0 0", "vm vc hold 0"]
    sources += [f"vcode{3 - k} code{3 - k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(_bits(code, 4))]
    sources += [f"vsel{bit} sel{bit} 0 0" for bit in range(3)]
    for node, high_first in (("up", False), ("upb", True), ("dn", False), ("dnb", True)):
        sources.append(_pulse_source(f"vs{node}", f"s{node}", times, high_first))
        sources.append(f"xd{node} s{node} {node} vdd 0 matchdrv")
    return (_head(c, title) + DRIVER + "\n".join(sources) + "\n\n" + "\n".join(lines)
            + f"\n\n.meas tran probe find v(vc) at={stop - 0.05e-9:.6g}\n"
            f".tran 0.5p {stop:.6g} 0 {max_step:.3g}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata {wave} i(vm)\nquit\n.endc\n.end\n")


def run_pulses(c, lines, folder, name, icp, idle, code=NOMINAL_CODE):
    """Static offset of the part in seconds, + when the net charge pulls vctrl down, so fdiv must
    lag (the model's sign). The idle current over each window is taken off, because the model
    adds the leakage of its own."""
    wave = f"{name}_pulse.txt"
    for max_step in MAX_STEPS:
        try:
            spice.run(pulse_deck(c, lines, f"match bench, {name} in pump pulses", wave, code, PULSES, max_step),
                      folder, f"{name}_pulse", expected=["probe"])
            break
        except spice.SimulationError as error:
            if max_step == MAX_STEPS[-1]:
                raise error
    data = spice.read_wrdata(Path(folder) / wave, ["i(vm)"])
    return pulse_offset(data["time"], data["i(vm)"], icp, idle)


def pulse_offset(time, current, icp, idle, pulses=PULSES):
    """Offset from the ammeter's current (A, + charging vctrl up) over the windows of every pulse
    but the first."""
    windows = [(start - LEAD, start - LEAD + PERIOD) for start in pulse_times(pulses)[1:]]
    charges = pumpmeas.window_charges(time, current, windows) - idle * PERIOD
    return -pumpmeas.offset_seconds(charges, icp)


# MODEL AFTER TRIM

def after_trim(params, moduli=range(model.N_MIN, model.N_MAX + 1)):
    """Band, code, bandwidth, margin and static error of the part at each modulus, at the
    parameters' own passives. Raises model.MissingBand for a band not benched yet."""
    params = model.load(params)
    rows = []
    for n in moduli:
        cal = model.calibrate(params, n)
        row = {"n": n, "band": cal.band, "code": cal.code, "saturated": cal.saturated,
               "units": model.trim_units(cal.count_low, cal.count_high, n), "reached": cal.in_window,
               "static_s": params.static_error(cal.code)}
        if cal.in_window:
            kvco = params.curves[cal.band].slope(params.lock_voltage(cal.band, n, cal.fs))
            figures = model.loop_figures(params.icp(cal.code), kvco, n, params.r, params.c1, params.c2,
                                         params.fref)
            row.update(bw_hz=figures.bandwidth_hz, pm_deg=figures.margin_deg)
        rows.append(row)
    return rows


def code_room(rows):
    """(room at the low end, room at the high end) of the code over the rows: the least ratio of
    the units asked for to the base, and of the top of the code to the units asked for."""
    units = [row["units"] for row in rows]
    top = model.BASE_UNITS + model.CODES - 1
    return min(units) / model.BASE_UNITS, top / max(units)


# WORST OVER THE PARTS

def _checked(values):
    """Seed: value pairs as floats; a missing, empty or non-finite entry fails."""
    if not isinstance(values, dict) or not values:
        raise MatchError("no samples")
    out = {}
    for seed, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MatchError(f"seed {seed}: not a number ({value!r})")
        if not math.isfinite(value):
            raise MatchError(f"seed {seed}: not finite")
        out[seed] = float(value)
    return out


def largest(values):
    """(seed, value) of largest magnitude, sign kept; the first seed on a tie."""
    values = _checked(values)
    seed = max(values, key=lambda key: abs(values[key]))
    return seed, values[seed]


def lowest(values):
    values = _checked(values)
    seed = min(values, key=values.get)
    return seed, values[seed]


def highest(values):
    values = _checked(values)
    seed = max(values, key=values.get)
    return seed, values[seed]


def sigma_pct(values):
    """Sample standard deviation over the mean, in percent."""
    values = np.array(list(_checked(values).values()))
    if values.size < 2:
        raise MatchError("two or more samples are needed")
    mean = values.mean()
    if mean <= 0:
        raise MatchError("the mean must be positive")
    return float(100 * values.std(ddof=1) / mean)


def mismatch_pct(up, dn):
    """Up against dn in percent of their mean, for one part; both are magnitudes."""
    return pumpmeas.mismatch_pct([up], [dn])
