import math

import numpy as np
import pytest

from waiquad import jitter, measure, noisebench, spice


# KICK RESPONSE ON A SYNTHETIC RING

PERIOD = 133e-12


def known_isf(phase):
    """An ISF with a mean, so that a lost offset or a sign shows."""
    return 3e13 * np.cos(2 * math.pi * phase) + 1e13 * np.sin(4 * math.pi * phase) + 4e12


def synthetic_runs(isf, settle=0.75, drift=2e-16):
    """Crossing series of an unkicked ring whose period drifts, and of the same ring kicked on one
    node, each kick delaying every later crossing by -isf(phase) q T / 2 pi."""
    cycles = np.arange(80)
    edges = 0.2e-9 + cycles * PERIOD + drift * cycles ** 2
    offsets = (0.0, 0.31, 0.52, 0.83)
    reference = [edges + offset * PERIOD for offset in offsets]
    kicks, _ = noisebench.schedule(edges, 7, settle, count=20, checks=2, start=0.4e-9)
    times = np.array([time for time, _ in kicks])
    charges = np.array([charge for _, charge in kicks])
    kicked = [series.copy() for series in reference]
    phases = []
    total = 0.0
    for time, charge in zip(times, charges):
        moved = edges + total
        last = moved[moved <= time][-1]
        following = moved[moved > time][0]
        phase = (time - last) / (following - last)
        phases.append(phase)
        shift = -isf(phase) * charge * (following - last) / (2 * math.pi)
        total += shift
        for series in kicked:
            series[series > time] += shift
    return reference, kicked, times, charges, np.array(phases)


def extract(reference, kicked, times, charges, settle=0.75):
    before, offsets, spreads = jitter.window_offsets(reference, kicked, times, PERIOD, settle * PERIOD)
    previous = np.append(before, offsets[:-1])
    phases = jitter.kick_phases(reference[0], times, previous)
    values = jitter.isf_samples(offsets - previous, charges, PERIOD)
    return before, phases, values, spreads


def test_synthetic_kicks_give_back_the_isf_with_its_sign_scale_and_phase():
    reference, kicked, times, charges, phases = synthetic_runs(known_isf)
    before, found, values, spreads = extract(reference, kicked, times, charges)
    assert before == pytest.approx(0.0, abs=1e-18)
    assert found == pytest.approx(phases, abs=1e-3)
    assert values == pytest.approx(known_isf(phases), rel=2e-3, abs=2e-3 * 3e13)
    assert spreads.max() < 1e-15


def test_synthetic_curve_keeps_the_mean_and_interpolates():
    reference, kicked, times, charges, _ = synthetic_runs(known_isf)
    _, phases, values, _ = extract(reference, kicked, times, charges)
    single = charges == charges.min()
    curve = jitter.PeriodicCurve(phases[single], values[single])
    grid = np.linspace(0, 1, 400, endpoint=False)
    assert np.mean(curve(grid)) == pytest.approx(4e12, rel=0.05)
    assert np.max(np.abs(curve(grid) - known_isf(grid))) < 0.03 * 3e13
    assert jitter.linearity_pct(curve, phases[~single], values[~single]) < 1.0


def test_a_nonlinear_kick_fails_the_linearity_figure():
    reference, kicked, times, charges, _ = synthetic_runs(known_isf)
    _, found, values, _ = extract(reference, kicked, times, charges)
    single = charges == charges.min()
    values[~single] *= 1.2
    curve = jitter.PeriodicCurve(found[single], values[single])
    assert jitter.linearity_pct(curve, found[~single], values[~single]) > 5.0


