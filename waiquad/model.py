import json
import math
import operator
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize, signal

BANDS = 16
CODES = 16
TAPS = 8
PHASES = 4
N_MIN, N_MAX = 16, 30
BASE_UNITS = 8  # pump units at code 0

# CALIBRATION
SEARCH_SEL = 3
TRIM_SELS = (1, 5)
SEARCH_WINDOW = 32  # reference cycles
SEARCH_WINDOWS = 5  # four decisions and the neighbour
TRIM_WINDOW = 64

# Pump units = n * TRIM_CONSTANT / (16 * count difference), rounded half up. With Kvco 6.5 GHz/V
# at 7.5 GHz, a tap step of 30 mV, 1.25 uA units, R 10 k and N = 30, the 64-cycle counts at sel 1
# and sel 5 differ by 49.9 and 6 MHz of crossover takes 13.9 units, so 16 * 13.9 * 49.9 / 30 = 371
# and the nominal part sits at code 6. fit_trim_constant() sets it again from a benched corner.
TRIM_CONSTANT = 371
TRIM_SCALE = 16

# FIXED SHARE
# The ring's fixed share (about 80 % at 7.5 GHz, loop bench) and the fs DAC's current come through
# the mirror line, which follows with fs.fast_tau_s while fast is high and through its 1 M, 20 pF
# filter once fast falls. Those parts are of the loop filter's R and C1 kinds, so the filter's
# values give the corner's spread.
FIXED_SHARE = 0.8
MIRROR_FILTER_S = 20e-6
LOOP_R_OHM = 10e3
LOOP_C1_F = 12e-12
FS_BITS = 7
FS_MID = 64
FS_SETTLE_CYCLES = 32
COARSE_WINDOW = 32
FINE_WINDOW = 64

# fs steps are counted as powers of 1 + 49/4096 (1.196 %) on counts with 8 fractional bits, the
# same integer steps as the logic. The half step for rounding is 24/4096.
STEP_NUMERATOR = 49
HALF_STEP_NUMERATOR = 24
STEP_SHIFT = 12
STEP_FRACTION_BITS = 8
COARSE_MARGIN_SHIFT = 5  # target kept 1/32 inside the bank
TRACK_TAPS = ("t1", "t2", "t4", "t5")

STEPS_PER_PERIOD = 16
SPREADS = (-0.2, 0.0, 0.2)


class ModelError(ValueError):
    pass


class MissingBand(ModelError):
    """Raised where the model first needs a band that a partial sweep left out."""

    def __init__(self, band):
        super().__init__(f"band {band} was not benched")
        self.band = band


class Unbenched:
    """A band left out of a partial sweep (a null entry in bands): any use of its curve raises
    MissingBand, so a bench can sweep just the bands that calibration asks for."""

    def __init__(self, band):
        self.band = band

    def __getattr__(self, name):
        if name.startswith("__"):
            raise AttributeError(name)
        raise MissingBand(self.band)


# PARAMETERS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    return value


def _numbers(value, where, length=None, minimum=2):
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{where} is not a list")
    if length is not None and len(value) != length:
        raise ModelError(f"{where} holds {len(value)} values, not {length}")
    if len(value) < minimum:
        raise ModelError(f"{where} holds fewer than {minimum} values")
    return np.array([_number(item, f"{where}[{i}]") for i, item in enumerate(value)])


