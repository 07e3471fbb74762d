import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from waiquad import drift, model

CASE = Path(__file__).parent / "cases" / "loop_params.json"
DATA = json.loads(CASE.read_text())
PARAMS = model.Parameters(DATA)
T = 4e-9


def edited(change):
    data = copy.deepcopy(DATA)
    change(data)
    return data


def held(band=12, sel=3, n=16, **extra):
    """Controls with the loop open and vctrl held at a tap."""
    return model.Controls(en_bias=1, en_vco=1, en_pre=1, sel=sel, band=band, n=n, **extra)


def started(params=PARAMS):
    """A plant whose bias and mirror line have settled."""
    plant = model.Plant(params)
    for _ in range(256):
        plant.cycle(held(fast=1))
    return plant


# PARAMETERS

def test_parameters_load_from_path_and_dict():
    assert model.Parameters(CASE).r == model.Parameters(DATA).r == 1e4
    assert PARAMS.icp(6) == pytest.approx(17.5e-6)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("filter"),
    lambda d: d["pump"].pop("leakage_a"),
    lambda d: d["bands"][3].pop("freq_hz"),
    lambda d: d.pop("source"),
], ids=["filter", "leakage", "curve", "source"])
def test_missing_key_fails(change):
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


@pytest.mark.parametrize("change", [
    lambda d: d["bands"].pop(),
    lambda d: d["pump"]["up_a"].pop(),
    lambda d: d["preset"]["taps_v"].append(0.6),
    lambda d: d["divider"]["spacing_s"].pop(),
    lambda d: d["bands"][0]["freq_hz"].pop(),
], ids=["bands", "up", "taps", "spacing", "curve"])
def test_wrong_length_fails(change):
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


@pytest.mark.parametrize("value", ["1e-9x", float("nan"), float("inf"), None, True])
def test_garbled_number_fails(value):
    def change(d):
        d["pump"]["leakage_a"] = value
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:500])
    with pytest.raises(model.ModelError):
        model.Parameters(path)
    with pytest.raises(model.ModelError):
        model.Parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("key, index", [("freq_hz", 4), ("vctrl_v", 6)])
def test_non_monotonic_curve_fails(key, index):
    def change(d):
        values = d["bands"][7][key]
        values[index], values[index + 1] = values[index + 1], values[index]
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


def test_curve_short_of_window_fails():
    def change(d):
        d["bands"][2]["vctrl_v"] = d["bands"][2]["vctrl_v"][3:]
        d["bands"][2]["freq_hz"] = d["bands"][2]["freq_hz"][3:]
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


def test_bad_controls_fail():
    plant = model.Plant(PARAMS)
    for bad in (held(band=16), held(sel=8), held(n=15), held(n=32), held(code=-1), held(fast=2)):
        with pytest.raises(model.ModelError):
            plant.cycle(bad)


# TRIM RULE

def test_trim_code_nominal():
    # Kvco 6.5 GHz/V, 30 mV taps: 64-cycle counts differ by 16 * 6.5e9 * 0.12 / 250e6 = 49.9
    assert model.trim_code(470, 520, 30) == (6, False)


def test_trim_code_rounds_half_up():
    # 24 * 371 / (16 * 53) = 10.5 units
    assert model.trim_code(400, 453, 24) == (3, False)


