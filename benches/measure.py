"""Measurements on ngspice waveforms for the loop runs: edges, frequency, lock figures, codes."""

import math
import re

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
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time, value or level is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the times do not increase")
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


def correction_sign(offsets, kicks, gain, significance=4.0):
    """+1 when the pump moves vctrl the way that corrects the phase, -1 when the other way.

    kicks are the changes of vctrl across each compared edge. A later feedback must give a larger kick
    when the oscillator's gain is positive, so the kicks' slope against the offsets has the gain's sign.
    The slope is fitted together with a constant and a linear trend over the cycles, because the filter's
    slow redistribution adds a drift to every kick, and it must stand out of the residual by the given
    number of standard errors.
    """
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if offsets.shape != kicks.shape or offsets.ndim != 1 or offsets.size < 6:
        raise MeasureError("six or more cycles with one kick each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(kicks)) and math.isfinite(gain)):
        raise MeasureError("an offset, kick or gain is not a number")
    if gain == 0:
        raise MeasureError("the oscillator has no gain: the correction has no sign")

    # offsets and cycle index scaled to unit spread, so that the rank test sees their shapes only
    cycle = np.arange(offsets.size, dtype=float)
    spread = np.ptp(offsets)
    if spread == 0:
        raise MeasureError("the offsets do not vary: the correction has no sign")
    shape = (offsets - offsets.mean()) / spread
    trend = (cycle - cycle.mean()) / np.ptp(cycle)
    design = np.column_stack((shape, np.ones_like(cycle), trend))
    if np.linalg.cond(design) > 1e6:
        raise MeasureError("the offsets move as a straight line in time: a trend and the correction look alike")
    coefficients, _, _, _ = np.linalg.lstsq(design, kicks, rcond=None)
    residual = kicks - design @ coefficients
    variance = float(residual @ residual) / (offsets.size - design.shape[1])
    error = math.sqrt(variance * np.linalg.inv(design.T @ design)[0, 0])
    slope = coefficients[0]
    if not abs(slope) > significance * error:
        raise MeasureError(f"the kicks follow the offsets by {slope:.3g} +- {error:.3g}: the sign is not clear")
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


def delays(edges, causes):
    """Delay of each edge after the latest cause at or before it."""
    edges = np.asarray(edges, dtype=float)
    causes = np.asarray(causes, dtype=float)
    if edges.ndim != 1 or causes.ndim != 1 or edges.size == 0 or causes.size == 0:
        raise MeasureError("no edges or no causes")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(causes))):
        raise MeasureError("an edge or cause is not a number")
    if np.any(np.diff(causes) <= 0):
        raise MeasureError("the causes do not increase")
    index = np.searchsorted(causes, edges, side="right") - 1
    if np.any(index < 0):
        first = int(np.argmax(index < 0))
        raise MeasureError(f"the edge at {edges[first]:.4e} s has no cause before it")
    return edges - causes[index]


def offset_resolution(reference, sources, feedback, causes):
    """Bound on how much the simulation moves the phase offsets from one edge to the next, in seconds.

    Each reference edge lies a fixed latency after its source's edge, and each feedback edge a fixed delay
    after the edge that clocks it, so whatever the integration or the interpolation adds to either shows
    as a spread of that latency or delay. The answer is the sum of the two spreads, largest less smallest.
    An edge whose delay differs from another's by half the spacing of its causes may have been paired
    with the wrong cause, which is refused.
    """
    spreads = []
    for edges, start, name in ((reference, sources, "reference"), (feedback, causes, "feedback")):
        delay = delays(edges, start)
        spacing = np.min(np.diff(start)) if len(start) > 1 else np.inf
        if not np.ptp(delay) < spacing / 2:
            raise MeasureError(f"the {name} edges lie {np.ptp(delay):.3e} s apart in their delays, "
                               "so no one cause can be paired with each")
        spreads.append(np.ptp(delay))
    return float(sum(spreads))


def event_edges(text, node):
    """Times at which an event-driven node rises to 1, from ngspice's eprint listing of that node.

    The listing holds the node's name and then one line of time and state (such as 1s) for each event,
    up to the messages that ngspice appends. The first line is the node's state at the start.
    """
    lines = [line.strip() for line in text.splitlines()]
    if node not in lines:
        raise MeasureError(f"the listing holds no events of {node}")
    times, states = [], []
    for line in lines[lines.index(node) + 1:]:
        if line.startswith("****"):
            break
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[01U][srzu]", fields[1]):
            raise MeasureError(f"the listing of {node} holds {line!r}, not a time and a state")
        try:
            times.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"the listing of {node} holds {line!r}, not a time and a state") from None
        states.append(fields[1][0])
    if len(times) < 2:
        raise MeasureError(f"the listing of {node} holds no event after the start")
    times = np.array(times)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise MeasureError(f"the event times of {node} do not increase")
    rising = [index for index in range(1, len(states)) if states[index] == "1" and states[index - 1] != "1"]
    return times[rising]


