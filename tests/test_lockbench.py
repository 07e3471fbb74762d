import numpy as np
import pytest

from waiquad import lockbench, measure, spice

TOP = """* leaf cells: inv osc
.subckt waiquad ref fdiv en
+ vdd vss
xa ref mid vdd vss inv
xb mid fdiv vdd vss inv
xo en osc vdd vss vco
xd osc fdiv vdd vss div
.ends
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends
.subckt vco en out vdd vss
xi1 out a vdd vss inv
xi2 a b vdd vss inv
xi3 b out vdd vss inv
Nen out en vss vss nmos_lvt l=20n nfin=1
.ends
.subckt div ck out vdd vss
xi ck out vdd vss inv
.ends
"""


def test_ports_follow_continuation_lines():
    assert lockbench.subckt_ports(TOP, "waiquad") == ["ref", "fdiv", "en", "vdd", "vss"]
    with pytest.raises(spice.SimulationError):
        lockbench.subckt_ports(TOP, "missing")


def test_instance_from_port_names_in_any_order():
    nets = {"vss": "0", "vdd": "supply", "ref": "r", "fdiv": "f", "en": "on"}
    assert lockbench.instance("xip", "waiquad", ["ref", "fdiv", "en", "vdd", "vss"], nets) == \
        "xip r f on supply 0 waiquad"
    assert lockbench.instance("xip", "waiquad", ["vss", "en", "ref"], nets) == "xip 0 on r waiquad"
    with pytest.raises(spice.SimulationError, match="fast"):
        lockbench.instance("xip", "waiquad", ["ref", "fast"], nets)


def test_ip_nets_modulus_and_codes():
    nets = lockbench.ip_nets(band=12, code=8, modulus=30)
    assert [nets[f"band{b}"] for b in (3, 2, 1, 0)] == ["vdd", "vdd", "vss", "vss"]
    assert [nets[f"code{b}"] for b in (3, 2, 1, 0)] == ["vdd", "vss", "vss", "vss"]
    assert [nets[name] for name in ("m3", "m2", "div1", "div0")] == ["vdd", "vdd", "vdd", "vss"]
    assert [nets[f"sel{b}"] for b in (2, 1, 0)] == ["vss", "vdd", "vdd"]
    assert nets["fast"] == "vss" and nets["en_pre"] == "vss"
    assert lockbench.modulus_bits(17) == {"m3": 0, "m2": 0, "div1": 0, "div0": 1}
    with pytest.raises(ValueError):
        lockbench.modulus_bits(32)


def test_device_count_through_the_hierarchy():
    assert lockbench.count_devices([TOP], "waiquad") == 2 + 2 + 7 + 2
    with pytest.raises(spice.SimulationError):
        lockbench.count_devices([TOP.replace(".subckt div ", ".subckt other ")], "waiquad")


def test_core_drops_oscillator_and_divider():
    text, ports = lockbench.core(TOP)
    assert ports == ["ref", "fdiv", "vdd", "vss"]
    assert "vco" not in text and " div" not in text
    assert lockbench.count_devices([TOP, text], "waiquad_core") == 4


def test_frequency_fit_recovers_a_quadratic():
    volts = np.linspace(0.2, 0.5, 9)
    target = 7.5e9
    vlock = 0.36
    freqs = target * (1 + 1.4 * (volts - vlock) - 0.35 * (volts - vlock) ** 2)
    linear, square = lockbench.frequency_fit(volts, freqs, vlock, target)
    assert linear == pytest.approx(1.4, rel=1e-6)
    assert square == pytest.approx(-0.35, rel=1e-6)


# HOLD RUN REDUCTION

PERIOD = 4e-9
VDD = 0.7


def square(time, rising, high):
    """Square wave that rises at each edge and stays high for `high` seconds."""
    last = np.searchsorted(rising, time, side="right") - 1
    since = time - np.asarray(rising)[np.maximum(last, 0)]
    return np.where((last >= 0) & (since < high), VDD, 0.0)


