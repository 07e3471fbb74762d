import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import measure, spice  # noqa: E402

GROUPS = {"lf": ["lf"], "pump": ["bias", "pfd", "cp"], "vco": ["vco", "buf"], "div": ["div"]}
FREF = 250e6
N = 30

parser = argparse.ArgumentParser()
parser.add_argument("--real", default="", help="comma list of lf, pump, vco, div")
parser.add_argument("--corner", default="tt")
parser.add_argument("--kvco", type=float, default=2.8e9, help="Hz/V of the behavioural vco")
parser.add_argument("--vstart", type=float, default=0.35, help="vctrl at lock of the behavioural vco")
parser.add_argument("--band", type=int, default=8)
parser.add_argument("--stop", type=float, default=500e-9)
args = parser.parse_args()
real = [name for name in args.real.split(",") if name]
c = spice.corner(args.corner)
cells = [cell for group in real for cell in GROUPS[group]]
f0 = N * FREF

# LINES FOR EACH BLOCK
band = " ".join("vdd" if args.band >> bit & 1 else "vss" for bit in (3, 2, 1, 0))
lines = []
if "lf" in real:
    lines.append("xlf vctrl vz vss lf")
else:
    lines += ["rz vctrl vz {10k*rspread}", "c1 vz vss {12p*cspread}", "c2 vctrl vss {0.3p*cspread}"]

if "pump" in real:
    lines += ["xbias vdd vss vdd ibn ibp bias",
              "xpfd refin fdiv rst up upb dn dnb vdd vss pfd",
              "xcp up upb dn dnb vdd vss vss vss vdd ibn ibp vctrl vdd vss vdd cp"]
else:
    lines += ["arefd [refin] [drefd] adc", "afdivd [fdiv] [dfdivd] adc", "ahigh one pull",
              "aup one drefd null clear upd nupd ff", "adn one dfdivd null clear dnd ndnd ff",
              "aboth [upd dnd] both andgate", "arstd [rst] [drst] adc", "aclear [both drst] clear orgate", "aupa [upd] [up] dac", "adna [dnd] [dn] dac",
              "bcp vss vctrl i=64u*(v(up)-v(dn))/{vdd}"]

if "vco" in real:
    lines += [f"xvco vctrl {band} vdd osc vdd vss vco", "xbuf osc vdd clk_out tap vdd vss buf",
              "cload clk_out vss {20f*cspread}"]
else:
    # excess phase in vco cycles, so the node stays small against reltol
    lines += [f"bphase vss phase i={args.kvco}*(v(vctrl)-{args.vstart})", "cphase phase vss 1",
              f"btap tapsrc vss v={{vdd}}/2*(1+tanh(4*sin(2*pi*({f0}*time+v(phase)))))",
              "rtap tapsrc tap 200", "ctap tap vss 1f"]

if "div" in real:
    lines.append("xdiv tap vdd vdd vdd vss fdiv ck4 vdd vss div")
elif "vco" in real:
    lines += ["atapd [tap] [dtap] adc", f"acount dtap dfdiv count{N}", "afdiv [dfdiv] [fdiv] dac"]
else:
    lines.append(f"bfdiv fdiv vss v={{vdd}}/2*(1+tanh(60*sin(2*pi*({FREF}*time+v(phase)/{N}))))")

# DECK
step = 1 / f0 / 50
deck = f"""* development loop, real blocks: {' '.join(real) or 'none'}
.include {spice.header(c)}
{'.include ' + str(spice.netlist(c, cells)) if cells else ''}
{'.include ' + str(spice.ROOT / 'spice' / 'div.spice') if 'div' in real else ''}
{'.include ' + str(spice.ROOT / 'spice' / 'vco.spice') if 'vco' in real and (spice.ROOT / 'spice' / 'vco.spice').exists() else ''}
vdd vdd 0 {{vdd}}
vss vss 0 0
vref refsrc vss pulse(0 {{vdd}} 4n 20p 20p 1.98n 4n)
rref refsrc refin 200
cref refin vss 1f
vrst rst vss pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
{chr(10).join(lines)}
.model adc adc_bridge(in_low={c.vdd * 0.45} in_high={c.vdd * 0.55} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={c.vdd} t_rise=15p t_fall=15p)
.model ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model andgate d_and(rise_delay=50p fall_delay=5p)
.model orgate d_or(rise_delay=1p fall_delay=1p)
.model pull d_pullup(load=0)
.model count{N} d_fdiv(div_factor={N} high_cycles={N // 2})
.ic v(vctrl)={args.vstart} v(vz)={args.vstart} {'' if 'vco' in real else f'v(phase)={-300e-12 * f0}'}
.options method=trap
.tran {step:.3g} {args.stop:.3g} 0 {step:.3g} uic
.meas tran vfinal avg v(vctrl) from={args.stop - 64e-9:.3g} to={args.stop:.3g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(refin) v(fdiv) v(vctrl)
.endc
"""
folder = spice.ROOT / "build" / "work" / "lock" / ("dev_" + ("_".join(real) or "behavioural"))
values = spice.run(deck, folder, "loop", expected=["vfinal"], minutes=120)
w = spice.read_wrdata(folder / "loop.txt", ["refin", "fdiv", "vctrl"])

# PHASE ERROR
half = c.vdd / 2
ref = measure.crossings(w["time"], w["refin"], half)
fdiv = measure.crossings(w["time"], w["fdiv"], half)
errors = measure.phase_errors(ref[ref > 3e-9], fdiv[fdiv > 3e-9])
print(f"step_ps = {errors[0] * 1e12:.1f}")
print(f"residual_ps = {np.max(np.abs(errors[-16:])) * 1e12:.2f}")
print(f"vctrl_final_v = {values['vfinal']:.4f}")
for k in range(0, len(errors), 8):
    print(f"  cycle {k:3d}  error {errors[k] * 1e12:8.1f} ps")
