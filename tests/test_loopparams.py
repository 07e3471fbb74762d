import math
from types import SimpleNamespace

import pytest

from waiquad import loopparams

LF = """** sch_path: lf.sch
.subckt lf vctrl vz vss
R1 vctrl vz {10k*rspread} m=1
C1 vz vss {12p*cspread} m=1
C2 vctrl vss {0.3p*cspread} m=1
cw vz vss {0.15f*wirex*cspread} m=1
.ends
"""
SPREADS = {"rspread": 1.2, "cspread": 0.8, "wirex": 2}


def test_numbers_and_suffixes():
    assert loopparams.number("12p", {}) == pytest.approx(12e-12)
    assert loopparams.number("1meg", {}) == pytest.approx(1e6)
    assert loopparams.number("10K", {}) == pytest.approx(1e4)
    assert loopparams.evaluate("{10k*rspread}", {"rspread": 1.2}) == pytest.approx(12e3)
    assert loopparams.evaluate("{1/rspread}", {"rspread": 0.5}) == pytest.approx(2.0)


def test_filter_values_at_a_spread():
    values = loopparams.filter_values(LF, SPREADS)
    assert values["r_ohm"] == pytest.approx(12e3)
    assert values["c1_f"] == pytest.approx((12e-12 + 0.3e-15) * 0.8)
    assert values["c2_f"] == pytest.approx(0.3e-12 * 0.8)


def test_capacitors_are_not_swapped():
    swapped = LF.replace("C1 vz vss {12p", "C1 vz vss {1p").replace("C2 vctrl vss {0.3p", "C2 vctrl vss {5p")
    values = loopparams.filter_values(swapped, SPREADS)
    assert values["c1_f"] < values["c2_f"]


@pytest.mark.parametrize("text", [
    LF.replace(".subckt lf", ".subckt lg"),
    LF.replace("R1 vctrl vz", "R1 vctrl vq"),
    LF.replace("{12p*cspread}", "{12p*unknown}"),
    LF.replace("{10k*rspread}", "{10k+rspread}"),
])
def test_missing_or_garbled_filter_fails(text):
    with pytest.raises(loopparams.ParameterError):
        loopparams.filter_values(text, SPREADS)


def test_assemble_rejects_non_finite():
    corner = SimpleNamespace(name="tt", wirex=1, vdd=0.7)
    curves = [([0.2, 0.5], [1e9 * (1 + band), 1.2e9 * (1 + band)]) for band in range(16)]
    pump = {"up_a": [1e-5] * 16, "dn_a": [1e-5] * 16, "leakage_a": 1e-10, "offset_s": 0.0}
    preset = {"taps_v": [0.3] * 8, "settle_s": 4e-8}
    loop_filter = {"r_ohm": 1e4, "c1_f": 12e-12, "c2_f": 0.3e-12}
    params = loopparams.assemble(corner, "test", (0.2, 0.5), curves, pump, preset, loop_filter)
    assert params["filter"]["c1_f"] == pytest.approx(12e-12)
    assert len(params["bands"]) == 16
    pump["leakage_a"] = math.nan
    with pytest.raises(loopparams.ParameterError):
        loopparams.assemble(corner, "test", (0.2, 0.5), curves, pump, preset, loop_filter)


def test_assemble_carries_the_tracking_taps():
    corner = SimpleNamespace(name="tt", wirex=1, vdd=0.7)
    curves = [([0.2, 0.5], [1e9 * (1 + band), 1.2e9 * (1 + band)]) for band in range(16)]
    pump = {"up_a": [1e-5] * 16, "dn_a": [1e-5] * 16, "leakage_a": 1e-10, "offset_s": 0.0}
    loop_filter = {"r_ohm": 1e4, "c1_f": 12e-12, "c2_f": 0.3e-12}
    track = {"t1": 0.29, "t2": 0.32, "t4": 0.37, "t5": 0.40}
    preset = {"taps_v": [0.3] * 8, "settle_s": 4e-8, "track_taps_v": track}
    params = loopparams.assemble(corner, "test", (0.2, 0.5), curves, pump, preset, loop_filter)
    assert params["preset"]["track_taps_v"] == track
    del preset["track_taps_v"]
    params = loopparams.assemble(corner, "test", (0.2, 0.5), curves, pump, preset, loop_filter)
    assert "track_taps_v" not in params["preset"]
