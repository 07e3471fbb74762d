import pytest

from waiquad import spice, vcobench

NETLIST = """* two cells
.subckt other a b
.ends
.subckt vco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en fast ibn
+ out vdd vss
rf ibn ibf 1meg
N4 ibf fast ibn vss nmos_lvt l=20n nfin=2
N7 dfix ibf vss vss nmos_lvt l=40n nfin=200
.ends
"""
NETS = {"vctrl": "vc", "band3": "b3", "band2": "b2", "band1": "b1", "band0": "b0",
        **{f"fs{k}": f"s{k}" for k in range(6, -1, -1)}, "en": "on", "fast": "f", "ibn": "bias", "out": "osc", "vdd": "supply", "vss": "0"}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


# PORTS AND INSTANCE LINE

def test_ports_follow_continuation_lines(netlist):
    assert vcobench.ports(netlist, "vco") == list(NETS)


def test_instance_orders_nets_by_port(netlist):
    shuffled = dict(reversed(list(NETS.items())))
    line = vcobench.instance("xvco", "vco", shuffled, netlist)
    assert line == "xvco vc b3 b2 b1 b0 s6 s5 s4 s3 s2 s1 s0 on f bias osc supply 0 vco"


def test_instance_missing_or_unknown_port_raises(netlist):
    missing = {port: net for port, net in NETS.items() if port != "fast"}
    with pytest.raises(spice.SimulationError):
        vcobench.instance("xvco", "vco", missing, netlist)
    with pytest.raises(spice.SimulationError):
        vcobench.instance("xvco", "vco", {**NETS, "ibp": "x"}, netlist)


def test_unknown_cell_raises(netlist):
    with pytest.raises(spice.SimulationError):
        vcobench.ports(netlist, "buf")


# LEVELS AND HOLDS

def test_levels_span_the_pump_window():
    corner = spice.corner("ss", folder=None)
    low, high, volts = vcobench.levels(corner)
    assert (low, high) == pytest.approx((0.2, 0.465))
    assert volts[vcobench.CENTRE] == pytest.approx(0.3325)
    assert volts[0] == pytest.approx(low) and volts[-1] == pytest.approx(high)


def test_holds_scale_with_the_period():
    slow = vcobench.holds_for([2e9] * len(vcobench.FRACTIONS))
    fast = vcobench.holds_for([4e9] * len(vcobench.FRACTIONS))
    assert slow[1] - 30e-12 == pytest.approx(2 * (fast[1] - 30e-12))
    assert slow[0] - slow[1] == pytest.approx(vcobench.START)


# FIXED-SHARE PROBE

def test_fixed_device_found_by_its_gate(netlist):
    assert vcobench.fixed_device(netlist) == "@n.xvco.n7[ids]"


def test_fixed_device_missing_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt vco vctrl out vdd vss\nN1 out vctrl vss vss nmos_lvt l=20n nfin=1\n.ends\n")
    with pytest.raises(spice.SimulationError):
        vcobench.fixed_device(path)
    path.write_text(".subckt buf in out\n.ends\n")
    with pytest.raises(spice.SimulationError):
        vcobench.fixed_device(path)
