import math
from dataclasses import dataclass

import numpy as np
from scipy import interpolate

from waiquad import model
from waiquad.measure import MeasureError

BOLTZMANN = 1.380649e-23
BAND = (1e4, 1e8)                            # integration band, Hz
POINTS_PER_DECADE = 100


class JitterError(MeasureError):
    pass


# KICK RESPONSE

def _nearest(edges, times):
    index = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    return np.where(np.abs(times - before) <= np.abs(after - times), before, after)


def window_offsets(reference, kicked, kicks, period, settle, guard=2e-12):
    """Delay of the kicked run's crossings behind the unkicked run's, averaged over each window:
    the last cycle before the first kick, then the settled crossings after each kick and before
    the next. reference and kicked hold one sorted array of crossing times per series.
    Returns the offset before the kicks, the offset after each kick and the spread of each window."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must be given in rising order")
    if len(reference) != len(kicked) or not reference:
        raise JitterError("the two runs must hold the same crossing series")
    reference = [np.asarray(edges, dtype=float) for edges in reference]
    kicked = [np.asarray(edges, dtype=float) for edges in kicked]
    if any(edges.size < 2 for edges in reference + kicked):
        raise JitterError("a crossing series holds fewer than two edges")
    stops = np.append(kicks[1:] - guard, np.inf)
    windows = [(kicks[0] - period, kicks[0] - guard)] + list(zip(kicks + settle, stops))

    offsets, spreads = [], []
    for index, (start, stop) in enumerate(windows):
        delays = []
        for steady, moved in zip(reference, kicked):
            inside = steady[(steady >= start) & (steady < stop) & (steady < moved[-1] + period / 4)]
            if inside.size:
                delays.append(_nearest(moved, inside) - inside)
        delays = np.concatenate(delays) if delays else np.array([])
        if delays.size < 2:
            where = "before the first kick" if index == 0 else f"after kick {index - 1}"
            raise JitterError(f"{delays.size} settled crossings {where}; space the kicks further apart")
        if np.any(np.abs(delays) > period / 4):
            raise JitterError("the kicked run lost or gained a crossing against the unkicked run")
        offsets.append(float(np.mean(delays)))
        spreads.append(float(np.ptp(delays)))
    return offsets[0], np.array(offsets[1:]), np.array(spreads)


def kick_phases(edges, kicks, offsets_before):
    """Phase of each kick in its cycle, from the unkicked run's reference edges moved by the
    kicked run's offset just before that kick."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for time, offset in zip(kicks, offsets_before):
        moved = edges + offset
        index = np.searchsorted(moved, time, side="right")
        if index == 0 or index == moved.size:
            raise JitterError(f"kick at {time:.4g} s lies outside the reference edges")
        phases.append((time - moved[index - 1]) / (moved[index] - moved[index - 1]))
    return np.array(phases)


def isf_samples(shifts, charges, period):
    """Phase shift per unit charge (rad/C) from the delay that each kick leaves (s, + later)."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / (period * np.asarray(charges, dtype=float))


class PeriodicCurve:
    """Periodic cubic spline through samples given at phases in [0, 1)."""

    def __init__(self, phases, values):
        phases = np.mod(np.asarray(phases, dtype=float), 1.0)
        values = np.asarray(values, dtype=float)
        if phases.size < 4 or phases.shape != values.shape:
            raise JitterError("an ISF needs four or more samples, one value a phase")
        order = np.argsort(phases)
        phases, values = phases[order], values[order]
        if np.any(np.diff(phases) < 1e-4) or phases[-1] - phases[0] > 1 - 1e-4:
            raise JitterError("two kicks landed on the same phase")
        if not np.all(np.isfinite(values)):
            raise JitterError("ISF samples are not finite")
        self.phases, self.values = phases, values
        self.spline = interpolate.CubicSpline(np.append(phases, phases[0] + 1),
                                              np.append(values, values[0]), bc_type="periodic")

    def __call__(self, phase):
        phase = np.mod(np.asarray(phase, dtype=float) - self.phases[0], 1.0) + self.phases[0]
        return self.spline(phase)

    def shifted(self, delay):
        """The same curve delayed by a fraction of the cycle."""
        return PeriodicCurve(self.phases + delay, self.values)


def linearity_pct(curve, phases, values):
    """Worst distance of samples from the curve, in percent of the curve's peak."""
    peak = float(np.max(np.abs(curve.values)))
    if peak <= 0:
        raise JitterError("the ISF is zero everywhere")
    return 100.0 * float(np.max(np.abs(np.asarray(values) - curve(phases)))) / peak


# RING DEVICES

@dataclass
class DeviceNoise:
    name: str
    isf: np.ndarray                          # rad/C for current from drain to source, at each instant
    psd: np.ndarray                          # A^2/Hz, [instant, frequency]
    frequencies: np.ndarray


