"""Oscillator tuning sweep on transistors: the bias cell, vco, buf, split and the first div2."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waiquad import measure, spice

CELLS = ["bias", "vco", "buf", "split", "div2"]
EDGE = 0.20                                  # pump window margin from each rail, V
FRACTIONS = (0.0, 0.2, 0.3, 0.5, 0.7, 0.8, 1.0)
TAPS = (0.3, 0.7)                            # trim taps as fractions of the window, centre tap at 0.5
CENTRE = FRACTIONS.index(0.5)
BANDS = 16
STEPS = 50                                   # time steps a cycle
MAX_STEP = 2e-12
SWEEP_MAX_STEP = 4e-12                       # 50 steps a cycle of each band's fastest level, at most this
BAND_RATIO = 1.1                             # a band's fastest level over the band below's, at most
RETRY_STEPS = (1.0, 0.85, 0.7)               # the kit's models stall now and then at one time point
START = 0.6e-9                               # the ring runs fast for about 0.5 ns after start-up
EDGE_TIME = 5e-12                            # vctrl step time constant
CYCLES = 2.5                                 # cycles measured at each vctrl level
FIRST_GUESS = 1.6e9                          # lowest frequency expected in band 0
DEGENERATION = 1200.0                        # rdeg in the vco, ohm at rspread 1
PRIOR = (2.4e9, 9.0e9)                       # centres of bands 0 and 15 expected, from the tuning sweeps at tt


@dataclass
class BandCurve:
    band: int
    volts: np.ndarray
    freqs: np.ndarray
    vco_power: np.ndarray                    # W, from the vco supply
    buf_power: np.ndarray
    varying: np.ndarray                      # V-to-I current, A
    fixed: float                             # bias share into the summing mirror at the operating point, A
    duty: float | None


def levels(c, fractions=FRACTIONS):
    low, high = EDGE, c.vdd - EDGE
    return low, high, np.array([low + x * (high - low) for x in fractions])


def ports(path, cell):
    """Port names of a subcircuit in a netlist file, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"no .subckt {cell} in {path}")
    return [word for word in found.group(1).split() if "=" not in word]


def instance(name, cell, nets, path):
    """Instance line with its nets taken by port name, so that a reordered port list cannot miswire it."""
    order = ports(path, cell)
    missing = [port for port in order if port not in nets]
    extra = [port for port in nets if port not in order]
    if missing or extra:
        raise spice.SimulationError(f"{cell}: ports missing {missing}, unknown {extra}")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def fixed_device(path):
    """Name of the vco's fixed-share mirror device, the one whose gate is the filtered bias line, as
    ngspice names it under the instance xvco. The name is looked up because signoff may renumber devices."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"^\.subckt\s+vco\s.*?^\.ends", text, re.M | re.I | re.S)
    if not body:
        raise spice.SimulationError(f"no .subckt vco in {path}")
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "NnMm" and words[2].lower() == "ibf":
            return f"@{words[0][0].lower()}.xvco.{words[0].lower()}[ids]"
    raise spice.SimulationError(f"{path}: no device on ibf in the vco")


FS_BITS = 7                                  # fixed-share DAC
FS_MID = 64
FS_NETS = {f"fs{k}": f"fs{k}" for k in range(FS_BITS)}


def fs_lines(code=FS_MID):
    """Sources on the fs pins of the vco for one code."""
    return "\n".join(f"vfs{k} fs{k} 0 {{vdd}}" if (code >> k) & 1 else f"vfs{k} fs{k} 0 0" for k in range(FS_BITS))


def fs_tied(code=FS_MID, high="vdd", low="0"):
    """The vco's fs pins tied to rails for one code."""
    return {f"fs{k}": high if (code >> k) & 1 else low for k in range(FS_BITS)}


def supply_lines(band, fs=FS_MID):
    """Supplies, enables and band bits of a deck around the oscillator and buffer."""
    bits = "\n".join(f"vband{k} band{k} 0 {{vdd}}" if (band >> k) & 1 else f"vband{k} band{k} 0 0"
                     for k in range(4))
    return f"""vvco vddvco 0 {{vdd}}
vbuf vddbuf 0 {{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vgate gate 0 {{vdd}}
{bits}
{fs_lines(fs)}"""


