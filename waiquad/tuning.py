"""Reductions of measured oscillator tuning curves, one curve a band from band 0 upwards."""

import numpy as np


class TuningError(ValueError):
    pass


def _curves(curves):
    """Checked copy of the curves as (vctrl, frequency) float arrays."""
    if curves is None or len(curves) < 1:
        raise TuningError("no tuning curves")
    checked = []
    for band, pair in enumerate(curves):
        try:
            volts, freqs = pair
            volts = np.asarray(volts, dtype=float)
            freqs = np.asarray(freqs, dtype=float)
        except (TypeError, ValueError) as error:
            raise TuningError(f"band {band}: not a (vctrl, frequency) pair") from error
        if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
            raise TuningError(f"band {band}: vctrl and frequency must be equal 1-D arrays of two or more points")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
            raise TuningError(f"band {band}: non-finite values")
        if np.any(np.diff(volts) <= 0):
            raise TuningError(f"band {band}: vctrl must rise monotonically")
        if np.any(freqs <= 0):
            raise TuningError(f"band {band}: frequencies must be positive")
        checked.append((volts, freqs))
    return checked


def _window(volts, freqs, low, high):
    """Frequencies at the window ends, interpolated; the window must lie inside the sweep."""
    if not low < high:
        raise TuningError("window must have low < high")
    if low < volts[0] - 1e-9 or high > volts[-1] + 1e-9:
        raise TuningError("window reaches outside the swept vctrl")
    return np.interp(low, volts, freqs), np.interp(high, volts, freqs)


def fmin(curves, low, high):
    """Lowest frequency within the window over every band."""
    return min(float(_window(v, f, low, high)[0]) for v, f in _curves(curves))


def fmax(curves, low, high):
    """Highest frequency within the window over every band."""
    return max(float(_window(v, f, low, high)[1]) for v, f in _curves(curves))


def overlaps(curves, low, high):
    """Overlap of each band with the next, in percent of the lower band's top frequency."""
    ends = [_window(v, f, low, high) for v, f in _curves(curves)]
    if len(ends) < 2:
        raise TuningError("overlap needs two or more bands")
    return np.array([100.0 * (top - ends[band + 1][0]) / top for band, (_, top) in enumerate(ends[:-1])])


def overlap_min(curves, low, high):
    return float(np.min(overlaps(curves, low, high)))


def tuning_ranges(curves, low, high):
    """Tuning of each band over the window, in percent of its bottom frequency."""
    ends = [_window(v, f, low, high) for v, f in _curves(curves)]
    return np.array([100.0 * (top / bottom - 1.0) for bottom, top in ends])


def tuning_min(curves, low, high):
    return float(np.min(tuning_ranges(curves, low, high)))


def slope_ratios(volts, freqs, low, high, taps, span=0.6):
    """Local slope between adjacent points in the middle span of the window, over the slope between the trim taps."""
    (volts, freqs), = _curves([(volts, freqs)])
    below, above = taps
    if not low <= below < above <= high:
        raise TuningError("trim taps must lie inside the window in rising order")
    width = high - low
    start = low + 0.5 * (1.0 - span) * width
    stop = high - 0.5 * (1.0 - span) * width
    f_below, f_above = np.interp([below, above], volts, freqs)
    trim = (f_above - f_below) / (above - below)
    if trim <= 0:
        raise TuningError("frequency does not rise between the trim taps")
    inside = [i for i in range(volts.size - 1) if volts[i] >= start - 1e-9 and volts[i + 1] <= stop + 1e-9]
    if not inside:
        raise TuningError("no pair of points inside the middle of the window")
    local = np.array([(freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i]) for i in inside])
    return local / trim


def slope_ratio_worst(curves, low, high, taps, span=0.6):
    """Ratio of local to trim slope farthest from 1 over every band."""
    worst = None
    for volts, freqs in _curves(curves):
        for ratio in slope_ratios(volts, freqs, low, high, taps, span):
            if worst is None or abs(ratio - 1.0) > abs(worst - 1.0):
                worst = float(ratio)
    return worst


def band_for(curves, low, high, target):
    """Band whose window reaches the target frequency with the target nearest its centre frequency."""
    best = None
    for band, (volts, freqs) in enumerate(_curves(curves)):
        bottom, top = _window(volts, freqs, low, high)
        if not bottom <= target <= top:
            continue
        centre = np.interp(0.5 * (low + high), volts, freqs)
        distance = abs(np.log(target / centre))
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise TuningError(f"no band reaches {target:g}")
    return best[0]


def crossing(volts, freqs, target):
    """vctrl at which a rising curve reaches the target, and the local slope there."""
    (volts, freqs), = _curves([(volts, freqs)])
    if np.any(np.diff(freqs) <= 0):
        raise TuningError("curve does not rise monotonically")
    if not freqs[0] <= target <= freqs[-1]:
        raise TuningError(f"curve does not reach {target:g}")
    i = min(int(np.searchsorted(freqs, target)), freqs.size - 1)
    i = max(i, 1)
    slope = (freqs[i] - freqs[i - 1]) / (volts[i] - volts[i - 1])
    return float(np.interp(target, freqs, volts)), float(slope)


def centre_frequencies(curves, low, high):
    """Frequency of each band at the middle of the window."""
    checked = _curves(curves)
    middle = 0.5 * (low + high)
    for volts, freqs in checked:
        _window(volts, freqs, low, high)
    return np.array([float(np.interp(middle, volts, freqs)) for volts, freqs in checked])


def band_steps(curves, low, high):
    """Step from each band to the next at the middle of the window, in percent of the lower band."""
    centre = centre_frequencies(curves, low, high)
    if centre.size < 2:
        raise TuningError("band steps need two or more bands")
    return 100.0 * (centre[1:] / centre[:-1] - 1.0)


def tuning_max(curves, low, high):
    return float(np.max(tuning_ranges(curves, low, high)))


def drift_room(curves, low, high, target, span=0.1, count=21):
    """Least room between the lock point and the ends of the band that band search keeps, in percent
    of the target, below and above, over centre taps within span of the window's width from its middle.
    Band search keeps the band whose frequency at the tap is nearest the target."""
    checked = _curves(curves)
    if not target > 0:
        raise TuningError("target must be positive")
    ends = [_window(volts, freqs, low, high) for volts, freqs in checked]
    middle, width = 0.5 * (low + high), high - low
    below = above = None
    for tap in np.linspace(middle - span * width, middle + span * width, count):
        at_tap = [np.interp(tap, volts, freqs) for volts, freqs in checked]
        band = int(np.argmin([abs(np.log(freq / target)) for freq in at_tap]))
        bottom, top = ends[band]
        room_below = 100.0 * (1.0 - bottom / target)
        room_above = 100.0 * (top / target - 1.0)
        below = room_below if below is None else min(below, room_below)
        above = room_above if above is None else min(above, room_above)
    return float(below), float(above)
