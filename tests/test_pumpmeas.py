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
