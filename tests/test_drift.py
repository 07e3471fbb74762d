import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from waiquad import drift, fsbench, logicsim, measure, model

CASE = Path(__file__).parent / "cases" / "loop_params.json"
DATA = json.loads(CASE.read_text())
START = model.Parameters(DATA)


def scaled(factor, current=1.0, tau=None, unbenched=()):
    """The test parameters with every band's frequency and every pump current scaled."""
    data = copy.deepcopy(DATA)
    for band in data["bands"]:
        band["freq_hz"] = [f * factor for f in band["freq_hz"]]
    for key in ("up_a", "dn_a"):
        data["pump"][key] = [i * current for i in data["pump"][key]]
    if tau is not None:
        data["fs"]["mirror_tau_s"] = tau
    for band in unbenched:
        data["bands"][band] = None
    return model.Parameters(data)


# PARAMETERS PART WAY

def test_blend_moves_frequency_and_pump_linearly():
    blend = drift.Blend(START, scaled(1.1, current=2.0))
    for share, factor in ((0.0, 1.0), (0.5, 1.05), (1.0, 1.1)):
        blend.set(share)
        assert blend.curves[9].frequency(0.35) == pytest.approx(factor * START.curves[9].frequency(0.35), rel=1e-6)
        assert blend.icp(6) == pytest.approx(START.icp(6) * (1 + share))


def test_blend_holds_the_window_ends():
    blend = drift.Blend(START, scaled(1.1))
    blend.set(0.5)
    top = blend.curves[3].frequency(0.5)
    assert blend.curves[3].frequency(0.6) == top
    assert top == pytest.approx(1.05 * START.curves[3].frequency(0.5), rel=1e-6)


def test_blend_share_outside_range_fails():
    with pytest.raises(drift.DriftError):
        drift.Blend(START, START).set(1.5)


def test_ends_with_other_filters_fail():
    data = copy.deepcopy(DATA)
    data["filter"]["r_ohm"] *= 1.2
    with pytest.raises(drift.DriftError):
        drift.Blend(START, model.Parameters(data))


def test_blend_asks_only_for_the_bands_it_uses():
    blend = drift.Blend(START, scaled(1.1, unbenched=[3]))
    blend.set(0.5)
    assert blend.curves[9].frequency(0.35) == pytest.approx(1.05 * START.curves[9].frequency(0.35), rel=1e-6)
    with pytest.raises(model.MissingBand) as raised:
        blend.curves[3].frequency(0.35)
    assert raised.value.band == 3


# ROOM AT THE FAR END

def test_room_without_drift_is_the_band_reach():
    n = 24
    band = model.calibrate(START, n).band
    room = drift.room(START, band, n)
    bottom, top = START.curves[band].reach
    assert room.below_pct == pytest.approx(100 * (1 - bottom / 6e9))
    assert room.above_pct == pytest.approx(100 * (top / 6e9 - 1))
    assert room.vctrl_v == pytest.approx(START.lock_voltage(band, n))
    assert room.below_mv + room.above_mv == pytest.approx(300.0)
    assert room.reached


def test_room_takes_the_held_fs():
    n, fs = 24, 66
    band = model.calibrate(START, n).band
    added = START.centre_frequency(band) * (START.fs_ratio(fs) - 1)
    bottom, top = START.curves[band].reach
    room = drift.room(START, band, n, fs)
    assert room.below_pct == pytest.approx(100 * (1 - (bottom + added) / 6e9))
    assert room.above_pct == pytest.approx(100 * ((top + added) / 6e9 - 1))
    assert room.vctrl_v == pytest.approx(START.lock_voltage(band, n, fs))
    assert room.vctrl_v < drift.room(START, band, n).vctrl_v


@pytest.mark.parametrize("factor, short_side", [(1.2, "below"), (0.8, "above")])
def test_room_of_a_band_too_fast_or_too_slow(factor, short_side):
    n = 24
    band = model.calibrate(START, n).band
    room = drift.room(scaled(factor), band, n)
    bottom, top = START.curves[band].reach
    expected = {"below": 100 * (1 - factor * bottom / 6e9), "above": 100 * (factor * top / 6e9 - 1)}
    assert room.below_pct == pytest.approx(expected["below"])
    assert room.above_pct == pytest.approx(expected["above"])
    assert getattr(room, f"{short_side}_pct") < 0 and getattr(room, f"{short_side}_mv") < 0
    assert room.least_pct == getattr(room, f"{short_side}_pct")
    assert not room.reached


