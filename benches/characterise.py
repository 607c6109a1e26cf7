#!/usr/bin/env python3
"""Characterisation at one corner: the oscillator's band and gain, then the whole loop on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from loop import Loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bias", "pfd", "cp", "lpf", "v2i", "ring", "outbuf", "mmd"]

FREF = 25e6
RATIO = 30
TARGET = FREF * RATIO
STEPS_PER_CYCLE = 50
PRESET_CODE = 8
PRESET_RUN = 0.1e-6
PRESET_WINDOW = 40e-9
CHECK_RUN = 0.11e-6
FIRST_COMPARED = 60e-9
PHASE_ERROR = 1e-9
TEST_STEP = 20e-12
KICK_AFTER = 15e-9
TAIL_LIMIT = 5e-12
CYCLES_JUDGED = 10
SETTLE_STEP = 1e-9


class RunError(RuntimeError):
    """A simulation that failed or gave no usable answer."""


# DECKS

def kit_cell(name):
    """One kit standard cell's transistor netlist, for the bench's own drivers."""
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RunError(f"the kit has no {name}")
    return match.group(0)


class Corner:
    """What signoff gives a command bench: header, leaf netlists, a folder and the supply."""

    def __init__(self, header, netlist, folder, vdd, behavioural):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.behavioural = behavioural
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.started = os.times()
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        self.drivers = "\n".join(kit_cell(name) for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
                                 if name not in {one.lower() for one in defined})

    def cells(self, oscillator=None):
        """Leaf netlists, the MMD and the core, with the chosen blocks swapped for their bench models.

        With oscillator (the fitted parameters), the V2I, ring, output buffer and MMD give way to the
        behavioural oscillator and divider of the settling run.
        """
        core = (ROOT / "spice/pll_core.sp").read_text()
        models = []
        if oscillator is not None:
            core = re.sub(r"^x(v2i|ring|out|mmd) .*\n(\+.*\n)*", "", core, flags=re.M)
            params = " ".join(f"{name}={value:.9g}" for name, value in oscillator.items())
            core = core.replace(".ends pll_core", f"xosc vdd vss vctrl ib_v2i fb clk_out mon oscillator_beh {params}\n.ends pll_core")
            models.append(f".include {ROOT}/benches/models/oscillator_beh.sp")
        for block in self.behavioural:
            core = re.sub(rf"^(x\S+ .*) {block}$", rf"\1 {block}_beh", core, flags=re.M)
            models.append(f".include {ROOT}/benches/models/{block}_beh.sp")
        lines = [f".include {self.header}", f".include {self.netlist}", self.drivers, *models]
        if oscillator is None and "mmd" not in self.behavioural:
            lines.append(f".include {ROOT}/spice/mmd.sp")
        elif oscillator is None:
            core = core.replace(" mmd_beh\n", f" mmd_beh n={RATIO}\n")
        lines.append(core)
        return "\n".join(lines)

    @property
    def cpu(self):
        """CPU seconds of every simulation so far."""
        now = os.times()
        return (now.children_user - self.started.children_user) + (now.children_system - self.started.children_system)

    def block(self, name):
        """The subcircuit that stands for a block in this run."""
        return f"{name}_beh" if name in self.behavioural else name

    def run(self, name, body, oscillator=None):
        """Write and simulate one deck; return the path of its wrdata output."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        data.unlink(missing_ok=True)
        deck.write_text(f"* empress-tick {name}\n{self.cells(oscillator)}\n{body.replace('{data}', str(data))}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        # A singular-matrix warning during source stepping is recovered from; the operating point then
        # completes, and a run that really fails shows an error, a time step too small or no data.
        failed = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
        if result.returncode != 0 or failed or not data.is_file():
            raise RunError(f"ngspice failed on {name}: {failed[:3] or result.returncode}; see {self.folder / (name + '.log')}")
        return data


def bits(value, width=4):
    """Static code bits tied to the rails, most significant first."""
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width)))


