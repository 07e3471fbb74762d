import json
import math
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waiquad import jitter, loopparams, measure, model, pumpbench, pumpmeas, spice, vcobench

TARGET = 7.5e9
MODULUS = 30
STEPS = 100                                  # time steps a cycle in the kicked transients
RETRY_STEPS = (1.0, 0.8)
LEAD = 0.55e-9                               # ring start-up before the first kick
KICKS = 20                                   # kicks a node at charge CHARGE
CHECKS = 2                                   # further kicks a node at twice the charge
CHARGE = 0.5e-15
PULSE = 2e-12                                # base of the triangular kick current
GUARD = 2e-12
INSTANTS = 40                                # bias points a cycle for the device noise
KICK_WORKERS = 2                             # kicked runs at once, beside the loop bench's fs runs
NOISE_SWEEP = "dec 2 1e3 1e10"
BIAS_SWEEP = "dec 10 1e3 1e9"

# Kicked nodes of the first stage, with the phase step from kick to kick (in KICKS-ths of a period,
# prime to KICKS so that the kicks visit every phase once) and the settling time after a kick before
# crossings count, in periods. A kick on ns1 while the n-side is off waits for the next falling
# edge, so it settles last.
KICKED = {"n1": (7, 0.75), "ps1": (7, 0.75), "ns1": (13, 1.15)}
READ = 0.45                                  # periods of settled crossings read after each kick
SPREAD = 0.1                                 # settled crossings within this share of the largest shift
LINEARITY_PCT = 5.0
KVCO_AGREEMENT = 0.25                        # ISF's oscillator gain against the tuning sweep's
STAGES = (("n1", "ps1", "ns1"), ("n2", "ps2", "ns2"), ("out", "ps3", "ns3"))
CROSSING_NODES = ("n1", "n2", "out")
SUPPLIES = {"vdd", "vss"}

VCO_NETS = {"vctrl": "vctrl", "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
            "en": "en", "fast": "fast", "ibn": "ibn", "out": "osc", "vdd": "vddvco", "vss": "0",
            **vcobench.FS_NETS}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    rest: str                                # model and sizes as netlisted


def devices(path, cell):
    """Transistors and resistors of a subcircuit as netlisted."""
    out = []
    for words in loopparams.subcircuit(Path(path).read_text(), cell):
        kind = words[0][0].lower()
        if kind in "nm" and len(words) >= 6:
            out.append(Device(words[0], *words[1:5], " ".join(words[5:])))
        elif kind == "r" and len(words) >= 4:
            out.append(Device(words[0], words[1], "", words[2], "", " ".join(words[3:])))
    return out


def ring_devices(path):
    """The ring's transistors, each with the stage that its channel sits in."""
    nodes = {node: index for index, stage in enumerate(STAGES) for node in stage}
    found = []
    for device in devices(path, "vco"):
        if device.gate == "" or not {device.drain, device.source} & set(nodes):
            continue
        stages = {nodes[node] for node in (device.drain, device.source) if node in nodes}
        others = {device.drain, device.source} - set(nodes) - SUPPLIES
        if len(stages) != 1 or others:
            raise spice.SimulationError(f"{device.name}: channel from {device.drain} to {device.source} "
                                        "does not sit in one ring stage")
        found.append((stages.pop(), device))
    if sorted({stage for stage, _ in found}) != [0, 1, 2]:
        raise spice.SimulationError("no transistors found on one of the ring's stages")
    return found


def net(node):
    """Top-level name of a vco node in the kicked deck."""
    return VCO_NETS.get(node, f"xvco.{node}")


def held_value(c, node, wave, times):
    if node == "vss":
        return np.zeros_like(times)
    if node == "vdd":
        return np.full_like(times, c.vdd)
    return np.interp(times, wave["time"], wave[net(node)])


# KICKED TRANSIENTS

def band_sources(band):
    return "\n".join(f"vband{k} band{k} 0 {{vdd}}" if (band >> k) & 1 else f"vband{k} band{k} 0 0"
                     for k in range(4))


