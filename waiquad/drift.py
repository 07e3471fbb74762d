"""The locked loop carried from one end of the temperature and supply range to the other, in the model."""

import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from waiquad import logicsim, model

# A relock case drifts far faster than a real die, in 1000 cycles, so that the logic's lock
# detect and new calibration are seen in a second of simulation. Tracking cannot step in that
# time, so the band is held with its fs.
RAMP_CYCLES = 1000

# Tracking moves fs by one step (1.2 %) at most every 100 us, so it follows about 12 % a
# millisecond. The widest drift takes back about 25 % of frequency (21 steps, ss), 2.1 ms at
# tracking's fastest, so a drift of 4 ms asks for about half the pace that tracking keeps, and
# is still far faster than a die's temperature moves. 0.4 ms held at the far end lets the last
# steps and the mirror line settle.
DRIFT_CYCLES = 1_000_000
HOLD_CYCLES = 100_000


class DriftError(model.ModelError):
    pass


# PARAMETERS PART WAY

class BlendCurve:
    """One band's frequency part way between its curves at the two ends, at the same vctrl, tabulated
    on one grid over both windows."""

    POINTS = 1201

    def __init__(self, blend, first, second):
        self.blend = blend
        self.low = min(first.low, second.low)
        self.high = max(first.high, second.high)
        self.step = (self.high - self.low) / (self.POINTS - 1)
        grid = np.linspace(self.low, self.high, self.POINTS)
        self.first = np.array([first.frequency(v) for v in grid])
        self.second = np.array([second.frequency(v) for v in grid])
        self.share = None

    def frequency(self, v):
        blend = self.blend
        if self.share != blend.share:
            self.share = blend.share
            self.table = ((1.0 - self.share) * self.first + self.share * self.second).tolist()
        low, high = blend.window
        x = (min(max(v, low), high) - self.low) / self.step
        i = min(int(x), self.POINTS - 2)
        return self.table[i] + (x - i) * (self.table[i + 1] - self.table[i])


class BlendCurves:
    """The blend's curves, each made when first used, so that a band benched at only one end
    raises MissingBand only where it is needed."""

    def __init__(self, blend):
        self.blend = blend
        self.made = {}

    def __len__(self):
        return len(self.blend.start.curves)

    def __getitem__(self, band):
        if band not in self.made:
            self.made[band] = BlendCurve(self.blend, self.blend.start.curves[band], self.blend.end.curves[band])
        return self.made[band]


class Blend:
    """Loop parameters part way from one benched end to the other. Each band's frequency at a given
    vctrl, the pump, the window and the taps move linearly with share (0 at the start, 1 at the
    end). A curve beyond its own end's window is held at that end's value."""

    def __init__(self, start, end):
        start, end = model.load(start), model.load(end)
        if start.fref != end.fref:
            raise DriftError("the two ends have different reference frequencies")
        if (start.r, start.c1, start.c2) != (end.r, end.c1, end.c2):
            raise DriftError("the two ends have different loop filters")
        self.start, self.end = start, end
        self.fref, self.period = start.fref, start.period
        self.r, self.c1, self.c2 = start.r, start.c1, start.c2
        self.curves = BlendCurves(self)
        self.set(0.0)

    def set(self, share):
        if not 0.0 <= share <= 1.0:
            raise DriftError(f"share {share} outside 0 to 1")
        self.share = share
        a, b = self.start, self.end

        def mix(x, y):
            return (1.0 - share) * x + share * y

        self.up, self.dn = mix(a.up, b.up), mix(a.dn, b.dn)
        self.leakage, self.offset = mix(a.leakage, b.leakage), mix(a.offset, b.offset)
        self.vdd = mix(a.vdd, b.vdd)
        self.window = (mix(a.window[0], b.window[0]), mix(a.window[1], b.window[1]))
        self.taps = mix(a.taps, b.taps)
        self.settle = mix(a.settle, b.settle)
        self.spacing = mix(a.spacing, b.spacing)
        self.track_taps = {name: mix(a.track_taps[name], b.track_taps[name]) for name in a.track_taps}
        self.fast_tau, self.mirror_tau = mix(a.fast_tau, b.fast_tau), mix(a.mirror_tau, b.mirror_tau)
        self.fs_table = [mix(x, y) for x, y in zip(a.fs_table, b.fs_table)]

    def fs_ratio(self, fs):
        return self.fs_table[fs]

    def centre_frequency(self, band):
        return (1.0 - self.share) * self.start.centre_frequency(band) + self.share * self.end.centre_frequency(band)

    def fs_offset(self, band, fs):
        return model.Parameters.fs_offset(self, band, fs)

    def frequency(self, band, vctrl, fs=model.FS_MID):
        return model.Parameters.frequency(self, band, vctrl, fs)

    def comparators(self, vz):
        return model.Parameters.comparators(self, vz)

    def icp(self, code):
        return 0.5 * (self.up[code] + self.dn[code])

    def phase_offsets(self):
        return model.Parameters.phase_offsets(self)

    def miss(self, band, n, fs=model.FS_MID):
        """How far N fref lies beyond the reach of the band at code fs at this share, as a fraction
        of N fref (negative while the band reaches it)."""
        target = n * self.fref
        bottom, top = (self.frequency(band, v, fs) for v in self.window)
        return max(bottom / target - 1.0, 1.0 - top / target)


