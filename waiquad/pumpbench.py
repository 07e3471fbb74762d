"""Pump, PFD and preset measurements at one corner, for the loop model and the hand bench."""

import numpy as np

from waiquad import measure, pumpmeas, spice

PERIOD = 4e-9
START = 1e-9
EDGE = 12e-12
MARGIN = 0.20                                 # pump window margin from each rail, V
NOMINAL_CODE = 6

# Switch gates inside the pump: node, and whether the up or dn pulse is high there
GATES = {"up": ("xc.gup", False), "up_dump": ("xc.gupd", True),
         "dn": ("xc.gdn", True), "dn_dump": ("xc.gdnd", False)}

DRIVER = spice.inverter_pair("pumpdrv", 2, 4)


def _head(c, netlist, title):
    # A disabled pump or preset leaves nodes on off devices only, where the operating point
    # fails at ff. One teraohm to ground gives them a DC path at under a picoampere.
    return (f"* {title}\n.include {spice.header(c)}\n.include {netlist}\n{DRIVER}"
            ".option rshunt=1e12\nvdd vdd 0 {vdd}\n")


# An operating point written as a two-point sweep of an unconnected source, since .meas and
# wrdata need a sweep to report on.
OPERATING_POINT = "vpoint point 0 0\n.meas dc vbias find v(ibn) at=0\n.dc vpoint 0 1 1\n"


def _control(wave, vectors):
    return (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {wave} {' '.join(vectors)}\nquit\n.endc\n")


def code_ties(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))


def window_levels(c, fractions=(0, 50, 100)):
    """vctrl levels at fractions (percent) of the pump window, tagged w0, w50 and so on."""
    return {f"w{f}": MARGIN + f / 100 * (c.vdd - 2 * MARGIN) for f in fractions}


# CURRENTS

def currents(c, netlist, codes=range(16), levels=None, temp=None):
    """Up and dn currents (A, both positive) into vctrl held at each level, pump switched on."""
    levels = levels or {"mid": c.vdd / 2}
    codes = list(codes)
    lines = [_head(c, netlist, "pump currents"), "x0 vdd 0 vdd ibn ibp bias\n"]
    if temp is not None:
        lines.append(f".temp {temp}\n")
    vectors = []
    for tag, level in levels.items():
        lines.append(f"vhold{tag} hold{tag} 0 {level:.5f}\n")
        for code in codes:
            for side, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
                name = f"{side}{code}{tag}"
                lines.append(f"x{name} {switches} {code_ties(code)} vdd ibn ibp o{name} vdd 0 cp\n"
                             f"vm{name} o{name} hold{tag} 0\n")
                vectors.append(f"i(vm{name})")
    lines.append(OPERATING_POINT)
    lines.append(_control("pump_currents.txt", vectors))
    spice.run("".join(lines), c.folder, "pump_currents", expected=["vbias"])
    wave = spice.read_wrdata(c.folder / "pump_currents.txt", vectors)
    out = {}
    for tag in levels:
        # The ammeter current flows from the pump into the holding source.
        up = [float(wave[f"i(vmup{code}{tag})"][0]) for code in codes]
        dn = [-float(wave[f"i(vmdn{code}{tag})"][0]) for code in codes]
        out[tag] = {"up": up, "dn": dn}
    return out