def pwl_kicks(kicks):
    """Triangular current pulses, one of the given charge at each time."""
    points = ["0 0"]
    for time, charge in kicks:
        peak = 2 * charge / PULSE
        points += [f"{time - PULSE / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + PULSE / 2:.6e} 0"]
    return f"pwl({' '.join(points)})"


def schedule(edges, stride, settle, count=KICKS, checks=CHECKS, charge=CHARGE, start=LEAD):
    """Kicks timed from the unkicked run's n1 rising edges. The phase steps by stride / count of a
    period from kick to kick, and each kick comes at least settle + READ periods after the last.
    Kicks at twice the charge follow kicks 0 and count / 2 at the same phase a few cycles later."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    repeated = set(range(0, count, count // checks)) if checks else set()
    cycle, last, out = 0, -math.inf, []
    for index in range(count):
        phase = ((index * stride) % count + 0.5) / count
        for charge_now in (charge, 2 * charge) if index in repeated else (charge,):
            while True:
                if cycle + 1 >= edges.size:
                    raise jitter.JitterError("the unkicked run ends before the kicks do")
                period = edges[cycle + 1] - edges[cycle]
                time = edges[cycle] + phase * period
                if time >= last + (settle + READ) * period:
                    break
                cycle += 1
            out.append((float(time), charge_now))
            last = time
    return out, last + (settle + READ + 0.3) * period


def kick_deck(c, cells, band, vctrl, title, node, kicks, stop, step, vectors, wave):
    vco = vcobench.instance("xvco", "vco", VCO_NETS, cells)
    source = f"ikick 0 {net(node)} {pwl_kicks(kicks)}\n" if kicks else ""
    return f"""* loop bench, oscillator impulse sensitivity, {title}
.include {spice.header(c)}
.include {cells}
{vcobench.supply_lines(band)}
vctrl vctrl 0 {vctrl:.5f}

* BIAS, OSCILLATOR AND BUFFER
* The ring sees only the buffer's input, so the divider input is left off the tap.
xbias vdd 0 en ibn ibp bias
{vco}
xbuf osc gate clk tap vddbuf 0 buf
cspine clk 0 {{20f*cspread}}

* KICKS
{source}
.ic v(osc)=0
.tran {step:.4e} {stop:.5e} 0 {step:.4e}
.meas tran oscmax max v(osc)
.control
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({name})' for name in vectors)}
run
wrdata {wave} {' '.join(f'v({name})' for name in vectors)}
.endc
"""


def crossing_series(c, wave):
    out = []
    for node in CROSSING_NODES:
        for rising in (True, False):
            out.append(measure.crossings(wave["time"], wave[net(node)], c.vdd / 2, rising))
    return out


@dataclass
class Ring:
    period: float
    curves: dict                             # node of the first stage -> PeriodicCurve
    delays: list                             # each stage's lag behind the first, in periods
    instants: np.ndarray                     # times of the bias points, one cycle
    wave: dict                               # unkicked run
    linearity_pct: float
    spread_s: float                          # worst spread of the settled crossings in a window


def kicked_runs(c, cells, band, vctrl, bias_nodes):
    """Unkicked run, then one run a kicked node timed from its edges, all at the same step and
    retried together at a shorter step when the kit's models stall."""
    period = 1 / TARGET
    nominal = LEAD + period * np.arange(4 * KICKS * (1 + CHECKS))
    stop = 1.03 * max(schedule(nominal, *plan)[1] for plan in KICKED.values()) + 2 * period
    crossing_nets = [net(node) for node in CROSSING_NODES]
    vectors = crossing_nets + sorted({net(node) for node in bias_nodes} - set(crossing_nets))
    error = None
    for scale in RETRY_STEPS:
        step = scale * period / STEPS
        try:
            spice.run(kick_deck(c, cells, band, vctrl, "unkicked", None, [], stop, step, vectors,
                                "isf_unkicked.txt"), c.folder, "isf_unkicked", expected=["oscmax"])
            runs = {None: spice.read_wrdata(c.folder / "isf_unkicked.txt", vectors)}
            edges = measure.crossings(runs[None]["time"], runs[None][net("n1")], c.vdd / 2)
            plans = {node: schedule(edges, *KICKED[node]) for node in KICKED}

            def kicked(node):
                kicks, end = plans[node]
                name = f"isf_{node}"
                spice.run(kick_deck(c, cells, band, vctrl, f"kicks on {node}", node, kicks, end, step,
                                    crossing_nets, f"{name}.txt"), c.folder, name, expected=["oscmax"])
                return spice.read_wrdata(c.folder / f"{name}.txt", crossing_nets)

            runs.update(zip(plans, spice.each(kicked, list(plans), workers=KICK_WORKERS)))
            return plans, runs
        except spice.SimulationError as failure:
            error = failure
    raise error


