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


def filter_charges(time, vctrl, vz, c1, c2, samples):
    """Charge added to the loop filter between successive sample times, C1 on vz and C2 on vctrl."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    values = [np.asarray(v, dtype=float) for v in (vctrl, vz)]
    if any(v.shape != time.shape for v in values) or time.size < 2:
        raise MeasureError("time, vctrl and vz must be equal arrays")
    if not all(np.all(np.isfinite(v)) for v in values) or not c1 > 0 or not c2 > 0:
        raise MeasureError("non-finite waveform or a capacitance that is not positive")
    if samples.size < 2 or np.any(np.diff(samples) <= 0):
        raise MeasureError("need two or more rising sample times")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError("sample time outside the waveform")
    charge = c1 * np.interp(samples, time, values[1]) + c2 * np.interp(samples, time, values[0])
    return np.diff(charge)


def wrong_sign_corrections(errors, charges, dead_zone):
    """Cycles checked and cycles whose filter charge has the wrong sign for their phase error.

    A positive error (fdiv late) must add charge. Cycles with |error| within the dead zone, where
    the static offset may rule, are not checked.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("one charge per phase error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite phase error or charge")
    checked = np.abs(errors) > dead_zone
    wrong = checked & (np.sign(charges) != np.sign(errors))
    return int(np.count_nonzero(checked)), int(np.count_nonzero(wrong))


def latest_delay(input_edges, output_edges):
    """Median time from each output edge back to the latest input edge before it."""
    inputs = _edges(input_edges, "input")
    outputs = _edges(output_edges, "output")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise MeasureError("no output edge after the first input edge")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    return float(np.median(outputs - before))


def response_error_pct(measured, modelled, step):
    """Largest |measured - modelled| over the response, in percent of the step, cycle by cycle."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or measured.shape != modelled.shape:
        raise MeasureError("measured and modelled responses must be equal arrays of two or more cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))) or step == 0:
        raise MeasureError("non-finite response or a zero step")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(step))


def settled_time(times, errors, tolerance, static, cycles=16):
    """Time from the first edge after which the phase error stays within tolerance of zero, or,
    for a loop that settles beyond it, within static of its mean over the last cycles. None while
    the error still moves by more than static over the last cycles."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"fewer than {cycles} phase errors")
    try:
        return settling_time(times, errors, tolerance)
    except MeasureError:
        pass
    try:
        return settling_time(times, errors - np.mean(errors[-cycles:]), static)
    except MeasureError:
        return None


def worst_figure(figures):
    """Name and value of the largest of named figures; every figure must be there and finite."""
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    values = {}
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {name} is missing or not finite")
        values[name] = float(value)
    name = max(values, key=values.get)
    return name, values[name]
