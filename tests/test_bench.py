import pytest

from waiquad import bench, divcount, measure, spice, tuning


def test_bench_failure_exits_one_with_the_name(capsys):
    def main():
        raise spice.SimulationError("Timestep too small")

    with pytest.raises(SystemExit) as exit:
        bench.run("divider", main)
    assert exit.value.code == 1
    assert "divider bench failed: Timestep too small" in capsys.readouterr().err


@pytest.mark.parametrize("error", [measure.MeasureError("no edge"), tuning.TuningError("no curve"),
                                   divcount.CountError("only 5 fdiv edges")])
def test_measurement_failures_exit_one(error):
    def main():
        raise error

    with pytest.raises(SystemExit) as exit:
        bench.run("loop", main)
    assert exit.value.code == 1


def test_status_of_main_is_the_exit_code():
    for status, code in ((None, 0), (0, 0), (3, 3)):
        with pytest.raises(SystemExit) as exit:
            bench.run("pump", lambda: status)
        assert exit.value.code == code


def test_other_errors_are_not_swallowed():
    def main():
        raise KeyError("bug")

    with pytest.raises(KeyError):
        bench.run("lock", main)


def test_hand_crossing_takes_models_supply_and_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ff", "--vdd", "0.665", "--temp", "105"])
    c, _ = spice.bench_corner("probe")
    assert (c.process, c.vdd, c.temp, c.rspread, c.cspread, c.wirex) == ("ff", 0.665, 105, 0.8, 0.8, 1)
    assert c.folder.name == "probe_ff_v0.665_t105_w1"


def test_hand_process_moves_only_the_models(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ss", "--process", "ff", "--wirex", "2"])
    c, _ = spice.bench_corner("probe")
    assert (c.process, c.vdd, c.temp, c.rspread, c.wirex) == ("ff", 0.665, 105, 1.2, 2)
    assert c.folder.name == "probe_ff_v0.665_t105_w2"


def test_signoff_corner_is_kept_without_hand_options(monkeypatch, tmp_path):
    env = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
           "SIGNOFF_TEMP": "105", "SIGNOFF_RSPREAD": "1.2", "SIGNOFF_CSPREAD": "1.2",
           "SIGNOFF_WIREX": "2", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr("sys.argv", ["bench"])
    c, _ = spice.bench_corner("probe")
    assert (c.name, c.process, c.vdd, c.temp, c.wirex, c.folder) == ("ss", "ss", 0.665, 105, 2, tmp_path)


def test_unknown_process_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ValueError):
        spice.corner("tt", process="sf")