def hold_run(errors, signs, kick=None):
    time = np.arange(0, 3e-9 + (errors.size + 1.25) * PERIOD, 0.5e-12)
    ref = 3e-9 + PERIOD * np.arange(errors.size)
    fdiv = ref + errors
    clock = fdiv[0] - 40e-12 + PERIOD / 30 * np.arange(-60, 30 * errors.size + 30)
    charge = np.zeros_like(time)
    for edge, sign in zip(ref, signs):
        charge += np.where(time > edge + 0.1e-9, sign * 1e-15, 0.0)
    vz = 0.35 + charge / 12.3e-12
    wave = {"time": time, "ref": square(time, ref, PERIOD / 2), "fdiv": square(time, fdiv, PERIOD / 2),
            "clk_out": square(time, clock, PERIOD / 60), "tap": square(time, clock - 15e-12, PERIOD / 60),
            "vctrl": vz, "vz": vz, "i(vdd)": np.full_like(time, -2e-3)}
    return lockbench.Run(wave, ref[0] - 1.5e-9, ref[0] + (errors.size - 0.25) * PERIOD, 2e-12, 0.0, time.size,
                         kick=kick)


def test_hold_figures_counts_signs_and_power():
    errors = np.array([30, 18, 9, -4, -12, -6, -2, 0, 1, 1, 1]) * 1e-12
    signs = np.sign(errors)
    figures = lockbench.hold_figures(hold_run(errors, signs), VDD, (12e-12, 0.3e-12))
    assert list(figures["counts"]) == [30] * 10
    assert figures["errors"] == pytest.approx(errors, abs=0.6e-12)
    assert (figures["checked"], figures["wrong"]) == (3, 0)
    assert figures["power"] == pytest.approx(1.4e-3)
    assert figures["delay"] == pytest.approx(np.median(55e-12 + errors - errors[0]), abs=1e-12)


def test_hold_figures_catch_a_wrong_sign_either_way():
    errors = np.array([-30, -18, 12, 4, 12, 6, 2, 0, 1, 1, 1]) * 1e-12
    signs = np.sign(errors)
    signs[1] = 1
    figures = lockbench.hold_figures(hold_run(errors, signs), VDD, (12e-12, 0.3e-12))
    assert (figures["checked"], figures["wrong"]) == (4, 1)
    signs = -np.sign(errors)
    figures = lockbench.hold_figures(hold_run(errors, signs), VDD, (12e-12, 0.3e-12))
    assert (figures["checked"], figures["wrong"]) == (4, 4)


KICKED = np.array([30, 18, 9, -4, -12, -6, -2, 0, 1, 1, 1, -29, -17, -8, 4, 12, 6, 2, 0, -1, -1, -1]) * 1e-12


def test_kicked_hold_run_checks_each_sign():
    signs = np.sign(KICKED)
    figures = lockbench.hold_figures(hold_run(KICKED, signs, (11, 30e-12)), VDD, (12e-12, 0.3e-12))
    assert list(figures["counts"]) == [30] * 21
    assert figures["errors"] == pytest.approx(KICKED, abs=0.6e-12)
    assert figures["signs"] == {"late": (3, 0), "early": (3, 0)}
    assert (figures["checked"], figures["wrong"]) == (6, 0)
    assert figures["power"] == pytest.approx(1.4e-3)
    segments = lockbench.sign_segments(figures["errors"], (11, 30e-12))
    assert figures["errors"][segments["early"]][0] == pytest.approx(-29e-12, abs=0.6e-12)
    assert figures["errors"][segments["late"]].size == figures["errors"][segments["early"]].size == 11


def test_kicked_hold_run_catches_a_wrong_sign_in_either_half():
    for wrong in (1, 12, 15):
        signs = np.sign(KICKED)
        signs[wrong] = -signs[wrong]
        figures = lockbench.hold_figures(hold_run(KICKED, signs, (11, 30e-12)), VDD, (12e-12, 0.3e-12))
        half = "late" if wrong < 11 else "early"
        assert figures["signs"][half] == (3, 1)
        assert figures["wrong"] == 1


