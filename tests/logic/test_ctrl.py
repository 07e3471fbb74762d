import cocotb

from calibration import (CALIBRATING, CLOSED, LOCK_LIMIT_CYCLES, START_UP_CYCLES, Watch, check_pass, followed_code,
                         start, until_locked)
from harness import BAD_MODULUS, BUSY, CAL_FAIL, LOCKED, STATE, TRACK_LIMIT, BenchError, load_params, record

from waiquad import model
from waiquad.drift import Blend

LOCK_TIME_LIMIT_US = 4.0
CENTRE_LIMIT = 0.01  # kept band at the centre tap against N fref after fine fs
HOLD_CYCLES = 300
RELOCK_LIMIT_CYCLES = 1500
ACQUIRE_CYCLES = 2048
EXPIRY_SLACK = 4
RETRIES = 2
HELD_CYCLES = 2500       # after the last expiry, longer than one acquisition
UNLOCKED_CYCLES = 3000
WIDE_TAPS = 1.7          # tap spread that puts a one-step write inside the narrowed reach at N = 29, ff
RELOCK_TAPS = 1.4        # the same with the trim above code 0 after the band has drifted
START, FORCE_BAND, FORCE_CODE = 0x01, 0x02, 0x04  # register 1
TRACK_SAMPLE_CYCLES = 256
TRACK_SPACING = 25_000
TRACK_STEP_CYCLES = 25_088  # the first tracking sample 25,000 cycles after a step
LIMIT_HOLD_CYCLES = 60_000


def conclude(faults, watch):
    faults = faults + watch.faults
    assert not faults, "; ".join(faults)


def settled_frequency(loop, n, cycles=64):
    """Mean frequency over the last cycles as a share of N fref, less one."""
    recent = loop.history[-cycles:]
    mean = sum(s.frequency_hz for s in recent) / len(recent)
    return mean / (n * loop.params.fref) - 1.0


def top_band_scale(n, shortfall):
    """Frequency scale that leaves the top band of tt at the top of fs short of N fref by this
    share."""
    base = model.Parameters(load_params("tt"))
    top = model.BANDS - 1
    highest = base.frequency(top, base.window[1], model.FS_TOP)
    return n * base.fref / (highest * (1 + shortfall))


def midway_scale(corner, n, band):
    """Frequency scale that puts N fref midway between band and the band above at the centre tap."""
    base = model.Parameters(load_params(corner))
    centre = base.taps[model.SEARCH_SEL]
    middle = (base.frequency(band, centre) * base.frequency(band + 1, centre)) ** 0.5
    return n * base.fref / middle


def centre_offset(loop, calibration, n):
    """Kept band at the centre tap with the final fs, against N fref, less one."""
    p = loop.params
    return p.frequency(calibration.band, p.taps[model.SEARCH_SEL], calibration.fs) / (n * p.fref) - 1.0


def drift(loop, band, n, shortfall=0.03):
    """Move a band's curve down until it tops out this share below N fref at the fs in use."""
    p = loop.params
    curve = p.curves[band]
    factor = n * p.fref / (p.frequency(band, curve.high, loop.internal("fs")) * (1 + shortfall))
    p.curves[band] = model.Curve(curve.vctrl, curve.freq * factor, (curve.low, curve.high), f"bands[{band}] drifted")
    p.centre[band] *= factor


def gate_before(loop, cycle, begin=0):
    """Cycles from begin up to cycle in which the output gate was open."""
    return [s.cycle for s in loop.history if begin <= s.cycle < cycle and s.controls.gate]


async def lock_and_check(dut, corner, n, name, scale=1.0):
    params = load_params(corner, scale=scale)
    loop, watch = await start(dut, params, n)
    locked = await until_locked(loop)
    faults = check_pass(watch.passes[0]) if watch.passes else ["no calibration"]
    if locked is None:
        faults.append(f"no lock within {LOCK_LIMIT_CYCLES} cycles of band search")
    else:
        lock_time = (locked - watch.passes[0].start) * loop.params.period * 1e6
        if lock_time > LOCK_TIME_LIMIT_US:
            faults.append(f"lock took {lock_time:.2f} us")
        if gate_before(loop, locked):
            faults.append("clk_out ran before lock")
        await loop.run(HOLD_CYCLES, until=lambda s: not s.locked)
        if not loop.history[-1].locked:
            faults.append(f"lock lost in cycle {loop.history[-1].cycle}")
        error = settled_frequency(loop, n)
        if abs(error) > 1e-3:
            faults.append(f"locked {error * 100:.3f} % off N fref")
        if not loop.history[-1].clk_out_running:
            faults.append("clk_out is not running in lock")
        calibration = watch.passes[0]
        offset = centre_offset(loop, calibration, n)
        if abs(offset) > CENTRE_LIMIT:
            faults.append(f"the lock point lies {offset * 100:.2f} % from the centre tap")
        record(name, corner=corner, n=n, scale=scale, lock_time_us=lock_time, band=calibration.band,
               code=calibration.code, coarse_fs=calibration.coarse_fs, fs=calibration.fs,
               centre_offset_pct=offset * 100, vz_from_centre_mv=(loop.plant.vz - loop.params.taps[model.SEARCH_SEL]) * 1e3,
               frequency_error=error)
    if watch.passes and watch.passes[0].cal_fail:
        faults.append("cal_fail set")
    conclude(faults, watch)


# LOCK AT THE CORNERS

@cocotb.test()
async def lock_tt_30(dut):
    await lock_and_check(dut, "tt", 30, "lock_tt_30")


@cocotb.test()
async def lock_ss_27(dut):
    await lock_and_check(dut, "ss", 27, "lock_ss_27")


@cocotb.test()
async def lock_ss_29(dut):
    await lock_and_check(dut, "ss", 29, "lock_ss_29")


@cocotb.test()
async def lock_ss_30(dut):
    await lock_and_check(dut, "ss", 30, "lock_ss_30")


@cocotb.test()
async def lock_ff_27(dut):
    await lock_and_check(dut, "ff", 27, "lock_ff_27")


@cocotb.test()
async def lock_ff_29(dut):
    await lock_and_check(dut, "ff", 29, "lock_ff_29")


@cocotb.test()
async def lock_ff_30(dut):
    await lock_and_check(dut, "ff", 30, "lock_ff_30")


# TARGETS BETWEEN BANDS

@cocotb.test()
async def midway_tt_24(dut):
    await lock_and_check(dut, "tt", 24, "midway_tt_24", midway_scale("tt", 24, 10))


@cocotb.test()
async def midway_ss_29(dut):
    await lock_and_check(dut, "ss", 29, "midway_ss_29", midway_scale("ss", 29, 12))


@cocotb.test()
async def midway_ff_17(dut):
    await lock_and_check(dut, "ff", 17, "midway_ff_17", midway_scale("ff", 17, 4))


# COARSE FS
# Every band scaled as at the crossings of passives against transistors (0.84 and 1.2), and further
# so that coarse fs must move by many steps.

@cocotb.test()
async def coarse_084_ss_30(dut):
    await lock_and_check(dut, "ss", 30, "coarse_084_ss_30", 0.84)


@cocotb.test()
async def coarse_084_tt_30(dut):
    await lock_and_check(dut, "tt", 30, "coarse_084_tt_30", 0.84)


@cocotb.test()
async def coarse_120_ff_16(dut):
    await lock_and_check(dut, "ff", 16, "coarse_120_ff_16", 1.2)


