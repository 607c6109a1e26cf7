#!/usr/bin/env python3
"""Characterisation at one corner: the oscillator's band and gain, then the whole loop on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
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
PRESET_RUN = 0.3e-6
CHECK_RUN = 0.2e-6
PHASE_ERROR = 1e-9
TAIL_LIMIT = 5e-12
CYCLES_JUDGED = 10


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
        self.cpu = 0.0
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        self.drivers = "\n".join(kit_cell(name) for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
                                 if name not in {one.lower() for one in defined})

    def cells(self):
        """Leaf netlists, the MMD and the core, with the chosen blocks swapped for their bench models."""
        core = (ROOT / "spice/pll_core.sp").read_text()
        models = []
        for block in self.behavioural:
            core = re.sub(rf"^(x\S+ .*) {block}$", rf"\1 {block}_beh", core, flags=re.M)
            models.append(f".include {ROOT}/benches/models/{block}_beh.sp")
        lines = [f".include {self.header}", f".include {self.netlist}", self.drivers, *models]
        if "mmd" not in self.behavioural:
            lines.append(f".include {ROOT}/spice/mmd.sp")
        else:
            core = core.replace(" mmd_beh\n", f" mmd_beh n={RATIO}\n")
        lines.append(core)
        return "\n".join(lines)

    def block(self, name):
        """The subcircuit that stands for a block in this run."""
        return f"{name}_beh" if name in self.behavioural else name

    def run(self, name, body):
        """Write and simulate one deck; return the path of its wrdata output."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        data.unlink(missing_ok=True)
        deck.write_text(f"* empress-tick {name}\n{self.cells()}\n{body.replace('{data}', str(data))}\n.end\n")
        before = os.times()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.I)]
        if result.returncode != 0 or failed or not data.is_file():
            raise RunError(f"ngspice failed on {name}: {failed[:3] or result.returncode}; see {self.folder / (name + '.log')}")
        return data


def bits(value, width=4):
    """Static code bits tied to the rails, most significant first."""
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width)))


def codes(prefix, value, width=4):
    """Code bits as named nets driven to the rails."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if value >> bit & 1 else 0}" for bit in range(width))


def stimulus(band, icp, plev, preset, pfd_on, ref_delay, stop, save):
    """The bench around pll_core: supply, reference through 50 Ohm and a kit buffer, logic levels, loads."""
    step = 1 / (TARGET * STEPS_PER_CYCLE)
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
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {{data}} {' '.join(save)}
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
xbias vdd vss en ib_cp ib_lpf ib_v2i {corner.block('bias')}
xloadcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xloadlpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xv2i vdd vss vctrl ib_v2i vss itail {corner.block('v2i')}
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
quit
.endc
"""
    data = corner.run(name, body)
    wave = measure.read_wrdata(data, ["diff"])
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    return measure.frequency(edges, 20e-9, 60e-9)


# LOOP

def prerun(corner, band, icp, plev):
    """Open loop with the preset driver holding vctrl at one code: (vctrl, f) over the second half."""
    save = ["v(xcore.vctrl)", "v(xcore.p3)", "v(xcore.n3)"]
    body = stimulus(band, icp, plev, True, None, 0.0, PRESET_RUN, save).replace(
        "xcore vdd", start_conditions(0.45 + 0.05 * plev) + "xcore vdd").replace(
        "wrdata {data} " + " ".join(save), "let diff = v(xcore.p3) - v(xcore.n3)\nwrdata {data} v(xcore.vctrl) diff")
    wave = measure.read_wrdata(corner.run(f"preset{plev}", body), ["v(xcore.vctrl)", "diff"])
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    start = PRESET_RUN / 2
    return (measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], start, PRESET_RUN),
            measure.frequency(edges, start, PRESET_RUN))


def start_conditions(vctrl):
    """Filter nodes at the start vctrl; node B and the rest from the operating point."""
    return (f".ic v(xcore.vctrl)={vctrl:.5f} v(xcore.vcp)={vctrl:.5f} v(xcore.xlpf.a)={vctrl:.5f}"
            f" v(xcore.p0)={{vdd - 0.1}} v(xcore.n0)={{vdd - 0.6}}\n")


