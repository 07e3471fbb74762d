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

# The servo sets the up source only while both sides meet on the dump node, so a DC run with
# one side on into vctrl rails it. The up current is read instead as the net of both sides
# switched on together after an idle operating point, with the dump left floating on its cap.
BOTH_ON = 0.2e-9
READ = (0.6e-9, 0.95e-9)


def servoed(c, netlist, cases, temp=None):
    """Up and dn currents (A, both positive) into vctrl held at each case's level, for cases
    given as name: (code, level). dn is an operating point with dn switched on, and up is dn
    plus the net current read with both switched on from an idle operating point."""
    head = _head(c, netlist, "pump currents") + "x0 vdd 0 vdd ibn ibp bias\n"
    if temp is not None:
        head += f".temp {temp}\n"
    sinks = [head]
    both = [head, f"vup upon 0 pwl(0 0 {BOTH_ON:.4g} 0 {BOTH_ON + EDGE:.4g} {{vdd}})\n"
            f"vupb upoff 0 pwl(0 {{vdd}} {BOTH_ON:.4g} {{vdd}} {BOTH_ON + EDGE:.4g} 0)\n"]
    for name, (code, level) in cases.items():
        for lines, switches in ((sinks, "0 vdd vdd 0"), (both, "upon upoff upon upoff")):
            lines.append(f"vh{name} h{name} 0 {level:.5f}\n"
                         f"x{name} {switches} {code_ties(code)} vdd ibn ibp o{name} vdd 0 t{name} cp\n"
                         f"vm{name} o{name} h{name} 0\n")
    vectors = [f"i(vm{name})" for name in cases]

    sinks.append(OPERATING_POINT + _control("pump_sink.txt", vectors))
    spice.run("".join(sinks), c.folder, "pump_sink", expected=["vbias"])
    sink = spice.read_wrdata(c.folder / "pump_sink.txt", vectors)

    stop = READ[1] + 0.05e-9
    both.append(f".meas tran probe find v(upon) at={READ[1]:.4g}\n.tran 1p {stop:.4g} 0 2p\n")
    both.append(_control("pump_both.txt", vectors))
    spice.run("".join(both), c.folder, "pump_both", expected=["probe"])
    wave = spice.read_wrdata(c.folder / "pump_both.txt", vectors)

    out = {}
    for name in cases:
        # The ammeter current flows from the pump into the holding source.
        dn = -float(sink[f"i(vm{name})"][0])
        out[name] = (pumpmeas.servoed_up(dn, wave["time"], wave[f"i(vm{name})"], READ), dn)
    return out


def currents(c, netlist, codes=range(16), levels=None, temp=None):
    """Up and dn currents (A, both positive) into vctrl held at each level, pump switched on."""
    levels = levels or {"mid": c.vdd / 2}
    codes = list(codes)
    cases = {f"c{code}{tag}": (code, level) for tag, level in levels.items() for code in codes}
    found = servoed(c, netlist, cases, temp)
    return {tag: {"up": [found[f"c{code}{tag}"][0] for code in codes],
                  "dn": [found[f"c{code}{tag}"][1] for code in codes]} for tag in levels}


def servo_hold(c, netlist, code, level):
    """Voltages (V) of the servo's dump and compensation nodes with the pump enabled and idle at
    this code and vctrl, for decks that hold them while both sides are on."""
    deck = _head(c, netlist, "pump servo at idle") + f"""x0 vdd 0 vdd ibn ibp bias
vhold hold 0 {level:.5f}
xc 0 vdd 0 vdd {code_ties(code)} vdd ibn ibp hold vdd 0 itap cp
""" + OPERATING_POINT + _control("pump_servo.txt", ["v(xc.dump)", "v(xc.zc)"])
    spice.run(deck, c.folder, "pump_servo", expected=["vbias"])
    wave = spice.read_wrdata(c.folder / "pump_servo.txt", ["v(xc.dump)", "v(xc.zc)"])
    return {node: float(wave[f"v(xc.{node})"][0]) for node in ("dump", "zc")}


SWEEP = (0, 10, 25, 50, 75, 90, 100)          # percent of the pump window