def quiet_start(times, offsets, tolerance, cycles):
    """Index, among the edges that settling judges, at which the last quiet stretch begins.

    settling judges each edge from the one that completes the first two means of cycles on. The index
    is one past the last edge when that edge is loud, and None while there are too few edges.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.shape != offsets.shape or times.ndim != 1:
        raise MeasureError("one time is needed for each offset")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
        raise MeasureError("an edge time or offset is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the edge times do not increase")
    if times.size < 2 * cycles:
        return None
    means = np.convolve(offsets, np.ones(cycles) / cycles, mode="valid")
    quiet = np.abs(means[cycles:] - means[:-cycles]) <= tolerance
    loud = np.nonzero(~quiet)[0]
    return int(loud[-1]) + 1 if loud.size else 0


def settling(times, offsets, tolerance=2e-12, hold=2e-6, cycles=10):
    """Time from the first edge at which the offsets settled, or None while they have not.

    For each edge the mean offset of the last cycles is compared with the mean of the cycles before them.
    The offsets have settled once that difference has stayed within tolerance at every edge for hold,
    up to the last edge, and the answer is the time of the first edge of that quiet stretch.
    """
    first = quiet_start(times, offsets, tolerance, cycles)
    judged = np.asarray(times, dtype=float)[2 * cycles - 1:]
    if first is None or first == judged.size or judged[-1] - judged[first] < hold:
        return None
    return float(judged[first] - times[0])


def settle_earliest(times, offsets, period, tolerance=2e-12, hold=2e-6, cycles=10):
    """Earliest time of a last edge at which settling can give an answer, from the edges so far.

    No quiet stretch can begin before the one that has begun, or after the next edge when the last edge
    is loud, and it must then last for hold. The edges come one period apart.
    """
    if not period > 0:
        raise MeasureError(f"a period of {period} s cannot space the edges")
    times = np.asarray(times, dtype=float)
    first = quiet_start(times, offsets, tolerance, cycles)
    if first is None:
        if times.size == 0:
            raise MeasureError("no edges to start from")
        start = times[0] + (2 * cycles - 1) * period
    else:
        judged = times[2 * cycles - 1:]
        start = judged[first] if first < judged.size else judged[-1] + period
    return float(start + hold)


def walk(offsets, predicted):
    """Largest distance of the measured offsets from the predicted ones."""
    offsets = np.asarray(offsets, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if offsets.shape != predicted.shape or offsets.size == 0:
        raise MeasureError("one prediction is needed for each offset")
    distance = np.abs(offsets - predicted)
    if not np.all(np.isfinite(distance)):
        raise MeasureError("an offset or prediction is not a number")
    return float(distance.max())


def step_error(offsets, predicted, size):
    """Largest distance of the measured offsets from the predicted ones, in percent of the step's size."""
    if not (np.isfinite(size) and size != 0):
        raise MeasureError(f"the step's size is {size}, so no share of it can be given")
    return 100 * walk(offsets, predicted) / abs(size)


def lock_figures(offsets, cycles=10):
    """Peak-to-peak wander and mean of the last cycles' offsets, in seconds."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasureError(f"{offsets.size} offsets, fewer than the {cycles} cycles judged")
    last = offsets[-cycles:]
    return float(last.max() - last.min()), float(last.mean())


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, value)
    return float(np.sum((sampled[1:] + sampled[:-1]) * np.diff(grid)) / 2 / (stop - start))


def kicks(time, value, edges, before=2e-9, after=15e-9):
    """Change of value across each edge, from before it to after it.

    For vctrl the window spans the pump pulse and most of the R3-C3 settling after it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edges to take kicks at")
    if edges.min() - before < time[0] or edges.max() + after > time[-1]:
        raise MeasureError("a kick window reaches outside the run")
    return np.interp(edges + after, time, value) - np.interp(edges - before, time, value)


