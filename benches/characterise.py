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
from loop import Loop, Multiplier  # noqa: E402

import params as block_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl/pll_ctrl_pkg.sv"
MONITOR = [ROOT / "rtl/pll_monitor.sv", ROOT / "rtl/pll_monitor_replay.sv"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bias", "pfd", "cp", "lpf", "v2i", "ring", "outbuf", "mmd"]

FREF = 25e6
RATIO = 30
TARGET = FREF * RATIO
STEPS_PER_CYCLE = 50
SEARCH_CODE = 8                 # the band search counts with the preset at this code
PRESET_CODES = range(1, 16)     # the codes that the logic's level search can keep
FIT_SPAN = 15e-3                # fit levels either side of the estimated lock point
FIT_RUN = 0.12e-6
# The ring runs about 40 ppm faster where the reference's listed points hold the step short, so the window
# spans one whole reference cycle, which holds as much of that as each cycle of the transistor run.
FIT_WINDOW = 40e-9
REFERENCE_EDGE = 200e-12        # rise and fall of the reference source
DIVIDER_RELEASE = 20e-9
# The divider's first edge comes N clock edges after its release, near 61 ns, so the loop is closed on
# the second, near 101 ns, and the time that picks it lies 20 ns from either.
FIRST_COMPARED = 80e-9
# The settling run's divider is the oscillator model, which runs from the start and has no reset, so its
# compared edge is the first one this long after boost's cycles begin.
SETTLE_COMPARED = 10e-9
PHASE_ERROR = 1e-9
RELEASE_AHEAD = 5e-9            # the release comes this long before the first compared reference edge
OSCILLATOR_OUTPUT = "xcore.xosc.fb_d"   # the behavioural divider's output event, which fb's ramp follows
TEST_STEP = 20e-12
CYCLES_JUDGED = 10
TRANSISTOR_CYCLES = 32
KICK_AFTER = 15e-9              # a kick is read this long after its edge, so the cycles run goes on that long
MONITOR_WINDOW = 32
MONITOR_LAG = 2                 # reference cycles from a monitor's sample of mon to its use
SETTLE_STEP = 1e-9
SETTLE_LIMIT = 12e-6
SETTLE_TOLERANCE = 2e-12
SETTLE_HOLD = 2e-6
PLAN_FILTER = {"r": 4e3, "c1": 210e-12, "c2": 3e-12, "r3": 6e3, "c3": 1.1e-12}
# ngspice's default chgtol of 10 fC is more charge than the reference buffer's inner nodes swing, so the
# time step crossed their switching in steps of 20 to 60 ps, and where those steps fell after the source's
# corner moved the buffered edge by up to 3.3 ps. Listed points of the reference 10 ps apart, from each
# rising edge's start to 400 ps after it, hold the step short over the buffer, the detector and its reset
# in every cycle alike: from a locked start the offsets then moved from edge to edge within 0.05 ps of a
# run at chgtol 0.01 fC, for 1.6 times the Newton iterations, where chgtol 0.1 fC took 2.5 times. No edge
# before the release is judged, so the settling run lists them from the release on.
SETTLE_COMB = (0.0, 400e-12, 10e-12)
# In the whole core the comb also spans the divider's last stages, which carry the ring's crossing to the
# feedback edge about 520 ps later, so it runs from 400 ps before each rising edge's start to 350 ps
# after it. With points 5 ps apart the feedback's delay after the ring's crossing varied by 0.08 ps over
# eight cycles, against 2.1 ps with the plain time step; they are 10 ps apart here, which saves most of
# the 27 % of Newton iterations that the finer comb cost.
CYCLES_COMB = (-400e-12, 350e-12, 10e-12)
# ngspice's KLU solver in place of Sparse 1.3: a run of the cycles deck at slow took 68 s against 88 s, and
# its edges agreed with Sparse's within 0.000001 ps. Most of the rest is the devices' own evaluation.
SOLVER = ".options klu"
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|no such|cannot|can't", re.I)


# The ring's tail mirror as it loads itail: the diode, the four tail gates and the wire.
TAIL_LOAD = """xtaildiode itail itail vss vss sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38
xtailgates vss itail vss vss sky130_fd_pr__nfet_01v8 W=192 L=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 m=4
ctailwire itail vss 10f"""


class RunError(RuntimeError):
    """A simulation that failed or gave no usable answer."""


# The V2I's xhigh_po degeneration has false operating points, which a mismatch sample can reach from
# one start and not from another, so each start is tried in turn until the true point is found.
V2I_STARTS = (
    ("", True),                         # gmin stepping from the node sets
    (".option gminsteps=0", True),      # source stepping from the node sets
    ("", False),                        # gmin stepping from no node sets
)


class FalsePoint(RunError):
    """An operating point that put the V2I on one of its false solutions."""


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

        With oscillator (the fitted parameters), the ring, output buffer and MMD give way to the
        behavioural oscillator and divider of the settling run. The V2I stays, so that the pump's
        reference follows vctrl, and its itail feeds a copy of the ring's tail mirror.
        """
        core = (ROOT / "spice/pll_core.sp").read_text()
        models = []
        if oscillator is not None:
            core = re.sub(r"^x(ring|out|mmd) .*\n(\+.*\n)*", "", core, flags=re.M)
            params = " ".join(f"{name}={value:.9g}" for name, value in oscillator.items())
            core = core.replace(".ends pll_core", f"""{TAIL_LOAD}
xosc vdd vss vctrl fb clk_out mon oscillator_beh {params}
.ends pll_core""")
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

    def deck(self, name, body, oscillator=None):
        """Write one deck around the cells; return its path and the path of its wrdata output."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        data.unlink(missing_ok=True)
        deck.write_text(f"* empress-tick {name}\n{SOLVER}\n{self.cells(oscillator)}\n{body.replace('{data}', str(data))}\n.end\n")
        return deck, data

    def run(self, name, body, oscillator=None):
        """Write and simulate one deck; return the path of its wrdata output."""
        deck, data = self.deck(name, body, oscillator)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        # A singular-matrix warning during source stepping is recovered from; the operating point then
        # completes, and a run that really fails shows an error, a time step too small or no data.
        failed = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or failed or not data.is_file():
            raise RunError(f"ngspice failed on {name}: {failed[:3] or result.returncode}; see {self.folder / (name + '.log')}")
        return data


class PipedRun:
    """One ngspice run driven through its pipe, so that a transient can pause, be read and go on."""

    DONE = "@@@done"

    def __init__(self, corner, name, body, oscillator=None):
        self.name = name
        self.deck, self.data = corner.deck(name, body, oscillator)
        self.logfile = corner.folder / f"{name}.log"
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner.folder, text=True, bufsize=1,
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
        failed = [line for line in answer if ERROR_LINE.search(line) and "->" not in line]
        if failed:
            raise RunError(f"ngspice failed on {self.name}: {failed[:3]}; see {self.logfile}")
        return answer

    def advance(self, until, start=None):
        """Run the transient on to a time: begin it with the command start, or resume it."""
        self.command("delete all")
        self.command(f"stop when time > {until:.6e}")
        self.command(start if start else "resume")

    def write(self, vectors):
        """Every saved point so far, as a wrdata file."""
        self.data.unlink(missing_ok=True)
        self.command(f"wrdata {self.data} {' '.join(vectors)}")
        if not self.data.is_file():
            raise RunError(f"ngspice wrote no data for {self.name}; see {self.logfile}")
        return self.data


def bits(value, width=4):
    """Static code bits tied to the rails, most significant first."""
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width)))


def codes(prefix, value, width=4):
    """Code bits as named nets driven to the rails."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if value >> bit & 1 else 0}" for bit in range(width))


def logic(name, waveform):
    """A logic level from an ideal source through a kit buffer, as the logic will drive it."""
    return f"v{name} {name}_logic 0 {waveform}\nx{name}buf {name}_logic 0 0 vtb vtb {name} sky130_fd_sc_hd__buf_2"


def edge(rising, at):
    """A logic edge of 100 ps centred on a time."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {low} {at - 50e-12:.9e} {low} {at + 50e-12:.9e} {high})"