def crossing_share(start, end, band, n, excess=0.0, fs=model.FS_MID):
    """Share of the way from start to end at which N fref first lies excess beyond the reach of the
    band held at code fs."""
    blend = Blend(start, end)

    def beyond(share):
        blend.set(share)
        return blend.miss(band, n, fs) - excess

    if beyond(0.0) >= 0:
        raise DriftError(f"band {band} misses N = {n} by {excess:.2%} or more at the start")
    if beyond(1.0) < 0:
        raise DriftError(f"band {band} holds N = {n} within {excess:.2%} all the way")
    return float(optimize.brentq(beyond, 0.0, 1.0, xtol=1e-6))


# ROOM AT THE FAR END

@dataclass(frozen=True)
class Room:
    """Where N fref falls on the held band's curve at the far end, with its fs code held. The mV
    figures are the room left to each end of the pump window, extrapolated along the end slope
    when the band falls short, so a negative figure is the vctrl the pump would need beyond the
    window."""
    vctrl_v: float
    below_mv: float
    above_mv: float
    below_pct: float
    above_pct: float

    @property
    def least_mv(self):
        return min(self.below_mv, self.above_mv)

    @property
    def least_pct(self):
        return min(self.below_pct, self.above_pct)

    @property
    def reached(self):
        return self.below_pct >= 0 and self.above_pct >= 0


def room(params, band, n, fs=model.FS_MID):
    params = model.load(params)
    curve = params.curves[band]
    target = n * params.fref
    added = params.fs_offset(band, fs)
    bottom, top = (f + added for f in curve.reach)
    low, high = curve.low, curve.high
    if target > top:
        vctrl = high + (target - top) / curve.slope(high)
    elif target < bottom:
        vctrl = low - (bottom - target) / curve.slope(low)
    else:
        vctrl = curve.voltage(target - added)
    return Room(vctrl_v=float(vctrl), below_mv=float(1e3 * (vctrl - low)), above_mv=float(1e3 * (high - vctrl)),
                below_pct=100.0 * (1.0 - bottom / target), above_pct=100.0 * (top / target - 1.0))


# LOOP THROUGH THE DRIFT WITH TRACKING

def mirror_tau(params):
    """The mirror line's benched time constant (fs.mirror_tau_s) of a parameter set."""
    value = model.load(params).data.get("fs", {}).get("mirror_tau_s")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DriftError(f"{model.load(params).source}: no benched fs.mirror_tau_s")
    return float(value)


def drift_tau(start, end):
    """The slower of the two ends' mirror lines, since the line's lag is what tracking waits for."""
    return max(mirror_tau(start), mirror_tau(end))


def direction(start, end, band, n, fs):
    """+1 where the drift from start to end moves fs up (the band runs slower at the end at the
    start's lock voltage), -1 where it moves fs down."""
    start, end = model.load(start), model.load(end)
    vz = start.lock_voltage(band, n, fs)
    return 1 if end.frequency(band, vz, fs) < n * end.fref else -1


@dataclass(frozen=True)
class Drift:
    n: int
    calibration: model.Calibration
    direction: int
    lost_cycle: int | None  # the sample at which lock was lost, in cycles from closure
    cause: str | None       # taps (outside taps 1 and 5 with track_limit low), window or cal_fail
    fs: int
    code: int
    track_limit: bool
    steps: int
    vz_v: float
    least_tap_mv: float     # least room of vz to taps 1 and 5 over the samples

    @property
    def held(self):
        return self.lost_cycle is None

    @property
    def fs_room(self):
        """fs steps left to the end of fs in the direction the drift moved it."""
        return model.FS_TOP - self.fs if self.direction > 0 else self.fs


