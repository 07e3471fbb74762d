#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import divcount, measure, spice  # noqa: E402

SPICE = spice.ROOT / "spice"
LOW = 3.5e9        # band 0 at ff
HIGH = 9.1e9       # 1.15 times the top band at ss
TYPICAL = 7.5e9
EDGE = 12e-12      # 10 to 90 % of the source, which has no breakpoints to cut the step at
STEPS = 50         # time points a cycle
MAX_STEP = 2.5e-12
RETRIES = (0.75, 0.55)  # step scales for the reruns of a run that stalls
SEQUENCE = [16, 29, 30]
FIRST = 6          # input cycles to the first fdiv edge, about
SKIP = 1           # start-up periods left out
POWER_N = 30
POWER_PERIODS = 1

# Bench devices: the input driver sized like the buffer's tap stage, the next-stage loads
# and the clock inverter of the launch. The launch flip-flops are dffn cells clocked by fdiv
# inverted, so a new modulus arrives a clock-to-q after the fdiv rising edge, where the
# reference edge sits in lock.
BENCH = """
Ndrv1p ckm ckin vsup vsup pmos_lvt l=20n nfin=4
Ndrv1n ckm ckin 0 0 nmos_lvt l=20n nfin=4
Ndrv2p ck ckm vsup vsup pmos_lvt l=20n nfin=8
Ndrv2n ck ckm 0 0 nmos_lvt l=20n nfin=8
cwdrv1 ckm 0 {0.15f*wirex*cspread}
cwdrv2 ck 0 {0.15f*wirex*cspread}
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


def simulate(c, cells, name, frequency, sequence, changes, stop):
    period = 1 / frequency
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * frequency * EDGE)
    body = "\n".join(modulus_lines(sequence, changes, c.vdd))
    folder = c.folder / "divider" / name
    step = min(period / STEPS, MAX_STEP)
    for attempt in range(len(RETRIES) + 1):
        deck = f"""* divider, {name}
.include {spice.header(c)}
.include {spice.netlist(c, cells)}
.include {SPICE / 'prescaler.spice'}
.include {SPICE / 'div.spice'}
vsup vsup 0 {{vdd}}
vdiv vdiv 0 {{vdd}}
bck ckin 0 v={{vdd}}/2*(1-tanh({sharpness:.4g}*cos({2 * np.pi * frequency:.6g}*time)))
{BENCH}
{body}
.tran {step:.3g} {stop:.5g} 0 {step:.3g}
.meas tran vlast find v(fdiv) at={0.999 * stop:.5g}
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(fdiv) i(vdiv)
run
wrdata wave.txt v(ck) v(fdiv) i(vdiv)
.endc
"""
        # The first driver node can stall Newton at a quiet point for one step size and not
        # for another, so a run that stops on "Timestep too small" is rerun with finer steps.
        try:
            spice.run(deck, folder, name, expected=["vlast"], minutes=30)
            break
        except spice.SimulationError:
            log = folder / f"{name}.log"
            if attempt == len(RETRIES) or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            finer = min(period / STEPS, MAX_STEP) * RETRIES[attempt]
            print(f"# {name}: stalled at a {step * 1e12:.2f} ps step, rerun at {finer * 1e12:.2f} ps")
            step = finer
    return spice.read_wrdata(folder / "wave.txt", ["ck", "fdiv", "i(vdiv)"])


def count(c, wave, least):
    level = c.vdd / 2
    inputs = measure.crossings(wave["time"], wave["ck"], level)
    outputs = measure.crossings(wave["time"], wave["fdiv"], level)
    if outputs.size < SKIP + 1 + least:
        raise divcount.CountError(f"only {outputs.size} fdiv edges, {SKIP + 1 + least} needed")
    outputs = outputs[SKIP:]
    return divcount.cycle_counts(inputs, outputs), outputs


def sequence_run(c, cells, frequency):
    """Each modulus is set mid-period, launched on the next fdiv edge and in force one period later."""
    period = 1 / frequency
    start = FIRST
    changes = []
    for modulus in SEQUENCE[:-1]:
        changes.append((start + modulus / 2) * period)
        start += 2 * modulus
    stop = start + SEQUENCE[-1] + 4
    name = f"sequence_{frequency / 1e9:.1f}ghz"
    wave = simulate(c, cells, name, frequency, SEQUENCE, changes, stop * period)
    counts, _ = count(c, wave, least=len(SEQUENCE) + 1)
    wrong = divcount.wrong_periods(counts, SEQUENCE)
    print(f"# {name}: periods {' '.join(map(str, counts))}, wrong {wrong}")
    return counts.size, wrong


def power_run(c, cells):
    period = 1 / TYPICAL
    stop = FIRST + (SKIP + POWER_PERIODS) * POWER_N + 4
    name = f"power_{TYPICAL / 1e9:.1f}ghz"
    wave = simulate(c, cells, name, TYPICAL, [POWER_N], [], stop * period)
    counts, outputs = count(c, wave, least=POWER_PERIODS)
    wrong = divcount.wrong_periods(counts, [POWER_N])
    power = measure.average_power(wave["time"], wave["i(vdiv)"], c.vdd, outputs[0], outputs[-1])
    print(f"# {name}: periods {' '.join(map(str, counts))}, wrong {wrong}")
    return counts.size, wrong, power


def main():
    c, _ = spice.bench_corner("divider", "Exact division of the Waiquad divider")
    cells = leaf_cells()

    periods = 0
    errors = 0
    for frequency in (LOW, HIGH):
        counted, wrong = sequence_run(c, cells, frequency)
        periods += counted
        errors += wrong
    counted, wrong, power = power_run(c, cells)
    periods += counted
    errors += wrong

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# corner {c.name}, wirex {c.wirex:g}, sequence {' '.join(map(str, SEQUENCE))}, "
          f"{LOW / 1e9:g} and {HIGH / 1e9:g} GHz, ngspice CPU {cpu:.0f} s")
    print(f"errors = {errors}")
    print(f"periods = {periods}")
    print(f"power_mw = {power * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, divcount.CountError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