def stage_delays(c, wave, start, stop):
    """Lag of each stage's output behind n1 in periods, from rising and from falling edges,
    which must agree for the stages to share one ISF."""
    delays = []
    for node in (stage[0] for stage in STAGES):
        lags = []
        for rising in (True, False):
            first = measure.crossings(wave["time"], wave[net("n1")], c.vdd / 2, rising)
            other = measure.crossings(wave["time"], wave[net(node)], c.vdd / 2, rising)
            first = first[(first > start) & (first < stop)]
            cycles = []
            for edge, following in zip(first[:-1], first[1:]):
                later = other[(other >= edge) & (other < following)]
                if later.size != 1:
                    raise jitter.JitterError(f"{node}: not one edge in a cycle of n1")
                cycles.append((later[0] - edge) / (following - edge))
            lags.append(float(np.mean(cycles)))
        if abs(lags[0] - lags[1]) > 0.02:
            raise jitter.JitterError(f"{node} lags n1 by {lags[0]:.3f} of a period at rising edges and "
                                     f"{lags[1]:.3f} at falling ones; the stages differ")
        delays.append(float(np.mean(lags)))
    return delays


def impulse_sensitivity(c, cells, band, vctrl, bias_nodes):
    """ISF of each first-stage node from kicked transients against the unkicked one."""
    plans, runs = kicked_runs(c, cells, band, vctrl, bias_nodes)
    wave = runs[None]
    reference = crossing_series(c, wave)
    edges = reference[0]
    late = edges[edges > LEAD / 2]
    period = float(np.mean(np.diff(late)))

    curves, worst_linearity, worst_spread = {}, 0.0, 0.0
    for node, (kicks, _) in plans.items():
        times = np.array([time for time, _ in kicks])
        charges = np.array([charge for _, charge in kicks])
        settle = KICKED[node][1] * period
        before, offsets, spreads = jitter.window_offsets(reference, crossing_series(c, runs[node]), times,
                                                         period, settle, GUARD)
        previous = np.append(before, offsets[:-1])
        largest = float(np.max(np.abs(offsets - previous)))
        if abs(before) > 0.02 * largest:
            raise jitter.JitterError(f"{node}: kicked and unkicked runs part before the first kick")
        if spreads.max() > SPREAD * largest:
            raise jitter.JitterError(f"{node}: settled crossings after a kick spread {spreads.max() * 1e15:.1f} fs "
                                     f"against {largest * 1e15:.1f} fs of largest shift; the ring has not settled")
        phases = jitter.kick_phases(edges, times, previous)
        values = jitter.isf_samples(offsets - previous, charges, period)
        single = charges == CHARGE
        curves[node] = jitter.PeriodicCurve(phases[single], values[single])
        worst_linearity = max(worst_linearity, jitter.linearity_pct(curves[node], phases[~single],
                                                                    values[~single]))
        worst_spread = max(worst_spread, float(spreads.max()))
    if worst_linearity > LINEARITY_PCT:
        raise jitter.JitterError(f"kicks at twice the charge leave the ISF by {worst_linearity:.1f} % of its peak")

    # One steady cycle in the middle of the kicked span sets the bias points.
    middle = LEAD + 0.5 * (wave["time"][-1] - LEAD)
    start = edges[edges <= middle][-1]
    instants = start + period * np.arange(INSTANTS) / INSTANTS
    delays = stage_delays(c, wave, LEAD, wave["time"][-1])
    return Ring(period, curves, delays, instants, wave, worst_linearity, worst_spread)