def reference_source(delay, stop, comb=None, comb_after=0.0):
    """The 25 MHz reference as a PWL source that lists both corners of every edge, and its rising edges' starts.

    The first rising edge starts at delay and the list runs past stop. Each listed corner is a breakpoint,
    so every edge has a time point at its start and at its end. comb, (first, last, spacing) from each
    rising edge's start, lists further points on the waveform as it is, which bound the time step there;
    first may be negative, down to the previous falling edge's end. Only the rising edges that start at
    or after comb_after get the comb.
    """
    fall = 0.5 / FREF
    if not 0 <= delay < 1 / FREF or not stop > delay:
        raise RunError(f"a reference from {delay:.4e} s to {stop:.4e} s cannot be listed")
    starts = delay + np.arange(math.floor((stop - delay) * FREF) + 1) / FREF
    corners = np.array([[0.0, 0.0], [REFERENCE_EDGE, 1.0], [fall, 1.0], [fall + REFERENCE_EDGE, 0.0]])
    shape = corners
    if comb is not None:
        first, last, spacing = comb
        if not fall + REFERENCE_EDGE - 1 / FREF < first < last < fall or not spacing > 0:
            raise RunError(f"a comb from {first:.3e} to {last:.3e} s every {spacing:.3e} s does not fit a cycle")
        teeth = np.arange(first, last + spacing / 2, spacing)
        teeth = teeth[np.min(np.abs(teeth[:, None] - shape[None, :, 0]), axis=1) > 1e-14]
        teeth = np.column_stack((teeth, np.interp(teeth, shape[:, 0], shape[:, 1])))
        shape = np.concatenate((shape, teeth))
        shape = shape[np.argsort(shape[:, 0])]
    points = ["0 0"] if delay > 0 else []
    for start in starts:
        listed = shape if start >= comb_after else corners
        listed = listed[start + listed[:, 0] > (0 if delay > 0 else -1e-15)]
        points.append(" ".join(f"{start + at:.12e} " + ("{vdd}" if level == 1 else "0" if level == 0 else f"{{{level:.9f}*vdd}}")
                               for at, level in listed))
    return "vref refsource 0 pwl(" + "\n+ ".join(points) + ")", starts


def circuit(band, icp, plev, release, pfd_on, ref_delay, start=None, ring=True, extra="", stop=None, boost_end=None,
            divider=DIVIDER_RELEASE, comb=None, comb_after=0.0):
    """The bench around pll_core: supply, reference through 50 Ohm and a kit buffer, logic levels, loads.

    The preset is high from the start until release (none: low throughout), the detector is enabled at
    pfd_on (none: never), and boost is high from the start until boost_end (none: low throughout). The
    divider leaves its reset at divider. start holds node voltages for .ic, to which a kick that starts
    the ring is added when the ring is on transistors. extra is placed beside the loads. With stop the
    reference is listed up to that time, with the comb from comb_after on; without it, it is a pulse
    source, for an operating point or for a bench that lists its own.
    """
    preset = edge(False, release) if release is not None else "dc 0"
    enable = edge(True, pfd_on) if pfd_on is not None else "dc 0"
    boost = edge(False, boost_end) if boost_end is not None else "dc 0"
    if stop is None:
        reference = f"vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} {REFERENCE_EDGE:.0e} {REFERENCE_EDGE:.0e} 19.8n 40n)"
    else:
        reference = reference_source(ref_delay, stop, comb, comb_after)[0]
    initial = ""
    if start is not None:
        kick = " v(xcore.p0)={vdd - 0.1} v(xcore.n0)={vdd - 0.6}" if ring else ""
        initial = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()) + kick + "\n"
    return f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vbench vtb 0 {{vdd}}
vground vss 0 0

* REFERENCE
{reference}
rref refsource refpad 50
xrefbuf refpad 0 0 vtb vtb ref sky130_fd_sc_hd__buf_2

* LOGIC LEVELS
{logic('en', 'dc {vdd}')}
{logic('pfd_en', enable)}
{logic('div_rst', edge(False, divider))}
{logic('preset', preset)}
{logic('boost', boost)}
{codes('band', band)}
{codes('icp', icp)}
{codes('plev', plev)}
{codes('r', RATIO - 16)}

* CORE AND LOADS
{initial}xcore vdd vss ref en pfd_en preset boost plev3 plev2 plev1 plev0 band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 r3 r2 r1 r0 div_rst clk_out mon late pll_core
cload clk_out 0 100f
xmonload mon 0 0 vtb vtb mon_load sky130_fd_sc_hd__inv_1
xlateload late 0 0 vtb vtb late_load sky130_fd_sc_hd__inv_1
{extra}
.options method=trap

* Plain Newton can end on a false point of the filter's xhigh_po bodies (vcp at -18 V with preset and
* boost high at tt), so the operating point is found by gmin stepping, as in the lpf benches.
.option noopiter
"""


def transient(stop, save, step):
    """Batch control for one transient written out with wrdata."""
    return f"""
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


TRANSISTOR_STEP = 1 / (TARGET * STEPS_PER_CYCLE)


# OSCILLATOR PROBES

def ring_frequency(corner, band, vctrl, name):
    """Frequency of the V2I and ring, loaded by the output buffer, at one band and control voltage.

    A transistor V2I is started from each of V2I_STARTS in turn until its source lies in the window, and
    the run fails where none finds it: one pump-bench sample on the extracted ring found tune_src at
    -46.6 V from a plain start and ran at twice its frequency.
    """
    transistor = corner.block("v2i") == "v2i"
    probe = "v(xv2i.tune_src)" if transistor else ""
    starts = V2I_STARTS if transistor else (("", False),)
    for attempt, (way, nodes) in enumerate(starts):
        nodeset = v2i_nodeset("xv2i.", vctrl) if nodes else ""
        try:
            return ring_run(corner, band, vctrl, name, f"{nodeset}\n{way}", probe)
        except FalsePoint as error:
            if attempt == len(starts) - 1:
                raise
            print(f"{name}: V2I start {attempt + 1} of {len(starts)} missed: {error}; the next start is tried")


def ring_run(corner, band, vctrl, name, start, probe):
    """One run of ring_frequency from one V2I start; a probe on tune_src is checked against the window."""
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
{start}
.options method=trap
.save v(p3) v(n3) {probe}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 20p 60n 0 20p
let diff = v(p3) - v(n3)
wrdata {{data}} diff {probe}
rusage all
quit
.endc
"""
    data = corner.run(name, body)
    wave = measure.read_wrdata(data, ["diff", probe] if probe else ["diff"])
    if probe:
        v2i_checked({"tune_src": float(wave[probe][0])}, vctrl, name)
    edges = measure.crossings(wave["time"], wave["diff"], 0.0)
    return measure.frequency(edges, 20e-9, 60e-9)


# PRESET, PUMP AND FILTER

def stand_in(level):
    """Oscillator parameters for decks whose answer does not depend on the oscillator (a DC point)."""
    return {"v1": level - 0.05, "f1": TARGET * 0.985, "v2": level + 0.05, "f2": TARGET * 1.015, "n": RATIO}


def printed(corner, name, keys):
    """Values that a run echoed as 'key = value', one of each."""
    log = (corner.folder / f"{name}.log").read_text()
    values = {}
    for key in keys:
        found = re.findall(rf"^{key} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise RunError(f"the {name} run printed no single {key}; see {corner.folder / (name + '.log')}")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise RunError(f"the {name} run printed {key} as {found[0]}") from None
    return values


def v2i_nodeset(prefix, vctrl):
    """Node sets that start the V2I's operating point near its true one at a control voltage.

    The xhigh_po degeneration has false solutions far above vdd and far below vss, where the ring
    stands still, so Newton starts from the source 0.55 V below vctrl and the mirror near vdd.
    """
    return (f".nodeset v({prefix}tune_src)={max(vctrl - 0.55, 0.05):.3f} v({prefix}sense)={{vdd - 0.7}}"
            f" v({prefix}tune_top)={{vdd - 0.4}}")


def bias_nodeset(prefix):
    """Node sets that keep the bias off the false solution of its xhigh_po degeneration.

    From plain node sets the pump benches found the bias at fast with its degeneration node at 5e8 V and
    pbias 0.68 V, sourcing several times its current, while the pump's figures looked plausible.
    """
    return f".nodeset v({prefix}degen)=0.09 v({prefix}nbias)=0.65 v({prefix}pbias)={{vdd - 0.7}}"


def bias_checked(degen, name):
    """Refuse a bias operating point whose degeneration node has left its true level (about 0.08 to 0.1 V)."""
    if not 0.02 < degen < 0.3:
        raise FalsePoint(f"the {name} run found the bias at a false point (degeneration node at {degen:.4g} V)")


def v2i_checked(values, vctrl, name):
    """Refuse a V2I operating point whose source has left the window between vss and vctrl."""
    if not 0.02 < values["tune_src"] < vctrl:
        raise FalsePoint(f"the {name} run found the V2I at a false point (tune_src {values['tune_src']:.3f} V"
                       f" with vctrl {vctrl:.3f} V)")


def preset_states(corner):
    """Filter nodes of the core with the preset driver holding vctrl at each code (operating points)."""
    nodes = {"vctrl": "v(xcore.vctrl)", "vcp": "v(xcore.vcp)", "a": "v(xcore.xlpf.a)"}
    transistor = corner.block("v2i") == "v2i"
    if transistor:
        nodes["tune_src"] = "v(xcore.xv2i.tune_src)"
    steps = []
    for code in PRESET_CODES:
        alters = "\n".join(f"alter vplev{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(4))
        echoes = "\n".join(f"let {key} = {node}\necho \"{key}{code} = $&{key}\"" for key, node in nodes.items())
        steps.append(f"{alters}\nop\n{echoes}")
    level = measure.preset_level(SEARCH_CODE, corner.vdd)
    body = circuit(8, 7, SEARCH_CODE, 1.0, None, 0.0) + (v2i_nodeset("xcore.xv2i.", level) if transistor else "") + f"""
