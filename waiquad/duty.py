"""Buffer duty cycle over mismatch samples of the oscillator and buffer."""

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waiquad import measure, mismatch, spice, tuning, vcobench

OFFSET_CELLS = ("vco", "buf")
SAMPLES = 30
TARGET = 7.5e9
STEPS = 100                                  # time steps a cycle where duty is measured, at most MAX_STEP
COARSE_STEPS = 50
FASTEST = 10e9                               # above band 15 at the window centre at every corner
SETTLE = 2.0e-9                              # nominal run past start-up, for the ring's virtual rails
STORED = 1.5e-9                              # end of the nominal run kept for the snapshot
LEAD = 0.1                                   # snapshot taken this many cycles before a clk rising edge
# Offsets settle from the nominal snapshot with a time constant near 100 ps, so the samples run
# 0.4 ns at the coarse step before their measured period. Against a 0.66 ns run at tt band 15
# (schematic, 10 seeds) 0.4 ns left 0.02 % of duty and 0.3 ns 0.05 %.
RECOVER = 0.4e-9
DRIFT = 0.06                                 # phase drift of a sample a cycle; 0.045 seen at tt
GUARD = 0.03                                 # cycles after the hand-over before a rising edge counts
PAD = 0.1                                    # cycles run past the last period expected
EXTENSIONS = 2                               # half-cycle extensions of a short sample run
GROUP = 6                                    # copies a deck; larger decks cost more a device
PERIOD_LIMIT = 0.20                          # samples spread 8 %, a lost edge doubles the period
FREQ_TOLERANCE = 0.002                       # of the 7.5 GHz point
PINS = "vctrl band3 band2 band1 band0 en fast ibn gate vddvco vddbuf vdd"
DRIVEN = set(PINS.split()) - {"ibn"} | {"0"}       # nets held by sources


class DutyError(measure.MeasureError):
    pass


@dataclass
class Settled:
    band: int
    vctrl: float
    freq: float                              # Hz, coarse nominal run
    snapshot: dict                           # node voltages LEAD cycles before a clk rising edge


@dataclass
class Extremes:
    lows: np.ndarray                         # lowest duty of each seed over the bands, %
    highs: np.ndarray                        # highest, %
    low_seed: int
    high_seed: int


@dataclass
class Samples:
    band: int
    vctrl: float
    freq: float                              # Hz, nominal copy
    nominal: float                           # duty of the nominal copy, fraction
    duty: dict                               # seed: duty, fraction
    period_error: dict                       # seed: period against the nominal copy's, less 1
    cpu: float                               # s


# NETLIST

def sample_cell(cells):
    """One oscillator with its buffer, spine and split. The first div2 is left off the split, since
    it costs a ninth of the run and moved the nominal duty by 0.015 % (schematic, nominal runs of
    this deck with and without it at tt band 13 and ss band 15). The split itself moved it by 0.2 %."""
    return "\n".join([
        f".subckt sample {PINS}",
        vcobench.instance("xvco", "vco", {"vctrl": "vctrl", "band3": "band3", "band2": "band2",
                                          "band1": "band1", "band0": "band0", "en": "en", "fast": "fast",
                                          "ibn": "ibn", "out": "osc", "vdd": "vddvco", "vss": "0",
                                          **vcobench.fs_tied()}, cells),
        vcobench.instance("xbuf", "buf", {"in": "osc", "gate": "gate", "out": "clk", "tap": "tap",
                                          "vdd": "vddbuf", "vss": "0"}, cells),
        "cspine clk 0 {20f*cspread}",
        vcobench.instance("xsplit", "split", {"tap": "tap", "ck": "ck", "ckb": "ckb", "vdd": "vdd",
                                              "vss": "0"}, cells),
        ".ends",
    ]) + "\n"


def library(cells):
    return mismatch.subcircuits(Path(cells).read_text() + sample_cell(cells))


def bias_lines(found, cells):
    line = vcobench.instance("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "en", "ibn": "ibn",
                                               "ibp": "ibp"}, cells)
    return mismatch.flatten(found, [line])


def _offset_device(line, index):
    name = line.split()[0]
    return name[0] == "N" and name[1:].startswith(tuple(f"xs{index}.x{cell}." for cell in OFFSET_CELLS))


def copy_lines(found, index, rng=None):
    """Flat lines of copy xsINDEX. With rng, every FinFET of the vco and buf gets an offset."""
    flat = mismatch.flatten(found, [f"xs{index} {PINS} sample"])
    if rng is None:
        return flat
    chosen = [line for line in flat if _offset_device(line, index)]
    if not chosen:
        raise DutyError(f"no FinFET in {' or '.join(OFFSET_CELLS)}")
    offset, _ = mismatch.with_offsets(chosen, rng)
    swap = dict(zip(chosen, offset))
    return [swap.get(line, line) for line in flat]


