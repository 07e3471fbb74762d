import json
import math
from pathlib import Path

import numpy as np
import pytest

from waiquad import match, mismatch, model, spice, vcobench
from waiquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BENCHED = CASES

CELLS = """
.subckt bias vdd vss en ibn ibp
Nmn1 ibn ibn vss vss nmos_lvt l=40n nfin=5
Nmp1 ibp ibp vdd vdd pmos_lvt l=40n nfin=5
.ends
.subckt cp up upb dn dnb code3 code2 code1 code0 en ibn ibp vctrl vdd vss{cp_extra}
Nmu vctrl up vdd vdd pmos_lvt l=20n nfin=4
Nmd vctrl dn vss vss nmos_lvt l=20n nfin=4
.ends
.subckt vpreset en sel2 sel1 sel0 ibn vctrl vz vdd vss t1 t2 t4 t5{pre_extra}
Nmt vctrl en vz vss nmos_slvt l=20n nfin=32
R1 t1 t2 100
R2 t4 t5 100
.ends
.subckt lf vctrl vz vss
R1 vctrl vz {{10k*rspread}} m=1
C1 vz vss {{12p*cspread}} m=1
.ends
"""


def cells(cp_extra="", pre_extra=""):
    return CELLS.format(cp_extra=cp_extra, pre_extra=pre_extra)


# WIRING

def test_instances_follow_the_port_lists():
    lines = match.instances(cells())
    assert lines[1] == "xc up upb dn dnb code3 code2 code1 code0 encp ibn ibp vc vdd 0 cp"
    assert lines[2] == "xpre enpre sel2 sel1 sel0 ibn tap tapz vdd 0 t1 t2 t4 t5 vpreset"
    moved = cells().replace(".subckt bias vdd vss en ibn ibp", ".subckt bias en ibn ibp vdd vss")
    assert match.instances(moved)[0] == "xb en ibn ibp vdd 0 bias"


def test_a_port_on_both_pump_and_preset_is_a_link():
    lines = match.instances(cells(" itap", " itap"))
    assert lines[1].endswith(" vdd 0 link_itap cp")
    assert lines[2].endswith(" vdd 0 t1 t2 t4 t5 link_itap vpreset")


@pytest.mark.parametrize("text", [cells(" itap"), cells("", " itap"),
                                  cells().replace("code0 en ibn", "code0 ibn")])
def test_an_unwired_or_missing_port_fails(text):
    with pytest.raises(spice.SimulationError):
        match.instances(text)


def test_every_copy_of_a_part_carries_the_same_offsets():
    lines = match.part(match.part_lines(cells()), 4)
    states = [state for state in match.nominal_states() if state[0] in ("dn0", "idle0", "tap5")]
    nodeset = {name: {"ibn": 0.3} for name, _ in states}
    deck = match.dc_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, Path("h.spice"), None, Path(".")),
                         lines, "test", nodeset, states)
    offsets = {}
    for line in deck.splitlines():
        if line.startswith("N") and "delvtrand=" in line:
            name = line.split()[0]
            offsets.setdefault(name.split(".", 1)[1], set()).add(line.split("delvtrand=")[1])
    assert offsets and all(len(values) == 1 for values in offsets.values())
    assert len(offsets) == 5
    assert "Nidle0.xc.mu idle0.vc 0 vdd vdd" in deck
    assert "Ndn0.xc.md dn0.vc vdd 0 0" in deck
    assert "Ntap5.xpre.mt tap5.tap vdd tap5.tapz 0" in deck
    assert ".nodeset v(dn0.ibn)=0.3" in deck


def test_a_copy_keeps_its_offsets_and_renames_its_nets():
    lines = ["Nxc.mu vc up vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0.0031", "Cxc.w xc.dump 0 {0.15f} m=1"]
    copied = mismatch.copy(lines, "up3.", {"up": "vdd", "vdd": "vdd"})
    assert copied == ["Nup3.xc.mu up3.vc vdd vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0.0031",
                      "Cup3.xc.w up3.xc.dump 0 {0.15f} m=1"]


def test_states_set_the_switches():
    states = dict(match.dc_states())
    assert len(states) == match.CODES + 1 + match.SELS + 1
    assert states["dn9"] == {"en", "encp", "upb", "dn", "code3", "code0"}
    assert states[match.IDLE] == {"en", "encp", "upb", "dnb", "code3", "code2", "code1", "code0"}
    nominal = dict(match.nominal_states())
    assert len(nominal) == 2 * match.CODES + match.SELS + 1
    assert nominal["idle6"] == {"en", "encp", "upb", "dnb", "code2", "code1"}
    assert "encp" not in states["tap3"] and states["tap3"] >= {"enpre", "sel1", "sel0", "code2", "code1"}
    assert states[match.LOCK] == {"en", "encp", "upb", "dnb", "code2", "code1"}


