import numpy as np
import pytest

from waiquad import tuning

VOLTS = np.array([0.2, 0.3, 0.4, 0.5])


def line(bottom, top):
    """Straight curve across the window from bottom to top frequency."""
    return VOLTS, np.linspace(bottom, top, VOLTS.size)


# Three bands: 4.0-5.0, 4.8-6.0, 5.7-7.2 GHz
BANDS = [line(4.0e9, 5.0e9), line(4.8e9, 6.0e9), line(5.7e9, 7.2e9)]


# RANGE

def test_fmin_fmax_known():
    assert tuning.fmin(BANDS, 0.2, 0.5) == pytest.approx(4.0e9)
    assert tuning.fmax(BANDS, 0.2, 0.5) == pytest.approx(7.2e9)


def test_window_inside_sweep_interpolates():
    assert tuning.fmin(BANDS, 0.25, 0.45) == pytest.approx(4.0e9 + 0.05 / 0.3 * 1.0e9)


def test_fmin_picks_lowest_in_either_order():
    assert tuning.fmin([line(4.1e9, 5e9), line(3.9e9, 5e9)], 0.2, 0.5) == pytest.approx(3.9e9)
    assert tuning.fmin([line(3.9e9, 5e9), line(4.1e9, 5e9)], 0.2, 0.5) == pytest.approx(3.9e9)


def test_fmax_picks_highest_in_either_order():
    assert tuning.fmax([line(4e9, 7.6e9), line(4e9, 7.9e9)], 0.2, 0.5) == pytest.approx(7.9e9)
    assert tuning.fmax([line(4e9, 7.9e9), line(4e9, 7.6e9)], 0.2, 0.5) == pytest.approx(7.9e9)


# OVERLAP

def test_overlap_known():
    # (5.0 - 4.8) / 5.0 and (6.0 - 5.7) / 6.0
    assert tuning.overlaps(BANDS, 0.2, 0.5) == pytest.approx([4.0, 5.0])
    assert tuning.overlap_min(BANDS, 0.2, 0.5) == pytest.approx(4.0)


def test_overlap_swapped_bands_go_negative():
    swapped = [BANDS[1], BANDS[0], BANDS[2]]
    assert tuning.overlaps(swapped, 0.2, 0.5)[0] == pytest.approx(100 * (6.0 - 4.0) / 6.0)
    assert tuning.overlaps(swapped, 0.2, 0.5)[1] == pytest.approx(100 * (5.0 - 5.7) / 5.0)


def test_overlap_min_in_either_order():
    low_first = [line(4e9, 5e9), line(4.9e9, 6e9), line(5.4e9, 7e9)]
    low_last = [line(4e9, 5e9), line(4.5e9, 6e9), line(5.9e9, 7e9)]
    assert tuning.overlap_min(low_first, 0.2, 0.5) == pytest.approx(2.0)
    assert tuning.overlap_min(low_last, 0.2, 0.5) == pytest.approx(100 * 0.1 / 6.0)


def test_overlap_needs_two_bands():
    with pytest.raises(tuning.TuningError):
        tuning.overlap_min([BANDS[0]], 0.2, 0.5)


# TUNING RANGE

def test_tuning_known_and_worst_in_either_order():
    assert tuning.tuning_ranges(BANDS, 0.2, 0.5) == pytest.approx([25.0, 25.0, 100 * 1.5 / 5.7])
    assert tuning.tuning_min([line(4e9, 4.4e9), line(5e9, 6e9)], 0.2, 0.5) == pytest.approx(10.0)
    assert tuning.tuning_min([line(5e9, 6e9), line(4e9, 4.4e9)], 0.2, 0.5) == pytest.approx(10.0)


# SLOPE

def test_slope_ratio_of_a_straight_line_is_one():
    volts = np.linspace(0.2, 0.5, 11)
    assert tuning.slope_ratio_worst([(volts, 4e9 + 2e9 * volts)], 0.2, 0.5, (0.29, 0.41)) == pytest.approx(1.0)


def test_slope_ratio_known():
    # slope doubles at 0.35 V and the trim taps straddle the kink, so the trim slope is 1.5.
    # Only the pairs from 0.30 to 0.40 V lie in the middle 60 % (0.26 to 0.44 V).
    volts = np.linspace(0.2, 0.5, 7)
    freqs = np.where(volts < 0.35, volts, 0.35 + 2 * (volts - 0.35)) * 1e9 + 4e9
    ratios = tuning.slope_ratios(volts, freqs, 0.2, 0.5, (0.3, 0.4))
    assert ratios == pytest.approx([1 / 1.5, 2 / 1.5])
    assert tuning.slope_ratio_worst([(volts, freqs)], 0.2, 0.5, (0.3, 0.4)) == pytest.approx(1 / 1.5)


