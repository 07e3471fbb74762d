#!/usr/bin/env python3
"""Pump bench: bias, PFD, charge pump and preset at one corner."""

import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waiquad import measure, pumpbench, pumpmeas, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "vpreset", "lf"]
CODES = (0, pumpbench.NOMINAL_CODE, 15)
WINDOW = (0, 20, 50, 80, 100)                 # offset levels, percent of the pump window
HOT = 105
PERIOD = 4e-9
START = 1e-9

# Two inverters of kit devices between an ideal source and a block input
DRIVER = spice.inverter_pair("drv", 2, 4)

FILTER = "xlf{tag} {vctrl} {vz} 0 lf\n"


def deck_head(c, title):
    # A disabled pump or preset leaves nodes on off devices only, where the operating point
    # fails at ff. One teraohm to ground gives them a DC path at under a picoampere.
    return (f"* {title}\n.include {spice.header(c)}\n.include {CELL_NETLIST}\n{DRIVER}"
            ".option rshunt=1e12\nvdd vdd 0 {vdd}\n")


def control(wave, vectors):
    # In batch mode ngspice runs the netlist's analysis again after the control block,
    # so the block quits once the waveforms are written.
    return (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {wave} {' '.join(vectors)}\nquit\n.endc\n")


# CHARGE PUMP CURRENTS

def pump_currents(c):
    mid = pumpbench.currents(c, CELL_NETLIST)["mid"]
    figures = {}
    for code in range(16):
        figures[f"cp_iup_code{code}_ua"] = 1e6 * mid["up"][code]
        figures[f"cp_idn_code{code}_ua"] = 1e6 * mid["dn"][code]
    icp = 0.5 * (np.array(mid["up"]) + np.array(mid["dn"]))
    figures["cp_unit_ua"] = 1e6 * float(icp[0] / 8)
    figures["cp_code_range"] = float(icp[15] / icp[0])        # 23 / 8 for an exact unit
    figures["cp_mismatch_mid_pct"] = pumpmeas.mismatch_pct(mid["up"], mid["dn"])

    window = pumpbench.sweep_mismatch(c, CELL_NETLIST, CODES)
    for code, result in window.items():
        figures[f"cp_mismatch_code{code}_pct"] = result["mismatch_pct"]
        figures[f"cp_iup_code{code}_min_ua"] = 1e6 * result["up_min"]
        figures[f"cp_idn_code{code}_min_ua"] = 1e6 * result["dn_min"]
    figures["cp_mismatch_pct"] = pumpmeas.worst_abs([result["mismatch_pct"] for result in window.values()])
    return figures


# STATIC OFFSET AT ZERO PHASE

def pump_offset(c):
    levels = pumpbench.window_levels(c, WINDOW)
    results = pumpbench.offset(c, CELL_NETLIST, levels=levels)
    figures = {}
    for tag, result in results.items():
        figures[f"cp_offset_{tag}_ps"] = 1e12 * result["offset_s"]
        figures[f"cp_dump_error_{tag}_mv"] = 1e3 * result["dump_error_v"]
    middle = results["w50"]
    for name in pumpbench.GATES:
        figures[f"cp_{name}_gate_ps"] = 1e12 * middle[f"{name}_gate_s"]
    figures["cp_gate_width_difference_ps"] = 1e12 * (middle["up_gate_s"] - middle["dn_gate_s"])
    figures["cp_gate_skew_ps"] = 1e12 * middle["gate_skew_s"]
    figures["pfd_reset_ps"] = 1e12 * max(result["reset_max_s"] for result in results.values())
    figures["pfd_reset_min_ps"] = 1e12 * min(result["reset_min_s"] for result in results.values())
    figures["pfd_skew_ps"] = 1e12 * pumpmeas.worst_abs([result["skew_s"] for result in results.values()])
    figures["cp_offset_ps"] = figures["cp_offset_w50_ps"]
    figures["cp_offset_window_ps"] = pumpmeas.worst_abs(
        [figures[f"cp_offset_{tag}_ps"] for tag in levels])
    figures["cp_offset_middle_ps"] = pumpmeas.worst_abs(
        [figures[f"cp_offset_{tag}_ps"] for tag in ("w20", "w50", "w80")])
    return figures


# LEAKAGE AT 105 C

def pump_leakage(c):
    figures = {}
    for label, temp in (("", None), ("_hot", HOT)):
        leak = pumpbench.leakage(c, CELL_NETLIST, temp=temp)
        for case, value in leak.items():
            figures[f"cp_leak_{case}{label}_na"] = 1e9 * value
    figures["cp_leak_hot_na"] = pumpmeas.worst_abs([figures[f"cp_leak_{case}_hot_na"]
                                                    for case in pumpbench.LEAK_CASES])
    return figures


# PRESET LEAKAGE AND BIAS START-UP

def preset_leakage_and_bias(c):
    levels = (0.2, c.vdd / 2, c.vdd - 0.2)
    hold = 400e-9
    points = []
    for i, level in enumerate(levels):
        points += [f"{i * hold + (1e-9 if i else 0):.4g} {level:.4f}", f"{(i + 1) * hold:.4g} {level:.4f}"]
    samples = [(i + 1) * hold - 10e-9 for i in range(len(levels))]
    # The all-off operating point fails at ff with the default gmin. With 1e-10 S the preset
    # leakage reads high by under a nanoampere, an order under its 10 nA limit. The start-up
    # kick stalled at tt 0.7 ns after en with a 0.2 ns or 1 ns step ceiling, and runs at 50 ps.
    deck = deck_head(c, "leakage and bias start-up") + f""".option gmin=1e-10
vddb vddb 0 {{vdd}}
vsweep sweep 0 pwl({' '.join(points)})
ven en 0 pwl(0 0 {START} 0 {START + 12e-12} {{vdd}})
x0 vddb 0 en ibn ibp bias
xpre 0 0 0 0 ibn lpc lpz vdd 0 itap t1 t2 t4 t5 vpreset
{pumpbench.CALIBRATION_HOLD}{pumpbench._calibrating('xct', 'itap')}vmpc lpc sweep 0
vmpz lpz sweep 0
.meas tran vbias find v(ibn) at={samples[0]}
.tran 0.1n {len(levels) * hold} 0 50p
""" + control("leak.txt", ["i(vmpc)", "i(vmpz)", "v(ibn)"])
    spice.run(deck, c.folder, "leak", expected=["vbias"])
    names = ["i(vmpc)", "i(vmpz)", "ibn"]
    wave = spice.read_wrdata(c.folder / "leak.txt", names)
    time = wave["time"]

    # Trap integration can leave a capacitive current ringing at +-20 nA from one step to the
    # next on a node that has settled, so each leakage is the mean over 10 ns, not one sample.
    spans = [(at - 10e-9, at) for at in samples]

    def leak(name):
        return 1e9 * np.abs(pumpmeas.window_charges(time, wave[name], spans)).max() / 10e-9

    figures = {"preset_leak_na": max(leak("i(vmpc)"), leak("i(vmpz)"))}

    first = time <= hold
    final = pumpmeas.sample(time, wave["ibn"], samples[0])[0]
    figures["bias_start_ns"] = 1e9 * pumpmeas.settle_time(time[first], wave["ibn"][first], START, 1e-3, final)
    return figures


# PFD WITH PUMP AND FILTER

def pfd_pulses(c, icp_ua):
    offsets = [0, 0, 0, 0, 100e-12, 100e-12, -100e-12, -100e-12, 0, 0]
    edge = 12e-12

    def clock(delays):
        points = ["0 0"]
        for k, delay in enumerate(delays):
            rise = START + k * PERIOD + delay
            points += [f"{rise:.6g} 0", f"{rise + edge:.6g} {{vdd}}",
                       f"{rise + PERIOD / 2:.6g} {{vdd}}", f"{rise + PERIOD / 2 + edge:.6g} 0"]
        return " ".join(points)

    reset_at = START + 8 * PERIOD - PERIOD / 4
    stop = START + len(offsets) * PERIOD
    deck = deck_head(c, "pfd and pump") + f"""vddb vddb 0 {{vdd}}
vddp vddp 0 {{vdd}}
vddc vddc 0 {{vdd}}
vref refsrc 0 pwl({clock([0] * len(offsets))})
vdiv divsrc 0 pwl({clock(offsets)})
vrst rstsrc 0 pwl(0 {{vdd}} 0.5n {{vdd}} {0.5e-9 + edge:.6g} 0 {reset_at:.6g} 0 {reset_at + edge:.6g} {{vdd}})
xdref refsrc refb vdd 0 drv
xdref2 refb ref vdd 0 drv
xddiv divsrc divb vdd 0 drv
xddiv2 divb fdiv vdd 0 drv
xdrst rstsrc rstb vdd 0 drv
xdrst2 rstb rst vdd 0 drv
x0 vddb 0 vdd ibn ibp bias
xp ref fdiv rst up upb dn dnb vddp 0 pfd
xc up upb dn dnb {pumpbench.code_ties(pumpbench.NOMINAL_CODE)} vdd ibn ibp vctrl vddc 0 itap cp
{FILTER.format(tag="f", vctrl="vctrl", vz="vz")}.ic v(vctrl)={{vdd/2}} v(vz)={{vdd/2}}
.meas tran vend find v(vctrl) at={stop - 1e-9}
.tran 1p {stop}
""" + control("pfd.txt", ["v(ref)", "v(fdiv)", "v(up)", "v(upb)", "v(dn)", "v(dnb)",
                           "i(vddb)", "i(vddp)", "i(vddc)", "v(vctrl)", "v(vz)"])
    spice.run(deck, c.folder, "pfd", expected=["vend"])
    names = ["ref", "fdiv", "up", "upb", "dn", "dnb", "i(vddb)", "i(vddp)", "i(vddc)", "vctrl", "vz"]
    wave = spice.read_wrdata(c.folder / "pfd.txt", names)
    time = wave["time"]
    half = c.vdd / 2

    def window(first, last):
        return START + first * PERIOD - PERIOD / 4, START + last * PERIOD - PERIOD / 4

    aligned = window(1, 4)
    up = pumpmeas.pulses_in(time, wave["up"], half, *aligned)
    dn = pumpmeas.pulses_in(time, wave["dn"], half, *aligned)
    if len(up) != 3 or len(dn) != 3:
        raise measure.MeasureError(f"expected three up and dn pulses, got {len(up)} and {len(dn)}")
    figures = {}

    # Sign: ref leading must widen up, fdiv leading must widen dn
    for name, first in (("pfd_ref_lead_ps", 4), ("pfd_div_lead_ps", 6)):
        span = window(first, first + 2)
        up = pumpmeas.pulses_in(time, wave["up"], half, *span)
        dn = pumpmeas.pulses_in(time, wave["dn"], half, *span)
        if len(up) != 2 or len(dn) != 2:
            raise measure.MeasureError(f"{name}: expected two up and dn pulses")
        figures[name] = 1e12 * np.mean([u[1] - d[1] for u, d in zip(up, dn)])

    # Net charge on the filter over the aligned cycles, as a phase offset at the pump current with
    # the model's sign (+ when the charge pulls vctrl down and fdiv must lag)
    ctrl = pumpmeas.sample(time, wave["vctrl"], aligned)
    zero = pumpmeas.sample(time, wave["vz"], aligned)
    charge = c.cspread * (0.3e-12 * (ctrl[1] - ctrl[0]) + 12e-12 * (zero[1] - zero[0]))
    figures["pfd_filter_offset_ps"] = -1e12 * charge / 3 / (icp_ua * 1e-6)

    held = time > reset_at + 0.5e-9
    figures["pfd_rst_mv"] = 1e3 * max(wave["up"][held].max(), wave["dn"][held].max())
    supply = sum(wave[name] for name in ("i(vddb)", "i(vddp)", "i(vddc)"))
    figures["pump_uw"] = 1e6 * measure.average_power(time, supply, c.vdd, *aligned)
    return figures


# PRESET TAPS AND SETTLING

def preset_taps(c):
    enable = 40e-9
    stop = 400e-9
    lines = [deck_head(c, "preset taps"), "x0 vdd 0 vdd ibn ibp bias\n"
             f"ven en 0 pwl(0 0 {enable} 0 {enable + 12e-12} {{vdd}})\n", pumpbench.CALIBRATION_HOLD]
    vectors = []
    for sel in range(8):
        bits = " ".join("vdd" if (sel >> bit) & 1 else "0" for bit in (2, 1, 0))
        lines.append(f"xpre{sel} en {bits} ibn vc{sel} vz{sel} vdd 0 i{sel} {pumpbench._track(f'p{sel}')} vpreset\n")
        lines.append(pumpbench._calibrating(f"xct{sel}", f"i{sel}"))
        lines.append(FILTER.format(tag=str(sel), vctrl=f"vc{sel}", vz=f"vz{sel}"))
        vectors += [f"v(vc{sel})", f"v(vz{sel})"]
    lines.append(f".ic {' '.join(f'v(vc{s})=0 v(vz{s})=0' for s in range(8))}\n")
    # Without a step ceiling Newton stalls at the enable edge at ff with R and C at 0.8 and 1.2.
    lines.append(f".meas tran centre find v(vz3) at={stop}\n.tran 0.2n {stop} 0 10p\n")
    lines.append(control("taps.txt", vectors))
    spice.run("".join(lines), c.folder, "taps", expected=["centre"])
    names = [f"vc{s}" for s in range(8)] + [f"vz{s}" for s in range(8)]
    wave = spice.read_wrdata(c.folder / "taps.txt", names)
    time = wave["time"]
    figures = {}
    settle = []
    for sel in range(8):
        final = wave[f"vc{sel}"][-1]
        figures[f"preset_tap{sel}_v"] = final
        for node in (f"vc{sel}", f"vz{sel}"):
            settle.append(pumpmeas.settle_time(time, wave[node], enable, 1e-3))
    figures["preset_settle_ns"] = 1e9 * max(settle)
    window = c.vdd - 0.4
    figures["preset_centre_frac"] = (figures["preset_tap3_v"] - 0.2) / window
    return figures


# START-UP AFTER ENABLE

def pump_start(c):
    # The operating point settles the bias with the pump off. Separate up and dn pulses each
    # cycle let the charge of each be read from the current into a fixed vctrl.
    enable = 2 * PERIOD
    # The servo takes up the code legs that enable switches on, which took 72 ns at tt.
    cycles = 50
    width = 250e-12
    edge = 12e-12
    stop = enable + cycles * PERIOD
    levels = {"low": 0.2, "mid": c.vdd / 2, "high": c.vdd - 0.2}

    def train(offset, invert):
        low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
        points = [f"0 {low}"]
        for k in range(round(stop / PERIOD)):
            rise = k * PERIOD + offset
            points += [f"{rise:.6g} {low}", f"{rise + edge:.6g} {high}",
                       f"{rise + edge + width:.6g} {high}", f"{rise + 2 * edge + width:.6g} {low}"]
        return " ".join(points)

    up_at, dn_at = 0.5e-9, 0.5e-9 + PERIOD / 2
    lines = [deck_head(c, "pump start-up"),
             f"vsup supsrc 0 pwl({train(up_at, False)})\nvsupb supbsrc 0 pwl({train(up_at, True)})\n"
             f"vsdn sdnsrc 0 pwl({train(dn_at, False)})\nvsdnb sdnbsrc 0 pwl({train(dn_at, True)})\n"
             f"ven en 0 pwl(0 0 {enable} 0 {enable + edge} {{vdd}})\nx0 vdd 0 vdd ibn ibp bias\n"]
    vectors = []
    for tag, level in levels.items():
        switches = " ".join(f"{name}{tag}" for name in ("up", "upb", "dn", "dnb"))
        for name in ("up", "upb", "dn", "dnb"):
            lines.append(f"xd{name}{tag} s{name}src {name}{tag} vdd 0 drv\n")
        lines.append(f"xc{tag} {switches} {pumpbench.code_ties(pumpbench.NOMINAL_CODE)} en ibn ibp out{tag} vdd 0 itap{tag} cp\n"
                     f"vm{tag} out{tag} hold{tag} 0\nvhold{tag} hold{tag} 0 {level:.4f}\n")
        vectors += [f"i(vm{tag})", f"v(xc{tag}.dump)"]
    # A 5 ps step ceiling let the first switch edge stop Newton at ff, so the ceiling is 2 ps.
    lines.append(f".meas tran vbias find v(ibn) at={enable}\n.tran 1p {stop + 0.1e-9:.6g} 0 2p\n")
    lines.append(control("start.txt", vectors))
    spice.run("".join(lines), c.folder, "start", expected=["vbias"])
    names = [name for tag in levels for name in (f"i(vm{tag})", f"xc{tag}.dump")]
    wave = spice.read_wrdata(c.folder / "start.txt", names)
    time = wave["time"]

    first = [k * PERIOD for k in range(round(stop / PERIOD))]
    starts = np.array(first) + up_at
    settled = (first[-5], stop)
    figures = {}
    for tag, level in levels.items():
        current = wave[f"i(vm{tag})"]
        up = pumpmeas.window_charges(time, current, [(t, t + PERIOD / 2) for t in first])
        dn = -pumpmeas.window_charges(time, current, [(t + PERIOD / 2, t + PERIOD) for t in first])
        dump = pumpmeas.window_charges(time, wave[f"xc{tag}.dump"] - level, [settled])[0]
        figures[f"cp_start_{tag}_ns"] = 1e9 * pumpmeas.start_time(starts, up, dn, enable, 2.0)
        figures[f"cp_start_{tag}_mismatch_pct"] = pumpmeas.mismatch_pct(up[-1:], dn[-1:])
        figures[f"cp_dump_{tag}_mv"] = 1e3 * dump / (settled[1] - settled[0])
    figures["cp_start_ns"] = max(figures[f"cp_start_{tag}_ns"] for tag in levels)
    figures["cp_dump_mv"] = pumpmeas.worst_abs([figures[f"cp_dump_{tag}_mv"] for tag in levels])
    return figures


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    global CELL_NETLIST
    c, _ = spice.bench_corner("pump", __doc__)
    CELL_NETLIST = spice.netlist(c, CELLS)

    figures = {}
    try:
        figures.update(pump_currents(c))
        figures.update(pump_offset(c))
        figures.update(pump_leakage(c))
        figures.update(preset_leakage_and_bias(c))
        nominal = figures[f"cp_iup_code{pumpbench.NOMINAL_CODE}_ua"]
        figures.update(pfd_pulses(c, nominal))
        figures.update(preset_taps(c))
        figures.update(pump_start(c))
        before = child_cpu()
        model = pumpbench.parameters(c, CELL_NETLIST)
        figures["model_cpu_s"] = child_cpu() - before
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed at {c.name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("model = " + json.dumps(model))
    print(f"cpu_s = {child_cpu():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