def test_kicked_hold_run_fails_without_a_checked_cycle_of_a_sign():
    errors = KICKED.copy()
    errors[11:] = np.clip(errors[11:], -9e-12, 9e-12)
    with pytest.raises(measure.MeasureError, match="hold_early"):
        lockbench.hold_figures(hold_run(errors, np.sign(errors), (11, 30e-12)), VDD, (12e-12, 0.3e-12))
    with pytest.raises(measure.MeasureError):
        lockbench.sign_segments(KICKED[:12], (11, 30e-12))
    assert lockbench.sign_segments(KICKED, None) == {"late": slice(0, 22)}


def test_kick_must_move_the_error_by_its_size():
    lockbench.check_kick(KICKED, 11, 30e-12, "hold")
    with pytest.raises(measure.MeasureError, match="moved"):
        lockbench.check_kick(KICKED, 11, -30e-12, "hold")
    with pytest.raises(measure.MeasureError, match="moved"):
        lockbench.check_kick(KICKED, 12, 30e-12, "hold")
    with pytest.raises(measure.MeasureError, match="none after"):
        lockbench.check_kick(KICKED[:11], 11, 30e-12, "hold")


def test_reference_kick_in_the_source():
    plain = lockbench.clock_sources(1.2e-9, 5e-9)
    assert "sin(2*pi*(time-1.2e-09)/4e-09)" in plain
    kicked = lockbench.clock_sources(1.2e-9, 5e-9, (47.2e-9, 30e-12))
    assert "time-1.2e-09-3e-11/2*(1+tanh((time-4.72e-08)/10p))" in kicked
    assert plain.splitlines()[1:] == kicked.splitlines()[1:]


def test_kick_placed_a_quarter_period_after_the_edge_before_it(monkeypatch):
    given = []

    def simulate(self, name, delay, release, stop, step, kick=None):
        given.append((delay, release, stop, kick))
        raise spice.SimulationError("stop here")

    monkeypatch.setattr(lockbench.Transistors, "simulate", simulate)
    ip = lockbench.Transistors(spice.Corner("tt", "tt", VDD, 27, 1, 1, 1, None, None, None, None), None, None,
                               13, 6, 0.32)
    edge = 5.5e-9
    ip.preruns[2.5e-12] = (None, np.array([edge, edge + PERIOD, edge + 2 * PERIOD]))
    with pytest.raises(spice.SimulationError):
        ip.placed("hold", 30e-12, 90e-9, (11, 30e-12))
    delay, release, stop, kick = given[0]
    source_edge = edge - 30e-12 - lockbench.DRIVER_DELAY
    assert delay == pytest.approx(source_edge % PERIOD)
    assert release == pytest.approx(edge - 30e-12 - lockbench.LEAD_IN)
    assert kick == pytest.approx((source_edge + 10.25 * PERIOD, 30e-12))


def test_divider_delay_from_the_prerun(monkeypatch):
    def simulate(self, name, delay, release, stop, step):
        time = np.arange(0, stop, 0.5e-12)
        tap = np.arange(0.1e-9, stop, PERIOD / 30)
        fdiv = tap[30::30] + 37e-12
        return lockbench.Run({"time": time, "fdiv": square(time, fdiv, PERIOD / 2),
                              "tap": square(time, tap, PERIOD / 60)}, release, stop, step, 0.0, time.size)

    monkeypatch.setattr(lockbench.Transistors, "simulate", simulate)
    ip = lockbench.Transistors(spice.Corner("tt", "tt", VDD, 27, 1, 1, 1, None, None, None, None), None, None,
                               13, 6, 0.32)
    assert ip.divider_delay() == pytest.approx(37e-12, abs=1e-12)


def test_residual_read_over_the_same_cycles():
    times = 1.5e-9 + PERIOD * np.arange(40)
    short = np.concatenate([np.full(14, 20e-12), np.linspace(8e-12, 1e-12, 16)])
    long = np.concatenate([short, np.full(10, 0.5e-12)])
    assert lockbench.residual_until(times[:30], short, 0.0, times[29]) == pytest.approx(8e-12)
    assert lockbench.residual_until(times, long, 0.0, times[29]) == pytest.approx(8e-12)
    assert lockbench.residual_until(times, long, 0.0, times[-1]) == pytest.approx(np.max(long[-16:]))
    assert lockbench.residual_until(times + 2e-9, long, 2e-9, times[29]) == pytest.approx(8e-12)
    with pytest.raises(measure.MeasureError):
        lockbench.residual_until(times, long, 0.0, times[10])
    with pytest.raises(measure.MeasureError):
        lockbench.residual_until(times[:-1], long, 0.0, times[29])


