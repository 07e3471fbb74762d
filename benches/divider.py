#!/usr/bin/env python3
import dataclasses
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, divcount, measure, pumpbench, spice, vcobench  # noqa: E402

SPICE = spice.ROOT / "spice"
RING_CELLS = ["bias", "cp", "vco", "buf", "vpreset", "lf"]
TOP_BAND = vcobench.BANDS - 1
GUESS = {0: 2e9, TOP_BAND: 9e9}  # sets only the holds and step of the ring runs

# The divider row asks for 15 % over the search tap. Taking it over the trim's high tap covers
# that and the trim's own drive.
BELOW = 1.05       # under the lowest drive
ABOVE = 1.15       # over the highest drive
EDGE = 12e-12      # 10 to 90 % of the source, which has no breakpoints to cut the step at
STEPS = 50         # time points a cycle
# At 2.5 ps the low end stalled at tt and ff in most runs, each stall late in the run.
MAX_STEP = 1.9e-12
RETRIES = (0.75, 0.55)  # step scales for the reruns of a run that stalls
SEQUENCE = [16, 29, 30]
START = 8          # input cycles of start-up the pre-run allows beyond one output period
SHORT = 12         # input cycles of the first pre-run, run again to the full wait when it holds no edge
SKIP = 1           # start-up periods left out
MARGIN = 4         # input cycles run past the last fdiv edge expected

# Bench devices: the input driver sized like the buffer's tap stage, the next-stage loads
# and the clock inverter of the launch. The launch flip-flops are dffn cells clocked by fdiv
# inverted, so a new modulus arrives a clock-to-q after the fdiv rising edge, where the
# reference edge sits in lock.
DRIVER = spice.inverter_pair("driver", 4, 8)
BENCH = """
xdriver ckin ck vsup 0 driver
Npfdp pfdin fdiv vsup vsup pmos_lvt l=20n nfin=1
Npfdn pfdin fdiv 0 0 nmos_lvt l=20n nfin=1
Nlogp logicin fdiv vsup vsup pmos_lvt l=20n nfin=2
Nlogn logicin fdiv 0 0 nmos_lvt l=20n nfin=2
Ncntp countin ck4 vsup vsup pmos_lvt l=20n nfin=2
Ncntn countin ck4 0 0 nmos_lvt l=20n nfin=2
Nlaunchp fdivb fdiv vsup vsup pmos_lvt l=20n nfin=1
Nlaunchn fdivb fdiv 0 0 nmos_lvt l=20n nfin=1
"""


def leaf_cells():
    cells = []
    for path in (SPICE / "div.spice", SPICE / "prescaler.spice"):
        found = re.search(r"^\* leaf cells:(.*)$", path.read_text(), re.M)
        if not found:
            raise spice.SimulationError(f"{path} has no leaf cells line")
        cells += [cell for cell in found.group(1).split() if cell not in cells]
    return cells


def bits(modulus):
    step = modulus - 16
    if not 0 <= step <= 15:
        raise ValueError(f"modulus {modulus} outside 16 to 31")
    return {"m3": step >> 3 & 1, "m2": step >> 2 & 1, "div1": step >> 1 & 1, "div0": step & 1}


def modulus_lines(sequence, changes, vdd):
    """Constant bits are tied to a rail; the others come from one launch flip-flop per bit pattern."""
    nodes = {}
    launchers = {}
    lines = []
    for name in bits(16):
        pattern = tuple(bits(modulus)[name] for modulus in sequence)
        if len(set(pattern)) == 1:
            nodes[name] = "vsup" if pattern[0] else "0"
            continue
        if pattern not in launchers:
            index = len(launchers)
            points = [(0.0, vdd * pattern[0])]
            for time, level in zip(changes, pattern[1:]):
                points += [(time, points[-1][1]), (time + EDGE, vdd * level)]
            pwl = " ".join(f"{time:.5g} {level:.4g}" for time, level in points)
            lines.append(f"vlaunch{index} launch{index} 0 pwl({pwl})")
            lines.append(f"xlaunch{index} launch{index} fdivb set{index} vsup 0 dffn")
            launchers[pattern] = f"set{index}"
        nodes[name] = launchers[pattern]
    lines.append(f"xdiv ck {nodes['m3']} {nodes['m2']} {nodes['div1']} {nodes['div0']} fdiv ck4 vdiv 0 div")
    return lines


