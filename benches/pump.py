#!/usr/bin/env python3
"""Detector, pump and filter closed through the ring's measured gain: reference spur and static phase error."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import characterise
import measure
from characterise import RunError
from logic import BENCH, MODELS, PARAMS, RTL

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from loop import Loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR_MODEL = "benches/models/oscillator_beh.sp"

FREF = characterise.FREF
RATIO = 16                      # the lowest ratio keeps the lowest band, so the table's lowest code
LOCK_VCTRL = 0.5                # the window's low end, where Icp is lowest at a code
TARGET = FREF * RATIO
GAIN_SPAN = 20e-3               # ring runs either side of the lock level
CYCLES_JUDGED = 10
STEP = 4e-9                     # largest time step of the closed run
COMPARED_AFTER = 10e-9          # the first feedback edge after this is the first one compared, near 41 ns
PIECE = 0.2e-6
LIMIT = 8e-6
TOLERANCE = 2e-12
# The settling rule must hold for longer than the loop's slowest time constant at the run's own pump
# current, gain and filter, so the hold is that time constant times HOLD_FACTOR.
HOLD_FACTOR = 1.1

# ngspice cuts trtol from 7 to 1 as soon as an XSPICE instance is present, which nearly doubles the
# time points of the transistor blocks. trtol goes back to 7, and chgtol comes down from 10 fC to 0.1 fC
# in its place, because the static offset rests on the pump's net charge each cycle (0.1 fC a picosecond
# at 95 uA). With trtol at 7 and the default chgtol, a mismatch sample at tt was 26 ps off after 3 us.
OPTIONS = ".options xtrtol=7 chgtol=1e-16"


# MEASUREMENTS

def fundamental(time, value, edges):
    """Amplitude of the component of value at the edges' rate, over the whole cycles from the first edge to the last.

    The waveform is taken as straight between its samples and resampled on a fine even grid, so that
    the sum over whole cycles holds no leakage from the mean or from other harmonics.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise measure.MeasureError("a waveform needs equal time and value arrays of two points or more")
    if edges.ndim != 1 or edges.size < 2:
        raise measure.MeasureError("two or more edges are needed to span a whole cycle")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(edges))):
        raise measure.MeasureError("a time, value or edge is not a number")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the times or the edges do not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("the cycles reach outside the waveform")
    cycles = edges.size - 1
    points = 512 * cycles
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return float(2 * abs(np.sum(sampled * np.exp(-1j * phase))) / points)


def spur_dbc(kvco_hz_per_v, amplitude, fref=FREF):
    """Reference sideband of the output, in dBc, from the control voltage's ripple at fref.

    A sinusoid of amplitude A on vctrl frequency-modulates the output with a deviation Kvco A, and for
    a small index each sideband is Kvco A / (2 fref) of the carrier.
    """
    for name, number in (("Kvco", kvco_hz_per_v), ("ripple amplitude", amplitude), ("fref", fref)):
        if not (math.isfinite(number) and number > 0):
            raise measure.MeasureError(f"a {name} of {number} gives no sideband")
    return 20 * math.log10(kvco_hz_per_v * amplitude / (2 * fref))


def solver_counts(text, name):
    """Newton iterations and time points, the rejected ones included, from ngspice's rusage listing."""
    counts = {}
    for key, label in (("iterations", "Total iterations"), ("timepoints", "Transient timepoints")):
        found = re.findall(rf"\b{label} = (\S+)", text)
        if len(found) != 1 or not found[0].isdigit():
            raise RunError(f"the {name} run printed no single count of '{label}'")
        counts[key] = int(found[0])
    return counts


