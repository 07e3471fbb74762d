"""Measurements for the pump benches: current matching, PFD pulses, settling and leakage."""

import numpy as np

from waiquad.measure import MeasureError, crossings


def _finite(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("empty or non-finite input")
        out.append(array)
    return out


def mismatch_pct(up, dn):
    """Signed worst of (up - dn) over their mean, in percent. Both currents are magnitudes and must be positive."""
    up, dn = _finite(up, dn)
    if up.shape != dn.shape:
        raise MeasureError("up and dn currents differ in length")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pump current is zero or of the wrong sign")
    error = 200.0 * (up - dn) / (up + dn)
    return float(error[np.argmax(np.abs(error))])


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    (values,) = _finite(values)
    return float(values[np.argmax(np.abs(values))])


def pulses(time, value, level):
    """(start, width) of each complete high pulse, rising edge to the next falling edge."""
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    out = []
    for start in rise:
        later = fall[fall > start]
        if later.size:
            out.append((float(start), float(later[0] - start)))
    return out


def pulses_in(time, value, level, start, stop):
    """Pulses whose rising edge falls in [start, stop)."""
    return [pulse for pulse in pulses(time, value, level) if start <= pulse[0] < stop]


def paired_skew(first, second, window):
    """Worst signed difference second - first over edges paired within window. Every edge must find its pair."""
    first, second = _finite(first, second)
    if first.size != second.size:
        raise MeasureError(f"{first.size} edges against {second.size}")
    difference = second - first
    if np.any(np.abs(difference) > window):
        raise MeasureError("edges do not pair within the window")
    return worst_abs(difference)


def settle_time(time, value, start, tolerance, final=None):
    """Time from start until value stays within tolerance of final (its last sample by default)."""
    time, value = _finite(time, value)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal arrays of three or more points")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start outside the waveform")
    final = value[-1] if final is None else final
    inside = time >= start
    outside = np.nonzero(inside & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= time.size - 2:
        raise MeasureError("never settles within the waveform")
    return float(time[last + 1] - start)


def sample(time, value, at):
    """Values interpolated at the given times, which must lie inside the waveform."""
    time, value = _finite(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, value)
