import numpy as np
import pytest

from waiquad import measure

PERIOD = 4e-9


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_average_power_sign_and_window():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)
    assert measure.average_power(time, current, 0.7, 0.6e-6, 0.9e-6) == pytest.approx(2.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 0.9e-6, 0.6e-6)


def lagging(count, lag):
    ref = PERIOD * np.arange(1, count + 1)
    return ref, ref + lag


def test_paired_errors_sign():
    ref, div = lagging(10, 300e-12)
    times, errors = measure.paired_phase_errors(ref, div, 0.5 * PERIOD, 11 * PERIOD)
    assert errors == pytest.approx(np.full(10, 300e-12))
    assert times == pytest.approx(ref)
    _, errors = measure.paired_phase_errors(div, ref, 0.5 * PERIOD, 11 * PERIOD)
    assert errors == pytest.approx(np.full(10, -300e-12))


def test_paired_errors_show_a_slip():
    ref, div = lagging(10, 100e-12)
    div = np.delete(div, 4)
    _, errors = measure.paired_phase_errors(ref, div, 0.5 * PERIOD, 11 * PERIOD)
    assert errors[3] == pytest.approx(100e-12)
    assert errors[4] == pytest.approx(PERIOD + 100e-12)
    assert errors[-1] == pytest.approx(11 * PERIOD - ref[-1])


def test_paired_errors_start_and_stop():
    ref, div = lagging(10, -200e-12)
    times, errors = measure.paired_phase_errors(ref, div, 2.5 * PERIOD, 8.2 * PERIOD)
    assert times == pytest.approx(ref[2:7])
    assert errors == pytest.approx(np.full(5, -200e-12))


def test_paired_errors_refuse_garbage():
    ref, div = lagging(10, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.paired_phase_errors(ref[::-1], div, 0, 11 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.paired_phase_errors(ref, [], 0, 11 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.paired_phase_errors(ref, np.append(div, np.nan), 0, 11 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.paired_phase_errors(ref[:2], div, 0, 11 * PERIOD)


def test_settling_time():
    times = PERIOD * np.arange(8)
    errors = np.array([300, -40, 20, -12, 8, -5, 3, 2]) * 1e-12
    assert measure.settling_time(times, errors, 10e-12) == pytest.approx(4 * PERIOD)
    assert measure.settling_time(times, errors, 50e-12) == pytest.approx(PERIOD)
    assert measure.settling_time(times, errors[::-1] * 0 + 1e-12, 10e-12) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors[::-1], 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times[:5], errors, 10e-12)


def test_residual_picks_the_worst_either_way():
    tail = np.array([3, -9, 1, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 5, -4]) * 1e-12
    errors = np.concatenate([[500e-12], tail])
    assert measure.residual(errors) == pytest.approx(9e-12)
    assert measure.residual(np.concatenate([[500e-12], tail[::-1]])) == pytest.approx(9e-12)
    assert measure.residual(np.concatenate([[500e-12], -tail])) == pytest.approx(9e-12)
    assert measure.residual(errors, 17) == pytest.approx(500e-12)
    with pytest.raises(measure.MeasureError):
        measure.residual(errors[:10])
    with pytest.raises(measure.MeasureError):
        measure.residual(np.append(errors, np.inf))


def test_last_cycles():
    ref = PERIOD * np.arange(1, 41)
    assert measure.last_cycles(ref, 16, 30.5 * PERIOD) == pytest.approx((14 * PERIOD, 30 * PERIOD))
    with pytest.raises(measure.MeasureError):
        measure.last_cycles(ref, 16, 10 * PERIOD)


def square(duty_share, cycles=6, points=400):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time / PERIOD) % 1.0
    return time, np.where((phase > 0.05) & (phase < 0.05 + duty_share), 0.7, 0.0)


def test_duty_known_and_inverted():
    time, value = square(0.3)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=0.005)


def test_duty_refuses_short_or_broken_record():
    time, value = square(0.3, cycles=3)
    with pytest.raises(measure.MeasureError):
        measure.duty(time, value, 0.35)
    time, value = square(0.3)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.duty(time, value, 0.35)


def test_phase_errors_sign_and_pairing():
    ref = np.arange(5) * PERIOD
    assert measure.phase_errors(ref, ref + 30e-12) == pytest.approx([30e-12] * 5)
    assert measure.phase_errors(ref, ref - 70e-12) == pytest.approx([-70e-12] * 5)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, np.sort(np.concatenate([ref, ref + 0.1 * PERIOD])))
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref[:1], ref)