.control
{chr(10).join(steps)}
wrdata {{data}} {' '.join(nodes.values())}
quit
.endc
"""
    # the behavioural oscillator draws nothing from vctrl at DC, so any band, pump code and fit serve
    corner.run("preset", body, stand_in(level))
    states = {}
    for code in PRESET_CODES:
        values = printed(corner, "preset", [f"{key}{code}" for key in nodes])
        states[code] = {key: values[f"{key}{code}"] for key in nodes}
        if transistor:
            v2i_checked(states[code], states[code]["vctrl"], f"preset (code {code})")
    return states


def pump_and_filter(corner, icp, level):
    """Pump current into vcp at a level, up alone and dn alone, and the filter's element values.

    Each pump takes its reference from its own V2I at the level. The filter is fitted to its
    transimpedance to vcp and to vctrl, with the idle pump on vcp and the preset low, as the loop runs.
    """
    copies = []
    for copy in (1, 2, 3):
        copies.append(f"""xbias{copy} vdd vss en ib_lpf{copy} ib_v2i{copy} {corner.block('bias')}
xv2i{copy} vdd vss level ib_v2i{copy} vss itail{copy} iref{copy} {corner.block('v2i')}
xtail{copy} itail{copy} itail{copy} vss vss sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38""")
        if copy < 3:
            copies.append(f"xloadlpf{copy} ib_lpf{copy} ib_lpf{copy} vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    nodesets = "\n".join(v2i_nodeset(f"xv2i{copy}.", level) for copy in (1, 2, 3)) if corner.block("v2i") == "v2i" else ""
    checks = ""
    if corner.block("v2i") == "v2i":
        checks = "\n".join(f"let tune{copy} = v(xv2i{copy}.tune_src)\necho \"tune_src{copy} = $&tune{copy}\"" for copy in (1, 2, 3))
    transistor_bias = corner.block("bias") == "bias"
    if transistor_bias:
        checks += "\n" + "\n".join(f"let degen{copy} = v(xbias{copy}.degen)\necho \"degen{copy} = $&degen{copy}\""
                                     for copy in (1, 2, 3))

    # The bias copies are first left to find their own point, and given node sets only if that point is
    # false: the node sets reach the true point at fast, where the plain start did not, but they move
    # Newton's path in every run, and on some mismatch samples the filter's response then came out flat.
    for attempt, bias_sets in enumerate((False, True) if transistor_bias else (False,)):
        extra_sets = "\n".join(bias_nodeset(f"xbias{copy}.") for copy in (1, 2, 3)) if bias_sets else ""
        try:
            return pump_and_filter_run(corner, icp, level, copies, f"{nodesets}\n{extra_sets}", checks, transistor_bias)
        except FalsePoint as error:
            if bias_sets or not transistor_bias:
                raise
            print(f"pump and filter run: {error}; run again with node sets on the bias copies", file=sys.stderr)
            (corner.folder / "pump.log").rename(corner.folder / f"pump_start{attempt}.log")


def pump_and_filter_run(corner, icp, level, copies, nodesets, checks, transistor_bias):
    """One pump and filter run from one set of node sets."""
    body = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
vlevel level 0 {level:.5f}

* BIAS, V2I AND THE TAIL MIRROR'S DIODE, ONE SET FOR EACH PUMP
{chr(10).join(copies)}

* UP ALONE AND DN ALONE
xup vdd vss vdd vss vss vdd {bits(icp)} iref1 vcp_up {corner.block('cp')}
vmeterup vcp_up level 0
xdn vdd vss vss vdd vdd vss {bits(icp)} iref2 vcp_dn {corner.block('cp')}
vmeterdn level vcp_dn 0

* FILTER WITH THE IDLE PUMP
* vcp is held at the level through an inductor that is open at the test frequencies.
xidle vdd vss vss vdd vss vdd {bits(icp)} iref3 vcp {corner.block('cp')}
xlpf vdd vss vcp ib_lpf3 vss vss {bits(SEARCH_CODE)} vctrl {corner.block('lpf')}
lhold level vcp 1e6
iac 0 vcp dc 0 ac 1

* Source stepping from the node sets finds the V2I's true point, as in the pump benches.
.option noopiter gminsteps=0
{nodesets}
.control
set wr_vecnames
op
let up = i(vmeterup)
let dn = i(vmeterdn)
echo "pump_up = $&up"
echo "pump_dn = $&dn"
{checks}
ac dec 8 10k 50meg
let vcp_re = real(v(vcp))
let vcp_im = imag(v(vcp))
let vctrl_re = real(v(vctrl))
let vctrl_im = imag(v(vctrl))
wrdata {{data}} vcp_re vcp_im vctrl_re vctrl_im
quit
.endc
"""
    data = corner.run("pump", body)
    currents = printed(corner, "pump", ["pump_up", "pump_dn"])
    if corner.block("v2i") == "v2i":
        for copy, value in printed(corner, "pump", [f"tune_src{copy}" for copy in (1, 2, 3)]).items():
            v2i_checked({"tune_src": value}, level, f"pump ({copy})")
    if transistor_bias:
        for copy, value in printed(corner, "pump", [f"degen{copy}" for copy in (1, 2, 3)]).items():
            bias_checked(value, f"pump ({copy})")
    for name, current in currents.items():
        if not current > 0:
            raise RunError(f"the pump's {name} current flows the wrong way ({current:.3e} A)")
    wave = measure.read_wrdata(data, ["vcp_re", "vcp_im", "vctrl_re", "vctrl_im"])
    responses = np.array([wave["vcp_re"] + 1j * wave["vcp_im"], wave["vctrl_re"] + 1j * wave["vctrl_im"]])
    filter_values = measure.fit_filter(wave["time"], responses, filter_network, PLAN_FILTER)
    return currents["pump_up"], currents["pump_dn"], filter_values


def filter_network(values, s):
    """Transimpedance of the ideal filter to vcp and to vctrl."""
    vctrl = Loop(**values).filter(s)
    return np.array([vctrl * (1 + s * values["r3"] * values["c3"]), vctrl])


# LOOP RUNS

def fit_run(corner, name, band, icp, level):
    """Open loop as the transistor cycles run, with vctrl left on the filter at a level.

    Gives the (vctrl, f) point over the run's end, the feedback edges and the reference's latency.
    """
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.p3)", "v(xcore.n3)"]
    start = transistor_start(corner, {"vctrl": level, "vcp": level, "a": level})
    body = (circuit(band, icp, SEARCH_CODE, None, None, 0.0, start, stop=FIT_RUN, comb=CYCLES_COMB)
            + transient(FIT_RUN, save, TRANSISTOR_STEP))
    wave = measure.read_wrdata(corner.run(name, body), save)
    window = (FIT_RUN - FIT_WINDOW, FIT_RUN)
    oscillator = measure.crossings(wave["time"], wave["v(xcore.p3)"] - wave["v(xcore.n3)"], 0.0)
    return {
        "vctrl": measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], *window),
        "f": measure.frequency(oscillator, *window),
        "start": level,
        "feedback": measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2),
        "latency": first_edge(measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2), name),
    }


def transistor_start(corner, state):
    """.ic values of a run with the transistor oscillator: the filter nodes, and the V2I's source.

    The V2I's xhigh_po degeneration has a false DC solution far below vss (tune_src at -53 V at fast,
    where the ring stands still), so its source is held 0.5 V below vctrl for the operating point.
    """
    start = {"xcore.vctrl": state["vctrl"], "xcore.vcp": state["vcp"], "xcore.xlpf.a": state["a"]}
    return start | v2i_start(corner, state["vctrl"])


def v2i_start(corner, vctrl):
    """.ic of the V2I's source 0.5 V below vctrl, when the V2I is on transistors."""
    return {"xcore.xv2i.tune_src": max(vctrl - 0.5, 0.0)} if corner.block("v2i") == "v2i" else {}


