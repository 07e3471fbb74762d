import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from waiquad import digest, model, spurs

CASES = Path(__file__).parent / "cases"
BENCHED = CASES
RECORD = CASES / "spacing_example.json"
DATA = json.loads((BENCHED / "params_tt.json").read_text())
PARAMS = model.Parameters(DATA)
FREF = 250e6


def pump(up=None, dn=None, leakage=0.0, offset=0.0):
    data = copy.deepcopy(DATA)
    if up is not None:
        data["pump"]["up_a"] = list(up)
    if dn is not None:
        data["pump"]["dn_a"] = list(dn)
    data["pump"]["leakage_a"] = leakage
    data["pump"]["offset_s"] = offset
    return model.Parameters(data)


def transfer(params, n, frequency):
    """|G / (1 + G)| at the calibrated lock point, from the model's open loop."""
    calibration = model.calibrate(params, n)
    kvco = params.curves[calibration.band].slope(params.lock_voltage(calibration.band, n, calibration.fs))
    gain = model.open_loop(frequency, params.icp(calibration.code), kvco, n, params.r, params.c1,
                           params.c2, params.fref)
    return abs(gain / (1 + gain))


# SIDEBANDS

def test_sinusoidal_phase_modulation_gives_the_textbook_sideband():
    beta, f0, fm = 2e-3, 7.25e9, 62.5e6
    rng = np.random.default_rng(3)
    times = np.sort(rng.uniform(0, 2e-6, 3000))
    drift = 4e-12 * (times / 2e-6) ** 2 - 1e-12 * times / 2e-6
    timing = beta / (2 * math.pi * f0) * np.cos(2 * math.pi * fm * times + 0.7) + drift
    amplitude = spurs.tones(times, timing, [fm, 2 * fm])
    assert spurs.sideband_dbc(2 * math.pi * f0 * abs(amplitude[0])) == pytest.approx(
        20 * math.log10(beta / 2), abs=1e-3)
    assert abs(amplitude[1]) < 1e-6 * abs(amplitude[0])
    assert spurs.sideband_dbc(2e-3) == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_tones_keep_each_amplitude_and_phase(first, second):
    times = np.arange(4096) * 0.125e-9
    values = (first * np.cos(2 * math.pi * 62.5e6 * times)
              + second * np.sin(2 * math.pi * 125e6 * times) + 5.0)
    amplitudes = spurs.tones(times, values, [62.5e6, 125e6])
    assert amplitudes[0] == pytest.approx(first, abs=1e-9)
    assert amplitudes[1] == pytest.approx(-1j * second, abs=1e-9)


@pytest.mark.parametrize("beta", [-1e-3, math.nan, math.inf])
def test_bad_phase_deviation_fails(beta):
    with pytest.raises(spurs.SpurError):
        spurs.sideband_dbc(beta)


def test_zero_deviation_prints_the_floor():
    assert spurs.sideband_dbc(0.0) == spurs.FLOOR_DBC


def test_too_few_or_garbled_samples_fail():
    with pytest.raises(spurs.SpurError):
        spurs.tones([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], [62.5e6, 125e6])
    times = np.arange(64) * 1e-9
    with pytest.raises(spurs.SpurError):
        spurs.tones(times, np.where(times > 3e-8, math.nan, 0.0), [62.5e6])
    with pytest.raises(spurs.SpurError):
        spurs.tones(times, np.zeros(63), [62.5e6])


# QUARTER SPUR

def test_alternating_spacing_gives_only_the_half_reference_tone():
    a = 1e-12
    _, levels = spurs.quarter_linear(PARAMS, [a, -a, a, -a])
    # Delays 0, a, 0, a: the impulse train's fref / 2 coefficient is -a / 2 and holds both
    # sidebands, so the output moves by a |H| peak.
    beta = 2 * math.pi * 29 * FREF * a * transfer(PARAMS, 29, FREF / 2)
    assert levels[1] == pytest.approx(20 * math.log10(beta / 2), abs=1e-6)
    assert levels[0] == levels[2] == spurs.FLOOR_DBC


def test_one_early_phase_gives_the_quarter_tone():
    a = 1e-12
    _, levels = spurs.quarter_linear(PARAMS, [a, 0.0, -a, 0.0])
    # Delays 0, a, a, 0: the fref / 4 coefficient is a (-1 - j) / 4
    beta = 2 * math.pi * 29 * FREF * 2 * (a * math.sqrt(2) / 4) * transfer(PARAMS, 29, FREF / 4)
    assert levels[0] == pytest.approx(20 * math.log10(beta / 2), abs=1e-6)
    assert levels[1] == spurs.FLOOR_DBC
    assert levels[2] < levels[0] - 10


