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


def window_charges(time, current, windows):
    """Charge of current over each (start, stop) window, by the trapezoid rule with the ends interpolated."""
    time, current = _finite(time, current)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time and current must be equal arrays with time ascending")
    charges = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} outside the waveform or empty")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate((np.interp([start], time, current), current[inside],
                            np.interp([stop], time, current)))
        charges.append(float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return np.array(charges)


def servoed_up(dn, time, net, window):
    """Up current of a servoed pump: dn plus the mean net current into vctrl over window, read
    with both sides on. dn is a magnitude and must be positive."""
    if not np.isfinite(dn) or dn <= 0:
        raise MeasureError("dn current is zero, of the wrong sign or not finite")
    start, stop = window
    return dn + window_charges(time, net, [window])[0] / (stop - start)


def start_time(starts, up, dn, origin, tolerance_pct):
    """Time from origin to the first pulse pair after which every pair matches.

    A pair matches when its up and dn charges differ by at most tolerance_pct of their mean and
    that mean is at least half the last pair's, so two pulses that are both still near zero do
    not count as matched. The last pair must match.
    """
    starts, up, dn = _finite(starts, up, dn)
    if not starts.shape == up.shape == dn.shape:
        raise MeasureError("pulse starts and charges differ in length")
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("pulse starts must ascend")
    final = 0.5 * (up[-1] + dn[-1])
    if up[-1] <= 0 or dn[-1] <= 0:
        raise MeasureError("the last up or dn charge is zero or of the wrong sign")
    mean = 0.5 * (up + dn)
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.where(mean > 0, 100.0 * np.abs(up - dn) / mean, np.inf)
    matched = (error <= tolerance_pct) & (mean >= 0.5 * final)
    after = starts >= origin
    if not after.any():
        raise MeasureError("no pulse pair after the origin")
    if not matched[-1]:
        raise MeasureError("up and dn charges do not match by the last pulse pair")
    unmatched = np.nonzero(after & ~matched)[0]
    first = np.nonzero(after)[0][0] if unmatched.size == 0 else unmatched[-1] + 1
    return float(starts[first] - origin)


def offset_seconds(charges, icp):
    """Mean net charge per cycle over the pump current, in seconds; the cycles must agree.

    A spread between cycles larger than a fifth of a picosecond's charge or a tenth of the
    mean means the pump had not settled, and the figure is refused.
    """
    (charges,) = _finite(charges)
    if charges.size < 2:
        raise MeasureError("two or more cycles are needed")
    if not np.isfinite(icp) or icp <= 0:
        raise MeasureError("the pump current must be positive")
    mean = float(charges.mean())
    spread = float(charges.max() - charges.min())
    if spread > max(0.2e-12 * icp, 0.1 * abs(mean)):
        raise MeasureError(f"cycle charges differ by {spread:.3g} C against a mean of {mean:.3g} C")
    return mean / icp


def time_constant(time, value, start, final, upper=0.3, lower=0.01):
    """Time constant of an exponential approach to final after start, fitted to the log of the
    remaining error between upper and lower fractions of the error at start."""
    time, value = _finite(time, value)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal arrays of three or more points")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start outside the waveform")
    error = np.abs(value - final)
    initial = float(np.interp(start, time, error))
    if initial <= 0:
        raise MeasureError("no step to settle from")
    if error[-1] > lower * initial:
        raise MeasureError("the waveform does not settle below the lower bound")
    band = (time >= start) & (error <= upper * initial) & (error >= lower * initial)
    if np.count_nonzero(band) < 5:
        raise MeasureError("too few points between the fit bounds")
    slope = np.polyfit(time[band], np.log(error[band]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay")
    return float(-1.0 / slope)