def band_deck(c, cells, band, volts, holds, step):
    # smooth steps, since a PWL breakpoint can stall the kit's models ("timestep too small")
    starts = np.cumsum(holds)[:-1]
    terms = " + ".join(f"{(b - a) / 2:.4f}*(1+tanh((time-{t:.5e})/{EDGE_TIME:.1e}))"
                       for a, b, t in zip(volts[:-1], volts[1:], starts))
    time = float(np.sum(holds))
    vco = instance("xvco", "vco", {"vctrl": "vctrl", "band3": "band3", "band2": "band2", "band1": "band1",
                                   "band0": "band0", "en": "en", "fast": "fast", "ibn": "ibn",
                                   "out": "osc", "vdd": "vddvco", "vss": "0", **FS_NETS}, cells)
    return f"""* loop bench, vco tuning curve of band {band}
.include {spice.header(c)}
.include {cells}
{supply_lines(band)}
bctrl vctrl 0 v={volts[0]:.4f} + {terms}

* BIAS, OSCILLATOR AND BUFFER
xbias vdd 0 en ibn ibp bias
{vco}
xbuf osc gate clk tap vddbuf 0 buf
cspine clk 0 {{20f*cspread}}

* DIVIDER INPUT
xsplit tap ck ckb vdd 0 split
xdiv2 ck ckb p1 p2 p3 p4 vdd 0 div2

* The ring would otherwise start at its metastable operating point. The fixed share's current is
* read at the transient's first point, the operating point with osc held low: a separate op would
* solve the ring at its metastable point, which stalled at ff, 0 C, 0.735 V, band 13, fs 64.
.ic v(osc)=0
.tran {step:.3e} {time:.5e} 0 {step:.3e}
.meas tran oscmax max v(osc)
.control
set wr_singlescale
set wr_vecnames
save v(osc) v(clk) i(vvco) i(vbuf) v(xvco.sdeg) v(xvco.ten) {fixed_device(cells)}
run
print {fixed_device(cells)}[0]
wrdata band{band}.txt v(osc) v(clk) i(vvco) i(vbuf) v(xvco.sdeg) v(xvco.ten)
.endc
"""


def measure_band(c, cells, band, volts, holds, step):
    name = f"band{band}"
    deck = band_deck(c, cells, band, volts, holds, step)
    try:
        spice.run(deck, c.folder, name, expected=["oscmax"])
    except spice.SimulationError as error:
        # The DAC's diode node can stall the operating point (tt, 0 C, 0.735 V, band 4); a shunt of
        # 1 T on every node, 0.7 pA at most, lets it converge.
        if "operating point" not in str(error):
            raise
        print(f"# band {band}: operating point failed, run again with rshunt 1e12")
        spice.run(deck.replace("\n.tran", "\n.option rshunt=1e12\n.tran", 1), c.folder, name, expected=["oscmax"])
    probe = re.escape(fixed_device(cells))
    found = re.search(rf"{probe}\[0\]\s*=\s*([-+0-9.eE]+)", (c.folder / f"{name}.log").read_text())
    if not found:
        raise spice.SimulationError(f"{name}: no fixed-share current at the transient's first point")
    vectors = ["osc", "clk", "i(vvco)", "i(vbuf)", "xvco.sdeg", "xvco.ten"]
    wave = spice.read_wrdata(c.folder / f"{name}.txt", vectors)
    time = wave["time"]
    freqs, vco_power, buf_power, varying, duty = [], [], [], [], None
    starts = np.concatenate([[0.0], np.cumsum(holds)])
    for i in range(len(volts)):
        start, stop = starts[i] + (START if i == 0 else 4 * EDGE_TIME), starts[i + 1] - 4 * EDGE_TIME
        inside = (time >= start) & (time <= stop)
        edges = measure.crossings(time[inside], wave["osc"][inside], c.vdd / 2)
        if edges.size < 3:
            raise measure.MeasureError(f"band {band}: {edges.size} edges at vctrl {volts[i]:.3f} V")
        # first period after the step is left out
        edges = edges[1:] if edges.size > 3 else edges
        freqs.append((edges.size - 1) / (edges[-1] - edges[0]))
        vco_power.append(measure.average_power(time, wave["i(vvco)"], c.vdd, edges[0], edges[-1]))
        buf_power.append(measure.average_power(time, wave["i(vbuf)"], c.vdd, edges[0], edges[-1]))
        window = (time >= edges[0]) & (time <= edges[-1])
        drop = wave["xvco.sdeg"][window] - wave["xvco.ten"][window]
        varying.append(float(np.mean(drop)) / (DEGENERATION * c.rspread))
        if band in (0, BANDS - 1) and i == CENTRE:
            settled = (time >= edges[0] - 1e-12) & (time <= stop)
            duty = measure.duty(time[settled], wave["clk"][settled], c.vdd / 2, skip=0)
    return BandCurve(band, np.asarray(volts, dtype=float), np.array(freqs), np.array(vco_power),
                     np.array(buf_power), np.array(varying), abs(float(found.group(1))), duty)


