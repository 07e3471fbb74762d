import numpy as np

from waiquad.measure import MeasureError


class CountError(MeasureError):
    pass


def _edges(values, name, least):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise CountError(f"{name}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise CountError(f"{name}: edges must be finite and strictly increasing")
    return edges


def cycle_counts(input_edges, output_edges, slack=0.25):
    """Input cycles in each period between successive output rising edges.

    Each output edge is placed on the input cycle scale by interpolating between the input
    edges around it, so a fixed delay from input to output cancels. A period that is not
    within slack of a whole number of input cycles raises.
    """
    inputs = _edges(input_edges, "input", 3)
    outputs = _edges(output_edges, "output", 2)
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise CountError("output edges lie outside the input record")
    position = np.interp(outputs, inputs, np.arange(inputs.size))
    lengths = np.diff(position)
    counts = np.rint(lengths)
    off = np.abs(lengths - counts)
    if np.any(off > slack):
        worst = int(np.argmax(off))
        raise CountError(f"period {worst} lasts {lengths[worst]:.2f} input cycles")
    if np.any(counts < 1):
        raise CountError("two output edges within one input cycle")
    return counts.astype(int)


def wrong_periods(counts, moduli):
    """Periods that break the modulus sequence, which must change once from each modulus to the next.

    A period is right when it equals the current modulus or a later one, which then becomes
    current. Every modulus passed over or never reached counts as one wrong period.
    """
    counts = [int(count) for count in counts]
    moduli = [int(modulus) for modulus in moduli]
    if not counts or not moduli:
        raise CountError("no periods or no moduli")
    current = 0
    wrong = 0
    for count in counts:
        if count == moduli[current]:
            continue
        later = [index for index in range(current + 1, len(moduli)) if moduli[index] == count]
        if later:
            wrong += later[0] - current - 1
            current = later[0]
        else:
            wrong += 1
    return wrong + len(moduli) - 1 - current


def modulus_changes(first_edge, period, moduli, margin=4):
    """Times to set each next modulus and the time to stop, from the first output edge measured.

    Each modulus runs two periods. The next one is set in the middle of the first of them, so it
    is launched on the edge that starts the second and takes over one period later. The run stops
    margin input periods after the edge that ends the last modulus's first period.
    """
    moduli = [int(modulus) for modulus in moduli]
    if not moduli or min(moduli) < 1:
        raise CountError("moduli must be whole numbers of input periods")
    if not (np.isfinite(first_edge) and np.isfinite(period)) or first_edge < 0 or period <= 0:
        raise CountError("first edge and period must be finite, the period positive")
    start = first_edge
    changes = []
    for modulus in moduli[:-1]:
        changes.append(start + modulus / 2 * period)
        start += 2 * modulus * period
    return changes, start + (moduli[-1] + margin) * period


def tap_voltages(taps, sels):
    """Preset voltages at the given sels, from the eight tap voltages of sel 0 to 7."""
    volts = np.asarray(taps, dtype=float)
    if volts.shape != (8,) or not np.all(np.isfinite(volts)):
        raise CountError("need eight finite tap voltages, sel 0 to 7")
    if not np.all(np.diff(volts) > 0):
        raise CountError("tap voltages must rise with sel")
    if any(sel not in range(8) for sel in sels):
        raise CountError(f"sel outside 0 to 7 in {sels}")
    return tuple(float(volts[sel]) for sel in sels)


def drive_span(frequencies, below, above):
    """Lowest and highest input frequencies of the divider runs: the lowest ring frequency that
    calibration drives divided by below, and the highest multiplied by above."""
    drives = np.asarray(frequencies, dtype=float)
    if drives.ndim != 1 or drives.size < 2:
        raise CountError("need two or more drive frequencies")
    if not np.all(np.isfinite(drives)) or not np.all(drives > 0):
        raise CountError("drive frequencies must be finite and positive")
    if not (below >= 1 and above >= 1):
        raise CountError("margins must be 1 or more")
    return float(drives.min() / below), float(drives.max() * above)