def first_edge(edges, name, after=0.0):
    """The first edge after a time, or a failed run."""
    later = edges[edges > after]
    if later.size == 0:
        raise RunError(f"the {name} run gave no edge after {after * 1e9:.0f} ns")
    return later[0]


def compared_edge(feedback, name, after=FIRST_COMPARED):
    """Index and time of the first feedback edge that the loop is closed on."""
    index = int(np.searchsorted(feedback, after))
    if index >= feedback.size:
        raise RunError(f"the {name} run gave no feedback edge after {after * 1e9:.0f} ns")
    return index, feedback[index]


def boost_cycles():
    """Reference cycles from boost's fall to the release, from the logic's package."""
    try:
        text = PACKAGE.read_text()
    except OSError as error:
        raise RunError(f"cannot read {PACKAGE}: {error.strerror}") from None
    return measure.package_count(text, "BOOST_SETTLE_CYCLES")


def settling_run(corner, band, icp, code, level, fit, boost):
    """From the preset at a code, released with the feedback 1 ns late, until the offsets settle.

    Boost is high from the operating point and falls boost reference cycles before the release, as the
    logic ends it on the edge that ends its code search. The preset and the detector's enable are
    released together, 5 ns ahead of the first compared reference edge, as the sequencer releases them.
    The run goes on in pieces and stops as soon as the settling rule holds, or at its limit, where
    settled is None. level is the code's own level, which places the V2I's operating point.
    """
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.vcp)", "v(xcore.xlpf.a)"]
    start = v2i_start(corner, level) or None

    # boost's cycles, then the compared edge
    lead = boost / FREF
    after = SETTLE_COMPARED + lead
    ahead = PHASE_ERROR + RELEASE_AHEAD

    # Feedback edges with the preset held, from a check run with boost ending near its place. Boost's fall
    # moves vctrl, and the preset takes it back over some hundreds of nanoseconds, but a fall 38 ns later
    # moved the compared edge by 1 ps at most, so the settling run takes the check's edge as it is.
    length = after + 1.25 / FREF
    name = "settle_check"
    deck = (circuit(band, icp, code, 1.0, None, 0.0, start, ring=False, stop=length,
                    boost_end=after - ahead - lead, divider=after - ahead)
            + transient(length, save, SETTLE_STEP))
    wave = measure.read_wrdata(corner.run(name, deck, fit), save)
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    latency = first_edge(measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2), name)
    compared = compared_edge(feedback, name, after)[1]
    boost_end = compared - ahead - lead

    # released and closed at the compared edge, in pieces
    reference_edge = compared - PHASE_ERROR
    release = boost_end + lead
    delay = measure.reference_delay(reference_edge, latency, 1 / FREF)
    stop = reference_edge + SETTLE_LIMIT + 1 / FREF
    # ngspice keeps breakpoints at least 1e-10 of the longest step apart when a run starts, but 5e-5 of it
    # (0.05 ps) once the run is resumed, and then drops a listed point of the reference that a time point
    # came within 0.05 ps of, which moved that edge by up to 0.16 ps. The run is therefore started by its
    # own .tran line, whose options hold through every resume, with minbreak at its starting value.
    body = (circuit(band, icp, code, release, release, delay, start, ring=False, stop=stop, comb=SETTLE_COMB,
                    comb_after=release, boost_end=boost_end, divider=release)
            + f".tran {SETTLE_STEP / 20:.4e} {stop:.6e} 0 {SETTLE_STEP:.4e}\n.options minbreak={1e-10 * SETTLE_STEP:.1e}\n"
            + f".save {' '.join(save)}\n")
    sources = reference_source(delay, stop)[1]
    events = corner.folder / "settle_events.txt"
    events.unlink(missing_ok=True)
    with PipedRun(corner, "settle", body, fit) as piped:
        for command in ("set wr_vecnames", "set wr_singlescale", "option numdgt=12"):
            piped.command(command)

        # The run is read once the edge at which the rule could first hold, from the offsets so far, is in,
        # so that it stops within a cycle or two of the rule holding. A pause moved the edge that it fell on
        # by about 0.04 ps, so every pause lies halfway between edges.
        last = reference_edge + SETTLE_LIMIT + 0.5 / FREF
        earliest = reference_edge + (2 * CYCLES_JUDGED - 1) / FREF + SETTLE_HOLD
        settled, begin, pause = None, "run", reference_edge
        while settled is None and pause < last:
            pause = min(max(earliest + 1.5 / FREF, pause + 1 / FREF), last)
            piped.advance(pause, begin)
            begin = None
            wave = measure.read_wrdata(piped.write(save), save)
            reference, offsets = offsets_between(wave, corner.vdd, reference_edge, pause - 1 / FREF)
            settled = measure.settling(reference, offsets, SETTLE_TOLERANCE, SETTLE_HOLD, CYCLES_JUDGED)
            earliest = measure.settle_earliest(reference, offsets, 1 / FREF, SETTLE_TOLERANCE, SETTLE_HOLD,
                                               CYCLES_JUDGED)
        piped.command(f"eprint {OSCILLATOR_OUTPUT} > {events.name}")
        piped.command("rusage all")
    try:
        listing = events.read_text()
    except OSError as error:
        raise RunError(f"cannot read the settling run's feedback events: {error.strerror}") from None
    causes = measure.event_edges(listing, OSCILLATOR_OUTPUT)
    resolution = measure.offset_resolution(reference, sources, reference + offsets, causes)
    released = {node: float(np.interp(release, wave["time"], wave[f"v(xcore.{node})"])) for node in ("xlpf.a", "vcp", "vctrl")}
    return {"wave": wave, "reference": reference, "offsets": offsets, "settled": settled, "start": released["vctrl"],
            "boost_step": released["vctrl"] - wave["v(xcore.vctrl)"][0], "start_a": released["xlpf.a"],
            "start_vcp": released["vcp"],
            "resolution": resolution}


def offsets_between(wave, vdd, first, last):
    """Reference edges from first to last, and the feedback's lag behind each."""
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    reference = reference[(reference > first - 1e-9) & (reference < last)]
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], vdd / 2)
    return reference, measure.phase_offsets(reference, feedback, 1 / FREF)


def state_at(wave, time):
    """The filter nodes that a later run starts from."""
    index = int(np.searchsorted(wave["time"], time))
    return {"vctrl": wave["v(xcore.vctrl)"][index], "vcp": wave["v(xcore.vcp)"][index], "a": wave["v(xcore.xlpf.a)"][index]}


