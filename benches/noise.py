#!/usr/bin/env python3
"""Jitter budget at 750 MHz (model, estimate) from .noise at the locked cycle's bias points and the ring's impulse sensitivity."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import params as blocks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import jitter  # noqa: E402
from loop import Loop  # noqa: E402

PACKAGE = ROOT / "rtl/pll_ctrl_pkg.sv"
FREF = 25e6
RATIO = 30
TARGET = FREF * RATIO
SEARCH_CODE = 8                 # the band search counts with the preset at this code
STAGES = 4
ESTIMATE = ("jitter is a model estimate: ngspice has no periodic noise analysis and its devices are silent in "
            "transient, so each source comes from .noise at the locked cycle's bias points, the ring's from its "
            "impulse sensitivity, and the loop model carries them to the output phase")

# KICKED TRANSIENT
STEPS_PER_CYCLE = 200
KICK_START = 60e-9              # the ring's period has settled within 0.02 ps by then
PERIOD_RUN = 50e-9              # the period is measured from PERIOD_FROM to here, before the kicks
PERIOD_FROM = 35e-9
PERIOD_LIMIT = 1.1              # longest period of the ring at the lock level, over the target's
KICK_SPACING = 4                # cycles from one kick to the next
PHASES = 16                     # phases of the kicks, spread evenly over the cycle
CHECKS = 4                      # phases kicked again with twice the charge, for linearity
KICK_CHARGE = 1e-15             # about 1 % of the node's charge swing
KICK_WIDTH = 10e-12             # sigma of each kick's Gaussian
SETTLE_CYCLES = 1.5             # edges this soon after a kick are not used for its phase
KICK_GUARD = 4 * KICK_WIDTH     # nor edges this soon before a kick
LINEARITY = 0.1                 # largest departure of the doubled kicks from the ISF, over its peak

# .NOISE
HELD_PHASES = 16
SPECTRUM = "dec 10 1e4 2e7"
GRID = np.logspace(4, math.log10(12.5e6), 141)
BODY_SCALE = 1000
DEVICES_PRINTED = 12
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
V2I = [("xv2i", "ib_v2i")]




class RunError(RuntimeError):
    """A simulation that failed or gave no usable answer."""


# NOISE OUTPUT

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    if len(names) != count or start + count != values_at or count < 2 or points < 1:
        raise measure.MeasureError(f"{path} lists {len(names)} of its {count} vectors")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise measure.MeasureError(f"{path} holds {len(tokens)} values, not {points} points of {count}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise measure.MeasureError(f"{path} holds a value that is not a real number") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    if np.any(table[:, 0] != np.arange(points)):
        raise measure.MeasureError(f"{path} numbers its points out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_noise(vectors, bodies=None):
    """{device: (total, flicker)} output densities, each device named by its block's instance and its own.

    ngspice names a transistor's total onoise.KIND.PATH.MODEL and its flicker part the same with
    .1overf, and a resistor's onoise_PATH with _1overf. The stand-ins that bodies names (resistor to
    device) are scaled up to the body's own noise.
    """
    bodies = bodies or {}
    devices = {}
    for name in vectors:
        if name.startswith("onoise.") and name.endswith(".1overf"):
            base = name[: -len(".1overf")]
            parts = base.split(".")[2:-1]
        elif name.startswith("onoise_") and name.endswith("_1overf"):
            base = name[: -len("_1overf")]
            parts = base[len("onoise_"):].split(".")[1:] or [base[len("onoise_"):]]
        else:
            continue
        if base not in vectors or not parts:
            raise measure.MeasureError(f"the noise output has {name} without its device's total")
        scale = 1.0
        if len(parts) == 1 and parts[0] in bodies:
            key, scale = bodies[parts[0]], BODY_SCALE
        elif len(parts) >= 2 and parts[0].startswith("x") and parts[1].startswith(("x", "r")):
            key = f"{parts[0]}.{parts[1]}"
        else:
            key = parts[0]
        total, flicker = scale * vectors[base], scale * vectors[name]
        if key in devices:
            devices[key] = (devices[key][0] + total, devices[key][1] + flicker)
        else:
            devices[key] = (total, flicker)
    if not devices:
        raise measure.MeasureError("the noise output names no device")
    bad = [key for key, (total, flicker) in devices.items() if np.any(total < 0) or np.any(flicker < 0)]
    if bad:
        raise measure.MeasureError(f"negative noise from {', '.join(bad[:3])}")
    return devices


# XHIGH_PO BODIES
# The kit models the xhigh_po body as a resistor whose value depends on its voltages, which ngspice turns
# into a noiseless behavioural source. Each body gets a linear resistor BODY_SCALE times its value in
# parallel, which loads it by 0.1 %, and that resistor's noise is scaled up to the body's.

SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}    # xhigh_po sheet resistance by the kit's corner, ohm


def sheet_resistance(header):
    found = set(re.findall(r"parameters_res_(nom|high|low)\.spice", Path(header).read_text()))
    if len(found) != 1:
        raise RunError(f"{header} names {len(found)} resistor corners, not one")
    return SHEET[found.pop()]


def bodies(corner, instance, cell, nets):
    """Lines of the stand-ins for every xhigh_po body of one instance, and {resistor: device}."""
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", corner.netlist.read_text(), re.M | re.S | re.I)
    if not match:
        raise RunError(f"the netlist has no {cell}")
    sheet = sheet_resistance(corner.header)
    lines, names = [], {}
    pattern = r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\d)p(\d+)\b(.*)$"
    for device, first, second, whole, fraction, rest in re.findall(pattern, match.group(0), re.M | re.I):
        width = float(f"{whole}.{fraction}")
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", rest, re.I)
        count = re.search(r"\bm\s*=\s*([0-9]+)", rest, re.I)
        if not length:
            raise RunError(f"{cell} {device} has no length")
        value = sheet * (float(length.group(1)) - 0.0592) / (width - 0.056 - 0.0672 * max(0.69 - width, 0))
        value /= int(count.group(1)) if count else 1
        ends = [nets.get(node.lower(), f"{instance}.{node.lower()}") for node in (first, second)]
        element = f"rbody_{instance}_{device.lower()}"
        lines.append(f"{element} {ends[0]} {ends[1]} {value * BODY_SCALE:.6g}")
        names[element] = f"{instance}.{device.lower()}"
    return "\n".join(lines), names


def spectrum(frequency, devices, keep, white=False):
    """The summed output density of the devices whose name keep accepts, on the report grid; white leaves out their flicker."""
    chosen = [name for name in devices if keep(name)]
    if not chosen:
        raise measure.MeasureError("no device of the group is in the noise output")
    density = sum(devices[name][0] - (devices[name][1] if white else 0) for name in chosen)
    return on_grid(frequency, np.maximum(density, 0.0))


def on_grid(frequency, density):
    return np.array([jitter.level(frequency, density, f) for f in GRID])


# LOCK POINT FROM THE PARAMETER FILE

def ring_curve(params, band):
    """(vctrl, frequency, itail) of a band's three ring runs."""
    try:
        points = [(vctrl, params[f"ring_f_{band}_{k}"], params[f"ring_itail_{band}_{k}"])
                  for k, vctrl in enumerate(blocks.RING_VCTRL)]
    except KeyError as missing:
        raise measure.MeasureError(f"the parameter file has no {missing.args[0]}") from None
    vctrl, f, itail = (np.array(column) for column in zip(*points))
    if np.any(f <= 0) or np.any(itail <= 0):
        raise measure.MeasureError(f"band {band} has a frequency or itail that is not positive")
    return vctrl, f, itail