def codes(prefix, value, width=4):
    """Code bits as named nets driven to the rails."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if value >> bit & 1 else 0}" for bit in range(width))


def stimulus(band, icp, plev, preset, pfd_on, ref_delay, stop, save, step=1 / (TARGET * STEPS_PER_CYCLE)):
    """The bench around pll_core: supply, reference through 50 Ohm and a kit buffer, logic levels, loads."""
    enable = f"pwl(0 0 {pfd_on - 50e-12:.6e} 0 {pfd_on + 50e-12:.6e} {{vdd}})" if pfd_on is not None else "dc 0"
    return f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vbench vtb 0 {{vdd}}
vground vss 0 0

* REFERENCE
vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 200p 200p 19.8n 40n)
rref refsource refpad 50
xrefbuf refpad 0 0 vtb vtb ref sky130_fd_sc_hd__buf_2

* LOGIC LEVELS
ven en_logic 0 {{vdd}}
xenbuf en_logic 0 0 vtb vtb en sky130_fd_sc_hd__buf_2
vpfd pfd_logic 0 {enable}
xpfdbuf pfd_logic 0 0 vtb vtb pfd_en sky130_fd_sc_hd__buf_2
vdivrst div_logic 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)
xdivbuf div_logic 0 0 vtb vtb div_rst sky130_fd_sc_hd__buf_2
vpreset preset 0 {'{vdd}' if preset else 0}
vboost boost 0 0
{codes('band', band)}
{codes('icp', icp)}
{codes('plev', plev)}
{codes('r', RATIO - 16)}

* CORE AND LOADS
xcore vdd vss ref en pfd_en preset boost plev3 plev2 plev1 plev0 band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 r3 r2 r1 r0 div_rst clk_out mon late pll_core
cload clk_out 0 100f
xmonload mon 0 0 vtb vtb mon_load sky130_fd_sc_hd__inv_1
xlateload late 0 0 vtb vtb late_load sky130_fd_sc_hd__inv_1

.options method=trap
.save {' '.join(save)}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran {min(step, 50e-12):.4e} {stop:.6e} 0 {step:.4e}
wrdata {{data}} {' '.join(save)}
rusage all
quit
.endc
"""


# OSCILLATOR PROBES

def ring_frequency(corner, band, vctrl, name):
    """Frequency of the V2I and ring, loaded by the output buffer, at one band and control voltage."""
    body = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
vcontrol vsource 0 {vctrl:.5f}
rsource vsource vctrl 6k
xbias vdd vss en ib_lpf ib_v2i {corner.block('bias')}
xloadiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xloadlpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xv2i vdd vss vctrl ib_v2i vss itail iref {corner.block('v2i')}
xring vdd vss itail {bits(band)} p3 p2 p1 p0 n3 n2 n1 n0 {corner.block('ring')}
xout vdd vss p3 n3 clk_out clk mon {corner.block('outbuf')}
cload clk_out 0 100f
.ic v(p0)={corner.vdd - 0.1:.3f} v(n0)={corner.vdd - 0.6:.3f}
.options method=trap
.save v(p3) v(n3)
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 20p 60n 0 20p
let diff = v(p3) - v(n3)
wrdata {{data}} diff
rusage all
quit
.endc
"""
    data = corner.run(name, body)
    wave = measure.read_wrdata(data, ["diff"])
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    return measure.frequency(edges, 20e-9, 60e-9)


# LOOP

def prerun(corner, band, icp, plev):
    """Open loop with the preset driver holding vctrl at one code: (vctrl, f) over the run's end."""
    save = ["v(xcore.vctrl)", "v(xcore.p3)", "v(xcore.n3)"]
    level = 0.45 + 0.05 * plev
    body = stimulus(band, icp, plev, True, None, 0.0, PRESET_RUN, save).replace(
        "xcore vdd", start_conditions({"vctrl": level, "vcp": level, "a": level}) + "xcore vdd").replace(
        "wrdata {data} " + " ".join(save), "let diff = v(xcore.p3) - v(xcore.n3)\nwrdata {data} v(xcore.vctrl) diff")
    wave = measure.read_wrdata(corner.run(f"preset{plev}", body), ["v(xcore.vctrl)", "diff"])
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    return (measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], PRESET_WINDOW, PRESET_RUN),
            measure.frequency(edges, PRESET_WINDOW, PRESET_RUN))


def start_conditions(state, ring=True):
    """Filter nodes from the given state; node B and the rest from the operating point."""
    text = (f".ic v(xcore.vctrl)={state['vctrl']:.6f} v(xcore.vcp)={state['vcp']:.6f}"
            f" v(xcore.xlpf.a)={state['a']:.6f}")
    if ring:
        text += " v(xcore.p0)={vdd - 0.1} v(xcore.n0)={vdd - 0.6}"
    return text + "\n"