def test_slope_ratio_worst_in_either_order():
    volts = np.linspace(0.2, 0.5, 7)
    straight = 4e9 + 1e9 * volts
    bent = 4e9 + 1e9 * volts + 3e9 * (volts - 0.35) ** 2
    one = tuning.slope_ratio_worst([(volts, straight), (volts, bent)], 0.2, 0.5, (0.3, 0.4))
    two = tuning.slope_ratio_worst([(volts, bent), (volts, straight)], 0.2, 0.5, (0.3, 0.4))
    assert one == two
    assert abs(one - 1) > 0.1


def test_slope_ratio_falling_curve_raises():
    with pytest.raises(tuning.TuningError):
        tuning.slope_ratios(VOLTS, np.array([5e9, 4.8e9, 4.6e9, 4.4e9]), 0.2, 0.5, (0.3, 0.4))


# BAND FOR A TARGET

def test_band_for_target_and_crossing():
    assert tuning.band_for(BANDS, 0.2, 0.5, 4.5e9) == 0
    assert tuning.band_for(BANDS, 0.2, 0.5, 6.5e9) == 2
    # both lie in bands 0 and 1 (centres 4.5 and 5.4 GHz)
    assert tuning.band_for(BANDS, 0.2, 0.5, 4.85e9) == 0
    assert tuning.band_for(BANDS, 0.2, 0.5, 4.98e9) == 1
    vctrl, slope = tuning.crossing(*BANDS[2], 6.45e9)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(5e9)


def test_band_for_unreachable_target_raises():
    with pytest.raises(tuning.TuningError):
        tuning.band_for(BANDS, 0.2, 0.5, 7.5e9)


# GARBLED INPUT

@pytest.mark.parametrize("curves", [
    [],
    None,
    [(VOLTS, np.array([4e9, 4.5e9, np.nan, 5e9]))],
    [(VOLTS, np.array([4e9, 4.5e9, 5e9]))],
    [(np.array([0.2, 0.4, 0.3, 0.5]), np.array([4e9, 4.5e9, 4.7e9, 5e9]))],
    [(VOLTS, np.array([4e9, -4.5e9, 4.7e9, 5e9]))],
    [(VOLTS,)],
    [("a", "b")],
])
def test_garbled_curves_raise(curves):
    with pytest.raises(tuning.TuningError):
        tuning.fmin(curves, 0.2, 0.5)


def test_window_outside_sweep_raises():
    with pytest.raises(tuning.TuningError):
        tuning.fmax(BANDS, 0.1, 0.5)
    with pytest.raises(tuning.TuningError):
        tuning.fmax(BANDS, 0.4, 0.3)


# BAND STEPS

def test_band_steps_known():
    # centres 4.5, 5.4 and 6.45 GHz
    assert tuning.band_steps(BANDS, 0.2, 0.5) == pytest.approx([20.0, 100 * (6.45 / 5.4 - 1)])


def test_band_steps_swapped_bands_go_negative():
    steps = tuning.band_steps([BANDS[1], BANDS[0]], 0.2, 0.5)
    assert steps == pytest.approx([100 * (4.5 / 5.4 - 1)])
    assert steps[0] < 0


def test_band_steps_need_two_bands():
    with pytest.raises(tuning.TuningError):
        tuning.band_steps([BANDS[0]], 0.2, 0.5)


def test_tuning_max_in_either_order():
    assert tuning.tuning_max([line(4e9, 4.4e9), line(5e9, 6e9)], 0.2, 0.5) == pytest.approx(20.0)
    assert tuning.tuning_max([line(5e9, 6e9), line(4e9, 4.4e9)], 0.2, 0.5) == pytest.approx(20.0)


# DRIFT ROOM

def test_drift_room_known():
    # 4.6 GHz is nearest band 0 (centre 4.5 GHz) at every tap from 0.32 to 0.38 V
    below, above = tuning.drift_room(BANDS, 0.2, 0.5, 4.6e9)
    assert below == pytest.approx(100 * (1 - 4.0 / 4.6))
    assert above == pytest.approx(100 * (5.0 / 4.6 - 1))


def test_drift_room_takes_the_worst_tap():
    # 4.95 GHz: band 1 at the low taps (room below 3 %), band 0 at the high taps (room above 1 %)
    below, above = tuning.drift_room(BANDS, 0.2, 0.5, 4.95e9, span=0.2)
    assert below == pytest.approx(100 * (1 - 4.8 / 4.95))
    assert above == pytest.approx(100 * (5.0 / 4.95 - 1))
    narrow = tuning.drift_room(BANDS, 0.2, 0.5, 4.95e9, span=0.0)
    assert narrow[1] > above


def test_drift_room_outside_the_band_is_negative():
    below, above = tuning.drift_room(BANDS, 0.2, 0.5, 7.5e9)
    assert above == pytest.approx(100 * (7.2 / 7.5 - 1))
    assert above < 0


def test_drift_room_garbled_target_raises():
    with pytest.raises(tuning.TuningError):
        tuning.drift_room(BANDS, 0.2, 0.5, -1.0)
    with pytest.raises(tuning.TuningError):
        tuning.drift_room([], 0.2, 0.5, 5e9)
