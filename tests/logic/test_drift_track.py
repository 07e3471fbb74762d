import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ValueChange
from cocotb.utils import get_sim_time

from calibration import start, until_locked
from harness import PERIOD_PS, STATE, BenchError, load_params, record

from waiquad import drift, model

SETTLED_CYCLES = 64
SAMPLE = model.TRACK_SAMPLE_CYCLES
# Steady mode is started half a sample period off the logic's sampling, so each chunk of
# comparators holds still across the sample the logic takes in it.
SAMPLE_OFFSET = SAMPLE // 2


class Dropped(Exception):
    pass


def cases():
    path = Path(os.environ.get("WAIQUAD_PARAMS_DIR", "")) / "drift_track_cases.json"
    try:
        listed = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the tracking cases {path}: {error}") from error
    if not isinstance(listed, list) or not listed:
        raise BenchError(f"{path} lists no cases")
    return listed


def ramp(began, drift_cycles):
    def share(cycle):
        return 1.0 if cycle - began >= drift_cycles else max(cycle - began, 0) / drift_cycles
    return share


def tap_room_mv(blend, vz):
    taps = blend.track_taps
    return 1e3 * min(vz - taps["t1"], taps["t5"] - vz)


class SlowSide:
    """A slow loop on its own blend, advanced at each chunk boundary with the fs in force there."""

    def __init__(self, start, end, band, n, fs, tau, closure, share):
        self.blend = drift.Blend(start, end)
        self.loop = model.SlowLoop(self.blend, band, n, fs, tau)
        self.closure, self.share = closure, share
        self.reached = True
        self.least_mv = math.inf

    def comparators(self, cycle, fs):
        self.blend.set(self.share(cycle))
        state = self.loop.advance(cycle - self.closure - self.loop.cycle, fs)
        self.reached = self.reached and state.reached
        self.least_mv = min(self.least_mv, tap_room_mv(self.blend, state.vz))
        return state.comparators


def model_track(side, calibration, closure, began, cycles, early):
    """The model's tracker on its own slow loop from the same closure: the harness's comparators
    at the samples before steady mode, then the slow loop's, chunk by chunk."""
    tracker = model.Tracker(calibration.fs, calibration.code, calibration.forced_code, closure=closure)
    sample = closure + SAMPLE
    while sample < began:
        if sample not in early:
            raise BenchError(f"no comparators seen at the sample of cycle {sample}")
        tracker.sample(sample, *early[sample])
        sample += SAMPLE
    for boundary in range(began, began + cycles, SAMPLE):
        wanted = side.comparators(boundary, tracker.fs)
        while sample < boundary + SAMPLE:
            tracker.sample(sample, wanted["above"], wanted["below"])
            sample += SAMPLE
    return tracker


async def watch_falls(dut, signal, found, cycle_at):
    await FallingEdge(signal)
    found.setdefault("dropped", cycle_at(get_sim_time("ps")))


async def watch_fs(dut, steps, cycle_at):
    while True:
        await ValueChange(dut.fs)
        if dut.fs.value.is_resolvable:
            steps.append([cycle_at(get_sim_time("ps")), int(dut.fs.value)])


def steps_match(logic, tracker, closure):
    if len(logic) != len(tracker.steps):
        return False
    return all(fs == model_fs and abs(cycle - (model_cycle - closure)) <= SAMPLE
               for (cycle, fs, _), (model_cycle, model_fs, _) in zip(logic, tracker.steps))


