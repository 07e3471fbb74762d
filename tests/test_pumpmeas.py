import numpy as np
import pytest

from waiquad import pumpmeas
from waiquad.measure import MeasureError


# MISMATCH

def test_mismatch_keeps_the_worst_with_its_sign():
    up = np.array([10.0, 10.0, 10.0])
    dn = np.array([10.0, 9.8, 10.3])
    assert pumpmeas.mismatch_pct(up, dn) == pytest.approx(-2.9557, abs=1e-3)
    assert pumpmeas.mismatch_pct(dn, up) == pytest.approx(2.9557, abs=1e-3)


def test_mismatch_refuses_a_current_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        pumpmeas.mismatch_pct([10.0, 10.0], [-10.0, -10.0])


@pytest.mark.parametrize("up, dn", [([], []), ([10.0, np.nan], [10.0, 10.0]), ([10.0], [10.0, 10.0])])
def test_mismatch_refuses_garbled_input(up, dn):
    with pytest.raises(MeasureError):
        pumpmeas.mismatch_pct(up, dn)


def test_worst_abs_in_both_orders():
    assert pumpmeas.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert pumpmeas.worst_abs([-1.0, 3.0, -2.0]) == 3.0


# PULSES AND EDGES

def square(widths, period=1e-9, edge=10e-12):
    time, value = [0.0], [0.0]
    for k, width in enumerate(widths):
        start = (k + 1) * period
        time += [start, start + edge, start + edge + width, start + 2 * edge + width]
        value += [0.0, 1.0, 1.0, 0.0]
    time.append((len(widths) + 1) * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_pulse_widths():
    time, value = square([50e-12, 40e-12])
    found = pumpmeas.pulses(time, value, 0.5)
    assert [width for _, width in found] == pytest.approx([60e-12, 50e-12], abs=1e-15)
    assert found[0][0] == pytest.approx(1e-9 + 5e-12, abs=1e-15)
    assert len(pumpmeas.pulses_in(time, value, 0.5, 1.5e-9, 3e-9)) == 1


def test_paired_skew_in_both_orders():
    first = [1e-9, 2e-9, 3e-9]
    second = [1.001e-9, 2.002e-9, 2.999e-9]
    assert pumpmeas.paired_skew(first, second, 20e-12) == pytest.approx(2e-12, abs=1e-16)
    assert pumpmeas.paired_skew(second, first, 20e-12) == pytest.approx(-2e-12, abs=1e-16)


def test_paired_skew_refuses_unpaired_edges():
    with pytest.raises(MeasureError):
        pumpmeas.paired_skew([1e-9, 2e-9], [1e-9], 20e-12)
    with pytest.raises(MeasureError):
        pumpmeas.paired_skew([1e-9], [1.1e-9], 20e-12)


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 200001)
    value = 0.35 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 10e-9))
    settle = pumpmeas.settle_time(time, value, 10e-9, 1e-3, 0.35)
    assert settle == pytest.approx(10e-9 * np.log(350), abs=0.05e-9)


def test_settle_time_refuses_a_ramp_and_a_bad_start():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        pumpmeas.settle_time(time, time * 1e7, 0.0, 1e-3, 2.0)
    with pytest.raises(MeasureError):
        pumpmeas.settle_time(time, np.zeros_like(time), 200e-9, 1e-3)