def test_crossing_share_of_a_scaled_end():
    n = 24
    band = model.calibrate(START, n).band
    bottom = START.curves[band].reach[0]
    share = drift.crossing_share(START, scaled(1.3), band, n, 0.005)
    assert share == pytest.approx((6e9 * 1.005 / bottom - 1) / 0.3, abs=1e-5)
    with pytest.raises(drift.DriftError):
        drift.crossing_share(START, scaled(1.01), band, n, 0.005)


def test_crossing_share_takes_the_held_fs():
    n, fs = 24, 66
    band = model.calibrate(START, n).band
    bottom = START.curves[band].reach[0] + START.centre_frequency(band) * (START.fs_ratio(fs) - 1)
    share = drift.crossing_share(START, scaled(1.3), band, n, 0.005, fs)
    assert share == pytest.approx((6e9 * 1.005 / bottom - 1) / 0.3, abs=1e-5)


# LOOP THROUGH THE DRIFT WITH TRACKING

TAU = 20e-6


def test_mirror_tau_read_from_the_set():
    assert drift.mirror_tau(scaled(1.0, tau=18e-6)) == 18e-6
    for garbled in (None, "20u", -1e-6, float("nan"), True):
        with pytest.raises(drift.DriftError):
            drift.mirror_tau(scaled(1.0, tau=garbled))


def test_drift_tau_takes_the_slower_line_in_either_order():
    slow, fast = scaled(1.0, tau=25e-6), scaled(1.1, tau=18e-6)
    assert drift.drift_tau(slow, fast) == 25e-6
    assert drift.drift_tau(fast, slow) == 25e-6


@pytest.mark.parametrize("factor, sense", [(1.1, -1), (0.9, 1)])
def test_direction_of_a_faster_or_slower_end(factor, sense):
    cal = model.calibrate(START, 24)
    assert drift.direction(START, scaled(factor), cal.band, 24, cal.fs) == sense


def test_no_drift_holds_without_a_step():
    entry = drift.follow(START, START, 24, TAU, drift_cycles=50_000, hold_cycles=0)
    cal = model.calibrate(START, 24)
    assert entry.held and entry.cause is None and entry.steps == 0
    assert (entry.fs, entry.code, entry.track_limit) == (cal.fs, cal.code, False)
    assert entry.vz_v == pytest.approx(START.lock_voltage(cal.band, 24, cal.fs), abs=1e-6)
    assert entry.least_tap_mv == pytest.approx(1e3 * (entry.vz_v - 0.29), abs=1e-3)


def centred_codes(params, band, n):
    """fs codes whose lock voltage lies between taps 2 and 4, where tracking stops stepping."""
    taps = params.track_taps
    codes = []
    for fs in range(model.FS_TOP + 1):
        try:
            vz = params.lock_voltage(band, n, fs)
        except model.ModelError:
            continue
        if taps["t2"] <= vz <= taps["t4"]:
            codes.append(fs)
    return codes


@pytest.mark.parametrize("factor", [1.08, 0.93])
def test_slow_drift_is_tracked_to_the_centre(factor):
    end = scaled(factor)
    entry = drift.follow(START, end, 24, TAU, drift_cycles=400_000, hold_cycles=100_000)
    cal = entry.calibration
    assert entry.held and not entry.track_limit
    assert entry.fs in centred_codes(end, cal.band, 24)
    assert np.sign(entry.fs - cal.fs) == entry.direction == (1 if factor < 1 else -1)
    assert entry.steps == abs(entry.fs - cal.fs) >= 4
    assert entry.code == model.follow_code(cal.code, cal.fs, entry.fs)
    assert entry.fs_room == (model.FS_TOP - entry.fs if factor < 1 else entry.fs)