class Stalled(spice.SimulationError):
    pass


def transient(c, cells, name, frequency, body, stop, step, control, expected):
    """One run of the divider and its bench at the input frequency."""
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * frequency * EDGE)
    folder = c.folder / "divider" / name
    deck = f"""* divider, {name}
.include {spice.header(c)}
.include {spice.netlist(c, cells)}
.include {SPICE / 'prescaler.spice'}
.include {SPICE / 'div.spice'}
{DRIVER}
vsup vsup 0 {{vdd}}
vdiv vdiv 0 {{vdd}}
bck ckin 0 v={{vdd}}/2*(1-tanh({sharpness:.4g}*cos({2 * np.pi * frequency:.6g}*time)))
{BENCH}
{body}
.tran {step:.3g} {stop:.5g} 0 {step:.3g}
{control}
"""
    try:
        spice.run(deck, folder, name, expected=expected, minutes=30)
    except spice.SimulationError:
        log = folder / f"{name}.log"
        if log.exists() and "Timestep too small" in log.read_text():
            raise Stalled(f"{name} stalled at a {step * 1e12:.2f} ps step") from None
        raise
    return folder


def at_finer_steps(frequency, runs, notes):
    """runs(step) at the bench's step, and again at finer steps while a run stalls, each rerun
    with a line in notes."""
    # The first driver node can stall Newton at a quiet point for one step size and not for
    # another. Every run of a measurement is repeated at the finer step, the pre-run too, so
    # that the first edge it finds is still the one of the main run.
    base = min(1 / frequency / STEPS, MAX_STEP)
    scales = (1.0, *RETRIES)
    for index, scale in enumerate(scales):
        try:
            return runs(base * scale)
        except Stalled as error:
            if index == len(scales) - 1:
                raise
            notes.append(f"# {error}, rerun at {base * scales[index + 1] * 1e12:.2f} ps")


def first_edge(c, cells, name, frequency, sequence, step):
    """Time of the first fdiv rising edge, from a run of the same deck with the first modulus held."""
    body = "\n".join(modulus_lines(sequence, [], c.vdd))
    # A stop on the edge would cut this run short, but ngspice logs a paused run as a failed one.
    # The first edge came 4.9 to 8.5 input cycles in at every corner, so a short run finds it, and
    # it is the same edge as in a longer run of the same deck and step.
    for wait in (min(SHORT, sequence[0] + START), sequence[0] + START):
        control = f""".meas tran vlast find v(fdiv) at={0.999 * wait / frequency:.5g}
.control
set wr_singlescale
set wr_vecnames
save v(fdiv)
run
wrdata first.txt v(fdiv)
.endc
"""
        folder = transient(c, cells, f"{name}_first", frequency, body, wait / frequency, step, control, ["vlast"])
        wave = spice.read_wrdata(folder / "first.txt", ["fdiv"])
        edges = measure.crossings(wave["time"], wave["fdiv"], c.vdd / 2)
        if edges.size:
            return edges[0]
    raise divcount.CountError(f"{name}: no fdiv edge in {wait} input cycles")


def simulate(c, cells, name, frequency, sequence, changes, stop, step):
    body = "\n".join(modulus_lines(sequence, changes, c.vdd))
    control = f""".meas tran vlast find v(fdiv) at={0.999 * stop:.5g}
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(fdiv) i(vdiv)
run
wrdata wave.txt v(ck) v(fdiv) i(vdiv)
.endc
"""
    folder = transient(c, cells, name, frequency, body, stop, step, control, ["vlast"])
    return spice.read_wrdata(folder / "wave.txt", ["ck", "fdiv", "i(vdiv)"])


def count(c, wave, least):
    level = c.vdd / 2
    inputs = measure.crossings(wave["time"], wave["ck"], level)
    # An fdiv edge that falls after the last input edge of the record has no input cycle to be
    # placed on (at 14 GHz the divider's delay is about one input period), so it is left out.
    outputs = measure.crossings(wave["time"], wave["fdiv"], level)
    outputs = outputs[outputs <= inputs[-1]] if inputs.size else outputs
    if outputs.size < SKIP + 1 + least:
        raise divcount.CountError(f"only {outputs.size} fdiv edges, {SKIP + 1 + least} needed")
    outputs = outputs[SKIP:]
    return divcount.cycle_counts(inputs, outputs), outputs