def test_sample_inside_only():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    assert pumpmeas.sample(time, value, [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(MeasureError):
        pumpmeas.sample(time, value, 3.0)


# PULSE CHARGE AND START-UP

def test_window_charges_of_a_constant_and_a_triangle():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([2e-6, 2e-6, 0.0, 4e-6, 0.0])
    charges = pumpmeas.window_charges(time, current, [(0.0, 1e-9), (2e-9, 4e-9), (0.5e-9, 1.5e-9)])
    assert charges == pytest.approx([2e-15, 4e-15, 1.75e-15], rel=1e-9)


def test_window_charges_keeps_the_sign():
    time = np.linspace(0.0, 1e-9, 11)
    charges = pumpmeas.window_charges(time, -3e-6 * np.ones_like(time), [(0.0, 1e-9)])
    assert charges[0] == pytest.approx(-3e-15, rel=1e-9)


@pytest.mark.parametrize("time, current, windows", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [(0.5, 2.5)]),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [(1.5, 0.5)]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], [(0.0, 1.0)]),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], [(0.0, 1.0)]),
    ([0.0, 1.0, 2.0], [1.0, 1.0], [(0.0, 1.0)]),
    ([], [], [(0.0, 1.0)]),
])
def test_window_charges_refuses_garbled_input(time, current, windows):
    with pytest.raises(MeasureError):
        pumpmeas.window_charges(time, current, windows)


def test_servoed_up_adds_the_net_current_with_its_sign():
    time = np.linspace(0.0, 1e-9, 101)
    net = np.where(time < 0.5e-9, 5e-6, 2e-7)
    # the switch transient before the window is left out
    assert pumpmeas.servoed_up(10e-6, time, net, (0.6e-9, 0.9e-9)) == pytest.approx(10.2e-6, rel=1e-6)
    assert pumpmeas.servoed_up(10e-6, time, -net, (0.6e-9, 0.9e-9)) == pytest.approx(9.8e-6, rel=1e-6)
    assert pumpmeas.servoed_up(20e-6, time, net, (0.6e-9, 0.9e-9)) == pytest.approx(20.2e-6, rel=1e-6)


@pytest.mark.parametrize("dn, window", [(-10e-6, (0.6e-9, 0.9e-9)), (np.nan, (0.6e-9, 0.9e-9)),
                                        (10e-6, (0.6e-9, 1.2e-9))])
def test_servoed_up_refuses_garbled_input(dn, window):
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        pumpmeas.servoed_up(dn, time, np.zeros_like(time), window)


STARTS = np.arange(8) * 4e-9 + 0.5e-9


def test_start_time_waits_for_the_last_mismatch():
    up = np.full(8, 16.0)
    dn = np.array([0.0, 0.1, 8.0, 15.5, 15.8, 16.1, 16.0, 16.0])
    # 15.5 is 3.2 % off and 15.8 is 1.3 % off, so the pump matches from the fifth pair
    assert pumpmeas.start_time(STARTS, up, dn, 2e-9, 2.0) == pytest.approx(14.5e-9, abs=1e-15)
    assert pumpmeas.start_time(STARTS, dn, up, 2e-9, 2.0) == pytest.approx(14.5e-9, abs=1e-15)
    assert pumpmeas.start_time(STARTS, up, dn, 2e-9, 10.0) == pytest.approx(10.5e-9, abs=1e-15)


def test_start_time_of_a_pump_matched_at_once():
    up = np.array([0.0, 16.0, 16.0, 16.0, 16.0, 16.0, 16.0, 16.0])
    dn = np.array([0.0, 16.1, 16.0, 16.0, 16.0, 16.0, 16.0, 16.0])
    assert pumpmeas.start_time(STARTS, up, dn, 2e-9, 2.0) == pytest.approx(2.5e-9, abs=1e-15)


def test_start_time_does_not_count_two_empty_pulses_as_matched():
    up = np.array([0.01, 0.01, 3.0, 16.0, 16.0, 16.0, 16.0, 16.0])
    dn = np.array([0.01, 0.01, 3.0, 16.0, 16.0, 16.0, 16.0, 16.0])
    assert pumpmeas.start_time(STARTS, up, dn, 0.0, 2.0) == pytest.approx(12.5e-9, abs=1e-15)


def test_start_time_refuses_a_pump_that_never_matches():
    up = np.full(8, 16.0)
    dn = np.array([0.0, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0])
    with pytest.raises(MeasureError):
        pumpmeas.start_time(STARTS, up, dn, 0.0, 2.0)
    with pytest.raises(MeasureError):
        pumpmeas.start_time(STARTS, up, -up, 0.0, 2.0)