def test_trace_follows_every_sample_and_the_steps():
    trace = []
    entry = drift.follow(START, scaled(0.93), 24, TAU, drift_cycles=400_000, hold_cycles=100_000, trace=trace)
    cycles = [row[0] for row in trace]
    assert cycles == list(range(model.TRACK_SAMPLE_CYCLES, 500_000 + model.TRACK_SAMPLE_CYCLES,
                                model.TRACK_SAMPLE_CYCLES))
    assert trace[0][1] == pytest.approx(256 / 400_000) and trace[-1][1] == 1.0
    # fs is recorded before each sample's decision, so the last row holds the final fs or one step short
    assert abs(trace[-1][3] - entry.fs) <= 1 and trace[0][3] == entry.calibration.fs
    steps = sum(1 for before, after in zip(trace, trace[1:]) if after[3] != before[3])
    assert steps in (entry.steps, entry.steps - 1)


def test_no_trace_unless_asked():
    entry = drift.follow(START, scaled(0.93), 24, TAU, drift_cycles=400_000, hold_cycles=100_000)
    traced = drift.follow(START, scaled(0.93), 24, TAU, drift_cycles=400_000, hold_cycles=100_000, trace=[])
    assert entry == traced


def test_drift_faster_than_tracking_leaves_the_taps():
    entry = drift.follow(START, scaled(1.1), 24, TAU, drift_cycles=30_000, hold_cycles=20_000)
    assert not entry.held and entry.cause == "taps" and not entry.track_limit
    assert 0 < entry.lost_cycle <= 50_000 and entry.steps <= 1
    assert entry.least_tap_mv < 0


def test_end_of_fs_sets_track_limit_and_the_window_ends_lock():
    # the top of fs adds 95 % to the band's centre, so a ring at 0.45 of its speed, drifting
    # slowly enough for every step, runs fs to the top and vz out of taps 1 and 5, then out of
    # the window
    entry = drift.follow(START, scaled(0.45), 24, TAU, drift_cycles=5_000_000, hold_cycles=0)
    assert entry.track_limit and entry.fs == model.FS_TOP
    assert entry.steps == model.FS_TOP - entry.calibration.fs
    assert not entry.held and entry.cause == "window"
    assert entry.fs_room == 0 and entry.least_tap_mv == pytest.approx(-90.0)


def test_saturated_calibration_is_lost_at_once(monkeypatch):
    real = model.calibrate

    def saturated(params, n):
        return dataclasses.replace(real(params, n), saturated=True, cal_fail=True)

    monkeypatch.setattr(model, "calibrate", saturated)
    entry = drift.follow(START, scaled(1.05), 24, TAU)
    assert (entry.lost_cycle, entry.cause) == (0, "cal_fail")


def test_follow_refuses_bad_input():
    with pytest.raises(drift.DriftError):
        drift.follow(START, START, 31, TAU)
    with pytest.raises(drift.DriftError):
        drift.follow(START, START, 24, TAU, drift_cycles=0)
    with pytest.raises(model.ModelError):
        drift.follow(START, START, 24, -TAU)


def test_after_takes_the_followed_code_and_the_far_end_slope():
    end = scaled(0.9, current=1.3)
    entry = drift.follow(START, end, 24, TAU, drift_cycles=400_000, hold_cycles=100_000)
    band = entry.calibration.band
    figures = drift.after(end, entry, TAU)
    expected = model.loop_figures(end.icp(entry.code), end.curves[band].slope(entry.vz_v), 24, end.r, end.c1,
                                  end.c2, end.fref)
    assert figures.loop.bandwidth_hz == pytest.approx(expected.bandwidth_hz)
    assert figures.loop.margin_deg == pytest.approx(expected.margin_deg)
    assert entry.code != entry.calibration.code
    held = model.loop_figures(end.icp(entry.calibration.code), end.curves[band].slope(entry.vz_v), 24, end.r,
                              end.c1, end.c2, end.fref)
    assert figures.loop.bandwidth_hz != pytest.approx(held.bandwidth_hz, rel=0.02)
    assert 0 < figures.step_error_s < 20e-12


