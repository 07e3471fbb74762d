import json

import pytest

from waiquad import logicsim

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
