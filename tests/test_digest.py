import json
import sys
from pathlib import Path

import pytest

from waiquad import digest

CP = """** sch_path: {root}/xschem/cells/cp.sch
.subckt cp up dn ibn vctrl vdd vss
*.PININFO up:I dn:I ibn:I vctrl:B vdd:B vss:B
Nmup vctrl up vdd vdd pmos_lvt l=40n nfin=16
Nmdn vctrl dn vss vss nmos_lvt l=40n nfin=16
cw1 vctrl vss {{0.15f*wirex*cspread}} m=1
.ends
"""
LF = """** sch_path: {root}/xschem/cells/lf.sch
.subckt lf vctrl vz vss
R1 vctrl vz {{9k*rspread}} m=1
C1 vz vss {{40p*cspread}} m=1
.ends
"""
DIV = "* leaf cells: div2\n.subckt div ck fdiv vdd vss\nxa ck fdiv vdd vss div2\n.ends\n"


def tree(folder, cp=CP):
    """A tree with two cell netlists as xschem writes them there and one upper-level file."""
    folder = Path(folder)
    netlists = folder / "build" / "netlist"
    netlists.mkdir(parents=True)
    (netlists / "cp.spice").write_text(cp.format(root=folder))
    (netlists / "lf.spice").write_text(LF.format(root=folder))
    (folder / "spice").mkdir()
    (folder / "spice" / "div.spice").write_text(DIV)
    return folder


PATHS = digest.cell_paths(["cp", "lf"]) + digest.deck_paths(["div.spice"])


# DIGEST

def test_netlist_moved_to_another_path_keeps_its_digest(tmp_path):
    here = digest.digests(PATHS, tree(tmp_path / "work" / "wt" / "digest"))
    there = digest.digests(PATHS, tree(tmp_path / "ci" / "clone"))
    assert here == there
    assert sorted(here) == ["build/netlist/cp.spice", "build/netlist/lf.spice", "spice/div.spice"]
    assert CP.format(root="/a") != CP.format(root="/b")


def test_changed_device_size_changes_the_digest():
    first = digest.text_digest(CP.format(root="/a"))
    wider = digest.text_digest(CP.format(root="/a").replace("l=40n nfin=16\nNmdn", "l=40n nfin=17\nNmdn"))
    longer = digest.text_digest(CP.format(root="/a").replace("l=40n nfin=16\nNmdn", "l=80n nfin=16\nNmdn"))
    resistor = digest.text_digest(LF.format(root="/a").replace("9k", "90k"))
    assert len({first, wider, longer}) == 3
    assert resistor != digest.text_digest(LF.format(root="/a"))


def test_comments_and_blanks_leave_the_digest():
    first = digest.text_digest(CP.format(root="/a"))
    spaced = CP.format(root="/a").replace("vdd vdd pmos_lvt", "vdd  vdd   pmos_lvt").replace(".ends", "\n.ends")
    assert digest.text_digest(spaced) == first
    assert digest.text_digest("* another header\n" + CP.format(root="/a")) == first


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(digest.DigestError, match="make netlists"):
        digest.digests(digest.cell_paths(["vco"]), tree(tmp_path))


def test_command_names_the_script_from_the_root(monkeypatch):
    monkeypatch.setattr(sys, "argv", [str(digest.ROOT / "benches" / "loop.py"), "--corner", "ss", "--params", "x.json"])
    assert digest.command() == "python3 benches/loop.py --corner ss --params x.json"


# CHECK

def recorded(folder):
    return {"source": "test", "command": "python3 benches/loop.py", "netlists": digest.digests(PATHS, folder)}


def test_unchanged_netlists_pass(tmp_path):
    data = recorded(tree(tmp_path / "bench"))
    digest.check(data, tmp_path / "params_tt.json", "make params", tree(tmp_path / "clone"))


def test_changed_netlist_fails_and_names_the_cell(tmp_path):
    data = recorded(tree(tmp_path / "bench"))
    changed = tree(tmp_path / "clone", CP.replace("nfin=16\nNmdn", "nfin=12\nNmdn"))
    with pytest.raises(digest.DigestError) as error:
        digest.check(data, tmp_path / "params_tt.json", "make params", changed)
    assert "params_tt.json" in str(error.value)
    assert "netlists of cp that differ" in str(error.value)
    assert "make params" in str(error.value)


def test_changed_upper_level_file_fails(tmp_path):
    data = recorded(tree(tmp_path / "bench"))
    changed = tree(tmp_path / "clone")
    (changed / "spice" / "div.spice").write_text(DIV.replace("xa ck", "xa ckb"))
    with pytest.raises(digest.DigestError, match="spice/div.spice"):
        digest.check(data, "spacing_tt_w1.json", "make spacing-records", changed)


def test_netlist_gone_from_the_tree_fails(tmp_path):
    data = recorded(tree(tmp_path / "bench"))
    clone = tree(tmp_path / "clone")
    (clone / "build" / "netlist" / "lf.spice").unlink()
    with pytest.raises(digest.DigestError, match="lf, which the tree does not hold"):
        digest.check(data, "params_tt.json", "make params", clone)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("netlists"),
    lambda d: d.update(netlists={}),
    lambda d: d.update(netlists=None),
    lambda d: d.update(netlists=["build/netlist/cp.spice"]),
    lambda d: d["netlists"].update({"build/netlist/cp.spice": 12}),
    lambda d: d["netlists"].update({"/abs/build/netlist/cp.spice": "0" * 64}),
    lambda d: d["netlists"].update({"../other/build/netlist/cp.spice": "0" * 64}),
], ids=["none", "empty", "null", "list", "number", "absolute", "outside"])
def test_set_without_readable_digests_fails(tmp_path, change):
    folder = tree(tmp_path)
    data = json.loads(json.dumps(recorded(folder)))
    change(data)
    with pytest.raises(digest.DigestError, match="make drift-params"):
        digest.check(data, "params_drift_tt_hot.json", "make drift-params", folder)


def test_set_that_is_no_table_fails(tmp_path):
    with pytest.raises(digest.DigestError):
        digest.check([1, 2], "params_tt.json", "make params", tree(tmp_path))