def test_an_unsettled_window_and_a_lost_crossing_are_caught():
    reference, kicked, times, charges, _ = synthetic_runs(known_isf)
    with pytest.raises(jitter.JitterError):
        jitter.window_offsets(reference, kicked, times, PERIOD, 2.0 * PERIOD)
    lost = [series.copy() for series in kicked]
    lost[1] = np.delete(lost[1], 40)
    with pytest.raises(jitter.JitterError):
        jitter.window_offsets(reference, lost, times, PERIOD, 0.75 * PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.window_offsets(reference, kicked, times[::-1], PERIOD, 0.75 * PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.window_offsets(reference, kicked[:3], times, PERIOD, 0.75 * PERIOD)


def test_schedule_visits_every_phase_and_repeats_two_at_twice_the_charge():
    edges = 0.2e-9 + PERIOD * np.arange(60)
    kicks, end = noisebench.schedule(edges, 13, 1.15, count=20, checks=2, start=0.4e-9)
    times = np.array([time for time, _ in kicks])
    charges = np.array([charge for _, charge in kicks])
    phases = np.mod(times - 0.2e-9, PERIOD) / PERIOD
    single = charges == noisebench.CHARGE
    assert single.sum() == 20
    assert np.sort(phases[single]) == pytest.approx((np.arange(20) + 0.5) / 20)
    assert np.all(np.diff(times) >= (1.15 + noisebench.READ) * PERIOD * (1 - 1e-9))
    assert sorted(phases[~single]) == pytest.approx([0.025, 0.525])
    assert end > times[-1] + (1.15 + noisebench.READ) * PERIOD
    with pytest.raises(jitter.JitterError):
        noisebench.schedule(edges[:20], 13, 1.15, count=20, checks=2, start=0.4e-9)


# BEHAVIOURAL OSCILLATOR IN NGSPICE

def quadrature_deck(kicks, stop, amplitude, capacitance, frequency, step):
    gm = 2 * math.pi * frequency * capacitance
    source = f"ikick 0 n1 {noisebench.pwl_kicks(kicks)}" if kicks else ""
    return f"""* quadrature oscillator of two integrators
c1 n1 0 {capacitance:.6e}
c2 n2 0 {capacitance:.6e}
b1 0 n1 i={-gm:.6e}*v(n2)
b2 0 n2 i={gm:.6e}*v(n1)
{source}
.ic v(n1)={amplitude} v(n2)=0
.tran {step:.4e} {stop:.5e} 0 {step:.4e} uic
.meas tran top max v(n1)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(n1) v(n2)
.endc
"""


def quadrature_series(folder, kicks, stop, amplitude, capacitance, frequency):
    step = 1 / (noisebench.STEPS * frequency)
    spice.run(quadrature_deck(kicks, stop, amplitude, capacitance, frequency, step), folder, "quadrature",
              expected=["top"])
    wave = spice.read_wrdata(folder / "wave.txt", ["n1", "n2"])
    return [measure.crossings(wave["time"], wave[node], 0.0, rising)
            for node in ("n1", "n2") for rising in (True, False)]


def test_quadrature_oscillator_isf_matches_closed_form(tmp_path):
    """v1 = A cos(theta), v2 = A sin(theta): a charge q on n1 turns the phase by -q sin(theta) / (C A),
    which is +cos(2 pi p) / (C A) per coulomb at phase p after the rising zero crossing of v1."""
    amplitude, capacitance, frequency = 1.0, 100e-15, 1e9
    period = 1 / frequency
    stop = 45 * period
    reference = quadrature_series(tmp_path / "unkicked", [], stop, amplitude, capacitance, frequency)
    kicks, end = noisebench.schedule(reference[0], 7, 0.3, start=3 * period)
    assert end < stop - period
    kicked = quadrature_series(tmp_path / "kicked", kicks, stop, amplitude, capacitance, frequency)
    times = np.array([time for time, _ in kicks])
    charges = np.array([charge for _, charge in kicks])

    before, offsets, _ = jitter.window_offsets(reference, kicked, times, period, 0.3 * period)
    previous = np.append(before, offsets[:-1])
    phases = jitter.kick_phases(reference[0], times, previous)
    values = jitter.isf_samples(offsets - previous, charges, period)
    expected = np.cos(2 * math.pi * phases) / (capacitance * amplitude)
    peak = 1 / (capacitance * amplitude)
    assert np.max(np.abs(values - expected)) < 0.03 * peak
    single = charges == noisebench.CHARGE
    curve = jitter.PeriodicCurve(phases[single], values[single])
    assert jitter.linearity_pct(curve, phases[~single], values[~single]) < 3.0


# RING PHASE NOISE

FREQUENCIES = np.geomspace(1e3, 1e10, 15)


def device(isf, white, corner):
    """Noise white + white * corner / f at every instant."""
    isf = np.asarray(isf, dtype=float)
    psd = np.outer(np.ones(isf.size), white * (1 + corner / FREQUENCIES))
    return jitter.DeviceNoise("d", isf, psd, FREQUENCIES)


def test_constant_isf_gives_white_and_flicker_phase_noise():
    offsets = np.array([1e4, 1e6, 1e8])
    h, white, corner = 2e13, 1e-22, 1e6
    found = jitter.ring_phase_noise([device(np.full(10, h), white, corner)], offsets)["d"]
    expected = h ** 2 * white * (1 + corner / offsets) / (2 * math.pi * offsets) ** 2
    assert found == pytest.approx(expected, rel=1e-3)


def test_zero_mean_isf_does_not_upconvert_flicker():
    offsets = np.array([1e4, 1e6])
    h = 2e13 * np.sin(2 * math.pi * np.arange(40) / 40)
    found = jitter.ring_phase_noise([device(h, 1e-22, 1e6)], offsets)["d"]
    expected = np.mean(h ** 2) * 1e-22 / (2 * math.pi * offsets) ** 2
    assert found == pytest.approx(expected, rel=1e-3)


def test_ring_noise_refuses_a_short_sweep_or_bad_shape():
    short = jitter.DeviceNoise("d", np.ones(4), np.ones((4, 5)), np.geomspace(1e3, 1e7, 5))
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([short], np.array([1e4, 1e8]))
    ragged = jitter.DeviceNoise("d", np.ones(4), np.ones((3, 15)), FREQUENCIES)
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([ragged], np.array([1e4, 1e8]))


def test_switched_source_keeps_duty_of_white_and_its_square_of_slow_noise():
    white = np.full(5, 4e-22)
    assert jitter.switched(white, 0.02) == pytest.approx(0.02 * white)
    slow = np.array([1e-18, 1e-20, 1e-22, 0.0, 0.0])
    assert jitter.switched(slow, 0.02)[0] == pytest.approx(4e-4 * 1e-18)
    assert jitter.switched(white, 1.0) == pytest.approx(white)
    with pytest.raises(jitter.JitterError):
        jitter.switched(white, 0.0)


# LOOP AND INTEGRATION

LOOP = jitter.Loop(icp=17e-6, kvco=6.9e9, n=30, r=10e3, c1=12e-12, c2=0.3e-12, fref=250e6, temp_c=25.0)


def test_loop_passes_pump_noise_in_band_and_oscillator_noise_out_of_band():
    low, high = np.array([1e3]), np.array([2e8])
    assert LOOP.pump(low)[0] == pytest.approx((2 * math.pi * 30 / 17e-6) ** 2, rel=1e-3)
    assert LOOP.oscillator(low)[0] < 1e-6
    assert LOOP.oscillator(high)[0] == pytest.approx(1.0, rel=0.05)
    assert LOOP.pump(high)[0] < 1e-2 * LOOP.pump(low)[0]


def test_resistor_noise_matches_nodal_solution():
    offsets = np.array([1e5, 1e6, 1e7])
    kelvin = 298.15
    expected = []
    for f in offsets:
        s = 2j * math.pi * f
        # Norton source of the resistor between vctrl and vz, C2 on vctrl, C1 on vz
        matrix = np.array([[1 / LOOP.r + s * LOOP.c2, -1 / LOOP.r], [-1 / LOOP.r, 1 / LOOP.r + s * LOOP.c1]])
        vctrl = np.linalg.solve(matrix, np.array([-1.0, 1.0]))[0]
        expected.append(4 * jitter.BOLTZMANN * kelvin / LOOP.r * abs(vctrl) ** 2 * (LOOP.kvco / f) ** 2)
    found = LOOP.resistor(offsets) / LOOP.oscillator(offsets)
    assert found == pytest.approx(np.array(expected), rel=1e-6)


def test_jitter_of_a_one_over_f_squared_spectrum():
    offsets = jitter.offsets()
    level = 1e-9 * 1e12
    psd = level / offsets ** 2
    variance = level * (1 / offsets[0] - 1 / offsets[-1])
    assert jitter.variance(offsets, psd) == pytest.approx(variance, rel=1e-3)
    carrier = 7.5e9
    assert jitter.jitter_s(offsets, psd, carrier) == pytest.approx(math.sqrt(variance) / (2 * math.pi * carrier),
                                                                    rel=1e-3)
    assert offsets[0] == 1e4 and offsets[-1] == pytest.approx(1e8)


def test_shares_add_to_one_hundred_in_either_order():
    offsets = jitter.offsets()
    a, b = 3e-10 / offsets, 1e-10 / offsets
    assert jitter.shares_pct(offsets, {"a": a, "b": b}) == pytest.approx({"a": 75.0, "b": 25.0})
    assert jitter.shares_pct(offsets, {"b": b, "a": a}) == pytest.approx({"a": 75.0, "b": 25.0})
    with pytest.raises(jitter.JitterError):
        jitter.variance(offsets, np.full(offsets.size, np.nan))


def test_spectrum_on_grid_needs_the_whole_band():
    frequencies = np.geomspace(1e3, 1e9, 7)
    psd = 1e-20 * np.ones(7)
    assert jitter.on_grid(frequencies, psd, np.array([1e4, 1e8])) == pytest.approx([1e-20, 1e-20])
    with pytest.raises(jitter.JitterError):
        jitter.on_grid(frequencies[2:], psd[2:], np.array([1e4, 1e8]))


def test_shifted_curve_is_delayed():
    phases = np.arange(20) / 20 + 0.01
    curve = jitter.PeriodicCurve(phases, np.cos(2 * math.pi * phases))
    later = curve.shifted(0.25)
    assert later(0.3) == pytest.approx(curve(0.05), rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.PeriodicCurve([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4])


# NETLISTS AND RAWFILES

CELLS = """* ring of two stages for the parser
.subckt vco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en fast ibn out vdd vss
Nph1 ps1 pb vdd vdd pmos_lvt l=40n nfin=8
Npi1 n1 out ps1 vdd pmos_lvt l=40n nfin=4
Nni1 n1 out ns1 vss nmos_lvt l=40n nfin=4
Nnf1 ns1 nb vss vss nmos_lvt l=40n nfin=4
Npi2 n2 n1 ps2 vdd pmos_lvt l=40n nfin=4
Nni2 n2 n1 vss vss nmos_lvt l=40n nfin=4
Npi3 out n2 vdd vdd pmos_lvt l=40n nfin=4
Nni3 out n2 vss vss nmos_lvt l=40n nfin=4
Ns1 net1 s1 vss vss nmos_lvt l=20n nfin=2
Npd pb pb vdd vdd pmos_lvt l=40n nfin=8
rdeg sdeg ten {1200*rspread} m=1
.ends
"""


def test_ring_devices_found_by_stage(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    found = {device.name: stage for stage, device in noisebench.ring_devices(path)}
    assert found == {"Nph1": 0, "Npi1": 0, "Nni1": 0, "Nnf1": 0, "Npi2": 1, "Nni2": 1, "Npi3": 2, "Nni3": 2}
    names = [device.name for device in noisebench.devices(path, "vco")]
    assert "rdeg" in names and "Ns1" in names


def test_a_device_across_two_stages_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("Nni2 n2 n1 vss", "Nni2 n2 n1 ns1"))
    with pytest.raises(spice.SimulationError):
        noisebench.ring_devices(path)


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xvco.npd\tvoltage-density
\t2\ti(vd0_0)\tcurrent
Values:
 0\t1.0e3
\t2.0e-11
\t-1.0e-4
 1\t1.0e4
\t1.0e-11
\t-2.0e-4
"""


COMPLEX_RAW = """Title: * test
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\ti(vd0_0)\tcurrent
Values:
 0\t1.0e3,0.0
\t-7.0e-4,2.0e-12
"""


def test_rawfile_reads_real_and_complex_vectors(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = noisebench.read_raw(path)
    assert raw["onoise_n.xvco.npd"] == pytest.approx([2e-11, 1e-11])
    assert noisebench._vector(raw, "i(vd0_0)", "noise.raw") == pytest.approx([-1e-4, -2e-4])
    path.write_text(COMPLEX_RAW)
    raw = noisebench.read_raw(path)
    assert raw["i(vd0_0)"][0] == pytest.approx(-7e-4 + 2e-12j)


def test_truncated_or_missing_rawfile_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:-12])
    with pytest.raises(spice.SimulationError):
        noisebench.read_raw(path)
    with pytest.raises(spice.SimulationError):
        noisebench.read_raw(tmp_path / "absent.raw")
    path.write_text(RAW)
    with pytest.raises(spice.SimulationError):
        noisebench._vector(noisebench.read_raw(path), "onoise_n.xvco.nph1", "noise.raw")


def test_pump_duty_needs_the_zero_phase_run(tmp_path):
    c = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, None, None, None, tmp_path)
    with pytest.raises(spice.SimulationError):
        noisebench.pump_duty(c)


def gate_file(path, up_width, dn_width, vdd=0.7, period=4e-9):
    """Switch gate waveforms of the zero-phase run: the up gate pulses low, the dn gate high."""
    time = np.arange(0, 22.5e-9, 1e-12)
    up = np.full(time.size, vdd)
    dn = np.zeros(time.size)
    for edge in 1e-9 + period * np.arange(6):
        up[(time >= edge) & (time < edge + up_width)] = 0.0
        dn[(time >= edge) & (time < edge + dn_width)] = vdd
    rows = "\n".join(f"{t:.6e} {u:.4f} {d:.4f}" for t, u, d in zip(time, up, dn))
    path.write_text("time v(xc.gup) v(xc.gdn)\n" + rows + "\n")


def test_pump_duty_reads_known_gate_pulses(tmp_path):
    c = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, None, None, None, tmp_path)
    gate_file(tmp_path / "pump_offset.txt", 50e-12, 60e-12)
    assert noisebench.pump_duty(c) == pytest.approx(55e-12 / 4e-9, rel=0.01)
    gate_file(tmp_path / "pump_offset.txt", 60e-12, 50e-12)
    assert noisebench.pump_duty(c) == pytest.approx(55e-12 / 4e-9, rel=0.01)


def ring_wave(lags, falling_skew=0.0, vdd=0.7, frequency=7.5e9):
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = {"time": time}
    for node, lag in zip(("n1", "n2", "out"), lags):
        phase = 2 * math.pi * frequency * time - 2 * math.pi * lag
        shape = np.sin(phase) + (falling_skew if node == "n2" else 0.0) * np.cos(2 * phase)
        wave[noisebench.net(node)] = vdd / 2 * (1 + 0.9 * shape)
    return wave


def test_stage_lags_from_known_waves_and_unequal_edges_refused():
    c = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, None, None, None, None)
    delays = noisebench.stage_delays(c, ring_wave((0.0, 2 / 3, 1 / 3)), 0.2e-9, 1.9e-9)
    assert delays == pytest.approx([0.0, 2 / 3, 1 / 3], abs=1e-3)
    with pytest.raises(jitter.JitterError):
        noisebench.stage_delays(c, ring_wave((0.0, 2 / 3, 1 / 3), falling_skew=0.15), 0.2e-9, 1.9e-9)


def test_gate_sensitivity_is_the_cycle_mean_of_isf_times_gm():
    isf = np.array([1e13, -2e13, 3e13, 0.0])
    gm = np.array([1e-3, 2e-3, 3e-3, 4e-3])
    tail = noisebench.Device("Nnf1", "ns1", "nb", "vss", "vss", "nmos_lvt l=40n nfin=4")
    inverter = noisebench.Device("Nni1", "n1", "out", "ns1", "vss", "nmos_lvt l=40n nfin=4")
    noise = jitter.DeviceNoise("x", isf, np.ones((4, 15)), FREQUENCIES)
    found = noisebench.gate_sensitivities([(0, tail, noise, gm), (0, inverter, noise, gm)])
    assert found == pytest.approx({"nb": np.mean(isf * gm) / (2 * math.pi)})
