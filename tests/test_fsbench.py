import numpy as np
import pytest

from waiquad import fsbench, measure, spice


def test_settling_tau_of_an_exponential():
    times = np.linspace(0, 400e-9, 4001)
    line = np.where(times < 1e-9, 0.30, 0.35 - 0.05 * np.exp(-(times - 1e-9) / 20e-9))
    assert fsbench.settling_tau(times, line, 1e-9) == pytest.approx(20e-9, rel=0.02)
    falling = 0.65 - line
    assert fsbench.settling_tau(times, falling, 1e-9) == pytest.approx(20e-9, rel=0.02)


def test_settling_tau_refuses_a_flat_or_short_wave():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        fsbench.settling_tau(times, np.full(times.size, 0.3), 1e-9)
    with pytest.raises(measure.MeasureError):
        fsbench.settling_tau(times[:5], np.full(5, 0.3), 1e-9)


def test_step_pct_of_a_line():
    # 1 % of the frequency at code 32 a code
    freqs = [7.5e9 * (1 + 0.01 * (code - 32)) for code in fsbench.CODES]
    assert fsbench.step_pct(fsbench.CODES, freqs) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        fsbench.step_pct(fsbench.CODES, [7e9, 0.0, 8e9])


def test_monotonic_both_orders():
    assert fsbench.monotonic([0.28, 0.29, 0.30])
    assert not fsbench.monotonic([0.28, 0.30, 0.29])
    assert not fsbench.monotonic([0.30, 0.29, 0.28])


def test_line_levels_counts_every_point():
    text = "v(xvco.ibf) = 2.8e-01\nv(xvco.ibf) = 2.9e-01\n"
    assert list(fsbench.line_levels(text, 2)) == [0.28, 0.29]
    with pytest.raises(spice.SimulationError):
        fsbench.line_levels(text, 3)
    with pytest.raises(spice.SimulationError):
        fsbench.line_levels("v(xvco.ibf) = garbled\n", 1)