@cocotb.test()
async def coarse_070_ss_30(dut):
    await lock_and_check(dut, "ss", 30, "coarse_070_ss_30", 0.7)


@cocotb.test()
async def coarse_145_ff_16(dut):
    await lock_and_check(dut, "ff", 16, "coarse_145_ff_16", 1.45)


# TIMED ACQUISITION

def flips(loop, begin=0):
    """Changes between LOCKED and LOSS from cycle begin."""
    pair = {STATE["LOCKED"], STATE["LOSS"]}
    states = [s.state for s in loop.history if s.cycle >= begin]
    return sum(1 for before, after in zip(states, states[1:]) if before != after and {before, after} <= pair)


async def through_retries(loop, watch, first):
    """Run until the acquisition after the third calibration from pass first has expired, and
    HELD_CYCLES after."""
    def expired(sample):
        passes = watch.passes[first:]
        return (len(passes) > RETRIES and passes[RETRIES].closed is not None
                and sample.cycle >= passes[RETRIES].closed + ACQUIRE_CYCLES + EXPIRY_SLACK)

    await loop.run((RETRIES + 1) * (ACQUIRE_CYCLES + LOCK_LIMIT_CYCLES), until=expired)
    await loop.run(HELD_CYCLES)


async def retries_ended(loop, watch, first):
    """Figures and faults of calibrations from pass first whose acquisitions never lock: each
    expires after ACQUIRE_CYCLES, two more calibrations follow, and then the loop stays closed
    with cal_fail set and clk_out gated."""
    faults = []
    passes = watch.passes[first:]
    if len(passes) != RETRIES + 1:
        faults.append(f"{len(passes)} calibrations, not {RETRIES + 1}")
    waits = []
    for calibration, following in zip(passes, passes[1:]):
        if calibration.closed is None:
            faults.append(f"the calibration of cycle {calibration.began} did not close the loop")
        else:
            waits.append(following.began - calibration.closed)
    late = [wait for wait in waits if not ACQUIRE_CYCLES - 1 <= wait <= ACQUIRE_CYCLES + EXPIRY_SLACK]
    if late:
        faults.append(f"acquisitions ended {waits} cycles after the loop closed")
    begin = passes[0].began if passes else loop.cycle
    locked = [s.cycle for s in loop.history if s.cycle >= begin and s.locked]
    if locked:
        faults.append(f"locked in cycle {locked[0]}")
    if gate_before(loop, loop.cycle, begin):
        faults.append("clk_out ran without lock")
    changes = flips(loop, begin)
    if changes:
        faults.append(f"{changes} changes between LOCKED and LOSS")
    last = loop.history[-1]
    if last.state not in CLOSED or not (last.controls.en_cp and not last.controls.pfd_rst and not last.controls.en_pre):
        faults.append(f"the loop is not held closed at the end (state {last.state})")
    if not loop.outputs()["cal_fail"]:
        faults.append("cal_fail low after the last acquisition expired")
    status = await loop.read(4)
    if not status & CAL_FAIL or status & LOCKED:
        faults.append(f"status reads {status:#04x}")
    figures = {"calibrations": len(passes), "acquire_cycles": waits, "flips": changes,
               "reported": int(bool(status & CAL_FAIL))}
    return figures, faults


def settings(sample):
    return sample.controls.band, sample.controls.fs, sample.controls.sel, sample.controls.n


def gate_order(loop, began):
    """Faults of the gate against the first steps of a calibration that began at cycle began on a
    running clk_out: the gate drops, and band, fs, sel and N step exactly one cycle later."""
    samples = {s.cycle: s for s in loop.history if began - 8 <= s.cycle <= began + 8}
    opened = [cycle for cycle in range(began - 8, began + 1) if cycle in samples and samples[cycle].controls.gate]
    if not opened:
        return [f"clk_out was gated before the calibration of cycle {began}"]
    last = opened[-1]
    shut, stepped = samples.get(last + 1), samples.get(last + 2)
    if shut is None or stepped is None:
        return [f"no record of the cycles after the gate closed in cycle {last + 1}"]
    if settings(shut) != settings(samples[last]):
        return [f"band, fs, sel or N stepped in cycle {last + 1}, the cycle the gate closed"]
    if settings(stepped) == settings(shut):
        return [f"nothing stepped in cycle {last + 2}, one cycle after the gate closed"]
    return []


# CALIBRATION THAT CANNOT SUCCEED

async def closes_without_lock(dut, params, n, name):
    """A calibration that must report cal_fail and close the loop anyway: it never locks, every
    acquisition expires, two calibrations follow, and then the loop stays closed with cal_fail set,
    clk_out gated and no further calibration."""
    loop, watch = await start(dut, params, n)
    await through_retries(loop, watch, 0)
    faults = []
    for calibration in watch.passes:
        faults += check_pass(calibration)
    if not watch.passes[0].cal_fail:
        faults.append("the first calibration did not set cal_fail")
    figures, retry = await retries_ended(loop, watch, 0)
    faults += retry
    calibration = watch.passes[0]
    record(name, n=n, band=calibration.band, code=calibration.code, cal_fail=calibration.cal_fail, **figures)
    return faults, watch


@cocotb.test()
async def no_band_reaches(dut):
    params = load_params("tt", scale=top_band_scale(30, 0.2))
    faults, watch = await closes_without_lock(dut, params, 30, "no_band_reaches")
    if watch.passes[0].band != model.BANDS - 1:
        faults.append(f"band {watch.passes[0].band} kept, not the top band")
    conclude(faults, watch)


@cocotb.test()
async def band_short(dut):
    n = 30
    faults, watch = await closes_without_lock(dut, load_params("tt", scale=top_band_scale(n, 0.005)), n,
                                              "band_short")
    conclude(faults, watch)


@cocotb.test()
async def band_short_slightly(dut):
    n = 30
    faults, watch = await closes_without_lock(dut, load_params("tt", scale=top_band_scale(n, 0.0005)), n,
                                              "band_short_slightly")
    conclude(faults, watch)


@cocotb.test()
async def saturated_code(dut):
    n = 16
    nominal = model.calibrate(load_params("tt"), n)
    units = 28  # beyond the 23 of code 15
    spread = n * model.TRIM_CONSTANT / (model.TRIM_SCALE * units) / (nominal.count_high - nominal.count_low)
    faults, watch = await closes_without_lock(dut, load_params("tt", tap_scale=spread), n, "saturated_code")
    calibration = watch.passes[0]
    code, saturated = model.trim_code(calibration.count_low, calibration.count_high, n)
    if not saturated:
        faults.append(f"the trim rule does not saturate for counts {calibration.count_low}, {calibration.count_high}")
    if calibration.code != model.CODES - 1 or not calibration.cal_fail:
        faults.append(f"code {calibration.code}, cal_fail {calibration.cal_fail}")
    conclude(faults, watch)


# SLIPS WITH VZ INSIDE THE WINDOW
# The logic misses one fdiv rise every 100 cycles while the loop itself stays locked with vz near
# the centre tap, so only the count can refuse lock here.