def attempt(c, cells, band, volts, holds, step):
    """One band, run again with a shorter step after a convergence stall and with longer holds after too few edges."""
    error = None
    for scale in RETRY_STEPS:
        try:
            return measure_band(c, cells, band, volts, holds, scale * step)
        except spice.SimulationError as failure:
            error = failure
        except measure.MeasureError as failure:
            error = failure
            holds = 2 * holds
    raise error


def holds_for(below, centre_extra=False):
    """Hold of each vctrl level from the frequencies expected there, the first level carrying the start-up."""
    holds = 30e-12 + (CYCLES + 1.2) / np.asarray(below, dtype=float)
    holds[0] += START
    if centre_extra:
        holds[CENTRE] += 3.0 / below[CENTRE]
    return holds


def expected_centre(curves, band):
    """Centre frequency expected of a band not swept yet, from the nearest swept band and the
    prior's ratio a band. curves holds (volts, freqs) or None for each band."""
    ratio = (PRIOR[1] / PRIOR[0]) ** (1 / (BANDS - 1))
    swept = [number for number, curve in enumerate(curves) if curve is not None]
    if not swept:
        return PRIOR[0] * ratio ** band
    nearest = min(swept, key=lambda number: abs(number - band))
    return curves[nearest][1][CENTRE] * ratio ** (band - nearest)


def lone_band(c, cells, band, volts, expected, max_step):
    """One band's curve on its own, from an expected centre frequency: the holds are set 20 % below
    it and the step 20 % above it, the levels spread 0.85 to 1.15 times it across the window."""
    spread = np.linspace(0.85, 1.15, len(volts))
    holds = holds_for(0.8 * expected * spread, centre_extra=band in (0, BANDS - 1) and len(volts) > CENTRE)
    step = min(max_step, 1.0 / (STEPS * 1.25 * 1.2 * expected))
    return attempt(c, cells, band, volts, holds, step)


def sweep(c, cells, bands=range(BANDS)):
    """Tuning curves of the given bands in rising order, each band's holds and step set by the band below."""
    low, high, volts = levels(c)
    curves = []
    below = np.full(len(volts), FIRST_GUESS)
    # Band 0 tunes about 31 % across the window, so its fastest level is taken as twice the
    # lowest frequency expected, which holds 50 steps a cycle up to 5 GHz.
    fastest = 2 * FIRST_GUESS / BAND_RATIO
    for band in bands:
        holds = holds_for(below, centre_extra=band in (0, BANDS - 1))
        step = min(SWEEP_MAX_STEP, 1.0 / (STEPS * BAND_RATIO * fastest))
        curves.append(attempt(c, cells, band, volts, holds, step))
        below = curves[-1].freqs
        fastest = below.max()
    return low, high, volts, curves
