"""Switched periods of the phase-switching prescaler, and the windows that resimulate them."""

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waiquad.measure import MeasureError

PERIOD = 1 / 7.5e9
MODULUS = 29
PRESCALE = 4
SWITCHED = PRESCALE + 1    # input periods in the one switched period of each output cycle
SLACK = 0.25               # input periods a period may stray from its count
SOURCES = ("0", "vsup", "vdiv", "ckin")


class SpacingError(MeasureError):
    pass


def crossings(time, value, level):
    """Rising crossings of level, each placed by the cubic through the two points on either side.

    With points T/64 apart, linear interpolation moved switched periods by up to 0.03 ps against
    the cubic in a hand run at ss (schematic), more than the step error itself.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 4:
        raise SpacingError("time and value must be equal arrays of four or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise SpacingError("waveform has non-finite values or time not rising")
    above = value > 0
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        first = min(max(index - 1, 0), time.size - 4)
        points = slice(first, first + 4)
        origin, scale = time[index], time[index + 1] - time[index]
        cubic = np.polynomial.Polynomial.fit((time[points] - origin) / scale, value[points], 3,
                                             domain=[-1, 1], window=[-1, 1])
        roots = [root.real for root in cubic.roots()
                 if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if not roots:
            raise SpacingError(f"no cubic crossing between points {index} and {index + 1}")
        found.append(origin + scale * min(roots))
    return np.array(found)


def counts(edges, period=PERIOD):
    """Input periods between successive edges, and each period's departure from its count."""
    lengths = np.diff(np.asarray(edges, dtype=float)) / period
    whole = np.rint(lengths)
    if lengths.size == 0:
        raise SpacingError("fewer than two edges")
    off = np.abs(lengths - whole)
    if np.any(off > SLACK):
        worst = int(np.argmax(off))
        raise SpacingError(f"period {worst} lasts {lengths[worst]:.3f} input periods")
    return whole.astype(int)


def switched_periods(mux, fdiv, period=PERIOD, modulus=MODULUS):
    """Indices into mux of the edges that start a switched period. Every multiplexer period must
    count four or five input periods, the five coming once in each output cycle, and every fdiv
    period but the first must count the modulus. The first one ends the start-up of the divide
    by 2/3 chain and can be short."""
    cycles = counts(mux, period)
    if not set(cycles) <= {PRESCALE, SWITCHED}:
        raise SpacingError(f"multiplexer periods of {sorted(set(cycles))} input periods")
    starts = np.nonzero(cycles == SWITCHED)[0]
    between = modulus // PRESCALE
    if starts.size < 2 or np.any(np.diff(starts) != between):
        raise SpacingError(f"switched periods at {list(starts)}, one every {between} periods expected")
    if len(fdiv) < 3:
        raise SpacingError(f"{len(fdiv)} fdiv edges, three or more needed")
    modes = counts(fdiv[1:], period)
    if np.any(modes != modulus):
        raise SpacingError(f"fdiv periods of {sorted(set(modes))} input periods")
    return starts


def worst_sample(results):
    """The seed with the largest switched-period error of either sign, and the size of that
    error (s)."""
    if not results:
        raise SpacingError("no samples")
    largest = {}
    for seed, errors in results.items():
        errors = np.asarray(errors)
        if errors.dtype.kind not in "fi" or errors.shape != (PRESCALE,) or not np.all(np.isfinite(errors)):
            raise SpacingError(f"seed {seed}: {PRESCALE} finite switched-period errors expected")
        largest[seed] = float(np.max(np.abs(errors)))
    seed = max(largest, key=largest.get)
    return seed, largest[seed]


def window_span(start_edge, end_edge, lead, tail, step, period=PERIOD):
    """Start and length of a window, both whole steps, so that a window's time points fall on
    those of the whole run."""
    start = np.floor((start_edge - lead * period) / step) * step
    length = np.ceil((end_edge + tail * period - start) / step) * step
    return float(start), float(length)


def read_raw(path, names):
    """Vectors of an ngspice binary raw file of real data."""
    path = Path(path)
    if not path.exists():
        raise SpacingError(f"no raw file {path}")
    data = path.read_bytes()
    mark = b"Binary:\n"
    if mark not in data:
        raise SpacingError(f"{path} is not a binary raw file")
    end = data.index(mark) + len(mark)
    head = data[:end].decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not variables or not points or "Flags: real" not in head:
        raise SpacingError(f"{path} has no real data header")
    count, length = int(variables.group(1)), int(points.group(1))
    heads = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:")[1], re.M)
    if len(heads) != count or len(data) - end < 8 * count * length or length < 2:
        raise SpacingError(f"{path} is truncated or its header does not match")
    values = np.frombuffer(data, dtype="<f8", count=count * length, offset=end).reshape(length, count)
    columns = {name.lower(): index for index, name in enumerate(heads)}
    out = {"time": values[:, 0].copy()}
    for name in names:
        key = name.lower()
        index = columns.get(f"v({key})", columns.get(key))
        if index is None:
            raise SpacingError(f"{path}: no vector {name}")
        out[name] = values[:, index].copy()
    return out


def nodes(lines):
    """Nodes of flat element lines, bar ground and the nodes that sources hold."""
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        count = {"N": 4, "C": 2, "R": 2}.get(kind)
        if count is None:
            raise SpacingError(f"element {words[0]} is not one the windows know")
        found += [word.lower() for word in words[1:1 + count]]
    return [node for node in dict.fromkeys(found) if node not in SOURCES]


def snapshot(wave, names, at):
    """Node voltages at a time, interpolated between the run's points."""
    time = wave["time"]
    if not time[0] <= at <= time[-1]:
        raise SpacingError(f"snapshot at {at:.4g} s outside the run")
    return {name: float(np.interp(at, time, wave[name])) for name in names}


@dataclass
class Record:
    source: str
    corner: str
    wirex: float
    nominal_ps: list
    worst_ps: list
    worst_seed: int
    error_ps: float
    command: str
    netlists: dict             # digest of each netlist the bench read, by path in the tree

    def write(self, path):
        if len(self.nominal_ps) != PRESCALE or len(self.worst_ps) != PRESCALE:
            raise SpacingError("a record holds four switched periods")
        if not self.netlists:
            raise SpacingError("a record names the netlists it was benched on")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(self.__dict__, indent=1) + "\n")
