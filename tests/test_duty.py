import numpy as np
import pytest

from waiquad import duty, measure, spice, tuning, vcobench

CELLS = """* cells
.subckt bias vdd vss en ibn ibp
Nmn1 ibn ibn vss vss nmos_lvt l=40n nfin=5
Nmp1 ibp ibp vdd vdd pmos_lvt l=40n nfin=5
.ends
.subckt vco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en fast ibn
+ out vdd vss
rf ibn ibf {1meg*rspread} m=1
Nfix out ibf vss vss nmos_lvt l=40n nfin=200
Ndec s1 band0 vss vss nmos_lvt l=20n nfin=1
cw_out out vss {0.15f*wirex*cspread} m=1
.ends
.subckt buf in gate out tap vdd vss
Nmp1 out in vdd vdd pmos_lvt l=20n nfin=2
Nmn1 out in vss vss nmos_lvt l=20n nfin=2
.ends
.subckt split tap ck ckb vdd vss
Npa ck tap vdd vdd pmos_lvt l=20n nfin=4
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


# NETLIST

def test_offsets_only_on_vco_and_buf(cells):
    found = duty.library(cells)
    lines = duty.copy_lines(found, 4, np.random.default_rng(4))
    marked = sorted(line.split()[0] for line in lines if "delvtrand=" in line)
    assert marked == ["Nxs4.xbuf.mn1", "Nxs4.xbuf.mp1", "Nxs4.xvco.dec", "Nxs4.xvco.fix"]
    assert duty.offset_devices(found) == 4
    assert not any("delvtrand" in line for line in duty.copy_lines(found, 0))


def test_same_seed_same_offsets_in_every_band(cells):
    found = duty.library(cells)
    first = duty.copy_lines(found, 7, np.random.default_rng(7))
    again = duty.copy_lines(found, 7, np.random.default_rng(7))
    other = duty.copy_lines(found, 7, np.random.default_rng(8))
    assert first == again
    assert first != other


def test_copy_nets_and_shared_nets(cells):
    found = duty.library(cells)
    lines = duty.bias_lines(found, cells) + duty.copy_lines(found, 0)
    nets = duty.nodes(lines)
    assert "xs0.osc" in nets and "xs0.xvco.ibf" in nets and "ibn" in nets
    assert not {"vdd", "vctrl", "band0", "0"} & set(nets)
    assert duty.moved({"xs0.osc": 0.3, "ibn": 0.31}, 12) == {"xs12.osc": 0.3, "ibn": 0.31}


def test_ic_lines_cover_every_node():
    values = {f"n{i}": 0.01 * i for i in range(19)}
    lines = duty.ic_lines(values, width=8).splitlines()
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    assert sum(line.count("v(") for line in lines) == 19


# MEASUREMENT

def square(duty_cycle, period=100e-12, cycles=6, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period + 0.25) % 1.0
    return time, np.where(phase < duty_cycle, 0.7, 0.0) + 1e-3 * np.sin(time / period)


def test_periods_give_duty_and_period():
    time, value = square(0.52)
    starts, spans, highs = duty.periods(time, value, 0.35)
    assert spans == pytest.approx(100e-12, rel=1e-2)
    assert highs == pytest.approx(0.52, abs=3e-3)
    assert starts.size == spans.size == highs.size


def test_glitch_shows_as_a_short_period():
    time, value = square(0.5)
    value[(time > 300e-12) & (time < 302e-12)] = 0.0
    _, spans, _ = duty.periods(time, value, 0.35)
    assert spans.min() < 0.5 * 100e-12


def test_read_raw(tmp_path):
    names = ["time", "v(xs0.clk)", "i(vdd)", "v(ibn)"]
    data = np.arange(12, dtype="<f8").reshape(3, 4)
    head = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 3\n"
            "Variables:\n" + "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names)) + "Binary:\n")
    path = tmp_path / "t.raw"
    path.write_bytes(head.encode() + data.tobytes())
    wave = duty.read_raw(path, ["xs0.clk", "ibn"])
    assert list(wave["time"]) == [0, 4, 8]
    assert list(wave["ibn"]) == [3, 7, 11]
    with pytest.raises(spice.SimulationError):
        duty.read_raw(path, ["xs1.clk"])
    duty.read_raw(path, ["ibn"], remove=True)
    assert not path.exists()
    path.write_bytes(head.encode() + data.tobytes()[:-8])
    with pytest.raises(spice.SimulationError):
        duty.read_raw(path, ["ibn"])


# BAND SEARCH

def fake_curves(monkeypatch, ratio=1.09, base=2.4e9, tuning=0.28):
    swept = []

    def attempt(c, cells, band, volts, holds, step):
        swept.append(band)
        centre = base * ratio ** band
        freqs = centre * (1 + tuning * (volts - volts[1]) / (volts[-1] - volts[0]))
        return vcobench.BandCurve(band, volts, freqs, freqs, freqs, freqs, 0.0, None)

    monkeypatch.setattr(vcobench, "attempt", attempt)
    return swept


def test_search_finds_band_nearest_centre(monkeypatch):
    swept = fake_curves(monkeypatch)
    band, vctrl, _, curves = duty.search(None, None, 0.2, 0.5, 2.4e9, 2.4e9 * 1.09 ** 15)
    best = int(np.argmin([abs(np.log(7.5e9 / (2.4e9 * 1.09 ** b))) for b in range(16)]))
    assert band == best
    rival = best - 1 if 2.4e9 * 1.09 ** best > 7.5e9 else best + 1
    assert rival in curves and len(swept) <= 3
    centre = 2.4e9 * 1.09 ** band
    assert vctrl == pytest.approx(0.35 + 0.3 * (7.5e9 / centre - 1) / 0.28, abs=1e-6)
    assert len(swept) == len(set(swept))


def test_search_extends_past_a_poor_guess(monkeypatch):
    swept = fake_curves(monkeypatch)
    # band 15 given high, so the first estimate lands two bands low
    band, _, _, curves = duty.search(None, None, 0.2, 0.5, 2.4e9, 2.4e9 * 1.09 ** 15 * 1.25)
    best = int(np.argmin([abs(np.log(7.5e9 / (2.4e9 * 1.09 ** b))) for b in range(16)]))
    assert band == best
    assert len(swept) == len(set(swept)) == len(curves)


def test_search_fails_without_a_band_at_7g5(monkeypatch):
    fake_curves(monkeypatch, base=0.8e9)
    with pytest.raises(tuning.TuningError):
        duty.search(None, None, 0.2, 0.5, 0.8e9, 0.8e9 * 1.09 ** 15)


# PERIOD CHECK

def run_samples(monkeypatch, periods):
    def measure_group(c, found, cells, settled, copies, tag):
        return {index: (periods.get(index, 100e-12), 0.5 + 0.001 * index) for index in copies}

    monkeypatch.setattr(duty, "measure_group", measure_group)
    settled = duty.Settled(13, 0.33, 1e10, {})
    return duty.samples(None, None, None, settled, list(range(1, 31)))


def test_samples_give_nominal_and_each_seed(monkeypatch):
    result = run_samples(monkeypatch, {5: 104e-12})
    assert result.nominal == 0.5
    assert sorted(result.duty) == list(range(1, 31))
    assert result.duty[30] == pytest.approx(0.53)
    assert result.period_error[5] == pytest.approx(0.04)


def test_lost_edge_fails(monkeypatch):
    with pytest.raises(measure.MeasureError):
        run_samples(monkeypatch, {17: 200e-12})


# 7.5 GHZ POINT

def test_lock_point_moves_vctrl_once(monkeypatch):
    calls = []

    def settle(c, found, cells, band, vctrl, fastest):
        calls.append(vctrl)
        return duty.Settled(band, vctrl, 7.5e9 + 6.5e9 * (vctrl - 0.3256), {})

    monkeypatch.setattr(duty, "settle", settle)
    settled = duty.lock_point(None, None, None, 13, 0.3310, 6.5e9)
    assert calls == [0.3310, pytest.approx(0.3256)]
    assert settled.freq == pytest.approx(7.5e9)
    calls.clear()
    duty.lock_point(None, None, None, 13, 0.3258, 6.5e9)
    assert calls == [0.3258]


def test_handover_lead_grows_with_the_cycles_run():
    assert duty.handover_lead(1) < duty.handover_lead(4) < 0.5
    assert duty.handover_lead(1) > duty.GUARD


# WORST OVER BANDS

def band(number, duties):
    seeds = range(1, len(duties) + 1)
    return duty.Samples(number, 0.35, 7.5e9, 0.5, dict(zip(seeds, duties)), {seed: 0.0 for seed in seeds}, 1.0)


def test_extremes_found_wherever_they_sit():
    bottom = band(0, [0.50, 0.49, 0.51, 0.50])
    top = band(15, [0.50, 0.52, 0.46, 0.50])
    middle = band(13, [0.55, 0.50, 0.50, 0.48])
    for order in ([bottom, top, middle], [middle, top, bottom], [top, middle, bottom]):
        worst = duty.extremes(order, [1, 2, 3, 4])
        assert (worst.low_seed, worst.high_seed) == (3, 1)
        assert worst.lows.min() == pytest.approx(46.0)
        assert worst.highs.max() == pytest.approx(55.0)
        assert list(worst.lows) == pytest.approx([50.0, 49.0, 46.0, 48.0])
        assert list(worst.highs) == pytest.approx([55.0, 52.0, 51.0, 50.0])


def test_extremes_follow_the_seed_list_order():
    results = [band(0, [0.47, 0.50, 0.53]), band(15, [0.50, 0.50, 0.50])]
    worst = duty.extremes(results, [1, 2, 3])
    assert (worst.low_seed, worst.high_seed) == (1, 3)
    swapped = [band(0, [0.53, 0.50, 0.47]), band(15, [0.50, 0.50, 0.50])]
    worst = duty.extremes(swapped, [1, 2, 3])
    assert (worst.low_seed, worst.high_seed) == (3, 1)
    assert list(duty.extremes(swapped, [3, 2, 1]).lows) == pytest.approx([47.0, 50.0, 50.0])


def broken(change):
    results = [band(0, [0.50, 0.49]), band(15, [0.51, 0.50])]
    change(results[1].duty)
    return results


@pytest.mark.parametrize("results", [
    [],
    broken(lambda values: values.pop(2)),
    broken(lambda values: values.update({1: float("nan")})),
    broken(lambda values: values.update({1: "0.5"})),
    broken(lambda values: values.update({1: None})),
    broken(lambda values: values.update({1: 51.0})),
    broken(lambda values: values.update({1: -0.5})),
], ids=["none", "missing", "nan", "text", "null", "percent", "negative"])
def test_extremes_of_bad_samples_fail(results):
    with pytest.raises(duty.DutyError):
        duty.extremes(results, [1, 2])
