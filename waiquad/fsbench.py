import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from waiquad import measure, mismatch, spice, vcobench

BITS = vcobench.FS_BITS
MID = vcobench.FS_MID
CODES = (32, MID, 95)                        # the currents of codes 0, 32 and 63 of the six-bit DAC
STEP_FROM, STEP_TO = MID, MID + 16           # the coarse step of the start-up
RISES = (4, 10)                              # ring periods counted between these rises
FS_PINS = tuple(f"fs{bit}" for bit in range(BITS))
BAND = 12                                    # band of the lock and match benches' fs runs, which come before any band is chosen


def ring_deck(c, cells, band, vctrl, code, f_guess):
    """Short ring run at one fs code, the filter shorted so the line sits at the code's level."""
    step = 1 / (vcobench.STEPS * 1.6 * f_guess)
    length = 16 / (0.55 * f_guess)
    vco = vcobench.instance("xvco", "vco", {"vctrl": "vctrl", "band3": "band3", "band2": "band2",
                                            "band1": "band1", "band0": "band0", "en": "en", "fast": "fast",
                                            "ibn": "ibn", "out": "osc", "vdd": "vddvco", "vss": "0",
                                            **vcobench.FS_NETS}, cells)
    supplies = vcobench.supply_lines(band, code).replace("vfast fast 0 0", "vfast fast 0 {vdd}")
    return f"""* fs code {code}, band {band}, vctrl {vctrl:.4f} V
.include {spice.header(c)}
.include {cells}
{supplies}
vctrl vctrl 0 {vctrl:.5f}

* BIAS, OSCILLATOR AND BUFFER
xbias vdd 0 en ibn ibp bias
{vco}
xbuf osc gate clk tap vddbuf 0 buf
cspine clk 0 {{20f*cspread}}

.ic v(osc)=0
.tran {step:.3e} {length:.4e} 0 {step:.3e}
.meas tran first when v(osc)={c.vdd / 2:.4f} rise={RISES[0]}
.meas tran last when v(osc)={c.vdd / 2:.4f} rise={RISES[1]}
.end
"""


def stopped_vco(cells, fast="vdd"):
    """The vco with its ring disabled and the filter shorted (fast on vdd), fs on its own nets."""
    return vcobench.instance("xvco", "vco", {"vctrl": "0", "band3": "0", "band2": "0", "band1": "0",
                                             "band0": "0", "en": "0", "fast": fast, "ibn": "ibn",
                                             "out": "osc", "vdd": "vdd", "vss": "0", **vcobench.FS_NETS}, cells)


def line_deck(c, cells, codes):
    """Bias and DAC with the ring disabled: the filtered line at each code, one operating point each."""
    vco = stopped_vco(cells)
    steps = []
    for code in codes:
        steps += [f"alter vfs{k} = {c.vdd if (code >> k) & 1 else 0.0}" for k in range(BITS)]
        steps += ["op", f"print v(xvco.ibf)"]
    return f"""* fs DAC, the line at every code
.include {spice.header(c)}
.include {cells}
vdd vdd 0 {{vdd}}
{vcobench.fs_lines(0)}
xbias vdd 0 vdd ibn ibp bias
{vco}
.control
{chr(10).join(steps)}
.endc
.end
"""


def step_sources(c, first, second, rise_at):
    """fs pin sources that move from code first to code second in 50 ps at rise_at."""
    sources = []
    for k in range(BITS):
        before, after = (first >> k) & 1, (second >> k) & 1
        if before == after:
            sources.append(f"vfs{k} fs{k} 0 {c.vdd if before else 0}")
        else:
            low, high = (0, c.vdd) if after else (c.vdd, 0)
            sources.append(f"vfs{k} fs{k} 0 pwl(0 {low} {rise_at:.9g} {low} {rise_at + 50e-12:.9g} {high})")
    return "\n".join(sources)