def _flicker_at(psd, white, frequencies, offsets):
    excess = np.maximum(psd - white[:, None], 1e-60)
    logs = np.log(frequencies)
    return np.exp(np.array([np.interp(np.log(offsets), logs, np.log(row)) for row in excess]))


def ring_phase_noise(devices, offsets):
    """Phase noise (rad^2/Hz, one-sided) that each device adds along the cycle. The white part is
    the cycle's mean of ISF^2 times the noise, and the flicker part goes up through the mean of
    the ISF times the noise amplitude, with the bias of each instant setting both."""
    offsets = np.asarray(offsets, dtype=float)
    out = {}
    for device in devices:
        frequencies = np.asarray(device.frequencies, dtype=float)
        psd = np.asarray(device.psd, dtype=float)
        isf = np.asarray(device.isf, dtype=float)
        if psd.shape != (isf.size, frequencies.size) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise JitterError(f"{device.name}: noise must be finite and one row an instant")
        if frequencies[0] > offsets[0] or frequencies[-1] < 100 * offsets[-1]:
            raise JitterError(f"{device.name}: noise frequencies must reach below the band and far above it")
        white = psd[:, -1]
        flicker = _flicker_at(psd, white, frequencies, offsets)
        rate = np.mean(isf ** 2 * white) + np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
        out[device.name] = rate / (2 * math.pi * offsets) ** 2
    return out


def switched(psd, duty):
    """Noise of a source that reaches its output for a share duty of each reference period: the
    slow part comes through the mean of the window and the white part through its square."""
    psd = np.asarray(psd, dtype=float)
    if not 0 < duty <= 1:
        raise JitterError(f"duty {duty} must lie in (0, 1]")
    return duty ** 2 * psd + (duty - duty ** 2) * psd[..., -1:]


def on_grid(frequencies, psd, offsets):
    """A spectrum tabulated at noise frequencies, interpolated in log-log onto the offsets."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies[0] > offsets[0] or frequencies[-1] < offsets[-1] or np.any(psd <= 0):
        raise JitterError("spectrum must be positive and span the band")
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(psd)))


# LOOP

@dataclass
class Loop:
    icp: float
    kvco: float                              # Hz/V
    n: int
    r: float
    c1: float
    c2: float
    fref: float
    temp_c: float

    def gain(self, offsets):
        return model.open_loop(offsets, self.icp, self.kvco, self.n, self.r, self.c1, self.c2, self.fref)

    def oscillator(self, offsets):
        """Power transfer of the oscillator's own phase noise to the output."""
        return np.abs(1 / (1 + self.gain(offsets))) ** 2

    def pump(self, offsets):
        """Output phase noise (rad^2/Hz) for one A^2/Hz of mean pump current noise."""
        gain = self.gain(offsets)
        return (2 * math.pi * self.n / self.icp) ** 2 * np.abs(gain / (1 + gain)) ** 2

    def resistor(self, offsets):
        """Output phase noise of the filter resistor's thermal noise."""
        s = 2j * math.pi * np.asarray(offsets, dtype=float)
        divider = (1 / (s * self.c2)) / (self.r + 1 / (s * self.c1) + 1 / (s * self.c2))
        kelvin = self.temp_c + 273.15
        vctrl = 4 * BOLTZMANN * kelvin * self.r * np.abs(divider) ** 2
        return vctrl * (self.kvco / np.asarray(offsets)) ** 2 * self.oscillator(offsets)


# INTEGRATION

def offsets():
    decades = math.log10(BAND[1] / BAND[0])
    return np.geomspace(*BAND, int(round(decades * POINTS_PER_DECADE)) + 1)


def variance(frequencies, psd):
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or np.any(np.diff(frequencies) <= 0):
        raise JitterError("spectrum and frequencies must be equal arrays, frequency rising")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise JitterError("phase noise must be finite and positive")
    return float(np.trapezoid(psd * frequencies, np.log(frequencies)))


def jitter_s(frequencies, psd, carrier):
    """RMS jitter (s) of a phase noise spectrum (rad^2/Hz, one-sided) over its frequencies."""
    return math.sqrt(variance(frequencies, psd)) / (2 * math.pi * carrier)


def shares_pct(frequencies, parts):
    """Each part's share of the integrated phase variance, in percent."""
    values = {name: variance(frequencies, psd) for name, psd in parts.items()}
    total = sum(values.values())
    if total <= 0:
        raise JitterError("no phase noise in the band")
    return {name: 100.0 * value / total for name, value in values.items()}


def dbc(psd):
    """Single-sideband phase noise L(f) in dBc/Hz."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def plot(path, frequencies, parts, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    total = sum(parts.values())
    for name, psd in parts.items():
        axes.semilogx(frequencies, dbc(psd), label=name)
    axes.semilogx(frequencies, dbc(total), color="black", linestyle="--", label="total")
    axes.set_xlabel("offset from 7.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(max(dbc(total).min() - 40, -200), dbc(total).max() + 10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