@cocotb.test()
async def slips_inside_window(dut):
    n = 24
    loop, watch = await start(dut, load_params("tt"), n)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: loop.state() == STATE["ACQUIRE"])
    closed = loop.cycle
    loop.drop_every = 100
    await loop.run(UNLOCKED_CYCLES, until=lambda s: s.locked)
    faults = []
    run = loop.history[closed:]
    outside = sum(s.outside for s in run) / len(run)
    if any(s.locked for s in run):
        faults.append(f"locked in cycle {loop.history[-1].cycle} with fdiv rises missing")
    if outside > 0.1:
        faults.append(f"vz outside taps 1 and 5 for {outside:.0%} of the run")
    record("slips_inside_window", n=n, cycles=len(run), outside_share=outside)
    conclude(faults, watch)


# MODULUS WRITES WHILE LOCKED

async def locked_at(dut, corner, n):
    return await locked_with(dut, load_params(corner), n)


async def locked_with(dut, params, n):
    loop, watch = await start(dut, params, n)
    locked = await until_locked(loop)
    assert locked is not None, f"no lock at N = {n} before the write"
    await loop.run(64)
    return loop, watch


def taps_held(loop, cycles=64):
    """Faults of vz against taps 1 and 5 over the last cycles, from the plant."""
    p = loop.plant.params
    low, high = p.track_taps["t1"], p.track_taps["t5"]
    outside = sum(s.outside for s in loop.history[-cycles:])
    if outside or not low < loop.plant.vz < high:
        return [f"vz at {loop.plant.vz:.3f} V, outside taps 1 and 5 in {outside} of the last {cycles} cycles"]
    return []


async def one_step(dut, corner, n, new_n, name):
    """A modulus write while locked: the loop relocks in its band when 16 N lies inside the band's
    reach narrowed by one tap step, and otherwise calibrates at once."""
    loop, watch = await locked_at(dut, corner, n)
    band = loop.history[-1].controls.band
    inside = watch.passes[0].in_reach(new_n)
    faults = []

    # A refused value leaves the loop locked
    loop.write(0, 31)
    await loop.run(4)
    status = await loop.read(4)
    if status & (LOCKED | BAD_MODULUS) != LOCKED | BAD_MODULUS:
        faults.append(f"status {status:#04x} after a refused write while locked")

    written = loop.cycle
    loop.write(0, new_n)
    await loop.run(4)
    if loop.history[-1].locked:
        faults.append("the lock flag stayed up after the write")
    relocked = await until_locked(loop, RELOCK_LIMIT_CYCLES if inside else LOCK_LIMIT_CYCLES)
    after = loop.history[written:]
    if relocked is None:
        faults.append("no relock")
    if inside:
        if len(watch.passes) != 1:
            faults.append("calibrated again although the new lock point lies inside taps 1 and 5")
        if not all(s.clk_out_running for s in after):
            faults.append("clk_out stopped")
        if any(s.controls.band != band for s in after):
            faults.append("band changed")
        if relocked is not None:
            faults += taps_held(loop)
    else:
        if len(watch.passes) != 2 or watch.passes[1].began > written + 4:
            faults.append("no calibration at once although the new lock point lies outside taps 1 and 5")
        elif relocked is not None:
            faults += check_pass(watch.passes[1])
            if (relocked - watch.passes[1].start) * loop.params.period * 1e6 > LOCK_TIME_LIMIT_US:
                faults.append("the new calibration took too long to lock")
            if gate_before(loop, relocked, written + 2):
                faults.append("clk_out ran during the new calibration")
            faults += gate_order(loop, watch.passes[1].began)
    if relocked is not None:
        await loop.run(64)
        error = settled_frequency(loop, new_n)
        if abs(error) > 1e-3:
            faults.append(f"relocked {error * 100:.3f} % off N fref")
        peak = max(s.frequency_hz for s in after)
        low, high = watch.passes[0].reach()
        record(name, corner=corner, n=n, new_n=new_n, band=band, new_band=watch.passes[-1].band,
               inside=int(inside), reach_low=low, reach_high=high, calibrations=len(watch.passes),
               relock_us=(relocked - written) * loop.params.period * 1e6, peak_ghz=peak / 1e9)
    conclude(faults, watch)


@cocotb.test()
async def step_write_16(dut):
    await one_step(dut, "tt", 16, 17, "step_write_16")


@cocotb.test()
async def step_write_29(dut):
    await one_step(dut, "tt", 29, 28, "step_write_29")


@cocotb.test()
async def step_write_ss_20(dut):
    await one_step(dut, "ss", 20, 21, "step_write_ss_20")


@cocotb.test()
async def step_write_ff_24(dut):
    await one_step(dut, "ff", 24, 25, "step_write_ff_24")


@cocotb.test()
async def write_leaves_band(dut):
    n, new_n = 16, 24
    loop, watch = await locked_at(dut, "tt", n)
    written = loop.cycle
    loop.write(0, new_n)
    await loop.run(4)
    relocked = await until_locked(loop)
    faults = []
    if len(watch.passes) != 2:
        faults.append(f"{len(watch.passes)} calibrations, not 2")
    else:
        second = watch.passes[1]
        faults += check_pass(second)
        if second.target != new_n:
            faults.append(f"calibrated for N = {second.target}")
        if second.band == watch.passes[0].band:
            faults.append("kept the band")
    if relocked is None:
        faults.append("no relock")
    else:
        if gate_before(loop, relocked, written + 2):
            faults.append("clk_out ran during the new calibration")
        await loop.run(64)
        if abs(settled_frequency(loop, new_n)) > 1e-3:
            faults.append("relocked off N fref")
    status = await loop.read(4)
    if status >> 4:
        faults.append(f"lost_count {status >> 4} after a write")
    record("write_leaves_band", n=n, new_n=new_n, relock_us=None if relocked is None else
           (relocked - written) * loop.params.period * 1e6)
    conclude(faults, watch)


# MODULUS WRITES BEFORE LOCK

async def write_before_lock(dut, state, delay, name, n=20, new_n=26):
    """A modulus write delay cycles after the logic enters state."""
    loop, watch = await start(dut, load_params("tt"), n)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: loop.state() == STATE[state])
    faults = []
    if loop.state() != STATE[state]:
        faults.append(f"never reached {state}")
    await loop.run(delay)
    written = loop.cycle
    loop.write(0, new_n)
    locked = await until_locked(loop)
    if len(watch.passes) != 2:
        faults.append(f"{len(watch.passes)} calibrations, not 2")
    elif watch.passes[1].began > written + 4:
        faults.append(f"calibration restarted {watch.passes[1].began - written} cycles after the write")
    else:
        faults += check_pass(watch.passes[1])
        if watch.passes[1].target != new_n:
            faults.append(f"calibrated for N = {watch.passes[1].target}")
    if locked is None:
        faults.append("no lock")
    else:
        if gate_before(loop, locked):
            faults.append("clk_out ran before lock")
        await loop.run(64)
        if abs(settled_frequency(loop, new_n)) > 1e-3:
            faults.append("locked off N fref")
    record(name, n=n, new_n=new_n, locked_cycle=locked)
    conclude(faults, watch)


@cocotb.test()
async def write_during_search(dut):
    await write_before_lock(dut, "SEARCH", 10, "write_during_search")


@cocotb.test()
async def write_during_trim(dut):
    await write_before_lock(dut, "TRIM", 50, "write_during_trim")


@cocotb.test()
async def write_during_settling(dut):
    await write_before_lock(dut, "ACQUIRE", 10, "write_during_settling")


# LOSS OF LOCK