def sweep_mismatch(c, netlist, codes=(0, NOMINAL_CODE, 15)):
    """Worst up against dn mismatch over the window (percent, signed) and the end currents, for each code."""
    levels = window_levels(c, SWEEP)
    found = currents(c, netlist, codes, levels)
    out = {}
    for index, code in enumerate(codes):
        up = np.array([found[tag]["up"][index] for tag in levels])
        dn = np.array([found[tag]["dn"][index] for tag in levels])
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
xoff 0 vdd 0 vdd {code_ties(15)} 0 ibn ibp loff vdd 0 toff cp
vmoff loff hold 0
xclosed vdd 0 vdd 0 {code_ties(15)} 0 ibn ibp lclosed vdd 0 tclosed cp
vmclosed lclosed hold 0
xidle 0 vdd 0 vdd {code_ties(15)} vdd ibn ibp lidle vdd 0 tidle cp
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
                     f"vdd {nodes['ibn']} {nodes['ibp']} l{tag} vdd 0 tap{tag} cp\nvm{tag} l{tag} h{tag} 0\nvh{tag} h{tag} 0 {level:.5f}\n")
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
    lines = [_head(c, netlist, "preset taps"), "x0 vdd 0 vdd ibn ibp bias\n", CALIBRATION_HOLD]
    for sel in range(8):
        lines.append(f"xpre{sel} vdd {_bits(sel)} ibn t{sel} z{sel} vdd 0 i{sel} {_track(f'p{sel}')} vpreset\n"
                     f"xlf{sel} t{sel} z{sel} 0 lf\n"
                     f"{_calibrating(f'xc{sel}', f'i{sel}')}")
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
xpre vdd s2 s1 s0 ibn vc vz vdd 0 itap {_track('')} vpreset
{CALIBRATION_HOLD}{_calibrating('xc', 'itap')}xlf vc vz 0 lf
.meas tran probe find v(vc) at={stop - 1e-9:.4g}
.tran 0.1n {stop:.4g} 0 0.5n
""" + _control("pump_settle.txt", ["v(vc)", "v(vz)"])
    spice.run(deck, c.folder, "pump_settle", expected=["probe"])
    wave = spice.read_wrdata(c.folder / "pump_settle.txt", ["vc", "vz"])
    tau = pumpmeas.time_constant(wave["time"], wave["vc"], move, taps[second])
    return {"taps_v": taps, "settle_s": tau}


# A pump as it is during calibration, disabled and holding the reset code, so that its tap copy
# sinks the base of 8 units from the preset. Its own vctrl is held apart, since the operating
# point of eight pumps on the preset's taps failed at tt.
CALIBRATION_HOLD = "vcal cal 0 {vdd/2}\n"


def _calibrating(name, itap):
    return f"{name} 0 vdd 0 vdd {code_ties(NOMINAL_CODE)} 0 ibn ibp cal vdd 0 {itap} cp\n"


TRACK = ("t1", "t2", "t4", "t5")


def _track(suffix):
    return " ".join(f"{name}{suffix}" for name in TRACK)


def track_taps(c, netlist, code=NOMINAL_CODE, sel=3):
    """Taps 1, 2, 4 and 5 with the preset switches open and the pump enabled and idle, as while
    the loop runs, beside the same taps and the tap current during calibration."""
    level = c.vdd / 2
    deck = _head(c, netlist, "tracking taps") + f"""x0 vdd 0 vdd ibn ibp bias
vhold hold 0 {level:.5f}
xcr 0 vdd 0 vdd {code_ties(code)} vdd ibn ibp hold vdd 0 ir cp
vmr irp ir 0
xpr 0 {_bits(sel)} ibn vcr vzr vdd 0 irp {_track('r')} vpreset
xlr vcr vzr 0 lf
vhr vcr hold 0
{CALIBRATION_HOLD}{_calibrating('xcc', 'ic')}vmc icp ic 0
xpc vdd {_bits(sel)} ibn vcc vzc vdd 0 icp {_track('c')} vpreset
xlc vcc vzc 0 lf
""" + OPERATING_POINT
    vectors = [f"v({name}{case})" for case in "rc" for name in TRACK] + ["i(vmr)", "i(vmc)"]
    deck += _control("pump_track.txt", vectors)
    spice.run(deck, c.folder, "pump_track", expected=["vbias"])
    wave = spice.read_wrdata(c.folder / "pump_track.txt", vectors)
    out = {"track_taps_v": {name: float(wave[f"v({name}r)"][0]) for name in TRACK},
           "trim_taps_v": {name: float(wave[f"v({name}c)"][0]) for name in TRACK},
           "itap_running_a": float(wave["i(vmr)"][0]), "itap_trim_a": float(wave["i(vmc)"][0])}
    if min(out["itap_running_a"], out["itap_trim_a"]) <= 0:
        raise measure.MeasureError("the tap current is zero or flows the wrong way")
    return out


def _bits(sel):
    return " ".join("vdd" if (sel >> bit) & 1 else "0" for bit in (2, 1, 0))


# MODEL PARAMETERS

def parameters(c, netlist, code=NOMINAL_CODE):
    """The pump and preset parts of the model's parameter file at this corner."""
    mid = currents(c, netlist)["mid"]
    icp = {"mid": 0.5 * (mid["up"][code] + mid["dn"][code])}
    static = offset(c, netlist, code=code, icp=icp)["mid"]
    # In lock the pump is enabled and idle between pulses, not off.
    leak = leakage(c, netlist)
    taps = preset(c, netlist)
    track = track_taps(c, netlist)
    taps["track_taps_v"] = track["track_taps_v"]
    return {"pump": {"up_a": mid["up"], "dn_a": mid["dn"], "leakage_a": leak["idle"],
                     "offset_s": static["offset_s"]},
            "preset": taps, "track": track}
