#!/usr/bin/env python3
"""Pump bench: bias, PFD, charge pump and preset at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waiquad import measure, pumpmeas, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "vpreset", "lf"]
CODES = (0, 8, 15)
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


def code_ties(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))


# CHARGE PUMP CURRENTS

def pump_currents(c):
    lines = [deck_head(c, "pump currents"), "vsweep sweep 0 0.35\nvddb vddb 0 {vdd}\n"
             "x0 vddb 0 vdd ibn ibp bias\n"
             "Ntest dtest ibn 0 0 nmos_lvt l=40n nfin=5\nvtest ftest dtest 0\nvhold ftest 0 0.31\n"]
    vectors = ["i(vtest)", "i(vddb)"]
    for code in CODES:
        for side in ("up", "dn"):
            up = side == "up"
            switches = "vdd 0 0 vdd" if up else "0 vdd vdd 0"
            name = f"{side}{code}"
            lines.append(f"x{name} {switches} {code_ties(code)} vdd ibn ibp out{name} vdd 0 cp\n"
                         f"vm{name} out{name} sweep 0\n")
            vectors.append(f"i(vm{name})")
    lines.append(".meas dc iup_mid find i(vmup8) at=0.35\n.dc vsweep 0.2 {vdd-0.2} 0.005\n")
    lines.append(control("currents.txt", vectors))
    spice.run("".join(lines), c.folder, "currents", expected=["iup_mid"])
    wave = spice.read_wrdata(c.folder / "currents.txt", vectors)
    vctrl = wave["time"]
    figures = {"bias_ua": 1e6 * wave["i(vtest)"].mean(),
               "bias_uw": -1e6 * c.vdd * wave["i(vddb)"].mean()}
    worst = []
    for code in CODES:
        up = wave[f"i(vmup{code})"]      # flows out of the pump into the sweep source
        dn = -wave[f"i(vmdn{code})"]
        worst.append(pumpmeas.mismatch_pct(up, dn))
        middle = np.argmin(np.abs(vctrl - c.vdd / 2))
        figures[f"cp_iup_code{code}_ua"] = up[middle] * 1e6
        figures[f"cp_idn_code{code}_ua"] = dn[middle] * 1e6
        figures[f"cp_iup_code{code}_min_ua"] = up.min() * 1e6
        figures[f"cp_idn_code{code}_min_ua"] = dn.min() * 1e6
        figures[f"cp_mismatch_code{code}_pct"] = worst[-1]
    figures["cp_mismatch_pct"] = pumpmeas.worst_abs(worst)
    return figures


# LEAKAGE AND BIAS START-UP

def leakage_and_bias(c):
    levels = (0.2, c.vdd / 2, c.vdd - 0.2)
    hold = 400e-9
    points = []
    for i, level in enumerate(levels):
        points += [f"{i * hold + (1e-9 if i else 0):.4g} {level:.4f}", f"{(i + 1) * hold:.4g} {level:.4f}"]
    samples = [(i + 1) * hold - 10e-9 for i in range(len(levels))]
    # The all-off operating point fails at ff with the default gmin. With 1e-10 S the tt pump
    # leakage reads 0.7 nA instead of 0.06 nA, still an order under the 10 nA limit.
    deck = deck_head(c, "leakage and bias start-up") + f""".option gmin=1e-10