def test_after_refuses_a_lost_case():
    entry = drift.follow(START, scaled(1.1), 24, TAU, drift_cycles=30_000, hold_cycles=20_000)
    with pytest.raises(drift.DriftError):
        drift.after(START, entry, TAU)


def drift_case(n, fs, sense):
    return drift.Drift(n=n, calibration=None, direction=sense, lost_cycle=None, cause=None, fs=fs, code=6,
                       track_limit=False, steps=0, vz_v=0.35, least_tap_mv=60.0)


def test_fs_room_in_the_direction_of_the_drift():
    assert drift_case(24, 114, 1).fs_room == 13
    assert drift_case(24, 114, -1).fs_room == 114
    assert drift_case(24, 127, 1).fs_room == 0


def test_least_fs_room_in_either_order():
    wide, narrow, tie = drift_case(20, 40, -1), drift_case(21, 9, -1), drift_case(22, 118, 1)
    assert drift.least_fs_room((wide, narrow)) is narrow
    assert drift.least_fs_room((narrow, wide)) is narrow
    assert drift.least_fs_room((narrow, tie)) is narrow
    assert drift.least_fs_room((tie, narrow)) is tie
    with pytest.raises(drift.DriftError):
        drift.least_fs_room([])


def test_held_room_keeps_the_calibration_fs():
    end = scaled(1.25)
    calibration, room = drift.held_room(START, end, 24)
    assert calibration == model.calibrate(START, 24)
    assert room == drift.room(end, calibration.band, 24, calibration.fs)
    assert not room.reached


# MIRROR LINE

def mirror_wave(tau=20e-6, step=1.5e-3, length=100e-6, rise=1e-6):
    times = np.linspace(0, length, 5001)
    line = 0.31 + np.where(times < rise, 0.0, step * (1 - np.exp(-(times - rise) / tau)))
    return times, line


@pytest.mark.parametrize("step", [1.5e-3, -0.3e-3])
def test_mirror_tau_of_five_time_constants(step):
    times, line = mirror_wave(step=step)
    assert fsbench.mirror_tau(times, line, 1e-6) == pytest.approx(20e-6, rel=1e-3)


def test_mirror_tau_fits_the_final_value():
    times, line = mirror_wave()
    assert fsbench.settling_tau(times, line, 1e-6) < 0.96 * 20e-6
    assert fsbench.mirror_tau(times, line, 1e-6) == pytest.approx(20e-6, rel=1e-3)


def test_mirror_tau_refuses_a_wave_it_cannot_fit():
    times, line = mirror_wave()
    with pytest.raises(measure.MeasureError):
        fsbench.mirror_tau(times, np.full(times.size, 0.31), 1e-6)
    with pytest.raises(measure.MeasureError):
        fsbench.mirror_tau(times[:30], line[:30], 1e-6)
    short_times, short_line = mirror_wave(length=30e-6)
    with pytest.raises(measure.MeasureError):
        fsbench.mirror_tau(short_times, short_line, 1e-6)
    broken = line.copy()
    broken[100] = math.nan
    with pytest.raises(measure.MeasureError):
        fsbench.mirror_tau(times, broken, 1e-6)


def test_mirror_deck_steps_one_code_with_the_filter_open(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en fast ibn out vdd vss\n.ends\n")
    corner = spice_corner(tmp_path)
    deck = fsbench.mirror_deck(corner, cells, 20e-9)
    assert "xvco 0 0 0 0 0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 0 0 ibn osc vdd 0 vco" in deck
    assert "vfs0 fs0 0 pwl(0 0 1e-06 0 1.00005e-06 0.7)" in deck
    assert all(f"vfs{k} fs{k} 0 0\n" in deck for k in range(1, 6)) and "vfs6 fs6 0 0.7\n" in deck
    assert ".tran 2.000e-08 1.000e-04 0 2.000e-08" in deck


def spice_corner(folder):
    from waiquad import spice
    return spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.0, None, folder / "header.spice", None, folder)


# FILES AND THE LOGIC RUN