def monitor_count(corner, wave, start):
    """The logic's monitor in Icarus, fed afterwards with the reference and mon edges of the cycles run.

    The monitor drives nothing in the loop, so its count on the run's own crossings of vdd / 2 is the count
    that it would make inside the run. Ran inside through d_cosim, it cost 9 % of the run's time. Its reset
    is released at 5 ns, and start is high across the one reference edge at start.

    The count is fixed by the sample that the monitor takes on its window's last reference edge. The run
    ends soon after that edge, so the MONITOR_LAG edges that carry the count through the synchroniser are
    listed from the reference's period, with mon held.
    """
    vvp = corner.folder / "pll_monitor_replay.vvp"
    vvp.unlink(missing_ok=True)
    events = corner.folder / "monitor_events.txt"
    listed = measure.edge_events(wave["time"], [wave["v(ref)"], wave["v(mon)"]], corner.vdd / 2)
    events.write_text(measure.clock_carried(listed, 1 / FREF, MONITOR_LAG))
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", vvp.name, *map(str, MONITOR)], cwd=corner.folder,
                                capture_output=True, text=True)
        if result.returncode != 0 or not vvp.is_file():
            raise RunError(f"iverilog failed on the monitor: {(result.stdout + result.stderr).strip()[:300]}")
        result = subprocess.run(["vvp", "-n", vvp.name, f"+events={events.name}", f"+start_ns={start * 1e9:.6f}"],
                                cwd=corner.folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run the monitor's replay: {error.strerror}") from None
    (corner.folder / "monitor.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"the monitor's replay failed: {(result.stdout + result.stderr).strip()[:300]}")
    return measure.replayed_count(result.stdout)


def cycles_run(corner, band, icp, state, fits, lag):
    """Transistor cycles from the settled filter state, closed on the feedback edge that the fit runs place.

    The logic's monitor counts mon over the judged cycles. Its samples lag the reference by two
    cycles, so its start is taken two edges after the first judged one. The run ends once the last
    judged edge's kick is in.
    """
    indices = {compared_edge(fit["feedback"], f"fit{number}")[0] for number, fit in enumerate(fits, 1)}
    if len(indices) != 1:
        raise RunError("the two fit runs close on different feedback edges, so neither places the cycles' edge")
    index = indices.pop()
    compared = measure.edge_between(*((fit["start"], fit["feedback"][index]) for fit in fits), state["vctrl"])
    latency = float(np.mean([fit["latency"] for fit in fits]))

    reference_edge = compared - lag
    last = reference_edge + TRANSISTOR_CYCLES / FREF
    stop = last + KICK_AFTER + 1e-9
    save = ["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.vcp)", "v(xcore.xlpf.a)", "i(vsupply)", "v(xcore.clk)",
            "v(mon)", "v(xcore.p3)", "v(xcore.n3)"]
    delay = measure.reference_delay(reference_edge, latency, 1 / FREF)
    body = (circuit(band, icp, SEARCH_CODE, None, reference_edge - 5e-9, delay, transistor_start(corner, state),
                    stop=stop, comb=CYCLES_COMB)
            + transient(stop, save, TRANSISTOR_STEP))
    wave = measure.read_wrdata(corner.run("cycles", body), save)
    reference, offsets = offsets_between(wave, corner.vdd, reference_edge, last + 0.5 / FREF)
    if reference.size != TRANSISTOR_CYCLES + 1:
        raise RunError(f"the cycles run gave {reference.size} compared reference edges, not {TRANSISTOR_CYCLES + 1}")

    # each feedback edge follows the ring's crossing that the output buffer and divider carry to it
    ring = measure.crossings(wave["time"], wave["v(xcore.p3)"] - wave["v(xcore.n3)"], 0.0)
    resolution = measure.offset_resolution(reference, reference_source(delay, stop)[1], reference + offsets, ring)
    feedback = measure.crossings(wave["time"], wave["v(xcore.fb)"], corner.vdd / 2)
    feedback = feedback[(feedback > reference[0] - 1e-9) & (feedback < reference[-1] + 5e-9)]
    counts = measure.cycle_counts(measure.crossings(wave["time"], wave["v(xcore.clk)"], corner.vdd / 2), feedback)

    # the monitor's counter leaves reset on its second mon edge, well before the window's first sample
    mon = measure.crossings(wave["time"], wave["v(mon)"], corner.vdd / 2)
    if np.count_nonzero((mon > 5.1e-9) & (mon < reference[0] - 2e-9)) < 3:
        raise RunError("mon gave fewer than three edges between the monitor's reset and its first sample")
    count = monitor_count(corner, wave, reference_edge + MONITOR_LAG / FREF)
    return {"wave": wave, "reference": reference, "offsets": offsets, "counts": counts, "monitor": count,
            "resolution": resolution}


def pump_code(band):
    """The logic's pump code for a band, from its package."""
    try:
        text = PACKAGE.read_text()
    except OSError as error:
        raise RunError(f"cannot read {PACKAGE}: {error.strerror}") from None
    return measure.icp_table(text)[band]


def loop(corner, shift=0, settle_only=False):
    """Band, pump code, fit runs, the settling run and the transistor cycles; the loop figures.

    The settling run starts from the preset code that the logic's level search keeps, moved by shift.
    With settle_only the bench ends after the settling run and its comparison with the model.
    """
    figures = {}
    cpu = corner.cpu

    def spent(part):
        nonlocal cpu
        figures[f"cpu_{part}_s"] = corner.cpu - cpu
        cpu = corner.cpu

    boost = boost_cycles()

    # PRESET LEVELS, AND THE BAND AS THE SEARCH KEEPS IT
    states = preset_states(corner)
    search = states[SEARCH_CODE]["vctrl"]
    found = {}
    low, high = 0, 15
    while low <= high:
        band = (low + high) // 2
        found[band] = ring_frequency(corner, band, search, f"band{band}")
        low, high = (band + 1, high) if found[band] < TARGET else (low, band - 1)
    for band in (high, low):
        if 0 <= band <= 15 and band not in found:
            found[band] = ring_frequency(corner, band, search, f"band{band}")
    band = measure.nearest_band(found, TARGET)

    # GAIN, PUMP CODE AND THE LOCK POINT'S ESTIMATE
    upper = ring_frequency(corner, band, search + 0.05, "gain")
    preset_gain = math.log(upper / found[band]) / 0.05
    icp = pump_code(band)
    probes = [(search, found[band]), (search + 0.05, upper)]
    guess = measure.lock_vctrl(*probes, TARGET)
    near = (guess, ring_frequency(corner, band, guess, "near"))
    other = min((probe for probe in probes if abs(probe[0] - guess) > 5e-3), key=lambda probe: abs(probe[0] - guess))
    guess = measure.lock_vctrl(near, other, TARGET)
    up, down, filter_values = pump_and_filter(corner, icp, guess)
    figures.update({
        "band": band, "icp_code": icp, "search_level_mv": search * 1e3, "preset_kvco_per_v": preset_gain,
        "pump_up_ua": up * 1e6, "pump_dn_ua": down * 1e6,
        "filter_r_kohm": filter_values["r"] * 1e-3, "filter_c1_pf": filter_values["c1"] * 1e12,
        "filter_c2_pf": filter_values["c2"] * 1e12, "filter_r3_kohm": filter_values["r3"] * 1e-3,
        "filter_c3_pf": filter_values["c3"] * 1e12,
    })
    spent("probe")

    # FIT RUNS: THE WHOLE CORE, PRESET LOW, DETECTOR OFF, AT TWO LEVELS ABOUT THE LOCK POINT
    with ThreadPoolExecutor(max_workers=2) as pool:
        levels = (guess - FIT_SPAN, guess + FIT_SPAN)
        fits = list(pool.map(lambda level: fit_run(corner, f"fit{levels.index(level) + 1}", band, icp, level), levels))
    points = [(fit["vctrl"], fit["f"]) for fit in fits]
    fitted = measure.lock_vctrl(*points, TARGET)
    if not min(fit["vctrl"] for fit in fits) < fitted < max(fit["vctrl"] for fit in fits):
        raise RunError(f"the fit runs at {points[0][0]:.4f} and {points[1][0]:.4f} V miss the lock point {fitted:.4f} V")
    (v1, f1), (v2, f2) = sorted(points)
    gain = math.log(f2 / f1) / (v2 - v1)
    oscillator = {"v1": v1, "f1": f1, "v2": v2, "f2": f2, "n": RATIO}
    for number, (vctrl, f) in enumerate(points, 1):
        figures.update({f"fit{number}_vctrl_mv": vctrl * 1e3, f"fit{number}_f_mhz": f / 1e6})
    figures.update({"kvco_per_v": gain, "fit_lock_vctrl_mv": fitted * 1e3})

    # START CODE AS THE LOGIC'S LEVEL SEARCH KEEPS IT, FROM EACH CODE'S LEVEL ON THE FIT LINE
    frequencies = {code: f1 * math.exp(gain * (state["vctrl"] - v1)) for code, state in states.items()}
    search_code, counted = measure.preset_search(frequencies, RATIO, FREF)
    start_code = search_code + shift
    if start_code not in states:
        raise RunError(f"code {search_code} moved by {shift} is not a code that the level search can keep")
    figures.update({
        "search_code": search_code, "search_steps": len(counted), "start_code": start_code,
        "start_error_mv": (states[start_code]["vctrl"] - fitted) * 1e3,
    })
    spent("fit")

    # SETTLING RUN FROM THE PRESET CODE'S OWN LEVEL
    # A run that reaches its limit unsettled prints no static figure, so the lock rows fail as unmeasured.
    # The transistor cycles still start from its last state, and say so with settled = 0.
    settling = settling_run(corner, band, icp, start_code, states[start_code]["vctrl"], oscillator, boost)
    wave, reference, offsets = settling["wave"], settling["reference"], settling["offsets"]
    wander, mean = measure.lock_figures(offsets, CYCLES_JUDGED)
    final = measure.mean_over(wave["time"], wave["v(xcore.vctrl)"], reference[-CYCLES_JUDGED - 1], reference[-1])
    last = state_at(wave, reference[-1] - 2e-9)
    (corner.folder / "offsets.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    figures.update({
        "boost_cycles": boost, "boost_step_mv": settling["boost_step"] * 1e3,
        "start_vctrl_mv": settling["start"] * 1e3, "start_node_a_mv": settling["start_a"] * 1e3,
        "first_error_ps": offsets[0] * 1e12,
        "settled": int(settling["settled"] is not None), "settle_run_us": (reference[-1] - reference[0]) * 1e6,
        "settle_cycles": offsets.size, "settle_resolution_ps": settling["resolution"] * 1e12,
    })
    if settling["settled"] is not None:
        figures.update({
            "lock_vctrl_mv": final * 1e3, "lock_wander_ps": wander * 1e12, "phase_error_ps": mean * 1e12,
            "settle_us": settling["settled"] * 1e6,
        })

    # MODEL AGAINST THE SETTLING RUN
    # The linear loop, with the pump's measured current, the filter fitted to its transistor transimpedance
    # and the model oscillator's gain, starts from the run's first offset with node A, vcp and vctrl at
    # their levels in the run at the release, and is compared edge by edge over the whole run.
    model = Loop(icp=(up + down) / 2, kvco_per_v=gain, f=TARGET, ratio=RATIO, **filter_values)
    released = [settling[key] - fitted for key in ("start_a", "start_vcp", "start")]
    response = model.phase_step(offsets[0], reference - reference[0], start=released)
    (corner.folder / "step.csv").write_text("".join(f"{t:.6e},{o:.6e},{p:.6e}\n" for t, o, p in zip(reference, offsets, response)))
    figures.update({
        "step_size_ps": offsets[0] * 1e12,
        "step_error_pct": measure.step_error(offsets, response, offsets[0]),
        "step_error_at_us": (reference[int(np.argmax(np.abs(offsets - response)))] - reference[0]) * 1e6,
    })
    spent("settle")
    if settle_only:
        figures["cpu_s"] = corner.cpu
        return figures

    # TRANSISTOR CYCLES FROM THE SETTLED STATE, WITH A SMALL TEST STEP
    cycles = cycles_run(corner, band, icp, last, fits, mean + TEST_STEP)
    wave, reference, offsets = cycles["wave"], cycles["reference"], cycles["offsets"]
    (corner.folder / "cycles.csv").write_text("".join(f"{t:.6e},{o:.6e}\n" for t, o in zip(reference, offsets)))
    predicted = mean + model.phase_step(offsets[0] - mean, reference - reference[0])
    kicks = measure.kicks(wave["time"], wave["v(xcore.vctrl)"], reference, after=KICK_AFTER)
    figures.update({
        "cycles_step_ps": (offsets[0] - mean) * 1e12, "cycles_last_error_ps": offsets[-1] * 1e12,
        "cycles_walk_ps": measure.walk(offsets, predicted) * 1e12,
        "cycles_vctrl_change_mv": measure.level_change(wave["time"], wave["v(xcore.vctrl)"], last["vctrl"],
                                                       reference[-2], reference[-1]) * 1e3,
        "cycles_resolution_ps": cycles["resolution"] * 1e12,
        "count_min": cycles["counts"].min(), "count_max": cycles["counts"].max(),
        "monitor_count": cycles["monitor"], "monitor_error": cycles["monitor"] - 4 * RATIO,
        "power_mw": 1e3 * measure.supply_power(wave["time"], wave["i(vsupply)"], corner.vdd,
                                               reference[0], reference[-1]),
    })
    # a sign that the kicks cannot give is left out, so that its row fails as unmeasured
    try:
        figures["correction_sign"] = measure.correction_sign(offsets, kicks, gain)
    except measure.MeasureError as error:
        print(f"correction sign not measured: {error}", file=sys.stderr)
    spent("cycles")
    figures["cpu_s"] = corner.cpu
    return figures


# TUNING CURVES

def tuning(corner, jobs):
    """Every band's frequency at five control voltages across the window, into tuning.csv."""
    points = [(band, vctrl) for band in range(16) for vctrl in (0.5, 0.675, 0.85, 1.025, 1.2)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda point: ring_frequency(corner, *point, f"tune{point[0]}_{point[1] * 1e3:.0f}"), points))
    (corner.folder / "tuning.csv").write_text("".join(f"{band},{vctrl:.3f},{f:.6e}\n" for (band, vctrl), f in zip(points, found)))
    return {"fmin_mhz": min(found) / 1e6, "fmax_mhz": max(found) / 1e6, "points": len(found), "cpu_s": corner.cpu}


