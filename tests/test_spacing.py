import json
import math

import numpy as np
import pytest

from waiquad import measure, spacing

PERIOD = spacing.PERIOD


def edge(time, at, width=10e-12, vdd=0.7):
    return vdd / 2 * (1 + np.tanh((time - at) / width))


def multiplexer(cycles=4, delay=0.3 * PERIOD, errors=(0.0, 0.0, 0.0, 0.0)):
    """Rising edges of the multiplexer and fdiv at N = 29: six periods of 4 T and one of 5 T
    in each output cycle, the switched period of cycle k longer by errors[k % 4]."""
    mux = [delay]
    fdiv = []
    for cycle in range(cycles):
        for _ in range(6):
            mux.append(mux[-1] + 4 * PERIOD)
        fdiv.append(mux[-1] + 0.2 * PERIOD)
        mux.append(mux[-1] + 5 * PERIOD + errors[cycle % 4])
    mux.append(mux[-1] + 4 * PERIOD)
    return np.array(mux), np.array(fdiv)


def test_cubic_crossing_beats_linear_on_a_coarse_edge():
    time = np.arange(0, 60e-12, 2.5e-12)
    value = edge(time, 31.1e-12)
    cubic = spacing.crossings(time, value, 0.35)
    linear = measure.crossings(time, value, 0.35)
    assert cubic.size == 1
    assert abs(cubic[0] - 31.1e-12) < 0.2 * abs(linear[0] - 31.1e-12)
    assert abs(cubic[0] - 31.1e-12) < 0.01e-12


def test_crossing_of_a_cubic_is_exact():
    time = np.linspace(0, 1, 11)
    value = (time - 0.43) ** 3 + 0.5 * (time - 0.43)
    assert spacing.crossings(time, value, 0.0) == pytest.approx([0.43], abs=1e-12)


def test_falling_edges_are_left_out():
    time = np.arange(0, 200e-12, 2e-12)
    value = edge(time, 50e-12) - edge(time, 150e-12) + 0.0
    assert spacing.crossings(time, value, 0.35) == pytest.approx([50e-12], abs=0.02e-12)


def test_crossings_need_rising_time():
    with pytest.raises(spacing.SpacingError):
        spacing.crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)


def test_switched_periods_found_once_an_output_cycle():
    mux, fdiv = multiplexer(errors=(1e-12, -0.5e-12, 0.2e-12, -0.7e-12))
    starts = spacing.switched_periods(mux, fdiv)
    assert list(starts) == [6, 13, 20, 27]
    periods = mux[starts + 1] - mux[starts] - 5 * PERIOD
    assert periods == pytest.approx([1e-12, -0.5e-12, 0.2e-12, -0.7e-12], abs=1e-18)


def test_missed_switch_fails():
    mux, fdiv = multiplexer()
    mux[14:] -= PERIOD
    with pytest.raises(spacing.SpacingError):
        spacing.switched_periods(mux, fdiv)


def test_double_switch_fails():
    mux, fdiv = multiplexer()
    mux[14:] += PERIOD
    with pytest.raises(spacing.SpacingError, match="input periods"):
        spacing.switched_periods(mux, fdiv)


def test_wrong_modulus_fails():
    mux, fdiv = multiplexer()
    fdiv[2:] += PERIOD
    with pytest.raises(spacing.SpacingError, match="fdiv"):
        spacing.switched_periods(mux, fdiv)


def test_short_first_output_period_passes():
    mux, fdiv = multiplexer()
    fdiv = np.concatenate([[fdiv[0] - 8 * PERIOD], fdiv])
    assert list(spacing.switched_periods(mux, fdiv)) == [6, 13, 20, 27]


def test_period_between_counts_fails():
    with pytest.raises(spacing.SpacingError, match="period 1"):
        spacing.counts(np.array([0, 4, 8.4, 12.4]) * PERIOD)


def test_window_falls_on_whole_steps():
    step = PERIOD / 64
    start, length = spacing.window_span(10.37 * PERIOD, 15.37 * PERIOD, 0.5, 0.15, step)
    assert start / step == pytest.approx(round(start / step), abs=1e-6)
    assert length / step == pytest.approx(round(length / step), abs=1e-6)
    assert start <= 9.87 * PERIOD < start + step
    assert start + length >= 15.52 * PERIOD


def write_raw(path, names, data):
    head = ("Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {data.shape[0]}\nVariables:\n")
    head += "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names))
    path.write_bytes(head.encode() + b"Binary:\n" + data.astype("<f8").tobytes())


def test_raw_file_read_by_name(tmp_path):
    data = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1, np.arange(5) * 0.2])
    write_raw(tmp_path / "run.raw", ["time", "v(xdiv.mux)", "v(fdiv)"], data)
    wave = spacing.read_raw(tmp_path / "run.raw", ["xdiv.mux", "fdiv"])
    assert wave["fdiv"] == pytest.approx(data[:, 2])
    assert wave["time"] == pytest.approx(data[:, 0])
    assert spacing.snapshot(wave, ["xdiv.mux"], 2.5e-12) == {"xdiv.mux": pytest.approx(0.25)}