CASES = [{"name": "a", "start": "tt_cold", "end": "tt_hot", "n": 20, "ramp_cycles": 10, "share": 1.0,
          "limit_cycles": 100},
         {"name": "b", "start": "tt_hot", "end": "tt_cold", "n": 20, "ramp_cycles": 10, "share": 1.0,
          "limit_cycles": 100}]


@pytest.mark.parametrize("outcome, figures", [
    ("pass", {"a": {"passed": 1}}),
    ("fail", {"a": {"passed": 1}, "b": {"passed": 1}}),
], ids=["case_missing", "failed_outside_cases"])
def test_relock_run_that_cannot_be_read_fails(tmp_path, monkeypatch, outcome, figures):
    monkeypatch.setattr(logicsim, "run", lambda *args, **kwargs: ({"drift_relock": outcome}, figures))
    with pytest.raises(logicsim.LogicSimError):
        drift.relock(CASES, {"tt_cold": CASE, "tt_hot": CASE}, tmp_path)


def test_relock_stages_the_ends_and_cases(tmp_path, monkeypatch):
    seen = {}

    def run(folder, module, params_dir=None, **kwargs):
        seen["files"] = sorted(path.name for path in Path(params_dir).iterdir())
        seen["cases"] = json.loads((Path(params_dir) / "drift_cases.json").read_text())
        return {"drift_relock": "fail"}, {"a": {"passed": 1}, "b": {"passed": 0}}

    monkeypatch.setattr(logicsim, "run", run)
    results = drift.relock(CASES, {"tt_cold": CASE, "tt_hot": CASE}, tmp_path)
    assert seen["files"] == ["drift_cases.json", "params_tt_cold.json", "params_tt_hot.json"]
    assert seen["cases"] == CASES
    assert [results[name]["passed"] for name in ("a", "b")] == [1, 0]


TRACK_CASES = [{"name": "a", "start": "tt_cold_high", "end": "tt_hot_low", "n": 20, "drift_cycles": 1000,
                "hold_cycles": 100, "mirror_tau_s": TAU}]


def test_track_logic_stages_the_ends_and_cases(tmp_path, monkeypatch):
    seen = {}

    def run(folder, module, params_dir=None, **kwargs):
        seen["module"] = module
        seen["files"] = sorted(path.name for path in Path(params_dir).iterdir())
        seen["cases"] = json.loads((Path(params_dir) / "drift_track_cases.json").read_text())
        return {"drift_track": "fail"}, {"a": {"passed": 0}}

    monkeypatch.setattr(logicsim, "run", run)
    results = drift.track_logic(TRACK_CASES, {"tt_cold_high": CASE, "tt_hot_low": CASE}, tmp_path)
    assert seen["module"] == "test_drift_track"
    assert seen["files"] == ["drift_track_cases.json", "params_tt_cold_high.json", "params_tt_hot_low.json"]
    assert seen["cases"] == TRACK_CASES
    assert results == {"a": {"passed": 0}}


@pytest.mark.parametrize("outcome, figures", [
    ({"drift_track": "pass"}, {}),
    ({"drift_track": "fail"}, {"a": {"passed": 1}}),
    ({"drift_relock": "pass"}, {"a": {"passed": 1}}),
], ids=["case_missing", "failed_outside_cases", "other_test"])
def test_track_run_that_cannot_be_read_fails(tmp_path, monkeypatch, outcome, figures):
    monkeypatch.setattr(logicsim, "run", lambda *args, **kwargs: (outcome, figures))
    with pytest.raises(logicsim.LogicSimError):
        drift.track_logic(TRACK_CASES, {"tt_cold_high": CASE, "tt_hot_low": CASE}, tmp_path)


# BENCH JOBS

def bench_script():
    import importlib.util
    import sys
    spec = importlib.util.spec_from_file_location("drift_bench", Path(__file__).parent.parent / "benches" / "drift.py")
    script = importlib.util.module_from_spec(spec)
    sys.modules["drift_bench"] = script
    spec.loader.exec_module(script)
    return script