def supply_power(time, current, vdd, start, stop):
    """Power drawn from a supply over a window, from the current that ngspice reports through its source.

    ngspice gives a source's current from its positive node through the source, so a supply that
    delivers power shows a negative current.
    """
    if not vdd > 0:
        raise MeasureError(f"a supply of {vdd} V gives no power")
    power = -mean_over(time, current, start, stop) * vdd
    if not power > 0:
        raise MeasureError("the supply takes power instead of giving it")
    return power


def reference_delay(edge, latency, period):
    """Delay of the reference source that puts its buffered edge at the given time.

    latency is the buffer's delay, seen as the first buffered edge of a source with no delay.
    """
    if not 0 <= latency < period:
        raise MeasureError(f"a reference latency of {latency:.3e} s is not inside one period")
    if edge < latency:
        raise MeasureError("the wanted reference edge comes before the buffer can give it")
    return (edge - latency) % period


def level_change(time, value, start_value, start, stop):
    """Mean of value over a window less the value it started from."""
    return mean_over(time, value, start, stop) - start_value


def edge_between(first, second, vctrl):
    """Time of a feedback edge at vctrl, from the same edge in two open-loop runs (vctrl, time).

    The edge moves with the oscillator's period, nearly in proportion to the vctrl step, so a straight
    line serves between the two runs. Outside them it does not, and that is refused.
    """
    (v1, t1), (v2, t2) = sorted((first, second))
    if v1 == v2:
        raise MeasureError("two runs at distinct levels are needed")
    if not v1 <= vctrl <= v2:
        raise MeasureError(f"{vctrl:.4f} V lies outside the runs at {v1:.4f} and {v2:.4f} V")
    return t1 + (t2 - t1) * (vctrl - v1) / (v2 - v1)


def fit_filter(frequency, responses, network, start, spread=4.0, iterations=60):
    """Element values that make network(values, s) match measured responses of a filter.

    responses holds one row for each response (for example the transimpedance to vcp and to vctrl)
    and one column for each frequency, and network must return the same shape. start holds the first
    guess of each value by name, and a value that ends more than spread times away from it means that
    the network does not describe the filter. The fit works on the logarithms of the values and of the
    responses (Levenberg-Marquardt), so every element is found to a relative accuracy.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.atleast_2d(np.asarray(responses, dtype=complex))
    if frequency.ndim != 1 or measured.shape[-1] != frequency.size or measured.size < 2 * len(start):
        raise MeasureError("two or more measured points are needed for each element")
    if not (np.all(np.isfinite(measured)) and np.all(measured != 0) and np.all(frequency > 0)):
        raise MeasureError("a response holds a zero or a value that is not a number")
    names = list(start)
    s = 2j * np.pi * frequency

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        model = np.atleast_2d(network(values, s))
        if model.shape != measured.shape:
            raise MeasureError("the network gives a different number of responses from those measured")
        ratio = np.log(model / measured).ravel()
        return np.concatenate((ratio.real, ratio.imag))

    logs = np.log([start[name] for name in names])
    error = residual(logs)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.column_stack([(residual(logs + step) - error) / 1e-7 for step in np.eye(len(names)) * 1e-7])
        normal = jacobian.T @ jacobian
        try:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        except np.linalg.LinAlgError:
            raise MeasureError("the fit lost every element's influence on the responses") from None
        trial = residual(logs + move)
        if not np.all(np.isfinite(trial)):
            raise MeasureError("the fit ran an element out of range")
        if trial @ trial < error @ error:
            logs, error, damping = logs + move, trial, damping / 3
            if np.max(np.abs(move)) < 1e-9:
                break
        else:
            damping *= 10
    worst = float(np.max(np.abs(error)))
    if not worst < 0.2:
        raise MeasureError(f"the network misses the measured responses by up to {worst * 100:.0f} % in log")
    found = dict(zip(names, np.exp(logs).tolist()))
    strays = [name for name in names if abs(math.log(found[name] / start[name])) > math.log(spread)]
    if strays:
        raise MeasureError(f"{', '.join(strays)} left the range of the first guess: the network does not fit")
    return found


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


def icp_table(text):
    """Pump code of each band, indexed by band, from the ICP_TABLE localparam of the logic's package.

    The table is one 64-bit vector with band b in bits 4b+3:4b, written as 16 four-bit literals with
    band 15 first.
    """
    found = re.findall(r"localparam\s+logic\s*\[63:0\]\s*ICP_TABLE\s*=\s*\{([^}]*)\}\s*;", text)
    if len(found) != 1:
        raise MeasureError(f"the package holds {len(found)} ICP_TABLE vectors, not one")
    literals = [item.strip() for item in found[0].split(",")]
    if len(literals) != 16:
        raise MeasureError(f"ICP_TABLE lists {len(literals)} codes, not 16")
    bases = {"d": 10, "h": 16, "b": 2}
    table = []
    for literal in literals:
        match = re.fullmatch(r"4'([dhb])([0-9a-fA-F_]+)", literal)
        if not match:
            raise MeasureError(f"ICP_TABLE holds {literal!r}, not a four-bit literal")
        try:
            code = int(match.group(2).replace("_", ""), bases[match.group(1)])
        except ValueError:
            raise MeasureError(f"ICP_TABLE holds {literal!r}, not a four-bit literal") from None
        if not 0 <= code <= 15:
            raise MeasureError(f"ICP_TABLE holds {literal!r}, which does not fit four bits")
        table.append(code)
    return table[::-1]


def package_count(text, name):
    """A whole-number localparam of the logic's package, such as BOOST_SETTLE_CYCLES."""
    found = re.findall(rf"^\s*localparam\s+(?:int\s+(?:unsigned\s+)?|integer\s+)?{name}\s*=\s*([^;]*);", text, re.M)
    if not found:
        raise MeasureError(f"the package holds no localparam {name}")
    if len(found) > 1:
        raise MeasureError(f"the package holds {len(found)} localparams {name}, not one")
    literal = found[0].strip()
    match = re.fullmatch(r"(?:[0-9]*'[dD])?([0-9][0-9_]*)", literal)
    if not match:
        raise MeasureError(f"{name} is {literal!r}, not a whole number")
    return int(match.group(1).replace("_", ""))