def follow(start, end, n, mirror_tau_s, drift_cycles=DRIFT_CYCLES, hold_cycles=HOLD_CYCLES, trace=None):
    """Calibrate at start, then carry the locked loop to end in slow time, the share rising
    linearly over drift_cycles and held at 1 for hold_cycles, with the logic's tracking sampled
    every 256 cycles from closure. Lock is lost at a sample where vz lies outside taps 1 and 5 while
    track_limit is low, or outside the pump window. A list given as trace gets (cycle, share, vz,
    fs, code) at every sample, taken before the tracker decides on it."""
    start, end = model.load(start), model.load(end)
    if not model.N_MIN <= n <= model.N_MAX:
        raise DriftError(f"modulus {n} outside {model.N_MIN} to {model.N_MAX}")
    if drift_cycles < 1 or hold_cycles < 0:
        raise DriftError("the drift must last a cycle or more and the hold must not be negative")
    calibration = model.calibrate(start, n)
    if not calibration.in_window:
        raise DriftError(f"no band reaches N = {n} at the calibration end ({start.source})")
    band, fs = calibration.band, calibration.fs
    blend = Blend(start, end)
    loop = model.SlowLoop(blend, band, n, fs, mirror_tau_s)
    tracker = model.Tracker(fs, calibration.code)
    sense = direction(start, end, band, n, fs)

    def case(state, lost=None, cause=None, least=math.inf):
        return Drift(n=n, calibration=calibration, direction=sense, lost_cycle=lost, cause=cause,
                     fs=tracker.fs, code=tracker.code, track_limit=tracker.track_limit,
                     steps=len(tracker.steps), vz_v=state.vz, least_tap_mv=least)

    if calibration.cal_fail:
        return case(loop.state, 0, "cal_fail")
    every = model.TRACK_SAMPLE_CYCLES
    least = math.inf
    for cycle in range(every, drift_cycles + hold_cycles + every, every):
        blend.set(min(cycle / drift_cycles, 1.0))
        state = loop.advance(every, tracker.fs)
        if trace is not None:
            trace.append((cycle, blend.share, state.vz, tracker.fs, tracker.code))
        taps = blend.track_taps
        least = min(least, 1e3 * min(state.vz - taps["t1"], taps["t5"] - state.vz))
        if not state.reached:
            return case(state, cycle, "window", least)
        if state.comparators["outside"] and not tracker.track_limit:
            return case(state, cycle, "taps", least)
        tracker.sample(cycle, state.comparators["above"], state.comparators["below"])
    return case(state, least=least)


@dataclass(frozen=True)
class After:
    loop: model.LoopFigures
    step_error_s: float


def after(end, entry, mirror_tau_s):
    """Loop figures at the far end with Icp at the followed code and Kvco of the held band at the
    final vz, and the peak error of one more tracking step there."""
    end = model.load(end)
    if not entry.held:
        raise DriftError(f"N = {entry.n} lost lock in the drift")
    band = entry.calibration.band
    kvco = end.curves[band].slope(entry.vz_v)
    figures = model.loop_figures(end.icp(entry.code), kvco, entry.n, end.r, end.c1, end.c2, end.fref)
    error = model.fs_step_error(end, band, entry.code, entry.n, entry.fs, mirror_tau_s)
    return After(loop=figures, step_error_s=error)


def least_fs_room(entries):
    """The case with the least fs room; the first one on a tie."""
    if not entries:
        raise DriftError("no cases")
    return min(entries, key=lambda entry: entry.fs_room)


# HELD FS, FAST DRIFT

def held_room(start, end, n):
    """Calibration at start and the room at end with its band and fs held."""
    calibration = model.calibrate(start, n)
    return calibration, room(end, calibration.band, n, calibration.fs)


# LOGIC AGAINST THE MODEL

def _logic(cases, ends, folder, listing, module, test):
    """Stage the ends (a name and its parameter file each) and the cases, run the logic's test
    against the model, and return each case's figures."""
    folder = Path(folder)
    staged = folder / "params"
    if staged.exists():
        shutil.rmtree(staged)
    staged.mkdir(parents=True)
    for name, path in ends.items():
        shutil.copyfile(path, staged / f"params_{name}.json")
    (staged / listing).write_text(json.dumps(list(cases), indent=1) + "\n")
    results, figures = logicsim.run(folder, module, params_dir=staged)
    if set(results) != {test}:
        raise logicsim.LogicSimError(f"the {test} run gave cases {sorted(results)}")
    if results[test] != "pass" and all(figures.get(case["name"], {}).get("passed") for case in cases):
        raise logicsim.LogicSimError(f"the {test} run failed outside its cases")
    missing = [case["name"] for case in cases if case["name"] not in figures]
    if missing:
        raise logicsim.LogicSimError(f"the {test} run recorded nothing for {', '.join(missing)}")
    return {case["name"]: figures[case["name"]] for case in cases}


def relock(cases, ends, folder):
    """Run the logic's drift cases (dicts of name, start, end, n, ramp_cycles, limit_cycles and
    either share or excess, how far past its reach the held band stops) against the model, with
    ends mapping each end's name to its parameter file.
    Returns each case's figures, with passed 1 where the case found no fault."""
    return _logic(cases, ends, folder, "drift_cases.json", "test_drift_relock", "drift_relock")


def track_logic(cases, ends, folder):
    """Run the logic's tracking through a slow drift (cases of name, start, end, n, drift_cycles,
    hold_cycles and mirror_tau_s) against the model's tracker, as relock does."""
    return _logic(cases, ends, folder, "drift_track_cases.json", "test_drift_track", "drift_track")