def test_lock_state_reads_the_four_tracking_taps():
    states = [state for state in match.dc_states() if state[0] in ("tap5", match.LOCK)]
    assert match.names_of(states) == ["tap5", "lock_t1", "lock_t2", "lock_t4", "lock_t5"]
    lines = match.part(match.part_lines(cells()), 3)
    deck = match.dc_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, Path("h.spice"), None, Path(".")),
                         lines, "test", None, states)
    assert "let lock_t1 = v(lock.t1)" in deck and "let lock_t5 = v(lock.t5)" in deck
    assert "let tap5 = v(tap5.tap)" in deck
    assert "print lock_t4\n" in deck


def test_both_on_ties_up_and_dn_to_one_switched_source():
    lines = match.part(match.part_lines(cells()), 2)
    nodeset = {f"idle{code}": {"ibn": 0.3} for code in range(match.CODES)}
    deck = match.both_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, Path("h.spice"), None, Path(".")),
                           lines, "test", "both.txt", nodeset, range(4, 6))
    assert "Nboth5.xc.mu both5.vc upon vdd vdd" in deck
    assert "Nboth4.xc.md both4.vc upon 0 0" in deck
    assert "wrdata both.txt i(vmboth4) i(vmboth5)" in deck
    assert f" 0 {match.BOTH_STEPS[0]:.3g}\n" in deck
    slower = match.both_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, Path("h.spice"), None, Path(".")),
                             lines, "test", "both.txt", nodeset, range(4, 6), match.BOTH_STEPS[-1])
    assert f" 0 {match.BOTH_STEPS[-1]:.3g}\n" in slower


def test_servoed_up_cancels_ringing_from_point_to_point():
    time = np.arange(0, 0.3e-9, 2e-12) + 1e-12
    ringing = 0.5e-6 + 2e-6 * (-1.0) ** np.arange(time.size)
    assert match.servoed_up(10e-6, time, ringing, (0.12e-9, 0.22e-9)) == pytest.approx(10.5e-6, abs=1e-11)
    assert match.servoed_up(10e-6, time, -ringing, (0.12e-9, 0.22e-9)) == pytest.approx(9.5e-6, abs=1e-11)
    with pytest.raises(MeasureError):
        match.servoed_up(10e-6, time[::8], ringing[::8], (0.12e-9, 0.22e-9))


def test_servoed_up_adds_the_net_current_with_its_sign():
    time = np.linspace(0, 0.4e-9, 401)
    assert match.servoed_up(10e-6, time, np.full(time.size, 1e-6)) == pytest.approx(11e-6)
    assert match.servoed_up(10e-6, time, np.full(time.size, -1e-6)) == pytest.approx(9e-6)
    with pytest.raises(MeasureError):
        match.servoed_up(-10e-6, time, np.zeros(time.size))
    with pytest.raises(MeasureError):
        match.servoed_up(10e-6, time[:100], np.zeros(100))
    garbled = np.zeros(time.size)
    garbled[250] = math.nan
    with pytest.raises(MeasureError):
        match.servoed_up(10e-6, time, garbled)


# STATIC OFFSET FROM PULSES

def pump_current(charge, idle, pulses=match.PULSES, step=1e-12):
    """An ammeter current of idle plus one triangle of the given charge at each pulse."""
    time = np.arange(0, match.pulse_times(pulses)[-1] + match.PERIOD, step)
    current = np.full(time.size, idle)
    for start in match.pulse_times(pulses):
        inside = (time >= start) & (time <= start + 2 * match.WIDTH)
        current[inside] += charge / match.WIDTH * (1 - np.abs(time[inside] - start - match.WIDTH) / match.WIDTH)
    return time, current


def test_charge_up_is_a_negative_offset():
    icp = 17e-6
    time, current = pump_current(icp * 5e-12, 100e-9)
    assert match.pulse_offset(time, current, icp, 100e-9) == pytest.approx(-5e-12, rel=1e-3)
    time, current = pump_current(-icp * 2.5e-12, 100e-9)
    assert match.pulse_offset(time, current, icp, 100e-9) == pytest.approx(2.5e-12, rel=1e-3)


def test_idle_current_is_taken_off():
    icp = 17e-6
    time, current = pump_current(0.0, 100e-9)
    assert abs(match.pulse_offset(time, current, icp, 100e-9)) < 1e-16
    assert match.pulse_offset(time, current, icp, 0.0) == pytest.approx(-100e-9 * match.PERIOD / icp, rel=1e-3)


