import numpy as np
import pytest

from waiquad import mismatch

LIBRARY = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=1
cw y vss {0.15f*wirex*cspread} m=1
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends
"""


def test_flatten_names_nodes_by_path():
    library = mismatch.subcircuits(LIBRARY)
    flat = mismatch.flatten(library, ["xp in out vsup 0 pair"])
    assert "Nxp.x1.p xp.mid in vsup vsup pmos_lvt l=20n nfin=4" in flat
    assert "Nxp.x2.n out xp.mid 0 0 nmos_lvt l=20n nfin=1" in flat
    assert "Cxp.x1.w xp.mid 0 {0.15f*wirex*cspread} m=1" in flat
    assert len(flat) == 6


def test_offsets_fall_with_fins():
    library = mismatch.subcircuits(LIBRARY)
    flat = mismatch.flatten(library, [f"xp{i} in out vsup 0 pair" for i in range(2000)])
    lines, offsets = mismatch.with_offsets(flat, np.random.default_rng(7))
    wide = np.array([value for name, value in offsets.items() if name.endswith(".p")])
    narrow = np.array([value for name, value in offsets.items() if name.endswith(".n")])
    assert np.std(narrow) == pytest.approx(15e-3, rel=0.05)
    assert np.std(wide) == pytest.approx(7.5e-3, rel=0.05)
    assert sum("delvtrand=" in line for line in lines) == 8000


def test_same_seed_same_offsets():
    flat = mismatch.flatten(mismatch.subcircuits(LIBRARY), ["xp in out vsup 0 pair"])
    first, _ = mismatch.with_offsets(flat, np.random.default_rng(3))
    again, _ = mismatch.with_offsets(flat, np.random.default_rng(3))
    assert first == again


def test_unknown_subcircuit_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(mismatch.subcircuits(LIBRARY), ["xp in out vsup 0 nothere"])
