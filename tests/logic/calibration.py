from harness import STATE, STATES, BenchError, Loop

from waiquad import model

START_UP_CYCLES = 1300   # reset to the start of band search is 1110 to 1150 cycles
LOCK_LIMIT_CYCLES = 2500 # from the start of band search


class Calibration:
    """What one pass of calibration did, read from the logic as it ran."""

    def __init__(self, start, began):
        self.start = start  # band search, where the lock time starts
        self.began = began  # coarse fs, or band search when the band is forced
        self.search_counts = []  # (band, count) in order
        self.band = None
        self.code = None
        self.sel = None
        self.count_low = None
        self.count_high = None
        self.target = None
        self.cal_fail = None
        self.forced_code = False
        self.coarse_counts = []  # (band, count) before band search
        self.coarse_fs = None
        self.fine_counts = []
        self.fs = None
        self.closed = None  # first cycle in ACQUIRE
        self.closed_code = None
        self.closed_fs = None

    @property
    def fine_shift(self):
        """What fine fs moved the 64-cycle count by: the target less the first count when fine fs
        stepped, else nothing."""
        if len(self.fine_counts) < 2:
            return 0
        return model.FINE_WINDOW // 4 * self.target - self.fine_counts[0][1]

    def reach(self):
        """64-cycle counts between which a modulus written while locked keeps the band: the trim's
        counts narrowed by one tap step and moved by fine fs."""
        step = (self.count_high - self.count_low) >> 2
        return self.count_low + step + self.fine_shift, self.count_high - step + self.fine_shift

    def in_reach(self, n):
        low, high = self.reach()
        return low <= model.FINE_WINDOW // 4 * n <= high


CALIBRATING = {STATE[name] for name in ("COARSE", "PRESET", "SEARCH", "TRIM", "TRIM_CODE", "FINE")}
CLOSED = {STATE[name] for name in ("ACQUIRE", "LOCKED", "LOSS")}
FAST_CYCLES = 64
PRESET_CYCLES = 40
WAIT_CYCLES = 1024
BIAS_AHEAD_CYCLES = 100  # 0.4 us of bias before the pump


class Watch:
    """Follows the logic each period, notes every calibration pass and collects faults of the
    sequence: the start-up order, fast high until the loop closes, and the pump off, preset on,
    N = 16 and clk_out gated during calibration. An unknown fdiv count while the loop is closed fails the case at once, because
    the lock detector would read it as a run of good cycles."""

    def __init__(self, loop: Loop):
        self.loop = loop
        loop.observers.append(self)
        self.passes = []
        self.faults = []
        self.previous = None
        self.bias_on = None
        self.pump_on = None
        self.coarse = []
        self.coarse_began = None

    def fault(self, text):
        if text not in self.faults:
            self.faults.append(text)

    def __call__(self, sample):
        loop = self.loop
        state = loop.state()
        controls = sample.controls
        counted = loop.internal("measuring") and loop.internal("measure_done")
        if state == STATE["COARSE"] and self.previous != STATE["COARSE"]:
            self.coarse, self.coarse_began = [], sample.cycle
        if state == STATE["COARSE"] and counted:
            self.coarse.append((loop.internal("band"), loop.internal("measured")))
        if state == STATE["PRESET"] and loop.internal("timer") == PRESET_CYCLES - 1:
            coarse = self.previous == STATE["COARSE"]
            current = Calibration(sample.cycle, self.coarse_began if coarse else sample.cycle)
            if coarse:
                current.coarse_counts, current.coarse_fs = self.coarse, controls.fs
            current.forced_code = bool(loop.internal("force_code"))
            self.passes.append(current)
            if len(self.passes) == 1 and (self.bias_on is None or sample.cycle - self.bias_on < FAST_CYCLES + WAIT_CYCLES):
                self.fault(f"band search started in cycle {sample.cycle}, en_bias rose in {self.bias_on}")
        current = self.passes[-1] if self.passes else None
        if current is not None:
            if state == STATE["SEARCH"] and counted:
                current.search_counts.append((loop.internal("band"), loop.internal("measured")))
            if state == STATE["FINE"] and counted:
                current.fine_counts.append((loop.internal("fs"), loop.internal("measured")))
            if self.previous == STATE["FINE"] and state == STATE["CLOSE"]:
                current.band = loop.internal("band")
                current.code = loop.internal("code")
                current.sel = loop.internal("sel")
                current.fs = loop.internal("fs")
                current.count_low = loop.internal("count_low")
                current.count_high = loop.internal("count_high")
                current.target = loop.internal("target")
                current.cal_fail = loop.internal("cal_fail")
            if self.previous == STATE["CLOSE"] and state == STATE["ACQUIRE"] and current.closed is None:
                current.closed = sample.cycle
                current.closed_code = controls.code
                current.closed_fs = controls.fs

        # Start-up order and the filter short
        if controls.en_bias and self.bias_on is None:
            self.bias_on = sample.cycle
        if state in CLOSED and controls.fast:
            self.fault(f"fast high in state {STATES[state]}")
        if state not in CLOSED and self.previous not in CLOSED and not controls.fast:
            self.fault(f"fast low in state {STATES[state]}")
        if controls.en_cp and self.pump_on is None:
            self.pump_on = sample.cycle
            if self.bias_on is None or self.pump_on - self.bias_on < BIAS_AHEAD_CYCLES:
                self.fault(f"pump enabled in cycle {self.pump_on}, bias in {self.bias_on}")

        # The steps come one cycle after the gate drops, so a calibration started from a closed
        # loop may show the loop's settings in its first cycle
        if state in CALIBRATING and self.previous not in CLOSED:
            if controls.en_cp or not controls.pfd_rst or not controls.en_pre:
                self.fault(f"pump on or preset off in state {STATES[state]}")
            if controls.n != model.N_MIN:
                self.fault(f"N = {controls.n} in state {STATES[state]}")
        if state in CALIBRATING:
            if controls.gate:
                self.fault(f"clk_out gate open in state {STATES[state]}")
        if state in CLOSED:
            loop.internal("fdiv_count")
            if not controls.en_cp or controls.pfd_rst or controls.en_pre:
                self.fault(f"loop not closed in state {STATES[state]}")
        self.previous = state