def test_truncated_raw_file_fails(tmp_path):
    data = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1])
    write_raw(tmp_path / "run.raw", ["time", "v(mux)"], data)
    (tmp_path / "run.raw").write_bytes((tmp_path / "run.raw").read_bytes()[:-8])
    with pytest.raises(spacing.SpacingError, match="truncated"):
        spacing.read_raw(tmp_path / "run.raw", ["mux"])


def test_missing_vector_fails(tmp_path):
    data = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1])
    write_raw(tmp_path / "run.raw", ["time", "v(mux)"], data)
    with pytest.raises(spacing.SpacingError, match="fdiv"):
        spacing.read_raw(tmp_path / "run.raw", ["fdiv"])


def test_snapshot_outside_the_run_fails():
    with pytest.raises(spacing.SpacingError):
        spacing.snapshot({"time": np.array([0.0, 1e-12]), "a": np.array([0.0, 1.0])}, ["a"], 2e-12)


def test_nodes_leave_out_sources_and_ground():
    lines = ["Nxdiv.xpre.x1.p xdiv.y xdiv.a vsup vsup pmos_lvt l=20n nfin=4",
             "Nxdiv.n ck ckin 0 0 nmos_lvt l=20n nfin=1",
             "Cxdiv.w xdiv.y 0 {0.15f*wirex*cspread}"]
    assert spacing.nodes(lines) == ["xdiv.y", "xdiv.a", "ck"]
    with pytest.raises(spacing.SpacingError):
        spacing.nodes(["Vx a 0 1"])


NETLISTS = {"build/netlist/div2.spice": "0" * 64, "spice/div.spice": "1" * 64}


def test_record_holds_four_periods(tmp_path):
    command = "python3 benches/spacing.py --corner tt"
    record = spacing.Record(f"{command}, corner tt, wirex 1, schematic", "tt", 1.0,
                            [0.2, 0.04, -0.02, -0.23], [-0.3, 0.1, -0.1, 0.3], 1, 0.3, command, NETLISTS)
    record.write(tmp_path / "spacing.json")
    data = json.loads((tmp_path / "spacing.json").read_text())
    assert set(data) == {"source", "corner", "wirex", "nominal_ps", "worst_ps", "worst_seed", "error_ps",
                         "command", "netlists"}
    assert data["worst_ps"] == [-0.3, 0.1, -0.1, 0.3]
    assert data["netlists"] == NETLISTS
    assert data["command"] == command
    record.worst_ps = [0.1]
    with pytest.raises(spacing.SpacingError):
        record.write(tmp_path / "short.json")


def test_record_without_digests_fails(tmp_path):
    record = spacing.Record("test", "tt", 1.0, [0.0] * 4, [0.0] * 4, 1, 0.0, "test", {})
    with pytest.raises(spacing.SpacingError, match="netlists"):
        record.write(tmp_path / "spacing.json")
    assert not (tmp_path / "spacing.json").exists()


# WORST SAMPLE

def test_worst_sample_found_wherever_it_sits():
    small = [0.2e-12, -0.3e-12, 0.1e-12, 0.0]
    large = [0.1e-12, 0.2e-12, -0.4e-12, 0.9e-12]
    assert spacing.worst_sample({1: small, 2: large}) == (2, pytest.approx(0.9e-12))
    assert spacing.worst_sample({1: large, 2: small}) == (1, pytest.approx(0.9e-12))
    assert spacing.worst_sample({5: small, 6: small[::-1], 7: large[::-1]}) == (7, pytest.approx(0.9e-12))
    assert spacing.worst_sample({7: large[::-1], 5: small, 6: small[::-1]}) == (7, pytest.approx(0.9e-12))


def test_worst_sample_takes_either_sign():
    late = [0.6e-12, 0.1e-12, -0.2e-12, 0.0]
    early = [0.1e-12, -0.7e-12, 0.3e-12, 0.2e-12]
    assert spacing.worst_sample({3: late, 4: early}) == (4, pytest.approx(0.7e-12, abs=1e-18))
    assert spacing.worst_sample({4: early, 3: late}) == (4, pytest.approx(0.7e-12, abs=1e-18))
    flipped = [-value for value in late]
    assert spacing.worst_sample({3: flipped, 4: [0.5e-12] * 4}) == (3, pytest.approx(0.6e-12, abs=1e-18))


@pytest.mark.parametrize("results", [
    {},
    {1: [0.1e-12, 0.2e-12, 0.3e-12]},
    {1: [0.1e-12] * 4, 2: [0.1e-12] * 5},
    {1: [0.1e-12, math.nan, 0.0, 0.0]},
    {1: [0.1e-12, math.inf, 0.0, 0.0]},
    {1: ["0.1", "x", 0.0, 0.0]},
    {1: ["1e-13", "2e-13", "0", "0"]},
    {1: None},
], ids=["none", "short", "long", "nan", "inf", "text", "numeric text", "null"])
def test_worst_sample_of_bad_samples_fails(results):
    with pytest.raises(spacing.SpacingError):
        spacing.worst_sample(results)
