"""Phase noise and jitter of the locked loop from the spectra of its noise sources."""

import math

import numpy as np

BAND = (1e4, 12.5e6)            # integration band of the jitter rows, Hz


class JitterError(ValueError):
    """Input that gives no phase noise or jitter figure."""


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise JitterError("a spectrum needs two or more frequencies with one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError("a spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the frequencies are not positive and rising")
    if np.any(density < 0):
        raise JitterError("a noise density is negative")
    return frequency, density


# INTEGRATION

def integrate(frequency, density, band=BAND):
    """Integral of a one-sided density over the band, exact for a density that is a power of f between points."""
    frequency, density = _spectrum(frequency, density)
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"the band {band} is not rising")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the band")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    values = np.array([level(frequency, density, f) for f in edges])
    total = 0.0
    for f_a, f_b, s_a, s_b in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s_a <= 0 or s_b <= 0:
            total += (s_a + s_b) / 2 * (f_b - f_a)
            continue
        slope = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(slope + 1) < 1e-9:
            total += s_a * f_a * math.log(f_b / f_a)
        else:
            total += s_a * f_a / (slope + 1) * ((f_b / f_a) ** (slope + 1) - 1)
    return total


def level(frequency, density, at):
    """Density at one frequency, interpolated as a power of f (linearly where a neighbour is zero)."""
    k = int(np.searchsorted(frequency, at))
    if k < frequency.size and math.isclose(frequency[k], at, rel_tol=1e-12):
        return float(density[k])
    k = min(max(k, 1), frequency.size - 1)
    f_a, f_b, s_a, s_b = frequency[k - 1], frequency[k], density[k - 1], density[k]
    if s_a <= 0 or s_b <= 0:
        return float(s_a + (s_b - s_a) * (at - f_a) / (f_b - f_a))
    return float(math.exp(math.log(s_a) + math.log(s_b / s_a) * math.log(at / f_a) / math.log(f_b / f_a)))


def jitter(frequency, phase_density, carrier, band=BAND):
    """rms jitter in seconds of a one-sided phase noise density (rad^2/Hz) at the carrier."""
    if not carrier > 0:
        raise JitterError(f"a carrier of {carrier} Hz is not positive")
    return math.sqrt(integrate(frequency, phase_density, band)) / (2 * math.pi * carrier)


def ssb_dbc(phase_density):
    """L(f) in dBc/Hz of a one-sided phase noise density."""
    phase_density = np.asarray(phase_density, dtype=float)
    return 10 * np.log10(np.maximum(phase_density, 1e-300) / 2)


def total(sources):
    """Sum of independent sources' jitters, in power."""
    if not sources:
        raise JitterError("no sources")
    values = list(sources.values())
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise JitterError("a source's jitter is negative or not finite")
    return math.sqrt(sum(value ** 2 for value in values))


def worst(sources):
    """Name of the largest source."""
    if not sources:
        raise JitterError("no sources")
    total(sources)
    return max(sources, key=lambda name: (sources[name], name))


# LOOP SHAPING
# Each source enters at one point of the loop; these give |output phase / source|^2 from there.

def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def vco_shaping(loop, frequency):
    """A phase that the oscillator adds: the loop's high-pass 1/(1 + G)."""
    return np.abs(1 / (1 + loop.open_loop(frequency))) ** 2


def vctrl_shaping(loop, frequency):
    """A voltage in series with vctrl, in rad^2 per V^2."""
    s = _s(frequency)
    return np.abs(loop.kvco / s / (1 + loop.open_loop(frequency))) ** 2


def current_shaping(loop, frequency):
    """A current into vcp beside the pump's, in rad^2 per A^2."""
    s = _s(frequency)
    return np.abs(loop.filter(s) * loop.kvco / s / (1 + loop.open_loop(frequency))) ** 2


def frequency_to_phase(frequency):
    """A frequency noise density (Hz^2/Hz) to the free-running phase density it gives (rad^2/Hz)."""
    return 1 / np.asarray(frequency, dtype=float) ** 2


# IMPULSE SENSITIVITY

def wrapped(phases):
    return np.mod(np.asarray(phases, dtype=float), 2 * np.pi)


def isf_fourier(phases, values, harmonics=6):
    """(dc, rms, amplitudes) of a periodic function fitted to samples at any phases.

    dc is c0/2, amplitudes[n - 1] is c_n of c0/2 + sum c_n cos(n x + theta_n), and rms is the fitted
    function's rms over the period (Hajimiri and Lee's Gamma_rms when the samples are the ISF).
    """
    phases = wrapped(phases)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise JitterError("one value is needed at each phase")
    if phases.size < 2 * harmonics + 1:
        raise JitterError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise JitterError("a sample is not finite")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    matrix = np.array(columns).T
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise JitterError("the phases are too few or too close to fit the harmonics")
    fit, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    amplitudes = np.hypot(fit[1::2], fit[2::2])
    rms = math.sqrt(fit[0] ** 2 + float(np.sum(amplitudes ** 2)) / 2)
    return float(fit[0]), rms, amplitudes


def periodic(phases, values, grid):
    """Linear interpolation of samples of a periodic function onto phases of the grid."""
    phases = wrapped(phases)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise JitterError("two or more distinct phases are needed")
    return np.interp(wrapped(grid), phases, values, period=2 * np.pi)


def ring_density(frequency, sensitivity, noise, stages, points=512):
    """Free-running phase noise density (rad^2/Hz) of a ring from one stage's devices.

    sensitivity gives the phase shift per charge (rad/C) on the stage's two nodes at a phase x, the
    second node being the first half a cycle later. noise maps each device to (phases, white_p,
    white_n, flicker_p, flicker_n, sign): its noise current densities into the two nodes held at
    those phases of the cycle (A^2/Hz, and A^2 for the flicker coefficient of 1/f), and the sign of
    its current into the second node against the first. The white part is weighted by the mean square
    of the effective sensitivity, the flicker part by the square of its mean (the ISF's c0). Each stage
    adds the same, at its own phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    first = sensitivity(grid)
    second = sensitivity(grid + np.pi)
    white = flicker = 0.0
    for phases, white_p, white_n, flicker_p, flicker_n, sign in noise.values():
        arrays = [np.asarray(item, dtype=float) for item in (white_p, white_n, flicker_p, flicker_n)]
        if any(np.any(~np.isfinite(item)) or np.any(item < 0) for item in arrays):
            raise JitterError("a device's noise density is negative or not finite")
        amplitude = [periodic(phases, np.sqrt(item), grid) for item in arrays]
        white += float(np.mean((first * amplitude[0] + sign * second * amplitude[1]) ** 2))
        flicker += float(np.mean(first * amplitude[2] + sign * second * amplitude[3])) ** 2
    return stages * (white + flicker / frequency) / (2 * np.pi * frequency) ** 2