def sweep_mismatch(c, netlist, codes=(0, NOMINAL_CODE, 15)):
    """Worst up against dn mismatch over the window (percent, signed) and the end currents, for each code."""
    lines = [_head(c, netlist, "pump window sweep"), "x0 vdd 0 vdd ibn ibp bias\nvsweep sweep 0 0.35\n"]
    vectors = []
    for code in codes:
        for side, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
            name = f"{side}{code}"
            lines.append(f"x{name} {switches} {code_ties(code)} vdd ibn ibp o{name} vdd 0 cp\n"
                         f"vm{name} o{name} sweep 0\n")
            vectors.append(f"i(vm{name})")
    lines.append(f".meas dc probe find i(vmup{codes[0]}) at={c.vdd / 2:.4f}\n"
                 f".dc vsweep {MARGIN} {c.vdd - MARGIN:.4f} 0.005\n")
    lines.append(_control("pump_sweep.txt", vectors))
    spice.run("".join(lines), c.folder, "pump_sweep", expected=["probe"])
    wave = spice.read_wrdata(c.folder / "pump_sweep.txt", vectors)
    out = {}
    for code in codes:
        up = wave[f"i(vmup{code})"]
        dn = -wave[f"i(vmdn{code})"]
        out[code] = {"mismatch_pct": pumpmeas.mismatch_pct(up, dn),
                     "up_min": float(up.min()), "dn_min": float(dn.min())}
    return out


# LEAKAGE

LEAK_CASES = ("off", "closed", "idle")


def leakage(c, netlist, level=None, temp=None):
    """Net current into vctrl (A, + charges it up): disabled with the PFD in reset (off),
    disabled with both switches closed (closed), and enabled but idle (idle)."""
    level = c.vdd / 2 if level is None else level
    deck = _head(c, netlist, "pump leakage") + (f".temp {temp}\n" if temp is not None else "") + f"""\
x0 vdd 0 vdd ibn ibp bias
vhold hold 0 {level:.5f}
xoff 0 vdd 0 vdd {code_ties(15)} 0 ibn ibp loff vdd 0 cp
vmoff loff hold 0
xclosed vdd 0 vdd 0 {code_ties(15)} 0 ibn ibp lclosed vdd 0 cp
vmclosed lclosed hold 0
xidle 0 vdd 0 vdd {code_ties(15)} vdd ibn ibp lidle vdd 0 cp
vmidle lidle hold 0
""" + OPERATING_POINT + _control("pump_leak.txt", [f"i(vm{case})" for case in LEAK_CASES])
    spice.run(deck, c.folder, "pump_leak", expected=["vbias"])
    wave = spice.read_wrdata(c.folder / "pump_leak.txt", [f"i(vm{case})" for case in LEAK_CASES])
    # The ammeter reads current leaving the pump, which charges vctrl up.
    return {case: float(wave[f"i(vm{case})"][0]) for case in LEAK_CASES}


# STATIC OFFSET AT ZERO PHASE