@cocotb.test()
async def loss_of_lock(dut):
    n = 20
    loop, watch = await locked_at(dut, "tt", n)
    band = loop.history[-1].controls.band
    drift(loop, band, n)
    drifted = loop.cycle
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) == 2)
    faults = []
    if len(watch.passes) != 2:
        faults.append("no new calibration after the drift")
    relocked = await until_locked(loop)
    if relocked is None:
        faults.append("no relock")
    else:
        if gate_before(loop, relocked, watch.passes[-1].start):
            faults.append("clk_out ran during the new calibration")
        faults += check_pass(watch.passes[-1])
        if watch.passes[-1].band == band:
            faults.append("kept the drifted band")
    status = await loop.read(4)
    if status >> 4 != 1:
        faults.append(f"lost_count {status >> 4}, not 1")
    record("loss_of_lock", n=n, band=band, new_band=watch.passes[-1].band,
           recalibrated_after=(watch.passes[-1].began - drifted) if len(watch.passes) == 2 else None)
    conclude(faults, watch)


class ScaledCurve:
    """A band's curve times a factor that a case can move from cycle to cycle."""

    def __init__(self, curve):
        self.curve = curve
        self.low, self.high = curve.low, curve.high
        self.factor = 1.0

    def frequency(self, v):
        return self.factor * self.curve.frequency(v)


# The band slows over 1000 cycles until its lock point sits midway between tap 5 and the top of
# the pump window. The loop tracks it with every count exact, so only vz can show the loss.
@cocotb.test()
async def vz_leaves_taps(dut):
    n, ramp = 20, 1000
    loop, watch = await locked_at(dut, "tt", n)
    p = loop.params
    band, fs = loop.history[-1].controls.band, loop.internal("fs")
    goal = 0.5 * (p.track_taps["t5"] + p.window[1])
    final = n * p.fref / p.frequency(band, goal, fs)
    curve, centre = ScaledCurve(p.curves[band]), p.centre[band]
    p.curves[band] = curve
    began = loop.cycle
    counts = []

    def follow(sample):
        curve.factor = 1.0 + (final - 1.0) * min((sample.cycle + 1 - began) / ramp, 1.0)
        p.centre[band] = centre * curve.factor
        if loop.state() in (STATE["LOCKED"], STATE["LOSS"]):
            counts.append(loop.internal("fdiv_count"))

    loop.observers.append(follow)
    await loop.run(ramp + LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) == 2)
    faults = []
    dropped = next((s.cycle for s in loop.history[began:] if not s.locked), None)
    slips = sum(1 for before, after in zip(counts, counts[1:]) if (after - before) % 256 != 1)
    if slips:
        faults.append(f"{slips} cycles without exactly one fdiv edge while locked or in loss")
    if len(watch.passes) != 2:
        faults.append("no new calibration with vz outside taps 1 and 5")
    else:
        relocked = await until_locked(loop)
        if relocked is None:
            faults.append("no relock")
        else:
            faults += check_pass(watch.passes[1])
            if gate_before(loop, relocked, watch.passes[1].start):
                faults.append("clk_out ran during the new calibration")
    status = await loop.read(4)
    if status >> 4 != 1:
        faults.append(f"lost_count {status >> 4}, not 1")
    record("vz_leaves_taps", n=n, band=band, new_band=watch.passes[-1].band, factor=final,
           flag_drop_cycles=None if dropped is None else dropped - began,
           recalibrated_after=(watch.passes[-1].began - began) if len(watch.passes) == 2 else None)
    conclude(faults, watch)


# REGISTERS

@cocotb.test()
async def registers(dut):
    loop, watch = await start(dut, load_params("tt"), 22)
    faults = []
    for value in (31, 15, 0x36):
        loop.write(0, value)
        await loop.run(2)
        status = await loop.read(4)
        modulus = await loop.read(0)
        if not status & BAD_MODULUS or modulus != 22:
            faults.append(f"write of {value} gives status {status:#04x}, modulus {modulus}")
    loop.write(0, 22)
    await loop.run(2)
    status = await loop.read(4)
    if status & BAD_MODULUS or not status & BUSY:
        faults.append(f"status {status:#04x} after a good write during calibration")

    # Forced band and code, written once locked and then calibrated with a start
    if await until_locked(loop) is None:
        faults.append("no lock before forcing")
    searched = (await loop.read(2), await loop.read(3))
    tracking = await loop.read(5)
    if tracking != loop.internal("fs"):
        faults.append(f"register 5 reads {tracking:#04x} with fs at {loop.internal('fs')}")
    loop.write(1, 0b110)
    await loop.run(2)
    loop.write(2, 9)
    await loop.run(2)
    loop.write(3, 11)
    await loop.run(2)
    loop.write(1, 0b111)
    await loop.run(4)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: loop.state() == STATE["ACQUIRE"])
    if len(watch.passes) != 2:
        faults.append(f"{len(watch.passes)} calibrations, not 2")
    calibration = watch.passes[-1]
    if calibration.search_counts:
        faults.append("band searched although forced")
    if calibration.band != 9 or calibration.code != 11:
        faults.append(f"band {calibration.band}, code {calibration.code} after forcing 9 and 11")
    if (await loop.read(2)) != 9 or (await loop.read(3)) != 11:
        faults.append("band or pump register does not read back")
    record("registers", searched_band=searched[0], searched_code=searched[1], tracking=tracking,
           passes=len(watch.passes))
    conclude(faults, watch)


# RELOCK THAT NEVER COMES

@cocotb.test()
async def relock_timeout(dut):
    """A one-step write inside the band's reach whose band then drifts away: the relock must give
    up and calibrate again. The narrowed reach of the benched taps holds no one-step write, so the
    taps are spread here until 28 lies inside the reach at N = 29. A wider spread pushes the new
    calibration's trim below code 0, and a calibration with cal_fail set never locks."""
    n, new_n = 29, 28
    loop, watch = await locked_with(dut, load_params("ff", tap_scale=RELOCK_TAPS), n)
    band = loop.history[-1].controls.band
    assert watch.passes[0].in_reach(new_n), f"N = {new_n} lies outside the reach {watch.passes[0].reach()}"
    written = loop.cycle
    loop.write(0, new_n)
    await loop.run(4)
    drift(loop, band, new_n)
    await loop.run(ACQUIRE_CYCLES + 300, until=lambda s: len(watch.passes) == 2)
    faults = []
    if len(watch.passes) != 2:
        faults.append("no new calibration")
    else:
        waited = watch.passes[1].began - written
        if not ACQUIRE_CYCLES <= waited <= ACQUIRE_CYCLES + 8:
            faults.append(f"calibrated again {waited} cycles after the write")
        relocked = await until_locked(loop)
        if relocked is None:
            faults.append("no lock after the new calibration")
        elif gate_before(loop, relocked, watch.passes[1].start):
            faults.append("clk_out ran during the new calibration")
        faults += check_pass(watch.passes[1])
    if any(s.locked for s in loop.history[written + 4:watch.passes[-1].start]):
        faults.append("locked in the drifted band")
    record("relock_timeout", n=n, new_n=new_n, band=band, new_band=watch.passes[-1].band)
    conclude(faults, watch)


# STEADY MODE
# The harness plays a locked divider for a long stretch with vz between taps 2 and 4, so the
# logic must hold lock, band, code and fs, and the edge-by-edge plant must take over in lock.

STEADY_CYCLES = 60_000


def quiet(cycle, outputs):
    return {"above": 0, "below": 0, "outside": 0}