def node_curve(ring, stage, node):
    """ISF of a ring node, from the first stage's node in the same place delayed by the stage's lag."""
    if node in SUPPLIES:
        return None
    place = STAGES[stage].index(node)
    return ring.curves[STAGES[0][place]].shifted(ring.delays[stage])


# DEVICE NOISE ALONG THE CYCLE

def read_raw(path):
    """Vectors of an ASCII rawfile, real or complex, as a dict of arrays (first of each name)."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        complex_values = "complex" in next(line for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1].lower() for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: not an ASCII rawfile") from error
    if len(words) != points * (count + 1):
        raise spice.SimulationError(f"{path}: {len(words)} values where {points * (count + 1)} were due")
    table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:]
    try:
        if complex_values:
            values = [[complex(*map(float, cell.split(","))) for cell in row] for row in table]
        else:
            values = [[float(cell) for cell in row] for row in table]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable value ({error})") from None
    values = np.array(values)
    out = {}
    for index, name in enumerate(names):
        out.setdefault(name, values[:, index])
    return out


def _vector(raw, name, path):
    """A vector by name; a node voltage or a source's current may also be written v(node), i(source)
    or source#branch."""
    head, _, tail = name.partition("(")
    candidates = [name]
    if head in ("v", "i") and tail.endswith(")"):
        candidates += [tail[:-1], f"{tail[:-1]}#branch"]
    for candidate in candidates:
        if candidate in raw:
            return raw[candidate]
    raise spice.SimulationError(f"{path}: no vector {name}")


def device_noise(c, cells, ring):
    """Drain noise (A^2/Hz) and transconductance of every ring transistor at each bias point,
    its terminals held at the voltages of that instant in the unkicked run."""
    held = ring_devices(cells)
    lines = [f"* loop bench, ring transistor noise at {INSTANTS} points of the cycle",
             f".include {spice.header(c)}", ".options sparse"]
    for index, (_, device) in enumerate(held):
        volts = {role: held_value(c, getattr(device, role), ring.wave, ring.instants)
                 for role in ("drain", "gate", "source", "bulk")}
        for k in range(INSTANTS):
            tag = f"{index}_{k}"
            lines += [f"vd{tag} d{tag} 0 {volts['drain'][k]:.6f}",
                      f"vg{tag} g{tag} 0 {volts['gate'][k]:.6f} ac 1",
                      f"vs{tag} s{tag} 0 {volts['source'][k]:.6f}",
                      f"vb{tag} b{tag} 0 {volts['bulk'][k]:.6f}",
                      f"Nh{tag} d{tag} g{tag} s{tag} b{tag} {device.rest}",
                      f"f{tag} 0 nsum vd{tag} 1"]
    lines += ["rsum nsum 0 1", f".noise v(nsum) vg0_0 {NOISE_SWEEP} 1", ".control", "set filetype=ascii",
              "op", "ac lin 1 1e3 1e3", "write ring_gm.raw", "run", "setplot noise1",
              "write ring_noise.raw", ".endc"]
    spice.run("\n".join(lines) + "\n", c.folder, "ring_noise")
    gm_raw = read_raw(c.folder / "ring_gm.raw")
    noise_raw = read_raw(c.folder / "ring_noise.raw")
    frequencies = np.real(_vector(noise_raw, "frequency", "ring_noise.raw"))
    out = []
    for index, (stage, device) in enumerate(held):
        psd = np.array([_vector(noise_raw, f"onoise_nh{index}_{k}", "ring_noise.raw") ** 2
                        for k in range(INSTANTS)])
        # The holding source carries the drain current out of the drain node.
        gm = np.array([-np.real(_vector(gm_raw, f"i(vd{index}_{k})", "ring_gm.raw")[0])
                       for k in range(INSTANTS)])
        phases = (ring.instants - ring.instants[0]) / ring.period
        isf = np.zeros(INSTANTS)
        for node, sign in ((device.source, 1), (device.drain, -1)):
            curve = node_curve(ring, stage, node)
            if curve is not None:
                isf += sign * curve(phases)
        out.append((stage, device, jitter.DeviceNoise(device.name, isf,
                                                      np.real(psd), frequencies), gm))
    return out