def slowest_time_constant(loop):
    """Longest time constant among the closed loop's poles (linear model, s)."""
    # 1 + G = 0 with G = Icp/(2 pi) Z(s) Kvco/(N s) and Z = (1 + s R C1) / Y(s)
    r, c1, c2, r3, c3 = loop.r, loop.c1, loop.c2, loop.r3, loop.c3
    zero = np.polynomial.Polynomial([1, r * c1])
    pole = np.polynomial.Polynomial([1, r3 * c3])
    s = np.polynomial.Polynomial([0, 1])
    admittance = s * c1 * pole + s * c2 * zero * pole + s * c3 * zero
    gain = loop.icp / (2 * np.pi) * loop.kvco / loop.ratio
    roots = (s * admittance + gain * zero).roots()
    if roots.size == 0 or np.any(roots.real >= 0):
        raise measure.MeasureError("the linear loop has a pole that does not decay")
    return float(np.max(-1 / roots.real))


def lock_figures(reference, offsets, hold, tolerance=TOLERANCE, cycles=CYCLES_JUDGED):
    """The static figures of a closed run, or only the settling state while the offsets still move.

    phase_error_ps (the mean offset of the last cycles, feedback late positive) and lock_wander_ps come
    out only once the settling rule has held for hold, because a run that has not settled has no static figure.
    """
    settled = measure.settling(reference, offsets, tolerance, hold, cycles)
    figures = {"settled": int(settled is not None)}
    if settled is not None:
        wander, mean = measure.lock_figures(offsets, cycles)
        figures.update({"phase_error_ps": mean * 1e12, "lock_wander_ps": wander * 1e12, "settle_us": settled * 1e6})
    return figures


# COLD START OF THE LOGIC

def parse_cold_start(output, label):
    """Band and pump code that a cold start kept, from the logic bench's lines; a failed case fails."""
    ran = re.search(rf"^ran {re.escape(label)} failures (\d+)$", output, re.M)
    if not ran:
        raise RunError(f"the cold start {label} did not run to its end")
    if int(ran.group(1)) != 0:
        raise RunError(f"the cold start {label} failed {ran.group(1)} checks")
    found = re.findall(rf"^case {re.escape(label)}: band (\d+), icp (\d+), lock in (\S+) us$", output, re.M)
    if len(found) != 1:
        raise RunError(f"the cold start {label} printed {len(found)} band lines, not one")
    band, icp, lock = found[0]
    try:
        lock_us = float(lock)
    except ValueError:
        raise RunError(f"the cold start {label} printed a lock time of {lock}") from None
    band, icp = int(band), int(icp)
    if not (0 <= band <= 15 and 0 <= icp <= 15):
        raise RunError(f"the cold start {label} kept band {band} and code {icp}, not four-bit codes")
    return band, icp, lock_us