def test_pulse_offset_refuses_garbled_current():
    time, current = pump_current(17e-6 * 5e-12, 0.0)
    current[len(current) // 2] = math.nan
    with pytest.raises(MeasureError):
        match.pulse_offset(time, current, 17e-6, 0.0)
    with pytest.raises(MeasureError):
        match.pulse_offset(time[: len(time) // 2], current[: len(time) // 2], 17e-6, 0.0)


# WORST OVER THE PARTS

def test_largest_keeps_the_sign_in_both_orders():
    assert match.largest({1: 2.0, 2: -3.0, 3: 1.0}) == (2, -3.0)
    assert match.largest({1: -2.0, 2: 3.0, 3: -1.0}) == (2, 3.0)
    assert match.largest({3: 1.0, 2: -3.0, 1: 2.0}) == (2, -3.0)
    assert match.largest({1: 2.0, 2: -2.0}) == (1, 2.0)


def test_lowest_and_highest_in_both_orders():
    values = {1: 7.5, 2: 5.9, 3: 12.4}
    assert match.lowest(values) == (2, 5.9)
    assert match.highest(values) == (3, 12.4)
    backwards = dict(reversed(list(values.items())))
    assert match.lowest(backwards) == (2, 5.9)
    assert match.highest(backwards) == (3, 12.4)


@pytest.mark.parametrize("values", [{}, {1: None}, {1: 1.0, 2: math.nan}, {1: "3.0"}, [1.0, 2.0], {1: True}])
def test_picks_refuse_missing_or_garbled_values(values):
    for pick in (match.largest, match.lowest, match.highest):
        with pytest.raises(MeasureError):
            pick(values)


def test_sigma_pct():
    assert match.sigma_pct({1: 9.0, 2: 10.0, 3: 11.0}) == pytest.approx(10.0)
    assert match.sigma_pct({1: 18.0, 2: 20.0, 3: 22.0}) == pytest.approx(10.0)
    assert match.sigma_pct({1: 8.0, 2: 10.0, 3: 12.0}) == pytest.approx(20.0)
    for values in ({1: 10.0}, {1: -9.0, 2: -11.0}, {1: 9.0, 2: math.inf}):
        with pytest.raises(MeasureError):
            match.sigma_pct(values)


def test_mismatch_pct_in_both_orders():
    assert match.mismatch_pct(11.0, 9.0) == pytest.approx(20.0)
    assert match.mismatch_pct(9.0, 11.0) == pytest.approx(-20.0)
    for up, dn in ((0.0, 10.0), (10.0, -10.0), (math.nan, 10.0), (None, 10.0)):
        with pytest.raises(MeasureError):
            match.mismatch_pct(up, dn)


# MODEL AFTER TRIM

def test_after_trim_follows_calibration_and_the_linear_loop():
    params = model.load(BENCHED / "params_tt.json")
    rows = match.after_trim(params)
    assert [row["n"] for row in rows] == list(range(16, 31))
    for row in rows:
        cal = model.calibrate(params, row["n"])
        assert (row["band"], row["code"]) == (cal.band, cal.code)
        assert row["static_s"] == params.static_error(cal.code)
        if not row["saturated"]:
            assert math.floor(row["units"] + 0.5) - model.BASE_UNITS == row["code"]
    data = json.loads((BENCHED / "params_tt.json").read_text())
    data["pump"]["up_a"] = [2 * value for value in data["pump"]["up_a"]]
    data["pump"]["dn_a"] = [2 * value for value in data["pump"]["dn_a"]]
    doubled = match.after_trim(data)
    for row, other in zip(rows, doubled):
        assert other["code"] == row["code"]
        assert other["bw_hz"] > 1.5 * row["bw_hz"]
        assert other["pm_deg"] != row["pm_deg"]


def test_trim_units_before_rounding():
    assert model.trim_units(100, 100 + model.TRIM_CONSTANT, 16) == pytest.approx(16 / model.TRIM_SCALE)
    assert model.trim_units(200, 200, 30) == math.inf
    assert model.trim_units(200, 190, 30) == math.inf


def test_code_room_at_both_ends():
    rows = [{"units": 10.0}, {"units": 18.4}, {"units": 12.0}]
    low, high = match.code_room(rows)
    assert low == pytest.approx(10.0 / 8)
    assert high == pytest.approx(23 / 18.4)


def test_after_trim_asks_for_a_band_left_out():
    data = json.loads((BENCHED / "params_tt.json").read_text())
    data["bands"][8] = None
    with pytest.raises(model.MissingBand):
        match.after_trim(data)


# BANDS ASKED FOR

def test_expected_centre_scales_from_the_nearest_swept_band():
    ratio = (vcobench.PRIOR[1] / vcobench.PRIOR[0]) ** (1 / (vcobench.BANDS - 1))
    curves = [None] * vcobench.BANDS
    assert vcobench.expected_centre(curves, 0) == pytest.approx(vcobench.PRIOR[0])
    assert vcobench.expected_centre(curves, 15) == pytest.approx(vcobench.PRIOR[1])
    freqs = np.full(len(vcobench.FRACTIONS), 1.0e9)
    freqs[vcobench.CENTRE] = 5.0e9
    curves[8] = (np.zeros(len(freqs)), freqs)
    curves[3] = (np.zeros(len(freqs)), 2 * freqs)
    assert vcobench.expected_centre(curves, 10) == pytest.approx(5.0e9 * ratio ** 2)
    assert vcobench.expected_centre(curves, 6) == pytest.approx(5.0e9 / ratio ** 2)
    assert vcobench.expected_centre(curves, 4) == pytest.approx(10.0e9 * ratio)
