import pytest

from waiquad import pumpbench, spice


def corner(vdd):
    return spice.Corner("tt", "tt", vdd, 25.0, 1.0, 1.0, 1.0, None, None, None, None)


def test_window_levels_span_the_pump_window():
    levels = pumpbench.window_levels(corner(0.7), (0, 50, 100))
    assert levels == pytest.approx({"w0": 0.2, "w50": 0.35, "w100": 0.5})
    levels = pumpbench.window_levels(corner(0.665), (20, 80))
    assert levels["w20"] == pytest.approx(0.253)
    assert levels["w80"] == pytest.approx(0.412)


def test_code_ties_put_the_high_bit_first():
    assert pumpbench.code_ties(6) == "0 vdd vdd 0"
    assert pumpbench.code_ties(1) == "0 0 0 vdd"
    assert pumpbench.code_ties(8) == "vdd 0 0 0"


def test_prefixed_nodes_name_the_copy():
    assert pumpbench._prefixed("xc.gup", "") == "xc.gup"
    assert pumpbench._prefixed("xc.gup", "w50") == "xcw50.gup"
    assert pumpbench._prefixed("dn", "w50") == "w50dn"
