"""Measurements on ngspice waveforms for the loop runs: edges, frequency, lock figures, codes."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or figure that cannot give the asked measurement."""


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, as {name: array}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has a time column that does not increase")
    return {name: columns[name.lower()] for name in names} | {"time": time}


# EDGES

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, start, stop):
    """Mean frequency from the edges that lie between start and stop, over whole cycles."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three edges between {start:.3e} s and {stop:.3e} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def cycle_counts(clock, feedback):
    """Clock edges in each interval between consecutive feedback edges (the divider's count)."""
    clock = np.asarray(clock, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if clock.size == 0 or clock[0] > feedback[0] or clock[-1] < feedback[-1]:
        raise MeasureError("the clock edges do not span the feedback edges")
    return np.diff(np.searchsorted(clock, feedback))


def correction_sign(offsets, kicks, gain):
    """+1 when the pump moves vctrl the way that corrects the phase, -1 when the other way.

    kicks are the changes of vctrl across each compared edge. A later feedback must give a larger kick
    when the oscillator's gain is positive, so the slope of kick against offset has the gain's sign.
    """
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if offsets.size != kicks.size or offsets.size < 3:
        raise MeasureError("three or more cycles with one kick each are needed")
    if np.ptp(offsets) == 0 or gain == 0:
        raise MeasureError("the offsets do not vary, or there is no gain: the correction has no sign")
    slope = np.polyfit(offsets, kicks, 1)[0]
    if slope == 0:
        raise MeasureError("the kicks do not follow the offsets: the correction has no sign")
    return 1 if slope * gain > 0 else -1


def phase_offsets(reference, feedback, period):
    """For each reference edge, the nearest feedback edge less the reference edge.

    Positive means the feedback lags. A reference edge with no feedback edge within half a period
    is a missed cycle and raises, because a slipping loop has no phase offset to report.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    offsets = nearest - reference
    if np.any(np.abs(offsets) > period / 2):
        first = int(np.argmax(np.abs(offsets) > period / 2))
        raise MeasureError(f"reference edge at {reference[first]:.4e} s has no feedback edge within half a period")
    return offsets


def lock_figures(offsets, cycles=10):
    """Peak-to-peak wander and mean of the last cycles' offsets, in seconds."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasureError(f"{offsets.size} offsets, fewer than the {cycles} cycles judged")
    last = offsets[-cycles:]
    return float(last.max() - last.min()), float(last.mean())


def settle_time(time, error, limit):
    """The last time at which the magnitude of error exceeds limit (0 if it never does)."""
    error = np.asarray(error, dtype=float)
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        raise MeasureError("the error is still outside the limit at the end")
    return float(np.asarray(time, dtype=float)[outside[-1] + 1])


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, value)
    return float(np.sum((sampled[1:] + sampled[:-1]) * np.diff(grid)) / 2 / (stop - start))


# CODES AND OPERATING POINTS

def lock_vctrl(first, second, target):
    """Control voltage for the target frequency, with ln f taken as a straight line through two (vctrl, f) points.

    A ring's Kvco/f changes little across the window, so ln f is nearer a straight line than f.
    """
    (v1, f1), (v2, f2) = first, second
    if v1 == v2 or f1 == f2:
        raise MeasureError("two distinct points with distinct frequencies are needed")
    if (f2 - f1) / (v2 - v1) <= 0 or f1 <= 0 or f2 <= 0:
        raise MeasureError("the oscillator's gain is not positive between the two points")
    return v1 + math.log(target / f1) * (v2 - v1) / math.log(f2 / f1)


def nearest_band(frequencies, target):
    """The band whose frequency at the preset lies nearest the target, as the band search keeps it."""
    if not frequencies:
        raise MeasureError("no band frequencies")
    return min(frequencies, key=lambda band: (abs(math.log(frequencies[band] / target)), band))


def icp_code(gain_per_volt, nominal_gain=0.31, nominal_code=7, lowest=4):
    """Pump code that holds Icp x (Kvco/f) at its nominal value: Icp = 10 uA x (8 + code)."""
    if not gain_per_volt > 0:
        raise MeasureError(f"Kvco/f of {gain_per_volt} /V is not positive")
    wanted = (8 + nominal_code) * nominal_gain / gain_per_volt - 8
    return int(min(15, max(lowest, round(wanted))))


def second_preset_code(code, level, estimate, step=0.045, lowest=1, highest=15):
    """The nearest code whose level should lie beyond the estimated lock vctrl, seen from the first code.

    The first pre-run measured level at code. The levels move by 44 to 59 mV a code over the corners, so
    the smallest step is taken, and the two codes bracket the lock point.
    """
    if not lowest <= code <= highest:
        raise MeasureError(f"preset code {code} is outside {lowest} to {highest}")
    move = max(math.ceil(abs(estimate - level) / step), 1)
    second = code + move if estimate >= level else code - move
    second = min(max(second, lowest), highest)
    if second == code:
        second = code - 1 if code == highest else code + 1
    return second


def preset_codes(vctrl, step=0.05, base=0.45, lowest=1, highest=15):
    """The two preset level codes whose nominal voltages bracket vctrl (vpre = base + step x code)."""
    below = math.floor((vctrl - base) / step)
    below = min(max(below, lowest), highest - 1)
    return below, below + 1