def gate_sensitivities(ring_noise):
    """Frequency change per volt on each bias line that gates ring transistors (Hz/V), from the
    ISF and each transistor's transconductance along the cycle."""
    out = {}
    for _, device, noise, gm in ring_noise:
        if device.gate in {node for stage in STAGES for node in stage}:
            continue
        out[device.gate] = out.get(device.gate, 0.0) + float(np.mean(noise.isf * gm)) / (2 * math.pi)
    if not out:
        raise jitter.JitterError("no ring transistor is gated by a bias line")
    return out


# BIAS LINES AND PUMP

def bias_line_noise(c, cells, band, vctrl, sensitivities):
    """Frequency noise (Hz^2/Hz) that each bias and oscillator transistor or resistor outside the
    ring puts on the ring through its bias lines, and the oscillator gain that the ISF predicts."""
    terms = " + ".join(f"{value:.6e}*v(xvco.{gate})" for gate, value in sensitivities.items())
    vco = vcobench.instance("xvco", "vco", VCO_NETS, cells)
    deck = f"""* loop bench, bias line noise at the 7.5 GHz lock point
.include {spice.header(c)}
.include {cells}
.options sparse
vvco vddvco 0 {{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
{band_sources(band)}
{vcobench.fs_lines()}
vctrl vctrl 0 {vctrl:.5f} ac 1
xbias vdd 0 en ibn ibp bias
{vco}
bfreq freq 0 v={terms}
.noise v(freq) vctrl {BIAS_SWEEP} 1
.control
set filetype=ascii
op
ac lin 1 1e3 1e3
write bias_line_ac.raw
run
setplot noise1
write bias_line_noise.raw
.endc
"""
    spice.run(deck, c.folder, "bias_line")
    gain = read_raw(c.folder / "bias_line_ac.raw")
    kvco = float(np.real(_vector(gain, "v(freq)", "bias_line_ac.raw")[0]))
    raw = read_raw(c.folder / "bias_line_noise.raw")
    ring = {device.name for _, device in ring_devices(cells)}
    sources = {"bias": ("xbias", devices(cells, "bias")),
               "vco": ("xvco", [device for device in devices(cells, "vco") if device.name not in ring])}
    return kvco, _spectra(raw, sources, "bias_line_noise.raw")


def _spectra(raw, sources, where):
    frequencies = np.real(_vector(raw, "frequency", where))
    out = {}
    for label, (instance, members) in sources.items():
        for device in members:
            name = f"onoise_{device.name[0].lower()}.{instance}.{device.name.lower()}"
            out[(label, device.name)] = np.real(_vector(raw, name, where)) ** 2
    return frequencies, out


def pump_noise(c, netlist, code, vctrl):
    """Noise current (A^2/Hz) that each pump and bias device drives into vctrl with both switches on."""
    # With both sides on nothing closes the pump's servo, and its operating point would run off.
    # The dump and the compensation node are held at their idle values, as their capacitors hold
    # them over a reset.
    hold = pumpbench.servo_hold(c, netlist, code, vctrl)
    deck = f"""* loop bench, pump noise with up and dn both on
.include {spice.header(c)}
.include {netlist}
.options sparse
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd ibn ibp bias
xpump vdd 0 vdd 0 {pumpbench.code_ties(code)} vdd ibn ibp out vdd 0 vdd cp
vdump xpump.dump 0 {hold['dump']:.6f}
vservo xpump.zc 0 {hold['zc']:.6f}
vmeter out hold 0
vhold hold 0 {vctrl:.5f} ac 1
fsum 0 nsum vmeter 1
rsum nsum 0 1
.noise v(nsum) vhold {BIAS_SWEEP} 1
.control
set filetype=ascii
op
run
setplot noise1
write pump_noise.raw
.endc
"""
    spice.run(deck, c.folder, "pump_noise")
    raw = read_raw(c.folder / "pump_noise.raw")
    sources = {"bias": ("xbias", devices(netlist, "bias")), "pump": ("xpump", devices(netlist, "cp"))}
    return _spectra(raw, sources, "pump_noise.raw")