# MODEL BENCH: BLOCK PARAMETERS, COLD STARTS AROUND THE LOGIC, THE LINEAR LOOP AND THE JITTER BUDGET

MODEL_RATIOS = range(16, 31)
MODEL_CASE_RATIOS = (16, 23, 30)
MODEL_JOBS = 2
# The first feedback edge is moved by these shares of a reference period, a lag and a lead. At tt, slow
# and fast the lock time grows with the offset out to about 0.75 of a period on both sides and stays flat
# to 0.9, while at 0.95 a lag at slow, N = 30, slipped into a small lead and locked as from no offset.
RELEASE_PHASES = (0.85, -0.85)
LOCK_LIMIT_US = 60.0            # the runs wait this long for the lock flag, so that a slow lock is still timed
# The logic releases the loop within half a code step and one count of the 64-cycle window of the lock
# point, about 50 mV at N = 16, so the linear loop is started that far off on either side.
RELEASE_BOUND = 50e-3
SETTLE_BOUND_STARTS = (RELEASE_BOUND, -RELEASE_BOUND)
SETTLE_BOUND_RUN = 20e-6
RUN_TIMEOUT = 300               # wall seconds before an Icarus run counts as not finished
MODEL_TRACE = "lock.csv"


def model_runs(vdd):
    """(label, N, plusargs) of every cold start: the default at every N, node A apart from the rest, divider phases."""
    runs = [(f"n{n}", n, []) for n in MODEL_RATIOS]
    for n in MODEL_CASE_RATIOS:
        runs += [(f"n{n}_node_a_0", n, [f"+vctrl_start={vdd:.4f}", "+node_a_start=0"]),
                 (f"n{n}_node_a_vdd", n, [f"+node_a_start={vdd:.4f}"])]
        runs += [(f"n{n}_phase{'+' if phase > 0 else '-'}{abs(phase):.2f}", n, [f"+release_phase={phase}"])
                 for phase in RELEASE_PHASES]
    return runs


def parse_cold(label, output, returncode):
    """Result of one cold start from its output: lock time (None unless locked), band, pump code, held.

    A run that printed its end with a non-zero exit, or stopped on $fatal, has crashed and is an error.
    """
    if re.search(r"^(FATAL|ERROR|VVP error)|\$fatal|Segmentation", output, re.M) or \
            (returncode != 0 and returncode is not None):
        raise RunError(f"the cold start {label} crashed (exit {returncode})")
    finished = re.search(rf"^ran {re.escape(label)} failures (\d+)$", output, re.M)
    if not finished:
        return {"finished": False, "lock_us": None, "band": None, "icp": None, "held": False, "failures": None}
    release = re.search(rf"^release {re.escape(label)} = band (\d+) icp (\d+) code (\d+)$", output, re.M)
    lock = re.findall(rf"^figure lock_us_{re.escape(label)} = (\S+)$", output, re.M)
    if len(lock) != 1:
        raise measure.MeasureError(f"the cold start {label} printed {len(lock)} lock times, not one")
    try:
        lock_us = float(lock[0])
    except ValueError:
        raise measure.MeasureError(f"the cold start {label} printed the lock time {lock[0]!r}") from None
    if not math.isfinite(lock_us) or (lock_us <= 0 and lock_us != -1):
        raise measure.MeasureError(f"the cold start {label} printed the lock time {lock_us}")
    held = re.search(rf"^hold {re.escape(label)} = ([01])$", output, re.M)
    locked = lock_us > 0
    if locked and not held:
        raise measure.MeasureError(f"the cold start {label} locked but printed no hold line")
    if locked and not release:
        raise measure.MeasureError(f"the cold start {label} locked but printed no release line")
    return {
        "finished": True, "lock_us": lock_us if locked else None,
        "band": int(release.group(1)) if release else None, "icp": int(release.group(2)) if release else None,
        "held": bool(held and held.group(1) == "1"), "failures": int(finished.group(1)),
    }


