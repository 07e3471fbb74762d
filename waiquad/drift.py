"""Band and code held from calibration at one end of the temperature and supply range while the loop
drifts to the other, in the model."""

import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from waiquad import digest, logicsim, model

SETTLE_CYCLES = 50
# A real drift of temperature takes milliseconds. The ramp is far faster so that a case runs in a
# second, and still slow against the loop's settling (R C1 near 120 ns), so the loop tracks it.
RAMP_CYCLES = 1000
HOLD_CYCLES = 200
ENDS = ("cold", "hot")


class DriftError(model.ModelError):
    pass


# PARAMETER FILES

def parameter_files(folder, process, tree=digest.ROOT):
    """Paths and parameters of the cold (0 C, 0.735 V) and hot (105 C, 0.665 V) ends at one process.
    Each set must have been benched on the tree's netlists."""
    paths = {end: Path(folder) / f"params_drift_{process}_{end}.json" for end in ENDS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise DriftError(f"no parameter file {', '.join(missing)}: run make drift-params")
    parameters = {end: model.load(path) for end, path in paths.items()}
    for end, path in paths.items():
        try:
            digest.check(parameters[end].data, path, "make drift-params", tree)
        except digest.DigestError as error:
            raise DriftError(str(error)) from None
    return paths, parameters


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
        self.curves = [BlendCurve(self, a, b) for a, b in zip(start.curves, end.curves)]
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


# LOOP THROUGH THE DRIFT

@dataclass(frozen=True)
class Track:
    lost_cycles: int        # without one fdiv edge between reference falling edges, or past T/2
    first_lost: int | None  # reference cycles from the start of the ramp
    peak_error_s: float
    vctrl_v: float          # at the end of the run

    @property
    def held(self):
        return self.lost_cycles == 0


def track(start, end, calibration, n, ramp_cycles=RAMP_CYCLES, hold_cycles=HOLD_CYCLES, seed=1):
    """Lock at start with the calibration's band, code and tap, move the plant to end over
    ramp_cycles and stay there for hold_cycles."""
    start, end = model.load(start), model.load(end)
    if ramp_cycles < 0 or hold_cycles < 1:
        raise DriftError("the ramp must not be negative and the hold must last a cycle or more")
    controls = model.Controls(en_bias=1, en_cp=1, en_vco=1, sel=calibration.sel, band=calibration.band,
                              code=calibration.code, fs=calibration.fs, n=n, pfd_rst=0,
                              gate=1).checked()
    plant = model.Plant(start, seed=seed)
    plant.place_in_lock(controls, start.static_error(calibration.code))
    blend = Blend(start, end)
    plant.params = blend

    half = blend.period / 2
    errors, counts = [], []
    carried = None
    for cycle in range(SETTLE_CYCLES + ramp_cycles + hold_cycles):
        ramped = cycle - SETTLE_CYCLES
        blend.set(1.0 if ramped >= ramp_cycles else max(ramped, 0) / ramp_cycles)
        plant.offsets = blend.phase_offsets()
        result = plant.cycle(controls)
        early = sum(1 for t in result.fdiv_rise if t < half)
        if carried is not None:
            counts.append(carried + early)
        carried = len(result.fdiv_rise) - early
        errors.append(result.phase_error_s)

    errors = np.array(errors)
    outside = ~np.isfinite(errors) | (np.abs(np.nan_to_num(errors, nan=half)) >= half)
    lost = sorted({cycle + 1 for cycle, count in enumerate(counts) if count != 1}
                  | {int(cycle) for cycle in np.nonzero(outside)[0]})
    finite = np.abs(errors[np.isfinite(errors)])
    return Track(lost_cycles=len(lost), first_lost=lost[0] - SETTLE_CYCLES if lost else None,
                 peak_error_s=float(finite.max()) if finite.size else math.nan, vctrl_v=float(plant.vctrl))


@dataclass(frozen=True)
class Hold:
    n: int
    calibration: model.Calibration
    room: Room
    track: Track | None
    loop: model.LoopFigures | None  # the held code at the far end's lock point

    @property
    def held(self):
        return self.room.reached and self.track is not None and self.track.held


def hold(start, end, n, **options):
    """Band and code from calibration at start, their room at end, and the loop run through the
    drift. The loop is run only when the band still reaches N fref at end, because a band that
    falls short must slip, and a band a little short would slip its first cycle only after the run."""
    start, end = model.load(start), model.load(end)
    if not model.N_MIN <= n <= model.N_MAX:
        raise DriftError(f"modulus {n} outside {model.N_MIN} to {model.N_MAX}")
    calibration = model.calibrate(start, n)
    if not calibration.in_window:
        raise DriftError(f"no band reaches N = {n} at the calibration end ({start.source})")
    far = room(end, calibration.band, n, calibration.fs)
    if not far.reached:
        return Hold(n=n, calibration=calibration, room=far, track=None, loop=None)
    kvco = end.curves[calibration.band].slope(far.vctrl_v)
    figures = model.loop_figures(end.icp(calibration.code), kvco, n, end.r, end.c1, end.c2, end.fref)
    return Hold(n=n, calibration=calibration, room=far, track=track(start, end, calibration, n, **options),
                loop=figures)


def sweep(start, end, moduli=range(model.N_MIN, model.N_MAX + 1), **options):
    start, end = model.load(start), model.load(end)
    return [hold(start, end, n, **options) for n in moduli]


def least_room(holds, key="least_mv"):
    """The hold whose room (least_mv or least_pct) is smallest; the first one on a tie."""
    if not holds:
        raise DriftError("no cases")
    return min(holds, key=lambda entry: getattr(entry.room, key))


# LOGIC AGAINST THE MODEL

def relock(cases, ends, folder):
    """Run the logic's drift cases (dicts of name, start, end, n, ramp_cycles, limit_cycles and
    either share or excess, how far past its reach the held band stops) against the model, with
    ends mapping each end's name to its parameter file.
    Returns each case's figures, with passed 1 where the case found no fault."""
    folder = Path(folder)
    staged = folder / "params"
    if staged.exists():
        shutil.rmtree(staged)
    staged.mkdir(parents=True)
    for name, path in ends.items():
        shutil.copyfile(path, staged / f"params_{name}.json")
    (staged / "drift_cases.json").write_text(json.dumps(list(cases), indent=1) + "\n")
    results, figures = logicsim.run(folder, "test_drift_relock", params_dir=staged)
    if set(results) != {"drift_relock"}:
        raise logicsim.LogicSimError(f"the drift run gave cases {sorted(results)}")
    if results["drift_relock"] != "pass" and all(figures.get(case["name"], {}).get("passed") for case in cases):
        raise logicsim.LogicSimError("the drift run failed outside its cases")
    missing = [case["name"] for case in cases if case["name"] not in figures]
    if missing:
        raise logicsim.LogicSimError(f"the drift run recorded nothing for {', '.join(missing)}")
    return {case["name"]: figures[case["name"]] for case in cases}