def check_run(corner, name, band, icp, state, oscillator=None):
    """Open loop from the start state with the detector held off: the feedback and first reference edges."""
    save = ["v(ref)", "v(xcore.fb)"]
    step = SETTLE_STEP if oscillator else 1 / (TARGET * STEPS_PER_CYCLE)
    body = stimulus(band, icp, PRESET_CODE, False, None, 0.0, CHECK_RUN, save, step)
    body = body.replace("xcore vdd", start_conditions(state, oscillator is None) + "xcore vdd")
    wave = measure.read_wrdata(corner.run(name, body, oscillator), save)
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    reference = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    if reference.size == 0:
        raise RunError(f"the {name} run gave no reference edge")
    feedback = feedback[feedback > FIRST_COMPARED]
    if feedback.size == 0:
        raise RunError(f"the {name} run gave no feedback edge after {FIRST_COMPARED * 1e9:.0f} ns")
    return feedback[0], reference[0]


def closed_loop(corner, name, band, icp, state, edges, error, length, oscillator=None, extra=()):
    """The loop closed at the first compared feedback edge, which lags its reference edge by error."""
    feedback, latency = edges
    reference_edge = feedback - error
    ref_delay = (reference_edge - latency) % (1 / FREF)
    stop = reference_edge + length
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.vcp)", "v(xcore.xlpf.a)", "i(vsupply)", *extra]
    step = SETTLE_STEP if oscillator else 1 / (TARGET * STEPS_PER_CYCLE)
    body = stimulus(band, icp, PRESET_CODE, False, reference_edge - 5e-9, ref_delay, stop, save, step)
    body = body.replace("xcore vdd", start_conditions(state, oscillator is None) + "xcore vdd")
    wave = measure.read_wrdata(corner.run(name, body, oscillator), save)
    reference = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    reference = reference[(reference > reference_edge - 1e-9) & (reference < stop - 2e-9)]
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    return wave, reference, measure.phase_offsets(reference, feedback, 1 / FREF)


def state_at(wave, time):
    """The filter nodes that a later run starts from."""
    index = int(np.searchsorted(wave["time"], time))
    return {"vctrl": wave["v(xcore.vctrl)"][index], "vcp": wave["v(xcore.vcp)"][index], "a": wave["v(xcore.xlpf.a)"][index]}


def run_length(icp, gain):
    """Whole reference cycles until the linear model's tail stays under the limit, and two more."""
    model = Loop(icp=10e-6 * (8 + icp), kvco_per_v=gain, f=TARGET, ratio=RATIO)
    times = np.arange(0, 20e-6, 1 / FREF)
    settled = measure.settle_time(times, model.phase_step(PHASE_ERROR, times), TAIL_LIMIT)
    return (math.ceil(settled * FREF) + 2) / FREF


