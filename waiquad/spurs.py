import copy
import json
import math
from pathlib import Path
from time import process_time

import numpy as np

from waiquad import digest, model, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

REFERENCE_N = 30
QUARTER_N = 29                # DIV = 1, so the selected phase steps once a reference cycle
QUARTER_HARMONICS = (1, 2, 3)  # of fref / 4
SETTLE_CYCLES = 600
RECORD_CYCLES = 128           # a multiple of 4
PROBE_POINTS = 32             # phase samples a reference cycle
DRIFT_ORDER = 2
FLOOR_DBC = -200.0            # a sideband below this is rounding in the model and prints as this


class SpurError(model.ModelError):
    pass


# SIDEBANDS

def sideband_dbc(beta):
    """Level of each first sideband of a sinusoidal phase modulation of peak beta (rad), small
    beta."""
    if not (math.isfinite(beta) and beta >= 0):
        raise SpurError(f"phase deviation must be finite and not negative, not {beta!r}")
    return max(20 * math.log10(beta / 2) if beta > 0 else FLOOR_DBC, FLOOR_DBC)


def tones(times, values, frequencies, order=DRIFT_ORDER):
    """Complex amplitudes (peak, cosine phase) of the given frequencies in values sampled at times,
    fitted by least squares together with a polynomial drift of the given order."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise SpurError("times and values must be one list each of the same length")
    if times.size < 2 * len(frequencies) + order + 2:
        raise SpurError(f"{times.size} samples are too few to fit {len(frequencies)} tones")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SpurError("samples must be finite")
    span = times.max() - times.min()
    if span <= 0:
        raise SpurError("samples must span some time")
    scaled = (times - 0.5 * (times.max() + times.min())) / span
    columns = [scaled ** k for k in range(order + 1)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise SpurError("the samples cannot separate the tones")
    fitted = solution[order + 1:]
    return fitted[0::2] - 1j * fitted[1::2]


# SPACING RECORD

def record_path(corner_name, wirex):
    return CASES / f"spacing_{corner_name}_w{wirex:g}.json"


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpurError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def read_spacing(path, corner_name=None, wirex=None):
    """The spacing bench's record, with the four switched-period errors of the nominal and the worst
    sample in seconds. The corner and wire load must match those given."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SpurError(f"no phase spacing record at {path}: the spacing bench writes it") from None
    except (OSError, ValueError) as error:
        raise SpurError(f"cannot read the phase spacing record {path}: {error}") from error
    if not isinstance(data, dict):
        raise SpurError(f"{path} is not a table")
    for key in ("source", "corner", "wirex", "nominal_ps", "worst_ps", "worst_seed", "error_ps"):
        if key not in data:
            raise SpurError(f"{path} has no {key}")
    for key in ("source", "corner"):
        if not isinstance(data[key], str) or not data[key]:
            raise SpurError(f"{path}: {key} must be a text")
    seed = data["worst_seed"]
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise SpurError(f"{path}: worst_seed must be an integer, not {seed!r}")
    record = {"source": data["source"], "corner": data["corner"], "worst_seed": seed,
              "netlists": data.get("netlists"),
              "wirex": _finite(data["wirex"], f"{path}: wirex"),
              "error_s": 1e-12 * _finite(data["error_ps"], f"{path}: error_ps")}
    for key in ("nominal", "worst"):
        errors = data[f"{key}_ps"]
        if not isinstance(errors, list) or len(errors) != model.PHASES:
            raise SpurError(f"{path}: {key}_ps must hold {model.PHASES} numbers")
        record[f"{key}_s"] = [1e-12 * _finite(x, f"{path}: {key}_ps[{k}]") for k, x in enumerate(errors)]
    if corner_name is not None and record["corner"] != corner_name:
        raise SpurError(f"{path} is for corner {record['corner']}, not {corner_name}")
    if wirex is not None and record["wirex"] != float(wirex):
        raise SpurError(f"{path} is for wirex {record['wirex']:g}, not {wirex:g}")
    return record


def phase_delays(errors_s):
    """Delay of each divide-by-4 phase from the switched-period errors in successive order. Their
    mean would be a period error, which four phases of one input clock cannot hold, so it is taken
    as measurement error and dropped."""
    errors = np.asarray(errors_s, dtype=float)
    errors = errors - errors.mean()
    return np.concatenate([[0.0], np.cumsum(errors[:-1])])


# LOCK POINT

def lock_point(params, n):
    """Band, code, local Kvco (Hz/V) and pump current at modulus n, as calibration leaves them."""
    calibration = model.calibrate(params, n)
    if not calibration.in_window or calibration.cal_fail:
        raise SpurError(f"calibration does not reach a usable band and code at N = {n}")
    band, code, fs = calibration.band, calibration.code, calibration.fs
    kvco = params.curves[band].slope(params.lock_voltage(band, n, fs))
    if kvco <= 0:
        raise SpurError(f"band {band} has no gain at its lock point for N = {n}")
    return {"n": n, "band": band, "code": code, "fs": fs, "kvco": kvco, "icp": params.icp(code)}