def test_quarter_spur_ignores_rotation_order_and_mean():
    errors = [2.6e-12, -1.9e-12, 0.4e-12, -1.1e-12]
    _, levels = spurs.quarter_linear(PARAMS, errors)
    for other in (np.roll(errors, 1), np.roll(errors, 3), errors[::-1], np.add(errors, 0.3e-12)):
        assert spurs.quarter_linear(PARAMS, other)[1] == pytest.approx(levels, abs=1e-6)
    doubled = spurs.quarter_linear(PARAMS, np.multiply(errors, 2))[1]
    assert np.subtract(doubled, levels) == pytest.approx([20 * math.log10(2)] * 3, abs=1e-6)


def test_quarter_spur_needs_a_rotating_phase():
    with pytest.raises(spurs.SpurError):
        spurs.quarter_linear(PARAMS, [1e-12, -1e-12, 0.0, 0.0], n=30)


def test_edge_model_agrees_with_the_closed_loop_estimate():
    record = spurs.read_spacing(RECORD)
    _, linear = spurs.quarter_linear(PARAMS, record["worst_s"])
    edges = spurs.quarter_edges(PARAMS, record["worst_s"])
    assert edges[0] == pytest.approx(linear[0], abs=0.3)
    assert edges[1] == pytest.approx(linear[1], abs=1.0)
    assert max(edges) == pytest.approx(max(linear), abs=0.3)


def test_spacing_moves_the_locked_divider_edges():
    params = spurs.with_spacing(PARAMS, [1e-12, 0.0, -1e-12, 0.0])
    assert params.phase_offsets() == pytest.approx([0.0, 1e-12, 1e-12, 0.0], abs=1e-18)
    assert PARAMS.phase_offsets() == pytest.approx([0.0] * 4)


# REFERENCE SPUR

def test_ideal_pump_gives_no_reference_spur():
    params = pump(up=DATA["pump"]["up_a"], dn=DATA["pump"]["up_a"])
    assert spurs.reference_edges(params) < -150
    assert spurs.reference_linear(params)[1] == spurs.FLOOR_DBC


@pytest.mark.parametrize("leakage", [1e-9, -1e-9])
def test_leakage_gives_the_textbook_reference_spur(leakage):
    params = pump(leakage=leakage)
    calibration = model.calibrate(params, 30)
    kvco = params.curves[calibration.band].slope(params.lock_voltage(calibration.band, 30, calibration.fs))
    impedance = abs(model.impedance(2j * math.pi * FREF, params.r, params.c1, params.c2))
    expected = 20 * math.log10(kvco * abs(leakage) * impedance / FREF)
    assert spurs.reference_linear(params)[1] == pytest.approx(expected, abs=0.01)
    assert spurs.reference_bound(params) == pytest.approx(expected, abs=0.01)
    assert spurs.reference_edges(params) == pytest.approx(expected, abs=0.2)


def test_pulses_follow_the_sign_of_the_offset():
    early = spurs.pump_pulses(pump(offset=2e-12), 6)
    late = spurs.pump_pulses(pump(offset=-2e-12), 6)
    assert early[0] > 0 and early[1][0][2] > 0 and early[1][1][2] < 0
    assert late[0] < 0 and late[1][0][2] < 0 and late[1][1][2] > 0
    for error, pulses in (early, late):
        assert sum(current * (stop - start) for start, stop, current in pulses) == pytest.approx(0, abs=1e-24)


def test_offset_spur_lies_under_its_bound_and_matches_the_edge_model():
    params = pump(offset=2e-12)
    _, linear = spurs.reference_linear(params)
    assert linear < spurs.reference_bound(params) - 20
    assert spurs.reference_edges(params) == pytest.approx(linear, abs=1.0)


# SPACING RECORD

def test_record_reads_in_seconds():
    record = spurs.read_spacing(RECORD, "tt", 1)
    assert record["worst_s"] == pytest.approx([2.6e-12, -1.9e-12, 0.4e-12, -1.1e-12])
    assert record["nominal_s"] == pytest.approx([0.35e-12, -0.2e-12, 0.1e-12, -0.2e-12])
    assert record["worst_seed"] == 17


def test_record_path_names_corner_and_wires():
    assert spurs.record_path("tt", 1.0).name == "spacing_tt_w1.json"
    assert spurs.record_path("ss", 2).name == "spacing_ss_w2.json"


def test_missing_record_fails(tmp_path):
    with pytest.raises(spurs.SpurError, match="no phase spacing record"):
        spurs.read_spacing(tmp_path / "spacing_tt_w1.json")