def stopped_step_deck(c, cells, first, second, rise_at, fast, tran, wave, vectors):
    """A step of fs from code first to code second at rise_at with the ring disabled."""
    state = "high" if fast == "vdd" else "low"
    return f"""* fs step {first} to {second} with fast {state}
.include {spice.header(c)}
.include {cells}
vdd vdd 0 {{vdd}}
{step_sources(c, first, second, rise_at)}
xbias vdd 0 vdd ibn ibp bias
{stopped_vco(cells, fast)}
{tran}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} {vectors}
.endc
.end
"""


def step_deck(c, cells, rise_at=1e-9, length=400e-9):
    """The coarse step with fast high and the ring disabled, for the fast time constant."""
    return stopped_step_deck(c, cells, STEP_FROM, STEP_TO, rise_at, "vdd", f".tran 0.1n {length:.3e} 0 1n",
                             "fsstep.txt", "v(xvco.ibf) v(xvco.fsd)")


# One tracking step with the filter open, as in lock. The line's own 1 M and 20 pF settle in
# about 20 us, so the run lasts five of them. A step ceiling of 20 ns read the time constant
# within 0.01 % of a 1 ns ceiling at a tenth of the CPU. The kit's models stalled at the bias's
# start-up node (tt, 0.665 V, 105 C) on a 50 ns ceiling, so a stalled run is made again on a
# shorter one.
MIRROR_FROM, MIRROR_TO = MID, MID + 1
MIRROR_LENGTH = 100e-6
MIRROR_RISE = 1e-6
MIRROR_STEPS = (20e-9, 5e-9, 1e-9)
MIRROR_LEAST_V = 100e-6


def mirror_deck(c, cells, step=MIRROR_STEPS[0], first=MIRROR_FROM, second=MIRROR_TO, rise_at=MIRROR_RISE,
                length=MIRROR_LENGTH):
    """One fs step with fast low and the ring disabled, for the mirror line's time constant."""
    return stopped_step_deck(c, cells, first, second, rise_at, "0", f".tran {step:.3e} {length:.3e} 0 {step:.3e}",
                             "mirror.txt", "v(xvco.ibf)")


def mirror_tau(times, line, start):
    """Time constant of a single-pole fit to the line after a step at start. The final value is
    fitted too, because a run of five time constants still leaves 0.7 % of the step to go, and
    taking the last sample as final would read the time constant 6 % short."""
    times, line = np.asarray(times, float), np.asarray(line, float)
    if times.size < 20 or not times[0] <= start < times[-1] or not np.all(np.isfinite(line)):
        raise measure.MeasureError("mirror step: waveform does not span the step")
    before = float(np.interp(start, times, line))
    move = float(line[-1]) - before
    if abs(move) < MIRROR_LEAST_V:
        raise measure.MeasureError(f"mirror step: the line moved {1e6 * move:.1f} uV")
    after = times > start
    reached = np.nonzero(after & ((line - before) / move >= 1 - math.exp(-1)))[0]
    if reached.size == 0:
        raise measure.MeasureError("mirror step: the line never came within 1/e of its last value")
    guess = float(times[reached[0]] - start)
    t, v = times[after] - start, line[after]
    if t[-1] < 3 * guess:
        raise measure.MeasureError("mirror step: the run is too short for a fit")

    def curve(x, final, step, tau):
        return final - step * np.exp(-x / tau)

    try:
        (_, _, tau), _ = optimize.curve_fit(curve, t, v, p0=(line[-1], move, guess))
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"mirror step: no fit ({error})") from None
    if not 0.5 * guess < tau < 2 * guess:
        raise measure.MeasureError(f"mirror step: fitted time constant {tau:.3g} s against {guess:.3g} s at 1/e")
    return float(tau)