def offset(c, netlist, code=NOMINAL_CODE, levels=None, cycles=5, icp=None):
    """Net charge per cycle into vctrl at zero phase, PFD and pump on transistors, vctrl held.

    Returns for each level the offset in seconds (net charge over Icp, + when it pulls vctrl
    down, so fdiv must lag),
    the pulse widths at the four switch gates, and the PFD's reset pulse and edge skew.
    """
    levels = levels or {"mid": c.vdd / 2}
    if icp is None:
        both = currents(c, netlist, codes=[code], levels=levels)
        icp = {tag: 0.5 * (both[tag]["up"][0] + both[tag]["dn"][0]) for tag in levels}
    stop = START + (cycles + 0.5) * PERIOD
    points = ["0 0"]
    for k in range(cycles + 1):
        rise = START + k * PERIOD
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {{vdd}}",
                   f"{rise + PERIOD / 2:.6g} {{vdd}}", f"{rise + PERIOD / 2 + EDGE:.6g} 0"]
    lines = [_head(c, netlist, "pfd and pump at zero phase"),
             f"vclk clk 0 pwl({' '.join(points)})\n"
             f"vrst rstsrc 0 pwl(0 {{vdd}} 0.5n {{vdd}} {0.5e-9 + EDGE:.6g} 0)\n"]
    vectors = []
    for tag, level in levels.items():
        prefix = "" if len(levels) == 1 else tag
        nodes = {name: f"{prefix}{name}" for name in ("ref", "fdiv", "up", "upb", "dn", "dnb", "ibn", "ibp", "rst")}
        lines.append(f"xb{tag} vdd 0 vdd {nodes['ibn']} {nodes['ibp']} bias\n"
                     f"xdr{tag} clk rb{tag} vdd 0 pumpdrv\nxdr2{tag} rb{tag} {nodes['ref']} vdd 0 pumpdrv\n"
                     f"xdd{tag} clk db{tag} vdd 0 pumpdrv\nxdd2{tag} db{tag} {nodes['fdiv']} vdd 0 pumpdrv\n"
                     f"xds{tag} rstsrc sb{tag} vdd 0 pumpdrv\nxds2{tag} sb{tag} {nodes['rst']} vdd 0 pumpdrv\n"
                     f"xp{prefix} {nodes['ref']} {nodes['fdiv']} {nodes['rst']} {nodes['up']} {nodes['upb']} "
                     f"{nodes['dn']} {nodes['dnb']} vdd 0 pfd\n"
                     f"xc{prefix} {nodes['up']} {nodes['upb']} {nodes['dn']} {nodes['dnb']} {code_ties(code)} "
                     f"vdd {nodes['ibn']} {nodes['ibp']} l{tag} vdd 0 cp\nvm{tag} l{tag} h{tag} 0\nvh{tag} h{tag} 0 {level:.5f}\n")
        vectors += [f"i(vm{tag})", f"v(xc{prefix}.dump)"]
        vectors += [f"v({nodes[name]})" for name in ("up", "dn")]
        vectors += [f"v({_prefixed(GATES[name][0], prefix)})" for name in GATES]
    # The step ceiling is 1 ps: at 5 ps the offset read 3 ps off and Newton failed at ff on the
    # first edge, and 0.5 ps moves it by under 0.05 ps.
    lines.append(f".meas tran probe find v(clk) at={stop - 0.1e-9:.6g}\n.tran 0.5p {stop:.6g} 0 1p\n")
    lines.append(_control("pump_offset.txt", vectors))
    spice.run("".join(lines), c.folder, "pump_offset", expected=["probe"])
    wave = spice.read_wrdata(c.folder / "pump_offset.txt", vectors)
    time = wave["time"]
    half = c.vdd / 2

    # The first cycle flushes the flip-flops' state from the operating point.
    windows = [(START + k * PERIOD - PERIOD / 4, START + (k + 1) * PERIOD - PERIOD / 4)
               for k in range(1, cycles)]
    out = {}
    for tag in levels:
        prefix = "" if len(levels) == 1 else tag
        # Net charge that pulls vctrl up is cancelled in lock by a longer dn pulse, so fdiv leads,
        # and the model's offset is positive when fdiv must lag: the sign is turned over here.
        charges = pumpmeas.window_charges(time, wave[f"i(vm{tag})"], windows)
        figures = {"offset_s": -pumpmeas.offset_seconds(charges, icp[tag]), "icp_a": icp[tag]}
        span = (windows[0][0], windows[-1][1])
        dump = pumpmeas.window_charges(time, wave[f"v(xc{prefix}.dump)"] - levels[tag], [span])[0]
        figures["dump_error_v"] = dump / (span[1] - span[0])
        starts = {}
        for name, (node, high) in GATES.items():
            value = wave[f"v({_prefixed(node, prefix)})"]
            pulses = pumpmeas.pulses_in(time, value if high else c.vdd - value, half, *span)
            if len(pulses) != len(windows):
                raise measure.MeasureError(f"{name} gate: {len(pulses)} pulses in {len(windows)} cycles")
            figures[f"{name}_gate_s"] = float(np.mean([width for _, width in pulses]))
            starts[name] = [start for start, _ in pulses]
        figures["gate_skew_s"] = pumpmeas.paired_skew(starts["up"], starts["dn"], 40e-12)
        up = pumpmeas.pulses_in(time, wave[f"v({prefix}up)"], half, *span)
        dn = pumpmeas.pulses_in(time, wave[f"v({prefix}dn)"], half, *span)
        if len(up) != len(windows) or len(dn) != len(windows):
            raise measure.MeasureError(f"expected {len(windows)} up and dn pulses, got {len(up)} and {len(dn)}")
        widths = [width for _, width in up + dn]
        figures["reset_max_s"] = max(widths)
        figures["reset_min_s"] = min(widths)
        rises = pumpmeas.paired_skew([u[0] for u in up], [d[0] for d in dn], 20e-12)
        falls = pumpmeas.paired_skew([u[0] + u[1] for u in up], [d[0] + d[1] for d in dn], 20e-12)
        figures["skew_s"] = pumpmeas.worst_abs([rises, falls])
        out[tag] = figures
    return out


