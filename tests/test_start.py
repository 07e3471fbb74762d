import importlib.util
from pathlib import Path

import numpy as np
import pytest

from waiquad import measure

spec = importlib.util.spec_from_file_location("start", Path(__file__).parent.parent / "benches" / "start.py")
start = importlib.util.module_from_spec(spec)
spec.loader.exec_module(start)


def test_bias_start_from_the_ramp_end():
    times = np.linspace(0, 200e-9, 2001)
    ibn = 0.30 * (1 - np.exp(-times / 10e-9))
    expected = -10e-9 * np.log(start.BIAS_BAND / 0.30) - start.RAMP_END
    assert start.bias_start(times, ibn, 0.30) == pytest.approx(expected, abs=0.2e-9)


def test_bias_that_never_settles_fails():
    times = np.linspace(0, 200e-9, 201)
    with pytest.raises(measure.MeasureError):
        start.bias_start(times, 0.3 + 0.01 * np.sin(times / 5e-9), 0.3)
    with pytest.raises(measure.MeasureError):
        start.bias_start(times[:10], np.full(10, 0.3), 0.3)



def ring_wave(first_period, period, settle, enable=10e-9, stop=60e-9):
    times = np.arange(0, stop, 0.5e-12)
    running = times >= enable
    periods = period + (first_period - period) * np.exp(-np.maximum(times - enable, 0) / settle)
    phase = np.cumsum(np.where(running, 0.5e-12 / periods, 0))
    return times, np.where(running, 0.35 - 0.3 * np.cos(2 * np.pi * phase), 0.05)


def test_ring_start_when_its_periods_come_within_one_percent():
    times, osc = ring_wave(200e-12, 100e-12, 2e-9)
    found, final = start.ring_start(times, osc, 0.35, enable=10e-9)
    assert final == pytest.approx(100e-12, rel=1e-3)
    assert found == pytest.approx(2e-9 * np.log(100), abs=0.3e-9)


def test_ring_that_stays_stopped_fails():
    times = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        start.ring_start(times, np.full(times.size, 0.05), 0.35, enable=10e-9)


def settling_line(times, enable, tau):
    return 0.30 + 2e-3 * np.exp(-(times - enable) / tau)


def test_ring_kick_against_the_line_settling():
    enable, tau = 100e-9, 20e-9
    times = np.arange(0, 150e-9, 0.1e-9)
    line = settling_line(times, enable, tau)
    assert start.ring_kick(times, line, tau, enable=enable) == pytest.approx(0, abs=1e-7)
    kick = 0.2e-3 * np.exp(-((times - enable - 1e-9) / 0.3e-9) ** 2)
    assert start.ring_kick(times, line + kick, tau, enable=enable) == pytest.approx(0.2e-3, rel=0.02)


def test_ring_kick_needs_the_fit_window_and_the_run():
    times = np.arange(80e-9, 150e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        start.ring_kick(times, settling_line(times, 100e-9, 20e-9), 20e-9, enable=100e-9)
    times = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        start.ring_kick(times, settling_line(times, 100e-9, 20e-9), 20e-9, enable=100e-9)