def pump_duty(c):
    """Share of the reference period for which the pump's switches conduct in lock, from the
    switch gate pulses of the zero-phase run that the pump bench made at this corner."""
    names = [pumpbench.GATES[side][0] for side in ("up", "dn")]
    wave = spice.read_wrdata(c.folder / "pump_offset.txt", names)
    time = wave["time"]
    widths = []
    for side, name in zip(("up", "dn"), names):
        high = pumpbench.GATES[side][1]
        value = wave[name] if high else c.vdd - wave[name]
        found = pumpmeas.pulses_in(time, value, c.vdd / 2, pumpbench.START + pumpbench.PERIOD / 2,
                                   time[-1] - pumpbench.PERIOD / 2)
        if len(found) < 2:
            raise measure.MeasureError(f"{side} switch gate: {len(found)} pulses in the zero-phase run")
        widths.append(float(np.mean([width for _, width in found])))
    return float(np.mean(widths)) / pumpbench.PERIOD


# ESTIMATE

def _children_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


@dataclass
class RingPart:
    ring: Ring
    noise: list                              # (stage, device, DeviceNoise, gm) of each ring transistor
    kvco_isf: float                          # Hz/V
    line_frequencies: np.ndarray
    line: dict                               # (label, device) -> Hz^2/Hz on the bias lines
    cpu_minutes: float                       # of its ngspice runs


def ring_part(c, cells, band, vctrl):
    """The ring's ISF, its transistors' noise and the bias line noise at the tuning sweep's lock
    point. These need neither the pump nor the model, so the loop bench runs them beside the fs runs."""
    started = _children_minutes()
    bias_nodes = {node for _, device in ring_devices(cells) for node in
                  (device.drain, device.gate, device.source, device.bulk)} - SUPPLIES
    ring = impulse_sensitivity(c, cells, band, vctrl, bias_nodes)
    ring_noise = device_noise(c, cells, ring)
    sensitivities = gate_sensitivities(ring_noise)
    kvco_isf, (line_frequencies, line) = bias_line_noise(c, cells, band, vctrl, sensitivities)
    return RingPart(ring, ring_noise, kvco_isf, line_frequencies, line, _children_minutes() - started)


