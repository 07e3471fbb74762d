import copy
import json
from pathlib import Path

import pytest

from waiquad import digest, drift, logicsim, model

CASE = Path(__file__).parent / "cases" / "loop_params.json"
DATA = json.loads(CASE.read_text())
START = model.Parameters(DATA)


def scaled(factor, current=1.0):
    """The test parameters with every band's frequency and every pump current scaled."""
    data = copy.deepcopy(DATA)
    for band in data["bands"]:
        band["freq_hz"] = [f * factor for f in band["freq_hz"]]
    for key in ("up_a", "dn_a"):
        data["pump"][key] = [i * current for i in data["pump"][key]]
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
    n, fs = 24, 34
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


def test_least_room_picks_the_smallest_in_either_order():
    n = 24
    band = model.calibrate(START, n).band
    wide = drift.Hold(n=n, calibration=None, room=drift.room(START, band, n), track=None, loop=None)
    narrow = drift.Hold(n=n, calibration=None, room=drift.room(scaled(1.05), band, n), track=None, loop=None)
    for order in ((wide, narrow), (narrow, wide)):
        assert drift.least_room(order, "least_mv") is narrow
        assert drift.least_room(order, "least_pct") is narrow
    assert drift.least_room((wide, wide)) is wide
    with pytest.raises(drift.DriftError):
        drift.least_room([])


def test_crossing_share_of_a_scaled_end():
    n = 24
    band = model.calibrate(START, n).band
    bottom = START.curves[band].reach[0]
    share = drift.crossing_share(START, scaled(1.3), band, n, 0.005)
    assert share == pytest.approx((6e9 * 1.005 / bottom - 1) / 0.3, abs=1e-5)
    with pytest.raises(drift.DriftError):
        drift.crossing_share(START, scaled(1.01), band, n, 0.005)


def test_crossing_share_takes_the_held_fs():
    n, fs = 24, 34
    band = model.calibrate(START, n).band
    bottom = START.curves[band].reach[0] + START.centre_frequency(band) * (START.fs_ratio(fs) - 1)
    share = drift.crossing_share(START, scaled(1.3), band, n, 0.005, fs)
    assert share == pytest.approx((6e9 * 1.005 / bottom - 1) / 0.3, abs=1e-5)


# LOOP THROUGH THE DRIFT

def test_small_drift_holds_lock():
    entry = drift.hold(START, scaled(1.03), 24, ramp_cycles=300, hold_cycles=100)
    assert entry.held and entry.track.lost_cycles == 0
    assert entry.track.peak_error_s < 200e-12
    assert entry.track.vctrl_v < START.lock_voltage(entry.calibration.band, 24)
    assert entry.loop.margin_deg > 50


def test_band_short_at_the_far_end_is_lost_without_a_run():
    entry = drift.hold(START, scaled(1.25), 24)
    assert not entry.held and entry.track is None and entry.room.below_pct < 0


def test_loop_slips_when_the_band_runs_out():
    calibration = model.calibrate(START, 24)
    result = drift.track(START, scaled(1.25), calibration, 24, ramp_cycles=300, hold_cycles=100)
    assert result.lost_cycles > 0 and not result.held
    assert 0 < result.first_lost < 400


def test_modulus_out_of_range_fails():
    with pytest.raises(drift.DriftError):
        drift.hold(START, START, 31)


# FILES AND THE LOGIC RUN

def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "params_drift_tt_cold.json").write_text(CASE.read_text())
    with pytest.raises(drift.DriftError, match="params_drift_tt_hot"):
        drift.parameter_files(tmp_path, "tt")


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "params_drift_tt_cold.json").write_text(CASE.read_text())
    (tmp_path / "params_drift_tt_hot.json").write_text(CASE.read_text()[:300])
    with pytest.raises(model.ModelError):
        drift.parameter_files(tmp_path, "tt")


def drift_sets(folder, tree, ends=drift.ENDS):
    """The test parameters as both ends of tt, benched on a tree holding the bias cell."""
    netlists = tree / "build" / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / "bias.spice").write_text(f"** sch_path: {tree}/xschem/cells/bias.sch\n" + BIAS)
    stamp = digest.digests(digest.cell_paths(["bias"]), tree)
    folder.mkdir(exist_ok=True)
    for end in ends:
        (folder / f"params_drift_tt_{end}.json").write_text(json.dumps({**DATA, "netlists": stamp}))


BIAS = ".subckt bias vdd vss en ibn ibp\nNmn1 ibn ibn vss vss nmos_lvt l=40n nfin=5\n.ends\n"


def test_sets_benched_on_the_tree_pass(tmp_path):
    drift_sets(tmp_path / "cases", tmp_path / "bench")
    drift_sets(tmp_path / "unused", tmp_path / "clone")
    paths, parameters = drift.parameter_files(tmp_path / "cases", "tt", tmp_path / "clone")
    assert sorted(paths) == ["cold", "hot"]
    assert parameters["hot"].r == START.r


def test_set_on_a_changed_netlist_fails(tmp_path):
    drift_sets(tmp_path / "cases", tmp_path / "bench")
    (tmp_path / "bench" / "build" / "netlist" / "bias.spice").write_text(BIAS.replace("nfin=5", "nfin=10"))
    with pytest.raises(drift.DriftError, match="netlists of bias .*make drift-params"):
        drift.parameter_files(tmp_path / "cases", "tt", tmp_path / "bench")


def test_set_without_digests_fails(tmp_path):
    drift_sets(tmp_path / "cases", tmp_path / "bench", ends=["hot"])
    (tmp_path / "cases" / "params_drift_tt_cold.json").write_text(CASE.read_text())
    with pytest.raises(drift.DriftError, match="params_drift_tt_cold.json names no netlists .*make drift-params"):
        drift.parameter_files(tmp_path / "cases", "tt", tmp_path / "bench")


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