@cocotb.test()
async def steady_hold(dut):
    n = 24
    loop, watch = await locked_at(dut, "tt", n)
    before = loop.outputs()
    began = loop.cycle
    await loop.steady(STEADY_CYCLES, quiet)
    faults = []
    held = loop.steady_history
    if loop.cycle != began + STEADY_CYCLES or not held or held[-1].cycle != loop.cycle - 1:
        faults.append(f"steady mode ended in cycle {loop.cycle}, {len(held)} samples")
    for sample in held:
        moved = [name for name in ("band", "code", "fs", "sel", "m3", "m2", "div") if sample.outputs[name] != before[name]]
        if sample.state != STATE["LOCKED"] or not sample.outputs["locked"] or not sample.outputs["gate"] or moved:
            faults.append(f"cycle {sample.cycle}: state {sample.state}, locked {sample.outputs['locked']}, "
                          f"gate {sample.outputs['gate']}, moved {moved}")
            break
        if sample.outputs["track_limit"]:
            faults.append(f"track_limit set in cycle {sample.cycle}")
            break
    resumed = len(loop.history)
    await loop.run(HOLD_CYCLES)
    after = loop.history[resumed:]
    if not all(s.locked and s.clk_out_running for s in after):
        faults.append("lock or clk_out lost on the edge-by-edge plant after steady mode")
    if abs(settled_frequency(loop, n)) > 1e-3:
        faults.append("off N fref after steady mode")
    if len(watch.passes) != 1:
        faults.append(f"{len(watch.passes)} calibrations")
    record("steady_hold", n=n, cycles=STEADY_CYCLES, samples=len(held), fs=before["fs"])
    conclude(faults, watch)


# STOPPED CLOCKS
# fdiv or ck4 stops reaching the logic while the plant itself runs on. The lock detector counts
# fdiv only, and every count of calibration is of ck4, which must end its windows on its own.

async def stops_in_acquire(dut, clock, name):
    n = 24
    loop, watch = await start(dut, load_params("tt"), n)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: s.state == STATE["ACQUIRE"])
    assert loop.history[-1].state == STATE["ACQUIRE"], "the loop did not close"
    loop.stopped.add(clock)
    faults = []
    first = 0
    if clock == "ck4":
        # Lock needs no ck4, and the start then calibrates without it
        locked = await until_locked(loop)
        if locked is None:
            faults.append("no lock with ck4 stopped after the loop closed")
        await loop.run(64)
        first = len(watch.passes)
        loop.write_now(1, START)
        began = loop.cycle
        await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) > first)
        if len(watch.passes) == first:
            faults.append("no calibration after a start")
        elif watch.passes[first].began > began + EXPIRY_SLACK:
            faults.append(f"the start calibrated {watch.passes[first].began - began} cycles late")
        else:
            faults += gate_order(loop, watch.passes[first].began)
    await through_retries(loop, watch, first)
    for calibration in watch.passes[first:]:
        faults += check_pass(calibration)
    figures, retry = await retries_ended(loop, watch, first)
    record(name, n=n, clock=clock, **figures)
    conclude(faults + retry, watch)


async def stops_in_lock(dut, clock, name):
    n = 24
    loop, watch = await locked_at(dut, "tt", n)
    stopped = loop.cycle
    loop.stopped.add(clock)
    faults = []
    if clock == "fdiv":
        # A loss, then a calibration that cannot lock
        await loop.run(4 * 32 + 8, until=lambda s: s.state in CALIBRATING)
        if loop.history[-1].state not in CALIBRATING:
            faults.append("no calibration after fdiv stopped in lock")
        await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) == 2)
        if len(watch.passes) != 2:
            faults.append("no calibration after fdiv stopped in lock")
        else:
            losses = [s.cycle for s in loop.history if s.cycle >= stopped and s.state == STATE["LOSS"]]
            if not losses:
                faults.append("calibrated without passing through LOSS")
            faults += gate_order(loop, watch.passes[1].began)
    else:
        await loop.run(HOLD_CYCLES)
        held = [s for s in loop.history if s.cycle >= stopped]
        if not all(s.locked and s.controls.gate and s.state == STATE["LOCKED"] for s in held) or len(watch.passes) != 1:
            faults.append("lock, gate or state moved with ck4 stopped in lock")
        # A modulus outside the reach calibrates without ck4
        loop.write_now(0, 16)
        written = loop.cycle
        await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) == 2)
        if len(watch.passes) != 2 or watch.passes[1].began > written + EXPIRY_SLACK:
            faults.append("no calibration at once after a modulus write with ck4 stopped")
        else:
            faults += gate_order(loop, watch.passes[1].began)
    first = 1
    await through_retries(loop, watch, first)
    for calibration in watch.passes[first:]:
        faults += check_pass(calibration)
    figures, retry = await retries_ended(loop, watch, first)
    lost = (await loop.read(4)) >> 4
    if clock == "fdiv" and lost != 1:
        faults.append(f"lost_count {lost}, not 1")
    record(name, n=n, clock=clock, lost_count=lost, **figures)
    conclude(faults + retry, watch)


@cocotb.test()
async def fdiv_stopped_acquire(dut):
    await stops_in_acquire(dut, "fdiv", "fdiv_stopped_acquire")


@cocotb.test()
async def ck4_stopped_acquire(dut):
    await stops_in_acquire(dut, "ck4", "ck4_stopped_acquire")


@cocotb.test()
async def fdiv_stopped_locked(dut):
    await stops_in_lock(dut, "fdiv", "fdiv_stopped_locked")


@cocotb.test()
async def ck4_stopped_locked(dut):
    await stops_in_lock(dut, "ck4", "ck4_stopped_locked")


# RESET
# Outputs and registers at reset, from the logic's reset values.

RESET_OUTPUTS = {"en_bias": 0, "en_cp": 0, "en_vco": 0, "en_pre": 0, "fast": 1, "sel": model.SEARCH_SEL, "band": 8,
                 "code": 6, "fs": model.FS_MID, "m3": 0, "m2": 0, "div": 0, "pfd_rst": 1, "gate": 0, "locked": 0,
                 "cal_fail": 0}
RESET_REGISTERS = {0: model.N_MIN, 1: 0, 2: 8, 3: 6, 4: BUSY, 5: model.FS_MID}
RESET_CYCLES = 4


async def reset_and_restart(loop, watch, n):
    """Assert reset on a running logic, check outputs and registers, and run the start-up again to
    lock. Returns the faults and the new watch."""
    faults = []
    dut = loop.dut
    dut.rst_n.value = 0
    for _ in range(RESET_CYCLES):
        await loop.step()
        values = loop.outputs()
        wrong = {name: values[name] for name, value in RESET_OUTPUTS.items() if values[name] != value}
        if wrong:
            faults.append(f"in reset, cycle {loop.cycle - 1}: {wrong}")
            break
    dut.rst_n.value = 1
    released = loop.cycle
    loop.observers.remove(watch)
    watch = Watch(loop)
    for address, value in RESET_REGISTERS.items():
        read = await loop.read(address)
        if read != value:
            faults.append(f"register {address} reads {read:#04x} after reset, not {value:#04x}")
    loop.write(0, n)
    await loop.run(START_UP_CYCLES, until=lambda s: s.state == STATE["PRESET"])
    if not watch.passes:
        faults.append("band search did not start after reset")
        return faults, watch
    searched = watch.passes[0].start - released
    if not 1100 <= searched <= 1160:
        faults.append(f"band search started {searched} cycles after reset")
    locked = await until_locked(loop)
    faults += check_pass(watch.passes[0])
    if locked is None:
        faults.append("no lock after reset")
    else:
        if (locked - watch.passes[0].start) * loop.params.period * 1e6 > LOCK_TIME_LIMIT_US:
            faults.append("lock after reset took too long")
        if gate_before(loop, locked, released):
            faults.append("clk_out ran before lock after reset")
        await loop.run(64)
        if abs(settled_frequency(loop, n)) > 1e-3:
            faults.append("locked off N fref after reset")
    return faults, watch


