"""Edge and period measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform has non-finite values or time running backwards")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty(time, value, level, skip=2):
    """Mean share of each period spent above level, from rising edge to rising edge."""
    rise = crossings(time, value, level, True)[skip:]
    fall = crossings(time, value, level, False)
    if rise.size < 3:
        raise MeasureError("too few cycles for duty")
    highs = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise MeasureError("not one falling edge within a period")
        highs.append((inside[0] - start) / (end - start))
    return float(np.mean(highs))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; current is the source's branch current (negative when supplying)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(-vdd * np.mean(np.interp(grid, time, current)))


def phase_errors(reference_edges, divided_edges):
    """Divided edge minus nearest reference edge, one value per reference edge that has a divided edge within half a period."""
    ref = np.asarray(reference_edges, dtype=float)
    div = np.asarray(divided_edges, dtype=float)
    if ref.size < 2 or div.size < 1:
        raise MeasureError("too few edges for phase error")
    half = 0.5 * np.median(np.diff(ref))
    errors = []
    for edge in ref:
        near = div[np.abs(div - edge) < half]
        if near.size == 1:
            errors.append(near[0] - edge)
        elif near.size > 1:
            raise MeasureError("two divided edges within one reference period")
    return np.array(errors)


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must be finite and strictly increasing")
    return edges


def paired_phase_errors(reference_edges, divided_edges, start, stop):
    """Divided edge minus reference edge, paired in order from start, one value per reference edge.

    Pairing in order makes a slipped or missing divided edge show as an error of a period or more.
    A reference edge whose divided edge has not come by stop gets stop minus its own time, a lower
    bound. Reference edges later than half a period before stop are left out.
    """
    ref = _edges(reference_edges, "reference")
    div = _edges(divided_edges, "divided")
    ref = ref[ref >= start]
    div = div[div >= start]
    if ref.size < 3:
        raise MeasureError("fewer than three reference edges after start")
    period = float(np.median(np.diff(ref)))
    ref = ref[ref <= stop - period / 2]
    if div.size == 0:
        raise MeasureError("no divided edge after start")
    errors = np.empty(ref.size)
    count = min(ref.size, div.size)
    errors[:count] = div[:count] - ref[:count]
    errors[count:] = stop - ref[count:]
    return ref, errors


def settling_time(times, errors, tolerance):
    """Time from the first edge to the first edge after which every |error| stays within tolerance."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("times and errors must be equal finite arrays")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        raise MeasureError("phase error never settles within the tolerance")
    return float(times[outside[-1] + 1] - times[0])


def residual(errors, cycles=16):
    """Largest |phase error| over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors)):
        raise MeasureError(f"fewer than {cycles} finite phase errors")
    return float(np.max(np.abs(errors[-cycles:])))


def last_cycles(reference_edges, cycles, stop):
    """Window of the last whole reference cycles that end by stop."""
    ref = _edges(reference_edges, "reference")
    ref = ref[ref <= stop]
    if ref.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles} whole reference cycles")
    return float(ref[-cycles - 1]), float(ref[-1])