def preset_level(code, vdd):
    """Nominal vctrl of a preset code at the supply vdd: a tap of a string across vdd."""
    if not 0 <= code <= 15 or int(code) != code:
        raise MeasureError(f"preset code {code} is not one of 0 to 15")
    if not vdd > 0:
        raise MeasureError(f"a supply of {vdd} V is not positive")
    return (1.2875 if code == 15 else 0.45 + 0.05 * code) * vdd / 1.8


def monitor_counts(frequency, cycles, reference=25e6):
    """Count of the self-test monitor over a window of reference cycles, at an oscillator frequency.

    The monitor counts edges of the oscillator divided by 8. A window holds a whole number of them,
    the one nearer the mean, because the count of a window is the mean rounded down or up by its
    start phase.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"an oscillator at {frequency} Hz gives no count")
    return math.floor(frequency * cycles / (8 * reference) + 0.5)


def preset_search(frequencies, ratio, reference=25e6, short=32, long=64):
    """Preset code that the logic releases the loop from, given the band's frequency at each code.

    Code 8's count over the short window sets the first step (code 4 above 4N, 12 below, and a count
    of exactly 4N ends the steps there). Binary steps over the short window lead to an odd code, or
    stop at a code that counts exactly 4N. That trial and its neighbour on the target's side (none
    beyond codes 1 and 15) are counted over the long window, and the nearer count is kept, the trial
    on a tie. Returns the code and the codes counted, in order.
    """
    missing = [code for code in range(1, 16) if code not in frequencies]
    if missing:
        raise MeasureError(f"no frequency for preset code {', '.join(map(str, missing))}")
    if not (int(ratio) == ratio and ratio > 0):
        raise MeasureError(f"a ratio of {ratio} is not a positive whole number")
    target = 4 * ratio * short // 32
    wide = 4 * ratio * long // 32

    def count(code, window):
        return monitor_counts(frequencies[code], window, reference)

    code, visited = 8, [8]
    first = count(8, short)
    if first != target:
        code = 4 if first > target else 12
        bit = 2
        while True:
            visited.append(code)
            found = count(code, short)
            if found == target:
                break
            if found > target:
                code &= ~(1 << bit)
            code |= 1 << (bit - 1)
            bit -= 1
            if bit == 0:
                visited.append(code)
                break

    trial = count(code, long)
    above = trial > wide
    if (above and code == 1) or (not above and code == 15):
        return code, visited
    neighbour = code - 1 if above else code + 1
    visited.append(neighbour)
    if abs(count(neighbour, long) - wide) < abs(trial - wide):
        return neighbour, visited
    return code, visited


def edge_events(time, signals, level):
    """Lines 'time_ns level level ...' of logic signals: their levels at the first time point, then one line at
    each crossing of level by any of them, with every signal's level from then on, in time order."""
    time = np.asarray(time, dtype=float)
    if not signals:
        raise MeasureError("no signal to list")
    levels = [int(np.asarray(value, dtype=float)[0] > level) for value in signals]
    changes = []
    for index, value in enumerate(signals):
        for rising in (True, False):
            changes += [(at, index, int(rising)) for at in crossings(time, value, level, rising)]
    changes.sort()
    lines = [f"{time[0] * 1e9:.6f} " + " ".join(map(str, levels))]
    for at, index, high in changes:
        levels[index] = high
        lines.append(f"{at * 1e9:.6f} " + " ".join(map(str, levels)))
    return "\n".join(lines) + "\n"


