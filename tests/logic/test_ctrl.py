import cocotb

from calibration import LOCK_LIMIT_CYCLES, check_pass, start, until_locked
from harness import BAD_MODULUS, BUSY, CAL_FAIL, LOCKED, STATE, load_params, record

from waiquad import model

LOCK_TIME_LIMIT_US = 4.0
CENTRE_LIMIT = 0.01  # kept band at the centre tap against N fref after fine fs
HOLD_CYCLES = 300
RELOCK_LIMIT_CYCLES = 1500
RELOCK_TIMEOUT_CYCLES = 2048
UNLOCKED_CYCLES = 3000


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
    highest = base.frequency(top, base.window[1], 2 ** model.FS_BITS - 1)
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
    return [s.cycle for s in loop.history[begin:cycle] if s.controls.gate]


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


# CALIBRATION THAT CANNOT SUCCEED

async def closes_without_lock(dut, params, n, name):
    """A calibration that must report cal_fail, close the loop anyway and never lock."""
    loop, watch = await start(dut, params, n)
    await loop.run(LOCK_LIMIT_CYCLES, until=lambda s: loop.state() == STATE["ACQUIRE"])
    faults = check_pass(watch.passes[0])
    if loop.state() != STATE["ACQUIRE"]:
        faults.append("the loop was not closed")
    closed = loop.cycle
    await loop.run(UNLOCKED_CYCLES, until=lambda s: s.locked)
    if any(s.locked for s in loop.history[closed:]):
        faults.append(f"locked in cycle {loop.history[-1].cycle}")
    last = loop.history[-1].controls
    if not (last.en_cp and not last.pfd_rst and not last.en_pre):
        faults.append("pump off, PFD in reset or preset held after the close")
    if gate_before(loop, loop.cycle):
        faults.append("clk_out ran without lock")
    status = await loop.read(4)
    if not status & CAL_FAIL or status & LOCKED:
        faults.append(f"status reads {status:#04x}")
    if len(watch.passes) != 1:
        faults.append(f"{len(watch.passes)} calibrations")
    calibration = watch.passes[0]
    record(name, n=n, band=calibration.band, code=calibration.code, cal_fail=calibration.cal_fail,
           reported=int(bool(status & CAL_FAIL)))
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
    loop, watch = await start(dut, load_params("tt", tap_scale=spread), n)
    locked = await until_locked(loop)
    calibration = watch.passes[0]
    faults = check_pass(calibration)
    code, saturated = model.trim_code(calibration.count_low, calibration.count_high, n)
    if not saturated:
        faults.append(f"the trim rule does not saturate for counts {calibration.count_low}, {calibration.count_high}")
    if calibration.code != model.CODES - 1 or not calibration.cal_fail:
        faults.append(f"code {calibration.code}, cal_fail {calibration.cal_fail}")
    status = await loop.read(4)
    if not status & CAL_FAIL:
        faults.append(f"status reads {status:#04x}")
    record("saturated_code", n=n, code=calibration.code, cal_fail=calibration.cal_fail,
           reported=int(bool(status & CAL_FAIL)), locked_cycle=locked)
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
    loop, watch = await start(dut, load_params(corner), n)
    locked = await until_locked(loop)
    assert locked is not None, f"no lock at N = {n} before the write"
    await loop.run(64)
    return loop, watch


def lock_inside(loop, calibration, n):
    """Whether the model puts vz at N inside taps 1 and 5 in the calibrated band and fs."""
    p = loop.params
    try:
        vz = p.lock_voltage(calibration.band, n, calibration.fs)
    except model.ModelError:
        return False
    return p.track_taps["t1"] < vz < p.track_taps["t5"]


async def one_step(dut, corner, n, new_n, name):
    """A modulus write while locked: the loop relocks in its band when the model puts the new lock
    point inside taps 1 and 5, and otherwise calibrates at once."""
    loop, watch = await locked_at(dut, corner, n)
    band = loop.history[-1].controls.band
    inside = lock_inside(loop, watch.passes[0], new_n)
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
    else:
        if len(watch.passes) != 2 or watch.passes[1].began > written + 4:
            faults.append("no calibration at once although the new lock point lies outside taps 1 and 5")
        elif relocked is not None:
            faults += check_pass(watch.passes[1])
            if (relocked - watch.passes[1].start) * loop.params.period * 1e6 > LOCK_TIME_LIMIT_US:
                faults.append("the new calibration took too long to lock")
            if gate_before(loop, relocked, written + 2):
                faults.append("clk_out ran during the new calibration")
    if relocked is not None:
        await loop.run(64)
        error = settled_frequency(loop, new_n)
        if abs(error) > 1e-3:
            faults.append(f"relocked {error * 100:.3f} % off N fref")
        peak = max(s.frequency_hz for s in after)
        record(name, corner=corner, n=n, new_n=new_n, band=band, new_band=watch.passes[-1].band,
               inside=int(inside), calibrations=len(watch.passes),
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
    up and calibrate again."""
    n, new_n = 29, 28
    loop, watch = await locked_at(dut, "tt", n)
    band = loop.history[-1].controls.band
    written = loop.cycle
    loop.write(0, new_n)
    await loop.run(4)
    drift(loop, band, new_n)
    await loop.run(RELOCK_TIMEOUT_CYCLES + 300, until=lambda s: len(watch.passes) == 2)
    faults = []
    if len(watch.passes) != 2:
        faults.append("no new calibration")
    else:
        waited = watch.passes[1].began - written
        if not RELOCK_TIMEOUT_CYCLES <= waited <= RELOCK_TIMEOUT_CYCLES + 8:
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
    if loop.cycle != began + STEADY_CYCLES or not held or held[-1].cycle != loop.cycle:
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
