import numpy as np
import pytest

from waiquad import divcount

PERIOD = 1 / 9.1e9
DELAY = 1.37 * PERIOD


def divided(moduli, delay=DELAY, cycles=None):
    """Input rising edges and the output rising edges of a divider taking moduli in turn."""
    cycles = cycles or sum(moduli) + 3
    inputs = PERIOD * np.arange(cycles)
    outputs = [inputs[0] + delay]
    for modulus in moduli:
        outputs.append(outputs[-1] + modulus * PERIOD)
    return inputs, np.array(outputs)


def test_counts_follow_the_moduli():
    inputs, outputs = divided([16, 16, 29, 30, 17])
    assert list(divcount.cycle_counts(inputs, outputs)) == [16, 16, 29, 30, 17]


def test_delay_near_a_whole_cycle_does_not_move_a_count():
    inputs, outputs = divided([16, 29], delay=2.0 * PERIOD - 1e-15)
    outputs[1] += 2e-15
    assert list(divcount.cycle_counts(inputs, outputs)) == [16, 29]


def test_swapped_edges_fail():
    inputs, outputs = divided([16, 29, 30])
    with pytest.raises(divcount.CountError):
        divcount.cycle_counts(outputs, inputs)


def test_half_cycle_period_fails():
    inputs, outputs = divided([16, 29, 30])
    outputs[2] += 0.5 * PERIOD
    with pytest.raises(divcount.CountError, match="period 1"):
        divcount.cycle_counts(inputs, outputs)


@pytest.mark.parametrize("inputs, outputs", [
    (PERIOD * np.arange(40), [PERIOD * 3]),
    (PERIOD * np.arange(2), PERIOD * np.array([0.5, 1.0])),
    (PERIOD * np.arange(40), PERIOD * np.array([3.0, np.nan, 35.0])),
    (PERIOD * np.arange(40), PERIOD * np.array([20.0, 4.0])),
    (PERIOD * np.arange(40), PERIOD * np.array([3.0, 19.0, 45.0])),
])
def test_short_or_garbled_edges_fail(inputs, outputs):
    with pytest.raises(divcount.CountError):
        divcount.cycle_counts(inputs, outputs)


def test_clean_change_has_no_wrong_period():
    assert divcount.wrong_periods([16, 16, 29, 29, 30], [16, 29, 30]) == 0


def test_cut_period_at_the_change_is_wrong():
    assert divcount.wrong_periods([16, 16, 28, 29, 29, 30], [16, 29, 30]) == 1
    assert divcount.wrong_periods([16, 17, 29, 30, 30], [16, 29, 30]) == 1


def test_return_to_the_old_modulus_is_wrong():
    assert divcount.wrong_periods([16, 29, 16, 29, 30], [16, 29, 30]) == 1


def test_unreached_modulus_is_wrong():
    assert divcount.wrong_periods([16, 16, 16], [16, 29, 30]) == 2
    assert divcount.wrong_periods([16, 30, 30], [16, 29, 30]) == 1


def test_every_period_off_by_one_is_wrong():
    assert divcount.wrong_periods([15, 15, 15, 15], [16]) == 4
    assert divcount.wrong_periods([17, 17, 17, 17], [16]) == 4


def test_empty_input_fails():
    with pytest.raises(divcount.CountError):
        divcount.wrong_periods([], [16])
    with pytest.raises(divcount.CountError):
        divcount.wrong_periods([16], [])


def test_changes_sit_mid_period_from_the_first_edge():
    changes, stop = divcount.modulus_changes(10.5 * PERIOD, PERIOD, [16, 29, 30], margin=4)
    assert np.allclose(np.array(changes) / PERIOD, [18.5, 57.0])
    assert stop / PERIOD == pytest.approx(10.5 + 32 + 58 + 30 + 4)


def test_late_first_edge_moves_every_change():
    early, _ = divcount.modulus_changes(6 * PERIOD, PERIOD, [16, 29, 30])
    late, _ = divcount.modulus_changes(10.5 * PERIOD, PERIOD, [16, 29, 30])
    assert np.allclose((np.array(late) - np.array(early)) / PERIOD, 4.5)