def check_run(corner, band, icp, vctrl):
    """Open loop from the start vctrl with the detector held off: f and the feedback edges."""
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.p3)", "v(xcore.n3)"]
    body = stimulus(band, icp, PRESET_CODE, False, None, 0.0, CHECK_RUN, save)
    body = body.replace("xcore vdd", start_conditions(vctrl) + "xcore vdd").replace(
        "wrdata {data} " + " ".join(save), "let diff = v(xcore.p3) - v(xcore.n3)\nwrdata {data} v(ref) v(xcore.fb) diff")
    wave = measure.read_wrdata(corner.run("check", body), ["v(ref)", "v(xcore.fb)", "diff"])
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    reference = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    if reference.size == 0:
        raise RunError("the check run gave no reference edge")
    return measure.frequency(edges, CHECK_RUN / 2, CHECK_RUN), feedback, reference[0]


def closed_loop(corner, band, icp, vctrl, feedback, latency, length):
    """The loop closed at the first feedback edge after 100 ns, which lags its reference edge by 1 ns."""
    first = feedback[feedback > 100e-9]
    if first.size == 0:
        raise RunError("the check run gave no feedback edge after 100 ns")
    reference_edge = first[0] - PHASE_ERROR
    enable = reference_edge - 5e-9
    ref_delay = (reference_edge - latency) % (1 / FREF)
    stop = reference_edge + length
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "i(vsupply)"]
    body = stimulus(band, icp, PRESET_CODE, False, enable, ref_delay, stop, save)
    body = body.replace("xcore vdd", start_conditions(vctrl) + "xcore vdd")
    wave = measure.read_wrdata(corner.run("loop", body), ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "i(vsupply)"])
    return wave, reference_edge, stop


def run_length(icp, gain):
    """Whole reference cycles until the linear model's tail stays under the limit, and two more."""
    model = Loop(icp=10e-6 * (8 + icp), kvco_per_v=gain, f=TARGET, ratio=RATIO)
    times = np.arange(0, 20e-6, 1 / FREF)
    settled = measure.settle_time(times, model.phase_step(PHASE_ERROR, times), TAIL_LIMIT)
    return (math.ceil(settled * FREF) + 2) / FREF


def loop(corner, shift):
    """Band, pump code, pre-run, check, closed loop; prints the loop figures."""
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

    # PRE-RUN WITH THE PRESET DRIVER
    first, second = (prerun(corner, band, icp, code) for code in measure.preset_codes(guess))
    vctrl = measure.lock_vctrl(first, second, TARGET) + shift
    check, feedback, latency = check_run(corner, band, icp, vctrl)

    # CLOSED LOOP, AS LONG AS THE LINEAR MODEL NEEDS FOR THE TAIL
    length = run_length(icp, gain)
    wave, start, stop = closed_loop(corner, band, icp, vctrl, feedback, latency, length)
    reference = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    reference = reference[(reference >= start) & (reference <= stop - 2e-9)]
    offsets = measure.phase_offsets(reference, feedback, 1 / FREF)
    wander, mean = measure.lock_figures(offsets, CYCLES_JUDGED)
    window = (reference[-CYCLES_JUDGED - 1], reference[-1])
    final = measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], *window)
    supply = measure.mean_over(wave["time"], wave["i(vsupply)"], *window)

    figures = {
        "band": band, "icp_code": icp, "kvco_per_v": gain,
        "pre1_vctrl_mv": first[0] * 1e3, "pre1_f_mhz": first[1] / 1e6,
        "pre2_vctrl_mv": second[0] * 1e3, "pre2_f_mhz": second[1] / 1e6,
        "start_vctrl_mv": vctrl * 1e3, "check_f_mhz": check / 1e6,
        "first_error_ps": offsets[0] * 1e12,
        "lock_vctrl_mv": final * 1e3, "start_offset_mv": (vctrl - final) * 1e3,
        "lock_wander_ps": wander * 1e12, "phase_error_ps": mean * 1e12,
        "power_mw": -supply * corner.vdd * 1e3,
        "run_us": length * 1e6, "cycles": offsets.size, "cpu_s": corner.cpu,
    }
    (corner.folder / "offsets.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["loop"])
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
        figures = loop(corner, arguments.shift_mv * 1e-3)
    except (RunError, measure.MeasureError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