def mirror_figures(c, cells, folder=None):
    """The mirror line's time constant for one fs step in lock, with its step in volts."""
    folder = Path(folder or Path(c.folder) / "fs")
    for step in MIRROR_STEPS:
        try:
            spice.run(mirror_deck(c, cells, step), folder, "mirror")
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == MIRROR_STEPS[-1]:
                raise
            print(f"# mirror step stalled on a {step * 1e9:g} ns ceiling, run again shorter")
    wave = spice.read_wrdata(folder / "mirror.txt", ["xvco.ibf"])
    line = wave["xvco.ibf"]
    before = float(np.interp(MIRROR_RISE, wave["time"], line))
    return {"mirror_tau_s": mirror_tau(wave["time"], line, MIRROR_RISE),
            "mirror_step_v": float(line[-1] - before)}


def line_levels(text, count):
    """The line's voltage at each operating point of line_deck, in order."""
    found = [float(value) for value in re.findall(r"^v\(xvco\.ibf\)\s*=\s*([-+0-9.eE]+)", text, re.M)]
    if len(found) != count:
        raise spice.SimulationError(f"fs line: {len(found)} operating points of {count}")
    return np.array(found)


def monotonic(levels):
    return bool(np.all(np.diff(levels) > 0))


def settling_tau(times, line, start):
    """Time constant of the line's approach to its final value after a step at start, from the
    residual between 30 % and 5 % of the step."""
    times, line = np.asarray(times, float), np.asarray(line, float)
    if times.size < 10 or not times[0] <= start < times[-1]:
        raise measure.MeasureError("fs step: waveform does not span the step")
    before = float(np.interp(start, times, line))
    final = float(line[-1])
    if abs(final - before) < 1e-3:
        raise measure.MeasureError("fs step: the line did not move")
    residual = np.abs((final - line) / (final - before))
    after = times > start
    crossings = []
    for level in (0.30, 0.05):
        below = np.nonzero(after & (residual <= level))[0]
        if below.size == 0:
            raise measure.MeasureError(f"fs step: the line never came within {level:.0%} of its final value")
        crossings.append(times[below[0]])
    return (crossings[1] - crossings[0]) / np.log(0.30 / 0.05)