def offset_devices(found):
    return sum(_offset_device(line, 0) for line in copy_lines(found, 0))


def nodes(lines):
    """Nets of element lines in order of first use, less the driven ones."""
    found = {}
    for line in lines:
        words = line.split()
        for net in (words[1:5] if words[0][0] == "N" else words[1:3]):
            if net not in DRIVEN:
                found[net.lower()] = None
    return list(found)


def moved(values, index):
    """Node voltages of copy xs0 given to copy xsINDEX; shared nets are kept."""
    return {(f"xs{index}." + net[4:] if net.startswith("xs0.") else net): volts
            for net, volts in values.items()}


# DECKS

def sources(band, vctrl):
    return f"{vcobench.supply_lines(band)}\nvctrl vctrl 0 {vctrl:.5f}\n"


def ic_lines(values, width=8):
    items = [f"v({net})={volts:.6g}" for net, volts in values.items()]
    return "\n".join(".ic " + " ".join(items[i:i + width]) for i in range(0, len(items), width))


def deck(c, title, band, vctrl, lines, initial, step, stop, start, output, probe=0):
    """Transient deck; output is either a raw file of every vector or (file, nets) for wrdata.
    The clk of copy xsPROBE is measured so that a run that ends early fails."""
    if isinstance(output, str):
        control = f"set filetype=binary\nrun\nrusage all\nwrite {output}"
    else:
        data, nets = output
        saves = " ".join(f"v({net})" for net in nets)
        control = f"set wr_singlescale\nset wr_vecnames\nsave {saves}\nrun\nrusage all\nwrdata {data} {saves}"
    return f"""* duty bench, {title}
.include {spice.header(c)}
{sources(band, vctrl)}
{chr(10).join(lines)}

{ic_lines(initial)}
.tran {step:.4e} {stop:.5e} {start:.5e} {step:.4e}
.meas tran clkmax max v(xs{probe}.clk)
.control
{control}
.endc
"""


def run(c, name, build, step):
    """Run build(step), again at shorter steps after a convergence stall of the kit's models."""
    error = None
    for scale in vcobench.RETRY_STEPS:
        try:
            spice.run(build(scale * step), c.folder, name, expected=["clkmax"])
            return scale * step
        except spice.SimulationError as failure:
            error = failure
    raise error