def clock_carried(text, period, rises, column=0):
    """Lines of edge_events carried on by more cycles of one clock, with every other signal held.

    The clock's new edges follow its last rising edge by whole periods, each high for as long as its last
    whole pulse was: the pending fall first if the clock ends high, then the given number of rising edges,
    each with its fall. An edge that would not come after the last listed line is refused.
    """
    rows = []
    for line in text.splitlines():
        fields = line.split()
        try:
            at = float(fields[0])
            levels = [int(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise MeasureError(f"the event line {line!r} is not a time and levels") from None
        if not levels or any(level not in (0, 1) for level in levels) or not math.isfinite(at):
            raise MeasureError(f"the event line {line!r} is not a time and levels")
        if rows and (len(levels) != len(rows[-1][1]) or at < rows[-1][0]):
            raise MeasureError(f"the event line {line!r} does not follow the line before it")
        rows.append((at, levels))
    if not rows or not 0 <= column < len(rows[0][1]):
        raise MeasureError(f"no events, or no signal in column {column}")
    if not (period > 0 and int(rises) == rises and rises > 0):
        raise MeasureError(f"{rises} cycles of a {period} s period cannot be added")

    # last rise and its high time, in ns
    last, high = None, None
    for (at, levels), (_, before) in zip(rows[1:], rows):
        if levels[column] > before[column]:
            last = at
        elif levels[column] < before[column] and last is not None:
            high = at - last
    step = period * 1e9
    if last is None or high is None or not 0 < high < step:
        raise MeasureError("the listed events hold no rise and whole high pulse of the clock within a period")

    added = [] if rows[-1][1][column] == 0 else [(last + high, 0)]
    for cycle in range(1, rises + 1):
        added += [(last + cycle * step, 1), (last + cycle * step + high, 0)]
    if added[0][0] <= rows[-1][0]:
        raise MeasureError(f"the clock's next edge at {added[0][0]:.3f} ns does not come after the last listed line")
    levels = list(rows[-1][1])
    lines = []
    for at, level in added:
        levels[column] = level
        lines.append(f"{at:.6f} " + " ".join(map(str, levels)))
    return text.rstrip("\n") + "\n" + "\n".join(lines) + "\n"


def replayed_count(output):
    """The count that the monitor's replay printed once, 2 ns after done rose."""
    found = re.findall(r"^done_ns\s+\S+\s+count\s+(\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"the monitor's replay printed {len(found)} counts, not one")
    if not re.search(r"^end_ns\s", output, re.M):
        raise MeasureError("the monitor's replay did not reach the end of its events")
    return int(found[0])


def strobed_value(time, strobe, bits, vdd, settle=2e-9):
    """Number on a bus of logic levels, most significant bit first, read once after the strobe rises.

    The strobe must rise exactly once, and every bit must sit within a tenth of vdd of a rail when read.
    """
    time = np.asarray(time, dtype=float)
    if not vdd > 0:
        raise MeasureError(f"a supply of {vdd} V gives no logic levels")
    if not bits:
        raise MeasureError("a bus needs one bit or more")
    edges = crossings(time, strobe, vdd / 2)
    if edges.size != 1:
        raise MeasureError(f"the strobe rose {edges.size} times, not once")
    at = edges[0] + settle
    if at > time[-1]:
        raise MeasureError("the run ends before the bus can be read")
    value = 0
    for index, bit in enumerate(bits):
        level = float(np.interp(at, time, np.asarray(bit, dtype=float)))
        if abs(level) < 0.1 * vdd:
            value = 2 * value
        elif abs(level - vdd) < 0.1 * vdd:
            value = 2 * value + 1
        else:
            raise MeasureError(f"bit {len(bits) - 1 - index} reads {level:.3f} V, neither low nor high")
    return value