# FILTER CHARGE AND CORRECTION SIGN

def test_filter_charges_known():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vctrl = np.array([0.30, 0.32, 0.31, 0.31])
    vz = np.array([0.30, 0.30, 0.31, 0.305])
    charges = measure.filter_charges(time, vctrl, vz, 12e-12, 0.3e-12, [0.0, 2.0, 3.0])
    assert charges == pytest.approx([12e-12 * 0.01 + 0.3e-12 * 0.01, -12e-12 * 0.005])


def test_filter_charges_refuse_garbage():
    time = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.3, 0.3, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.filter_charges(time, volts, volts, 12e-12, 0.3e-12, [0.5, 2.5])
    with pytest.raises(measure.MeasureError):
        measure.filter_charges(time, volts, volts[:2], 12e-12, 0.3e-12, [0.5, 1.5])
    with pytest.raises(measure.MeasureError):
        measure.filter_charges(time, volts, volts, 12e-12, 0.3e-12, [1.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.filter_charges(time, volts, volts, -12e-12, 0.3e-12, [0.5, 1.5])


def test_wrong_sign_corrections():
    errors = np.array([30, -30, 12, -12, 4, -4]) * 1e-12
    right = np.array([1, -1, 1, -1, -1, 1]) * 1e-15
    assert measure.wrong_sign_corrections(errors, right, 10e-12) == (4, 0)
    assert measure.wrong_sign_corrections(errors, -right, 10e-12) == (4, 4)
    flipped = right * np.array([1, 1, -1, 1, 1, 1])
    assert measure.wrong_sign_corrections(errors, flipped, 10e-12) == (4, 1)
    assert measure.wrong_sign_corrections(errors[::-1], flipped[::-1], 10e-12) == (4, 1)
    with pytest.raises(measure.MeasureError):
        measure.wrong_sign_corrections(errors, right[:5], 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.wrong_sign_corrections(errors, np.append(right[:5], np.nan), 10e-12)


# DELAY AND MODEL AGREEMENT

def test_latest_delay():
    clock = np.arange(0, 100) * 133e-12
    fdiv = clock[[10, 40, 70]] + 50e-12
    assert measure.latest_delay(clock, fdiv) == pytest.approx(50e-12)
    assert measure.latest_delay(clock, fdiv + 100e-12) == pytest.approx(17e-12)
    with pytest.raises(measure.MeasureError):
        measure.latest_delay(clock[::-1], fdiv)
    with pytest.raises(measure.MeasureError):
        measure.latest_delay(clock, [-1e-9])


def test_response_error_pct():
    measured = np.array([240, 100, -20, -10, 0]) * 1e-12
    modelled = np.array([240, 130, -20, -5, 0]) * 1e-12
    assert measure.response_error_pct(measured, modelled, 240e-12) == pytest.approx(12.5)
    assert measure.response_error_pct(modelled, measured, -240e-12) == pytest.approx(12.5)
    with pytest.raises(measure.MeasureError):
        measure.response_error_pct(measured, modelled[:4], 240e-12)
    with pytest.raises(measure.MeasureError):
        measure.response_error_pct(measured, modelled, 0.0)


def test_settled_time_within_limit_or_static_beyond_it():
    times = PERIOD * np.arange(40)
    decay = 240e-12 * np.exp(-np.arange(40) / 3.0)
    inside = measure.settled_time(times, decay, 10e-12, 2e-12)
    assert inside == pytest.approx(10 * PERIOD)
    offset = decay - 16e-12
    assert measure.settled_time(times, offset, 10e-12, 2e-12) == pytest.approx(15 * PERIOD)
    assert measure.settled_time(times, -offset, 10e-12, 2e-12) == pytest.approx(15 * PERIOD)
    drifting = -16e-12 - 0.5e-12 * np.arange(40)
    assert measure.settled_time(times, drifting, 10e-12, 2e-12) is None
    with pytest.raises(measure.MeasureError):
        measure.settled_time(times[:10], decay[:10], 10e-12, 2e-12)