# MODEL AGAINST TRANSISTORS

def first_order(step, cycles, ratio, static=0.0):
    """Phase error of a first-order loop whose error falls by ratio each cycle, static error added."""
    return static + step * ratio ** np.arange(cycles)


def test_model_matches_its_own_loop_with_the_static_error_taken_out():
    static = -4e-12
    measured = {"hold_late": first_order(34e-12, 11, 0.5, static), "hold_early": first_order(-26e-12, 11, 0.5, static)}
    respond = lambda step, cycles: first_order(step, cycles, 0.5, static)
    figures, modelled = lockbench.model_errors(measured, respond, static)
    assert figures == pytest.approx({"hold_late": 0.0, "hold_early": 0.0}, abs=1e-9)
    assert modelled["hold_early"][0] == pytest.approx(-30e-12)
    # started from the first error itself, the model carries its static error twice
    figures, _ = lockbench.model_errors(measured, respond, 0.0)
    assert figures["hold_late"] == pytest.approx(100 * 4 / 30)


def test_model_with_twice_the_loop_gain_is_caught():
    # Squaring the ratio doubles the loop gain, and the gap then peaks at a quarter of the first
    # error, whichever of the two is the model.
    measured = {"hold_late": first_order(30e-12, 11, 0.5)}
    figures, _ = lockbench.model_errors(measured, lambda step, cycles: first_order(step, cycles, 0.25), 0.0)
    assert figures["hold_late"] == pytest.approx(25.0)
    figures, _ = lockbench.model_errors(measured, lambda step, cycles: first_order(step, cycles, 0.5 ** 0.5), 0.0)
    assert figures["hold_late"] == pytest.approx(25.0)


def test_worst_model_error_in_either_order():
    respond = lambda step, cycles: first_order(step, cycles, 0.5)
    settle = first_order(240e-12, 40, 0.55)
    hold = first_order(-30e-12, 11, 0.3)
    for measured in ({"settle": settle, "hold_early": hold}, {"hold_early": hold, "settle": settle}):
        figures, _ = lockbench.model_errors(measured, respond, 0.0)
        assert figures["hold_early"] > figures["settle"] > 0
        assert measure.worst_figure(figures) == ("hold_early", figures["hold_early"])
    assert measure.worst_figure({"a": 3.0, "b": 7.0}) == ("b", 7.0)
    assert measure.worst_figure({"b": 7.0, "a": 3.0}) == ("b", 7.0)