def cold_start(corner, name):
    """The logic's cold start at N = 16 around the block models at this corner (Icarus): band, code, lock time."""
    params = ROOT / PARAMS.format(name)
    if not params.is_file():
        raise RunError(f"no parameter file {params.relative_to(ROOT)} for corner {name}")
    vvp = corner.folder / "logic_tb.vvp"
    vvp.unlink(missing_ok=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *RTL, *MODELS, BENCH], cwd=ROOT,
                                  capture_output=True, text=True)
        if compiled.returncode != 0 or not vvp.is_file():
            raise RunError(f"the logic bench does not compile: {(compiled.stdout + compiled.stderr).strip()[:300]}")
        label = f"pump_{name}_{RATIO}"
        result = subprocess.run(["vvp", "-n", str(vvp), "+case=cold", f"+label={label}", f"+params={params}",
                                 f"+ratio={RATIO}"], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run Icarus: {error.strerror}") from None
    (corner.folder / "cold_start.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"vvp exited with {result.returncode}; see {corner.folder / 'cold_start.log'}")
    return parse_cold_start(result.stdout, label)


# CLOSED RUN

def oscillator_at_lock(gain):
    """Model oscillator and divider whose ln f runs through TARGET at LOCK_VCTRL with the ring's gain."""
    return {
        "v1": LOCK_VCTRL - GAIN_SPAN, "f1": TARGET * math.exp(-gain * GAIN_SPAN),
        "v2": LOCK_VCTRL + GAIN_SPAN, "f2": TARGET * math.exp(gain * GAIN_SPAN), "n": RATIO,
    }


def reference_pwl(delay, stop):
    """The reference source as a listed waveform: 200 ps edges, 19.8 ns high, every 40 ns from delay to stop.

    ngspice's pulse source loses the breakpoint at the start of a rising edge in some periods (at tt,
    the periods near 1.92, 2.40 and 3.84 us), which moves that buffered edge 5 to 7 ps early and starts a
    chatter in the closed run. Listed corners are breakpoints in every period.
    """
    points = ["0 0"] if delay > 0 else []
    start = delay
    while start < stop:
        points.append(f"{start:.12e} 0 {start + 200e-12:.12e} {{vdd}} {start + 20e-9:.12e} {{vdd}} {start + 20.2e-9:.12e} 0")
        start += 1 / FREF
    return "vref refsource 0 pwl(" + "\n+ ".join(points) + ")"


def with_reference(deck, delay, stop):
    """A deck from characterise.circuit with its pulse reference replaced by the listed one."""
    pulse = re.findall(r"^vref refsource 0 pulse\(.*\)$", deck, re.M)
    if len(pulse) != 1:
        raise RunError("the deck holds no single pulse reference to replace")
    return deck.replace(pulse[0], reference_pwl(delay, stop))


def hold_lines(resistance):
    """vcp tied to the lock level through a resistor: 1 Ohm holds it, 1e13 Ohm leaves the loop free."""
    return f"vhold hold 0 {LOCK_VCTRL}\nrhold hold xcore.vcp {resistance:g}"


def equilibrium(corner, band, icp, plev, oscillator, extra):
    """The filter's state with vcp held at the lock level and the pump idle, and the current it draws.

    The run has the same devices in the same order as the closed run, so a mismatch sample draws the
    same devices, and its operating point gives node A where the multiplier's own offset puts it. The
    current that vcp needs there is what the pump must deliver in lock.
    """
    body = characterise.circuit(band, icp, plev, None, None, 0.0, None, ring=False,
                                extra=f"{extra}\n{hold_lines(1.0)}") + """
.control
op
let tune = v(xcore.xv2i.tune_src)
let need = -i(vhold)
let held_vctrl = v(xcore.vctrl)
let held_vcp = v(xcore.vcp)
let held_a = v(xcore.xlpf.a)
echo "hold_vctrl = $&held_vctrl"
echo "hold_vcp = $&held_vcp"
echo "hold_a = $&held_a"
echo "hold_tune = $&tune"
echo "hold_need = $&need"
wrdata {data} held_vctrl held_vcp held_a need
quit
.endc
"""
    corner.run("hold", body, oscillator)
    values = characterise.printed(corner, "hold", ["hold_vctrl", "hold_vcp", "hold_a", "hold_tune", "hold_need"])
    characterise.v2i_checked({"tune_src": values["hold_tune"]}, LOCK_VCTRL, "hold")
    if abs(values["hold_vctrl"] - LOCK_VCTRL) > 5e-3 or abs(values["hold_a"] - LOCK_VCTRL) > 0.1:
        raise RunError(f"the held filter sits at vctrl {values['hold_vctrl']:.4f} V and node A {values['hold_a']:.4f} V, "
                       f"not at the lock level {LOCK_VCTRL} V")
    return values


def closed_run(corner, band, icp, plev, oscillator, hold, pump_current):
    """From the held filter's state and the offset that its current needs, closed until the settling rule
    holds or the limit is reached.

    Starting there, a mismatch sample has almost nothing left to settle, so the run is about as long as
    the settling rule's hold. Where the start is off, the run only settles later.
    """
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)"]
    probes = [*save, "v(xcore.xv2i.tune_src)"]
    length = COMPARED_AFTER + 1 / FREF + 5e-9

    # The V2I's source is only set near its true point, because a source held by .ic would start the
    # pump's reference away from its own level. Its xhigh_po degeneration has false solutions, which a
    # mismatch sample can reach from one start and not from another, so each start below is tried in
    # turn until the hold run and the check run both find the true point.
    for attempt, (way, nodes) in enumerate(characterise.V2I_STARTS):
        nodeset = characterise.v2i_nodeset("xcore.xv2i.", LOCK_VCTRL) if nodes else ""
        extra = f"{OPTIONS}\n{nodeset}\n{way}"
        try:
            held = equilibrium(corner, band, icp, plev, oscillator, extra)
            extra += f"\n{hold_lines(1e13)}"
            start = {"xcore.vctrl": held["hold_vctrl"], "xcore.vcp": held["hold_vcp"], "xcore.xlpf.a": held["hold_a"]}

            # feedback edges with the detector off
            check = (with_reference(characterise.circuit(band, icp, plev, None, None, 0.0, start, ring=False,
                                                         extra=extra), 0.0, length)
                     + characterise.transient(length, probes, STEP))
            wave = measure.read_wrdata(corner.run("check", check, oscillator), probes)
            characterise.v2i_checked({"tune_src": wave["v(xcore.xv2i.tune_src)"][0]}, LOCK_VCTRL, "check")
            break
        except characterise.FalsePoint as error:
            if attempt == len(characterise.V2I_STARTS) - 1:
                raise
            print(f"V2I start {attempt + 1} of {len(characterise.V2I_STARTS)} missed: {error}; the next start is tried")
    figures_start = {"v2i_start": attempt + 1}

    # feedback late by this much makes the pump's mean current what the held filter draws
    offset = held["hold_need"] / pump_current / FREF
    if not abs(offset) < 1 / FREF / 4:
        raise RunError(f"the held filter draws {held['hold_need'] * 1e6:.3f} uA, a start offset of {offset * 1e12:.0f} ps")
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    compared = characterise.first_edge(feedback, "check", COMPARED_AFTER)
    latency = characterise.first_edge(measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2), "check")

    # closed on the compared edge, in pieces, the first as long as the settling rule needs at the least
    enable = compared - offset - 5e-9
    delay = measure.reference_delay(compared - offset, latency, 1 / FREF)
    end = compared + LIMIT
    body = (with_reference(characterise.circuit(band, icp, plev, None, enable, delay, start, ring=False, extra=extra),
                           delay, end + 1 / FREF)
            + f".save {' '.join(probes)}\n")
    with characterise.PipedRun(corner, "closed", body, oscillator) as piped:
        for command in ("set wr_vecnames", "set wr_singlescale", "option numdgt=12"):
            piped.command(command)
        pause = min(compared + (2 * CYCLES_JUDGED + 1) / FREF + hold, end)
        piped.advance(pause, f"tran {STEP / 20:.4e} {end + 1 / FREF:.6e} 0 {STEP:.4e}")
        while True:
            wave = measure.read_wrdata(piped.write(probes), probes)
            characterise.v2i_checked({"tune_src": wave["v(xcore.xv2i.tune_src)"][0]}, LOCK_VCTRL, "closed")
            reference, offsets = characterise.offsets_between(wave, corner.vdd, compared, pause - 1 / FREF)
            figures = lock_figures(reference, offsets, hold)
            if figures["settled"] or pause >= end:
                break
            pause = min(pause + PIECE, end)
            piped.advance(pause)
        counts = solver_counts("".join(piped.command("rusage all")), "closed")
    figures.update({"start_offset_ps": offset * 1e12, "held_need_na": held["hold_need"] * 1e9,
                    "held_node_a_mv": held["hold_a"] * 1e3, **figures_start,
                    "closed_iterations": counts["iterations"], "closed_timepoints": counts["timepoints"]})
    return wave, reference, offsets, figures