@cocotb.test()
async def reset_in_calibration(dut):
    n = 24
    loop, watch = await start(dut, load_params("tt"), n)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: s.state == STATE["TRIM"] and s.controls.sel == 5)
    assert loop.history[-1].state == STATE["TRIM"], "the trim did not start"
    faults, watch = await reset_and_restart(loop, watch, n)
    record("reset_in_calibration", n=n, passes=len(watch.passes))
    conclude(faults, watch)


# TRACKING
# In steady mode the band's ring is slowed or sped up as fs moves, so that the lock point stays
# where the loop closed: a drift that tracking follows step by step.

class Follow:
    def __init__(self, loop, band, n, fs):
        p = loop.params
        self.params, self.band, self.n = p, band, n
        self.curve = p.curves[band]
        self.vz = p.lock_voltage(band, n, fs)
        self.fs = fs

    def set(self, fs):
        if fs == self.fs:
            return
        p, curve = self.params, self.curve
        factor = (self.n * p.fref - p.fs_offset(self.band, fs)) / curve.frequency(self.vz)
        p.curves[self.band] = model.Curve(curve.vctrl, curve.freq * factor, (curve.low, curve.high),
                                          f"bands[{self.band}] following fs {fs}")
        self.fs = fs


def held(above=0, below=0, outside=0, follow=None, outside_at_limit=False):
    def comparators_of(cycle, outputs):
        if not outputs["locked"]:
            raise BenchError(f"lock lost in steady mode before cycle {cycle}")
        if follow is not None:
            follow.set(outputs["fs"])
        return {"above": above, "below": below,
                "outside": int(bool(outside or (outside_at_limit and outputs["track_limit"])))}
    return comparators_of


async def on_sample_grid(loop, closed, offset=64):
    """Step until steady chunks end offset cycles after the logic's tracking samples, which leaves
    the pump code's serial rescaling time to finish before each chunk's sample."""
    await loop.run((closed + offset + 1 - loop.cycle) % TRACK_SAMPLE_CYCLES)


def steps_in(samples, before):
    """(cycle, fs) of each change of fs in steady samples, from fs before."""
    found = []
    for sample in samples:
        if sample.outputs["fs"] != before:
            found.append((sample.cycle, sample.outputs["fs"]))
            before = sample.outputs["fs"]
    return found


async def tracked(dut, params, n, cycles, above=0, below=0):
    """Lock, then hold above or below in steady mode for cycles with the plant following fs."""
    loop, watch = await locked_with(dut, params, n)
    calibration = watch.passes[0]
    follow = Follow(loop, calibration.band, n, calibration.fs)
    await on_sample_grid(loop, calibration.closed)
    await loop.steady(cycles, held(above=above, below=below, follow=follow))
    return loop, watch, follow


@cocotb.test()
async def reset_while_tracking(dut):
    n = 24
    loop, watch, _ = await tracked(dut, load_params("tt"), n, 2 * TRACK_SPACING + 2048, above=1)
    faults = []
    moved = loop.steady_history[-1].outputs["fs"] - watch.passes[0].fs
    if moved < 1:
        faults.append("tracking did not move fs before the reset")
    await loop.run(64)
    more, watch = await reset_and_restart(loop, watch, n)
    record("reset_while_tracking", n=n, fs_moved=moved, passes=len(watch.passes))
    conclude(faults + more, watch)



async def walk_to_end(dut, direction, name):
    n = 24
    loop, watch = await locked_at(dut, "tt", n)
    calibration = watch.passes[0]
    fs_ref, code_ref = calibration.closed_fs, calibration.closed_code
    end = model.FS_TOP if direction > 0 else 0
    follow = Follow(loop, calibration.band, n, calibration.fs)
    faults = []
    await on_sample_grid(loop, calibration.closed)
    began = len(loop.steady_history)
    wanted = {"above": 1} if direction > 0 else {"below": 1}
    walk = TRACK_STEP_CYCLES * (abs(end - fs_ref) + 2) + 4096
    await loop.steady(walk, held(follow=follow, outside_at_limit=True, **wanted))
    reversed_wanted = {"below": 1} if direction > 0 else {"above": 1}
    await loop.steady(LIMIT_HOLD_CYCLES, held(follow=follow, outside=1, **reversed_wanted))
    samples = loop.steady_history[began:]

    steps = steps_in(samples, fs_ref)
    cycles = [cycle for cycle, _ in steps]
    values = [fs for _, fs in steps]
    if values != list(range(fs_ref + direction, end + direction, direction)):
        faults.append(f"fs went {fs_ref} then {values[:8]}... to {values[-1:]}, not one step at a time to {end}")
    if cycles and cycles[0] - calibration.closed < TRACK_SPACING:
        faults.append(f"first step {cycles[0] - calibration.closed} cycles after the loop closed")
    spacings = [after - before for before, after in zip(cycles, cycles[1:])]
    if any(not TRACK_SPACING <= spacing <= TRACK_STEP_CYCLES + 256 for spacing in spacings):
        faults.append(f"steps spaced {min(spacings)} to {max(spacings)} cycles")
    limit_cycle = next((s.cycle for s in samples if s.outputs["track_limit"]), None)
    if limit_cycle is None:
        faults.append("track_limit never set")
    elif cycles and limit_cycle < cycles[-1]:
        faults.append(f"track_limit set in cycle {limit_cycle}, before the last step")
    wrong = [(s.cycle, s.outputs["fs"], s.outputs["code"]) for s in samples
             if s.outputs["code"] != followed_code(code_ref, fs_ref, s.outputs["fs"])]
    if wrong:
        faults.append(f"code off the tracking rule (cycle, fs, code) {wrong[:3]} from code {code_ref} at fs {fs_ref}")
    bad = [s.cycle for s in samples if s.state != STATE["LOCKED"] or not s.outputs["locked"] or not s.outputs["gate"]]
    if bad:
        faults.append(f"lock or gate lost in cycle {bad[0]} with the counts exact")
    if len(watch.passes) != 1:
        faults.append(f"{len(watch.passes)} calibrations")

    resumed = loop.cycle
    await loop.run(HOLD_CYCLES)
    if not all(s.locked and s.clk_out_running for s in loop.history if s.cycle >= resumed):
        faults.append("lock lost on the edge-by-edge plant at the end of fs")
    tracking = await loop.read(5)
    if tracking != TRACK_LIMIT | end:
        faults.append(f"register 5 reads {tracking:#04x}, not {TRACK_LIMIT | end:#04x}")
    record(name, n=n, fs_ref=fs_ref, code_ref=code_ref, steps=len(steps),
           first_step=cycles[0] - calibration.closed if cycles else None,
           spacing_low=min(spacings) if spacings else None, spacing_high=max(spacings) if spacings else None,
           end_code=samples[-1].outputs["code"], register_5=tracking)
    conclude(faults, watch)


