import numpy as np
import pytest

from waiquad import gatebench, measure

VDD = 0.7
PERIOD = 100e-12
RAMP = 4e-12
TIMES = np.arange(0, 2e-9, 0.1e-12)


def trace(steps, start=0.0):
    """Piecewise-linear wave from (time, level) steps, each a ramp of RAMP from the level before."""
    points, values, level = [0.0], [start], start
    for time, target in steps:
        points += [time - RAMP / 2, time + RAMP / 2]
        values += [level, target]
        level = target
    points.append(TIMES[-1])
    values.append(level)
    return np.interp(TIMES, points, values)


def clock(first=0.0, stop=2e-9):
    """tap: rises at first + k PERIOD, falls half a period later."""
    steps = []
    for rise in np.arange(first, stop - PERIOD, PERIOD):
        steps += [(rise + 10e-12, VDD), (rise + 10e-12 + PERIOD / 2, 0.0)]
    return trace(steps)


def test_pulses_give_widths_and_polarity():
    clk = trace([(100e-12, VDD), (150e-12, 0.0), (200e-12, VDD), (230e-12, 0.0)])
    starts, widths, high = gatebench.pulses(TIMES, clk, VDD / 2)
    assert starts == pytest.approx([100e-12, 150e-12, 200e-12], abs=0.05e-12)
    assert widths == pytest.approx([50e-12, 50e-12, 30e-12], abs=0.05e-12)
    assert list(high) == [True, False, True]


def test_runt_that_turns_back_is_found_and_edges_are_not():
    clk = trace([(100e-12, VDD), (150e-12, 0.0), (300e-12, 0.2 * VDD), (320e-12, 0.0), (500e-12, VDD)])
    peaks, heights = gatebench.runts(TIMES, clk, VDD, VDD / 2)
    assert heights.size == 1
    assert heights[0] == pytest.approx(0.2, abs=1e-3)
    assert 300e-12 <= peaks[0] <= 320e-12


def test_dip_from_a_high_stretch_counts_from_vdd():
    clk = trace([(100e-12, VDD), (300e-12, 0.9 * VDD), (320e-12, VDD), (500e-12, 0.0)])
    _, heights = gatebench.runts(TIMES, clk, VDD, VDD / 2)
    assert heights == pytest.approx([0.1], abs=1e-3)


def test_noise_below_the_prominence_is_no_runt():
    clk = trace([(100e-12, VDD), (150e-12, 0.0)]) + 0.4 * gatebench.PROMINENCE * VDD * np.sin(TIMES / 7e-12)
    _, heights = gatebench.runts(TIMES, clk, VDD, VDD / 2)
    assert heights.size == 0


def gated_run():
    """Spine gated by hand: gate opens at 315 ps (tap rises at 310 ps), the first pulse is cut to
    30 ps; gate closes at 735 ps and leaves a runt of 15 % at the tap edge that follows. The last
    opening, past the counted span, ends the low pulse of the closing before it."""
    tap = clock()
    gate = trace([(315e-12, VDD), (735e-12, 0.0), (1115e-12, VDD), (1545e-12, 0.0), (1815e-12, VDD)])
    clk = trace([(330e-12, VDD), (360e-12, 0.0),
                 (410e-12, VDD), (460e-12, 0.0), (510e-12, VDD), (560e-12, 0.0),
                 (610e-12, VDD), (660e-12, 0.0), (710e-12, VDD), (760e-12, 0.0),
                 (810e-12, 0.15 * VDD), (820e-12, 0.0),
                 (1210e-12, VDD), (1260e-12, 0.0), (1310e-12, VDD), (1360e-12, 0.0),
                 (1410e-12, VDD), (1460e-12, 0.0), (1510e-12, VDD), (1560e-12, 0.0),
                 (1910e-12, VDD)])
    return tap, gate, clk


def test_sweep_finds_each_placement_its_phase_pulses_and_runt():
    tap, gate, clk = gated_run()
    found = gatebench.sweep(TIMES, clk, tap, gate, VDD, 200e-12, 1.6e-9)
    assert [one.opening for one in found] == [True, False, True, False]
    assert [one.phase for one in found] == pytest.approx([5e-12, 25e-12, 5e-12, 35e-12], abs=0.1e-12)
    first = found[0]
    assert first.high == pytest.approx(30e-12, abs=0.1e-12)
    assert first.low == pytest.approx(50e-12, abs=0.1e-12)
    assert found[1].runt == pytest.approx(0.15, abs=1e-3)
    assert found[1].high == pytest.approx(50e-12, abs=0.1e-12)   # the last pulse overlaps the closing
    assert found[2].high == pytest.approx(50e-12, abs=0.1e-12)
    narrow, runt = gatebench.worst(found)
    assert narrow == pytest.approx(30e-12, abs=0.1e-12)
    assert runt == pytest.approx(0.15, abs=1e-3)
    assert gatebench.worst(found, opening=False)[0] == pytest.approx(50e-12, abs=0.1e-12)


def test_edges_outside_the_counted_span_are_left_out():
    tap, gate, clk = gated_run()
    found = gatebench.sweep(TIMES, clk, tap, gate, VDD, 1e-9, 1.6e-9)
    assert [one.opening for one in found] == [True, False]


def test_opening_that_passes_no_pulse_fails():
    tap, gate, _ = gated_run()
    with pytest.raises(measure.MeasureError):
        gatebench.sweep(TIMES, np.zeros(TIMES.size), tap, gate, VDD, 200e-12, 1.6e-9)


def test_placements_cover_the_period_at_the_walk_step():
    period, step = 133.33e-12, 2e-12
    whole = np.arange(67) * step + 0.3e-12
    assert gatebench.placements(whole + 5 * period, period, step) == 67
    assert gatebench.placements(np.append(whole, whole + 0.01e-12), period, step) == 67
    holed = np.delete(whole, [20, 21])
    assert gatebench.placements(holed, period, step) == 65       # the chain runs on round the period
    assert gatebench.placements(whole[:34], period, step) == 34
    assert gatebench.placements([], period, step) == 0