def band_frequency(params, band, vctrl):
    """A band's frequency at a control voltage, from ln f quadratic in vctrl through its three runs."""
    points, f, _ = ring_curve(params, band)
    return float(np.exp(np.polyval(np.polyfit(points, np.log(f), 2), vctrl)))


def lock_point(params):
    """(band, vctrl, Kvco/f, itail) at N = 30: the band that the search keeps at code 8's level, and its lock level."""
    try:
        search = params[f"preset_level_{SEARCH_CODE}"]
    except KeyError:
        raise measure.MeasureError(f"the parameter file has no preset_level_{SEARCH_CODE}") from None
    found = {}
    low, high = 0, 15
    while low <= high:
        band = (low + high) // 2
        found[band] = band_frequency(params, band, search)
        low, high = (band + 1, high) if found[band] < TARGET else (low, band - 1)
    for band in (high, low):
        if 0 <= band <= 15 and band not in found:
            found[band] = band_frequency(params, band, search)
    band = measure.nearest_band(found, TARGET)
    points, f, itail = ring_curve(params, band)
    fit = np.polyfit(points, np.log(f), 2)
    low, high = 0.3, 1.4
    if not np.polyval(fit, low) < math.log(TARGET) < np.polyval(fit, high):
        raise measure.MeasureError(f"band {band} does not reach {TARGET / 1e6:.0f} MHz between {low} and {high} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.polyval(fit, middle) < math.log(TARGET) else (low, middle)
    vctrl = (low + high) / 2
    gain = float(np.polyval(np.polyder(fit), vctrl))
    current = float(np.exp(np.polyval(np.polyfit(points, np.log(itail), 2), vctrl)))
    return band, vctrl, gain, current


def tail_gain(params, band, vctrl):
    """d ln f / d ln itail of a band at a control voltage, from its three ring runs."""
    points, f, itail = ring_curve(params, band)
    current = np.log(itail)
    fit = np.polyfit(current, np.log(f), 2)
    at = np.polyval(np.polyfit(points, current, 2), vctrl)
    return float(np.polyval(np.polyder(fit), at))


def pump_code(band):
    try:
        text = PACKAGE.read_text()
    except OSError as error:
        raise RunError(f"cannot read {PACKAGE}: {error.strerror}") from None
    return measure.icp_table(text)[band]


def plan_loop(params, band, vctrl, gain, itail):
    """The linear loop at the lock point from the corner's measured filter, pump and oscillator gain."""
    code = pump_code(band)
    try:
        icp = params[f"cp_k_{code}"] * itail * (8 + code) / 15
        return Loop(icp=icp, r=params["lpf_r"] + params["lpf_r_mult"], c1=(params["lpf_m"] + 1) * params["lpf_c1"],
                    c2=params["lpf_c2"], r3=params["lpf_r3"], c3=params["lpf_c3"], kvco_per_v=gain, f=TARGET,
                    ratio=RATIO)
    except KeyError as missing:
        raise measure.MeasureError(f"the parameter file has no {missing.args[0]}") from None


# RING: IMPULSE SENSITIVITY FROM CHARGE KICKS

def kick_plan():
    """(cycles after KICK_START, charge) of every kick.

    Each phase gets a positive and a negative kick, and every fourth phase the same pair again at twice
    the charge right after it.
    """
    plan = []
    for k in range(PHASES):
        share = (k + 0.5) / PHASES
        plan += [(share, KICK_CHARGE), (share, -KICK_CHARGE)]
        if k % (PHASES // CHECKS) == 0:
            plan += [(share, 2 * KICK_CHARGE), (share, -2 * KICK_CHARGE)]
    return [(slot * KICK_SPACING + share, charge) for slot, (share, charge) in enumerate(plan)]


def kick_schedule(period):
    """(time, charge) of every kick, planned on the ring's own period."""
    return [(KICK_START + cycles * period, charge) for cycles, charge in kick_plan()]


def kick_source():
    """A current into p0 of Gaussian kicks, each carrying its charge, timed by v(kick_period), the period in ns.

    An expression of time is used because it sets no breakpoints, so that the steps around a kick stay
    like the rest of the cycle's. Whatever the kick still does that does not change sign with its
    charge cancels between the two kicks of a pair.
    """
    scale = 1 / (math.sqrt(2 * math.pi) * KICK_WIDTH)
    terms = [f"{charge * scale:+.6e}*exp(-0.5*((time-{KICK_START:.6e}-{cycles:.6f}e-9*v(kick_period))/{KICK_WIDTH:.3e})^2)"
             for cycles, charge in kick_plan()]
    return "bkick vss p0 i = 0\n" + "\n".join(f"+ {term}" for term in terms)


def ring_period(wave):
    """The ring's mean period from its p0 - n0 edges after PERIOD_FROM, up to PERIOD_RUN."""
    if wave["time"][-1] < PERIOD_RUN:
        raise measure.MeasureError(f"the run paused at {wave['time'][-1]:.4e} s, before {PERIOD_RUN:.4e} s")
    edges = measure.crossings(wave["time"], wave["v(p0)"] - wave["v(n0)"], 0.0)
    edges = edges[(edges > PERIOD_FROM) & (edges <= PERIOD_RUN)]
    if edges.size < 4:
        raise measure.MeasureError("the ring gave too few edges before the kicks")
    return float(np.mean(np.diff(edges)))


def cut_at(wave, stop):
    """The waveforms up to stop, with the last point interpolated at stop, as a run that ended there holds them."""
    time = wave["time"]
    if not time[0] < stop <= time[-1]:
        raise measure.MeasureError(f"the run does not reach {stop:.4e} s")
    inside = time < stop
    return {name: np.append(values[inside], np.interp(stop, time, values)) for name, values in wave.items()}


class Session:
    """One ngspice run driven through its pipe, so that a transient can pause, be read and go on."""

    DONE = "@@@done"
    FAILED = re.compile(r"\berror\b|timestep too small|aborted", re.I)

    def __init__(self, corner, name, body):
        self.name = name
        self.logfile = corner.folder / f"{name}.log"
        self.log = []
        deck = corner.deck(name, body)
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=corner.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.process.stdout.close()
        self.logfile.write_text("".join(self.log))

    def command(self, text):
        """Send one command and wait for its answer; an error in it fails the run."""
        self.process.stdin.write(f"{text}\necho {self.DONE}\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.extend(answer)
                raise RunError(f"ngspice stopped during '{text}' in {self.name}; see {self.logfile}")
            if line.rstrip().endswith(self.DONE) and "echo" not in line:
                break
            answer.append(line)
        self.log.extend(answer)
        # the prompt that echoes each command is not an answer
        failed = [line for line in answer if self.FAILED.search(line) and "->" not in line]
        if failed:
            raise RunError(f"ngspice failed on {self.name}: {failed[:3]}; see {self.logfile}")
        return "".join(answer)


def kick_run(corner, band, vctrl):
    """The V2I, ring and output buffer at the lock level, kicked on p0; the saved waveforms and the kicks' schedule.

    The run pauses at PERIOD_RUN, where the ring's period at 200 steps a cycle is read from its edges,
    sets the kicks' timing to that period and goes on to the end of the last kick's spacing. Up to the
    pause every kick's centre is 10 ns or more away, where its Gaussian is exactly zero.
    """
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    data = corner.data("kicks")
    nodes = [f"v({node})" for node in RING_NODES] + ["v(itail_ring)", "v(xring.tail0)"]
    span = kick_plan()[-1][0] + KICK_SPACING
    body = f"""
{blocks.SUPPLY}
vcontrol vsource 0 {vctrl:.5f}
rsource vsource vctrl 6k
{corner.core_bias(used=("ib_v2i",))}
{blocks.v2i_and_ring(corner, "", "vctrl", band)}
{corner.instance("xout", "outbuf", {"vdd": "vdd", "vss": "vss", "p": "p3", "n": "n3", "clk_out": "clk_out", "clk": "clk", "mon": "mon"})}
cload clk_out 0 100f
xmonload mon 0 0 vdd vdd mon_load sky130_fd_sc_hd__inv_1
vkick_period kick_period 0 {1e9 / TARGET:.6f}
{kick_source()}
.ic v(p0)={corner.vdd - 0.1:.3f} v(n0)={corner.vdd - 0.6:.3f}
.options method=trap
.save {' '.join(nodes)} {blocks.v2i_saves("xv2i", "ib_v2i")}
"""
    nodesets = ".nodeset " + " ".join(f"v(xv2i.{node})={level}" for node, level in blocks.V2I_NODESETS)
    missed = f"{blocks.v2i_missed('xv2i', 'ib_v2i', '{}[0]')} + {blocks.v2i_missed('xv2i', 'ib_v2i', '{}[last]')}"
    for attempt, start in enumerate(blocks.V2I_STARTS):
        with Session(corner, "kicks", body + start.format(nodesets=nodesets)) as run:
            for setting in ("set wr_vecnames", "set wr_singlescale", "option numdgt=12"):
                run.command(setting)

            # PERIOD BEFORE THE KICKS
            run.command(f"stop when time > {PERIOD_RUN:.4e}")
            run.command(f"tran {step:.4e} {KICK_START + span * PERIOD_LIMIT / TARGET:.5e} 0 {step:.4e}")
            data.unlink(missing_ok=True)
            run.command(f"wrdata {data} v(p0) v(n0)")
            period_ns = f"{ring_period(measure.read_wrdata(data, ['v(p0)', 'v(n0)'])) * 1e9:.12f}"
            period = float(period_ns) * 1e-9
            if period > PERIOD_LIMIT / TARGET:
                raise measure.MeasureError(f"the ring runs at {1e-6 / period:.1f} MHz at the lock level")

            # KICKS
            stop = float(f"{KICK_START + span * period:.9e}")
            run.command(f"alter vkick_period dc = {period_ns}")
            run.command("delete all")
            run.command(f"stop when time > {stop:.9e}")
            run.command("resume")
            run.command("let last = length(time) - 1")
            run.command(f"let v2i_bad = {missed}")
            if blocks.printed(run.command("print v2i_bad"), ["v2i_bad"])["v2i_bad"] == 0:
                data.unlink(missing_ok=True)
                run.command(f"wrdata {data} {' '.join(nodes)}")
                if not data.is_file():
                    raise RunError("kicks wrote no data")
                return cut_at(measure.read_wrdata(data, nodes), stop), kick_schedule(period)
        (corner.folder / "kicks.log").rename(corner.folder / f"kicks_start{attempt}.log")
    raise RunError(f"kicks: the V2I sits off its true operating point from every start; see {corner.folder}")


def segment_offsets(edges, centres, settle, start, guard=0.0):
    """Common period and the edges' offset between kicks, from a least-squares line with one offset a segment.

    Edges before start, and from each kick's centre to settle periods after it, are left out: the
    ring's amplitude is still settling there. So is an edge within guard before a kick's centre, which
    the kick's leading part has already moved.
    """
    edges = np.asarray(edges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if edges.size < 3 or centres.size < 1:
        raise measure.MeasureError("too few edges or kicks")
    guess = float(np.median(np.diff(edges)))
    segment = np.searchsorted(centres, edges)
    after = np.concatenate(([-np.inf], centres))[segment]
    following = np.concatenate((centres, [np.inf]))[segment]
    used = (edges > after + settle * guess) & (edges > start) & (edges < following - guard)
    counts = np.bincount(segment[used], minlength=centres.size + 1)
    if np.any(counts < 2):
        raise measure.MeasureError("a stretch between kicks holds fewer than two settled edges")
    index = np.arange(edges.size)[used]
    matrix = np.zeros((index.size, centres.size + 2))
    matrix[np.arange(index.size), segment[used]] = 1
    matrix[:, -1] = index
    solution, *_ = np.linalg.lstsq(matrix, edges[used], rcond=None)
    return float(solution[-1]), solution[:-1]


def impulse_sensitivity(wave, schedule):
    """The kicks' phases and phase shifts, the period, and p0's capacitance and charge swing.

    Each phase is kicked with a charge and then with its negative, so that the shift per charge is
    half their difference and their mean shows what is not linear in the charge.
    """
    time = wave["time"]
    edges = measure.crossings(time, wave["v(p0)"] - wave["v(n0)"], 0.0)
    centres = np.array([centre for centre, _ in schedule])
    charges = np.array([charge for _, charge in schedule])
    period, offsets = segment_offsets(edges, centres, SETTLE_CYCLES, KICK_START - 8 / TARGET, KICK_GUARD)
    shifts = -2 * np.pi * np.diff(offsets) / period
    before = np.array([edges[edges < centre][-1] for centre in centres])
    phases = 2 * np.pi * ((centres - before) / period % 1)
    pairs = np.arange(0, centres.size, 2)
    if np.any(charges[pairs] != -charges[pairs + 1]):
        raise measure.MeasureError("the kicks do not come in pairs of opposite charge")
    sensitivity = (shifts[pairs] - shifts[pairs + 1]) / (charges[pairs] - charges[pairs + 1])
    even = (shifts[pairs] + shifts[pairs + 1]) / 2
    # The node's jump over a kick against the same points a cycle earlier gives its capacitance.
    span = 4 * KICK_WIDTH
    jumps = [np.interp(centre + span, time, wave["v(p0)"]) - np.interp(centre - span, time, wave["v(p0)"])
             - np.interp(centre + span - period, time, wave["v(p0)"]) + np.interp(centre - span - period, time, wave["v(p0)"])
             for centre in centres]
    quiet = (time > KICK_START - 4 * period) & (time < KICK_START - 3 * KICK_WIDTH)
    middle = phases[pairs] + np.angle(np.exp(1j * (phases[pairs + 1] - phases[pairs]))) / 2
    return {"phases": jitter.wrapped(middle), "sensitivity": sensitivity,
            "charges": charges[pairs], "even": even, "period": period,
            "capacitance": float(np.median(charges / np.array(jumps))),
            "swing": float(np.ptp(wave["v(p0)"][quiet])), "edge": float(before[0])}


def linearity(phases, sensitivity, charges, spread=0.01):
    """Largest departure of the larger kicks' sensitivity from the smaller kicks' at the same phase, over its peak.

    Each larger kick is compared with the smaller kick nearest its phase, which must lie within spread
    of a cycle.
    """
    phases = jitter.wrapped(phases)
    small = charges == charges.min()
    if small.sum() < 4 or small.all():
        raise measure.MeasureError("two kick sizes are needed, four or more of the smaller")
    worst = 0.0
    for phase, value in zip(phases[~small], sensitivity[~small]):
        distance = np.abs(np.angle(np.exp(1j * (phases[small] - phase))))
        nearest = int(np.argmin(distance))
        if distance[nearest] > 2 * np.pi * spread:
            raise measure.MeasureError(f"no smaller kick within {spread:.0%} of a cycle of a larger one")
        worst = max(worst, abs(value - sensitivity[small][nearest]))
    return float(worst / np.max(np.abs(sensitivity[small])))


# RING: DEVICE NOISE AT HELD NODES

def held_ring(corner, band, wave, edge, period):
    """.noise of the ring with its nodes held at each of HELD_PHASES points of an unkicked cycle.

    Each source's current into p0 and into n0 is read from the sources that hold them. itail is held
    too, so the V2I and the ring's tail diode, counted with the V2I, add nothing here.
    """
    time = wave["time"]
    phases = 2 * np.pi * np.arange(HELD_PHASES) / HELD_PHASES
    levels = {node: np.interp(edge + phases / (2 * np.pi) * period, time, wave[f"v({node})"])
              for node in (*RING_NODES, "itail_ring")}
    nets = {"vdd": "vdd", "vss": "vss", "itail": "itail_ring",
            **{f"band{bit}": level for bit, level in zip((3, 2, 1, 0), blocks.bits(band))},
            **{node: node for node in RING_NODES}}
    holds = "\n".join(f"vh{node} {node} 0 dc {levels[node][0]:.6f}" for node in levels)
    steps, files = [], []
    for k in range(HELD_PHASES):
        alters = "\n".join(f"alter vh{node} dc = {levels[node][k]:.6f}" for node in levels)
        steps.append(alters)
        for side in ("p0", "n0"):
            raw = corner.folder / f"held_{k}_{side}.raw"
            raw.unlink(missing_ok=True)
            files.append(raw)
            analysis = len(files) * 2 - 1
            steps.append(f"noise v(out_{side}) vnoise_in dec 1 1e4 1e5 1\nsetplot noise{analysis}\nwrite {raw}")
    body = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
{holds}
{corner.instance("xring", "ring", nets)}
hout_p0 out_p0 0 vhp0 1
hout_n0 out_n0 0 vhn0 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
.control
set sqrnoise
set filetype=ascii
{chr(10).join(steps)}
quit
.endc
"""
    corner.run("held", body)
    names = ring_names(corner.netlist.read_text())
    found = {}
    for k in range(HELD_PHASES):
        for side in ("p0", "n0"):
            vectors = read_raw(files[2 * k + (side == "n0")])
            for path, (total, flicker) in merged(device_noise(vectors), names).items():
                if not path.startswith("xring."):
                    continue
                white = max(float(total[0] - flicker[0]), 0.0)
                coefficient = float(flicker[0] * vectors["frequency"][0])
                record = found.setdefault(path, {"p0": ([], []), "n0": ([], [])})
                record[side][0].append(white)
                record[side][1].append(coefficient)
    # A tail's noise leaves p0 and n0 alike; a pair device's or a switch's leaves one node and enters the other.
    return {path: (phases, record["p0"][0], record["n0"][0], record["p0"][1], record["n0"][1],
                   1.0 if "tail" in path else -1.0)
            for path, record in found.items()}


def merged(devices, names):
    """Device noise with the fingers that names maps to one device added into it."""
    result = {}
    for path, (total, flicker) in devices.items():
        key = names.get(path, path)
        if key in result:
            result[key] = (result[key][0] + total, result[key][1] + flicker)
        else:
            result[key] = (total, flicker)
    return result


def tail_gain_from_isf(devices, sensitivity, current, tail="xring.xmtail0", points=512):
    """d ln f / d ln itail from the ISF for a change of every stage's tail current, to check the ring runs' figure.

    The tail's flicker reaches p0 and n0 in the shares that the pair steers at each phase, so the
    square roots of the two densities over their sum's square give the shares.
    """
    if tail not in devices:
        raise measure.MeasureError(f"the held ring's noise has no {tail}")
    phases, _, _, flicker_p, flicker_n, _ = devices[tail]
    first, second = np.sqrt(np.asarray(flicker_p)), np.sqrt(np.asarray(flicker_n))
    if np.any(first + second <= 0):
        raise measure.MeasureError("the tail's noise reaches neither node at some phase")
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    share_p = jitter.periodic(phases, first / (first + second), grid)
    share_n = jitter.periodic(phases, second / (first + second), grid)
    # tail current is drawn out of the nodes, a negative charge
    rate = -STAGES * np.mean(sensitivity(grid) * share_p + sensitivity(grid + np.pi) * share_n)
    return float(rate * current / (2 * np.pi * TARGET))


# LOOP SOURCES BY .NOISE

def ring_mirror(text):
    """{role: [(device, model, parameters)]} of the ring's tail diode (xmd) and tails (xmtail0 to 3).

    A device is found by its connections, so that the drawn ring's extraction, which renumbers every
    device and draws each finger as its own, gives the same roles as the schematic.
    """
    match = re.search(r"^\.subckt ring .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RunError("the netlist has no ring")
    body = re.sub(r"\n\+", " ", match.group(0))
    roles = {}
    pattern = r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet\S*)\s*(.*)$"
    for device, drain, gate, source, bulk, model, rest in re.findall(pattern, body, re.M | re.I):
        ends = {drain.lower(), source.lower()}
        if gate.lower() != "itail" or bulk.lower() != "vss" or "vss" not in ends:
            continue
        other = (ends - {"vss"}) or {"vss"}
        net = other.pop()
        if net == "itail":
            role = "xmd"
        elif re.fullmatch(r"tail\d", net):
            role = f"xm{net}"
        else:
            continue
        parameters = re.sub(r"\b(mult|m)\s*=\s*\S+", "", rest, flags=re.I).strip()
        roles.setdefault(role, []).append((device.lower(), model, parameters))
    for role in ("xmd", *(f"xmtail{k}" for k in range(STAGES))):
        if role not in roles:
            raise RunError(f"the ring has no {role} (a device with its gate on itail and its drain on "
                           f"{'itail' if role == 'xmd' else role[2:]})")
        if len({(model.lower(), *size(parameters)) for _, model, parameters in roles[role]}) != 1:
            raise RunError(f"the ring's {role} is drawn from unlike devices")
    return roles


def size(parameters):
    """(W, L, nf) of a transistor's parameter string; each is needed."""
    found = []
    for key in ("w", "l", "nf"):
        match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", parameters, re.I)
        if not match and key != "nf":
            raise RunError(f"a ring transistor has no {key}: {parameters}")
        found.append(float(match.group(1)) if match else 1.0)
    return tuple(found)


def ring_tail(corner):
    """The ring's tail mirror as it loads itail, copied from the netlist.

    It is the diode, the other stages' tail gates, and one tail whose drain is held at tail_meter, where
    its current is measured. A device drawn as several fingers is copied as one finger times their count.
    """
    roles = ring_mirror(corner.netlist.read_text())
    (_, diode, diode_size), count = roles["xmd"][0], len(roles["xmd"])
    (_, tail, tail_size), fingers = roles["xmtail0"][0], len(roles["xmtail0"])
    return "\n".join([
        f"xtaildiode itail itail vss vss {diode} {diode_size} m={count}",
        f"xtailgates vss itail vss vss {tail} {tail_size} m={(STAGES - 1) * fingers}",
        f"xtailcopy tail_meter itail vss vss {tail} {tail_size} m={fingers}",
    ])


def ring_names(text):
    """{xring.device: xring.role} for the tail fingers of an extracted ring, whose devices are renumbered."""
    return {f"xring.{device}": f"xring.{role}" for role, devices in ring_mirror(text).items()
            for device, _, _ in devices if device != role}


BIAS_NETS = {"vdd": "vdd", "vss": "vss", "en": "en", "ib_lpf": "ib_lpf", "ib_v2i": "ib_v2i"}


def v2i_nets(vctrl_net):
    return {"vdd": "vdd", "vss": "vss", "vctrl": vctrl_net, "ib": "ib_v2i", "preset": "vss", "itail": "itail", "iref": "iref"}


def stand_ins(corner, *instances):
    """Body stand-ins of several instances, each given as (instance, cell, nets)."""
    found = [bodies(corner, *instance) for instance in instances]
    return "\n".join(lines for lines, _ in found), {key: value for _, names in found for key, value in names.items()}


def v2i_noise(corner, vctrl, tail_level):
    """Noise of a ring tail's current from the bias, the V2I at the lock level, and the ring's tail diode."""
    raw = corner.folder / "v2i_noise.raw"
    raw.unlink(missing_ok=True)
    resistors, names = stand_ins(corner, ("xbias", "bias", BIAS_NETS), ("xv2i", "v2i", v2i_nets("vctrl")))
    body = f"""
{blocks.SUPPLY}
vcontrol vctrl 0 {vctrl:.5f}
{corner.core_bias(used=("ib_v2i",))}
{corner.instance("xv2i", "v2i", v2i_nets("vctrl"))}
{blocks.diode("xdiref", "iref")}
{resistors}
{ring_tail(corner)}
vtail tail_meter 0 dc {tail_level:.5f}
hout out 0 vtail 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
.control
op
let tail_current = -i(vtail)
print tail_current
let v2i_bad = {blocks.v2i_missed("xv2i", "ib_v2i")}
print v2i_bad
set sqrnoise
set filetype=ascii
noise v(out) vnoise_in {SPECTRUM} 1
setplot noise1
write {raw}
quit
.endc
"""
    output = corner.run("v2i_noise", body, v2i=V2I)
    current = blocks.printed(output, ["tail_current"])["tail_current"]
    if not current > 0:
        raise RunError(f"the measured tail carries {current:.3e} A")
    vectors = read_raw(raw)
    return {"frequency": vectors["frequency"], "devices": device_noise(vectors, names), "current": current}


def pump_noise(corner, band, vctrl):
    """Output current noise of the pump into vcp held at the lock level, with up and dn off, then on."""
    code = pump_code(band)
    files = {state: corner.folder / f"pump_{state}.raw" for state in ("off", "on")}
    for path in files.values():
        path.unlink(missing_ok=True)
    nets = {"vdd": "vdd", "vss": "vss", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
            **{f"icp{bit}": level for bit, level in zip((3, 2, 1, 0), blocks.bits(code))}, "iref": "iref", "vcp": "vcp"}
    resistors, names = stand_ins(corner, ("xbias", "bias", BIAS_NETS), ("xv2i", "v2i", v2i_nets("vctrl")),
                                 ("xcp", "cp", nets))
    body = f"""
{blocks.SUPPLY}
vcontrol vctrl 0 {vctrl:.5f}
{corner.core_bias(used=("ib_v2i",))}
{corner.instance("xv2i", "v2i", v2i_nets("vctrl"))}
{blocks.ring_input("itail")}
{resistors}
vup up 0 dc 0
vupb upb 0 dc {{vdd}}
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
{corner.instance("xcp", "cp", nets)}
vhold vcp 0 dc {vctrl:.5f}
hout out 0 vhold 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
.control
{blocks.V2I_TALLY_START}
op
{blocks.v2i_tally(blocks.v2i_missed("xv2i", "ib_v2i"))}
set sqrnoise
set filetype=ascii
noise v(out) vnoise_in {SPECTRUM} 1
setplot noise1
write {files["off"]}
alter vup dc = {corner.vdd}
alter vupb dc = 0
alter vdn dc = {corner.vdd}
alter vdnb dc = 0
op
{blocks.v2i_tally(blocks.v2i_missed("xv2i", "ib_v2i"))}
{blocks.V2I_TALLY_END}
noise v(out) vnoise_in {SPECTRUM} 1
setplot noise3
write {files["on"]}
quit
.endc
"""
    corner.run("pump_noise", body, v2i=V2I)
    result = {}
    for state, path in files.items():
        vectors = read_raw(path)
        result[state] = {"frequency": vectors["frequency"], "devices": device_noise(vectors, names)}
    return result


def filter_noise(corner, vctrl):
    """Open-loop noise at vctrl from the filter: its resistors, and the multiplier with its bias."""
    raw = corner.folder / "filter_noise.raw"
    raw.unlink(missing_ok=True)
    nets = {"vdd": "vdd", "vss": "vss", "vcp": "vcp", "ib": "ib_lpf", "preset": "vss", "boost": "vss",
            **{f"plev{bit}": level for bit, level in zip((3, 2, 1, 0), blocks.bits(SEARCH_CODE))}, "vctrl": "vctrl"}
    resistors, names = stand_ins(corner, ("xbias", "bias", BIAS_NETS), ("xlpf", "lpf", nets))
    body = f"""
{blocks.SUPPLY}
{corner.core_bias(used=("ib_lpf",))}
{corner.instance("xlpf", "lpf", nets)}
{resistors}
* vcp is held at the lock level through an inductor that is open over the noise band.
vlevel level 0 dc {vctrl:.5f}
lhold level vcp 1e6
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
* Plain Newton can end on a false point of the filter's xhigh_po bodies, so gmin stepping finds it.
.option noopiter
.control
op
let vctrl_op = v(vctrl)
let node_a = v(xlpf.a)
print vctrl_op node_a
set sqrnoise
set filetype=ascii
noise v(vctrl) vnoise_in {SPECTRUM} 1
setplot noise1
write {raw}
quit
.endc
"""
    output = corner.run("filter_noise", body)
    level = blocks.printed(output, ["vctrl_op"])["vctrl_op"]
    if abs(level - vctrl) > 0.01:
        raise RunError(f"the filter's operating point puts vctrl at {level:.4f} V, not {vctrl:.4f} V")
    vectors = read_raw(raw)
    return {"frequency": vectors["frequency"], "devices": device_noise(vectors, names)}


# BUDGET

PUMP = ("xcp.", "xv2i.", "xbias.", "xdib_")
RESISTORS = ("xlpf.xr1", "xlpf.xr3")


def output_phase(loop, gain, duty, v2i, pump, lpf, free_ring, white):
    """Phase noise density at the output from each source (rad^2/Hz on the report grid); white leaves out flicker."""
    vco = jitter.vco_shaping(loop, GRID)
    relative = (gain * TARGET) ** 2 * jitter.frequency_to_phase(GRID) / v2i["current"] ** 2

    def group(deck, keep):
        return spectrum(deck["frequency"], deck["devices"], keep, white)

    pumped = (duty * group(pump["on"], lambda name: name.startswith(PUMP))
              + (1 - duty) * group(pump["off"], lambda name: name.startswith(PUMP)))
    return {
        "pump": pumped * jitter.current_shaping(loop, GRID),
        "multiplier": group(lpf, lambda name: name.startswith(("xlpf.", "xbias.", "xdib_")) and name not in RESISTORS)
        * jitter.vctrl_shaping(loop, GRID),
        "resistors": group(lpf, lambda name: name in RESISTORS) * jitter.vctrl_shaping(loop, GRID),
        "v2i": group(v2i, lambda name: name.startswith(("xv2i.", "xbias.", "xdib_"))) * relative * vco,
        "ring": (free_ring + group(v2i, lambda name: name == "xtaildiode") * relative) * vco,
    }


def device_jitter(loop, gain, duty, v2i, pump, lpf, held, sensitivity):
    """Jitter in ps that each device alone gives, over every .noise run."""
    vco = jitter.vco_shaping(loop, GRID)
    relative = (gain * TARGET) ** 2 * jitter.frequency_to_phase(GRID) / v2i["current"] ** 2
    found = {}

    def add(name, density):
        found[name] = jitter.jitter(GRID, density, TARGET) * 1e12

    for name in v2i["devices"]:
        if name.startswith(("xv2i.", "xbias.", "xdib_")) or name == "xtaildiode":
            add(f"v2i:{name}", spectrum(v2i["frequency"], v2i["devices"], lambda other: other == name) * relative * vco)
    for name in lpf["devices"]:
        if name.startswith(("xlpf.", "xbias.", "xdib_")):
            add(f"lpf:{name}", spectrum(lpf["frequency"], lpf["devices"], lambda other: other == name)
                * jitter.vctrl_shaping(loop, GRID))
    for name in pump["on"]["devices"]:
        if name.startswith(PUMP):
            density = sum(share * spectrum(pump[state]["frequency"], pump[state]["devices"], lambda other: other == name)
                          for state, share in (("on", duty), ("off", 1 - duty)))
            add(f"pump:{name}", density * jitter.current_shaping(loop, GRID))
    for name, item in held.items():
        add(f"ring:{name}", jitter.ring_density(GRID, sensitivity, {name: item}, STAGES) * vco)
    return dict(sorted(found.items(), key=lambda pair: -pair[1]))


def budget(corner, params, loop, band, vctrl):
    """Integrated jitter at 750 MHz, 10 kHz to 12.5 MHz, by source (model, estimate); writes noise.csv."""
    started = corner.cpu
    try:
        duty = params["pfd_reset_delay"] * FREF
    except KeyError:
        raise measure.MeasureError("the parameter file has no pfd_reset_delay") from None
    if not 0 < duty < 0.2:
        raise measure.MeasureError(f"a reset overlap of {duty:.3f} of the cycle is not a reset pulse")

    # RING SENSITIVITY AND NOISE
    wave, schedule = kick_run(corner, band, vctrl)
    kicks = impulse_sensitivity(wave, schedule)
    error = linearity(kicks["phases"], kicks["sensitivity"], kicks["charges"])
    if error > LINEARITY:
        raise measure.MeasureError(f"the doubled kicks depart from the ISF by {error:.1%} of its peak")
    small = kicks["charges"] == KICK_CHARGE
    phases, sensitivity = kicks["phases"][small], kicks["sensitivity"][small]
    held = held_ring(corner, band, wave, kicks["edge"], kicks["period"])
    free_ring = jitter.ring_density(GRID, lambda x: jitter.periodic(phases, sensitivity, x), held, STAGES)
    tail_level = measure.mean_over(wave["time"], wave["v(xring.tail0)"], KICK_START - 4 * kicks["period"], KICK_START)

    # LOOP SOURCES
    v2i = v2i_noise(corner, vctrl, tail_level)
    pump = pump_noise(corner, band, vctrl)
    lpf = filter_noise(corner, vctrl)

    # PHASE AT THE OUTPUT
    gain = tail_gain(params, band, vctrl)
    phase = output_phase(loop, gain, duty, v2i, pump, lpf, free_ring, white=False)
    ring_white = jitter.ring_density(GRID, lambda x: jitter.periodic(phases, sensitivity, x),
                                     {name: (*item[:3], np.zeros_like(item[3]), np.zeros_like(item[4]), item[5])
                                      for name, item in held.items()}, STAGES)
    white = output_phase(loop, gain, duty, v2i, pump, lpf, ring_white, white=True)
    sources = {name: jitter.jitter(GRID, density, TARGET) * 1e12 for name, density in phase.items()}
    total = sum(phase.values())
    columns = ["frequency_hz", *(f"{name}_dbc" for name in phase), "total_dbc"]
    rows = [",".join(columns)]
    for k, f in enumerate(GRID):
        values = [jitter.ssb_dbc(density[k]) for density in (*phase.values(), total)]
        rows.append(f"{f:.6e}," + ",".join(f"{value:.3f}" for value in values))
    (corner.folder / "noise.csv").write_text("\n".join(rows) + "\n")

    dc, rms, amplitudes = jitter.isf_fourier(phases, sensitivity)
    check = tail_gain_from_isf(held, lambda x: jitter.periodic(phases, sensitivity, x), v2i["current"])
    charge = kicks["capacitance"] * kicks["swing"]
    isf = {
        "kicks": 2 * int(kicks["charges"].size), "kick_fc": KICK_CHARGE * 1e15, "linearity_pct": error * 100,
        "even_mrad": float(np.max(np.abs(kicks["even"]))) * 1e3,
        "ring_mhz": 1e-6 / kicks["period"], "node_ff": kicks["capacitance"] * 1e15, "swing_v": kicks["swing"],
        "qmax_fc": charge * 1e15, "gamma_rms": rms * charge, "gamma_dc": dc * charge,
        "gamma_1": amplitudes[0] * charge, "gamma_2": amplitudes[1] * charge, "tail_gain": check,
    }
    figures = {
        "tail_gain": gain, "reset_duty": duty,
        "white_jitter_ps": jitter.jitter(GRID, sum(white.values()), TARGET) * 1e12, "cpu_s": corner.cpu - started,
    }
    devices = device_jitter(loop, gain, duty, v2i, pump, lpf, held, lambda x: jitter.periodic(phases, sensitivity, x))
    return {"jitter_ps": jitter.jitter(GRID, total, TARGET) * 1e12, "sources": sources, "isf": isf, "figures": figures,
            "devices": devices}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, help="parameter file (default tests/cases/params_CORNER.txt)")
    arguments = parser.parse_args()
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set: run this through signoff, which sets it")
    path = arguments.params or ROOT / f"tests/cases/params_{environment['corner']}.txt"
    try:
        corner = blocks.Corner(environment["header"], environment["netlist"], environment["dir"],
                               float(environment["vdd"]), environment["corner"])
        params = blocks.read_params(path)
        band, vctrl, gain, itail = lock_point(params)
        loop = plan_loop(params, band, vctrl, gain, itail)
        result = budget(corner, params, loop, band, vctrl)
    except (RunError, blocks.RunError, measure.MeasureError, jitter.JitterError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    print(f"# {ESTIMATE}")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name, value in result["sources"].items():
        print(f"jitter_{name}_ps = {value:.4g}")
    power = sum(value ** 2 for value in result["sources"].values())
    for name, value in result["sources"].items():
        print(f"share_{name}_pct = {100 * value ** 2 / power:.3g}")
    print(f"# largest source: {jitter.worst(result['sources'])}")
    for name, value in list(result["devices"].items())[:DEVICES_PRINTED]:
        print(f"# device {name}: {value:.3g} ps")
    print(f"band = {band}")
    print(f"vctrl_mv = {vctrl * 1e3:.2f}")
    print(f"kvco_per_v = {gain:.4g}")
    print(f"icp_ua = {loop.icp * 1e6:.2f}")
    for name, value in result["isf"].items():
        print(f"isf_{name} = {value:.4g}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