def loop(corner, shift):
    """Band, pump code, pre-runs, the settling run and ten transistor cycles; the loop figures."""
    # BAND AS THE SEARCH KEEPS IT
    preset = 0.45 + 0.05 * PRESET_CODE
    found = {}
    low, high = 0, 15
    while low <= high:
        band = (low + high) // 2
        found[band] = ring_frequency(corner, band, preset, f"band{band}")
        low, high = (band + 1, high) if found[band] < TARGET else (low, band - 1)
    for band in (high, low):
        if 0 <= band <= 15 and band not in found:
            found[band] = ring_frequency(corner, band, preset, f"band{band}")
    band = measure.nearest_band(found, TARGET)

    # GAIN AND PUMP CODE
    upper = ring_frequency(corner, band, preset + 0.05, "gain")
    gain = (upper - found[band]) / 0.05 / found[band]
    icp = measure.icp_code(gain)
    guess = measure.lock_vctrl((preset, found[band]), (preset + 0.05, upper), TARGET)

    # PRE-RUNS WITH THE PRESET DRIVER
    # The second code is chosen from the first pre-run's level, because the levels move with the corner.
    code = measure.preset_codes(guess)[0]
    first = prerun(corner, band, icp, code)
    estimate = first[0] + math.log(TARGET / first[1]) / gain
    second = prerun(corner, band, icp, measure.second_preset_code(code, first[0], estimate))
    vctrl = measure.lock_vctrl(first, second, TARGET) + shift
    start = {"vctrl": vctrl, "vcp": vctrl, "a": vctrl}

    # SETTLING RUN: OSCILLATOR AND DIVIDER FITTED TO THE PRE-RUNS
    low, high = sorted((first, second))
    fit = {"v1": low[0], "f1": low[1], "v2": high[0], "f2": high[1], "n": RATIO}
    edges = check_run(corner, "settle_check", band, icp, start, fit)
    length = run_length(icp, gain)
    wave, reference, offsets = closed_loop(corner, "settle", band, icp, start, edges, PHASE_ERROR, length, fit)
    wander, mean = measure.lock_figures(offsets, CYCLES_JUDGED)
    window = (reference[-CYCLES_JUDGED - 1], reference[-1])
    final = measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], *window)
    settled = state_at(wave, reference[-1] - 2e-9)
    (corner.folder / "offsets.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    figures = {
        "band": band, "icp_code": icp, "kvco_per_v": gain,
        "pre1_vctrl_mv": first[0] * 1e3, "pre1_f_mhz": first[1] / 1e6,
        "pre2_vctrl_mv": second[0] * 1e3, "pre2_f_mhz": second[1] / 1e6,
        "start_vctrl_mv": vctrl * 1e3, "first_error_ps": offsets[0] * 1e12,
        "lock_vctrl_mv": final * 1e3, "start_offset_mv": (vctrl - final) * 1e3,
        "lock_wander_ps": wander * 1e12, "phase_error_ps": mean * 1e12,
        "settle_us": length * 1e6, "settle_cycles": offsets.size,
    }

    # TEN CYCLES ON TRANSISTORS, IN LOCK WITH A SMALL TEST STEP
    edges = check_run(corner, "check", band, icp, settled)
    wave, reference, offsets = closed_loop(corner, "cycles", band, icp, settled, edges, mean + TEST_STEP,
                                           (CYCLES_JUDGED + 0.5) / FREF, extra=["v(xcore.clk)"])
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    feedback = feedback[(feedback > reference[0] - 1e-9) & (feedback < reference[-1] + 5e-9)]
    counts = measure.cycle_counts(measure.crossings(wave["time"], wave["v(xcore.clk)"], corner.vdd / 2), feedback)
    supply = measure.mean_over(wave["time"], wave["i(vsupply)"], reference[0], reference[-1])
    (corner.folder / "cycles.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    # each kick spans the pump pulse and most of the R3-C3 settling after it
    kicks = [np.interp(edge + KICK_AFTER, wave["time"], wave["v(xcore.vctrl)"])
             - np.interp(edge - 2e-9, wave["time"], wave["v(xcore.vctrl)"]) for edge in reference]
    change = measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], reference[-2], reference[-1]) - settled["vctrl"]
    figures.update({
        "cycles_step_ps": (offsets[0] - mean) * 1e12, "cycles_last_error_ps": offsets[-1] * 1e12,
        "cycles_vctrl_change_mv": change * 1e3,
        "correction_sign": measure.correction_sign(offsets, kicks, gain),
        "count_min": counts.min(), "count_max": counts.max(),
        "power_mw": -supply * corner.vdd * 1e3,
        "cpu_s": corner.cpu,
    })
    return figures


# TUNING CURVES

def tuning(corner, jobs):
    """Every band's frequency at five control voltages across the window, into tuning.csv."""
    points = [(band, vctrl) for band in range(16) for vctrl in (0.5, 0.675, 0.85, 1.025, 1.2)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda point: ring_frequency(corner, *point, f"tune{point[0]}_{point[1] * 1e3:.0f}"), points))
    (corner.folder / "tuning.csv").write_text("".join(f"{band},{vctrl:.3f},{f:.6e}\n" for (band, vctrl), f in zip(points, found)))
    return {"fmin_mhz": min(found) / 1e6, "fmax_mhz": max(found) / 1e6, "points": len(found), "cpu_s": corner.cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["loop", "tuning"])
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once, for the tuning curves")
    parser.add_argument("--shift-mv", type=float, default=float(os.environ.get("EMPRESS_SHIFT_MV", "0")),
                        help="move the start vctrl from the pre-run's value (or EMPRESS_SHIFT_MV)")
    parser.add_argument("--behavioural", default=os.environ.get("EMPRESS_BEHAVIOURAL", ""),
                        help="blocks to run as bench models, comma-separated, or all (or EMPRESS_BEHAVIOURAL)")
    arguments = parser.parse_args()
    behavioural = BLOCKS if arguments.behavioural == "all" else [one for one in arguments.behavioural.split(",") if one]
    unknown = sorted(set(behavioural) - set(BLOCKS))
    if unknown:
        parser.error(f"no bench model for {', '.join(unknown)}")
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set: run this through signoff, which sets it")
    try:
        corner = Corner(environment["header"], environment["netlist"], environment["dir"], float(environment["vdd"]), behavioural)
        if arguments.job == "loop":
            figures = loop(corner, arguments.shift_mv * 1e-3)
        else:
            figures = tuning(corner, arguments.jobs)
    except (RunError, measure.MeasureError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