@cocotb.test()
async def track_to_top(dut):
    await walk_to_end(dut, 1, "track_to_top")


@cocotb.test()
async def track_to_bottom(dut):
    await walk_to_end(dut, -1, "track_to_bottom")


# REGISTER WRITES IN EVERY STEP
# A modulus write or a start before lock calibrates again at once, and a band or pump value
# written with its force bit set loads only when a calibration starts. Band 0 and code 15 are
# never reached by search or trim at N = 20, tt, so a premature load shows.

MATRIX_N, MATRIX_NEW_N = 20, 26
FORCED = {"band": (2, FORCE_BAND, 0), "pump": (3, FORCE_CODE, model.CODES - 1)}  # address, force bit, value
TRACKED_N, TRACKED_NEW_N = 29, 28


def output_of(register, sample):
    return sample.controls.band if register == "band" else sample.controls.code


async def reach_step(loop, where):
    """Run until the logic is in step where, so that a write_now lands there."""
    if where == "TAP_STEP":
        def until(sample):
            return (sample.state == STATE["TRIM"] and loop.internal("step") == 0
                    and loop.internal("measuring") and loop.internal("measure_done"))
    else:
        def until(sample):
            return sample.state == STATE[where]
    if not until(loop.history[-1]):
        await loop.run(LOCK_LIMIT_CYCLES, until=until)
    assert until(loop.history[-1]), f"the logic never reached {where}"


async def take_write(loop, address, data):
    """Write now, step over the edge that takes it, and return that edge's cycle."""
    taken = loop.cycle
    loop.write_now(address, data)
    await loop.step()
    return taken


async def restarted(loop, watch, written, new_n, searched=True):
    """Faults of a calibration that must start at once after the write taken at written."""
    faults = []
    await loop.run(EXPIRY_SLACK + 2, until=lambda s: s.state in CALIBRATING)
    locked = await until_locked(loop)
    fresh = [c for c in watch.passes if c.began >= written]
    if not fresh or fresh[0].began > written + EXPIRY_SLACK:
        return faults + ["no calibration at once after the write"]
    calibration = fresh[0]
    faults += check_pass(calibration)
    if calibration.target != new_n:
        faults.append(f"calibrated for N = {calibration.target}, not {new_n}")
    if searched and len(calibration.search_counts) != model.SEARCH_WINDOWS:
        faults.append("the new calibration did not search")
    if locked is None:
        faults.append("no lock after the new calibration")
    else:
        if gate_before(loop, locked, calibration.began):
            faults.append("clk_out ran during the new calibration")
        await loop.run(64)
        if abs(settled_frequency(loop, new_n)) > 1e-3:
            faults.append("locked off N fref")
    return faults


async def loads_at_start(loop, watch, register, value, flag):
    """Faults of a start with the force bit: the stored value loads in the new calibration."""
    first = len(watch.passes)
    began = await take_write(loop, 1, START | flag)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) > first and watch.passes[-1].code is not None)
    if len(watch.passes) == first or watch.passes[-1].code is None:
        return ["no calibration after a start with the force bit"]
    calibration = watch.passes[-1]
    faults = []
    if watch.passes[first].began > began + EXPIRY_SLACK:
        faults.append("the start calibrated late")
    loaded = calibration.band if register == "band" else calibration.code
    if loaded != value:
        faults.append(f"{register} {loaded} after the start, not the stored {value}")
    if register == "band" and calibration.search_counts:
        faults.append("band searched although forced")
    moved = [s.cycle for s in loop.history if calibration.start <= s.cycle and output_of(register, s) != value]
    if moved:
        faults.append(f"{register} left the stored {value} in cycle {moved[0]} of the forced calibration")
    return faults


async def write_in_calibration(dut, where, register, name):
    n = MATRIX_N
    loop, watch = await start(dut, load_params("tt"), n)
    faults = []
    if register in FORCED:
        address, flag, value = FORCED[register]
        await take_write(loop, 1, flag)
    await reach_step(loop, where)
    state = loop.history[-1].state
    if register == "modulus":
        written = await take_write(loop, 0, MATRIX_NEW_N)
    elif register == "control":
        written = await take_write(loop, 1, START)
    else:
        written = await take_write(loop, address, value)
    # A start restarts calibration in the same edge, so only the other writes show the step
    if where == "TAP_STEP" and register != "control" and loop.history[-1].controls.sel != 5:
        faults.append("the write missed the tap step")

    if register in ("modulus", "control"):
        faults += await restarted(loop, watch, written, MATRIX_NEW_N if register == "modulus" else n)
    else:
        locked = await until_locked(loop)
        if len(watch.passes) != 1:
            faults.append(f"{len(watch.passes)} calibrations after a {register} write")
        else:
            faults += check_pass(watch.passes[0])
            if len(watch.passes[0].search_counts) != model.SEARCH_WINDOWS:
                faults.append("the calibration under way did not search")
        early = [s.cycle for s in loop.history if s.cycle >= written and output_of(register, s) == value]
        if early:
            faults.append(f"{register} took the written {value} in cycle {early[0]}, before a calibration started")
        if locked is None:
            faults.append("no lock")
        else:
            await loop.run(64)
            faults += await loads_at_start(loop, watch, register, value, flag)
    record(name, state=state, written=written, passes=len(watch.passes))
    conclude(faults, watch)


async def write_in_loss(dut, register, name):
    n = MATRIX_N
    loop, watch = await locked_at(dut, "tt", n)
    band = loop.history[-1].controls.band
    faults = []
    if register in FORCED:
        address, flag, _ = FORCED[register]
        value = band + 1 if register == "band" else FORCED[register][2]
        before = loop.history[-1]
        set_at = await take_write(loop, 1, flag)
        await loop.run(64)
        moved = [s.cycle for s in loop.history if s.cycle >= set_at and
                 (settings(s) != settings(before) or s.controls.code != before.controls.code or not s.controls.gate)]
        if moved:
            faults.append(f"outputs moved in cycle {moved[0]} after the force bit was set in lock")
    drift(loop, band, n)
    await reach_step(loop, "LOSS")
    if register == "modulus":
        written = await take_write(loop, 0, MATRIX_NEW_N)
        faults += await restarted(loop, watch, written, MATRIX_NEW_N)
    elif register == "control":
        written = await take_write(loop, 1, START)
        faults += await restarted(loop, watch, written, n)
    else:
        written = await take_write(loop, address, value)
        await loop.run(4 * 32, until=lambda s: s.state in CALIBRATING)
        await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: len(watch.passes) == 2)
        if len(watch.passes) != 2:
            faults.append("no calibration after the loss")
        else:
            began = watch.passes[1].began
            early = [s.cycle for s in loop.history if written <= s.cycle < began and output_of(register, s) == value]
            if early:
                faults.append(f"{register} took the written {value} in cycle {early[0]}, in LOSS")
            await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: watch.passes[1].code is not None)
            faults += gate_order(loop, began)
            calibration = watch.passes[1]
            loaded = calibration.band if register == "band" else calibration.code
            if loaded != value:
                faults.append(f"{register} {loaded} after the loss, not the stored {value}")
            if register == "band" and calibration.search_counts:
                faults.append("band searched although forced")
    record(name, state=STATE["LOSS"], written=written, passes=len(watch.passes))
    conclude(faults, watch)