def fake_ends(script, monkeypatch, unbenched, failing=None):
    """A bench run on one pairing of tt, whose ends are the test parameters with some bands left out."""
    from waiquad import spice
    calls = []

    def end(process, name, folder):
        if name == failing:
            raise spice.SimulationError("Timestep too small")
        data = copy.deepcopy(DATA)
        for band in unbenched[name]:
            data["bands"][band] = None
        data["fs"]["mirror_tau_s"] = TAU
        return data, 60.0

    def bands(process, name, folder, wanted, known):
        calls.append((name, tuple(wanted), tuple(band for band, curve in enumerate(known) if curve is None)))
        return {band: (DATA["bands"][band]["vctrl_v"], DATA["bands"][band]["freq_hz"]) for band in wanted}, 30.0

    def follow(start_path, end_path):
        entry = drift_case(24, 30, -1)
        return [(entry, None)], 6.0

    monkeypatch.setattr(script, "PROCESSES", ("tt",))
    monkeypatch.setattr(script, "PAIRINGS", {"a": ("cold_high", "hot_low")})
    monkeypatch.setattr(script, "bench_end", end)
    monkeypatch.setattr(script, "bench_bands", bands)
    monkeypatch.setattr(script, "follow_direction", follow)
    monkeypatch.setattr(script, "relock_cases", lambda *args: [])
    monkeypatch.setattr(script, "logic_job", lambda function, cases, ends, folder: ({case["name"]: {"passed": 1}
                                                                                   for case in cases}, 3.0))
    return calls


def run_bench(script, folder):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        run = script.Run(pool, folder)
        run.start()
        run.wait()
    return run


def test_each_end_gets_the_bands_of_the_other(tmp_path, monkeypatch):
    script = bench_script()
    calls = fake_ends(script, monkeypatch, {"cold_high": [3, 15], "hot_low": [5]})
    run = run_bench(script, tmp_path)
    assert sorted(calls) == [("cold_high", (3, 15), (3, 15)), ("hot_low", (5,), (5,))]
    for name in ("tt_cold_high", "tt_hot_low"):
        written = json.loads((tmp_path / f"params_{name}.json").read_text())
        assert all(entry is not None for entry in written["bands"])
    assert run.cpu == {"tt_cold_high": 90.0, "tt_hot_low": 90.0}
    assert sorted(run.runs) == [("tt", "a", "cold_high", "hot_low"), ("tt", "a", "hot_low", "cold_high")]
    assert sorted(run.track) == ["tt_cold_high_to_hot_low_24", "tt_hot_low_to_cold_high_24"]


def test_band_left_out_at_both_ends_is_not_benched(tmp_path, monkeypatch):
    script = bench_script()
    calls = fake_ends(script, monkeypatch, {"cold_high": [3], "hot_low": [3]})
    run = run_bench(script, tmp_path)
    assert calls == []
    assert json.loads((tmp_path / "params_tt_hot_low.json").read_text())["bands"][3] is None
    assert run.cpu == {"tt_cold_high": 60.0, "tt_hot_low": 60.0}


def test_failed_end_fails_the_run(tmp_path, monkeypatch):
    from waiquad import spice
    script = bench_script()
    fake_ends(script, monkeypatch, {"cold_high": [], "hot_low": []}, failing="hot_low")
    with pytest.raises(spice.SimulationError):
        run_bench(script, tmp_path)
    assert not (tmp_path / "params_tt_cold_high.json").exists()


def test_track_case_takes_the_least_room_of_the_held_cases():
    script = bench_script()
    params = {"tt_a": scaled(1.0, tau=18e-6), "tt_b": scaled(1.0, tau=25e-6)}
    held, narrow = drift_case(20, 40, -1), drift_case(21, 9, -1)
    lost = dataclasses.replace(drift_case(22, 2, -1), lost_cycle=512, cause="taps")
    for entries in ((held, narrow, lost), (lost, narrow, held)):
        case = script.track_case("tt", "a", "b", list(entries), params)
        assert case["n"] == 21 and case["name"] == "tt_a_to_b_21"
        assert case["mirror_tau_s"] == 25e-6
        assert (case["drift_cycles"], case["hold_cycles"]) == (drift.DRIFT_CYCLES, drift.HOLD_CYCLES)
    assert script.track_case("tt", "a", "b", [lost], params)["n"] == 22