def edited(change):
    data = json.loads(RECORD.read_text())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda d: d.pop("worst_ps"),
    lambda d: d.pop("source"),
    lambda d: d["worst_ps"].pop(),
    lambda d: d["nominal_ps"].append(0.0),
    lambda d: d.update(worst_ps=[2.6, "-1.9", 0.4, -1.1]),
    lambda d: d.update(nominal_ps=[0.35, math.nan, 0.1, -0.2]),
    lambda d: d.update(worst_seed=True),
    lambda d: d.update(wirex=None),
    lambda d: d.update(corner="ss"),
    lambda d: d.update(wirex=2),
], ids=["worst", "source", "short", "long", "text", "nan", "seed", "wirex", "corner", "wires"])
def test_malformed_record_fails(tmp_path, change):
    path = tmp_path / "spacing.json"
    path.write_text(json.dumps(edited(change)))
    with pytest.raises(spurs.SpurError):
        spurs.read_spacing(path, "tt", 1)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "spacing.json"
    path.write_text(RECORD.read_text()[:60])
    with pytest.raises(spurs.SpurError):
        spurs.read_spacing(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(spurs.SpurError):
        spurs.read_spacing(path)


# BENCH OUTPUT

def figures(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


DIV2 = ".subckt div2 ck ckb p1 p2 p3 p4 vdd vss\nNmn1 p1 ck vss vss nmos_lvt l=20n nfin=2\n.ends\n"
DIV = "* leaf cells: div2\n.subckt div ck fdiv vdd vss\nxa ck ckb fdiv p2 p3 p4 vdd vss div2\n.ends\n"


def divider_tree(tree):
    """A tree holding div2 and the divider's upper level, and their digests."""
    (tree / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (tree / "build" / "netlist" / "div2.spice").write_text(f"** sch_path: {tree}/xschem/cells/div2.sch\n" + DIV2)
    (tree / "spice").mkdir(exist_ok=True)
    (tree / "spice" / "div.spice").write_text(DIV)
    return digest.digests(digest.cell_paths(["div2"]) + digest.deck_paths(["div.spice"]), tree)


def benched(folder, tree):
    """The example record, benched on a divider tree."""
    data = {**json.loads(RECORD.read_text()), "netlists": divider_tree(tree)}
    (folder / "spacing_tt_w1.json").write_text(json.dumps(data))


def test_report_prints_the_worst_sample_figures(tmp_path, monkeypatch, capsys):
    benched(tmp_path, tmp_path / "bench")
    divider_tree(tmp_path / "clone")
    monkeypatch.setattr(spurs, "CASES", tmp_path)
    corner = SimpleNamespace(name="tt", wirex=1.0)
    spurs.report(corner, BENCHED / "params_tt.json", tmp_path / "clone")
    text = capsys.readouterr().out
    found = figures(text)
    record = spurs.read_spacing(RECORD)
    assert found["spur_quarter_dbc"] == pytest.approx(max(spurs.quarter_linear(PARAMS, record["worst_s"])[1]),
                                                      abs=0.01)
    assert found["spur_quarter_nominal_dbc"] < found["spur_quarter_dbc"]
    assert found["spur_ref_dbc"] == pytest.approx(spurs.reference_edges(PARAMS), abs=0.01)
    assert "N = 29" in text and "N = 30" in text and record["source"] in text
    assert "model estimates" in text


def test_report_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spurs, "CASES", tmp_path)
    with pytest.raises(model.ModelError, match="spacing_ss_w2.json"):
        spurs.report(SimpleNamespace(name="ss", wirex=2.0), BENCHED / "params_tt.json")


def test_report_on_a_changed_divider_fails(tmp_path, monkeypatch):
    benched(tmp_path, tmp_path / "bench")
    (tmp_path / "bench" / "spice" / "div.spice").write_text(DIV.replace("p2 p3", "p3 p2"))
    monkeypatch.setattr(spurs, "CASES", tmp_path)
    with pytest.raises(spurs.SpurError, match="spacing_tt_w1.json was benched on netlists of spice/div.spice "
                                              ".*make spacing-records"):
        spurs.report(SimpleNamespace(name="tt", wirex=1.0), BENCHED / "params_tt.json", tmp_path / "bench")


def test_report_on_a_record_without_digests_fails(tmp_path, monkeypatch):
    (tmp_path / "spacing_tt_w1.json").write_text(RECORD.read_text())
    monkeypatch.setattr(spurs, "CASES", tmp_path)
    with pytest.raises(spurs.SpurError, match="names no netlists by digest"):
        spurs.report(SimpleNamespace(name="tt", wirex=1.0), BENCHED / "params_tt.json")