def replay_search(search_counts, n):
    """Band and beyond flag by the search rule of model.search_band for the counts the logic took.
    The logic counts the kept band again in a fifth window and compares that count, not the one
    from the binary decisions, with the band above, so the replay does the same."""
    if len(search_counts) != model.SEARCH_WINDOWS:
        return None, False, [f"{len(search_counts)} search windows, not {model.SEARCH_WINDOWS}"]
    first = {}
    for band, count in search_counts[:-1]:
        first.setdefault(band, count)
    target = model.SEARCH_WINDOW // 4 * n
    kept = 0
    for bit in (8, 4, 2, 1):
        trial = kept | bit
        if trial not in first:
            return None, False, [f"band search skipped band {trial}"]
        if first[trial] < target:
            kept = trial
    counted, count = search_counts[-1]
    if counted != kept:
        return None, False, [f"the fifth window counted band {counted}, not the kept band {kept}"]
    band = kept
    above = first.get(kept + 1)
    if above is not None and count < target and above - target < target - count:
        band = kept + 1
    beyond = (kept == 0 and count > target) or (kept == model.BANDS - 1 and count < target)
    return band, beyond, []


def check_pass(calibration):
    """Faults of one finished calibration pass against the model's rules, as text."""
    faults = []
    if calibration.code is None:
        return ["the calibration pass did not finish"]
    n = calibration.target
    low, high = calibration.count_low, calibration.count_high
    if not calibration.forced_code:
        code, saturated = model.trim_code(low, high, n)
        if calibration.code != code:
            faults.append(f"code {calibration.code}, trim rule gives {code} for counts {low}, {high} at N = {n}")
    else:
        saturated = False
    if calibration.sel != model.SEARCH_SEL:
        faults.append(f"closing tap {calibration.sel}, not the centre tap")

    # Coarse fs, and fine fs from the counts the logic took
    fs = model.FS_MID
    if calibration.coarse_counts:
        bands = [band for band, _ in calibration.coarse_counts]
        if bands != [model.BANDS - 1, 0]:
            faults.append(f"coarse fs counted bands {bands}")
        else:
            fs = model.coarse_fs(calibration.coarse_counts[0][1], calibration.coarse_counts[1][1], n)
            if calibration.coarse_fs != fs:
                faults.append(f"coarse fs {calibration.coarse_fs}, the model gives {fs}")
    fine = calibration.fine_counts
    if not 1 <= len(fine) <= 2 or fine[0][0] != fs:
        faults.append(f"fine fs counts {fine} after coarse fs {fs}")
    else:
        stepped = model.fine_fs(fine[0][1], n, fs)
        if len(fine) == 2:
            if fine[1][0] != stepped or stepped == fs:
                faults.append(f"fine fs checked at {fine[1][0]}, the model steps to {stepped}")
            stepped = model.fine_fs(fine[1][1], n, fine[1][0], limit=1)
        if calibration.fs != stepped:
            faults.append(f"fine fs {calibration.fs}, the model gives {stepped} from counts {fine}")

    if calibration.search_counts:
        band, beyond, search_faults = replay_search(calibration.search_counts, n)
        faults += search_faults
        if band is not None and band != calibration.band:
            faults.append(f"band {calibration.band}, the search rule gives {band} "
                          f"from counts {calibration.search_counts}")
        expected_fail = bool(saturated or beyond)
        if bool(calibration.cal_fail) != expected_fail:
            faults.append(f"cal_fail {calibration.cal_fail}, expected {int(expected_fail)}")
    return faults


async def start(dut, params, n, seed=1):
    """Reset the logic with the plant, write the modulus before band search, and return the loop
    and its watch."""
    loop = Loop(dut, params, seed=seed)
    watch = Watch(loop)
    await loop.reset()
    await loop.run(4)
    loop.write(0, n)
    await loop.run(START_UP_CYCLES, until=lambda s: loop.state() == STATE["PRESET"])
    if loop.state() != STATE["PRESET"]:
        raise BenchError("band search did not start")
    if loop.internal("target") != n:
        raise BenchError(f"the logic took N = {loop.internal('target')}, not {n}")
    return loop, watch


# TRACKING RULE

def dac_units(fs):
    """Units of the fixed-share DAC at code fs: one a code up to the middle, two a code above it."""
    return fs + 1 if fs <= 64 else 2 * fs - 63


def followed_code(code, fs_ref, fs):
    """Pump code that tracking gives at fs for a loop closed with code at fs_ref."""
    reference = model.BASE_UNITS + code
    units = ((2 * reference * (3 * dac_units(fs_ref) + dac_units(fs)) + 4 * dac_units(fs_ref))
             // (8 * dac_units(fs_ref)))
    return min(max(units - model.BASE_UNITS, 0), model.CODES - 1)


async def until_locked(loop, limit=LOCK_LIMIT_CYCLES):
    """Run until the locked flag rises and return the cycle, or None at the limit."""
    sample = await loop.run(limit, until=lambda s: s.locked)
    return sample.cycle if sample is not None else None
