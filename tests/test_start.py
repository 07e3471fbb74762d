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
