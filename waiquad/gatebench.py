"""Pulses and runts at the clock spine around each edge of the buffer's gate."""

from dataclasses import dataclass

import numpy as np

from waiquad import measure

PROMINENCE = 0.002                           # of vdd; a smaller bump is solver noise, not a runt
SAME_PLACE = 0.5                             # of a walk step; closer placements count once
STEP_SLACK = 0.05                            # of a walk step, on the gap between neighbours


@dataclass
class Placement:
    opening: bool
    time: float                              # s, gate through mid-supply
    phase: float                             # s after tap's last rising edge
    high: float                              # narrowest high pulse at the spine, s (nan: none)
    low: float                               # narrowest low pulse, s (nan: none)
    runt: float                              # highest runt, fraction of vdd (0: none)


def pulses(time, clk, level):
    """Start, width and polarity (True for high) of every whole pulse between mid-supply crossings."""
    rise = measure.crossings(time, clk, level, True)
    fall = measure.crossings(time, clk, level, False)
    edges = np.concatenate([rise, fall])
    rising = np.concatenate([np.ones(rise.size, bool), np.zeros(fall.size, bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    return edges[:-1], np.diff(edges), rising[:-1]


def runts(time, clk, vdd, level):
    """Peak time and height (fraction of vdd, from the rail) of the highest runt in each stretch
    between mid-supply crossings. A runt is a rise from a low stretch (or a dip from a high one)
    that turns back before mid-supply, so the monotonic approach to the next edge never counts."""
    time, clk = np.asarray(time, float), np.asarray(clk, float)
    above = clk > level
    bounds = np.concatenate([[0], np.nonzero(above[1:] != above[:-1])[0] + 1, [clk.size]])
    peaks, heights = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        height = (vdd - clk[first:last] if above[first] else clk[first:last]) / vdd
        floor = np.maximum(np.minimum.accumulate(height), np.minimum.accumulate(height[::-1])[::-1])
        bump = height - floor >= PROMINENCE
        if np.any(bump):
            top = np.argmax(np.where(bump, height, -np.inf))
            peaks.append(time[first + top])
            heights.append(height[top])
    return np.array(peaks), np.array(heights)


def sweep(time, clk, tap, gate, vdd, start, stop):
    """One placement for each gate edge from start to stop: its phase in tap's period, the
    narrowest of the pulses that overlap the span from that edge to the next gate edge, and the
    highest runt in that span. The spine's last pulse can end just after gate's edge, so a pulse
    is counted by overlap, not by where it starts."""
    level = vdd / 2
    opens = measure.crossings(time, gate, level, True)
    closes = measure.crossings(time, gate, level, False)
    edges = np.concatenate([opens, closes])
    opening = np.concatenate([np.ones(opens.size, bool), np.zeros(closes.size, bool)])
    order = np.argsort(edges)
    edges, opening = edges[order], opening[order]
    ends = np.append(edges[1:], time[-1])
    taps = measure.crossings(time, tap, level, True)
    starts, widths, high = pulses(time, clk, level)
    peaks, heights = runts(time, clk, vdd, level)

    found = []
    for edge, end, kind in zip(edges, ends, opening):
        if not start <= edge < stop:
            continue
        before = taps[taps <= edge]
        if before.size == 0:
            raise measure.MeasureError(f"gate edge at {1e9 * edge:.3f} ns comes before any tap edge")
        inside = (starts < end) & (starts + widths > edge)
        narrow = [float(np.min(widths[inside & (high == polarity)], initial=np.inf)) for polarity in (True, False)]
        if not np.isfinite(narrow[0] if kind else narrow[1]):
            raise measure.MeasureError(f"gate {'opening' if kind else 'closing'} at {1e9 * edge:.3f} ns: "
                                       f"no whole {'high' if kind else 'low'} pulse at the spine before the next gate edge")
        runt = heights[(peaks >= edge) & (peaks < end)]
        found.append(Placement(bool(kind), float(edge), float(edge - before[-1]),
                               *(value if np.isfinite(value) else np.nan for value in narrow),
                               float(runt.max(initial=0.0))))
    if not found:
        raise measure.MeasureError("no gate edge in the counted span")
    return found


def placements(phases, period, step):
    """Placements in the longest chain, around the period, whose neighbours lie at most one walk
    step apart. A chain that closes on itself covers the whole period."""
    phases = np.sort(np.mod(np.asarray(phases, float), period))
    if phases.size == 0:
        return 0
    kept = [phases[0]]
    for phase in phases[1:]:
        if phase - kept[-1] >= SAME_PLACE * step:
            kept.append(phase)
    if len(kept) > 1 and kept[0] + period - kept[-1] < SAME_PLACE * step:
        kept.pop()
    kept = np.array(kept)
    wide = np.diff(np.append(kept, kept[0] + period)) > (1 + STEP_SLACK) * step
    if not np.any(wide):
        return kept.size
    wide = np.roll(wide, -(int(np.argmax(wide)) + 1))
    longest = run = 0
    for gap in wide:
        run = 0 if gap else run + 1
        longest = max(longest, run)
    return longest + 1


def worst(found, opening=None):
    """Narrowest pulse (s) and highest runt (fraction of vdd) over the placements of one kind or both."""
    chosen = [one for one in found if opening is None or one.opening == opening]
    if not chosen:
        raise measure.MeasureError("no placements of that kind")
    narrow = np.nanmin([[one.high, one.low] for one in chosen])
    return float(narrow), max(one.runt for one in chosen)