vddb vddb 0 {{vdd}}
vsweep sweep 0 pwl({' '.join(points)})
ven en 0 pwl(0 0 {START} 0 {START + 12e-12} {{vdd}})
x0 vddb 0 en ibn ibp bias
xp 0 0 vdd up upb dn dnb vdd 0 pfd
xreset up upb dn dnb vdd 0 0 0 0 ibn ibp lreset vdd 0 cp
vmreset lreset sweep 0
xon vdd 0 vdd 0 vdd 0 0 0 0 ibn ibp lon vdd 0 cp
vmon lon sweep 0
xpre 0 0 0 0 ibn lpc lpz vdd 0 vpreset
vmpc lpc sweep 0
vmpz lpz sweep 0
.meas tran vbias find v(ibn) at={samples[0]}
.tran 0.1n {len(levels) * hold}
""" + control("leak.txt", ["i(vmreset)", "i(vmon)", "i(vmpc)", "i(vmpz)", "v(ibn)"])
    spice.run(deck, c.folder, "leak", expected=["vbias"])
    names = ["i(vmreset)", "i(vmon)", "i(vmpc)", "i(vmpz)", "ibn"]
    wave = spice.read_wrdata(c.folder / "leak.txt", names)
    time = wave["time"]

    # Trap integration can leave a capacitive current ringing at +-20 nA from one step to the
    # next on a node that has settled, so each leakage is the mean over 10 ns, not one sample.
    spans = [(at - 10e-9, at) for at in samples]

    def leak(name):
        return 1e9 * np.abs(pumpmeas.window_charges(time, wave[name], spans)).max() / 10e-9

    figures = {
        "cp_leak_na": leak("i(vmon)"),
        "cp_leak_reset_na": leak("i(vmreset)"),
        "preset_leak_na": max(leak("i(vmpc)"), leak("i(vmpz)")),
    }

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
xc up upb dn dnb {code_ties(8)} vdd ibn ibp vctrl vddc 0 cp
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
    widths = [width for _, width in up + dn]
    figures = {"pfd_reset_ps": 1e12 * max(widths), "pfd_reset_min_ps": 1e12 * min(widths)}

    skews = []
    for rising in (True, False):
        for first, second in (("up", "dn"), ("upb", "dnb")):
            edges = [measure.crossings(time, wave[name], half, rising) for name in (first, second)]
            edges = [e[(e >= aligned[0]) & (e < aligned[1])] for e in edges]
            skews.append(pumpmeas.paired_skew(edges[0], edges[1], 20e-12))
    figures["pfd_skew_ps"] = 1e12 * abs(pumpmeas.worst_abs(skews))

    # Sign: ref leading must widen up, fdiv leading must widen dn
    for name, first in (("pfd_ref_lead_ps", 4), ("pfd_div_lead_ps", 6)):
        span = window(first, first + 2)
        up = pumpmeas.pulses_in(time, wave["up"], half, *span)
        dn = pumpmeas.pulses_in(time, wave["dn"], half, *span)
        if len(up) != 2 or len(dn) != 2:
            raise measure.MeasureError(f"{name}: expected two up and dn pulses")
        figures[name] = 1e12 * np.mean([u[1] - d[1] for u, d in zip(up, dn)])

    # Net charge on the filter over the aligned cycles, as a phase offset at the pump current
    ctrl = pumpmeas.sample(time, wave["vctrl"], aligned)
    zero = pumpmeas.sample(time, wave["vz"], aligned)
    charge = c.cspread * (0.3e-12 * (ctrl[1] - ctrl[0]) + 12e-12 * (zero[1] - zero[0]))
    figures["pfd_cp_offset_ps"] = 1e12 * charge / 3 / (icp_ua * 1e-6)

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
             f"ven en 0 pwl(0 0 {enable} 0 {enable + 12e-12} {{vdd}})\n"]
    vectors = []
    for sel in range(8):
        bits = " ".join("vdd" if (sel >> bit) & 1 else "0" for bit in (2, 1, 0))
        lines.append(f"xpre{sel} en {bits} ibn vc{sel} vz{sel} vdd 0 vpreset\n")
        lines.append(FILTER.format(tag=str(sel), vctrl=f"vc{sel}", vz=f"vz{sel}"))
        vectors += [f"v(vc{sel})", f"v(vz{sel})"]
    lines.append(f".ic {' '.join(f'v(vc{s})=0 v(vz{s})=0' for s in range(8))}\n")
    lines.append(f".meas tran centre find v(vz3) at={stop}\n.tran 0.2n {stop}\n")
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
    cycles = 30
    width = 250e-12
    edge = 12e-12
    stop = enable + cycles * PERIOD
    levels = {"low": 0.2, "mid": c.vdd / 2, "high": c.vdd - 0.2}

    def train(offset, invert):
        low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
        points = [f"0 {low}"]
        for k in range(int(stop / PERIOD)):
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
        lines.append(f"xc{tag} {switches} {code_ties(8)} en ibn ibp out{tag} vdd 0 cp\n"
                     f"vm{tag} out{tag} hold{tag} 0\nvhold{tag} hold{tag} 0 {level:.4f}\n")
        vectors += [f"i(vm{tag})", f"v(xc{tag}.dump)"]
    lines.append(f".meas tran vbias find v(ibn) at={enable}\n.tran 1p {stop} 0 5p\n")
    lines.append(control("start.txt", vectors))
    spice.run("".join(lines), c.folder, "start", expected=["vbias"])
    names = [name for tag in levels for name in (f"i(vm{tag})", f"xc{tag}.dump")]
    wave = spice.read_wrdata(c.folder / "start.txt", names)
    time = wave["time"]

    first = [k * PERIOD for k in range(int(stop / PERIOD))]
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


def main():
    global CELL_NETLIST
    c, _ = spice.bench_corner("pump", __doc__)
    CELL_NETLIST = spice.netlist(c, CELLS)

    figures = {}
    try:
        figures.update(pump_currents(c))
        figures.update(leakage_and_bias(c))
        figures.update(pfd_pulses(c, figures["cp_iup_code8_ua"]))
        figures.update(preset_taps(c))
        figures.update(pump_start(c))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed at {c.name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
