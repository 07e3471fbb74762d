import json
from pathlib import Path

import pytest

from waiquad import digest, logicsim

RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_tt_30" classname="test_ctrl"/>
<testcase name="band_short" classname="test_ctrl"><failure message="locked"/></testcase>
<testcase name="registers" classname="test_ctrl"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_cases_pass_and_fail(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(RESULTS)
    assert logicsim._cases(xml) == {"lock_tt_30": "pass", "band_short": "fail", "registers": "fail"}


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_garbled_or_empty_results_fail(tmp_path, text):
    xml = tmp_path / "results.xml"
    xml.write_text(text)
    with pytest.raises(logicsim.LogicSimError):
        logicsim._cases(xml)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logicsim.LogicSimError):
        logicsim._cases(tmp_path / "results.xml")


def test_figures_by_case(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text(json.dumps({"case": "a", "lock_time_us": 2.5}) + "\n" + json.dumps({"case": "b", "band": 3}) + "\n")
    assert logicsim._figures(path) == {"a": {"lock_time_us": 2.5}, "b": {"band": 3}}
    path.write_text('{"case": "a", "lock')
    with pytest.raises(logicsim.LogicSimError):
        logicsim._figures(path)


def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "params_tt.json").write_text("{}")
    (tmp_path / "params_ss.json").write_text("{")
    with pytest.raises(logicsim.LogicSimError):
        logicsim.run_all(tmp_path / "build", tmp_path)


# NETLISTS OF THE PARAMETER SETS

MODEL_SET = json.loads((Path(__file__).resolve().parent.parent / "cases" / "loop_params.json").read_text())
VCO = "** sch_path: {root}/xschem/cells/vco.sch\n.subckt vco vctrl out vdd vss\nNmn out vctrl vss vss nmos_lvt l=40n nfin=4\n.ends\n"


def stamped(folder, tree, vco=VCO):
    """Parameter sets of the three corners benched on a tree holding one cell."""
    (tree / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (tree / "build" / "netlist" / "vco.spice").write_text(vco.format(root=tree))
    netlists = digest.digests(digest.cell_paths(["vco"]), tree)
    folder.mkdir(exist_ok=True)
    for corner in logicsim.CORNERS:
        (folder / f"params_{corner}.json").write_text(json.dumps({**MODEL_SET, "netlists": netlists}))


def test_sets_benched_on_the_tree_pass(tmp_path):
    stamped(tmp_path / "cases", tmp_path / "bench")
    stamped(tmp_path / "other", tmp_path / "clone")
    logicsim.check_params(tmp_path / "cases", tmp_path / "clone")


def test_set_on_a_changed_netlist_fails(tmp_path):
    stamped(tmp_path / "cases", tmp_path / "bench")
    (tmp_path / "bench" / "build" / "netlist" / "vco.spice").write_text(VCO.replace("nfin=4", "nfin=5"))
    with pytest.raises(logicsim.LogicSimError, match="params_tt.json was benched on netlists of vco .*make params"):
        logicsim.check_params(tmp_path / "cases", tmp_path / "bench")


def test_set_without_digests_fails(tmp_path):
    stamped(tmp_path / "cases", tmp_path / "bench")
    data = json.loads((tmp_path / "cases" / "params_ss.json").read_text())
    del data["netlists"]
    (tmp_path / "cases" / "params_ss.json").write_text(json.dumps(data))
    with pytest.raises(logicsim.LogicSimError, match="params_ss.json names no netlists"):
        logicsim.check_params(tmp_path / "cases", tmp_path / "bench")
    with pytest.raises(logicsim.LogicSimError, match="params_ss.json names no netlists"):
        logicsim.run_all(tmp_path / "build", tmp_path / "cases", tmp_path / "bench")


def test_set_without_fs_fails(tmp_path):
    stamped(tmp_path / "cases", tmp_path / "bench")
    data = json.loads((tmp_path / "cases" / "params_ff.json").read_text())
    del data["fs"]
    (tmp_path / "cases" / "params_ff.json").write_text(json.dumps(data))
    with pytest.raises(logicsim.LogicSimError, match="params_ff.json: parameters has no fs"):
        logicsim.run_all(tmp_path / "build", tmp_path / "cases", tmp_path / "bench")