def step_pct(codes, freqs, at=MID):
    """Frequency change per code at code 'at', in % of the frequency there (quadratic through the
    three points)."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if codes.size != 3 or np.any(freqs <= 0):
        raise measure.MeasureError("fs: three positive frequencies are needed")
    fit = np.polyfit(codes, freqs, 2)
    return 100 * np.polyval(np.polyder(fit), at) / np.polyval(fit, at)


def figures(c, cells, band, vctrl, f_guess, folder=None):
    """The params block "fs": frequency at three codes in one band at one vctrl, the DAC's
    monotonicity and the fast time constant, each from its own short run."""
    folder = Path(folder or Path(c.folder) / "fs")
    codes = range(2 ** BITS)
    runs = [(ring_deck(c, cells, band, vctrl, code, f_guess), f"ring_fs{code}", ["first", "last"]) for code in CODES]
    runs += [(line_deck(c, cells, codes), "line", []), (step_deck(c, cells), "step", [])]
    found = spice.each(lambda run: spice.run(run[0], folder, run[1], expected=run[2]), runs)
    freqs = [(RISES[1] - RISES[0]) / (ring["last"] - ring["first"]) for ring in found[:len(CODES)]]
    levels = line_levels((folder / "line.log").read_text(), len(codes))
    wave = spice.read_wrdata(folder / "fsstep.txt", ["xvco.ibf"])
    tau = settling_tau(wave["time"], wave["xvco.ibf"], 1e-9)
    return {"bits": BITS, "mid": MID, "codes": list(CODES), "freq_hz": [float(f) for f in freqs],
            "band": int(band), "vctrl_v": float(vctrl), "step_pct": float(step_pct(CODES, freqs)),
            "monotonic": monotonic(levels), "fast_tau_s": float(tau),
            "line_v": [float(v) for v in levels]}


def report(fs):
    low, mid, high = fs["freq_hz"]
    print(f"# fs band {fs['band']} at {fs['vctrl_v']:.4f} V: " + " ".join(
        f"code {code} {f / 1e9:.4f} GHz" for code, f in zip(fs["codes"], fs["freq_hz"])))
    print(f"fs_step_pct = {fs['step_pct']:.4f}")
    print(f"fs_monotonic = {int(fs['monotonic'])}")
    print(f"fs_up_pct = {100 * (high / mid - 1):.3f}")
    print(f"fs_down_pct = {100 * (1 - low / mid):.3f}")
    print(f"fs_fast_tau_ns = {1e9 * fs['fast_tau_s']:.3f}")



# DAC UNDER MISMATCH
# A part is the bias with the vco's DAC, mirror and filter, the elements through whose channels
# the line's DC current flows. With the ring disabled the ring and band bank carry none of it,
# and at 150 devices more a part they would cost most of the run.
SUBSTEPS = (8, 16)                           # sweep points a code, the second after a stall
AGREEMENT = 5e-6                             # V, the nominal part against the whole cells' line
PARTS = "xvco."
LINE = f"{PARTS}ibf"


class LineError(measure.MeasureError):
    pass


def _channels(words):
    """Nodes an element conducts between at DC, and its gate (None for a passive)."""
    if words[0][0].upper() == "N":
        return [words[1], words[3]], words[2]
    return words[1:3], None


def dac_elements(lines, output=LINE, inner=PARTS):
    """The lines outside the vco, and the vco's lines whose channels reach the output, directly
    or through the gates that drive those channels. Nets outside the vco end the search."""
    under = [line for line in lines if line.split()[0][1:].lower().startswith(inner)]
    kept, seen, frontier = set(), set(), [output]
    while frontier:
        node = frontier.pop()
        if node in seen or not node.startswith(inner):
            continue
        seen.add(node)
        for line in under:
            channel, gate = _channels(line.split())
            if node in channel:
                kept.add(line)
                frontier += [*channel, *([gate] if gate else [])]
    if not kept:
        raise spice.SimulationError(f"fs line: no element of the vco reaches {output}")
    return [line for line in lines if line in kept or line not in under]


def line_part(text, cells):
    """Flat lines of the bias and the stopped vco's DAC, wired as in the line deck."""
    try:
        flat = mismatch.flatten(mismatch.subcircuits(text), ["xbias vdd 0 vdd ibn ibp bias", stopped_vco(cells)])
    except mismatch.NetlistError as error:
        raise spice.SimulationError(f"fs line: {error}") from None
    return dac_elements(flat)


def line_diode(lines, inner=PARTS):
    """The vco's NMOS diode to ground, whose current the fixed-share device mirrors."""
    found = [line.split()[0] for line in lines if line[0] in "Nn" and line.split()[0][1:].lower().startswith(inner)
             and line.split()[1] == line.split()[2] and line.split()[3] == "0"]
    if len(found) != 1:
        raise spice.SimulationError(f"fs line: {len(found)} diodes to ground in the vco where one was due")
    return found[0]


def _bit(node, bit):
    return f"(floor({node}/{2 ** bit})-2*floor({node}/{2 ** (bit + 1)}))"


def code_sources(substeps):
    """fs pins from one swept source, v(code) = substeps times the code. Between two codes every
    bit moves in a straight line from its old level to its new one."""
    whole = f"floor(v(code)/{substeps}+1e-6)"
    fraction = f"(v(code)/{substeps}-{whole})"
    lines = ["vcode code 0 0"]
    for bit in range(BITS):
        low, high = _bit(whole, bit), _bit(f"({whole}+1)", bit)
        lines.append(f"bfs{bit} fs{bit} 0 v={{vdd}}*({low}+({high}-{low})*{fraction})")
    return "\n".join(lines)