@pytest.mark.parametrize("starts, up, dn, origin", [
    (STARTS[:7], np.ones(8), np.ones(8), 0.0),
    (STARTS[::-1], np.ones(8), np.ones(8), 0.0),
    (STARTS, np.r_[np.ones(7), np.nan], np.ones(8), 0.0),
    (STARTS, np.ones(8), np.ones(8), 1e-6),
    ([], [], [], 0.0),
])
def test_start_time_refuses_garbled_input(starts, up, dn, origin):
    with pytest.raises(MeasureError):
        pumpmeas.start_time(starts, up, dn, origin, 2.0)


# STATIC OFFSET

def test_offset_seconds_keeps_sign_and_scale():
    icp = 17e-6
    charges = np.array([1.0, 1.02, 0.98]) * 17e-18          # 1 ps of the pump current a cycle
    assert pumpmeas.offset_seconds(charges, icp) == pytest.approx(1e-12, rel=1e-9)
    assert pumpmeas.offset_seconds(-charges, icp) == pytest.approx(-1e-12, rel=1e-9)
    assert pumpmeas.offset_seconds(charges, 2 * icp) == pytest.approx(0.5e-12, rel=1e-9)


def test_offset_seconds_refuses_unsettled_cycles():
    with pytest.raises(MeasureError):
        pumpmeas.offset_seconds(np.array([17e-18, 34e-18, 51e-18]), 17e-6)


@pytest.mark.parametrize("charges, icp", [
    ([1e-17], 17e-6), ([1e-17, np.nan], 17e-6), ([], 17e-6), ([1e-17, 1e-17], 0.0), ([1e-17, 1e-17], -1e-6),
])
def test_offset_seconds_refuses_garbled_input(charges, icp):
    with pytest.raises(MeasureError):
        pumpmeas.offset_seconds(charges, icp)


def test_low_pulses_by_inversion():
    time, value = square([50e-12, 40e-12])
    low = pumpmeas.pulses_in(time, 1.0 - value, 0.5, 0.0, 1.5e-9)
    assert [width for _, width in low] == pytest.approx([940e-12], abs=1e-15)
    assert low[0][0] == pytest.approx(1e-9 + 65e-12, abs=1e-15)


# TIME CONSTANT

def test_time_constant_of_a_rising_and_a_falling_step():
    time = np.linspace(0, 300e-9, 30001)
    tau = 14e-9
    after = np.clip(time - 10e-9, 0, None)
    rising = 0.28 + (0.40 - 0.28) * (1 - np.exp(-after / tau))
    falling = 0.40 - (0.40 - 0.28) * (1 - np.exp(-after / tau))
    assert pumpmeas.time_constant(time, rising, 10e-9, 0.40) == pytest.approx(tau, rel=1e-3)
    assert pumpmeas.time_constant(time, falling, 10e-9, 0.28) == pytest.approx(tau, rel=1e-3)
    assert pumpmeas.time_constant(time, rising, 10e-9, 0.40) != pytest.approx(2 * tau, rel=0.1)


def test_time_constant_refuses_a_step_that_does_not_settle():
    time = np.linspace(0, 30e-9, 3001)
    value = 0.28 + 0.12 * (1 - np.exp(-time / 100e-9))
    with pytest.raises(MeasureError):
        pumpmeas.time_constant(time, value, 0.0, 0.40)


@pytest.mark.parametrize("time, value, start, final", [
    (np.linspace(0, 1, 10), np.ones(10), 0.0, 1.0),
    (np.linspace(0, 1, 10), np.r_[np.zeros(9), np.nan], 0.0, 1.0),
    (np.linspace(0, 1, 10), np.zeros(10), 2.0, 1.0),
    (np.linspace(0, 1, 10), np.zeros(9), 0.0, 1.0),
])
def test_time_constant_refuses_garbled_input(time, value, start, final):
    with pytest.raises(MeasureError):
        pumpmeas.time_constant(time, value, start, final)