def report(c, netlist, measured, params_path, ring_runs):
    """Random jitter at 7.5 GHz from the ISF and device noise, shaped by the loop at this corner.
    ring_runs is the ring_part at the lock point of measured, run beforehand."""
    started = _children_minutes()
    params = model.load(params_path)
    calibration = model.calibrate(params, MODULUS)
    band = measured["band_7g5"]
    ring, ring_noise = ring_runs.ring, ring_runs.noise
    kvco_isf, line_frequencies, line = ring_runs.kvco_isf, ring_runs.line_frequencies, ring_runs.line

    # PUMP AND DUTY
    pump_frequencies, pump = pump_noise(c, netlist, calibration.code,
                                        params.lock_voltage(calibration.band, MODULUS, calibration.fs))
    duty = pump_duty(c)

    # LOOP SHAPING
    kvco = params.curves[calibration.band].slope(params.lock_voltage(calibration.band, MODULUS, calibration.fs))
    if abs(kvco_isf / kvco - 1) > KVCO_AGREEMENT:
        raise jitter.JitterError(f"the ISF gives {kvco_isf / 1e9:.3f} GHz/V of oscillator gain against "
                                 f"{kvco / 1e9:.3f} GHz/V from the tuning sweep")
    loop = jitter.Loop(params.icp(calibration.code), kvco, MODULUS, params.r, params.c1, params.c2,
                       params.fref, c.temp)
    grid = jitter.offsets()
    free = jitter.ring_phase_noise([noise for _, _, noise, _ in ring_noise], grid)
    ring_free = sum(free.values())
    sources = {("vco", "ring transistors"): ring_free * loop.oscillator(grid),
               ("filter", "R of lf"): loop.resistor(grid)}
    for (label, name), psd in line.items():
        sources[(label, name)] = (jitter.on_grid(line_frequencies, psd, grid) / grid ** 2
                                  * loop.oscillator(grid))
    for (label, name), psd in pump.items():
        key = (label, f"{name} via the pump")
        sources[key] = jitter.on_grid(pump_frequencies, jitter.switched(psd, duty), grid) * loop.pump(grid)
    parts = {label: sum(psd for (kind, _), psd in sources.items() if kind == label)
             for label in ("vco", "pump", "bias", "filter")}
    total = sum(parts.values())
    carrier = MODULUS * params.fref
    value = jitter.jitter_s(grid, total, carrier)
    shares = jitter.shares_pct(grid, parts)

    # FIGURES
    print("# jitter: the model's estimate from the ring's ISF (kicked transients) and .noise of the "
          "ring, bias, pump and filter at this corner, shaped by the loop after trim; not a simulated jitter")
    print(f"# jitter at N = {MODULUS}, band {calibration.band}, code {calibration.code}, "
          f"{loop.kvco / 1e9:.3f} GHz/V, Icp {loop.icp * 1e6:.2f} uA, 10 kHz to 100 MHz")
    if calibration.band != band:
        print(f"# the ISF was kicked at band {band}, the tuning sweep's 7.5 GHz band, and the loop "
              f"calibrates to band {calibration.band}")
    print(f"jitter_ps = {value * 1e12:.4f}")
    for label in ("vco", "pump", "bias", "filter"):
        print(f"jitter_share_{label}_pct = {shares[label]:.2f}")
    alone = {key: jitter.jitter_s(grid, psd, carrier) for key, psd in sources.items()}
    ranked = sorted(alone.items(), key=lambda item: -item[1])[:8]
    print("# largest sources alone (ps): " + ", ".join(f"{name} ({label}) {seconds * 1e12:.2f}"
                                                     for (label, name), seconds in ranked))
    ring_alone = {name: jitter.jitter_s(grid, psd * loop.oscillator(grid), carrier) for name, psd in free.items()}
    ranked = sorted(ring_alone.items(), key=lambda item: -item[1])[:4]
    print("# ring transistors alone (ps): " + ", ".join(f"{name} {seconds * 1e12:.2f}" for name, seconds in ranked))
    print(f"# ISF: settled crossings spread at most {ring.spread_s * 1e15:.1f} fs in a window, "
          f"stage lags {ring.delays[1]:.4f} and {ring.delays[2]:.4f} of a period")
    print("# left out: the PFD, the divider, the output buffer and the band capacitor switches")
    print(f"jitter_isf_linearity_pct = {ring.linearity_pct:.2f}")
    print(f"jitter_kvco_isf_ghz_per_v = {kvco_isf / 1e9:.4f}")
    print(f"jitter_pump_duty_pct = {100 * duty:.3f}")
    index = int(np.argmin(np.abs(grid - 1e6)))
    print(f"jitter_ring_free_1mhz_dbc = {jitter.dbc(ring_free[index]):.2f}")
    print(f"jitter_pn_1mhz_dbc = {jitter.dbc(total[index]):.2f}")
    print(f"jitter_cpu_minutes = {ring_runs.cpu_minutes + _children_minutes() - started:.2f}")

    source = (f"loop bench at corner {c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C, wirex {c.wirex:g}), "
              "schematic netlists, model estimate from the ISF and .noise")
    (Path(c.folder) / "phase_noise.json").write_text(json.dumps({
        "source": source, "jitter_ps": value * 1e12, "offsets_hz": grid.tolist(),
        "parts": {label: psd.tolist() for label, psd in parts.items()}}) + "\n")
    return value