def sweep_deck(c, lines, wave, substeps=SUBSTEPS[0]):
    """One part's line and diode current at every code in one DC sweep. A whole code
    at once on the switch gates leaves Newton without a start it converges from, and each code
    then costs a gmin stepping of close to 200 iterations, so the bits move in substeps and the
    line is read at whole codes. Parts run one to a deck, because 6 parts in one sweep stalled
    at the bias's start-up node where each part alone converged."""
    current = f"@{line_diode(lines).lower()}[ids]"
    last = (2 ** BITS - 1) * substeps
    return (f"* fs DAC, the line of one part at every code\n.include {spice.header(c)}\n"
            f".option rshunt=1e12\nvdd vdd 0 {{vdd}}\n{code_sources(substeps)}\n" + "\n".join(lines)
            + f"\n.dc vcode 0 {last} 1\n.control\nsave v({LINE}) {current}\nset wr_singlescale\n"
            f"set wr_vecnames\nrun\nwrdata {wave} v({LINE}) {current}\nquit\n.endc\n.end\n")


def sweep_levels(path, current, substeps):
    """The line and the diode current at the whole codes of a sweep deck's waveform."""
    data = spice.read_wrdata(path, [LINE, current])
    points = np.arange((2 ** BITS - 1) * substeps + 1, dtype=float)
    if data["time"].size != points.size or np.any(np.abs(data["time"] - points) > 1e-6):
        raise spice.SimulationError(f"fs sweep: {data['time'].size} points where {points.size} were due")
    return data[LINE][::substeps], data[current][::substeps]


def run_part(c, lines, folder, name):
    """(line, diode current) of one part at every code."""
    current = f"@{line_diode(lines).lower()}[ids]"
    for substeps in SUBSTEPS:
        try:
            spice.run(sweep_deck(c, lines, f"{name}.txt", substeps), folder, name)
            return sweep_levels(Path(folder) / f"{name}.txt", current, substeps)
        except spice.SimulationError:
            if substeps == SUBSTEPS[-1]:
                raise


def agrees(part, whole, limit=AGREEMENT):
    """The nominal part's line against the whole cells' line from line_deck; a gap past the
    limit at any code fails, because the part would then have lost an element that matters."""
    part, whole = np.asarray(part, dtype=float), np.asarray(whole, dtype=float)
    if part.shape != whole.shape:
        raise LineError(f"{part.size} codes of the part against {whole.size} of the whole cells")
    gap = float(np.max(np.abs(part - whole)))
    if not gap <= limit:
        raise LineError(f"the DAC part's line is {1e6 * gap:.2f} uV from the whole cells' line")
    return gap


def step_ratios(levels):
    """Least and greatest code step over the mean step, each with the code it starts from."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise LineError("three or more finite levels are needed")
    steps = np.diff(levels)
    mean = (levels[-1] - levels[0]) / steps.size
    if not mean > 0:
        raise LineError("the line does not rise from the first code to the last")
    ratios = steps / mean
    least, greatest = int(np.argmin(ratios)), int(np.argmax(ratios))
    return (float(ratios[least]), least), (float(ratios[greatest]), greatest)


def spread(levels_by_seed):
    """Reversals (parts with a step that does not rise) and the least and greatest step ratio
    over the parts, each with its seed and code; the first seed on a tie."""
    if not levels_by_seed:
        raise LineError("no parts")
    ratios = {seed: step_ratios(levels) for seed, levels in levels_by_seed.items()}
    least = min(ratios, key=lambda seed: ratios[seed][0][0])
    greatest = max(ratios, key=lambda seed: ratios[seed][1][0])
    return {"reversals": sum(not monotonic(levels) for levels in levels_by_seed.values()),
            "ratio_min": ratios[least][0][0], "ratio_min_seed": least, "ratio_min_code": ratios[least][0][1],
            "ratio_max": ratios[greatest][1][0], "ratio_max_seed": greatest,
            "ratio_max_code": ratios[greatest][1][1]}
