#!/usr/bin/env python3
"""Parameters of the real-number block models at one corner, from short transistor runs of each block."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import extracted
import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_DRIVERS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1")

FREF = 25e6
RING_VCTRL = (0.5, 0.85, 1.2)
RING_RUN = 50e-9
RING_FROM = 15e-9
STEPS_PER_CYCLE = 50
STEP_TOLERANCE = 0.1            # a ring run is repeated when its step is off 50 a cycle by more
V2I_VCTRL = (0.0, 0.3, 0.5, 0.675, 0.85, 1.025, 1.2)
V2I_WINDOW = (0.5, 1.2)
V2I_HOLD = 300e-9
CP_REFERENCE_VCP = 0.85
CP_COMPLIANCE_CODE = 7
MULTIPLIER_FREQUENCIES = (1e4, 1e5, 1e6)
MIRROR_RATIO = 15               # M2 is 15 units of M1 in the schematic
PFD_PERIOD = 10e-9
PFD_OFFSETS = [round(0.2 * step, 1) * 1e-9 for step in range(5, 16)]
MMD_RATIOS = (16, 23, 30)
MMD_FIRST_LATEST = 32          # latest first output edge that a divider run can find, in clock edges
BIAS_RUN = 3e-6
BIAS_ENABLE = 0.5e-6


class RunError(RuntimeError):
    """A simulation that failed or gave no usable answer."""


# MEASUREMENTS

def printed(text, names):
    """Values that an ngspice deck printed as 'name = number', for the given names."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise measure.MeasureError(f"the run printed no {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"the run printed {', '.join(bad)} as not finite")
    return values


def start_fit(start, settle, start_share=0.1, settle_error=0.01):
    """Delay and time constant of 1 - exp(-(t - delay)/tau) that reaches start_share at start and 1 - settle_error at settle."""
    if not 0 <= start < settle:
        raise measure.MeasureError(f"start {start:.3e} s and settle {settle:.3e} s are not in order")
    tau = (settle - start) / (math.log(1 / settle_error) - math.log(1 / (1 - start_share)))
    return start - tau * math.log(1 / (1 - start_share)), tau


def settle_times(time, value, start, share=0.1, error=0.01):
    """First time after start that value reaches share of its final value, and the last time it is more than error from it.

    The value must then stay within error for the last fifth of the run after start, or it has not settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape:
        raise measure.MeasureError("a settling waveform needs equal time and value arrays")
    final = value[-1]
    if final <= 0:
        raise measure.MeasureError("the final value is not positive")
    after = time >= start
    reached = np.nonzero(after & (value >= share * final))[0]
    if reached.size == 0:
        raise measure.MeasureError("the value never reaches its start share")
    outside = np.nonzero(after & (np.abs(value / final - 1) > error))[0]
    settled = time[outside[-1] + 1] if outside.size else start
    if settled > start + 0.8 * (time[-1] - start):
        raise measure.MeasureError("the value has not settled by the last fifth of the run")
    return time[reached[0]] - start, settled - start


def v2i_fit(vctrl, itail, window=V2I_WINDOW):
    """I_fix, Vgs and R_v2i of itail = I_fix + (vctrl - Vgs)/R_v2i, from a straight line over the window.

    I_fix is the current at the lowest vctrl, where the tuning device is off.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    itail = np.asarray(itail, dtype=float)
    if vctrl.size != itail.size or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("three or more rising vctrl points with one current each are needed")
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    if inside.sum() < 2:
        raise measure.MeasureError("fewer than two points inside the window")
    slope, offset = np.polyfit(vctrl[inside], itail[inside], 1)
    i_fix = itail[0]
    if slope <= 0 or i_fix <= 0:
        raise measure.MeasureError("itail does not rise with vctrl, or has no fixed part")
    return i_fix, (i_fix - offset) / slope, 1 / slope


def corner_frequency(frequencies, magnitudes):
    """Frequency at which a low-pass magnitude falls to 1/sqrt(2) of its first value (log interpolation)."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 2 or frequencies.shape != magnitudes.shape or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("a magnitude curve needs rising frequencies")
    level = magnitudes[0] / math.sqrt(2)
    below = np.nonzero(magnitudes < level)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the magnitude never falls by 3 dB")
    k = below[0]
    share = math.log(magnitudes[k - 1] / level) / math.log(magnitudes[k - 1] / magnitudes[k])
    return math.exp(math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1]))


def multiplier_fit(frequencies, impedances, ratio=MIRROR_RATIO, rounds=20):
    """C1, gm1 and node B's capacitance from the multiplier's impedance at node A.

    Z = ((gm1 + jwCb)/(jwC1) + 1) / ((M + 1) gm1 + jwCb): the lowest frequency gives C1, the highest
    gm1 and Cb, which enter linearly once C1 is known; both are refined in turn.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.size < 2 or frequencies.shape != impedances.shape:
        raise measure.MeasureError("two or more frequencies with one impedance each are needed")
    low, high = np.argmin(frequencies), np.argmax(frequencies)
    w_low, w_high = 2 * math.pi * frequencies[low], 2 * math.pi * frequencies[high]
    if impedances[low].imag >= 0:
        raise measure.MeasureError("the multiplier is not capacitive at the lowest frequency")
    c1 = -1 / (w_low * (ratio + 1) * impedances[low].imag)
    gm, cb = 0.0, 0.0
    for _ in range(rounds):
        z = impedances[high]
        first = z * (ratio + 1) - 1 / (1j * w_high * c1)
        second = 1j * w_high * z - 1 / c1
        matrix = np.array([[first.real, second.real], [first.imag, second.imag]])
        gm, cb = np.linalg.solve(matrix, [1.0, 0.0])
        z = impedances[low]
        c1 = ((gm + 1j * w_low * cb) / (1j * w_low * (z * ((ratio + 1) * gm + 1j * w_low * cb) - 1))).real
    if not (gm > 0 and cb > 0 and c1 > 0):
        raise measure.MeasureError(f"the multiplier fit gives gm1 {gm:.3e}, Cb {cb:.3e}, C1 {c1:.3e}")
    return c1, gm, cb


def late_threshold(offsets, flags):
    """The offset at which the late flag starts: midway between the largest one not flagged and the smallest flagged."""
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if offsets.size != flags.size or offsets.size < 2:
        raise measure.MeasureError("one flag for each offset, two or more, is needed")
    if flags.all() or not flags.any():
        raise measure.MeasureError("the sweep does not cross the threshold")
    quiet, raised = offsets[~flags].max(), offsets[flags].min()
    if quiet > raised:
        raise measure.MeasureError("the flag is not monotonic in the offset")
    return (quiet + raised) / 2