def _item(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a table")
    if key not in table:
        raise ModelError(f"{where} has no {key}")
    return table[key]


class Curve:
    """One band's tuning curve, monotone cubic through the benched points, tabulated finely over the
    pump window and held at the window's ends."""

    POINTS = 1201

    def __init__(self, vctrl, freq, window, where):
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError(f"{where}: vctrl must rise monotonically")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ModelError(f"{where}: frequency must be positive and rise with vctrl")
        low, high = window
        if low < vctrl[0] - 1e-9 or high > vctrl[-1] + 1e-9:
            raise ModelError(f"{where}: the sweep does not cover the pump window")
        self.vctrl, self.freq = vctrl, freq
        self.low, self.high = low, high
        spline = interpolate.PchipInterpolator(vctrl, freq)
        grid = np.linspace(low, high, self.POINTS)
        self.step = (high - low) / (self.POINTS - 1)
        self.table = [float(f) for f in spline(grid)]
        self.slopes = [float(k) for k in spline.derivative()(grid)]
        self.grid = grid

    def frequency(self, v):
        x = (min(max(v, self.low), self.high) - self.low) / self.step
        i = min(int(x), self.POINTS - 2)
        return self.table[i] + (x - i) * (self.table[i + 1] - self.table[i])

    def slope(self, v):
        """Local gain in Hz/V, zero outside the window."""
        if not self.low <= v <= self.high:
            return 0.0
        x = (v - self.low) / self.step
        i = min(int(x), self.POINTS - 2)
        return self.slopes[i] + (x - i) * (self.slopes[i + 1] - self.slopes[i])

    @property
    def reach(self):
        return self.table[0], self.table[-1]

    def voltage(self, f):
        """vctrl at which the band runs at f, inside the window."""
        bottom, top = self.reach
        if not bottom <= f <= top:
            raise ModelError(f"{f:.4g} Hz lies outside the band's reach {bottom:.4g} to {top:.4g} Hz")
        return float(np.interp(f, self.table, self.grid))


class Parameters:
    """Benched loop parameters at one corner, from the JSON form as a dict or a path."""

    def __init__(self, data):
        if isinstance(data, Parameters):
            data = data.data
        if isinstance(data, (str, Path)):
            try:
                data = json.loads(Path(data).read_text())
            except (OSError, ValueError) as error:
                raise ModelError(f"cannot read parameters from {data}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError("parameters must be a table")
        self.data = data
        self.source = str(_item(data, "source", "parameters"))
        self.corner = str(_item(data, "corner", "parameters"))
        self.wirex = _number(_item(data, "wirex", "parameters"), "wirex")
        self.fref = _number(_item(data, "fref_hz", "parameters"), "fref_hz")
        self.vdd = _number(_item(data, "vdd_v", "parameters"), "vdd_v")
        if self.fref <= 0 or self.vdd <= 0:
            raise ModelError("fref_hz and vdd_v must be positive")
        self.period = 1.0 / self.fref
        self.window = tuple(_numbers(_item(data, "window_v", "parameters"), "window_v", 2))
        if not 0 <= self.window[0] < self.window[1] <= self.vdd:
            raise ModelError("window_v must rise and lie within the supply")

        bands = _item(data, "bands", "parameters")
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ModelError(f"bands must hold {BANDS} curves")
        self.curves = []
        for b, band in enumerate(bands):
            if band is None:
                self.curves.append(Unbenched(b))
                continue
            where = f"bands[{b}]"
            vctrl = _numbers(_item(band, "vctrl_v", where), where + ".vctrl_v")
            freq = _numbers(_item(band, "freq_hz", where), where + ".freq_hz", len(vctrl))
            self.curves.append(Curve(vctrl, freq, self.window, where))

        pump = _item(data, "pump", "parameters")
        self.up = _numbers(_item(pump, "up_a", "pump"), "pump.up_a", CODES)
        self.dn = _numbers(_item(pump, "dn_a", "pump"), "pump.dn_a", CODES)
        if np.any(self.up <= 0) or np.any(self.dn <= 0):
            raise ModelError("pump currents must be positive")
        self.leakage = _number(_item(pump, "leakage_a", "pump"), "pump.leakage_a")
        self.offset = _number(_item(pump, "offset_s", "pump"), "pump.offset_s")

        loop_filter = _item(data, "filter", "parameters")
        self.r = _number(_item(loop_filter, "r_ohm", "filter"), "filter.r_ohm")
        self.c1 = _number(_item(loop_filter, "c1_f", "filter"), "filter.c1_f")
        self.c2 = _number(_item(loop_filter, "c2_f", "filter"), "filter.c2_f")
        if min(self.r, self.c1, self.c2) <= 0:
            raise ModelError("filter values must be positive")

        preset = _item(data, "preset", "parameters")
        self.taps = _numbers(_item(preset, "taps_v", "preset"), "preset.taps_v", TAPS)
        if np.any(np.diff(self.taps) <= 0):
            raise ModelError("preset.taps_v must rise with sel")
        self.settle = _number(_item(preset, "settle_s", "preset"), "preset.settle_s")
        if self.settle <= 0:
            raise ModelError("preset.settle_s must be positive")

        track = _item(preset, "track_taps_v", "preset")
        self.track_taps = {name: _number(_item(track, name, "preset.track_taps_v"), f"track_taps_v.{name}")
                           for name in TRACK_TAPS}
        if np.any(np.diff([self.track_taps[name] for name in TRACK_TAPS]) <= 0):
            raise ModelError("preset.track_taps_v must rise from t1 to t5")

        divider = _item(data, "divider", "parameters")
        self.spacing = _numbers(_item(divider, "spacing_s", "divider"), "divider.spacing_s", PHASES)

        self._read_fs(_item(data, "fs", "parameters"))
        self.mirror_tau = MIRROR_FILTER_S * (self.r / LOOP_R_OHM) * (self.c1 / LOOP_C1_F)
        self.centre = [curve if isinstance(curve, Unbenched) else curve.frequency(self.taps[SEARCH_SEL])
                       for curve in self.curves]

    def _read_fs(self, fs):
        bits = _number(_item(fs, "bits", "fs"), "fs.bits")
        mid = _number(_item(fs, "mid", "fs"), "fs.mid")
        if bits != FS_BITS or mid != FS_MID:
            raise ModelError(f"fs must have {FS_BITS} bits and its middle at {FS_MID}, not {bits:g} and {mid:g}")
        codes = _numbers(_item(fs, "codes", "fs"), "fs.codes", 3)
        freq = _numbers(_item(fs, "freq_hz", "fs"), "fs.freq_hz", 3)
        if codes[1] != FS_MID or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[2] > 2 ** FS_BITS - 1:
            raise ModelError(f"fs.codes must rise through {FS_MID} inside the code range")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ModelError("fs.freq_hz must be positive and rise with the code")
        if _item(fs, "monotonic", "fs") is not True:
            raise ModelError("fs.monotonic is not true, and the logic's fs steps rely on it")
        self.fs_band = int(_number(_item(fs, "band", "fs"), "fs.band"))
        self.fs_vctrl = _number(_item(fs, "vctrl_v", "fs"), "fs.vctrl_v")
        self.fs_step_pct = _number(_item(fs, "step_pct", "fs"), "fs.step_pct")
        self.fast_tau = _number(_item(fs, "fast_tau_s", "fs"), "fs.fast_tau_s")
        if self.fast_tau <= 0 or self.fs_step_pct <= 0:
            raise ModelError("fs.fast_tau_s and fs.step_pct must be positive")

        # Quadratic through the three codes. Beyond them the ratio follows the DAC's units as a
        # power law that meets the end slope, because the ring's frequency grows as a power of its
        # current, and a straight line would run below zero long before code 0.
        ratio = freq / freq[1]
        quadratic = np.polyfit(codes, ratio, 2)
        slope = np.polyder(quadratic)
        table = []
        for code in range(2 ** FS_BITS):
            if codes[0] <= code <= codes[2]:
                table.append(float(np.polyval(quadratic, code)))
                continue
            end = int(codes[0] if code < codes[0] else codes[2])
            units = dac_units(end)
            per_code = (dac_units(min(end + 1, FS_TOP)) - dac_units(max(end - 1, 0))) / 2
            at_end = float(np.polyval(quadratic, end))
            exponent = float(np.polyval(slope, end)) * units / (at_end * per_code)
            table.append(at_end * (dac_units(code) / units) ** exponent)
        table = [value / table[FS_MID] for value in table]
        if np.any(np.diff(table) <= 0) or table[0] <= 0:
            raise ModelError("fs.freq_hz gives a ratio that does not rise over every code")
        self.fs_table = table

    def fs_ratio(self, fs):
        """Ring frequency at the centre tap against fs at FS_MID."""
        return self.fs_table[fs]

    def fs_offset(self, band, fs):
        """Frequency that code fs adds to a band against fs at FS_MID. The DAC adds a current that does
        not depend on vctrl, so the offset is the same across the window."""
        return self.centre_frequency(band) * (self.fs_ratio(fs) - 1.0)

    def frequency(self, band, vctrl, fs=FS_MID):
        """Settled ring frequency."""
        return self.curves[band].frequency(vctrl) + self.fs_offset(band, fs)

    def centre_frequency(self, band):
        centre = self.centre[band]
        if isinstance(centre, Unbenched):
            raise MissingBand(band)
        return centre

    def comparators(self, vz):
        """vcmp outputs for vz: above tap 4, below tap 2, outside taps 1 to 5."""
        taps = self.track_taps
        return {"above": int(vz > taps["t4"]), "below": int(vz < taps["t2"]),
                "outside": int(vz < taps["t1"] or vz > taps["t5"])}

    def icp(self, code):
        return 0.5 * (self.up[code] + self.dn[code])

    def phase_offsets(self):
        """Delay of each divide-by-4 phase's edges, from spacing_s[k], the error of the interval
        from phase k to phase k + 1. The mean spacing is a period error and is dropped, and the
        delays are shifted to be zero or positive."""
        error = self.spacing - np.mean(self.spacing)
        offsets = np.concatenate([[0.0], np.cumsum(error[:-1])])
        return [float(x) for x in offsets - np.min(offsets)]

    def lock_voltage(self, band, n, fs=FS_MID):
        return self.curves[band].voltage(n * self.fref - self.fs_offset(band, fs))

    def static_error(self, code):
        """Phase error at which the pump's net charge per cycle cancels the leakage."""
        current = self.dn[code] if self.leakage > 0 else self.up[code]
        return self.offset - self.leakage * self.period / current


def load(source):
    return source if isinstance(source, Parameters) else Parameters(source)


def _time_constant(value, where):
    value = _number(value, where)
    if value <= 0:
        raise ModelError(f"{where} must be positive, not {value:g}")
    return value


# TRIM RULE

def _integers(*values):
    for value in values:
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"counts and modulus must be integers, not {value!r}")
    return tuple(int(value) for value in values)


def trim_units(count_low, count_high, n):
    """Pump units that the trim rule asks for before it rounds and clamps them (infinite for a
    count difference of zero or less)."""
    difference = count_high - count_low
    return n * TRIM_CONSTANT / (TRIM_SCALE * difference) if difference > 0 else math.inf


def trim_code(count_low, count_high, n):
    """Pump code from the 64-cycle ck4 counts at sel 1 and sel 5: units = 8 + code, the value of
    n * TRIM_CONSTANT / (16 * (count_high - count_low)) rounded half up, clamped to 0..15 with
    saturated set. A count difference of zero or less gives code 15, saturated."""
    count_low, count_high, n = _integers(count_low, count_high, n)
    difference = count_high - count_low
    if difference <= 0:
        return CODES - 1, True
    units = (2 * n * TRIM_CONSTANT + TRIM_SCALE * difference) // (2 * TRIM_SCALE * difference)
    code = units - BASE_UNITS
    if code < 0:
        return 0, True
    if code > CODES - 1:
        return CODES - 1, True
    return code, False


def fit_trim_constant(params, n=30, crossover_hz=6e6):
    """TRIM_CONSTANT that puts this corner's loop at the given crossover at modulus n, for setting
    the constant again from the benched typical corner."""
    params = load(params)
    calibration = calibrate(params, n)
    band = calibration.band
    curve = params.curves[band]
    low, high = (curve.frequency(params.taps[s]) for s in TRIM_SELS)
    difference = TRIM_WINDOW / 4 * (high - low) / params.fref
    kvco = curve.slope(params.lock_voltage(band, n, calibration.fs))
    unit = float(np.mean((params.up + params.dn) / 2 / (BASE_UNITS + np.arange(CODES))))

    def excess(units):
        return crossover(units * unit, kvco, n, params.r, params.c1, params.c2, params.fref) - crossover_hz

    try:
        units = optimize.brentq(excess, 0.1, 1000.0)
    except ValueError as error:
        raise ModelError(f"no pump current gives {crossover_hz:g} Hz of crossover") from error
    return TRIM_SCALE * units * difference / n


# CONTROLS AND CYCLES

def modulus(m3, m2, div):
    return N_MIN + 8 * int(m3) + 4 * int(m2) + int(div)


@dataclass(frozen=True)
class Controls:
    en_bias: int = 0
    en_cp: int = 0
    en_vco: int = 0
    en_pre: int = 0
    fast: int = 0
    sel: int = SEARCH_SEL
    band: int = 0
    code: int = 0
    fs: int = FS_MID
    n: int = N_MIN
    pfd_rst: int = 1
    gate: int = 0

    def checked(self):
        """The same controls as plain integers, or ModelError when one is missing or out of range."""
        values = {}
        for name, top in FIELDS:
            value = getattr(self, name)
            try:
                value = operator.index(value)
            except TypeError:
                raise ModelError(f"{name} must be an integer, not {value!r}") from None
            low = N_MIN if name == "n" else 0
            if not low <= value <= top:
                raise ModelError(f"{name} must lie from {low} to {top}, not {value}")
            values[name] = value
        return Controls(**values)


FIELDS = (("en_bias", 1), ("en_cp", 1), ("en_vco", 1), ("en_pre", 1), ("fast", 1), ("sel", TAPS - 1),
          ("band", BANDS - 1), ("code", CODES - 1), ("fs", 2 ** FS_BITS - 1), ("n", 31), ("pfd_rst", 1),
          ("gate", 1))


@dataclass(frozen=True)
class Cycle:
    fdiv_rise: tuple
    fdiv_fall: tuple
    ck4_rise: tuple
    vctrl_v: float
    frequency_hz: float
    phase_error_s: float
    clk_out_running: bool


# PLANT

class Plant:
    """The analog loop as the logic sees it, one reference period a call.

    The pump, filter, oscillator and divider are integrated edge by edge: between events the filter
    (R from vctrl to vz, C1 on vz, C2 on vctrl) is solved exactly for the constant pump current,
    and the oscillator phase, counted in oscillator cycles, advances by the benched curve of the
    band at the segment's mean vctrl. Divider edges fall where that phase reaches whole cycles, each
    delayed by its divide-by-4 phase's spacing error. The PFD is tri-state without dead zone, and
    its static offset is a pump pulse of the code's current and of length |offset_s| at each reset,
    pulling down when offset_s is positive, so a positive offset_s makes fdiv lag in lock. A new
    modulus is taken at the next fdiv falling edge, n // 2 oscillator cycles after a rising edge,
    and sets the length of the period that holds that falling edge. The ring's fixed share and the
    fs DAC's current follow the bias and the code through the mirror line, a first-order lag of
    fs.fast_tau_s while fast is high and of the line's own filter after (mirror_tau_s where given,
    otherwise the filter's values scaled from MIRROR_FILTER_S)."""

    def __init__(self, params, seed=1, mirror_tau_s=None):
        self.params = load(params)
        self.random = np.random.default_rng(seed)
        self.mirror_tau_s = None if mirror_tau_s is None else _time_constant(mirror_tau_s, "mirror_tau_s")
        p = self.params
        self.period = p.period
        self.offsets = p.phase_offsets()
        self.vctrl = self.vz = float(p.taps[SEARCH_SEL])
        self.mirror = 0.0
        self.fs_level = 0.0  # lagged fs ratio less one
        self._fs_middle = 0.0
        self.theta = float(self.random.uniform(0.0, 1.0))
        self.up = self.dn = False
        self.events = []  # (time, kind) due in this period or later
        self.pulse_current = 0.0
        self.last_rise = 0.0
        self.next_rise = None
        self.next_fall = 8.0
        self.last_ck4 = 0.0
        self.next_ck4 = 4.0
        self.n_active = N_MIN
        self.carried = {"rise": [], "fall": [], "ck4": []}
        self.previous_rise = None

    # Filter segments

    def _segment(self, current, preset_tap):
        """Functions giving vctrl, vz and the mean vctrl a time dt into a segment."""
        p = self.params
        v0, z0 = self.vctrl, self.vz
        if preset_tap is not None:
            tau = p.settle

            def state(dt):
                decay = math.exp(-dt / tau)
                return preset_tap + (v0 - preset_tap) * decay, preset_tap + (z0 - preset_tap) * decay

            def mean(dt):
                if dt <= 0:
                    return v0
                return preset_tap + (v0 - preset_tap) * tau * -math.expm1(-dt / tau) / dt

            return state, mean

        total = p.c1 + p.c2
        rate = (1.0 / p.c1 + 1.0 / p.c2) / p.r
        charge = p.c2 * v0 + p.c1 * z0
        final = current / (p.c2 * rate)
        start = v0 - z0 - final

        def state(dt):
            q = charge + current * dt
            d = final + start * math.exp(-rate * dt)
            return (q + p.c1 * d) / total, (q - p.c2 * d) / total

        def mean(dt):
            if dt <= 0:
                return v0
            q = charge + 0.5 * current * dt
            d = final + start * -math.expm1(-rate * dt) / (rate * dt)
            return (q + p.c1 * d) / total

        return state, mean

    # Divider targets

    def _targets(self):
        found = [(self.next_ck4, 1, "ck4")]
        if self.next_rise is not None:
            found.append((self.next_rise, 0, "rise"))
        if self.next_fall is not None:
            found.append((self.next_fall, 2, "fall"))
        return min(found)

    def _ck4_after(self, theta):
        if self.next_rise is not None and self.next_rise - theta < 8:
            return self.next_rise
        return theta + 4.0

    def _edge(self, kind, theta, time, controls, edges):
        time += self.offsets[int(round(theta)) % PHASES]
        edges[kind].append(time)
        if kind == "rise":
            self.events.append((time, "fdiv"))
            self.last_rise = theta
            self.next_rise = None
            self.next_fall = theta + self.n_active // 2
        elif kind == "fall":
            self.n_active = int(controls.n)
            self.next_fall = None
            self.next_rise = self.last_rise + self.n_active
            self.next_ck4 = self._ck4_after(self.last_ck4)
        else:
            self.last_ck4 = theta
            self.next_ck4 = self._ck4_after(theta)
        return time

    # PFD

    def _pfd(self, kind, time, controls):
        if kind == "pulse":
            self.pulse_current = 0.0
            return
        if not self._pump_on(controls):
            self.up = self.dn = False
            return
        if kind == "ref":
            if self.dn:
                self.dn = False
                self._offset_pulse(time, controls)
            else:
                self.up = True
        elif kind == "fdiv":
            if self.up:
                self.up = False
                self._offset_pulse(time, controls)
            else:
                self.dn = True

    def _offset_pulse(self, time, controls):
        offset = self.params.offset
        if offset == 0:
            return
        self.pulse_current = -math.copysign(self.params.icp(controls.code), offset)
        self.events.append((time + abs(offset), "pulse"))

    def _pump_on(self, controls):
        return bool(controls.en_cp and controls.en_bias and not controls.pfd_rst)

    def _current(self, controls):
        p = self.params
        current = p.leakage
        if self._pump_on(controls):
            if self.up:
                current += p.up[controls.code]
            if self.dn:
                current -= p.dn[controls.code]
            current += self.pulse_current
        return current

    # Time steps

    def _advance(self, controls, start, stop, share, edges):
        p = self.params
        running = bool(controls.en_vco and controls.en_bias)
        curve = p.curves[controls.band]
        added = p.centre_frequency(controls.band) * self._fs_middle if running else 0.0
        preset_tap = float(p.taps[controls.sel]) if controls.en_pre and controls.en_bias else None
        step = self.period / STEPS_PER_PERIOD
        t = start
        while t < stop - 1e-18:
            due = [time for time, _ in self.events if time < stop]
            t_end = max(min([t + step, stop] + due), t)
            state, mean = self._segment(self._current(controls), preset_tap)
            theta0 = self.theta

            def theta_at(dt):
                return theta0 + dt * (share * curve.frequency(mean(dt)) + added) if running else theta0

            theta_end = theta_at(t_end - t)
            while running:
                target, _, kind = self._targets()
                if target > theta_end:
                    break
                if target < theta0 - 1e-6:
                    raise ModelError(f"divider {kind} edge at {target} cycles lies behind the oscillator phase")
                dt = self._solve(theta_at, state, curve, share, added, target, theta0, theta_end, t_end - t)
                time = self._edge(kind, target, t + dt, controls, edges)
                if kind == "rise" and time < t_end:
                    t_end = max(time, t + dt)
                    theta_end = theta_at(t_end - t)

            self.vctrl, self.vz = (min(max(v, 0.0), p.vdd) for v in state(t_end - t))
            self.theta = theta_end
            t = t_end
            for event in sorted(e for e in self.events if e[0] <= t + 1e-18):
                self.events.remove(event)
                self._pfd(event[1], event[0], controls)

    @staticmethod
    def _solve(theta_at, state, curve, share, added, target, theta0, theta_end, span):
        dt = span * (target - theta0) / (theta_end - theta0) if theta_end > theta0 else span
        low, high = 0.0, span
        for _ in range(6):
            error = theta_at(dt) - target
            if error > 0:
                high = dt
            else:
                low = dt
            rate = share * curve.frequency(state(dt)[0]) + added
            dt = dt - error / rate if rate > 0 else 0.5 * (low + high)
            if not low <= dt <= high:
                dt = 0.5 * (low + high)
            if abs(error) < 1e-9:
                break
        return min(max(dt, 0.0), span)

    def _share(self, controls):
        """Ring current share for this period from the mirror line's state in its middle, which
        also sets the fs DAC's added frequency for the period."""
        if not controls.en_bias:
            self.mirror = self.fs_level = 0.0
            self._fs_middle = 0.0
            return 0.0
        p = self.params
        if controls.fast:
            tau = p.fast_tau
        else:
            tau = p.mirror_tau if self.mirror_tau_s is None else self.mirror_tau_s
        half, whole = math.exp(-0.5 * self.period / tau), math.exp(-self.period / tau)
        goal = p.fs_ratio(controls.fs) - 1.0
        middle = 1.0 - (1.0 - self.mirror) * half
        self._fs_middle = goal + (self.fs_level - goal) * half
        self.mirror = 1.0 - (1.0 - self.mirror) * whole
        self.fs_level = goal + (self.fs_level - goal) * whole
        return 1.0 - FIXED_SHARE * (1.0 - middle)

    def comparators(self):
        """vcmp outputs for vz at this reference edge, which the logic reads one period later."""
        return self.params.comparators(self.vz)

    def cycle(self, controls):
        controls = controls.checked()
        T = self.period
        edges = {kind: [time - T for time in self.carried[kind]] for kind in self.carried}
        self.events = [(time - T, kind) for time, kind in self.events]
        if not self._pump_on(controls):
            self.up = self.dn = False
            self.pulse_current = 0.0
            self.events = [e for e in self.events if e[1] != "pulse"]

        share = self._share(controls)
        theta_start = self.theta
        for event in sorted(e for e in self.events if e[0] <= 0):
            self.events.remove(event)
            self._pfd(event[1], 0.0, controls)
        self._pfd("ref", 0.0, controls)
        self._advance(controls, 0.0, T, share, edges)
        return self._finish(controls, edges, theta_start)

    def _finish(self, controls, edges, theta_start):
        T = self.period
        inside = {kind: tuple(t for t in times if t < T) for kind, times in edges.items()}
        self.carried = {kind: [t for t in times if t >= T] for kind, times in edges.items()}

        error = math.nan
        if self._pump_on(controls):
            candidates = list(inside["rise"][:1])
            if self.previous_rise is not None:
                candidates.append(self.previous_rise - T)
            if candidates:
                error = min(candidates, key=abs)
        self.previous_rise = inside["rise"][-1] if inside["rise"] else None

        running = bool(controls.en_vco and controls.en_bias)
        return Cycle(fdiv_rise=inside["rise"], fdiv_fall=inside["fall"], ck4_rise=inside["ck4"],
                     vctrl_v=float(self.vctrl), frequency_hz=(self.theta - theta_start) / T,
                     phase_error_s=error, clk_out_running=bool(controls.gate and running))

    def place_in_lock(self, controls, error_s, vctrl_offset_v=0.0):
        """Settle the plant as if locked at the controls' band and modulus, vctrl and vz at the lock
        voltage plus vctrl_offset_v, with the next fdiv edge error_s after the next reference edge
        (negative: before it). Half a period is run before that edge with the controls given, so a
        leading edge already has the pump acting."""
        controls = controls.checked()
        p = self.params
        T = self.period
        if not abs(error_s) < T / 2:
            raise ModelError("the placed phase error must be within half a reference period")
        n = int(controls.n)
        self.vctrl = self.vz = p.lock_voltage(controls.band, n, controls.fs) + vctrl_offset_v
        frequency = p.frequency(controls.band, self.vctrl, controls.fs)
        self.mirror = 1.0
        self.fs_level = self._fs_middle = p.fs_ratio(controls.fs) - 1.0
        self.up = self.dn = False
        self.events, self.pulse_current = [], 0.0
        self.carried = {"rise": [], "fall": [], "ck4": []}
        self.previous_rise = None

        rise = 4.0 * n
        self.n_active = n
        self.last_rise = rise - n
        self.next_rise = rise
        self.next_fall = None
        self.theta = rise - frequency * (T / 2 + error_s - self.offsets[int(rise) % PHASES])
        self.last_ck4 = max(self.last_rise + 4 * m for m in range(n // 4) if self.last_rise + 4 * m <= self.theta)
        self.next_ck4 = self._ck4_after(self.last_ck4)

        edges = {"rise": [], "fall": [], "ck4": []}
        self._advance(controls, T / 2, T, 1.0, edges)
        self._finish(controls, edges, self.theta)


# CALIBRATION

@dataclass(frozen=True)
class Calibration:
    band: int
    code: int
    saturated: bool
    sel: int
    count_low: int
    count_high: int
    search_counts: dict
    cal_fail: bool
    in_window: bool
    fs: int
    coarse_fs: int
    coarse_counts: tuple  # band 15 and band 0 at FS_MID
    fine_counts: tuple    # the kept band before and, where fs moved, after the fine step
    peak_hz: float        # highest ring frequency that a count of this calibration drove


def search_band(count, n):
    """Band search as the logic does it, given count(band), the ck4 count in a 32-cycle window at
    the search tap: four binary decisions against 8 n (a band counting low keeps its bit), then the
    nearer of the result and the band above it, the lower band on a tie. Returns the band, the
    counts taken and whether the target lies beyond the bands' reach."""
    target = SEARCH_WINDOW // 4 * n
    counts = {}
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counts[trial] = count(trial)
        if counts[trial] < target:
            band = trial
    if band not in counts:
        counts[band] = count(band)
    chosen = band
    if band + 1 < BANDS and counts[band] < target:
        above = counts[band + 1]
        if above - target < target - counts[band]:
            chosen = band + 1
    beyond = (band == 0 and counts[0] > target) or (band == BANDS - 1 and counts[band] < target)
    return chosen, counts, beyond


def window_count(params, band, vctrl, cycles, fs=FS_MID):
    """ck4 edges in a window of reference cycles with vctrl and fs held."""
    return int(math.floor(cycles * params.frequency(band, vctrl, fs) / (4 * params.fref)))


# FS STEPS

def fs_steps(small, large, limit):
    """Steps of 1.196 % that take small up to large or beyond, at most limit, in the logic's
    integer arithmetic."""
    small, large, limit = _integers(small, large, limit)
    value, goal, steps = small << STEP_FRACTION_BITS, large << STEP_FRACTION_BITS, 0
    while value < goal and steps < limit:
        value += (value * STEP_NUMERATOR) >> STEP_SHIFT
        steps += 1
    return steps


def half_step_below(count):
    return count - ((count * HALF_STEP_NUMERATOR) >> STEP_SHIFT)


def coarse_fs(count_top, count_bottom, n):
    """fs after the coarse step, from the 32-cycle counts of bands 15 and 0 at the centre tap with
    fs at FS_MID: raised until band 15 lies 1/32 above the target 8 n, or lowered until band 0 lies
    1/32 below it, and left at FS_MID when the target is inside."""
    count_top, count_bottom, n = _integers(count_top, count_bottom, n)
    target = COARSE_WINDOW // 4 * n
    high, low = target + (target >> COARSE_MARGIN_SHIFT), target - (target >> COARSE_MARGIN_SHIFT)
    if count_top < high:
        return FS_MID + fs_steps(count_top, high, 2 ** FS_BITS - 1 - FS_MID)
    if count_bottom > low:
        return FS_MID - fs_steps(low, count_bottom, FS_MID)
    return FS_MID


def fine_fs(count, n, fs, limit=2 ** FS_BITS):
    """fs that brings the 64-cycle count of the kept band at the centre tap to within half a step
    of the target 16 n, with at most limit steps."""
    count, n, fs = _integers(count, n, fs)
    target = FINE_WINDOW // 4 * n
    if count < target:
        return fs + fs_steps(count, half_step_below(target), min(limit, 2 ** FS_BITS - 1 - fs))
    return fs - fs_steps(target, half_step_below(count), min(limit, fs))


def calibrate(params, n):
    """Coarse fs, band, code and fine fs as the logic finds them, with counts taken from the
    settled curves at the taps (coarse fs, band search and fine fs at sel 3, trim at sel 1 and
    sel 5). The loop closes at the centre tap."""
    params = load(params)
    centre = params.taps[SEARCH_SEL]
    windows = []

    def count(band, vctrl, cycles, fs):
        windows.append(params.frequency(band, vctrl, fs))
        return window_count(params, band, vctrl, cycles, fs)

    coarse = (count(BANDS - 1, centre, COARSE_WINDOW, FS_MID), count(0, centre, COARSE_WINDOW, FS_MID))
    fs = coarse_fs(*coarse, n)
    band, counts, beyond = search_band(lambda b: count(b, centre, SEARCH_WINDOW, fs), n)
    low, high = (count(band, params.taps[s], TRIM_WINDOW, fs) for s in TRIM_SELS)
    code, saturated = trim_code(low, high, n)

    fine = [count(band, centre, FINE_WINDOW, fs)]
    stepped = fine_fs(fine[0], n, fs)
    if stepped != fs:
        fine.append(count(band, centre, FINE_WINDOW, stepped))
        stepped = fine_fs(fine[1], n, stepped, limit=1)

    bottom, top = params.curves[band].reach
    added = params.fs_offset(band, stepped)
    return Calibration(band=band, code=code, saturated=saturated, sel=SEARCH_SEL, count_low=low,
                       count_high=high, search_counts=counts, cal_fail=saturated or beyond,
                       in_window=bottom <= n * params.fref - added <= top, fs=stepped, coarse_fs=fs,
                       coarse_counts=coarse, fine_counts=tuple(fine), peak_hz=max(windows))


# LINEAR LOOP

def impedance(s, r, c1, c2):
    """Filter impedance at vctrl: R in series with C1, C2 across."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2, fref=None):
    """G(j 2 pi f) = (Icp / 2 pi) (2 pi Kvco) Z / (N s) with Kvco in Hz/V, times exp(-s T/2) for
    the reference sampling unless fref is None. The pump gives Icp / 2 pi per radian of reference
    phase, so the two factors of 2 pi cancel."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp * kvco * impedance(s, r, c1, c2) / (n * s)
    if fref is not None:
        gain = gain * np.exp(-s / (2 * fref))
    return gain


def crossover(icp, kvco, n, r, c1, c2, fref=None):
    def excess(log_f):
        return math.log(abs(open_loop(math.exp(log_f), icp, kvco, n, r, c1, c2, fref)))

    return math.exp(optimize.brentq(excess, math.log(1.0), math.log(1e12)))


@dataclass(frozen=True)
class LoopFigures:
    crossover_hz: float
    margin_deg: float
    bandwidth_hz: float


def loop_figures(icp, kvco, n, r, c1, c2, fref=None):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the linear loop."""
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r", r), ("c1", c1), ("c2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite")
    fc = crossover(icp, kvco, n, r, c1, c2, fref)
    margin = 180.0 + math.degrees(np.angle(open_loop(fc, icp, kvco, n, r, c1, c2, fref)))

    def closed(f):
        g = open_loop(f, icp, kvco, n, r, c1, c2, fref)
        return np.abs(g / (1 + g))

    top = fc * 100 if fref is None else min(fc * 100, fref / 2)
    grid = np.geomspace(fc / 100, top, 4000)
    below = np.nonzero(closed(grid) >= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[-1] == grid.size - 1:
        raise ModelError("no closed-loop -3 dB point below half the reference")
    k = below[-1]
    bandwidth = optimize.brentq(lambda f: float(closed(f)) - 1 / math.sqrt(2), grid[k], grid[k + 1])
    return LoopFigures(crossover_hz=fc, margin_deg=margin, bandwidth_hz=bandwidth)


def pick_worst(results, key, highest):
    """The entry of results whose key is highest (or lowest); the first one on a tie."""
    worst = None
    for entry in results:
        if worst is None or (entry[key] > worst[key] if highest else entry[key] < worst[key]):
            worst = entry
    return worst


def loop_rows(params, resistor_tracks=False, passive_scale=(1.0, 1.0)):
    """Bandwidth and margin rows, worst over N = 16 to 30 (band and code from calibrate, Kvco the
    local slope at the lock point) and over all 27 combinations of R, C1 and C2 at -20 %, nominal
    and +20 %, the code held at its trimmed value. With resistor_tracks, Icp moves against R,
    because the bias current and the trim taps follow a spread shared by every resistor of the
    filter's kind and so hold Icp R. passive_scale is the (R, C) spread at which the parameters
    were benched: the sweep is taken about the nominal values, so that a corner's own spread is
    one point of it and is not applied twice. Moduli that no band reaches are listed and left
    out."""
    params = load(params)
    r_scale, c_scale = passive_scale
    if r_scale <= 0 or c_scale <= 0:
        raise ModelError("passive_scale must be positive")
    results, unreached = [], []
    for n in range(N_MIN, N_MAX + 1):
        cal = calibrate(params, n)
        if not cal.in_window:
            unreached.append(n)
            continue
        kvco = params.curves[cal.band].slope(params.lock_voltage(cal.band, n, cal.fs))
        for dr in SPREADS:
            r = params.r / r_scale * (1 + dr)
            icp = params.icp(cal.code) * params.r / r if resistor_tracks else params.icp(cal.code)
            for dc1 in SPREADS:
                for dc2 in SPREADS:
                    figures = loop_figures(icp, kvco, n, r, params.c1 / c_scale * (1 + dc1),
                                           params.c2 / c_scale * (1 + dc2), params.fref)
                    results.append({"n": n, "band": cal.band, "code": cal.code, "spread": (dr, dc1, dc2),
                                    "kvco": kvco, "bw": figures.bandwidth_hz, "pm": figures.margin_deg,
                                    "fc": figures.crossover_hz})
    if not results:
        raise ModelError("no modulus from 16 to 30 has a band that reaches it")
    low = pick_worst(results, "bw", False)
    high = pick_worst(results, "bw", True)
    margin = pick_worst(results, "pm", False)
    return {"bw_min_mhz": low["bw"] / 1e6, "bw_max_mhz": high["bw"] / 1e6, "pm_min_deg": margin["pm"],
            "bw_min_case": low, "bw_max_case": high, "pm_min_case": margin, "unreached": unreached}


def linear_phase_step(icp, kvco, n, r, c1, c2, fref, step_s, cycles):
    """Phase error at each reference edge after a divider phase step, from the linear loop:
    step / (1 + G(s)), with the sampling delay as a second-order Pade approximation."""
    total = c1 + c2
    tau_z, tau_p = r * c1, r * c1 * c2 / total
    gain = icp * kvco / (n * total)
    delay = 1 / (2 * fref)
    pade_num = [delay ** 2 / 12, -delay / 2, 1.0]
    pade_den = [delay ** 2 / 12, delay / 2, 1.0]
    numerator = gain * np.polymul([tau_z, 1], pade_num)
    denominator = np.polymul([tau_p, 1, 0, 0], pade_den)
    closed_den = np.polyadd(denominator, numerator)
    times = np.arange(cycles) / fref
    _, response = signal.step((denominator, closed_den), T=times)
    return step_s * response


# PHASE STEP

def phase_step(params, band, code, n, step_s, cycles, seed=1, vctrl_offset_v=0.0, fs=FS_MID):
    """Phase error at each of `cycles` reference edges, fdiv edge minus reference edge in seconds
    (positive when fdiv lags), for a loop started in lock at band, code and modulus n with vctrl
    at its lock value and the first fdiv edge step_s later than the static error puts it. The
    returned errors include the static error of the pump's offset and leakage. A frequency step
    starts vctrl and vz vctrl_offset_v away from the lock value."""
    params = load(params)
    controls = Controls(en_bias=1, en_cp=1, en_vco=1, en_pre=0, fast=0, sel=SEARCH_SEL, band=band,
                        code=code, fs=fs, n=n, pfd_rst=0, gate=1).checked()
    plant = Plant(params, seed=seed)
    plant.place_in_lock(controls, params.static_error(code) + step_s, vctrl_offset_v)
    return np.array([plant.cycle(controls).phase_error_s for _ in range(int(cycles))])


def linear_step(params, band, code, n, step_s, cycles, fs=FS_MID):
    """The same step from the linear loop at the lock point's local Kvco, static error excluded."""
    params = load(params)
    kvco = params.curves[band].slope(params.lock_voltage(band, n, fs))
    return linear_phase_step(params.icp(code), kvco, n, params.r, params.c1, params.c2, params.fref,
                             step_s, cycles)


# CALIBRATION AND LOCK SEQUENCE

BIAS_FAST_CYCLES = 64
BIAS_WAIT_CYCLES = 1024
COARSE_LEAD_CYCLES = 96  # coarse fs starts this far before the wait ends
PRESET_CYCLES = 40
SWITCH_CYCLES = 4  # band change and count synchroniser before each search window
CLOSE_CYCLES = 4
LOCK_WINDOW = 64
LOCK_WINDOWS = 2


@dataclass
class LockRun:
    calibration: Calibration
    locked: bool
    lock_time_s: float
    start_cycle: int
    trace: dict


def run_lock(params, n, seed=1, limit=4000):
    """Start-up, calibration and lock of the plant driven by a plain reference sequence, with fast
    high until the loop closes and the lock time counted from the preset to the search tap until
    the lock flag. Lock needs exact counts and vz inside taps 1 and 5. The trace holds per-cycle
    vctrl, frequency and phase error."""
    params = load(params)
    if not N_MIN <= n <= N_MAX:
        raise ModelError(f"modulus {n} outside {N_MIN} to {N_MAX}")
    plant = Plant(params, seed=seed)
    trace = {"vctrl_v": [], "frequency_hz": [], "phase_error_s": [], "fdiv_rise": [], "outside": []}

    def run(controls, cycles):
        ck4 = 0
        for _ in range(cycles):
            trace["outside"].append(plant.comparators()["outside"])
            cycle = plant.cycle(controls)
            ck4 += len(cycle.ck4_rise)
            trace["vctrl_v"].append(cycle.vctrl_v)
            trace["frequency_hz"].append(cycle.frequency_hz)
            trace["phase_error_s"].append(cycle.phase_error_s)
            trace["fdiv_rise"].append(cycle.fdiv_rise)
        return ck4

    def held(band, sel=SEARCH_SEL, fs=FS_MID, code=0, n=N_MIN):
        return Controls(en_bias=1, en_vco=1, en_pre=1, fast=1, sel=sel, band=band, code=code, fs=fs, n=n)

    # Bias, wait and coarse fs
    run(Controls(en_bias=1, fast=1, n=N_MIN), BIAS_FAST_CYCLES + BIAS_WAIT_CYCLES - COARSE_LEAD_CYCLES)
    run(held(BANDS - 1), PRESET_CYCLES)
    coarse = []
    for band in (BANDS - 1, 0):
        run(held(band), SWITCH_CYCLES)
        coarse.append(run(held(band), COARSE_WINDOW))
    fs = coarse_fs(*coarse, n)
    run(held(0, fs=fs), FS_SETTLE_CYCLES)
    start = len(trace["vctrl_v"])

    # Band search
    run(held(8, fs=fs), PRESET_CYCLES)

    def search_count(band):
        run(held(band, fs=fs), SWITCH_CYCLES)
        return run(held(band, fs=fs), SEARCH_WINDOW)

    band, counts, beyond = search_band(search_count, n)
    run(held(band, fs=fs), (SWITCH_CYCLES + SEARCH_WINDOW) * (SEARCH_WINDOWS - len(counts)))

    # Gain trim
    trim = []
    for sel in TRIM_SELS:
        run(held(band, sel, fs), PRESET_CYCLES)
        trim.append(run(held(band, sel, fs), TRIM_WINDOW))
    code, saturated = trim_code(trim[0], trim[1], n)

    # Fine fs
    run(held(band, fs=fs, code=code), PRESET_CYCLES)
    fine = [run(held(band, fs=fs, code=code), FINE_WINDOW)]
    stepped = fine_fs(fine[0], n, fs)
    if stepped != fs:
        run(held(band, fs=stepped, code=code), FS_SETTLE_CYCLES)
        fine.append(run(held(band, fs=stepped, code=code), FINE_WINDOW))
        checked = fine_fs(fine[1], n, stepped, limit=1)
        if checked != stepped:
            stepped = checked
            run(held(band, fs=stepped, code=code), FS_SETTLE_CYCLES)

    bottom, top = params.curves[band].reach
    added = params.fs_offset(band, stepped)
    calibration = Calibration(band=band, code=code, saturated=saturated, sel=SEARCH_SEL, count_low=trim[0],
                              count_high=trim[1], search_counts=counts, cal_fail=saturated or beyond,
                              in_window=bottom <= n * params.fref - added <= top, fs=stepped,
                              coarse_fs=fs, coarse_counts=tuple(coarse), fine_counts=tuple(fine),
                              peak_hz=max(trace["frequency_hz"]))

    # Close the loop
    run(held(band, fs=stepped, code=code, n=n), CLOSE_CYCLES)
    closed = Controls(en_bias=1, en_cp=1, en_vco=1, en_pre=0, sel=SEARCH_SEL, band=band, code=code,
                      fs=stepped, n=n, pfd_rst=0)

    # Lock detect, windows between reference falling edges
    half = params.period / 2
    count, length, exact, opened, locked, inside = 0, 0, 0, False, False, True
    while not locked and len(trace["vctrl_v"]) - start < limit:
        run(closed, 1)
        rises = trace["fdiv_rise"][-1]
        early = sum(1 for t in rises if t < half)
        inside = inside and not trace["outside"][-1]
        if opened:
            count += early
            length += 1
            if length == LOCK_WINDOW:
                exact = exact + 1 if count == LOCK_WINDOW and inside else 0
                locked = exact >= LOCK_WINDOWS
                count, length, inside = 0, 0, True
        opened = True
        count += len(rises) - early

    cycles = len(trace["vctrl_v"]) - start
    return LockRun(calibration=calibration, locked=locked,
                   lock_time_s=cycles * params.period if locked else math.nan, start_cycle=start,
                   trace={key: (np.array(value) if key != "fdiv_rise" else value) for key, value in trace.items()})


# TRACKING

TRACK_SAMPLE_CYCLES = 256
TRACK_SPACING_CYCLES = 25_000
FS_TOP = 2 ** FS_BITS - 1
FS_STEP_SETTLE_CYCLES = 200
# The peak of a tracking step comes a few of the loop's time constants after the step (0.5 us at tt),
# long before the mirror line's ramp has faded, so 2 us covers it.
FS_STEP_CYCLES = 500


def _code(value, top, where):
    (value,) = _integers(value)
    if not 0 <= value <= top:
        raise ModelError(f"{where} must lie from 0 to {top}, not {value}")
    return value


def _flag(value, where):
    if isinstance(value, (bool, np.bool_)):
        return int(value)
    if value not in (0, 1) or isinstance(value, float):
        raise ModelError(f"{where} must be 0 or 1, not {value!r}")
    return int(value)


def dac_units(fs):
    """Units of the vco's fixed-share DAC at code fs: one a code up to the middle, two above it."""
    fs = _code(fs, FS_TOP, "fs")
    return fs + 1 if fs <= FS_MID else 2 * fs + 1 - FS_MID


def follow_code(code_ref, fs_ref, fs):
    """Pump code after tracking has moved fs from fs_ref, the code at closure being code_ref: 8 + code
    moved by a quarter of the DAC's change in units from fs_ref to fs, rounded half up and clamped
    to 0..15. The DAC follows the bias's temperature drift, but the benched Kvco falls by 20 to
    30 % from 0 to 105 C while Icp rises by about 40 %, so the loop gain moves by about a quarter
    of the DAC's ratio (drift bench)."""
    code_ref = _code(code_ref, CODES - 1, "code_ref")
    reference, units = dac_units(fs_ref), dac_units(fs)
    scaled = (2 * (BASE_UNITS + code_ref) * (3 * reference + units) + 4 * reference) // (8 * reference)
    return min(max(scaled - BASE_UNITS, 0), CODES - 1)


class Tracker:
    """The logic's tracking from loop closure, one call a vcmp sample with its cycle counted on the
    same clock as closure. Two successive samples above step fs up, two below step it down, no
    sooner than TRACK_SPACING_CYCLES after the last step or the closure. A step wanted past either
    end of fs sets track_limit and stops tracking both ways. The code follows fs after each step
    unless it was forced. steps holds (cycle, fs, code) after each step."""

    def __init__(self, fs, code, forced_code=False, closure=0):
        self.fs = self.fs_ref = _code(fs, FS_TOP, "fs")
        self.code = self.code_ref = _code(code, CODES - 1, "code")
        self.forced_code = bool(forced_code)
        (self.cycle,) = _integers(closure)
        self.last_step = self.cycle
        self.track_limit = False
        self.previous = None
        self.steps = []

    def sample(self, cycle, above, below):
        (cycle,) = _integers(cycle)
        if cycle < self.cycle:
            raise ModelError(f"sample at cycle {cycle} comes before cycle {self.cycle}")
        above, below = _flag(above, "above"), _flag(below, "below")
        if above and below:
            raise ModelError("vz cannot lie above tap 4 and below tap 2 at once")
        previous, self.previous = self.previous, (above, below)
        self.cycle = cycle
        if self.track_limit or previous is None:
            return 0
        wanted = 1 if above and previous[0] else -1 if below and previous[1] else 0
        if not wanted or cycle - self.last_step < TRACK_SPACING_CYCLES:
            return 0
        if self.fs + wanted not in range(FS_TOP + 1):
            self.track_limit = True
            return 0
        self.fs += wanted
        if not self.forced_code:
            self.code = follow_code(self.code_ref, self.fs_ref, self.fs)
        self.last_step = cycle
        self.steps.append((cycle, self.fs, self.code))
        return wanted


@dataclass(frozen=True)
class SlowState:
    vz: float
    comparators: dict
    reached: bool
    level: float  # the mirror line's lagged fs ratio less one


class SlowLoop:
    """The locked loop on a time scale far slower than its settling: vz sits where the band's curve
    plus the fs DAC's lagged share gives N fref exactly. params can be Parameters or anything with
    their curves, centre_frequency, fs_ratio, window, period and comparators (a drift blend), read
    afresh at each advance. Outside the window vz is held at the nearer end and reached is false."""

    def __init__(self, params, band, n, fs, mirror_tau_s):
        self.params = load(params) if isinstance(params, (dict, str, Path)) else params
        self.band = _code(band, BANDS - 1, "band")
        (self.n,) = _integers(n)
        if not N_MIN <= self.n <= N_MAX:
            raise ModelError(f"modulus {self.n} outside {N_MIN} to {N_MAX}")
        self.tau = _time_constant(mirror_tau_s, "mirror_tau_s")
        self.fs = _code(fs, FS_TOP, "fs")
        self.level = self.params.fs_ratio(self.fs) - 1.0
        self.cycle = 0
        self.state = self._settled()

    def advance(self, cycles, fs):
        """Move on by cycles reference periods with fs applied through them."""
        (cycles,) = _integers(cycles)
        if cycles < 0:
            raise ModelError(f"cannot advance by {cycles} cycles")
        self.fs = _code(fs, FS_TOP, "fs")
        p = self.params
        goal = p.fs_ratio(self.fs) - 1.0
        self.level = goal + (self.level - goal) * math.exp(-cycles * p.period / self.tau)
        self.cycle += cycles
        self.state = self._settled()
        return self.state

    def _settled(self):
        p = self.params
        curve = p.curves[self.band]
        target = self.n * p.fref - p.centre_frequency(self.band) * self.level
        low, high = p.window
        bottom, top = curve.frequency(low), curve.frequency(high)
        if target < bottom:
            vz, reached = low, False
        elif target > top:
            vz, reached = high, False
        else:
            vz = optimize.brentq(lambda v: curve.frequency(v) - target, low, high, xtol=1e-9)
            reached = True
        vz = float(vz)
        return SlowState(vz=vz, comparators=p.comparators(vz), reached=reached, level=float(self.level))


def fs_step_error(params, band, code, n, fs, mirror_tau_s, cycles=FS_STEP_CYCLES, seed=1):
    """Peak phase error in seconds of one tracking step of fs, to fs - 1 and to fs + 1 (the worse of
    the two), from lock in the edge-by-edge plant with the mirror line at mirror_tau_s, less the
    settled error before the step."""
    params = load(params)
    fs = _code(fs, FS_TOP, "fs")
    (cycles,) = _integers(cycles)
    if cycles < 1:
        raise ModelError("the step must be followed for a cycle or more")
    _time_constant(mirror_tau_s, "mirror_tau_s")
    controls = Controls(en_bias=1, en_cp=1, en_vco=1, sel=SEARCH_SEL, band=band, code=code, fs=fs, n=n,
                        pfd_rst=0, gate=1).checked()
    worst = 0.0
    for stepped in (fs - 1, fs + 1):
        if not 0 <= stepped <= FS_TOP:
            continue
        plant = Plant(params, seed=seed, mirror_tau_s=mirror_tau_s)
        plant.place_in_lock(controls, params.static_error(controls.code))
        for _ in range(FS_STEP_SETTLE_CYCLES):
            before = plant.cycle(controls).phase_error_s
        moved = replace(controls, fs=stepped)
        errors = np.array([plant.cycle(moved).phase_error_s for _ in range(cycles)])
        if not math.isfinite(before) or not np.all(np.isfinite(errors)):
            raise ModelError(f"the loop lost its phase error in the step of fs from {fs} to {stepped}")
        worst = max(worst, float(np.max(np.abs(errors - before))))
    return worst