def closed_loop(params, point, frequency):
    gain = model.open_loop(frequency, point["icp"], point["kvco"], point["n"], params.r, params.c1,
                           params.c2, params.fref)
    return gain / (1 + gain)


# EDGE-BY-EDGE MODEL IN LOCK

class _Probe(model.Plant):
    """Plant that reads the oscillator phase at probe events set evenly through each cycle. The
    divider's own edges come only about eight times a cycle and unevenly, so the ripple's higher
    harmonics would alias into the fitted tones."""

    def __init__(self, params):
        super().__init__(params)
        self.origin = 0.0
        self.samples = []

    def probe(self, points):
        # cycle() moves pending events back by one period before it runs
        self.events += [(self.period * (1 + j / points), "probe") for j in range(points)]

    def _pfd(self, kind, time, controls):
        if kind == "probe":
            self.samples.append((self.origin + time, self.theta))
            return
        super()._pfd(kind, time, controls)


def locked_timing(params, point, settle=SETTLE_CYCLES, cycles=RECORD_CYCLES, points=PROBE_POINTS):
    """Sample times over `cycles` reference cycles in lock, after `settle` cycles from the placed
    lock, and the oscillator's timing error at each (s, + late)."""
    n = point["n"]
    controls = model.Controls(en_bias=1, en_cp=1, en_vco=1, band=point["band"], code=point["code"],
                              fs=point["fs"], n=n, pfd_rst=0, gate=1)
    plant = _Probe(params)
    plant.place_in_lock(controls, params.static_error(point["code"]))
    for k in range(settle + cycles):
        if k >= settle:
            plant.probe(points)
        plant.origin = k * params.period
        plant.cycle(controls)
    if len(plant.samples) != points * cycles:
        raise SpurError(f"{len(plant.samples)} phase samples in {cycles} cycles of lock at N = {n}, "
                        f"not {points * cycles}")
    times, thetas = (np.array(column) for column in zip(*plant.samples))
    if np.any(np.diff(times) <= 0):
        raise SpurError("phase samples out of order")
    return times, times - thetas / (n * params.fref)


def edge_sidebands(params, point, frequencies, extra=()):
    """Sidebands (dBc) of the output at each frequency, from the edge-by-edge model in lock. Tones at
    the extra frequencies are fitted alongside and not reported."""
    times, timing = locked_timing(params, point)
    amplitudes = tones(times, timing, list(frequencies) + list(extra))
    omega = 2 * math.pi * point["n"] * params.fref
    return [sideband_dbc(omega * abs(a)) for a in amplitudes[:len(frequencies)]]


# QUARTER SPUR

def quarter_linear(params, errors_s, n=QUARTER_N):
    """Sidebands (dBc) at fref / 4, fref / 2 and 3 fref / 4 from the divider's four phase delays,
    which the pump sees as a phase error repeating every four cycles, carried to the output by the
    closed loop."""
    params = model.load(params)
    if n % model.PHASES != 1:
        raise SpurError(f"N = {n} does not step the selected phase by one each cycle")
    point = lock_point(params, n)
    delays = phase_delays(errors_s)
    omega = 2 * math.pi * n * params.fref
    levels = []
    for m in QUARTER_HARMONICS:
        # The pump's charge comes in one pulse a cycle, so the 4-cycle pattern is an impulse train
        # whose coefficient at fref / 2 takes both sidebands folded together.
        coefficient = np.mean(delays * np.exp(-2j * np.pi * m * np.arange(model.PHASES) / model.PHASES))
        transfer = closed_loop(params, point, m * params.fref / model.PHASES)
        levels.append(sideband_dbc(omega * 2 * abs(coefficient) * abs(transfer)))
    return point, levels


def with_spacing(params, errors_s):
    data = copy.deepcopy(model.load(params).data)
    data["divider"]["spacing_s"] = [float(x) for x in errors_s]
    return model.Parameters(data)


def quarter_edges(params, errors_s, n=QUARTER_N):
    """The same sidebands from the edge-by-edge model with the divider carrying the errors."""
    params = with_spacing(params, errors_s)
    point = lock_point(params, n)
    quarter = params.fref / model.PHASES
    return edge_sidebands(params, point, [m * quarter for m in QUARTER_HARMONICS],
                          extra=[params.fref, 2 * params.fref])


# REFERENCE SPUR

