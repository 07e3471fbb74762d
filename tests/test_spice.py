from pathlib import Path

import pytest

from waiquad import spice

CASES = Path(__file__).parent / "cases"


def test_measures_are_read():
    log = "per                 =  2.051271e-11 targ=  4.3e-11 trig=  2.2e-11\nfreq = 7.5e9\n"
    assert spice.check_log(log, ["per", "freq"]) == {"per": 2.051271e-11, "freq": 7.5e9}


def test_abort_with_exit_zero_fails():
    log = "per = 1e-11\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10\nsimulation(s) aborted\n"
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log(log, ["per"])


def test_failed_measure_is_missing():
    log = "meas tran per trig v(a) val=0.35 rise=2 targ v(a) val=0.35 rise=3 failed!\n"
    with pytest.raises(spice.SimulationError, match="per"):
        spice.check_log(log, ["per"])


def test_undefined_parameter_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Undefined parameter [wirex]\nper = 1e-11\n", ["per"])


def test_wrdata_columns_in_order():
    wave = spice.read_wrdata(CASES / "wrdata_two.txt", ["b", "a"])
    assert list(wave["a"]) == [0.0, 0.35, 0.7]
    assert list(wave["b"]) == [0.7, 0.35, 0.0]
    assert wave["time"][-1] == 2e-12


def test_wrdata_garbled_or_missing_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_garbled.txt", ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_two.txt", ["c"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "no_such_file.txt", ["a"])


def test_control_block_gets_one_quit():
    deck = "* t\n.tran 1p 1n\n.control\nrun\nwrdata w.txt v(a)\n.endc\n.end\n"
    assert spice.with_quit(deck).split("\n")[5] == "quit"
    assert spice.with_quit(spice.with_quit(deck)).count("quit") == 1
    assert spice.with_quit("* t\n.tran 1p 1n\n.end\n").count("quit") == 0


def test_hand_corner_reads_the_limits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ss", "--wirex", "2"])
    c, _ = spice.bench_corner("probe")
    assert (c.name, c.vdd, c.temp, c.rspread, c.wirex) == ("ss", 0.665, 105, 1.2, 2)
    assert c.folder.name == "probe_ss_w2"
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "sf"])
    with pytest.raises(SystemExit):
        spice.bench_corner("probe")


def test_inverter_pair_sizes():
    text = spice.inverter_pair("drv", 2, 8)
    assert text.count("nfin=2") == 2 and text.count("nfin=8") == 2
    assert text.splitlines()[0] == ".subckt drv in out vdd vss"


def test_hand_passive_spreads_name_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ss", "--rspread", "0.8", "--cspread", "0.9"])
    c, _ = spice.bench_corner("probe")
    assert (c.process, c.vdd, c.temp, c.rspread, c.cspread, c.wirex) == ("ss", 0.665, 105, 0.8, 0.9, 1)
    assert c.name == "ss_v0.665_t105_r0.8_c0.9"
    assert c.folder.name == "probe_ss_v0.665_t105_r0.8_c0.9_w1"
    assert ".param rspread=0.8\n.param cspread=0.9\n" in spice.header(c).read_text()

    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ff", "--cspread", "1.2"])
    c, _ = spice.bench_corner("probe")
    assert (c.rspread, c.cspread, c.name) == (0.8, 1.2, "ff_v0.735_t0_r0.8_c1.2")


def test_hand_corner_without_spreads_keeps_its_name(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "ff", "--vdd", "0.665", "--temp", "105"])
    c, _ = spice.bench_corner("probe")
    assert (c.name, c.rspread, c.cspread) == ("ff_v0.665_t105", 0.8, 0.8)


def test_passive_spread_must_be_positive(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ValueError):
        spice.corner("tt", rspread=0)
    with pytest.raises(ValueError):
        spice.corner("tt", cspread=-1.2)
