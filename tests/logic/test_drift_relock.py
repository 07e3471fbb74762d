import json
import os
from pathlib import Path

import cocotb

from calibration import check_pass, start, until_locked
from harness import BenchError, load_params, record

from waiquad import drift, model

SETTLED_CYCLES = 64
AFTER_CYCLES = 200


def cases():
    path = Path(os.environ.get("WAIQUAD_PARAMS_DIR", "")) / "drift_cases.json"
    try:
        listed = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the drift cases {path}: {error}") from error
    if not isinstance(listed, list) or not listed:
        raise BenchError(f"{path} lists no cases")
    return listed


async def drift_case(dut, case):
    """Lock at the first end, move the plant towards the other with the logic running, and
    follow what the logic does until it has locked again."""
    n, ramp, limit = case["n"], case["ramp_cycles"], case["limit_cycles"]
    loop, watch = await start(dut, load_params(case["start"]), n)
    faults = []
    locked = await until_locked(loop)
    if locked is None:
        return [f"no lock at {case['start']} before the drift"], {}
    await loop.run(SETTLED_CYCLES)
    band, code, fs = watch.passes[0].band, watch.passes[0].code, watch.passes[0].fs

    # Drift
    end = model.Parameters(load_params(case["end"]))
    if "excess" in case:
        share = drift.crossing_share(loop.params, end, band, n, case["excess"], fs)
        ramp = round(ramp * share)
    else:
        share = case["share"]
    blend = drift.Blend(loop.params, end)
    loop.plant.params = blend
    began = loop.cycle

    def follow(sample):
        moved = sample.cycle + 1 - began
        blend.set(share * min(moved / ramp, 1.0) if ramp else share)
        loop.plant.offsets = blend.phase_offsets()

    loop.observers.append(follow)
    await loop.run(limit, until=lambda s: len(watch.passes) > 1)
    relocked, relocks = None, []
    if len(watch.passes) < 2:
        faults.append(f"no new calibration within {limit} cycles of the drift")
    else:
        # A calibration that runs while the drift is still under way can keep a band that the rest
        # of the drift carries past its reach, or saturate its trim on counts taken at two points of
        # the drift. The logic must then confirm the new loss, or try the failed calibration again,
        # so the case follows it until a lock taken after the drift's end holds.
        while True:
            relocked = await until_locked(loop, limit)
            if relocked is None:
                faults.append(f"no lock within {limit} cycles of a new calibration")
                break
            relocks.append(relocked - watch.passes[-1].start)
            await loop.run(AFTER_CYCLES, until=lambda s: not s.locked)
            if loop.history[-1].locked and loop.history[-1].clk_out_running:
                break
            if relocked - began >= ramp:
                faults.append("lock or clk_out lost after a lock taken at the far end")
                break
            count = len(watch.passes)
            await loop.run(limit, until=lambda s: len(watch.passes) > count)
            if len(watch.passes) == count:
                faults.append(f"no calibration within {limit} cycles of a loss in the drift")
                break
    drifted = loop.history[began:]

    # Output and flag through the drift
    target = n * loop.params.fref
    running = [abs(s.frequency_hz / target - 1.0) for s in drifted if s.clk_out_running]
    dropped = next((s.cycle for s in drifted if not s.locked), None)
    rises = sum(1 for before, after in zip(drifted, drifted[1:]) if after.locked and not before.locked)
    figures = {"n": n, "start": case["start"], "end": case["end"], "share": share, "band": band, "code": code,
               "fs": fs,
               "flag_drop_cycles": None if dropped is None else dropped - began,
               "flag_rises": rises, "clk_out_error_pct": 100 * max(running, default=0.0)}
    if len(watch.passes) > 1:
        again, last = watch.passes[1], watch.passes[-1]
        figures.update(calibration_cycles=again.start - began, new_band=last.band, new_code=last.code,
                       calibrations=len(watch.passes) - 1)
        for calibration in watch.passes[1:]:
            faults += check_pass(calibration)
            closed = [s for s in loop.history if s.cycle >= calibration.start]
            ended = next((k for k, s in enumerate(closed) if s.locked), len(closed))
            if any(s.controls.gate for s in closed[:ended]):
                faults.append(f"clk_out ran during the calibration of cycle {calibration.start}")
        if relocked is not None and not faults:
            period_us = loop.params.period * 1e6
            figures.update(relock_us=max(relocks) * period_us, loss_to_lock_us=(relocked - dropped) * period_us)

            # Lock at the far end
            recent = loop.history[-64:]
            error = sum(s.frequency_hz for s in recent) / len(recent) / target - 1.0
            if abs(error) > 1e-3:
                faults.append(f"locked again {error * 100:.3f} % off N fref")
    status = await loop.read(4)
    figures["lost_count"] = status >> 4
    if len(watch.passes) > 1 and status >> 4 < 1:
        faults.append("lost_count did not count the loss")
    return faults + watch.faults, figures


@cocotb.test()
async def drift_relock(dut):
    faults = []
    for case in cases():
        found, figures = await drift_case(dut, case)
        record(case["name"], passed=int(not found), faults="; ".join(found), **figures)
        faults += [f"{case['name']}: {text}" for text in found]
    assert not faults, "; ".join(faults)