def cold_start(folder, vvp, values_path, run):
    label, n, extra = run
    command = ["vvp", "-n", str(vvp), "+case=cold", f"+label={label}", f"+params={values_path}", f"+ratio={n}",
               f"+lock_limit_us={LOCK_LIMIT_US:g}", *extra]
    if label == f"n{RATIO}":
        command.append(f"+trace={folder / MODEL_TRACE}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        (folder / f"{label}.log").write_text(f"{expired.stdout or ''}\nstopped after {RUN_TIMEOUT} s\n")
        return {"finished": False, "lock_us": None, "band": None, "icp": None, "held": False, "failures": None}
    output = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(output)
    return parse_cold(label, output, result.returncode)


def cold_starts(folder, values_path, vdd):
    """Every cold start of model_runs in Icarus, compiled once into the folder."""
    import logic
    vvp = folder / "logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *logic.RTL, *logic.MODELS, logic.BENCH],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"the logic bench does not compile:\n{compiled.stdout}{compiled.stderr}")
    runs = model_runs(vdd)
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        results = list(pool.map(lambda run: cold_start(folder, vvp, values_path, run), runs))
    return {run[0]: {"n": run[1], **result} for run, result in zip(runs, results)}


def lock_summary(results):
    """(worst lock time in us or None when a run did not lock, ratios locked and held, runs not locked)."""
    if not results:
        raise measure.MeasureError("no cold starts")
    missed = sorted(label for label, result in results.items() if result["lock_us"] is None)
    worst = None if missed else max(result["lock_us"] for result in results.values())
    defaults = [results.get(f"n{n}") for n in MODEL_RATIOS]
    if any(result is None for result in defaults):
        raise measure.MeasureError("a ratio from 16 to 30 has no default cold start")
    ratios = sum(1 for result in defaults if result["lock_us"] is not None and result["held"])
    return worst, ratios, missed


# LINEAR LOOP FROM THE PARAMETERS

def parameter(values, name):
    try:
        value = values[name]
    except KeyError:
        raise measure.MeasureError(f"the parameter file has no {name}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def v2i_current(values, vctrl):
    """itail of the V2I at a settled control voltage, as the V2I model gives it."""
    i_fix, vgs, r_v2i, i_max = (parameter(values, f"v2i_{name}") for name in ("i_fix", "vgs", "r", "i_max"))
    return i_fix + min(max(vctrl - vgs, 0.0) / r_v2i, i_max - i_fix)


def ring_point(values, band, itail):
    """(frequency, d ln f / d ln itail) of a band, straight in ln f against ln itail between its measured points."""
    tails = [parameter(values, f"ring_itail_{band}_{k}") for k in range(3)]
    frequencies = [parameter(values, f"ring_f_{band}_{k}") for k in range(3)]
    if min(tails) <= 0 or min(frequencies) <= 0 or np.any(np.diff(tails) <= 0):
        raise measure.MeasureError(f"band {band}'s ring points do not rise with itail")
    if itail <= 0:
        raise measure.MeasureError("no tail current")
    k = 1
    while k < 2 and itail > tails[k]:
        k += 1
    slope = math.log(frequencies[k] / frequencies[k - 1]) / math.log(tails[k] / tails[k - 1])
    return frequencies[k - 1] * (itail / tails[k - 1]) ** slope, slope


def lock_level(values, band, target, vdd=1.8):
    """The settled vctrl at which a band runs at the target, by bisection from 0 V to vdd."""
    low, high = 0.0, vdd
    if not ring_point(values, band, v2i_current(values, low))[0] < target < ring_point(values, band, v2i_current(values, high))[0]:
        raise measure.MeasureError(f"band {band} cannot reach {target / 1e6:.1f} MHz from 0 V to {vdd} V")
    for _ in range(60):
        middle = (low + high) / 2
        if ring_point(values, band, v2i_current(values, middle))[0] < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def oscillator_gain(values, band, vctrl):
    """Kvco/f (d ln f / d vctrl, per volt) of a band at a control voltage: zero once the V2I clamps."""
    itail = v2i_current(values, vctrl)
    if vctrl <= parameter(values, "v2i_vgs") or itail >= parameter(values, "v2i_i_max"):
        return 0.0
    return ring_point(values, band, itail)[1] / (itail * parameter(values, "v2i_r"))


def table_current(values, code, itail):
    """Icp of a pump code as the pump model computes it: cp_k of the code x itail x (8 + code)/15."""
    if not 0 <= code <= 15 or code != int(code):
        raise measure.MeasureError(f"{code} is not a four-bit pump code")
    if not itail > 0:
        raise measure.MeasureError(f"itail {itail} is not positive")
    return parameter(values, f"cp_k_{int(code)}") * itail * (8 + code) / 15


def model_loop(values, band, n, code, vdd):
    """The linear loop of one (band, N): Icp from the table's code and Kvco at the lock level, the measured filter."""
    target = n * FREF
    vctrl = lock_level(values, band, target, vdd)
    itail = v2i_current(values, vctrl)
    m = parameter(values, "lpf_m")
    multiplier = Multiplier(parameter(values, "lpf_c1"), 1 / ((m + 1) * parameter(values, "lpf_r_mult")),
                            parameter(values, "lpf_c_b"), m)
    model = Loop(icp=table_current(values, code, itail), r=parameter(values, "lpf_r"), c1=(m + 1) * multiplier.c1,
                 c2=parameter(values, "lpf_c2"), r3=parameter(values, "lpf_r3"), c3=parameter(values, "lpf_c3"),
                 kvco_per_v=oscillator_gain(values, band, vctrl), f=target, ratio=n, multiplier=multiplier)
    return model, vctrl


def worst_pick(rows, key, largest):
    """(value, band, N) of the row with the largest or smallest value of key."""
    if not rows:
        raise measure.MeasureError("no (band, N) to judge")
    values = [row[key] for row in rows]
    if any(not math.isfinite(value) for value in values):
        raise measure.MeasureError(f"a {key} is not finite")
    row = (max if largest else min)(rows, key=lambda one: one[key])
    return row[key], row["band"], row["n"]


def settle_end(model, start, run=SETTLE_BOUND_RUN):
    """End of the settling rule's hold after a release with every filter node start volts off the lock level.

    The loop starts with no phase error, and the offsets are read at each reference edge. None when the
    run ends before the rule is met.
    """
    edges = np.arange(round(run * FREF) + 1) / FREF
    offsets = edge_lags(model, start, edges)
    quiet = measure.settling(edges, offsets, SETTLE_TOLERANCE, SETTLE_HOLD, CYCLES_JUDGED)
    return None if quiet is None else quiet + SETTLE_HOLD


def euler_matrix(model, step):
    """One explicit Euler step of the loop with the multiplier, as Loop.multiplier_step takes it.

    The state is C1's node, vcp, vctrl, node B's move from rest, and the phase in radians.
    """
    multiplier = model.multiplier
    main = np.array([-1.0, 1.0, 0.0, -1.0, 0.0]) / model.r
    outer = np.array([0.0, 1.0, -1.0, 0.0, 0.0]) / model.r3
    unit = np.eye(5)
    matrix = np.empty((5, 5))
    matrix[0] = unit[0] + step * (main - multiplier.m * multiplier.gm * unit[3]) / multiplier.c1
    matrix[1] = unit[1] + step * (model.icp / (2 * math.pi) * unit[4] - main - outer) / model.c2
    matrix[2] = unit[2] + step * outer / model.c3
    matrix[3] = unit[3] + step * (main - (multiplier.m + 1) * multiplier.gm * unit[3]) / multiplier.cb
    # the phase moves with vctrl after this step's update
    matrix[4] = unit[4] - step * model.kvco / model.ratio * matrix[2]
    return matrix


def edge_lags(model, start, edges, step=2e-10):
    """The feedback lag at each reference edge after a release with no phase error, as model.phase_step gives it.

    The model's Euler steps are linear in its state, so for a loop with the multiplier the state is
    carried from one edge to the next by the step's matrix raised to the steps between edges. That
    takes milliseconds where stepping through 20 us in Python takes a third of a second. Any other
    model, or edges that are not whole steps apart, goes through phase_step itself.
    """
    edges = np.asarray(edges, dtype=float)
    if not isinstance(model, Loop) or model.multiplier is None or edges.size < 2 or edges[0] != 0:
        return model.phase_step(0.0, edges, start=start)
    spacing = np.diff(edges)
    count = round(spacing[0] / step)
    if count < 1 or np.any(np.abs(spacing / step - count) > 1e-6):
        return model.phase_step(0.0, edges, start=start)
    carry = np.linalg.matrix_power(euler_matrix(model, step), count)
    state = np.zeros(5)
    state[:3] = start
    phases = np.empty(edges.size)
    for k in range(edges.size):
        phases[k] = state[4]
        state = carry @ state
    return phases / (2 * math.pi * FREF)


def settle_bound(rows):
    """(latest end of the hold in seconds, band, N, start) over every row's settle_ends.

    A start that did not settle within its run leaves the bound unmeasured, and is named in the error.
    """
    if not rows:
        raise measure.MeasureError("no (band, N) to judge")
    ends = [(end, row["band"], row["n"], start) for row in rows for start, end in row["settle_ends"].items()]
    if not ends:
        raise measure.MeasureError("no release start was run")
    unsettled = [f"band {band}, N = {n}, {start * 1e3:+.0f} mV" for end, band, n, start in ends if end is None]
    if unsettled:
        raise measure.MeasureError(f"not settled within {SETTLE_BOUND_RUN * 1e6:g} us from {'; '.join(unsettled)}")
    if any(not math.isfinite(end) for end, _, _, _ in ends):
        raise measure.MeasureError("a settling time is not finite")
    return max(ends, key=lambda one: one[0])


def jitter_budget(corner, values, model, band, vctrl):
    """The jitter budget at N = 30 from benches/noise.py; without that module the bench fails."""
    import noise
    return noise.budget(corner, values, model, band, vctrl)


def model_figures(folder, values_path, vdd):
    """Cold starts and the linear loop on one parameter file: (figures, the rows of the linear loop)."""
    figures = {}
    values = block_params.read_params(values_path)

    # COLD STARTS
    results = cold_starts(folder, values_path, vdd)
    worst, ratios, missed = lock_summary(results)
    print("N   band  icp  lock (us)  held  failed checks")
    for n in MODEL_RATIOS:
        result = results[f"n{n}"]
        lock = f"{result['lock_us']:9.2f}" if result["lock_us"] is not None else "     none"
        band = "-" if result["band"] is None else result["band"]
        code = "-" if result["icp"] is None else result["icp"]
        failed = "-" if result["failures"] is None else result["failures"]
        print(f"{n:2}  {band:>4}  {code:>3}  {lock}  {int(result['held']):4}  {failed:>13}")
    print("start                 lock (us)  failed checks")
    for label, result in results.items():
        if label.startswith(tuple(f"n{n}_" for n in MODEL_CASE_RATIOS)):
            lock = f"{result['lock_us']:9.2f}" if result["lock_us"] is not None else "     none"
            failed = "-" if result["failures"] is None else result["failures"]
            print(f"{label:20}  {lock}  {failed:>13}")
    if worst is not None:
        figures["lock_time_us"] = worst
    else:
        print(f"lock_time_us not given: no lock within {LOCK_LIMIT_US:g} us in {', '.join(missed)}")
    figures["runs_unlocked"] = len(missed)
    figures["ratios"] = ratios

    # LINEAR LOOP AT EVERY (BAND, N) THAT THE LOGIC PICKED
    table = measure.icp_table(PACKAGE.read_text())
    rows = []
    for n in MODEL_RATIOS:
        band = results[f"n{n}"]["band"]
        if band is None:
            continue
        code = table[band]
        if results[f"n{n}"]["icp"] != code:
            raise RunError(f"the logic set pump code {results[f'n{n}']['icp']} in band {band}, the table {code}")
        model, vctrl = model_loop(values, band, n, code, vdd)
        bandwidth, peaking = model.bandwidth_peaking()
        rows.append({"band": band, "n": n, "code": code, "vctrl": vctrl, "icp": model.icp,
                     "kvco_per_v": model.kvco / (2 * math.pi * model.ratio * FREF),
                     "bw_mhz": bandwidth / 1e6, "peaking_db": peaking, "model": model,
                     "settle_ends": {start: settle_end(model, start) for start in SETTLE_BOUND_STARTS}})
    print("band  N   icp code  Icp (uA)  lock (V)  Kvco/f (/V)  bw (MHz)  peaking (dB)  hold ends (us)")
    for row in rows:
        print(f"{row['band']:4}  {row['n']:2}  {row['code']:8}  {row['icp'] * 1e6:8.1f}  {row['vctrl']:8.4f}  "
              f"{row['kvco_per_v']:11.4f}  {row['bw_mhz']:8.3f}  {row['peaking_db']:12.3f}  {settle_text(row)}")
    for name, key, largest in (("bw_min_mhz", "bw_mhz", False), ("bw_max_mhz", "bw_mhz", True),
                               ("peaking_db", "peaking_db", True)):
        value, band, n = worst_pick(rows, key, largest)
        figures[name] = value
        print(f"{name} at band {band}, N = {n}")

    # RELEASE BOUND
    try:
        end, band, n, start = settle_bound(rows)
    except measure.MeasureError as error:
        print(f"settle_bound_us not given: {error}")
    else:
        figures["settle_bound_us"] = end * 1e6
        print(f"settle_bound_us at band {band}, N = {n}, start {start * 1e3:+.0f} mV")
    (folder / "loop.csv").write_text(
        "band,n,icp_code,icp_ua,lock_vctrl_v,kvco_per_v,bw_mhz,peaking_db,"
        + ",".join(f"hold_end_us_{start * 1e3:+.0f}mv" for start in SETTLE_BOUND_STARTS) + "\n" + "".join(
            f"{row['band']},{row['n']},{row['code']},{row['icp'] * 1e6:.3f},{row['vctrl']:.5f},{row['kvco_per_v']:.5f},"
            f"{row['bw_mhz']:.5f},{row['peaking_db']:.4f},"
            + ",".join("none" if row["settle_ends"][start] is None else f"{row['settle_ends'][start] * 1e6:.3f}"
                       for start in SETTLE_BOUND_STARTS) + "\n" for row in rows))
    return figures, rows


def settle_text(row):
    return " ".join("none" if end is None else f"{end * 1e6:.2f}" for end in row["settle_ends"].values())


def cpu_since(started):
    now = os.times()
    return sum(now[k] - started[k] for k in range(4))


def model_bench(environment):
    """Parameters at the corner, the cold starts around the logic, the linear loop and the jitter budget."""
    started = os.times()
    vdd = float(environment["vdd"])
    corner = block_params.Corner(environment["header"], environment["netlist"], environment["dir"], vdd,
                                 environment["corner"])

    # BLOCK PARAMETERS
    values, notes = block_params.characterise(corner, MODEL_JOBS)
    values_path = corner.folder / "params.txt"
    block_params.write_params(values_path, f"python3 benches/characterise.py model (corner {corner.name})", values, notes)
    params_cpu = corner.cpu

    figures, rows = model_figures(corner.folder, values_path, vdd)
    figures["params_cpu_s"] = params_cpu
    figures["cpu_s"] = cpu_since(started)

    # JITTER BUDGET AT N = 30
    top = [row for row in rows if row["n"] == RATIO]
    if not top:
        raise RunError(f"no band locked at N = {RATIO}, so there is no jitter budget")
    try:
        budget = jitter_budget(corner, block_params.read_params(values_path), top[0]["model"], top[0]["band"],
                               top[0]["vctrl"])
    except ImportError as error:
        return figures, f"no jitter budget: {error}"
    figures["jitter_ps"] = budget["jitter_ps"]
    for source, share in budget["sources"].items():
        figures[f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower()).strip('_')}_ps"] = share
    print("jitter_ps is an estimate from simulated sensitivities and device noise, not a measured figure")
    figures["cpu_s"] = cpu_since(started)
    return figures, None


def model_from_file(values_path, vdd, folder):
    """The cold starts and the linear loop on a committed parameter file, outside signoff."""
    started = os.times()
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, _ = model_figures(folder, values_path.resolve(), vdd)
    except (RunError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_since(started)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"from {values_path}; no parameter runs and no jitter budget, which need the corner's netlist")
    return 0


def model_main(environment):
    try:
        figures, problem = model_bench(environment)
    except (RunError, block_params.RunError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["loop", "tuning", "model"])
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once, for the tuning curves")
    parser.add_argument("--start-shift", type=int, default=int(os.environ.get("EMPRESS_START_SHIFT", 0)),
                        help="codes by which the settling run's start is moved from the search's (or EMPRESS_START_SHIFT)")
    parser.add_argument("--settle-only", action="store_true", default=os.environ.get("EMPRESS_SETTLE_ONLY") == "1",
                        help="loop job only: stop after the settling run (or EMPRESS_SETTLE_ONLY=1)")
    parser.add_argument("--behavioural", default=os.environ.get("EMPRESS_BEHAVIOURAL", ""),
                        help="blocks to run as bench models, comma-separated, or all (or EMPRESS_BEHAVIOURAL)")
    parser.add_argument("--params", type=Path,
                        help="model job only: a committed parameter file in place of the corner's runs, outside signoff")
    parser.add_argument("--vdd", type=float, help="the supply of that parameter file's corner")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/model_file", help="run folder for --params")
    arguments = parser.parse_args()
    if arguments.params:
        if arguments.job != "model" or arguments.vdd is None:
            parser.error("--params goes with the model job and --vdd")
        return model_from_file(arguments.params, arguments.vdd, arguments.folder)
    behavioural = BLOCKS if arguments.behavioural == "all" else [one for one in arguments.behavioural.split(",") if one]
    unknown = sorted(set(behavioural) - set(BLOCKS))
    if unknown:
        parser.error(f"no bench model for {', '.join(unknown)}")
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
        if arguments.job == "model":
            environment["corner"] = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set: run this through signoff, which sets it")
    if arguments.job == "model":
        return model_main(environment)
    try:
        corner = Corner(environment["header"], environment["netlist"], environment["dir"], float(environment["vdd"]), behavioural)
        if arguments.job == "loop":
            figures = loop(corner, arguments.start_shift, arguments.settle_only)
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