def test_trim_code_clamps():
    assert model.trim_code(400, 600, 16) == (0, True)
    assert model.trim_code(400, 420, 30) == (15, True)
    assert model.trim_code(400, 400, 30) == (15, True)
    assert model.trim_code(400, 390, 30) == (15, True)
    # just inside both ends: 8 and 23 units
    assert model.trim_code(400, 400 + 371 * 16 // (16 * 8), 16) == (0, False)
    assert model.trim_code(400, 416, 16) == (15, False)


def test_trim_code_refuses_non_integers():
    with pytest.raises(model.ModelError):
        model.trim_code(400.5, 450, 30)
    with pytest.raises(model.ModelError):
        model.trim_code(400, None, 30)


def test_fitted_trim_constant_gives_its_crossover(monkeypatch):
    constant = model.fit_trim_constant(PARAMS, 30, 6e6)
    # the test file is built on the same figures as the constant in use
    assert constant == pytest.approx(model.TRIM_CONSTANT, rel=0.05)
    monkeypatch.setattr(model, "TRIM_CONSTANT", round(model.fit_trim_constant(PARAMS, 30, 4.5e6)))
    cal = model.calibrate(PARAMS, 30)
    kvco = PARAMS.curves[cal.band].slope(PARAMS.lock_voltage(cal.band, 30))
    figures = model.loop_figures(PARAMS.icp(cal.code), kvco, 30, PARAMS.r, PARAMS.c1, PARAMS.c2, PARAMS.fref)
    # about 10.5 units, so the code step is near 10 %
    assert cal.code == 2
    assert figures.crossover_hz == pytest.approx(4.5e6, rel=0.06)


# FS

def test_fs_steps_known_answers():
    # 1.196 % a step: 12 % takes ten steps, and the limit and a dead count stop the count
    assert model.fs_steps(100, 100, 10) == 0
    assert model.fs_steps(100, 101, 10) == 1
    assert model.fs_steps(100, 112, 31) == 10
    assert model.fs_steps(100, 1000, 5) == 5
    assert model.fs_steps(0, 10, 7) == 7


def test_coarse_fs_in_either_direction():
    # band 15 at 230 against 247 (240 plus 1/32) is 7.4 % short, so seven steps up
    assert model.coarse_fs(230, 60, 30) == model.FS_MID + 7
    # band 0 at 140 against 124 (128 less 1/32) is 12.9 % high, so eleven steps down
    assert model.coarse_fs(300, 140, 16) == model.FS_MID - 11
    assert model.coarse_fs(300, 60, 24) == model.FS_MID


def test_fine_fs_rounds_to_the_nearest_step():
    # 470 and 490 lie 2.1 % either side of 480, which is 1.7 steps, so two steps each way
    assert model.fine_fs(470, 30, 64) == 66
    assert model.fine_fs(490, 30, 64) == 62
    assert model.fine_fs(482, 30, 64) == 64
    assert model.fine_fs(400, 30, 64, limit=1) == 65
    assert model.fine_fs(470, 30, 127) == 127


def test_fs_adds_a_current_rather_than_a_gain():
    assert PARAMS.fs_ratio(model.FS_MID) == 1.0
    assert PARAMS.fs_ratio(95) == pytest.approx(10.992 / 7.5942)
    centre = PARAMS.curves[12].frequency(PARAMS.taps[3])
    added = centre * (PARAMS.fs_ratio(72) - 1)
    for sel in (1, 5):
        v = PARAMS.taps[sel]
        assert PARAMS.frequency(12, v, 72) - PARAMS.curves[12].frequency(v) == pytest.approx(added)
    assert PARAMS.frequency(12, PARAMS.taps[3], 72) == pytest.approx(centre * PARAMS.fs_ratio(72))


@pytest.mark.parametrize("change", [
    lambda d: d.pop("fs"),
    lambda d: d["fs"].pop("fast_tau_s"),
    lambda d: d["preset"].pop("track_taps_v"),
    lambda d: d["preset"]["track_taps_v"].pop("t5"),
    lambda d: d["fs"].update(freq_hz=[7e9, 6e9, 8e9]),
    lambda d: d["fs"].update(monotonic=False),
    lambda d: d["fs"].update(codes=[32, 63, 95]),
    lambda d: d["fs"].update(fast_tau_s="40n"),
], ids=["fs", "tau", "track_taps", "t5", "falling", "not_monotonic", "middle", "garbled"])
def test_bad_fs_input_fails(change):
    with pytest.raises(model.ModelError):
        model.Parameters(edited(change))


@pytest.mark.parametrize("vz, expected", [
    (0.35, (0, 0, 0)), (0.40, (1, 0, 0)), (0.42, (1, 0, 1)), (0.30, (0, 1, 0)), (0.28, (0, 1, 1)),
])
def test_comparators(vz, expected):
    found = PARAMS.comparators(vz)
    assert (found["above"], found["below"], found["outside"]) == expected


def test_fs_step_follows_the_fast_lag():
    quick, slow = started(), started()
    before = quick.cycle(held(fast=1)).frequency_hz
    slow.cycle(held(fast=0))
    for _ in range(model.FS_SETTLE_CYCLES):
        a = quick.cycle(held(fast=1, fs=72))
        b = slow.cycle(held(fast=0, fs=72))
    full = PARAMS.frequency(12, PARAMS.taps[3], 72) - before
    # 128 ns is 3.2 time constants of 40 ns, against 20 us with fast low
    assert (a.frequency_hz - before) / full == pytest.approx(1 - math.exp(-3.2), abs=0.02)
    assert (b.frequency_hz - before) / full < 0.01


def test_calibrate_puts_the_lock_point_at_the_centre_tap():
    for n in (16, 23, 30):
        cal = model.calibrate(PARAMS, n)
        offset = PARAMS.frequency(cal.band, PARAMS.taps[3], cal.fs) / (n * PARAMS.fref) - 1
        assert abs(offset) < 0.01 and cal.sel == model.SEARCH_SEL


# LINEAR LOOP

def second_order(icp, kvco, n, r, c1):
    """Crossover, margin and -3 dB bandwidth of the loop without C2 and sampling, in closed form."""
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * wn / 2
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    wc = wn * math.sqrt(x)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return wc / (2 * math.pi), math.degrees(math.atan(wc * r * c1)), w3 / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco, n", [(17.5e-6, 6.5e9, 30), (12e-6, 3e9, 16)])
def test_loop_figures_known_answer(icp, kvco, n):
    fc, pm, bw = second_order(icp, kvco, n, 1e4, 12e-12)
    figures = model.loop_figures(icp, kvco, n, 1e4, 12e-12, 1e-21)
    assert figures.crossover_hz == pytest.approx(fc, rel=1e-4)
    assert figures.margin_deg == pytest.approx(pm, abs=0.01)
    assert figures.bandwidth_hz == pytest.approx(bw, rel=1e-4)


def test_sampling_lag_takes_margin_at_crossover():
    fc, pm, _ = second_order(17.5e-6, 6.5e9, 30, 1e4, 12e-12)
    figures = model.loop_figures(17.5e-6, 6.5e9, 30, 1e4, 12e-12, 1e-21, fref=250e6)
    assert figures.crossover_hz == pytest.approx(fc, rel=1e-4)
    assert figures.margin_deg == pytest.approx(pm - 360 * fc * T / 2, abs=0.01)


def test_plan_loop():
    # 6 MHz crossover, 67 deg, 8.5 MHz at -3 dB with the filter's C2 and the sampling lag
    figures = model.loop_figures(17.4e-6, 6.5e9, 30, 1e4, 12e-12, 0.3e-12, fref=250e6)
    assert figures.crossover_hz == pytest.approx(6.0e6, rel=0.03)
    assert figures.margin_deg == pytest.approx(67, abs=1.5)
    assert figures.bandwidth_hz == pytest.approx(8.5e6, rel=0.05)


def test_loop_figures_refuse_bad_values():
    for bad in (0.0, -1e-6, math.nan):
        with pytest.raises(model.ModelError):
            model.loop_figures(bad, 6.5e9, 30, 1e4, 12e-12, 0.3e-12)


def test_pick_worst_in_either_order():
    low, high = {"bw": 6.1, "n": 16}, {"bw": 11.9, "n": 30}
    assert model.pick_worst([low, high], "bw", True)["n"] == 30
    assert model.pick_worst([high, low], "bw", True)["n"] == 30
    assert model.pick_worst([low, high], "bw", False)["n"] == 16
    assert model.pick_worst([high, low], "bw", False)["n"] == 16


def test_loop_rows_worst_cases():
    rows = model.loop_rows(PARAMS)
    assert rows["unreached"] == []
    assert rows["bw_min_mhz"] < rows["bw_max_mhz"]
    # a larger R and a smaller C1 raise the bandwidth, and the low C2 pole takes margin
    assert rows["bw_max_case"]["spread"][:2] == (0.2, -0.2)
    assert rows["bw_min_case"]["spread"][:2] == (-0.2, 0.2)
    assert rows["pm_min_case"]["spread"] == (-0.2, -0.2, 0.2)
    assert 5 < rows["bw_min_mhz"] < 8 and 10 < rows["bw_max_mhz"] < 14 and 55 < rows["pm_min_deg"] < 62


def test_loop_rows_tracking_resistor_holds_bandwidth():
    fixed, tracked = model.loop_rows(PARAMS), model.loop_rows(PARAMS, resistor_tracks=True)
    assert tracked["bw_max_mhz"] - tracked["bw_min_mhz"] < fixed["bw_max_mhz"] - fixed["bw_min_mhz"]
    assert tracked["bw_max_case"]["spread"][0] == -0.2


def test_loop_rows_sweep_about_the_nominal_passives():
    def scaled(d):
        d["filter"] = {"r_ohm": d["filter"]["r_ohm"] * 0.8, "c1_f": d["filter"]["c1_f"] * 1.2,
                       "c2_f": d["filter"]["c2_f"] * 1.2}
        d["pump"]["up_a"] = [i / 0.8 for i in d["pump"]["up_a"]]
        d["pump"]["dn_a"] = [i / 0.8 for i in d["pump"]["dn_a"]]
    nominal = model.loop_rows(PARAMS, resistor_tracks=True)
    corner = model.loop_rows(edited(scaled), resistor_tracks=True, passive_scale=(0.8, 1.2))
    twice = model.loop_rows(edited(scaled), resistor_tracks=True)
    for key in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert corner[key] == pytest.approx(nominal[key], rel=1e-9)
    assert twice["pm_min_deg"] != pytest.approx(nominal["pm_min_deg"], rel=1e-3)
    with pytest.raises(model.ModelError):
        model.loop_rows(PARAMS, passive_scale=(0.0, 1.0))


def test_loop_rows_list_unreached_modulus():
    def change(d):
        for band in d["bands"]:
            band["freq_hz"] = [f * 0.35 for f in band["freq_hz"]]
    rows = model.loop_rows(edited(change))
    assert rows["unreached"] and rows["unreached"][-1] == 30


# CALIBRATION

def search(counts, n):
    return model.search_band(lambda band: counts[band], n)


def test_search_keeps_nearer_band_in_either_order():
    target = 8 * 30
    below_near = [target - 100 + 13 * b for b in range(16)]
    nearer_low = {b: c for b, c in enumerate(below_near)}
    band, _, _ = search(nearer_low, 30)
    low = max(b for b, c in nearer_low.items() if c < target)
    assert (nearer_low[low + 1] - target < target - nearer_low[low]) == (band == low + 1)
    assert band in (low, low + 1)
    # nearer above, then nearer below
    counts = {b: 195 + 10 * b for b in range(16)}
    counts[5], counts[6] = 236, 241
    assert search(counts, 30)[0] == 6
    counts[5], counts[6] = 239, 244
    assert search(counts, 30)[0] == 5


def test_search_tie_keeps_lower_band():
    counts = {b: 195 + 10 * b for b in range(16)}
    counts[5], counts[6] = 238, 242
    assert search(counts, 30)[0] == 5


def test_search_flags_target_beyond_bands():
    assert search({b: 300 + b for b in range(16)}, 30) == (0, {8: 308, 4: 304, 2: 302, 1: 301, 0: 300}, True)
    band, _, beyond = search({b: 100 + b for b in range(16)}, 30)
    assert band == 15 and beyond


def test_calibrate_nominal():
    cal = model.calibrate(PARAMS, 30)
    assert (cal.band, cal.code, cal.saturated, cal.cal_fail, cal.in_window) == (12, 6, False, False, True)
    assert cal.count_high - cal.count_low == pytest.approx(16 * 6.5e9 * 0.12 / 250e6, abs=2)


def test_calibrate_fails_when_bands_fall_short():
    def change(d):
        for band in d["bands"]:
            band["freq_hz"] = [f * 0.35 for f in band["freq_hz"]]
    cal = model.calibrate(edited(change), 30)
    assert cal.band == 15 and cal.cal_fail and not cal.in_window


# PLANT

def test_ck4_counts_a_quarter_of_the_oscillator():
    plant = started()
    count = sum(len(plant.cycle(held()).ck4_rise) for _ in range(32))
    expected = 32 * PARAMS.curves[12].frequency(PARAMS.taps[3]) / 4 / 250e6
    assert abs(count - expected) <= 1


def test_fdiv_period_and_modulus_change_at_falling_edge():
    plant = started()
    f = PARAMS.curves[12].frequency(PARAMS.taps[3])
    rises, falls = [], []
    for k in range(40):
        cycle = plant.cycle(held(n=16 if k < 20 else 27))
        rises += [k * T + t for t in cycle.fdiv_rise]
        falls += [k * T + t for t in cycle.fdiv_fall]
    periods = np.diff(rises) * f
    assert periods[0] == pytest.approx(16, abs=1e-3)
    assert periods[-1] == pytest.approx(27, abs=1e-3)
    changed = int(np.argmax(periods > 20))
    last_fall_before = max(t for t in falls if t < 20 * T)
    # the period holding the first fall after the change is the first long one
    assert rises[changed] < min(t for t in falls if t > 20 * T) < rises[changed + 1]
    assert last_fall_before < 20 * T < rises[changed + 1]


@pytest.mark.parametrize("n", [16, 17, 19, 30])
def test_ck4_edges_follow_the_switched_phase(n):
    plant = started()
    f = PARAMS.curves[12].frequency(PARAMS.taps[3])
    rises, ck4 = [], []
    for k in range(12):
        cycle = plant.cycle(held(n=n))
        rises += [k * T + t for t in cycle.fdiv_rise]
        ck4 += [k * T + t for t in cycle.ck4_rise]
    # n // 4 edges each fdiv period, four oscillator cycles apart from the fdiv edge, the last one stretched
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = [t for t in ck4 if start - 1e-13 < t < stop - 1e-13]
        assert np.allclose((np.array(inside) - start) * f, 4 * np.arange(n // 4), atol=1e-3)


def test_modulus_and_falling_edge_position():
    assert [model.modulus(0, 0, 0), model.modulus(1, 0, 2), model.modulus(1, 1, 3)] == [16, 26, 31]
    plant = started()
    f = PARAMS.curves[12].frequency(PARAMS.taps[3])
    rises, falls = [], []
    for k in range(20):
        cycle = plant.cycle(held(n=25))
        rises += [k * T + t for t in cycle.fdiv_rise]
        falls += [k * T + t for t in cycle.fdiv_fall]
    high = [min(t for t in falls if t > rise) - rise for rise in rises[2:-1]]
    assert high == pytest.approx([12 / f] * len(high), abs=1e-14)


def test_spacing_errors_return_in_the_fdiv_periods():
    def change(d):
        d["divider"]["spacing_s"] = [3e-12, -1e-12, 0.0, -2e-12]
    params = model.Parameters(edited(change))
    plant = started(params)
    f = params.curves[12].frequency(params.taps[3])
    rises = []
    for k in range(30):
        rises += [k * T + t for t in plant.cycle(held(n=17)).fdiv_rise]
    errors = np.diff(rises)[-8:] - 17 / f
    spacing = np.array([3e-12, -1e-12, 0.0, -2e-12])
    # DIV = 1 steps to the next phase each period, so the four spacings return in turn
    shifts = [np.allclose(errors[:4], np.roll(spacing, -k), atol=0.02e-12) for k in range(4)]
    assert any(shifts)
    assert np.allclose(errors[4:], errors[:4], atol=0.02e-12)


def test_preset_settles_to_tap():
    plant = model.Plant(PARAMS)
    start = plant.vctrl
    cycle = plant.cycle(held(sel=6))
    tap = PARAMS.taps[6]
    assert cycle.vctrl_v == pytest.approx(tap + (start - tap) * math.exp(-T / 30e-9), abs=1e-6)


def test_vco_off_gives_no_edges():
    plant = model.Plant(PARAMS)
    cycle = plant.cycle(model.Controls(en_bias=1, en_pre=1, band=12, gate=1))
    assert cycle.ck4_rise == cycle.fdiv_rise == () and cycle.frequency_hz == 0
    assert not cycle.clk_out_running


def test_mirror_filter_slows_start_without_fast():
    quick, slow = model.Plant(PARAMS), model.Plant(PARAMS)
    for _ in range(256):
        a = quick.cycle(held(fast=1))
        b = slow.cycle(held(fast=0))
    assert a.frequency_hz == pytest.approx(PARAMS.curves[12].frequency(PARAMS.taps[3]), rel=1e-3)
    assert b.frequency_hz < 0.75 * a.frequency_hz


def test_pump_up_when_fdiv_lags():
    rising = model.Plant(PARAMS)
    closed = model.Controls(en_bias=1, en_cp=1, en_vco=1, band=12, code=6, n=30, pfd_rst=0)
    rising.place_in_lock(closed, 100e-12)
    start = rising.vctrl
    assert rising.cycle(closed).vctrl_v > start + 1e-3
    falling = model.Plant(PARAMS)
    falling.place_in_lock(closed, -100e-12)
    assert falling.cycle(closed).vctrl_v < start - 1e-3


def test_held_pfd_reports_no_error():
    plant = model.Plant(PARAMS)
    assert math.isnan(plant.cycle(held()).phase_error_s)


# PHASE STEP

def test_step_settles_like_the_linear_loop():
    cal = model.calibrate(PARAMS, 30)
    step = 20e-12
    edge = model.phase_step(PARAMS, cal.band, cal.code, 30, step, 240)
    linear = model.linear_step(PARAMS, cal.band, cal.code, 30, step, 240)
    assert edge[0] == pytest.approx(step, abs=0.05e-12)
    # the pulses act a half period earlier than the lagged linear loop, so the first cycles differ most
    assert np.max(np.abs(edge - linear)) < 0.15 * step
    assert np.max(np.abs(edge[30:] - linear[30:])) < 0.02 * step
    assert abs(edge[-1]) < 0.002 * step
    # a factor of 2 in Kvco is seen
    kvco = PARAMS.curves[cal.band].slope(PARAMS.lock_voltage(cal.band, 30))
    doubled = model.linear_phase_step(PARAMS.icp(cal.code), 2 * kvco, 30, PARAMS.r, PARAMS.c1, PARAMS.c2,
                                      PARAMS.fref, step, 240)
    assert np.max(np.abs(edge - doubled)) > 0.25 * step


@pytest.mark.parametrize("step", [150e-12, -150e-12])
def test_step_sign(step):
    edge = model.phase_step(PARAMS, 12, 6, 30, step, 200)
    # the pump acts during the first pulse, so the first edge moves a little towards lock
    assert edge[0] == pytest.approx(step, rel=0.01) and abs(edge[0]) < abs(step)
    assert np.sign(edge[3]) == np.sign(step) and abs(edge[3]) < abs(step)
    assert abs(edge[-1]) < 1e-12


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_frequency_step_sign(offset):
    # vctrl 10 mV high runs the oscillator fast, so fdiv edges come early first
    edge = model.phase_step(PARAMS, 12, 6, 30, 0.0, 300, vctrl_offset_v=offset)
    assert abs(edge[0]) < 1e-12
    first = edge[np.argmax(np.abs(edge))]
    assert np.sign(first) == -np.sign(offset)
    # 10 mV at 6.5 GHz/V drifts 35 ps a cycle before the pump catches it
    assert 100e-12 < abs(first) < 300e-12
    assert abs(edge[-1]) < 0.1e-12


@pytest.mark.parametrize("offset", [4e-12, -4e-12])
def test_static_offset_sets_lock_phase(offset):
    def change(d):
        d["pump"]["offset_s"] = offset
    edge = model.phase_step(edited(change), 12, 6, 30, 0.0, 150)
    assert edge[-1] == pytest.approx(offset, abs=0.1e-12)


@pytest.mark.parametrize("leakage", [20e-9, -20e-9])
def test_leakage_sets_lock_phase(leakage):
    def change(d):
        d["pump"]["leakage_a"] = leakage
    edge = model.phase_step(edited(change), 12, 6, 30, 0.0, 150)
    # a charging leak is cancelled by dn pulses, so fdiv leads
    assert edge[-1] == pytest.approx(-leakage * T / 17.5e-6, abs=0.1e-12)


def test_start_in_lock_holds_the_static_error():
    def change(d):
        d["pump"]["leakage_a"] = 30e-9
        d["pump"]["offset_s"] = 2e-12
    params = model.Parameters(edited(change))
    static = params.static_error(6)
    assert static == pytest.approx(2e-12 - 30e-9 * T / 17.5e-6)
    edge = model.phase_step(params, 12, 6, 30, 0.0, 200)
    # the filter starts without the leakage's ripple, which costs a fraction of a picosecond
    assert np.max(np.abs(edge - static)) < 0.3e-12
    assert np.max(np.abs(edge[-10:] - static)) < 0.01e-12


def test_step_beyond_half_period_fails():
    with pytest.raises(model.ModelError):
        model.phase_step(PARAMS, 12, 6, 30, 2.1e-9, 10)


# SEQUENCE

def test_run_lock_matches_calibration_and_locks():
    run = model.run_lock(PARAMS, 30)
    cal = model.calibrate(PARAMS, 30)
    assert run.locked and run.lock_time_s < 4e-6
    assert run.calibration.band == cal.band and run.calibration.fs == cal.fs
    assert abs(run.calibration.code - cal.code) <= 1
    assert run.trace["frequency_hz"][-1] == pytest.approx(7.5e9, rel=1e-4)


def test_run_lock_refuses_bad_modulus():
    with pytest.raises(model.ModelError):
        model.run_lock(PARAMS, 31)


# TRACKING

def test_dac_units_known_answers():
    assert [model.dac_units(c) for c in (0, 1, 31, 32, 63, 64, 65, 95, 127)] == [1, 2, 32, 33, 64, 65, 67, 127, 191]


@pytest.mark.parametrize("code_ref, fs_ref, fs, expected", [
    (6, 64, 64, 6),    # no move keeps the code
    (6, 64, 72, 7),    # 14 * (195 + 81) / 260 = 14.86 units
    (6, 64, 56, 6),    # 14 * (195 + 57) / 260 = 13.57 units
    (3, 72, 65, 3),    # 11 * (243 + 67) / 324 = 10.52 units
    (3, 65, 72, 4),    # 11 * (201 + 81) / 268 = 11.57 units
    (4, 47, 39, 4),    # 12 * (144 + 40) / 192 = 11.5 units, rounded up
    (6, 64, 95, 9),    # 14 * (195 + 127) / 260 = 17.34 units
    (15, 32, 95, 15),  # 39.4 units, clamped
    (0, 95, 32, 0),    # 8 * (381 + 33) / 508 = 6.52 units, clamped
    (8, 64, 127, 15),  # 16 * (195 + 191) / 260 = 23.75 units, clamped
    (8, 64, 0, 4),     # 16 * (195 + 1) / 260 = 12.06 units
])
def test_follow_code_known_answers(code_ref, fs_ref, fs, expected):
    assert model.follow_code(code_ref, fs_ref, fs) == expected


def samples(tracker, pattern, first=1):
    """Feed (above, below) pairs at successive sample cycles; return the steps made."""
    made = []
    for k, (above, below) in enumerate(pattern, start=first):
        step = tracker.sample(k * model.TRACK_SAMPLE_CYCLES, above, below)
        if step:
            made.append((k * model.TRACK_SAMPLE_CYCLES, step))
    return made


def test_tracker_steps_are_spaced_from_closure():
    tracker = model.Tracker(72, 13)
    made = samples(tracker, [(1, 0)] * 300)
    # 25,000 cycles are 97.7 samples, so steps fall at samples 98, 196 and 294
    assert made == [(25088, 1), (50176, 1), (75264, 1)]
    # the code follows from closure's reference: 21 units moved by a quarter of 83, 85 and 87
    # against 81 are 21.13, 21.26 and 21.39, so the code stays
    assert tracker.steps == [(25088, 73, 13), (50176, 74, 13), (75264, 75, 13)]
    assert (tracker.fs, tracker.code, tracker.track_limit) == (75, 13, False)


def test_tracker_steps_down_on_two_samples_below():
    tracker = model.Tracker(72, 13)
    made = samples(tracker, [(0, 0)] * 97 + [(0, 1), (0, 0), (0, 1), (0, 1)])
    # one sample below is not enough, the second of a pair is
    assert made == [(101 * 256, -1)]
    assert tracker.steps == [(25856, 71, 13)]  # 20.87 units


def test_tracker_needs_two_successive_samples():
    tracker = model.Tracker(72, 13)
    assert samples(tracker, [(1, 0), (0, 0)] * 100 + [(0, 1), (1, 0)] * 100) == []
    assert tracker.fs == 72 and tracker.steps == []


def test_tracker_forced_code_is_kept():
    tracker = model.Tracker(72, 13, forced_code=True)
    samples(tracker, [(1, 0)] * 100)
    assert tracker.steps == [(25088, 73, 13)]


def test_tracker_counts_spacing_from_its_closure():
    tracker = model.Tracker(72, 13, closure=1000)
    made = [tracker.sample(1000 + k * 256, 1, 0) for k in range(1, 100)]
    assert made.index(1) == 97


@pytest.mark.parametrize("fs, pattern, wanted", [(126, (1, 0), 1), (1, (0, 1), -1)])
def test_tracker_end_stop_sets_track_limit(fs, pattern, wanted):
    tracker = model.Tracker(fs, 6)
    samples(tracker, [pattern] * 195)
    assert tracker.fs == fs + wanted and not tracker.track_limit
    # the next wanted step runs past the end: no step, and none later either way
    assert tracker.sample(196 * 256, *pattern) == 0
    assert tracker.track_limit and tracker.fs == fs + wanted
    flipped = pattern[::-1]
    assert samples(tracker, [flipped] * 400, first=197) == []
    assert tracker.fs == fs + wanted and len(tracker.steps) == 1


def test_tracker_refuses_garbled_input():
    for fs, code in ((128, 6), (-1, 6), (64, 16), (64.0, 6), (None, 6)):
        with pytest.raises(model.ModelError):
            model.Tracker(fs, code)
    tracker = model.Tracker(64, 6)
    tracker.sample(512, 0, 0)
    for cycle, above, below in ((768, 2, 0), (768, 1, 1), (256, 0, 0), (768.0, 0, 0)):
        with pytest.raises(model.ModelError):
            tracker.sample(cycle, above, below)
    for bad in ((64, 38, 64), (6, 64, -1), (6, 64, 128), (16, 64, 64)):
        with pytest.raises(model.ModelError):
            model.follow_code(*bad)


def test_slow_loop_lag_at_one_time_constant():
    tau = 1000 * T
    loop = model.SlowLoop(PARAMS, 12, 30, 63, tau)
    before = loop.state
    assert before.level == pytest.approx(PARAMS.fs_ratio(63) - 1.0)
    after = loop.advance(1000, 65)
    moved = (after.level - before.level) / (PARAMS.fs_ratio(65) - PARAMS.fs_ratio(63))
    assert moved == pytest.approx(1 - math.exp(-1), abs=1e-9)
    # in two halves the same, so the lag is integrated exactly
    halves = model.SlowLoop(PARAMS, 12, 30, 63, tau)
    halves.advance(500, 65)
    assert halves.advance(500, 65).level == pytest.approx(after.level, abs=1e-12)


def test_slow_loop_puts_vz_where_the_band_meets_the_target():
    loop = model.SlowLoop(PARAMS, 12, 30, 63, 20e-6)
    start = loop.state
    assert start.reached
    assert start.vz == pytest.approx(PARAMS.lock_voltage(12, 30, 63), abs=1e-6)
    # a faster ring needs less vctrl
    later = loop.advance(25_000, 67)
    assert later.vz < start.vz - 0.01
    frequency = PARAMS.curves[12].frequency(later.vz) + PARAMS.centre_frequency(12) * later.level
    assert frequency == pytest.approx(30 * PARAMS.fref, rel=1e-9)
    assert later.comparators == PARAMS.comparators(later.vz)


@pytest.mark.parametrize("fs, end, flag", [(95, 0, "below"), (32, 1, "above")])
def test_slow_loop_outside_the_window_is_not_reached(fs, end, flag):
    loop = model.SlowLoop(PARAMS, 12, 30, fs, 20e-6)
    assert not loop.state.reached
    assert loop.state.vz == PARAMS.window[end]
    assert loop.state.comparators[flag] == 1 and loop.state.comparators["outside"] == 1


def test_slow_loop_follows_a_blend():
    def faster(d):
        for band in d["bands"]:
            band["freq_hz"] = [f * 1.03 for f in band["freq_hz"]]
    end = model.Parameters(edited(faster))
    blend = drift.Blend(PARAMS, end)
    loop = model.SlowLoop(blend, 12, 30, 63, 20e-6)
    assert loop.state.vz == pytest.approx(model.SlowLoop(PARAMS, 12, 30, 63, 20e-6).state.vz, abs=1e-6)
    blend.set(1.0)
    assert loop.advance(0, 63).vz == pytest.approx(model.SlowLoop(end, 12, 30, 63, 20e-6).state.vz, abs=1e-6)
    assert loop.state.vz < PARAMS.lock_voltage(12, 30, 63) - 0.01


def test_slow_loop_refuses_garbled_input():
    for band, n, fs, tau in ((16, 30, 63, 20e-6), (12, 31, 63, 20e-6), (12, 30, 128, 20e-6),
                             (12, 30, 63, -20e-6), (12, 30, 63, 0.0), (12, 30, 63, math.nan)):
        with pytest.raises(model.ModelError):
            model.SlowLoop(PARAMS, band, n, fs, tau)
    loop = model.SlowLoop(PARAMS, 12, 30, 63, 20e-6)
    for cycles, fs in ((-1, 63), (10, -1), (10.5, 63)):
        with pytest.raises(model.ModelError):
            loop.advance(cycles, fs)


def test_plant_mirror_tau_given_or_from_the_filter():
    closed = model.Controls(en_bias=1, en_cp=1, en_vco=1, band=12, code=6, n=30, fs=63, pfd_rst=0)
    stepped = dataclasses.replace(closed, fs=65)
    runs = []
    for tau in (None, PARAMS.mirror_tau, 2e-6):
        plant = model.Plant(PARAMS, mirror_tau_s=tau)
        plant.place_in_lock(closed, 0.0)
        runs.append([plant.cycle(stepped).vctrl_v for _ in range(100)])
    assert runs[0] == runs[1]
    # a line ten times quicker pulls vctrl down further
    assert runs[2][-1] < runs[0][-1] - 1e-3
    with pytest.raises(model.ModelError):
        model.Plant(PARAMS, mirror_tau_s=-1e-6)


def step_estimate(params, band, code, n, fs, tau, stepped):
    """Linear estimate of a tracking step's peak error: the line ramps the ring at fraction / tau,
    which a type-II loop follows fraction / (tau wn^2) behind."""
    kvco = params.curves[band].slope(params.lock_voltage(band, n, fs))
    wn2 = params.icp(code) * kvco / (n * (params.c1 + params.c2))
    fraction = params.centre_frequency(band) * abs(params.fs_ratio(stepped) - params.fs_ratio(fs)) / (n * params.fref)
    return fraction / (tau * wn2)


def test_fs_step_error_against_the_linear_estimate():
    estimate = max(step_estimate(PARAMS, 12, 6, 30, 63, 20e-6, fs) for fs in (62, 64))
    error = model.fs_step_error(PARAMS, 12, 6, 30, 63, 20e-6)
    assert error == pytest.approx(estimate, rel=0.3)
    assert 1e-12 < error < 4e-12
    # half the line's time constant, twice the ramp
    assert model.fs_step_error(PARAMS, 12, 6, 30, 63, 10e-6) == pytest.approx(2 * error, rel=0.1)


@pytest.mark.parametrize("freq_hz", [[7.35e9, 7.5942e9, 8.1e9], [7.25e9, 7.5942e9, 7.8e9]],
                         ids=["steeper_up", "steeper_down"])
def test_fs_step_error_takes_the_worse_direction(freq_hz):
    def change(d):
        d["fs"].update(codes=[62, 64, 66], freq_hz=freq_hz)
    params = model.Parameters(edited(change))
    up, down = (step_estimate(params, 12, 6, 30, 64, 20e-6, fs) for fs in (65, 63))
    assert abs(up / down - 1) > 0.2
    error = model.fs_step_error(params, 12, 6, 30, 64, 20e-6)
    assert error == pytest.approx(max(up, down), rel=0.1)


def test_fs_step_error_refuses_garbled_input():
    for fs, tau, cycles in ((128, 20e-6, 100), (-1, 20e-6, 100), (63, -20e-6, 100), (63, 20e-6, 0)):
        with pytest.raises(model.ModelError):
            model.fs_step_error(PARAMS, 12, 6, 30, fs, tau, cycles=cycles)