async def modulus_written(loop, watch, calibration, band, new_n):
    """A modulus write while locked: a same-band relock with vz inside taps 1 and 5 when 16 N lies
    inside the narrowed reach, and otherwise a calibration at once with clk_out held low. Returns
    whether it lay inside, the cycle the write was taken and the faults."""
    inside = calibration.in_reach(new_n)
    written = await take_write(loop, 0, new_n)
    await loop.run(4)
    faults = []
    if loop.history[-1].locked:
        faults.append("the lock flag stayed up after the write")
    if inside:
        relocked = await until_locked(loop, ACQUIRE_CYCLES)
        after = [s for s in loop.history if s.cycle >= written]
        if relocked is None:
            faults.append("no relock in band")
        if len(watch.passes) != 1 or any(s.controls.band != band for s in after):
            faults.append("left the band although the write lies inside the reach")
        if not all(s.clk_out_running for s in after):
            faults.append("clk_out stopped in a same-band relock")
        await loop.run(64)
        faults += taps_held(loop)
        if abs(settled_frequency(loop, new_n)) > 1e-3:
            faults.append("relocked off N fref")
    else:
        faults += await restarted(loop, watch, written, new_n)
        if len(watch.passes) > 1:
            again = watch.passes[1]
            faults += gate_order(loop, again.began)
            running = [s.cycle for s in loop.history if again.began < s.cycle < (again.closed or loop.cycle)
                       and s.clk_out_running]
            if running:
                faults.append(f"clk_out ran in cycle {running[0]} of the new calibration")
    return inside, written, faults


async def write_in_tracking(dut, register, name, steady=True):
    """Writes once tracking has moved fs, with the taps spread so that a one-step write lies inside
    the narrowed reach. Without steady the loop is only locked."""
    n = TRACKED_N
    params = load_params("ff", tap_scale=WIDE_TAPS)
    if steady:
        loop, watch, _ = await tracked(dut, params, n, TRACK_STEP_CYCLES + 4096, above=1)
    else:
        loop, watch = await locked_with(dut, params, n)
    calibration = watch.passes[0]
    faults = []
    moved = loop.outputs()["fs"] - calibration.fs
    if steady and moved < 1:
        faults.append("tracking did not move fs")
    await loop.run(64)
    band = loop.history[-1].controls.band
    if register == "modulus":
        _, written, more = await modulus_written(loop, watch, calibration, band, TRACKED_NEW_N)
        faults += more
    elif register == "control":
        written = await take_write(loop, 1, START)
        faults += await restarted(loop, watch, written, n)
        if len(watch.passes) > 1:
            faults += gate_order(loop, watch.passes[1].began)
    else:
        address, flag, value = FORCED[register]
        value = band - 1 if register == "band" else value
        before = loop.history[-1]
        written = await take_write(loop, 1, flag)
        await take_write(loop, address, value)
        await loop.run(HOLD_CYCLES)
        after = [s for s in loop.history if s.cycle >= written]
        if any(output_of(register, s) != output_of(register, before) for s in after):
            faults.append(f"{register} moved on a running clock after the write")
        if not all(s.locked and s.controls.gate and s.clk_out_running for s in after) or len(watch.passes) != 1:
            faults.append("lock or gate moved after the write")
        faults += await loads_at_start(loop, watch, register, value, flag)
        faults += gate_order(loop, watch.passes[-1].began)
    record(name, n=n, fs_moved=moved, written=written, passes=len(watch.passes),
           reach_low=calibration.reach()[0], reach_high=calibration.reach()[1])
    conclude(faults, watch)


def matrix_case(where, register):
    name = f"write_{register}_{where.lower()}"

    async def case(dut):
        if where == "LOSS":
            await write_in_loss(dut, register, name)
        elif where == "TRACKING":
            await write_in_tracking(dut, register, name)
        else:
            await write_in_calibration(dut, where, register, name)

    case.__name__ = case.__qualname__ = name
    return name, cocotb.test()(case)


# The loop's names are deleted, since cocotb would run the case left bound to one of them twice.
for where in ("PRESET", "TRIM_CODE", "TAP_STEP", "CLOSE", "LOSS", "TRACKING"):
    for register in ("modulus", "control", "band", "pump"):
        case_name, test = matrix_case(where, register)
        globals()[case_name] = test
del where, register, case_name, test


# A forced band written while locked: nothing moves until a start, and then the gate closes one
# cycle before the band, fs and N step.
@cocotb.test()
async def forced_band_locked(dut):
    await write_in_tracking(dut, "band", "forced_band_locked", steady=False)


# WRITES AFTER A MODELLED DRIFT
# Locked cold, the plant moves to hot in steady mode, with vz where the band at the logic's fs
# runs at N fref, and tracking takes the drift into fs. The write is then judged by the reach of
# the cold calibration, which the fs steps must not shift.

DRIFT_N = 21
DRIFT_RAMP_CYCLES = 640_000  # 18 fs steps of tracking at tt, taken at 1.4 times their spacing
DRIFT_HOLD_CYCLES = 2 * TRACK_STEP_CYCLES


def lock_vz(params, band, n, fs):
    """vz at which the band at fs runs at N fref, or None outside the window."""
    goal = n * params.fref - params.fs_offset(band, fs)
    curve = params.curves[band]
    low, high = params.window
    if not curve.frequency(low) <= goal <= curve.frequency(high):
        return None
    for _ in range(40):
        middle = 0.5 * (low + high)
        if curve.frequency(middle) < goal:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


async def drift_then_write(dut, new_n, name):
    n = DRIFT_N
    cold, hot = load_params("drift_tt_cold"), load_params("drift_tt_hot")
    loop, watch = await locked_with(dut, cold, n)
    calibration = watch.passes[0]
    band = calibration.band
    blend = Blend(model.Parameters(cold), model.Parameters(hot))
    hot_params = model.Parameters(hot)
    began = loop.cycle

    def comparators_of(cycle, outputs):
        if not outputs["locked"]:
            raise BenchError(f"lock lost in the drift before cycle {cycle}")
        share = min(1.0, (cycle - began) / DRIFT_RAMP_CYCLES)
        blend.set(share)
        vz = lock_vz(blend, band, n, outputs["fs"])
        if vz is None:
            raise BenchError(f"N fref outside band {band} at fs {outputs['fs']}, {share:.3f} of the way to hot")
        if share == 1.0 and loop.params is not hot_params:
            loop.params = hot_params
            loop.plant = model.Plant(hot_params, seed=1)
        return blend.comparators(vz)

    await loop.steady(DRIFT_RAMP_CYCLES + DRIFT_HOLD_CYCLES, comparators_of)
    fs = loop.outputs()["fs"]
    faults = []
    await loop.run(HOLD_CYCLES)
    if not all(s.locked for s in loop.history[-HOLD_CYCLES:]):
        faults.append("lock lost on the hot plant after the drift")
    faults += taps_held(loop)

    inside, _, more = await modulus_written(loop, watch, calibration, band, new_n)
    faults += more
    low, high = calibration.reach()
    record(name, n=n, new_n=new_n, band=band, fs_cold=calibration.fs, fs_hot=fs, reach_low=low, reach_high=high,
           count=model.FINE_WINDOW // 4 * new_n, inside=int(inside), passes=len(watch.passes))
    conclude(faults, watch)


@cocotb.test()
async def drift_write_17(dut):
    await drift_then_write(dut, 17, "drift_write_17")


@cocotb.test()
async def drift_write_25(dut):
    await drift_then_write(dut, 25, "drift_write_25")
