import math

import numpy as np
import pytest

from waiquad import spice, vcmpbench
from waiquad.vcmpbench import VcmpError

RUNGS = [-6e-3, -3e-3, 0.0, 3e-3, 6e-3]


# TRIP POINT

def test_trip_point_is_midway_between_the_rungs_either_side():
    assert vcmpbench.trip_point(RUNGS, [False, False, False, True, True]) == pytest.approx(1.5e-3)
    assert vcmpbench.trip_point(RUNGS, [False, True, True, True, True]) == pytest.approx(-4.5e-3)


@pytest.mark.parametrize("decisions", [[True, True, False, False, False],     # swapped sign
                                       [False, False, True, False, True],     # falls again
                                       [False] * 5, [True] * 5, [False, True]])
def test_a_trip_point_that_cannot_be_read_fails(decisions):
    with pytest.raises(VcmpError):
        vcmpbench.trip_point(RUNGS, decisions)


def test_rungs_must_rise():
    with pytest.raises(VcmpError):
        vcmpbench.trip_point(RUNGS[::-1], [False, False, True, True, True])


# SPREAD AND WORST

def test_sigma_is_the_sample_deviation():
    assert vcmpbench.sigma([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(1e-3 * math.sqrt(4 / 3))


@pytest.mark.parametrize("values", [[1e-3], [], [1e-3, math.nan]])
def test_sigma_needs_two_finite_offsets(values):
    with pytest.raises(VcmpError):
        vcmpbench.sigma(values)


def test_worst_keeps_the_sign_in_either_order():
    assert vcmpbench.worst({(1, "t1"): 2e-3, (2, "t4"): -5e-3}) == ((2, "t4"), -5e-3)
    assert vcmpbench.worst({(2, "t4"): -5e-3, (1, "t1"): 2e-3}) == ((2, "t4"), -5e-3)
    assert vcmpbench.worst({(1, "t1"): 7e-3, (2, "t4"): -5e-3}) == ((1, "t1"), 7e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(VcmpError):
        vcmpbench.worst({})


# KICKBACK

def test_cycle_excursion_reads_a_kick_of_either_sign():
    time = np.linspace(0, 8e-9, 801)
    rest = 0.35 + np.zeros_like(time)
    up = rest + 1e-4 * ((time > 1e-9) & (time < 2e-9))
    down = rest - 2e-4 * ((time > 5e-9) & (time < 6e-9))
    assert vcmpbench.cycle_excursion(time, up, [0, 4e-9, 8e-9]) == pytest.approx(1e-4)
    assert vcmpbench.cycle_excursion(time, down, [0, 4e-9, 8e-9]) == pytest.approx(2e-4)


def test_cycle_excursion_leaves_out_a_slow_drift():
    time = np.linspace(0, 8e-9, 801)
    drift = 0.35 + 1e-3 * time / 8e-9
    assert vcmpbench.cycle_excursion(time, drift, [0, 4e-9, 8e-9]) == pytest.approx(5e-4, rel=0.01)
    assert vcmpbench.cycle_excursion(time, drift, [0, 1e-9, 2e-9, 3e-9, 4e-9]) == pytest.approx(1.25e-4, rel=0.01)


def test_cycle_excursion_with_a_garbled_wave_fails():
    time = np.linspace(0, 8e-9, 801)
    value = np.full_like(time, 0.35)
    value[100] = math.nan
    with pytest.raises(VcmpError):
        vcmpbench.cycle_excursion(time, value, [0, 4e-9, 8e-9])
    with pytest.raises(VcmpError):
        vcmpbench.cycle_excursion(time[:5], value[:5], [0, 1e-9])
    with pytest.raises(VcmpError):
        vcmpbench.cycle_excursion(time, np.full_like(time, 0.35), [0])


# DECISION TIME

def test_longest_delay_takes_the_latest_clock_edge():
    clock = [1e-9, 5e-9, 9e-9]
    assert vcmpbench.longest_delay(clock, [1.05e-9, 9.2e-9], 2, 2e-9) == pytest.approx(0.2e-9)
    assert vcmpbench.longest_delay(clock, [5.3e-9, 9.1e-9], 2, 2e-9) == pytest.approx(0.3e-9)


@pytest.mark.parametrize("edges, count", [([1.05e-9], 2),           # an edge missing
                                          ([0.5e-9, 5.1e-9], 2),    # before the first clock
                                          ([3.5e-9, 5.1e-9], 2)])   # late
def test_a_missing_early_or_late_output_edge_fails(edges, count):
    with pytest.raises(VcmpError):
        vcmpbench.longest_delay([1e-9, 5e-9], edges, count, 2e-9)


# PART

CELL = """
.subckt vcmp clk vz t1 t2 t4 t5 above below outside vdd vss
Nmtail1 s1 clki vss vss nmos_lvt l=20n nfin=24
cw1 s1 vss {0.15f*wirex*cspread}
.ends
.subckt lf vctrl vz vss
R1 vctrl vz {10k*rspread} m=1
C1 vz vss {12p*cspread} m=1
.ends
"""


def test_part_is_wired_by_port_name():
    lines = vcmpbench.part_lines(CELL)
    assert lines[0] == "Nxv.mtail1 xv.s1 xv.clki 0 0 nmos_lvt l=20n nfin=24"
    assert vcmpbench.filter_part(CELL)[0] == "Rxlf.1 vc vz {10k*rspread} m=1"


def test_a_missing_port_fails():
    with pytest.raises(spice.SimulationError):
        vcmpbench.part_lines(CELL.replace(" outside vdd", " vdd"))


def test_a_core_short_of_devices_fails():
    with pytest.raises(spice.SimulationError):
        vcmpbench.core(vcmpbench.part_lines(CELL))


def test_seeds_get_their_own_offsets_and_share_the_ports():
    lines = vcmpbench.copies(vcmpbench.part_lines(CELL), [None, 3])
    nominal, seeded = lines[0], lines[2]
    assert nominal.startswith("NpNone.xv.mtail1 pNone.xv.s1 pNone.xv.clki 0 0 ")
    assert "delvtrand" not in nominal and "delvtrand=" in seeded
    assert vcmpbench.copies(vcmpbench.part_lines(CELL), [3])[0] == seeded