def pulse_widths(time, value, level):
    """Widths of the high pulses of a waveform that start and end inside it."""
    rising = measure.crossings(time, value, level)
    falling = measure.crossings(time, value, level, rising=False)
    widths = []
    for edge in rising:
        after = falling[falling > edge]
        if after.size:
            widths.append(after[0] - edge)
    if not widths:
        raise measure.MeasureError("no whole pulse in the waveform")
    return np.array(widths)


def edge_delay(source, edges, period):
    """Mean time from each edge to the latest source edge before it, which must be less than a period."""
    source = np.asarray(source, dtype=float)
    delays = []
    for edge in np.asarray(edges, dtype=float):
        before = source[source < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasureError("no edge follows a source edge")
    delays = np.array(delays)
    if delays.max() >= period:
        raise measure.MeasureError("an edge lags its source by a period or more")
    return float(delays.mean())


def divider_latency(release, clock, output, ratio):
    """(edges from the first clock edge after release to the one that launches the first output, clock to output delay).

    The launching edge is the last clock edge before each output edge. Every later output edge must come
    ratio clock edges after the one before.
    """
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    clock = clock[clock > release]
    output = output[output > release]
    if clock.size < 2 or output.size < 2:
        raise measure.MeasureError("too few clock or output edges after release")
    launch = np.searchsorted(clock, output) - 1
    if np.any(launch < 0):
        raise measure.MeasureError("an output edge comes before any clock edge")
    counts = np.diff(launch)
    if np.any(counts != ratio):
        raise measure.MeasureError(f"the divider counts {sorted(set(counts.tolist()))}, not {ratio}")
    return int(launch[0]) + 1, float(np.mean(output - clock[launch]))


def first_edge_line(ratios, firsts):
    """(base, per ratio) of first = base + per_ratio x N, which must hold exactly at every ratio measured."""
    ratios = np.asarray(ratios, dtype=float)
    firsts = np.asarray(firsts, dtype=float)
    if ratios.size < 2 or ratios.size != firsts.size or np.ptp(ratios) == 0:
        raise measure.MeasureError("two or more distinct ratios with one first edge each are needed")
    per_ratio = (firsts[-1] - firsts[0]) / (ratios[-1] - ratios[0])
    base = firsts[0] - per_ratio * ratios[0]
    if np.any(np.abs(base + per_ratio * ratios - firsts) > 1e-9):
        raise measure.MeasureError(f"the first edges {firsts.tolist()} do not lie on a line in N")
    return float(base), float(per_ratio)


def step_for(frequency):
    """Time step for 50 steps a cycle."""
    if not frequency > 0:
        raise measure.MeasureError(f"no time step for a frequency of {frequency}")
    return 1 / (frequency * STEPS_PER_CYCLE)


def ring_point(wave, step):
    """Frequency, mean itail, output buffer delays and steps a cycle of one ring run, and whether mon divides by 8."""
    time = wave["time"]
    diff = measure.crossings(time, wave["diff"], 0.0)
    middle = (RING_FROM + RING_RUN) / 2
    f = measure.frequency(diff, RING_FROM, RING_RUN)
    first, second = measure.frequency(diff, RING_FROM, middle), measure.frequency(diff, middle, RING_RUN)
    if abs(first / second - 1) > 0.005:
        raise measure.MeasureError(f"the ring has not settled: {first:.4e} Hz, then {second:.4e} Hz")
    itail = measure.mean_over(time, wave["i(vprobe)"], RING_FROM, RING_RUN)
    if itail <= 0:
        raise measure.MeasureError("itail does not flow into the ring")
    half = wave["v(clk)"].max() / 2
    clock = measure.crossings(time, wave["v(clk)"], half)
    monitor = measure.crossings(time, wave["v(mon)"], half)
    inside = diff[diff > RING_FROM]
    monitor = monitor[monitor > inside[0]]
    # A slow band gives one mon edge in the run, so the division is checked where there are two or more.
    # mon can lag the ring by close to a whole cycle, so edges are counted over every mon period at once.
    checked = monitor.size >= 2
    if checked:
        periods = monitor.size - 1
        counted = np.count_nonzero((inside >= monitor[0]) & (inside < monitor[-1]))
        if abs(counted - 8 * periods) > 1:
            raise measure.MeasureError(f"mon spans {counted} ring cycles in {periods} periods, not 8 each")
    return {
        "f": f, "itail": itail, "steps": 1 / (step * f), "mon_checked": checked,
        "outbuf_delay": edge_delay(inside, clock[clock > RING_FROM], 1 / f),
        "ring_edges": inside, "mon_edges": monitor,
    }


def monitor_delay(points):
    """mon's lag behind the ring, from the slowest run with a mon edge.

    mon lags the ring by one or two nanoseconds, more than a period of the fast bands, where the lag
    cannot be told from the next cycle's. Only the slowest run is measured, and its lag must be under
    half its period.
    """
    timed = [point for point in points if point["mon_edges"].size]
    if not timed:
        raise measure.MeasureError("no ring run has a mon edge")
    slowest = min(timed, key=lambda point: point["f"])
    delay = edge_delay(slowest["ring_edges"], slowest["mon_edges"], 1 / slowest["f"])
    if delay > 0.5 / slowest["f"]:
        raise measure.MeasureError(f"mon lags the ring by {delay:.3e} s, over half a period of the slowest run")
    return delay


# PARAMETER FILES

def write_params(path, command, values, notes=()):
    """The parameter file: the command on its first line, then notes as comments, then 'name value' lines."""
    lines = [f"# {command}"] + [f"# {note}" for note in notes]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise measure.MeasureError(f"{name} is not a parameter name")
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The values of a parameter file, as the models read them: a missing or garbled value is an error."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise measure.MeasureError(f"{path}:{number} is not 'name value'")
        if fields[0] in values:
            raise measure.MeasureError(f"{path}:{number} gives {fields[0]} twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number} has no number for {fields[0]}") from None
    return values


# DECKS

NOISE_ANALYSIS = re.compile(r"^\s*\.?noise\b", re.M | re.I)


class Corner:
    """What signoff gives a command bench, and the runs made in its folder."""

    def __init__(self, header, netlist, folder, vdd, name):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.started = os.times()
        text = self.netlist.read_text()
        text += (ROOT / "spice/mmd.sp").read_text()
        self.ports = {match.group(1).lower(): match.group(2).lower().split()
                      for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}
        kit = KIT_CELLS.read_text()
        missing = [name for name in KIT_DRIVERS if name not in self.ports]
        self.drivers = []
        for name in missing:
            match = re.search(rf"^\.subckt {name} .*?^\.ends", kit, re.M | re.S | re.I)
            if not match:
                raise RunError(f"the kit has no {name}")
            self.drivers.append(match.group(0))

    @property
    def cpu(self):
        now = os.times()
        return (now.children_user - self.started.children_user) + (now.children_system - self.started.children_system)

    def instance(self, name, cell, nets):
        """An instance line with nets given by port name; a port with no net is an error."""
        ports = self.ports.get(cell)
        if ports is None:
            raise RunError(f"the netlist has no {cell}")
        missing = [port for port in ports if port not in nets]
        if missing:
            raise RunError(f"no net for {cell} port {', '.join(missing)}")
        return f"{name} {' '.join(nets[port] for port in ports)} {cell}"

    def core_bias(self, suffix="", used=()):
        """Bias, with every output that the deck does not use loaded by a diode like its consumer's input."""
        outputs = [port for port in self.ports["bias"] if port.startswith("ib_")]
        lines = [self.instance(f"xbias{suffix}", "bias", {"vdd": "vdd", "vss": "vss", "en": "en",
                                                          **{port: f"{port}{suffix}" for port in outputs}})]
        lines += [diode(f"xd{port}{suffix}", f"{port}{suffix}") for port in outputs if port not in used]
        return "\n".join(lines)

    def run(self, name, body, mmd=False, v2i=()):
        """Write and simulate one deck; return its printed output.

        A deck with a V2I names each instance and its bias net in v2i and prints v2i_bad, the count of
        analyses that found one off its true operating point. Each start in V2I_STARTS is tried in turn.
        """
        starts = V2I_STARTS if v2i else ("",)
        nodesets = ".nodeset " + " ".join(f"v({instance}.{node})={level}" for instance, _ in v2i for node, level in V2I_NODESETS)
        for attempt, start in enumerate(starts):
            text = body
            if v2i:
                text = text.replace(".control", start.format(nodesets=nodesets) + "\n.control", 1)
            output = self.simulate(name, text, mmd)
            if not v2i or printed(output, ["v2i_bad"])["v2i_bad"] == 0:
                return output
            (self.folder / f"{name}.log").rename(self.folder / f"{name}_start{attempt}.log")
        raise RunError(f"{name}: the V2I sits off its true operating point from every start; see {self.folder}")

    def deck(self, name, body, mmd=False):
        """Write one deck around the leaf netlists and the kit's drivers; return its path."""
        deck = self.folder / f"{name}.sp"
        lines = [f"* empress-tick parameters: {name}", f".include {self.header}", f".include {self.netlist}", *self.drivers]
        # KLU solves as Sparse 1.3 does, faster, but ngspice 45 has no noise analysis with it
        if not NOISE_ANALYSIS.search(body):
            lines.insert(1, ".options klu")
        if mmd:
            lines.append(f".include {ROOT}/spice/mmd.sp")
        deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
        return deck

    def simulate(self, name, body, mmd):
        deck = self.deck(name, body, mmd)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        failed = [line for line in output.splitlines() if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
        if result.returncode != 0 or failed:
            raise RunError(f"ngspice failed on {name}: {failed[:3] or result.returncode}; see {self.folder / (name + '.log')}")
        return output

    def data(self, name):
        return self.folder / f"{name}.data"


# V2I OPERATING POINT
# The xhigh_po body's voltage coefficient gives the V2I false operating points: tune_src tens of volts
# above vdd or below vss, or no tuning current at all. Each deck counts the analyses that missed the
# true point, and a run that missed it is repeated from the next start. No one start finds it
# everywhere: at fast, lpf_ac puts tune_src at 68 V with gmin stepping or plain Newton from the node
# sets, source stepping leaves every bias output about 0.5 V off its working point, and plain Newton
# from no node sets finds the true point.
V2I_STARTS = (
    ".option noopiter\n{nodesets}",                # gmin stepping from node sets
    ".option noopiter gminsteps=0\n{nodesets}",    # source stepping from node sets
    "",                                            # ngspice's own order from no node sets
)
V2I_NODESETS = (("tune_src", 0.3), ("sense", 1.1), ("tune_top", 1.4))
V2I_TUNE_RANGE = (0.05, 1.2)    # tune_src at vctrl 0.5 to 1.2 V on the true point, V


def v2i_missed(instance, ib_net, sample="{}"):
    """ngspice expression, 1 or more where a V2I is off its true point; sample picks a point of a vector."""
    tune = sample.format(f"v({instance}.tune_src)")
    bias = sample.format(f"v({instance}.ibf)")
    low, high = V2I_TUNE_RANGE
    return f"(({tune}) lt {low}) + (({tune}) gt {high}) + (abs(({bias}) - ({sample.format(f'v({ib_net})')})) gt 0.01)"


def v2i_tally(expression):
    """Control lines that add a check to the deck's count, which outlives the plot of each analysis."""
    return f"let missed = $v2i_count + {expression}\nset v2i_count = $&missed"


V2I_TALLY_START = "set v2i_count = 0"
V2I_TALLY_END = "let v2i_bad = $v2i_count\nprint v2i_bad"


def v2i_saves(instance, ib_net):
    return f"v({instance}.tune_src) v({instance}.ibf) v({ib_net})"


def diode(name, net):
    """An NMOS diode like a consumer's current input (W 4, L 2, four units)."""
    return f"{name} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4"


def bits(value, width=4):
    """Static code bits tied to the rails, most significant first."""
    return [("vdd" if value >> bit & 1 else "vss") for bit in reversed(range(width))]


def code_sources(prefix, value, width=4):
    """Code bits as named sources through 1 kOhm, so that alter can change them."""
    lines = []
    for bit in range(width):
        level = "{vdd}" if value >> bit & 1 else "0"
        lines += [f"v{prefix}{bit} {prefix}{bit}_src 0 {level}", f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k"]
    return "\n".join(lines)


def set_code(prefix, value, vdd, width=4):
    """Control lines that set code sources made by code_sources."""
    return "\n".join(f"alter v{prefix}{bit} dc = {vdd if value >> bit & 1 else 0}" for bit in range(width))


SUPPLY = """
vsupply vdd 0 {vdd}
vground vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
"""


def ring_input(net):
    """The ring's tail input device (W 320, L 1, diode), which stands in for the ring where a run would need picosecond steps."""
    return f"xring_in {net} {net} 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1"


def v2i_and_ring(corner, suffix, vctrl_net, band=8, preset="vss", iref_used=False, oscillating=True):
    """The V2I feeding the ring through a probe; the pump's reference output goes to a diode unless used."""
    nets = {"vdd": "vdd", "vss": "vss", "vctrl": vctrl_net, "ib": f"ib_v2i{suffix}", "preset": preset,
            "itail": f"itail{suffix}", "iref": f"iref{suffix}"}
    ring = {"vdd": "vdd", "vss": "vss", "itail": f"itail_ring{suffix}",
            **{f"band{bit}": level for bit, level in zip((3, 2, 1, 0), bits(band))},
            **{name: f"{name}{suffix}" for name in ("p3", "p2", "p1", "p0", "n3", "n2", "n1", "n0")}}
    lines = [corner.instance(f"xv2i{suffix}", "v2i", nets), f"vprobe{suffix} itail{suffix} itail_ring{suffix} 0",
             corner.instance(f"xring{suffix}", "ring", ring) if oscillating else ring_input(f"itail_ring{suffix}")]
    if not iref_used:
        lines.append(diode(f"xdiref{suffix}", f"iref{suffix}"))
    return "\n".join(lines)


# RING BANDS THROUGH THE V2I, LOADED BY THE OUTPUT BUFFER

def ring_run(corner, band, vctrl, step):
    name = f"ring_b{band}_v{round(vctrl * 1000)}"
    data = corner.data(name)
    data.unlink(missing_ok=True)
    body = f"""
{SUPPLY}
vcontrol vsource 0 {vctrl:.4f}
rsource vsource vctrl 6k
{corner.core_bias(used=("ib_v2i",))}
{v2i_and_ring(corner, "", "vctrl", band)}
{corner.instance("xout", "outbuf", {"vdd": "vdd", "vss": "vss", "p": "p3", "n": "n3", "clk_out": "clk_out", "clk": "clk", "mon": "mon"})}
cload clk_out 0 100f
xmonload mon 0 0 vdd vdd mon_load sky130_fd_sc_hd__inv_1
.ic v(p0)={corner.vdd - 0.1:.3f} v(n0)={corner.vdd - 0.6:.3f}
.options method=trap
.save v(p3) v(n3) v(clk) v(mon) i(vprobe) {v2i_saves("xv2i", "ib_v2i")}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran {step:.4e} {RING_RUN:.4e} 0 {step:.4e}
let last = length(time) - 1
let v2i_bad = {v2i_missed("xv2i", "ib_v2i", "{}[0]")} + {v2i_missed("xv2i", "ib_v2i", "{}[last]")}
print v2i_bad
let diff = v(p3) - v(n3)
wrdata {data} diff v(clk) v(mon) i(vprobe)
quit
.endc
"""
    corner.run(name, body, v2i=[("xv2i", "ib_v2i")])
    if not data.is_file():
        raise RunError(f"{name} wrote no data")
    return ring_point(measure.read_wrdata(data, ["diff", "v(clk)", "v(mon)", "i(vprobe)"]), step)


def ring_chain(corner, bands, guess):
    """Bands in rising order, each at the three vctrl points; each run's step comes from the last frequency found."""
    found = {}
    for band in bands:
        for vctrl in RING_VCTRL:
            step = step_for(guess)
            point = ring_run(corner, band, vctrl, step)
            if abs(point["steps"] / STEPS_PER_CYCLE - 1) > STEP_TOLERANCE:
                step = step_for(point["f"])
                point = ring_run(corner, band, vctrl, step)
            found[band, vctrl] = point
            guess = point["f"]
        # the next band of this chain, two bands up, starts about a quarter above this one's lowest point
        guess = found[band, RING_VCTRL[0]]["f"] * 1.25
    return found


# V2I TRANSFER AND ITS FILTER

def v2i(corner):
    """itail against vctrl from a transient that steps vctrl, and the I_fix filter's pole from an AC run.

    A DC sweep is not used: at some vctrl the operating point lands on a state with the tuning
    current off, which the V2I never reaches in a transient.
    """
    points = [*V2I_VCTRL, corner.vdd]
    start, hold = 0.85, V2I_HOLD
    wave = [f"0 {start}"]
    for k, v in enumerate(points):
        wave += [f"{k * hold + 10e-9:.4e} {v:.4f}", f"{(k + 1) * hold:.4e} {v:.4f}"]
    samples = "\n".join(f"meas tran itail_{k} find i(vprobe) at={(k + 1) * hold - 5e-9:.4e}" for k in range(len(points)))
    data = corner.data("v2i_ac")
    data.unlink(missing_ok=True)
    body = f"""
{SUPPLY}
vcontrol vctrl 0 pwl({" ".join(wave)})
{corner.core_bias(used=("ib_v2i",))}
iinject 0 ib_v2i dc 0 ac 1u
{v2i_and_ring(corner, "", "vctrl", oscillating=False)}
.control
option numdgt=12
set numdgt=12
tran 1n {len(points) * hold:.4e}
{samples}
{V2I_TALLY_START}
{v2i_tally(v2i_missed("xv2i", "ib_v2i", "{}[0]"))}
alter vcontrol dc = {start}
op
let itail_op = i(vprobe)
print itail_op
{v2i_tally(v2i_missed("xv2i", "ib_v2i"))}
{V2I_TALLY_END}
set wr_vecnames
set wr_singlescale
ac dec 10 1 100meg
let gain = mag(i(vprobe))
wrdata {data} gain
quit
.endc
"""
    output = corner.run("v2i", body, v2i=[("xv2i", "ib_v2i")])
    currents = printed(output, [f"itail_{k}" for k in range(len(points))] + ["itail_op"])
    itail = [currents[f"itail_{k}"] for k in range(len(points))]
    at_start = itail[points.index(start)]
    if abs(currents["itail_op"] / at_start - 1) > 0.01:
        raise measure.MeasureError(f"the AC run's operating point gives {currents['itail_op']:.4e} A, the transient {at_start:.4e} A")
    i_fix, vgs, r_v2i = v2i_fit(V2I_VCTRL, itail[:-1])
    if not data.is_file():
        raise RunError("v2i_ac wrote no data")
    table = np.loadtxt(data, skiprows=1)
    pole = corner_frequency(table[:, 0], table[:, 1])
    return {"v2i_i_fix": i_fix, "v2i_vgs": vgs, "v2i_r": r_v2i, "v2i_i_max": itail[-1],
            "v2i_tau_fix": 1 / (2 * math.pi * pole)}


# PUMP CURRENT PER CODE AND ITS COMPLIANCE

def pump(corner):
    """Icp of every code over itail at the preset, and the share left at each vcp.

    The V2I is loaded by the ring's tail input, as in the V2I's own runs, so that the pump's k and the
    V2I's fit share one itail.
    """
    cp = {"vdd": "vdd", "vss": "vss", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
          **{f"icp{bit}": f"icp{bit}" for bit in range(4)}, "iref": "iref", "vcp": "vcp_meter"}
    check = v2i_tally(v2i_missed("xv2i", "ib_v2i"))
    voltages = [0.0, 0.2, 0.45, CP_REFERENCE_VCP, corner.vdd - 0.45, corner.vdd - 0.2, corner.vdd]
    vdd = corner.vdd
    up_only = f"alter vup dc = {vdd}\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = {vdd}"
    dn_only = f"alter vup dc = 0\nalter vupb dc = {vdd}\nalter vdn dc = {vdd}\nalter vdnb dc = 0"
    lines = []
    for code in range(16):
        lines += [set_code("icp", code, vdd), up_only, "op", check, f"let up_{code} = i(vmeter)", f"print up_{code}",
                  dn_only, "op", check, f"let dn_{code} = -i(vmeter)", f"print dn_{code}"]
    lines.append(set_code("icp", CP_COMPLIANCE_CODE, vdd))
    for k, v in enumerate(voltages):
        lines += [f"alter vforce dc = {v:.4f}", up_only, "op", check, f"let share_up_{k} = i(vmeter)", f"print share_up_{k}",
                  dn_only, "op", check, f"let share_dn_{k} = -i(vmeter)", f"print share_dn_{k}"]
    sweep = "\n".join(lines)
    body = f"""
{SUPPLY}
vcontrol vctrl 0 {CP_REFERENCE_VCP}
{corner.core_bias(used=("ib_v2i",))}
{v2i_and_ring(corner, "", "vctrl", iref_used=True, oscillating=False)}
{code_sources("icp", 7)}
vup up_src 0 0
rup up_src up 1k
vupb upb_src 0 {{vdd}}
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {{vdd}}
rdnb dnb_src dnb 1k
{corner.instance("xcp", "cp", cp)}
vmeter vcp_meter vcp 0
vforce vcp 0 {CP_REFERENCE_VCP}
.control
option numdgt=12
set numdgt=12
{V2I_TALLY_START}
op
{check}
let itail_ref = i(vprobe)
print itail_ref
{sweep}
{V2I_TALLY_END}
quit
.endc
"""
    output = corner.run("pump", body, v2i=[("xv2i", "ib_v2i")])
    names = ["itail_ref"] + [f"{way}_{code}" for code in range(16) for way in ("up", "dn")]
    names += [f"share_{way}_{k}" for k in range(len(voltages)) for way in ("up", "dn")]
    values = printed(output, names)
    itail = values["itail_ref"]
    params = {}
    for code in range(16):
        up, dn = values[f"up_{code}"], values[f"dn_{code}"]
        if up <= 0 or dn <= 0:
            raise measure.MeasureError(f"pump code {code} gives up {up:.3e} A and dn {dn:.3e} A")
        params[f"cp_k_{code}"] = (up + dn) / 2 / (itail * (8 + code) / 15)
    up, dn = values[f"up_{CP_COMPLIANCE_CODE}"], values[f"dn_{CP_COMPLIANCE_CODE}"]
    params["cp_mismatch"] = (up - dn) / ((up + dn) / 2)
    reference_index = voltages.index(CP_REFERENCE_VCP)
    for k, v in enumerate(voltages):
        params[f"cp_vcp_{k}"] = v
        params[f"cp_up_share_{k}"] = max(values[f"share_up_{k}"], 0.0) / values[f"share_up_{reference_index}"]
        params[f"cp_dn_share_{k}"] = max(values[f"share_dn_{k}"], 0.0) / values[f"share_dn_{reference_index}"]
    return params




# FILTER: R, R3, C2, C3, THE MULTIPLIER AND ITS LIMIT, THE PRESET DRIVER

def lpf_instance(corner, suffix, vcp, vctrl, preset="low", boost="low", v2i=False):
    """The filter with its own bias; with v2i, vctrl drives the V2I and ring as in the core."""
    nets = {"vdd": "vdd", "vss": "vss", "vcp": vcp, "ib": f"ib_lpf{suffix}", "preset": preset, "boost": boost,
            **{f"plev{bit}": f"plev{bit}" for bit in range(4)}, "vctrl": vctrl}
    lines = [corner.core_bias(suffix, used=("ib_lpf", "ib_v2i") if v2i else ("ib_lpf",)),
             corner.instance(f"xlpf{suffix}", "lpf", nets)]
    if v2i:
        lines.append(v2i_and_ring(corner, suffix, vctrl))
    return "\n".join(lines)


LEVELS = """
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
"""

# Each xhigh_po body is a resistor that depends on its own voltage, and Newton can run away with it at
# a node that hangs on such resistors, so the plain Newton start is skipped for gmin stepping.
XHIGH_PO_START = ".option noopiter"


def lpf_dc(corner):
    body = f"""
{SUPPLY}
{LEVELS}
{code_sources("plev", 8)}
{lpf_instance(corner, "_r", "vcp_r", "vctrl_r")}
vfcp_r vcp_r 0 0.855
vfa_r xlpf_r.a 0 0.845
vfv_r vctrl_r 0 0.845
{lpf_instance(corner, "_l", "vcp_l", "vctrl_l")}
vfcp_l vcp_l 0 0.85
vfa_l xlpf_l.a 0 0.85
vfb_l xlpf_l.b 0 0
{lpf_instance(corner, "_h", "vcp_h", "vctrl_h", boost="high")}
vfcp_h vcp_h 0 0.85
vfa_h xlpf_h.a 0 0.85
vfb_h xlpf_h.b 0 0
{XHIGH_PO_START}
.control
option numdgt=12
set numdgt=12
op
let r3_ohm = 0.01/i(vfv_r)
let r_ohm = 0.01/(-i(vfcp_r) - i(vfv_r))
let limit_a = i(vfb_l) + i(vfa_l)
let limit_boost_a = i(vfb_h) + i(vfa_h)
print r3_ohm r_ohm limit_a limit_boost_a
quit
.endc
"""
    values = printed(corner.run("lpf_dc", body), ["r3_ohm", "r_ohm", "limit_a", "limit_boost_a"])
    for name, value in values.items():
        if value <= 0:
            raise measure.MeasureError(f"lpf_dc gives {name} = {value:.4e}")
    return values


def lpf_ac(corner, r):
    lines = []
    for k, f in enumerate(MULTIPLIER_FREQUENCIES):
        lines += [f"ac lin 1 {f:.0f} {f:.0f}",
                  f"let zm = 1/(1/v(xlpf_m.a) - 1/{r:.9e})", f"let zb = 1/(1/v(xlpf_b.a) - 1/{r:.9e})",
                  f"let zm_re_{k} = real(zm)", f"let zm_im_{k} = imag(zm)",
                  f"let zb_re_{k} = real(zb)", f"let zb_im_{k} = imag(zb)",
                  f"print zm_re_{k} zm_im_{k} zb_re_{k} zb_im_{k}"]
    sweep = "\n".join(lines)
    body = f"""
{SUPPLY}
{LEVELS}
{code_sources("plev", 8)}
{lpf_instance(corner, "_m", "vcp_m", "vctrl_m")}
vhcp_m vcp_m 0 0.85
iac_m 0 xlpf_m.a dc 0 ac 1
{lpf_instance(corner, "_b", "vcp_b", "vctrl_b", boost="high")}
vhcp_b vcp_b 0 0.85
iac_b 0 xlpf_b.a dc 0 ac 1
{lpf_instance(corner, "_c2", "vcp_c2", "vctrl_c2")}
vha_c2 xlpf_c2.a 0 0.85
vhv_c2 vctrl_c2 0 0.85
iac_c2 0 vcp_c2 dc 0 ac 1
{lpf_instance(corner, "_c3", "vcp_c3", "vctrl_c3", v2i=True)}
vhcp_c3 vcp_c3 0 0.85
iac_c3 0 vctrl_c3 dc 0 ac 1
.control
option numdgt=12
set numdgt=12
op
let v2i_bad = {v2i_missed("xv2i_c3", "ib_v2i_c3")}
print v2i_bad
{sweep}
ac lin 1 1meg 1meg
let c2_f = imag(1/v(vcp_c2))/(2*pi*1e6)
let c3_f = imag(1/v(vctrl_c3))/(2*pi*1e6)
print c2_f c3_f
quit
.endc
"""
    output = corner.run("lpf_ac", body, v2i=[("xv2i_c3", "ib_v2i_c3")])
    count = len(MULTIPLIER_FREQUENCIES)
    names = [f"{z}_{part}_{k}" for k in range(count) for z in ("zm", "zb") for part in ("re", "im")]
    values = printed(output, names + ["c2_f", "c3_f"])
    fits = {}
    for z in ("zm", "zb"):
        impedances = [complex(values[f"{z}_re_{k}"], values[f"{z}_im_{k}"]) for k in range(count)]
        fits[z] = multiplier_fit(MULTIPLIER_FREQUENCIES, impedances)
    return fits, values["c2_f"], values["c3_f"]


def lpf_preset(corner):
    """Preset level of every code, the driver's output resistance about each level, and its far source and sink.

    The levels and the driver run in separate decks. Every operating point solves each circuit of its
    deck, and only the levels need the V2I and the ring as their load.
    """
    check = v2i_tally(v2i_missed("xv2i_lev", "ib_v2i_lev"))
    lines = [V2I_TALLY_START]
    for code in range(16):
        lines += [set_code("plev", code, corner.vdd), "op", check, f"let level_{code} = v(vctrl_lev)", f"print level_{code}"]
    body = f"""
{SUPPLY}
{LEVELS}
{code_sources("plev", 8)}
* No DC current flows in R3 or R in preset, so vcp and node A are tied to vctrl and no xhigh_po
* resistor has a free end. Left on its switches, node A took one mismatch sample of the preset bench
* to a false point at +8.5 V.
{lpf_instance(corner, "_lev", "vcp_lev", "vctrl_lev", preset="high", v2i=True)}
vtie_cp_lev vcp_lev vctrl_lev 0
vtie_a_lev xlpf_lev.a vctrl_lev 0
.control
option numdgt=12
set numdgt=12
{chr(10).join(lines)}
{V2I_TALLY_END}
quit
.endc
"""
    output = corner.run("lpf_preset", body, v2i=[("xv2i_lev", "ib_v2i_lev")])
    values = printed(output, [f"level_{code}" for code in range(16)])
    levels = [values[f"level_{code}"] for code in range(16)]
    preset_levels_rise(levels, corner.vdd)

    # DRIVER ABOUT EACH LEVEL
    lines = []
    for code, level in enumerate(levels):
        lines += [set_code("plev", code, corner.vdd),
                  f"alter vfd dc = {level - 0.01:.9f}", "op", "let current = i(vfd)", "set current_low = $&current",
                  f"alter vfd dc = {level + 0.01:.9f}", "op", f"let rout_{code} = 0.02/($current_low - i(vfd))",
                  f"print rout_{code}"]
        if code == 8:
            lines += [f"alter vfd dc = {level - 0.6:.9f}", "op", "let source_a = i(vfd)", "print source_a",
                      f"alter vfd dc = {level + 0.6:.9f}", "op", "let sink_a = -i(vfd)", "print sink_a"]
    body = f"""
{SUPPLY}
{LEVELS}
{code_sources("plev", 8)}
{lpf_instance(corner, "_drv", "vcp_drv", "vctrl_drv", preset="high")}
vfd vctrl_drv 0 0.85
vtie_cp_drv vcp_drv vctrl_drv 0
vtie_a_drv xlpf_drv.a vctrl_drv 0
{XHIGH_PO_START}
.control
option numdgt=12
set numdgt=12
{chr(10).join(lines)}
quit
.endc
"""
    names = [f"rout_{code}" for code in range(16)] + ["source_a", "sink_a"]
    values.update(printed(corner.run("lpf_driver", body), names))
    for name in names:
        if values[name] <= 0:
            raise measure.MeasureError(f"lpf_driver gives {name} = {values[name]:.4e}")
    return values


def preset_levels_rise(levels, vdd):
    """The preset levels must rise with the code and lie between the rails."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != 16:
        raise measure.MeasureError(f"{levels.size} preset levels, not 16")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError(f"the preset levels do not rise with the code: {np.round(levels, 3).tolist()}")
    if levels[0] <= 0 or levels[-1] >= vdd:
        raise measure.MeasureError(f"the preset levels run from {levels[0]:.3f} to {levels[-1]:.3f} V, outside the rails")


def lpf(corner):
    dc = lpf_dc(corner)
    fits, c2, c3 = lpf_ac(corner, dc["r_ohm"])
    preset = lpf_preset(corner)
    c1, gm, cb = fits["zm"]
    _, gm_boost, _ = fits["zb"]
    params = {
        "lpf_r": dc["r_ohm"], "lpf_r3": dc["r3_ohm"], "lpf_c1": c1, "lpf_c2": c2, "lpf_c3": c3, "lpf_c_b": cb,
        "lpf_m": MIRROR_RATIO,
        "lpf_r_mult": 1 / ((MIRROR_RATIO + 1) * gm), "lpf_r_mult_boost": 1 / ((MIRROR_RATIO + 1) * gm_boost),
        "lpf_i_limit": dc["limit_a"], "lpf_i_limit_boost": dc["limit_boost_a"],
    }
    for code in range(16):
        params[f"preset_level_{code}"] = preset[f"level_{code}"]
        params[f"preset_rout_{code}"] = preset[f"rout_{code}"]
    params["preset_i_source"] = preset["source_a"]
    params["preset_i_sink"] = preset["sink_a"]
    return params


# DETECTOR: RESET OVERLAP AND LATE THRESHOLDS

def pfd_schedule():
    """(fb offset from its reference edge, kind) for every cycle: overlap cycles, lags, one more overlap, leads."""
    cycles = [(0.0, "overlap")] * 3 + [(offset, "lag") for offset in PFD_OFFSETS]
    return cycles + [(0.0, "overlap")] + [(-offset, "lead") for offset in PFD_OFFSETS]


def pwl(edges, width, stop, edge=100e-12):
    """A PWL clock with rising edges centred on the given times and pulses of the given width."""
    points = ["0 0"]
    for start in edges:
        points += [f"{start - edge / 2:.5e} 0", f"{start + edge / 2:.5e} {{vdd}}",
                   f"{start + width - edge / 2:.5e} {{vdd}}", f"{start + width + edge / 2:.5e} 0"]
    points.append(f"{stop:.5e} 0")
    return "pwl(" + " ".join(points) + ")"


def pfd(corner):
    schedule = pfd_schedule()
    first = 30e-9
    references = [first + k * PFD_PERIOD for k in range(len(schedule))]
    feedback = [edge + offset for edge, (offset, _) in zip(references, schedule)]
    stop = references[-1] + PFD_PERIOD
    data = corner.data("pfd")
    data.unlink(missing_ok=True)
    cp = {"vdd": "vdd", "vss": "vss", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
          **{f"icp{bit}": level for bit, level in zip((3, 2, 1, 0), bits(7))}, "iref": "iref", "vcp": "vcp"}
    body = f"""
{SUPPLY}
vens enable_src 0 pwl(0 0 10n 0 10.1n {{vdd}})
renable enable_src enable_in 50
xbenable enable_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
vrefs ref_src 0 {pwl(references, PFD_PERIOD / 2, stop)}
rref ref_src ref_in 50
xbref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfbs fb_src 0 {pwl(feedback, 1.3e-9, stop)}
rfb fb_src fb_in 50
xbfb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
{corner.instance("xpfd", "pfd", {"vdd": "vdd", "vss": "vss", "ref": "ref", "fb": "fb", "en": "pfd_en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "late": "late"})}
{corner.core_bias(used=("ib_v2i",))}
{v2i_and_ring(corner, "", "vcp_hold", iref_used=True, oscillating=False)}
vhold vcp_hold 0 0.85
{corner.instance("xcp", "cp", cp)}
vcp vcp 0 0.85
xlateload late 0 0 vdd vdd late_q sky130_fd_sc_hd__inv_1
.options method=trap
.save v(ref) v(fb) v(up) v(dn) v(late) {v2i_saves("xv2i", "ib_v2i")}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 20p {stop:.5e} 0 20p
let last = length(time) - 1
let v2i_bad = {v2i_missed("xv2i", "ib_v2i", "{}[0]")} + {v2i_missed("xv2i", "ib_v2i", "{}[last]")}
print v2i_bad
wrdata {data} v(ref) v(fb) v(up) v(dn) v(late)
quit
.endc
"""
    corner.run("pfd", body, v2i=[("xv2i", "ib_v2i")])
    if not data.is_file():
        raise RunError("pfd wrote no data")
    wave = measure.read_wrdata(data, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(late)"])
    half = corner.vdd / 2
    edges = measure.crossings(wave["time"], wave["v(ref)"], half)
    if edges.size != len(schedule):
        raise measure.MeasureError(f"{edges.size} reference edges, not {len(schedule)}")
    flags = np.interp(edges + PFD_PERIOD / 2, wave["time"], wave["v(late)"]) > half
    kinds = np.array([kind for _, kind in schedule])
    offsets = np.array([abs(offset) for offset, _ in schedule])
    quiet = kinds == "overlap"
    if flags[quiet].any():
        raise measure.MeasureError("late is raised with no phase offset")
    # the overlap pulses are those that start within 0.1 ns of a reference edge of an overlap cycle
    starts = measure.crossings(wave["time"], wave["v(up)"], half)
    near = [width for start, width in zip(starts, pulse_widths(wave["time"], wave["v(up)"], half))
            if np.min(np.abs(edges[quiet] - start)) < 1e-9]
    if len(near) != quiet.sum():
        raise measure.MeasureError(f"{len(near)} up pulses on the {quiet.sum()} overlap cycles")
    return {
        "pfd_reset_delay": float(np.mean(near)),
        "pfd_late_lag": late_threshold(offsets[kinds == "lag"], flags[kinds == "lag"]),
        "pfd_late_lead": late_threshold(offsets[kinds == "lead"], flags[kinds == "lead"]),
    }


# DIVIDER LATENCY AFTER RELEASE

def mmd_periods(n):
    """Clock periods a divider run lasts after release: the first output edge, up to the latest, and the next one."""
    return MMD_FIRST_LATEST + n + 3


def mmd_run(corner, n):
    """(edges from the first clock edge after release to the one that launches the first output, clock to output delay).

    The divider's clock comes from a kit buffer through 50 Ohm, as sharp as the output buffer's clk. Its
    edges fall half a period from the release, so that no edge is in doubt.
    """
    release = 10e-9
    period = 1 / (n * FREF)
    delay = (release + period / 2) % period
    stop = release + mmd_periods(n) * period
    name = f"mmd{n}"
    data = corner.data(name)
    data.unlink(missing_ok=True)
    body = f"""
{SUPPLY}
vrst rst_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 0.1e-9:.4e} 0)
rrst rst_src rst_in 50
xbrst rst_in 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2
vclk clk_src 0 pulse(0 {{vdd}} {delay:.5e} 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})
rclk clk_src clk_in 50
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
{corner.instance("xmmd", "mmd", {"vdd": "vdd", "vss": "vss", "clk": "clk", "rst": "div_rst", "fb": "fb", **dict(zip(("p3", "p2", "p1", "p0"), bits(n - 16)))})}
xfbload fb vdd vdd 0 0 vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1
.options method=trap
.save v(div_rst) v(clk) v(fb)
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 20p {stop:.5e} 0 20p
wrdata {data} v(div_rst) v(clk) v(fb)
quit
.endc
"""
    corner.run(name, body, mmd=True)
    if not data.is_file():
        raise RunError(f"{name} wrote no data")
    wave = measure.read_wrdata(data, ["v(div_rst)", "v(clk)", "v(fb)"])
    half = corner.vdd / 2
    released = measure.crossings(wave["time"], wave["v(div_rst)"], half, rising=False)
    if released.size != 1:
        raise measure.MeasureError("the divider reset does not fall once")
    clock = measure.crossings(wave["time"], wave["v(clk)"], half)
    output = measure.crossings(wave["time"], wave["v(fb)"], half)
    return divider_latency(released[0], clock, output, n)


def mmd(corner):
    found = [mmd_run(corner, n) for n in MMD_RATIOS]
    base, per_ratio = first_edge_line(MMD_RATIOS, [first for first, _ in found])
    return {"mmd_first_base": base, "mmd_first_per_ratio": per_ratio,
            "mmd_delay": float(np.mean([delay for _, delay in found]))}


# BIAS START-UP

def bias(corner):
    """Start of the bias outputs into their consumers after en rises.

    The V2I is here as the load on its bias output and as the pump's reference. Nothing measured depends
    on its operating point, so the deck is not guarded: its I_fix filter is still settling at the end.
    """
    data = corner.data("bias")
    data.unlink(missing_ok=True)
    outputs = [port for port in corner.ports["bias"] if port.startswith("ib_")]
    consumers = {"ib_lpf", "ib_v2i"}
    cp = {"vdd": "vdd", "vss": "vss", "up": "vss", "upb": "vdd", "dn": "vss", "dnb": "vdd",
          **{f"icp{bit}": level for bit, level in zip((3, 2, 1, 0), bits(7))}, "iref": "iref", "vcp": "vcp"}
    lpf = {"vdd": "vdd", "vss": "vss", "vcp": "vcp", "ib": "d_lpf", "preset": "vss", "boost": "vss",
           **{f"plev{bit}": level for bit, level in zip((3, 2, 1, 0), bits(8))}, "vctrl": "vctrl"}
    v2i = {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "ib": "d_v2i", "preset": "vss", "itail": "itail",
           "iref": "iref"}
    meters = [f"vm_{port[3:]} {port} d_{port[3:]} 0" for port in outputs]
    meters += [diode(f"xd{port}", f"d_{port[3:]}") for port in outputs if port not in consumers]
    currents = " ".join(f"i(vm_{port[3:]})" for port in outputs)
    body = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
vens enable_src 0 pwl(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + 0.05e-6:.4e} {{vdd}})
renable enable_src enable_in 50
xbenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
{corner.instance("xbias", "bias", {"vdd": "vdd", "vss": "vss", "en": "en", **{port: port for port in outputs}})}
{chr(10).join(meters)}
{corner.instance("xcp", "cp", cp)}
vcp vcp 0 0.85
{corner.instance("xlpf", "lpf", lpf)}
{corner.instance("xv2i", "v2i", v2i)}
{ring_input("itail")}
{XHIGH_PO_START}
* Trapezoidal steps ring from one point to the next on the filter's bias input at slow, by about 1 %,
* so this run, which has no oscillator, integrates with gear.
.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran 2n {BIAS_RUN:.4e} 0 2n
wrdata {data} {currents}
quit
.endc
"""
    corner.run("bias", body)
    if not data.is_file():
        raise RunError("bias wrote no data")
    names = [f"i(vm_{port[3:]})" for port in outputs]
    wave = measure.read_wrdata(data, names)
    times = [settle_times(wave["time"], wave[name], BIAS_ENABLE) for name in names]
    delay, tau = start_fit(max(start for start, _ in times), max(settle for _, settle in times))
    return {"bias_delay": max(delay, 0.0), "bias_tau": tau}


# CORNER

def characterise(corner, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        even = pool.submit(ring_chain, corner, range(0, 16, 2), 250e6)
        odd = pool.submit(ring_chain, corner, range(1, 16, 2), 280e6)
        jobs_left = {name: pool.submit(job, corner) for name, job in
                     (("v2i", v2i), ("pump", pump), ("lpf", lpf), ("pfd", pfd), ("mmd", mmd), ("bias", bias))}
        ring = {**even.result(), **odd.result()}
        results = {name: future.result() for name, future in jobs_left.items()}

    params = {}
    params.update(results["bias"])
    params.update(results["pfd"])
    params.update(results["pump"])
    params.update(results["lpf"])
    params.update(results["v2i"])
    for band in range(16):
        for k, vctrl in enumerate(RING_VCTRL):
            params[f"ring_itail_{band}_{k}"] = ring[band, vctrl]["itail"]
            params[f"ring_f_{band}_{k}"] = ring[band, vctrl]["f"]
    params.update(results["mmd"])
    params["outbuf_delay"] = float(np.median([point["outbuf_delay"] for point in ring.values()]))
    params["mon_delay"] = monitor_delay(ring.values())
    if not any(point["mon_checked"] for point in ring.values()):
        raise measure.MeasureError("no ring run was long enough to check that mon divides by 8")
    steps = [point["steps"] for point in ring.values()]
    notes = [f"corner {corner.name}: {os.environ.get('SIGNOFF_PROCESS', '?')}, {corner.vdd} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C, {netlist_kind(corner.netlist)}",
             f"ring runs: vctrl {', '.join(str(v) for v in RING_VCTRL)} V, "
             f"{min(steps):.1f} to {max(steps):.1f} steps a cycle, trap",
             f"transistor CPU {corner.cpu:.0f} s in {jobs} parallel runs"]
    return params, notes


def netlist_kind(netlist):
    """Whether the run's ring is its extraction (it then carries wiring capacitors) or its schematic."""
    try:
        ring = extracted.subcircuit(Path(netlist).read_text(), "ring")
    except extracted.ExtractionError as error:
        raise RunError(f"{netlist}: {error}") from None
    if extracted.wiring_capacitors(ring):
        return "extracted ring, the other blocks schematic"
    return "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args()
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set: run this through signoff, which sets it")
    try:
        corner = Corner(environment["header"], environment["netlist"], environment["dir"],
                        float(environment["vdd"]), environment["corner"])
        params, notes = characterise(corner, arguments.jobs)
        path = corner.folder / "params.txt"
        write_params(path, f"make params CORNER={corner.name}", params, notes)
        read_params(path)
    except (RunError, measure.MeasureError) as error:
        print(f"params failed: {error}", file=sys.stderr)
        return 1
    print(f"params = {len(params)}")
    print(f"cpu_s = {corner.cpu:.1f}")
    print(f"fmin_mhz = {min(params[f'ring_f_{band}_0'] for band in range(16)) / 1e6:.2f}")
    print(f"fmax_mhz = {max(params[f'ring_f_{band}_2'] for band in range(16)) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