def test_single_modulus_has_no_change():
    changes, stop = divcount.modulus_changes(0.0, PERIOD, [30], margin=4)
    assert changes == [] and stop / PERIOD == pytest.approx(34)


@pytest.mark.parametrize("first, period, moduli", [
    (0.0, PERIOD, []),
    (0.0, -PERIOD, [16]),
    (np.nan, PERIOD, [16]),
    (-PERIOD, PERIOD, [16]),
    (0.0, PERIOD, [16, 0]),
])
def test_bad_change_inputs_fail(first, period, moduli):
    with pytest.raises(divcount.CountError):
        divcount.modulus_changes(first, period, moduli)


# PRESET TAPS AND DRIVE SPAN

TAPS = [0.279, 0.307, 0.334, 0.361, 0.389, 0.415, 0.441, 0.467]


def test_taps_are_taken_by_sel():
    assert divcount.tap_voltages(TAPS, (1, 3, 5)) == (0.307, 0.361, 0.415)
    assert divcount.tap_voltages(TAPS, (5, 1)) == (0.415, 0.307)


@pytest.mark.parametrize("taps", [
    TAPS[:7],
    TAPS[::-1],
    TAPS[:4] + [TAPS[3]] + TAPS[5:],
    TAPS[:5] + [np.nan] + TAPS[6:],
    [],
])
def test_short_or_garbled_taps_fail(taps):
    with pytest.raises(divcount.CountError):
        divcount.tap_voltages(taps, (1, 3, 5))


@pytest.mark.parametrize("sels", [(1, 8), (-1,), (1.5,)])
def test_sel_outside_the_taps_fails(sels):
    with pytest.raises(divcount.CountError):
        divcount.tap_voltages(TAPS, sels)


def test_span_takes_the_lowest_and_highest_drive():
    low, high = divcount.drive_span([3.24e9, 3.06e9, 9.24e9, 9.73e9], 1.05, 1.15)
    assert low == pytest.approx(3.06e9 / 1.05)
    assert high == pytest.approx(9.73e9 * 1.15)


def test_span_does_not_depend_on_order():
    drives = [1.90e9, 9.53e9]
    assert divcount.drive_span(drives, 1.05, 1.15) == divcount.drive_span(drives[::-1], 1.05, 1.15)
    low, high = divcount.drive_span(drives[::-1], 1.0, 1.0)
    assert (low, high) == (1.90e9, 9.53e9)


@pytest.mark.parametrize("drives, below, above", [
    ([9.7e9], 1.05, 1.15),
    ([], 1.05, 1.15),
    ([3.0e9, np.nan], 1.05, 1.15),
    ([3.0e9, -9.7e9], 1.05, 1.15),
    ([3.0e9, 0.0], 1.05, 1.15),
    ([[3.0e9, 9.7e9]], 1.05, 1.15),
    ([3.0e9, 9.7e9], 0.95, 1.15),
    ([3.0e9, 9.7e9], 1.05, 0.87),
])
def test_bad_drives_or_margins_fail(drives, below, above):
    with pytest.raises(divcount.CountError):
        divcount.drive_span(drives, below, above)


def test_divider_count_leaves_out_an_edge_past_the_input_record():
    import importlib.util
    from pathlib import Path
    from types import SimpleNamespace

    path = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    divider = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(divider)
    period, modulus = 1e-10, 4
    time = np.arange(0, 21.5 * period, period / 50)
    ck = 0.35 * (1 + np.sin(2 * np.pi * time / period))
    # fdiv rises 1.2 input periods after every fourth input edge, the last past the record's end
    phase = ((time - 1.2 * period) / (modulus * period)) % 1
    fdiv = np.where((phase < 0.5) & (time > 1.2 * period), 0.7, 0.0)
    counts, outputs = divider.count(SimpleNamespace(vdd=0.7), {"time": time, "ck": ck, "fdiv": fdiv}, least=3)
    assert np.all(counts == modulus)
    assert outputs[-1] <= time[-1]