def pump_pulses(params, code):
    """Pump pulses (start, stop, current) of one reference cycle in lock, times from the reference
    edge, as the model's PFD gives them: the phase error's pulse, then the offset pulse at the
    reset. Leakage is steady and only sets the phase error."""
    up, dn, icp = params.up[code], params.dn[code], params.icp(code)
    offset = params.offset
    excess = params.leakage * params.period - icp * offset
    pulses = []
    if excess < 0:
        error = -excess / up
        pulses.append((0.0, error, up))
    else:
        error = -excess / dn
        pulses.append((error, 0.0, -dn))
    if offset:
        start = max(error, 0.0)
        pulses.append((start, start + abs(offset), -math.copysign(icp, offset)))
    return error, pulses


def reference_linear(params, n=REFERENCE_N):
    """Sideband (dBc) at fref from the pump's pulses in lock through the filter and the band's gain.
    The loop is left out, because the PFD samples a tone at fref at the same phase every cycle and
    cannot see it."""
    params = model.load(params)
    point = lock_point(params, n)
    _, pulses = pump_pulses(params, point["code"])
    omega = 2 * math.pi * params.fref
    coefficient = sum(current * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)
                      for start, stop, current in pulses) / params.period
    ripple = 2 * abs(coefficient) * abs(model.impedance(1j * omega, params.r, params.c1, params.c2))
    return point, sideband_dbc(point["kvco"] * ripple / params.fref)


def reference_bound(params, n=REFERENCE_N):
    """Sideband (dBc) at fref if the offset pulse's charge and a cycle's leakage each came as one
    pulse returned evenly over the cycle. The model's pulses return their charge within a few
    picoseconds, while the PFD's reset pulse on transistors may last up to 60 ps, so this bounds
    what a wider pulse pair could give."""
    params = model.load(params)
    point = lock_point(params, n)
    charge = params.icp(point["code"]) * abs(params.offset) + abs(params.leakage) * params.period
    omega = 2 * math.pi * params.fref
    ripple = 2 * charge / params.period * abs(model.impedance(1j * omega, params.r, params.c1, params.c2))
    return sideband_dbc(point["kvco"] * ripple / params.fref)


def reference_edges(params, n=REFERENCE_N):
    """The same sideband from the edge-by-edge model in lock, with the divider's spacing left out,
    since at even N it falls at fref / 2 and not at fref."""
    params = with_spacing(params, [0.0] * model.PHASES)
    point = lock_point(params, n)
    return edge_sidebands(params, point, [params.fref], extra=[2 * params.fref, 3 * params.fref])[0]


# BENCH OUTPUT

def report(corner, params_path, tree=digest.ROOT):
    """Print the quarter and reference spur figures of the loop bench at this corner. A hand run
    at a crossing, where the spacing bench keeps no record, prints the reference spur alone. The
    record must have been benched on the tree's netlists."""
    start = process_time()
    params = model.load(params_path)
    path = record_path(corner.name, corner.wirex)
    crossing = corner.name not in spice.corner_names()
    print("# Spurs are model estimates carrying benched errors: pump currents, leakage and offset "
          "from the pump bench, phase spacing from the spacing record.")

    # QUARTER SPUR
    if crossing and not path.exists():
        print(f"# Quarter spur not estimated: {corner.name} is a crossing and the spacing bench keeps "
              "no record there")
    else:
        record = read_spacing(path, corner.name, corner.wirex)
        try:
            digest.check(record, path, "make spacing-records", tree)
        except digest.DigestError as error:
            raise SpurError(str(error)) from None
        print(f"# Spacing record: {record['source']} (worst seed {record['worst_seed']}, "
              f"error {1e12 * record['error_s']:.3f} ps)")
        point, nominal = quarter_linear(params, record["nominal_s"])
        _, worst = quarter_linear(params, record["worst_s"])
        edges = quarter_edges(params, record["worst_s"])
        print(f"# Quarter spur at N = {point['n']}, band {point['band']}, code {point['code']}, through "
              f"the closed loop at 62.5, 125 and 187.5 MHz")
        print("# Worst sample sidebands: " + ", ".join(f"{level:.1f}" for level in worst)
              + " dBc; edge-by-edge model: " + ", ".join(f"{level:.1f}" for level in edges) + " dBc")
        print(f"spur_quarter_nominal_dbc = {max(nominal):.2f}")
        print(f"spur_quarter_dbc = {max(worst):.2f}")
        print(f"spur_quarter_edges_dbc = {max(edges):.2f}")

    # REFERENCE SPUR
    point, linear = reference_linear(params)
    figure = reference_edges(params)
    error, _ = pump_pulses(params, point["code"])
    print(f"# Reference spur at N = {point['n']}, band {point['band']}, code {point['code']}, "
          f"static phase error {1e12 * error:.3f} ps, from the edge-by-edge model in lock")
    print(f"spur_ref_linear_dbc = {linear:.2f}")
    print(f"spur_ref_bound_dbc = {reference_bound(params):.2f}")
    print(f"spur_ref_dbc = {figure:.2f}")
    print(f"# Spur estimates took {process_time() - start:.1f} s of CPU in the model")
