from harness import STATE, STATES, BenchError, Loop

from waiquad import model

START_UP_CYCLES = 1200   # reset to the start of band search is 1090 cycles
LOCK_LIMIT_CYCLES = 2500 # from the start of band search


class Calibration:
    """What one pass of calibration did, read from the logic as it ran."""

    def __init__(self, start):
        self.start = start
        self.search_counts = []  # (band, count) in order
        self.band = None
        self.code = None
        self.sel = None
        self.count_low = None
        self.count_high = None
        self.target = None
        self.cal_fail = None
        self.forced_code = False


CALIBRATING = {STATE[name] for name in ("PRESET", "SEARCH", "TRIM", "TRIM_CODE", "TAP")}
CLOSED = {STATE[name] for name in ("ACQUIRE", "LOCKED", "LOSS")}
FAST_CYCLES = 64
PRESET_CYCLES = 40
WAIT_CYCLES = 1024
BIAS_AHEAD_CYCLES = 100  # 0.4 us of bias before the pump


class Watch:
    """Follows the logic each period, notes every calibration pass and collects faults of the
    sequence: the start-up order, and the pump off, preset on, N = 16 and clk_out gated during
    calibration. An unknown fdiv count while the loop is closed fails the case at once, because
    the lock detector would read it as a run of good cycles."""

    def __init__(self, loop: Loop):
        self.loop = loop
        loop.observers.append(self)
        self.passes = []
        self.faults = []
        self.previous = None
        self.bias_on = None
        self.fast_off = None
        self.pump_on = None

    def fault(self, text):
        if text not in self.faults:
            self.faults.append(text)

    def __call__(self, sample):
        loop = self.loop
        state = loop.state()
        controls = sample.controls
        if state == STATE["PRESET"] and loop.internal("timer") == PRESET_CYCLES - 1:
            self.passes.append(Calibration(sample.cycle))
            if self.fast_off is None or sample.cycle - self.fast_off < WAIT_CYCLES:
                self.fault(f"band search started in cycle {sample.cycle}, fast fell in {self.fast_off}")
        current = self.passes[-1] if self.passes else None
        if current is not None:
            if state == STATE["SEARCH"] and loop.internal("measuring") and loop.internal("measure_done"):
                current.search_counts.append((loop.internal("band"), loop.internal("measured")))
            if self.previous == STATE["TRIM_CODE"] and state == STATE["TAP"]:
                current.band = loop.internal("band")
                current.code = loop.internal("code")
                current.sel = loop.internal("sel")
                current.count_low = loop.internal("count_low")
                current.count_high = loop.internal("count_high")
                current.target = loop.internal("target")
                current.cal_fail = loop.internal("cal_fail")
                current.forced_code = bool(loop.internal("force_code"))

        # Start-up order
        if controls.en_bias and self.bias_on is None:
            self.bias_on = sample.cycle
        if self.bias_on is not None and not controls.fast and self.fast_off is None:
            self.fast_off = sample.cycle
            if abs(self.fast_off - self.bias_on - FAST_CYCLES) > 1:
                self.fault(f"fast fell {self.fast_off - self.bias_on} cycles after en_bias")
        if controls.fast and self.bias_on is not None and sample.cycle - self.bias_on > FAST_CYCLES + 1:
            self.fault("fast high too long")
        if controls.en_cp and self.pump_on is None:
            self.pump_on = sample.cycle
            if self.bias_on is None or self.pump_on - self.bias_on < BIAS_AHEAD_CYCLES:
                self.fault(f"pump enabled in cycle {self.pump_on}, bias in {self.bias_on}")

        if state in CALIBRATING:
            if controls.en_cp or not controls.pfd_rst or not controls.en_pre:
                self.fault(f"pump on or preset off in state {STATES[state]}")
            if controls.n != model.N_MIN:
                self.fault(f"N = {controls.n} in state {STATES[state]}")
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
    sel = model.close_tap(low, high, n)
    if calibration.sel != sel:
        faults.append(f"closing tap {calibration.sel}, the model gives {sel}")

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


async def until_locked(loop, limit=LOCK_LIMIT_CYCLES):
    """Run until the locked flag rises and return the cycle, or None at the limit."""
    sample = await loop.run(limit, until=lambda s: s.locked)
    return sample.cycle if sample is not None else None