def sequence_run(c, cells, frequency):
    """Each modulus is set mid-period from the first fdiv edge measured, launched on the next
    fdiv edge and in force one period later. Returns the periods counted, the wrong ones and
    the lines to print."""
    period = 1 / frequency
    name = f"sequence_{frequency / 1e9:.2f}ghz"
    notes = []

    def runs(step):
        first = first_edge(c, cells, name, frequency, SEQUENCE, step)
        changes, stop = divcount.modulus_changes(first, period, SEQUENCE, MARGIN)
        return first, simulate(c, cells, name, frequency, SEQUENCE, changes, stop, step)

    first, wave = at_finer_steps(frequency, runs, notes)
    edges = measure.crossings(wave["time"], wave["fdiv"], c.vdd / 2)
    if edges.size == 0 or abs(edges[0] - first) > period / 4:
        raise divcount.CountError(f"{name}: the first fdiv edge is not where the pre-run put it")
    counts, _ = count(c, wave, least=len(SEQUENCE) + 1)
    wrong = divcount.wrong_periods(counts, SEQUENCE)
    notes.append(f"# {name}: first edge {first / period:.1f} input periods in, "
                 f"periods {' '.join(map(str, counts))}, wrong {wrong}")
    return counts.size, wrong, notes


def ring_drive(c, cells):
    """Ring frequencies at the taps that calibration counts on in bands 0 and 15 (search at sel 3,
    trim at sel 1 and 5), and band 15 at the window's top."""
    ring = dataclasses.replace(c, folder=c.folder / "divider" / "ring")
    ring.folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.netlist(c, cells)
    taps = pumpbench.preset(ring, netlist)["taps_v"]
    low_tap, search_tap, high_tap = divcount.tap_voltages(taps, (1, 3, 5))
    _, top, _ = vcobench.levels(ring)
    runs = {0: [("sel 1", low_tap), ("sel 3", search_tap)],
            TOP_BAND: [("sel 3", search_tap), ("sel 5", high_tap), ("window top", top)]}

    def frequencies(band):
        volts = np.array([volt for _, volt in runs[band]])
        return vcobench.lone_band(ring, netlist, band, volts, GUESS[band], vcobench.MAX_STEP).freqs

    drives = []
    for (band, points), freqs in zip(runs.items(), spice.each(frequencies, list(runs))):
        text = ", ".join(f"{label} ({volt:.3f} V) {freq / 1e9:.3f} GHz"
                         for (label, volt), freq in zip(points, freqs))
        print(f"# ring: band {band} at {text}")
        for (label, _), freq in zip(points, freqs):
            if label == "window top":
                print(f"ring_top_ghz = {freq / 1e9:.3f}")
            else:
                drives.append(freq)
    return drives


def main():
    c, _ = spice.bench_corner("divider", "Exact division of the Waiquad divider")
    cells = leaf_cells() + RING_CELLS

    # FREQUENCIES FROM THE RING
    drives = ring_drive(c, cells)
    low, high = divcount.drive_span(drives, BELOW, ABOVE)
    ring_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# divider runs at {low / 1e9:.3f} GHz (lowest drive over {BELOW:g}) and "
          f"{high / 1e9:.3f} GHz (highest drive times {ABOVE:g})")
    print(f"drive_low_ghz = {min(drives) / 1e9:.3f}")
    print(f"drive_high_ghz = {max(drives) / 1e9:.3f}")
    print(f"low_ghz = {low / 1e9:.3f}")
    print(f"high_ghz = {high / 1e9:.3f}")
    print(f"ring_cpu_minutes = {(ring_cpu.ru_utime + ring_cpu.ru_stime) / 60:.2f}")

    # EXACT COUNTS
    periods = 0
    errors = 0
    for counted, wrong, notes in spice.each(lambda frequency: sequence_run(c, cells, frequency), (low, high)):
        print("\n".join(notes))
        periods += counted
        errors += wrong

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# corner {c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C), wirex {c.wirex:g}, "
          f"sequence {' '.join(map(str, SEQUENCE))}, {low / 1e9:.3f} and {high / 1e9:.3f} GHz")
    print(f"errors = {errors}")
    print(f"periods = {periods}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    bench.run("divider", main)
