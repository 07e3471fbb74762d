import numpy as np
import pytest

from waiquad import fsbench, measure, spice


def test_settling_tau_of_an_exponential():
    times = np.linspace(0, 400e-9, 4001)
    line = np.where(times < 1e-9, 0.30, 0.35 - 0.05 * np.exp(-(times - 1e-9) / 20e-9))
    assert fsbench.settling_tau(times, line, 1e-9) == pytest.approx(20e-9, rel=0.02)
    falling = 0.65 - line
    assert fsbench.settling_tau(times, falling, 1e-9) == pytest.approx(20e-9, rel=0.02)


def test_settling_tau_refuses_a_flat_or_short_wave():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        fsbench.settling_tau(times, np.full(times.size, 0.3), 1e-9)
    with pytest.raises(measure.MeasureError):
        fsbench.settling_tau(times[:5], np.full(5, 0.3), 1e-9)


def test_step_pct_of_a_line():
    # 1 % of the frequency at the middle code a code
    freqs = [7.5e9 * (1 + 0.01 * (code - fsbench.MID)) for code in fsbench.CODES]
    assert fsbench.step_pct(fsbench.CODES, freqs) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        fsbench.step_pct(fsbench.CODES, [7e9, 0.0, 8e9])


def test_monotonic_both_orders():
    assert fsbench.monotonic([0.28, 0.29, 0.30])
    assert not fsbench.monotonic([0.28, 0.30, 0.29])
    assert not fsbench.monotonic([0.30, 0.29, 0.28])


def test_line_levels_counts_every_point():
    text = "v(xvco.ibf) = 2.8e-01\nv(xvco.ibf) = 2.9e-01\n"
    assert list(fsbench.line_levels(text, 2)) == [0.28, 0.29]
    with pytest.raises(spice.SimulationError):
        fsbench.line_levels(text, 3)
    with pytest.raises(spice.SimulationError):
        fsbench.line_levels("v(xvco.ibf) = garbled\n", 1)


# DAC UNDER MISMATCH

def test_step_ratios_of_a_two_slope_line():
    # one unit a code up to code 4, two above
    levels = np.array([0, 1, 2, 3, 4, 6, 8, 10, 12], dtype=float)
    (least, low_code), (greatest, high_code) = fsbench.step_ratios(levels)
    assert least == pytest.approx(1 / 1.5)
    assert greatest == pytest.approx(2 / 1.5)
    assert (low_code, high_code) == (0, 4)


def test_step_ratios_refuse_a_line_that_cannot_be_read():
    with pytest.raises(fsbench.LineError):
        fsbench.step_ratios([0.3, 0.3, 0.3])
    with pytest.raises(fsbench.LineError):
        fsbench.step_ratios([0.3, 0.2, 0.1])
    with pytest.raises(fsbench.LineError):
        fsbench.step_ratios([0.1, float("nan"), 0.3])
    with pytest.raises(fsbench.LineError):
        fsbench.step_ratios([0.1, 0.2])


def test_spread_counts_reversals_and_finds_the_worst_seeds():
    parts = {1: [0.0, 1.0, 2.0, 3.0],
             2: [0.0, 1.5, 1.4, 3.0],       # reverses, least step
             3: [0.0, 0.5, 2.5, 3.0],       # greatest step
             4: [0.0, 0.5, 2.5, 3.0]}
    found = fsbench.spread(parts)
    assert found["reversals"] == 1
    assert (found["ratio_min_seed"], found["ratio_min_code"]) == (2, 1)
    assert found["ratio_min"] == pytest.approx(-0.1)
    assert (found["ratio_max_seed"], found["ratio_max_code"]) == (3, 1)
    assert found["ratio_max"] == pytest.approx(2.0)


def test_spread_of_no_parts_fails():
    with pytest.raises(fsbench.LineError):
        fsbench.spread({})


def test_a_flat_step_is_a_reversal():
    assert fsbench.spread({7: [0.0, 1.0, 1.0, 3.0]})["reversals"] == 1


def evaluate(expression, code):
    text = expression.replace("{vdd}", "1").replace("v(code)", repr(float(code)))
    return eval(text, {"floor": np.floor})


def test_code_sources_give_the_bits_at_whole_codes_and_move_between():
    substeps = 8
    sources = fsbench.code_sources(substeps).splitlines()
    assert sources[0] == "vcode code 0 0"
    bits = [line.split("v=", 1)[1] for line in sources[1:]]
    for code in range(2 ** fsbench.BITS):
        assert [evaluate(bit, code * substeps) for bit in bits] == [(code >> k) & 1 for k in range(fsbench.BITS)]
    halfway = [evaluate(bit, (fsbench.MID - 0.5) * substeps) for bit in bits]
    assert halfway == pytest.approx([0.5] * fsbench.BITS)


LIBRARY = """
.subckt vco ibn fs0 fast vdd vss
Nsink leg ibn vss vss nmos_lvt l=40n nfin=4
Nswitch sum fs0 leg vss nmos_lvt l=20n nfin=4
Nsum sum sum vdd vdd pmos_lvt l=40n nfin=8
Nout fsd sum vdd vdd pmos_lvt l=40n nfin=8
Ndiode fsd fsd vss vss nmos_lvt l=40n nfin=4
rf fsd ibf {1meg*rspread} m=1
Nfast fsd fast ibf vss nmos_lvt l=20n nfin=2
cf ibf vss {20p*cspread} m=1
Nfix ring ibf vss vss nmos_lvt l=40n nfin=20
Nring ring ring vdd vdd pmos_lvt l=40n nfin=20
.ends
"""


def test_dac_elements_keep_what_carries_the_line():
    from waiquad import mismatch
    flat = mismatch.flatten(mismatch.subcircuits(LIBRARY), ["Nbias ibn ibn 0 0 nmos_lvt l=40n nfin=2",
                                                            "xvco ibn fs0 vdd vdd 0 vco"])
    kept = [line.split()[0] for line in fsbench.dac_elements(flat)]
    assert kept == ["Nbias", "Nxvco.sink", "Nxvco.switch", "Nxvco.sum", "Nxvco.out", "Nxvco.diode", "Rxvco.f",
                    "Nxvco.fast", "Cxvco.f"]
    assert fsbench.line_diode(fsbench.dac_elements(flat)) == "Nxvco.diode"
    with pytest.raises(spice.SimulationError):
        fsbench.dac_elements(flat, output="xvco.none")


def test_agreement_with_the_whole_cells():
    whole = np.linspace(0.28, 0.35, 64)
    assert fsbench.agrees(whole + 1e-7, whole) == pytest.approx(1e-7)
    with pytest.raises(fsbench.LineError):
        fsbench.agrees(whole + 1e-5, whole)
    with pytest.raises(fsbench.LineError):
        fsbench.agrees(whole[:-1], whole)


def test_sweep_levels_read_whole_codes_only(tmp_path):
    substeps = 2
    top = 2 ** fsbench.BITS - 1
    points = np.arange(top * substeps + 1)
    rows = [" v-sweep xvco.ibf @nxvco.ndac[ids]"]
    rows += [f" {p:.6e} {0.28 + 1e-3 * p:.6e} {1e-6 * p:.6e}" for p in points]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    line, current = fsbench.sweep_levels(path, "@nxvco.ndac[ids]", substeps)
    assert line.size == top + 1 and line[1] == pytest.approx(0.28 + 2e-3)
    assert current[top] == pytest.approx(1e-6 * 2 * top)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(spice.SimulationError):
        fsbench.sweep_levels(path, "@nxvco.ndac[ids]", substeps)