def read_raw(path, nets, remove=False):
    """Node voltages from a binary ngspice raw file of real vectors, with time. With remove, the
    file is deleted once read, since a run of the bench writes some 70 MB of them."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no raw file {path}")
    blob = path.read_bytes()
    if remove:
        path.unlink()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    head = blob[:mark].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    listed = re.search(r"^Variables:\n(.*)\Z", head, re.M | re.S)
    if not (count and points and listed):
        raise spice.SimulationError(f"{path}: unreadable header")
    names = [line.split()[1].lower() for line in listed.group(1).splitlines() if line.strip()]
    width, length = int(count.group(1)), int(points.group(1))
    if len(names) != width:
        raise spice.SimulationError(f"{path}: {len(names)} names for {width} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size != width * length:
        raise spice.SimulationError(f"{path}: {data.size} values for {width} x {length}")
    data = data.reshape(length, width)
    column = {name: i for i, name in enumerate(names)}
    out = {"time": data[:, column["time"]]}
    for net in nets:
        key = f"v({net.lower()})"
        if key not in column:
            raise spice.SimulationError(f"{path}: no vector {key}")
        out[net] = data[:, column[key]]
    return out


# MEASUREMENT

def periods(time, value, level):
    """Start, period and high fraction of each clk cycle from one rising edge to the next."""
    rise = measure.crossings(time, value, level, True)
    fall = measure.crossings(time, value, level, False)
    highs = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in one period")
        highs.append((inside[0] - start) / (end - start))
    return rise[:-1], np.diff(rise), np.array(highs)


def spice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# NOMINAL RUNS

def settle(c, found, cells, band, vctrl, fastest):
    """Nominal copy from start-up until its virtual rails have settled, at a coarse step. The
    snapshot is every node at the stored time point nearest LEAD cycles before a clk rising edge."""
    lines = bias_lines(found, cells) + copy_lines(found, 0)
    nets = nodes(lines)
    name = f"settle_band{band}"
    stop = vcobench.START + SETTLE
    step = min(vcobench.MAX_STEP, 1.0 / (COARSE_STEPS * fastest))
    run(c, name, lambda step: deck(c, f"nominal settling, band {band}", band, vctrl, lines, {"xs0.osc": 0.0},
                                   step, stop, stop - STORED, f"{name}.raw"), step)
    wave = read_raw(c.folder / f"{name}.raw", nets, remove=True)
    time = wave["time"]
    rise = measure.crossings(time, wave["xs0.clk"], c.vdd / 2)
    if rise.size < 3:
        raise measure.MeasureError(f"band {band}: {rise.size} clk edges in the settling run")
    period = float(np.mean(np.diff(rise)))
    point = int(np.argmin(np.abs(time - (rise[-1] - LEAD * period))))
    return Settled(band, vctrl, 1.0 / period, {net: float(wave[net][point]) for net in nets})


def search(c, cells, low, high, bottom, top):
    """Band that runs 7.5 GHz with the target nearest its window centre, the vctrl that gives
    7.5 GHz in it and the slope there, from short nominal sweeps that start at a geometric
    estimate. bottom and top are the centre frequencies of bands 0 and 15. Band centres rise with
    the band, so only the neighbour of the best band on the far side of 7.5 GHz can beat it."""
    volts = np.array([low, 0.5 * (low + high), high])
    last = vcobench.BANDS - 1
    band = int(np.clip(np.rint(last * np.log(TARGET / bottom) / np.log(top / bottom)), 0, last))
    curves = {}
    while band is not None:
        expected = bottom * (top / bottom) ** (band / last)
        curves[band] = vcobench.lone_band(c, cells, band, volts, expected, vcobench.MAX_STEP)
        bands = sorted(curves)
        pairs = [(curves[number].volts, curves[number].freqs) for number in bands]
        try:
            best = bands[tuning.band_for(pairs, low, high, TARGET)]
            rival = best - 1 if curves[best].freqs[1] > TARGET else best + 1
        except tuning.TuningError:
            best = None
            rival = bands[-1] + 1 if curves[bands[-1]].freqs[1] < TARGET else bands[0] - 1
        band = rival if 0 <= rival <= last and rival not in curves else None
    if best is None:
        raise tuning.TuningError(f"no band reaches {TARGET:g} Hz")
    vctrl, slope = tuning.crossing(curves[best].volts, curves[best].freqs, TARGET)
    return best, vctrl, slope, curves


def lock_point(c, found, cells, band, vctrl, slope):
    """Nominal settling run at the 7.5 GHz point, run again once at a vctrl moved along the slope
    when the three-point sweep misses 7.5 GHz by more than FREQ_TOLERANCE."""
    settled = settle(c, found, cells, band, vctrl, 1.2 * TARGET)
    if abs(settled.freq / TARGET - 1) > FREQ_TOLERANCE:
        settled = settle(c, found, cells, band, vctrl + (TARGET - settled.freq) / slope, 1.2 * TARGET)
    if abs(settled.freq / TARGET - 1) > 5 * FREQ_TOLERANCE:
        raise DutyError(f"band {band} runs {settled.freq / 1e9:.4f} GHz at the 7.5 GHz point")
    return settled


# MISMATCH RUNS

def handover_lead(cycles):
    """Cycles of xs0 before a clk rising edge at the hand-over, when that edge is the given count
    of cycles after the snapshot. Every copy is to be ahead of its next rising edge there."""
    return GUARD + DRIFT * (LEAD + cycles)


def recover(c, name, lines, nets, copies, settled):
    """Coarse run of the copies from the nominal snapshot while their offsets settle. Returns the
    node voltages at the hand-over and, for each copy, the time from there to its next clk rising
    edge and its last period."""
    period = 1.0 / settled.freq
    cycles = 1
    while (LEAD + cycles - handover_lead(cycles)) * period < RECOVER:
        cycles += 1
    stop = (LEAD + cycles - handover_lead(cycles)) * period
    initial = {}
    for index in copies:
        initial.update(moved(settled.snapshot, index))
    step = min(vcobench.MAX_STEP, period / COARSE_STEPS)
    run(c, name, lambda step: deck(c, f"samples recovering, band {settled.band}", settled.band,
                                   settled.vctrl, lines, initial, step, stop,
                                   max(0.0, stop - 2.2 * period), f"{name}.raw", copies[0]), step)
    wave = read_raw(c.folder / f"{name}.raw", nets, remove=True)
    time = wave["time"]
    ahead = {}
    for index in copies:
        rise = measure.crossings(time, wave[f"xs{index}.clk"], c.vdd / 2)
        if rise.size == 0:
            raise measure.MeasureError(f"band {settled.band}, seed {index}: no clk edge in the recovery run")
        own = rise[-1] - rise[-2] if rise.size > 1 else period
        if abs(own / period - 1) > PERIOD_LIMIT:
            raise DutyError(f"band {settled.band}, seed {index}: period {1e12 * own:.1f} ps against "
                            f"{1e12 * period:.1f} ps nominal in the recovery run")
        ahead[index] = (rise[-1] + own - time[-1], own)
    return {net: float(wave[net][-1]) for net in nets}, ahead


def measure_group(c, found, cells, settled, copies, tag):
    """Start, period and duty of the first whole clk period of each copy after the hand-over."""
    lines = bias_lines(found, cells)
    for index in copies:
        lines += copy_lines(found, index, np.random.default_rng(index) if index else None)
    nets = nodes(lines)
    state, ahead = recover(c, f"recover_band{settled.band}_{tag}", lines, nets, copies, settled)

    period = 1.0 / settled.freq
    stop = PAD * period + max(wait + (own if wait < GUARD * period else 0.0) + own
                              for wait, own in ahead.values())
    clocks = [f"xs{index}.clk" for index in copies]
    name = f"samples_band{settled.band}_{tag}"

    # A copy whose period was only guessed in the recovery run can need a longer run.
    for _ in range(EXTENSIONS + 1):
        run(c, name, lambda step: deck(c, f"samples, band {settled.band}", settled.band, settled.vctrl,
                                       lines, state, step, stop, 0.0, (f"{name}.txt", clocks), copies[0]),
            min(vcobench.MAX_STEP, period / STEPS))
        wave = spice.read_wrdata(c.folder / f"{name}.txt", clocks)
        measured, short = {}, []
        for index in copies:
            try:
                starts, spans, highs = periods(wave["time"], wave[f"xs{index}.clk"], c.vdd / 2)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"band {settled.band}, seed {index}: {error}") from None
            counted = np.nonzero(starts > 0.5 * GUARD * period)[0]
            if counted.size == 0:
                short.append(index)
            else:
                measured[index] = (float(spans[counted[0]]), float(highs[counted[0]]))
        if not short:
            return measured
        stop += 0.5 * period
    raise measure.MeasureError(f"band {settled.band}, seeds {short}: no whole clk period")


def samples(c, found, cells, settled, seeds):
    """Duty of the nominal copy (xs0) and of one copy a seed, run GROUP copies a deck, the decks in
    the thread pool. The copies start from the nominal snapshot, settle at a coarse step and are
    measured over one period at STEPS a cycle."""
    before = spice_cpu()
    copies = [0, *seeds]
    groups = [[int(index) for index in group]
              for group in np.array_split(copies, int(np.ceil(len(copies) / GROUP)))]
    measured = {}
    for part in spice.each(lambda tag: measure_group(c, found, cells, settled, groups[tag], tag),
                           range(len(groups))):
        measured.update(part)
    nominal = measured[0][0]
    errors = {seed: measured[seed][0] / nominal - 1 for seed in seeds}
    off = {seed: error for seed, error in errors.items() if abs(error) > PERIOD_LIMIT}
    if off:
        raise DutyError(f"band {settled.band}: seeds {sorted(off)} run off the nominal period, "
                        f"worst by {100 * max(abs(error) for error in off.values()):.1f} %")
    return Samples(settled.band, settled.vctrl, 1.0 / nominal, measured[0][1],
                   {seed: measured[seed][1] for seed in seeds}, errors, spice_cpu() - before)


# WORST OVER BANDS

def extremes(results, seeds):
    """Lowest and highest duty (%) of each seed over the bands' samples, and the seeds that hold
    the lowest and the highest of all."""
    results = list(results)
    if not results or not seeds:
        raise DutyError("no samples")
    table = np.full((len(seeds), len(results)), np.nan)
    for column, result in enumerate(results):
        missing = [seed for seed in seeds if seed not in result.duty]
        if missing:
            raise DutyError(f"band {result.band}: no duty for seeds {missing}")
        for row, seed in enumerate(seeds):
            value = result.duty[seed]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not 0 < value < 1:
                raise DutyError(f"band {result.band}, seed {seed}: duty {value!r} is not a fraction")
            table[row, column] = 100 * value
    lows, highs = table.min(axis=1), table.max(axis=1)
    return Extremes(lows, highs, seeds[int(np.argmin(lows))], seeds[int(np.argmax(highs))])