async def track_case(dut, case):
    """Lock at the start end, then drift to the other in steady mode with a slow loop on the
    logic's own fs, against the model's tracker on an identical slow loop."""
    n, drift_cycles, hold_cycles = case["n"], case["drift_cycles"], case["hold_cycles"]
    if drift_cycles < 1 or hold_cycles < 0:
        raise BenchError(f"{case['name']}: the drift must last a cycle or more and the hold must not be negative")
    loop, watch = await start(dut, load_params(case["start"]), n)

    # Closure and early comparators
    closures, early = [], {}

    def follow(sample):
        if loop.state() == STATE["ACQUIRE"] and watch.previous == STATE["CLOSE"]:
            closures.append(sample.cycle)
        if closures and (sample.cycle - closures[0]) % SAMPLE == 0:
            early[sample.cycle] = (int(dut.above.value), int(dut.below.value))

    loop.observers.insert(0, follow)
    locked = await until_locked(loop)
    if locked is None or not closures:
        return [f"no lock at {case['start']} before the drift"], {}
    await loop.run(SETTLED_CYCLES)
    closure = closures[0]
    await loop.run((closure + SAMPLE_OFFSET - loop.cycle) % SAMPLE)
    calibration = watch.passes[0]
    faults = []

    # Drift in steady mode
    began = loop.cycle
    cycles = -(-(drift_cycles + hold_cycles) // SAMPLE) * SAMPLE
    end = model.Parameters(load_params(case["end"]))
    tau = case.get("mirror_tau_s")
    tau = loop.params.mirror_tau if tau is None else tau
    share = ramp(began, drift_cycles)
    logic_side = SlowSide(loop.params, end, calibration.band, n, calibration.fs, tau, closure, share)
    model_side = SlowSide(loop.params, end, calibration.band, n, calibration.fs, tau, closure, share)
    tracker = model_track(model_side, calibration, closure, began, cycles, early)

    t0 = get_sim_time("ps")

    def cycle_at(time_ps):
        # t0 lies just after the rising edge of the cycle before steady mode
        return began - 1 + int((time_ps - t0) // PERIOD_PS)

    found, fs_steps = {}, []
    tasks = [cocotb.start_soon(watch_falls(dut, signal, found, cycle_at)) for signal in (dut.locked, dut.gate)]
    tasks.append(cocotb.start_soon(watch_fs(dut, fs_steps, cycle_at)))
    last = {}

    def comparators_of(cycle, outputs):
        if "dropped" in found or not outputs["locked"] or not outputs["gate"]:
            found.setdefault("dropped", cycle)
            raise Dropped()
        last.update(outputs, cycle=cycle)
        return logic_side.comparators(cycle, outputs["fs"])

    loop.plant.params = end
    try:
        await loop.steady(cycles, comparators_of)
    except Dropped:
        pass
    except (BenchError, model.ModelError) as error:
        faults.append(f"the plant could not take over in lock after the drift: {error}")
    for task in tasks:
        task.cancel()
    if "dropped" not in found and loop.steady_history:
        last.update(loop.steady_history[-1].outputs, cycle=loop.steady_history[-1].cycle)
    left = [s for s in loop.steady_history if s.state != STATE["LOCKED"]]
    if left:
        found.setdefault("dropped", left[0].cycle)

    # Logic against the model, up to a drop, after which fs moves by calibration
    logic_steps = []
    for cycle, fs in fs_steps:
        if cycle >= found.get("dropped", math.inf):
            break
        after = next((s for s in loop.steady_history if s.cycle > cycle), None)
        logic_steps.append([cycle - closure, fs, after.outputs["code"] if after else last["code"]])
    logic = {"fs": last["fs"], "code": last["code"], "track_limit": last["track_limit"]}
    expected = {"fs": tracker.fs, "code": tracker.code, "track_limit": int(tracker.track_limit)}
    if "dropped" in found:
        faults.append(f"lock or gate dropped {found['dropped'] - began} cycles into the drift")
    if not logic_side.reached:
        faults.append("vz left the pump window")
    for key in logic:
        if logic[key] != expected[key]:
            faults.append(f"{key} {logic[key]}, the model gives {expected[key]}")
    if not steps_match(logic_steps, tracker, closure):
        faults.append(f"steps {logic_steps}, the model steps "
                      f"{[[c - closure, fs, code] for c, fs, code in tracker.steps]}")

    figures = {"n": n, "start": case["start"], "end": case["end"], "band": calibration.band,
               "closure_code": calibration.code, "closure_fs": calibration.fs, "mirror_tau_s": tau,
               "drift_cycles": drift_cycles, "hold_cycles": hold_cycles, "steady_from": began - closure,
               "ran_cycles": last["cycle"] - began,
               "logic_fs": logic["fs"], "logic_code": logic["code"], "logic_track_limit": logic["track_limit"],
               "logic_steps": logic_steps,
               "model_fs": expected["fs"], "model_code": expected["code"],
               "model_track_limit": expected["track_limit"],
               "model_steps": [[c - closure, fs, code] for c, fs, code in tracker.steps],
               "dropped_cycles": found["dropped"] - began if "dropped" in found else None,
               "reached": int(logic_side.reached), "least_tap_mv": logic_side.least_mv,
               "model_reached": int(model_side.reached), "model_least_tap_mv": model_side.least_mv}
    return faults + watch.faults, figures


@cocotb.test()
async def drift_track(dut):
    faults = []
    for case in cases():
        found, figures = await track_case(dut, case)
        record(case["name"], passed=int(not found), faults="; ".join(found), **figures)
        faults += [f"{case['name']}: {text}" for text in found]
    assert not faults, "; ".join(faults)