def cpu_now():
    """CPU seconds of this process and of every simulation it has waited for."""
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def pump(corner, name):
    figures = {}
    cpu = cpu_now()

    def spent(part):
        nonlocal cpu
        figures[f"cpu_{part}_s"] = cpu_now() - cpu
        cpu = cpu_now()

    # BAND AND CODE FROM THE LOGIC'S COLD START
    band, icp, lock_us = cold_start(corner, name)
    table = characterise.pump_code(band)
    if table != icp:
        raise RunError(f"the cold start kept code {icp} for band {band}, but ICP_TABLE gives {table}")
    plev = min(range(1, 16), key=lambda code: abs(measure.preset_level(code, corner.vdd) - LOCK_VCTRL))
    print(f"band and code: the logic's cold start at N = {RATIO} around the block models "
          f"(vvp of {BENCH} on {PARAMS.format(name)}, model) kept band {band} and code {icp} in {lock_us:.2f} us")
    figures.update({"band": band, "icp_code": icp, "preset_code": plev})
    spent("logic")

    # RING GAIN AT THE LOCK LEVEL, THIS CORNER
    low = characterise.ring_frequency(corner, band, LOCK_VCTRL - GAIN_SPAN, "ring_low")
    high = characterise.ring_frequency(corner, band, LOCK_VCTRL + GAIN_SPAN, "ring_high")
    gain = math.log(high / low) / (2 * GAIN_SPAN)
    if not gain > 0:
        raise RunError(f"band {band} runs at {low / 1e6:.2f} and {high / 1e6:.2f} MHz: no positive gain")
    kvco = gain * TARGET
    oscillator = oscillator_at_lock(gain)
    print(f"oscillator: model {OSCILLATOR_MODEL} (oscillator_beh), {TARGET / 1e6:.0f} MHz at {LOCK_VCTRL} V, "
          f"d ln f / d vctrl {gain:.4f} /V from two ring runs of band {band} (transistors)")
    figures.update({
        "ring_low_mhz": low / 1e6, "ring_high_mhz": high / 1e6, "kvco_per_v": gain, "kvco_mhz_per_v": kvco / 1e6,
    })
    spent("ring")

    # PUMP CURRENT AND FILTER AT THE LOCK LEVEL, AND THE HOLD
    up, down, filter_values = characterise.pump_and_filter(corner, icp, LOCK_VCTRL)
    loop = Loop(icp=(up + down) / 2, kvco_per_v=gain, f=TARGET, ratio=RATIO, **filter_values)
    slowest = slowest_time_constant(loop)
    hold = HOLD_FACTOR * slowest
    figures.update({
        "pump_up_ua": up * 1e6, "pump_dn_ua": down * 1e6, "filter_r_kohm": filter_values["r"] * 1e-3,
        "filter_c1_pf": filter_values["c1"] * 1e12, "slowest_us": slowest * 1e6, "hold_us": hold * 1e6,
    })
    spent("pump")

    # CLOSED RUN FROM THE LOCK POINT
    wave, reference, offsets, settling = closed_run(corner, band, icp, plev, oscillator, hold, (up + down) / 2)
    (corner.folder / "offsets.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    last = reference[-CYCLES_JUDGED - 1:]
    ripple = fundamental(wave["time"], wave["v(xcore.vctrl)"], last)
    figures.update(settling)
    figures.update({
        "run_us": (reference[-1] - reference[0]) * 1e6, "cycles": offsets.size,
        "lock_vctrl_mv": measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], last[0], last[-1]) * 1e3,
        "ripple_uv": ripple * 1e6,
    })
    # the spur is read in lock only, so an unsettled run leaves it out and its row fails as unmeasured
    if settling["settled"]:
        figures["spur_dbc"] = spur_dbc(kvco, ripple)
    else:
        print(f"not settled within {LIMIT * 1e6:.0f} us: no static figure", file=sys.stderr)
    spent("closed")
    return figures


def main():
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        print(f"pump failed: {missing.args[0]} is not set: run this through signoff, which sets it", file=sys.stderr)
        return 1
    started = cpu_now()
    try:
        corner = characterise.Corner(environment["header"], environment["netlist"], environment["dir"],
                                     float(environment["vdd"]), [])
        seed = os.environ.get("SIGNOFF_SEED", "")
        print(f"mismatch: {'sample with seed ' + seed if seed else 'off (nominal run)'}")
        figures = pump(corner, environment["corner"])
    except (RunError, measure.MeasureError) as error:
        print(f"pump failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_now() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