def test_model_comparison_fails_on_missing_input():
    respond = lambda step, cycles: first_order(step, cycles, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_figure(lockbench.model_errors({}, respond, 0.0)[0])
    with pytest.raises(measure.MeasureError):
        lockbench.model_errors({"hold_late": np.array([30e-12])}, respond, 0.0)
    with pytest.raises(measure.MeasureError):
        lockbench.model_errors({"hold_late": np.array([30e-12, np.nan, 5e-12])}, respond, 0.0)
    with pytest.raises(measure.MeasureError):
        lockbench.model_errors({"hold_late": first_order(30e-12, 11, 0.5)}, lambda step, cycles: np.zeros(3), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_figure({"settle": 1.2, "hold_late": None})
    with pytest.raises(measure.MeasureError):
        measure.worst_figure({"settle": 1.2, "hold_late": float("nan")})


def test_prerun_ends_after_the_third_late_edge_of_the_probe():
    ip = lockbench.Transistors(None, None, None, 13, 6, 0.32)
    assert ip.prerun_length() == lockbench.PRESETTLE
    ip.probe_edge = 4.3e-9
    assert ip.prerun_length() == pytest.approx(4.3e-9 + 2 * PERIOD + lockbench.PRERUN_MARGIN)
    ip.probe_edge = 7.9e-9
    assert ip.prerun_length() == lockbench.PRESETTLE


def test_prerun_missing_its_third_edge_runs_again_at_full_length(monkeypatch):
    lengths = []

    def simulate(self, name, delay, release, stop, step):
        lengths.append(stop)
        time = np.arange(0, stop, 1e-12)
        rising = [edge for edge in (1.5e-9, 5.5e-9, 9.5e-9, 13.5e-9) if edge < stop]
        return lockbench.Run({"time": time, "fdiv": square(time, rising, PERIOD / 2)}, release, stop, step, 0.0,
                             time.size)

    monkeypatch.setattr(lockbench.Transistors, "simulate", simulate)
    ip = lockbench.Transistors(spice.Corner("tt", "tt", VDD, 27, 1, 1, 1, None, None, None, None), None, None,
                               13, 6, 0.32)
    ip.probe_edge = 4.3e-9
    _, late = ip.prerun(2.5e-12)
    assert lengths == [pytest.approx(13.3e-9), lockbench.PRESETTLE]
    assert late == pytest.approx([5.5e-9, 9.5e-9, 13.5e-9], abs=1e-12)
    lengths.clear()
    ip.probe_edge = 5.2e-9
    _, late = ip.prerun(2e-12)
    assert lengths == [pytest.approx(14.2e-9)]
    assert late == pytest.approx([5.5e-9, 9.5e-9, 13.5e-9], abs=1e-12)


def kicked_first_order(first, kick, cycles, ratio, static=0.0):
    """A first-order loop started at first and kicked by the reference at kick = (cycle, size)."""
    cycle, size = kick
    response = first_order(first, cycles, ratio, static)
    response[cycle:] += first_order(-size, cycles - cycle, ratio)
    return response


def test_kicked_model_matches_its_own_loop():
    static = -3e-12
    kick = (11, 30e-12)
    measured = kicked_first_order(33e-12, kick, 22, 0.6, static)
    respond = lambda step, cycles: first_order(step, cycles, 0.6, static)
    figures, modelled = lockbench.kicked_model_errors(measured, kick, respond, respond, static)
    assert figures == pytest.approx({"hold_late": 0.0, "hold_early": 0.0}, abs=1e-9)
    assert modelled[11] == pytest.approx(static + 33e-12 * 0.6 ** 11 - 30e-12)


def test_kicked_model_catches_gain_start_and_kick_errors():
    kick = (11, 30e-12)
    measured = kicked_first_order(30e-12, kick, 22, 0.5)
    respond = lambda step, cycles: first_order(step, cycles, 0.5)
    twice = lambda step, cycles: first_order(step, cycles, 0.25)
    figures, _ = lockbench.kicked_model_errors(measured, kick, twice, twice, 0.0)
    assert figures["hold_late"] == pytest.approx(25.0)
    assert figures["hold_early"] == pytest.approx(25.0, abs=0.1)
    # a start offset that the model misses shows in the late half alone
    offset = lambda step, cycles: first_order(step, cycles, 0.5) + 6e-12
    figures, _ = lockbench.kicked_model_errors(measured, kick, offset, respond, 0.0)
    assert figures["hold_late"] == pytest.approx(20.0)
    assert figures["hold_early"] == pytest.approx(20.0, abs=0.1)
    # the kick given with the wrong sign
    figures, _ = lockbench.kicked_model_errors(measured, (11, -30e-12), respond, respond, 0.0)
    assert figures["hold_late"] == pytest.approx(0.0)
    assert figures["hold_early"] == pytest.approx(200.0, abs=0.1)


def test_kicked_model_fails_on_missing_input():
    kick = (11, 30e-12)
    measured = kicked_first_order(30e-12, kick, 22, 0.5)
    respond = lambda step, cycles: first_order(step, cycles, 0.5)
    with pytest.raises(measure.MeasureError):
        lockbench.kicked_model_errors(measured[:12], kick, respond, respond, 0.0)
    with pytest.raises(measure.MeasureError):
        lockbench.kicked_model_errors(np.where(np.arange(22) == 5, np.nan, measured), kick, respond, respond, 0.0)
    with pytest.raises(measure.MeasureError):
        lockbench.kicked_model_errors(measured, kick, lambda step, cycles: np.zeros(3), respond, 0.0)
    with pytest.raises(measure.MeasureError):
        lockbench.kicked_model_errors(measured, kick, respond, lambda step, cycles: np.zeros(3), 0.0)