def _prefixed(node, prefix):
    if not prefix:
        return node
    head, dot, tail = node.partition(".")
    return f"{head}{prefix}.{tail}" if dot else f"{prefix}{node}"


# PRESET TAPS

def preset(c, netlist, settle_sel=(1, 5), stop=300e-9):
    """Tap voltages for sel 0 to 7 and the time constant of vctrl settling to a tap through the filter."""
    lines = [_head(c, netlist, "preset taps"), "x0 vdd 0 vdd ibn ibp bias\n"]
    for sel in range(8):
        lines.append(f"xpre{sel} vdd {_bits(sel)} ibn t{sel} z{sel} vdd 0 vpreset\nxlf{sel} t{sel} z{sel} 0 lf\n")
    lines.append(OPERATING_POINT)
    vectors = [f"v(t{sel})" for sel in range(8)]
    lines.append(_control("pump_taps.txt", vectors))
    spice.run("".join(lines), c.folder, "pump_taps", expected=["vbias"])
    wave = spice.read_wrdata(c.folder / "pump_taps.txt", vectors)
    taps = [float(wave[f"v(t{sel})"][0]) for sel in range(8)]

    # Step from one tap to another with the filter at the first tap.
    first, second = settle_sel
    move = 10e-9
    sources = []
    for bit in (2, 1, 0):
        before, after = ("{vdd}" if (sel >> bit) & 1 else "0" for sel in (first, second))
        sources.append(f"vs{bit} s{bit} 0 pwl(0 {before} {move:.4g} {before} {move + EDGE:.4g} {after})")
    deck = _head(c, netlist, "preset settling") + "\n".join(sources) + f"""
x0 vdd 0 vdd ibn ibp bias
xpre vdd s2 s1 s0 ibn vc vz vdd 0 vpreset
xlf vc vz 0 lf
.meas tran probe find v(vc) at={stop - 1e-9:.4g}
.tran 0.1n {stop:.4g} 0 0.5n
""" + _control("pump_settle.txt", ["v(vc)", "v(vz)"])
    spice.run(deck, c.folder, "pump_settle", expected=["probe"])
    wave = spice.read_wrdata(c.folder / "pump_settle.txt", ["vc", "vz"])
    tau = pumpmeas.time_constant(wave["time"], wave["vc"], move, taps[second])
    return {"taps_v": taps, "settle_s": tau}


def _bits(sel):
    return " ".join("vdd" if (sel >> bit) & 1 else "0" for bit in (2, 1, 0))


# MODEL PARAMETERS

def parameters(c, netlist, code=NOMINAL_CODE):
    """The pump and preset parts of the model's parameter file at this corner."""
    mid = currents(c, netlist)["mid"]
    icp = {"mid": 0.5 * (mid["up"][code] + mid["dn"][code])}
    static = offset(c, netlist, code=code, icp=icp)["mid"]
    leak = leakage(c, netlist)
    return {"pump": {"up_a": mid["up"], "dn_a": mid["dn"], "leakage_a": leak["off"],
                     "offset_s": static["offset_s"]},
            "preset": preset(c, netlist)}
