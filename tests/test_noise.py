import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import jitter  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
from loop import Loop  # noqa: E402

CARRIER = 750e6


class Integration(unittest.TestCase):
    def test_flat_phase_noise(self):
        # 1e-10 rad^2/Hz over 10 kHz to 12.5 MHz: sqrt(1e-10 x 12.49e6) / (2 pi 750 MHz) = 7.4996 ps
        frequency = np.logspace(3, 8, 26)
        found = jitter.jitter(frequency, np.full(frequency.size, 1e-10), CARRIER)
        self.assertAlmostEqual(found * 1e12, 7.4996, places=4)

    def test_falling_as_one_over_f_squared(self):
        # 1/f^2 rad^2/Hz: sqrt(1/10 kHz - 1/12.5 MHz) / (2 pi 750 MHz) = 2.1212 ps, exact on a coarse grid
        frequency = np.logspace(3, 8, 11)
        found = jitter.jitter(frequency, 1 / frequency ** 2, CARRIER)
        self.assertAlmostEqual(found * 1e12, 2.1212, places=4)

    def test_ssb_is_half_the_phase_density(self):
        self.assertAlmostEqual(float(jitter.ssb_dbc(2e-10)), -100.0, places=9)

    def test_bad_spectra_fail(self):
        frequency = np.logspace(3, 8, 11)
        flat = np.full(frequency.size, 1e-10)
        with self.assertRaises(jitter.JitterError):
            jitter.jitter(np.logspace(5, 8, 11), flat, CARRIER)          # does not reach 10 kHz
        with self.assertRaises(jitter.JitterError):
            jitter.jitter(frequency[::-1], flat, CARRIER)
        with self.assertRaises(jitter.JitterError):
            jitter.jitter(frequency, np.where(frequency > 1e6, np.nan, flat), CARRIER)
        with self.assertRaises(jitter.JitterError):
            jitter.jitter(frequency, -flat, CARRIER)
        with self.assertRaises(jitter.JitterError):
            jitter.jitter(frequency, flat[:-1], CARRIER)


class Sources(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(jitter.worst({"ring": 3.0, "v2i": 2.0}), "ring")
        self.assertEqual(jitter.worst({"v2i": 2.0, "ring": 3.0}), "ring")
        self.assertEqual(jitter.worst({"ring": 2.0, "v2i": 3.0}), "v2i")
        self.assertEqual(jitter.worst({"v2i": 3.0, "ring": 2.0}), "v2i")

    def test_total_adds_powers(self):
        self.assertAlmostEqual(jitter.total({"pump": 3.0, "ring": 4.0}), 5.0)

    def test_missing_or_garbled_sources_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.worst({})
        with self.assertRaises(jitter.JitterError):
            jitter.total({"pump": float("nan")})
        with self.assertRaises(jitter.JitterError):
            jitter.worst({"pump": -1.0, "ring": 1.0})


class ImpulseSensitivity(unittest.TestCase):
    def test_fourier_of_a_known_function(self):
        phases = np.sort(np.random.default_rng(7).uniform(0, 2 * np.pi, 24))
        values = 0.2 + 0.8 * np.cos(phases + 0.4) + 0.3 * np.cos(2 * phases - 1.0)
        dc, rms, amplitudes = jitter.isf_fourier(phases, values, harmonics=4)
        self.assertAlmostEqual(dc, 0.2, places=9)
        self.assertAlmostEqual(amplitudes[0], 0.8, places=9)
        self.assertAlmostEqual(amplitudes[1], 0.3, places=9)
        self.assertAlmostEqual(amplitudes[2], 0.0, places=9)
        self.assertAlmostEqual(rms, math.sqrt(0.04 + 0.32 + 0.045), places=9)

    def test_too_few_or_garbled_samples_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.isf_fourier([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], harmonics=2)
        with self.assertRaises(jitter.JitterError):
            jitter.isf_fourier(np.linspace(0, 6, 12), [1.0] * 11 + [float("nan")])
        with self.assertRaises(jitter.JitterError):
            jitter.isf_fourier(np.linspace(0, 6, 12), [1.0] * 11)

    def test_white_noise_weighted_by_mean_square(self):
        # sensitivity g cos x on the first node alone: S = stages g^2 W / 2 / (2 pi f)^2
        g, white, f = 3e13, 1e-22, np.array([1e6])
        phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
        device = {"m": (phases, np.full(16, white), np.zeros(16), np.zeros(16), np.zeros(16), -1.0)}
        found = jitter.ring_density(f, lambda x: g * np.cos(x), device, 4)
        self.assertAlmostEqual(found[0] / (4 * g ** 2 * white / 2 / (2 * np.pi * 1e6) ** 2), 1, places=6)

    def test_flicker_weighted_by_square_of_mean_and_sign(self):
        # a flat sensitivity g: S = stages g^2 K / f / (2 pi f)^2 into one node; equal shares of
        # opposite sign into the two nodes cancel, and of the same sign add
        g, flicker, f = 2e13, 1e-16, np.array([1e5])
        phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
        flat = np.full(8, flicker)
        zero = np.zeros(8)
        one = {"m": (phases, zero, zero, flat, zero, 1.0)}
        expected = 4 * g ** 2 * flicker / 1e5 / (2 * np.pi * 1e5) ** 2
        self.assertAlmostEqual(jitter.ring_density(f, lambda x: g + 0 * x, one, 4)[0] / expected, 1, places=6)
        opposite = {"m": (phases, zero, zero, flat, flat, -1.0)}
        self.assertAlmostEqual(jitter.ring_density(f, lambda x: g + 0 * x, opposite, 4)[0], 0.0)
        same = {"m": (phases, zero, zero, flat, flat, 1.0)}
        self.assertAlmostEqual(jitter.ring_density(f, lambda x: g + 0 * x, same, 4)[0] / expected, 4, places=6)

    def test_negative_device_noise_fails(self):
        phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
        device = {"m": (phases, np.full(8, -1e-22), np.zeros(8), np.zeros(8), np.zeros(8), 1.0)}
        with self.assertRaises(jitter.JitterError):
            jitter.ring_density(np.array([1e6]), lambda x: 1 + 0 * x, device, 4)


class KickedEdges(unittest.TestCase):
    def test_shifts_between_kicks(self):
        # edges every 1.3 ns, moved by +2 ps after the first kick and by -5 ps after the second
        period = 1.3e-9
        edges = np.arange(40) * period + 0.1e-9
        centres = np.array([10.5 * period, 25.5 * period])
        edges[11:] += 2e-12
        edges[26:] -= 5e-12
        found_period, offsets = noise.segment_offsets(edges, centres, 1.5, 0.0)
        self.assertAlmostEqual(found_period / period, 1, places=9)
        self.assertAlmostEqual((offsets[1] - offsets[0]) * 1e12, 2.0, places=6)
        self.assertAlmostEqual((offsets[2] - offsets[1]) * 1e12, -5.0, places=6)

    def test_edge_just_before_a_kick_is_left_out(self):
        # the edge 5 ps before the second kick is moved by 1 ps, and the guard leaves it out
        period = 1.3e-9
        edges = np.arange(40) * period + 0.1e-9
        centres = np.array([10.5 * period, 25.0 * period + 0.1e-9 + 5e-12])
        edges[11:] += 2e-12
        edges[25] += 1e-12
        edges[26:] -= 5e-12
        _, guarded = noise.segment_offsets(edges, centres, 1.5, 0.0, 40e-12)
        self.assertAlmostEqual((guarded[1] - guarded[0]) * 1e12, 2.0, places=6)
        _, unguarded = noise.segment_offsets(edges, centres, 1.5, 0.0)
        self.assertGreater(abs((unguarded[1] - unguarded[0]) * 1e12 - 2.0), 0.05)

    def test_a_stretch_without_edges_fails(self):
        edges = np.arange(20) * 1e-9
        with self.assertRaises(measure.MeasureError):
            noise.segment_offsets(edges, np.array([5.5e-9, 6.5e-9]), 1.5, 0.0)

    def test_linearity_in_both_orders(self):
        phases = np.linspace(0, 2 * np.pi, 8, endpoint=False) + 0.1
        small = np.cos(phases)
        checks = phases[::4]
        for larger in (1.2, 0.8):
            sensitivity = np.concatenate((small, larger * np.cos(checks)))
            charges = np.concatenate((np.full(8, 1e-15), np.full(2, 2e-15)))
            found = noise.linearity(np.concatenate((phases, checks)), sensitivity, charges)
            self.assertAlmostEqual(found, 0.2 * np.max(np.abs(np.cos(checks))) / np.max(np.abs(small)), places=9)

    def test_one_kick_size_or_a_lone_larger_kick_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise.linearity(np.linspace(0, 6, 8), np.ones(8), np.full(8, 1e-15))
        phases = np.concatenate((np.linspace(0, 3, 8), [5.0]))
        charges = np.concatenate((np.full(8, 1e-15), [2e-15]))
        with self.assertRaises(measure.MeasureError):
            noise.linearity(phases, np.ones(9), charges)


class KickPlan(unittest.TestCase):
    def test_schedule_on_the_period(self):
        schedule = noise.kick_schedule(1.4e-9)
        self.assertEqual(len(schedule), 2 * noise.PHASES + 2 * noise.CHECKS)
        times = np.array([time for time, _ in schedule])
        charges = np.array([charge for _, charge in schedule])
        self.assertAlmostEqual(times[0], noise.KICK_START + 0.5 / noise.PHASES * 1.4e-9, delta=1e-18)
        self.assertTrue(np.all(np.diff(times) > 3.9 * 1.4e-9))
        np.testing.assert_allclose(charges[0::2], -charges[1::2])
        self.assertEqual(np.count_nonzero(np.abs(charges) == 2 * noise.KICK_CHARGE), 2 * noise.CHECKS)

    def test_source_follows_the_period_node(self):
        # each term's centre, with v(kick_period) put in, must be the schedule's time
        period = 1.3271
        text = noise.kick_source()
        terms = re.findall(r"^\+ ([-+][0-9.e+-]+)\*exp\(-0\.5\*\(\(time-([0-9.e+-]+)-([0-9.]+)e-9\*v\(kick_period\)\)/([0-9.e+-]+)\)\^2\)$",
                           text, re.M)
        schedule = noise.kick_schedule(period * 1e-9)
        self.assertEqual(len(terms), len(schedule))
        for (scale, start, cycles, width), (time, charge) in zip(terms, schedule):
            self.assertAlmostEqual(float(start) + float(cycles) * 1e-9 * period, time, delta=1e-15)
            self.assertAlmostEqual(float(scale) * math.sqrt(2 * math.pi) * float(width) / charge, 1, places=5)
        self.assertTrue(text.startswith("bkick vss p0 i = 0\n"))


def ring_wave(period, stop=52e-9, early=None, points=20000):
    """p0 and n0 of a ring at period from 30 ns on, and at early before it."""
    time = np.linspace(0, stop, points)
    phase = np.where(time < 30e-9, time / (early or period), 30e-9 / (early or period) + (time - 30e-9) / period)
    swing = 0.5 * np.sin(2 * np.pi * phase)
    return {"time": time, "v(p0)": 0.9 + swing, "v(n0)": 0.9 - swing}


class RingPeriod(unittest.TestCase):
    def test_known_period_after_the_start(self):
        wave = ring_wave(1.3333e-9, early=1.2e-9)
        self.assertAlmostEqual(noise.ring_period(wave) / 1.3333e-9, 1, places=5)

    def test_edges_after_the_pause_are_not_used(self):
        wave = ring_wave(1.3333e-9, stop=60e-9)
        wave["v(p0)"] = np.where(wave["time"] > 50e-9, 0.9 - (wave["v(p0)"] - 0.9), wave["v(p0)"])
        self.assertAlmostEqual(noise.ring_period(wave) / 1.3333e-9, 1, places=5)

    def test_too_few_edges(self):
        with self.assertRaises(measure.MeasureError):
            noise.ring_period(ring_wave(6e-9))
        with self.assertRaises(measure.MeasureError):
            noise.ring_period(ring_wave(1.3e-9, stop=40e-9))


class CutAt(unittest.TestCase):
    def test_last_point_at_the_stop(self):
        wave = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(p0)": np.array([0.0, 2.0, 4.0, 10.0])}
        cut = noise.cut_at(wave, 2.5)
        np.testing.assert_array_equal(cut["time"], [0.0, 1.0, 2.0, 2.5])
        np.testing.assert_array_equal(cut["v(p0)"], [0.0, 2.0, 4.0, 7.0])
        np.testing.assert_array_equal(noise.cut_at(wave, 3.0)["v(p0)"], wave["v(p0)"])

    def test_stop_outside_the_run(self):
        wave = {"time": np.array([0.0, 1.0, 2.0]), "v(p0)": np.zeros(3)}
        for stop in (2.5, 0.0, -1.0):
            with self.assertRaises(measure.MeasureError):
                noise.cut_at(wave, stop)


class PipedSession(unittest.TestCase):
    """A pause, a source changed at it and the run going on, in ngspice through its pipe."""

    class Folder:
        def __init__(self, folder):
            self.folder = Path(folder)

        def deck(self, name, body):
            path = self.folder / f"{name}.sp"
            path.write_text(f"* session test\n{body}\n.end\n")
            return path

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.corner = self.Folder(folder.name)

    def test_source_changed_at_the_pause(self):
        # RC of 1 us charged from 1 V, then discharged from the pause at 1 us: 1 - 1/e, then that times 1/e at 2 us
        data = self.corner.folder / "rc.data"
        with noise.Session(self.corner, "rc", "vin in 0 dc 1\nr1 in out 1k\nc1 out 0 1n\n.ic v(out)=0") as run:
            run.command("set wr_singlescale")
            run.command("stop when time > 1e-6")
            run.command("tran 5e-9 3e-6 0 5e-9 uic")
            run.command("alter vin dc = 0")
            run.command("delete all")
            run.command("stop when time > 2e-6")
            run.command("resume")
            run.command(f"wrdata {data} v(out)")
        table = np.loadtxt(data)
        self.assertLess(table[-1, 0], 2.02e-6)
        self.assertAlmostEqual(np.interp(1e-6, table[:, 0], table[:, 1]), 1 - math.exp(-1), delta=2e-3)
        self.assertAlmostEqual(np.interp(2e-6, table[:, 0], table[:, 1]), (1 - math.exp(-1)) * math.exp(-1), delta=2e-3)
        self.assertTrue((self.corner.folder / "rc.log").is_file())

    def test_error_fails_the_run(self):
        with noise.Session(self.corner, "rc", "vin in 0 dc 1\nr1 in 0 1k") as run:
            with self.assertRaises(noise.RunError):
                run.command("setplot nothing")


class LoopShaping(unittest.TestCase):
    def setUp(self):
        self.loop = Loop()
        self.total = self.loop.c1 + self.loop.c2 + self.loop.c3

    def test_oscillator_noise_is_high_passed(self):
        # far below the bandwidth 1/(1 + G) ~ (2 pi f)^2 C N 2 pi / (Icp Kvco); far above it is 1
        f = 1e3
        low = ((2 * np.pi * f) ** 2 * self.total * self.loop.ratio * 2 * np.pi / (self.loop.icp * self.loop.kvco)) ** 2
        self.assertAlmostEqual(float(jitter.vco_shaping(self.loop, [f])[0]) / low, 1, delta=0.01)
        self.assertAlmostEqual(float(jitter.vco_shaping(self.loop, [1e10])[0]), 1, delta=1e-3)

    def test_pump_noise_is_low_passed(self):
        # in band a pump current i gives 2 pi N i / Icp of phase; far above, Z Kvco / s
        low = (2 * np.pi * self.loop.ratio / self.loop.icp) ** 2
        self.assertAlmostEqual(float(jitter.current_shaping(self.loop, [1e2])[0]) / low, 1, delta=0.01)
        f = 1e9
        s = 2j * np.pi * f
        high = abs(self.loop.filter(s) * self.loop.kvco / s) ** 2
        self.assertAlmostEqual(float(jitter.current_shaping(self.loop, [f])[0]) / high, 1, delta=0.01)

    def test_vctrl_noise(self):
        # far above the bandwidth a voltage v at vctrl gives Kvco v / (2 pi f); far below, v s C 2 pi N / Icp
        f = 1e9
        self.assertAlmostEqual(float(jitter.vctrl_shaping(self.loop, [f])[0]) / (self.loop.kvco / (2 * np.pi * f)) ** 2,
                               1, delta=0.01)
        f = 1e2
        low = (2 * np.pi * f * self.total * 2 * np.pi * self.loop.ratio / self.loop.icp) ** 2
        self.assertAlmostEqual(float(jitter.vctrl_shaping(self.loop, [f])[0]) / low, 1, delta=0.01)


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xring.xmina0.msky130_fd_pr__nfet_01v8_lvt\tvoltage^2-density
\t2\tonoise.m.xring.xmina0.msky130_fd_pr__nfet_01v8_lvt.1overf\tvoltage^2-density
\t3\tonoise_r.xlpf.xr1.x0.rend1\tvoltage^2-density
Values:
 0\t1.0e+04
\t3.0e-20
\t2.0e-20
\t1.0e-22
 1\t1.0e+05
\t1.2e-20
\t2.0e-21
\t1.0e-22
"""


class NoiseOutput(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "noise.raw"
        path.write_text(text)
        return path

    def test_devices_and_flicker(self):
        text = RAW.replace("No. Variables: 4", "No. Variables: 5").replace(
            "\t3\tonoise_r.xlpf.xr1.x0.rend1\tvoltage^2-density",
            "\t3\tonoise_r.xlpf.xr1.x0.rend1\tvoltage^2-density\n\t4\tonoise_r.xlpf.xr1.x0.rend1_1overf\tvoltage^2-density")
        text = text.replace("\t1.0e-22\n 1", "\t1.0e-22\n\t0\n 1").rstrip("\n") + "\n\t0\n"
        vectors = noise.read_raw(self.write(text))
        self.assertEqual(list(vectors["frequency"]), [1e4, 1e5])
        devices = noise.device_noise(vectors)
        self.assertEqual(sorted(devices), ["xlpf.xr1", "xring.xmina0"])
        self.assertEqual(list(devices["xring.xmina0"][0]), [3e-20, 1.2e-20])
        self.assertEqual(list(devices["xring.xmina0"][1]), [2e-20, 2e-21])

    def test_body_stand_in_is_scaled(self):
        text = RAW.replace("onoise_r.xlpf.xr1.x0.rend1", "onoise_rbody_xlpf_xr1").replace(
            "No. Variables: 4", "No. Variables: 5").replace(
            "\t3\tonoise_rbody_xlpf_xr1\tvoltage^2-density",
            "\t3\tonoise_rbody_xlpf_xr1\tvoltage^2-density\n\t4\tonoise_rbody_xlpf_xr1_1overf\tvoltage^2-density")
        text = text.replace("\t1.0e-22\n 1", "\t1.0e-22\n\t0\n 1").rstrip("\n") + "\n\t0\n"
        devices = noise.device_noise(noise.read_raw(self.write(text)), {"rbody_xlpf_xr1": "xlpf.xr1"})
        self.assertAlmostEqual(devices["xlpf.xr1"][0][0], 1e-22 * noise.BODY_SCALE)

    def test_garbled_or_short_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise.read_raw(self.write(RAW.replace("1.2e-20", "1.2e-2x")))
        with self.assertRaises(measure.MeasureError):
            noise.read_raw(self.write(RAW.rsplit("\t", 1)[0]))
        with self.assertRaises(measure.MeasureError):
            noise.read_raw(self.write(RAW.replace("Values:", "")))
        with self.assertRaises(measure.MeasureError):
            noise.read_raw(self.write(RAW.replace("3.0e-20", "nan")))
        with self.assertRaises(measure.MeasureError):
            noise.read_raw(Path(tempfile.mkdtemp()) / "missing.raw")

    def test_negative_or_no_device_fails(self):
        vectors = noise.read_raw(self.write(RAW.replace("\t3.0e-20", "\t-3.0e-20")))
        with self.assertRaises(measure.MeasureError):
            noise.device_noise(vectors)
        with self.assertRaises(measure.MeasureError):
            noise.device_noise({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-20])})


class Bodies(unittest.TestCase):
    def corner(self, resistors):
        folder = Path(tempfile.mkdtemp())
        header = folder / "header.spice"
        header.write_text(f".include /kit/continuous/parameters_res_{resistors}.spice\n" if resistors else "* none\n")
        netlist = folder / "cells.spice"
        netlist.write_text(".subckt v2i vdd vss vctrl tune_src\n"
                           "XRV vss tune_src vss sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1\n.ends\n")

        class Corner:
            pass
        corner = Corner()
        corner.header, corner.netlist = header, netlist
        return corner

    def test_stand_in_value_and_ends(self):
        # 2000 ohm/sq x (9 - 0.0592) / (1.41 - 0.056) = 13206 ohm, and 2300 ohm/sq at the high corner
        for resistors, value in (("nom", 13206.4), ("high", 15187.4)):
            lines, names = noise.bodies(self.corner(resistors), "xv2i", "v2i", {"vss": "vss", "tune_src": "tune_src"})
            element, first, second, stand_in = lines.split()
            self.assertEqual((element, first, second), ("rbody_xv2i_xrv", "vss", "tune_src"))
            self.assertAlmostEqual(float(stand_in) / noise.BODY_SCALE / value, 1, delta=1e-4)
            self.assertEqual(names, {"rbody_xv2i_xrv": "xv2i.xrv"})
        lines, _ = noise.bodies(self.corner("nom"), "xv2i", "v2i", {"vss": "vss"})
        self.assertEqual(lines.split()[2], "xv2i.tune_src")

    def test_unknown_resistor_corner_fails(self):
        with self.assertRaises(noise.RunError):
            noise.bodies(self.corner(None), "xv2i", "v2i", {})


class TailGain(unittest.TestCase):
    def test_tails_steered_to_one_node_each_half_cycle(self):
        # p0 takes the tail for the first half cycle and n0 for the second: with a flat sensitivity g
        # d ln f / d ln itail = 4 g I / (2 pi f0), positive for a sensitivity that falls with charge
        phases = np.linspace(0, 2 * np.pi, 16, endpoint=False) + np.pi / 16
        first = np.where(phases < np.pi, 1e-16, 1e-30)
        second = np.where(phases < np.pi, 1e-30, 1e-16)
        devices = {"xring.xmtail0": (phases, first, second, first, second, 1.0)}
        g, current = -2e12, 7e-4
        found = noise.tail_gain_from_isf(devices, lambda x: g + 0 * x, current)
        self.assertAlmostEqual(found / (-4 * g * current / (2 * np.pi * noise.TARGET)), 1, delta=0.01)

    def test_missing_tail_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise.tail_gain_from_isf({}, lambda x: x, 1e-3)


class LockPoint(unittest.TestCase):
    def test_missing_parameter_fails(self):
        params = noise.blocks.read_params(ROOT / "tests/cases/params_tt.txt")
        del params["ring_f_11_1"]
        with self.assertRaises(measure.MeasureError):
            noise.lock_point(params)
        del params["preset_level_8"]
        with self.assertRaises(measure.MeasureError):
            noise.lock_point(params)


if __name__ == "__main__":
    unittest.main()


class RingMirror(unittest.TestCase):
    SCHEMATIC = """.subckt ring vdd vss itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0
XMD itail itail vss vss sky130_fd_pr__nfet_01v8 L=1 W=320 nf=20 ad=1 as=1
+ pd=2 ps=2 mult=1 m=1
XMLDP0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14 nf=2 mult=1 m=1
""" + "".join(f"XMTAIL{k} tail{k} itail vss vss sky130_fd_pr__nfet_01v8 L=1 W=192 nf=16 mult=1 m=1\n"
              for k in range(4)) + """XMSW00 plate_p0_0 sel0 plate_n0_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
.ends
"""
    # The drawn ring: every finger its own device, renumbered, with source and drain either way round.
    EXTRACTED = (".subckt ring vdd vss itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0\n"
                 + "".join(f"X{i} itail itail vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1\n"
                           for i in range(20))
                 + "".join(f"X{20 + 16 * k + i} {'vss itail tail%d' % k if i % 2 else 'tail%d itail vss' % k} vss "
                           f"sky130_fd_pr__nfet_01v8 ad={1.74 * (1 + i % 2)} w=12 l=1\n"
                           for k in range(4) for i in range(16))
                 + "X99 plate_p0_0 sel0 plate_n0_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15\n.ends\n")

    def test_schematic_names_map_to_themselves(self):
        roles = noise.ring_mirror(self.SCHEMATIC)
        self.assertEqual([device for device, _, _ in roles["xmd"]], ["xmd"])
        self.assertEqual([device for device, _, _ in roles["xmtail2"]], ["xmtail2"])
        self.assertEqual(noise.size(roles["xmd"][0][2]), (320.0, 1.0, 20.0))
        self.assertEqual(noise.ring_names(self.SCHEMATIC), {})

    def test_extracted_fingers_are_counted(self):
        roles = noise.ring_mirror(self.EXTRACTED)
        self.assertEqual(len(roles["xmd"]), 20)
        self.assertEqual(len(roles["xmtail0"]), 16)
        self.assertEqual(len(roles["xmtail3"]), 16)
        names = noise.ring_names(self.EXTRACTED)
        self.assertEqual(names["xring.x0"], "xring.xmd")
        self.assertEqual(names["xring.x21"], "xring.xmtail0")
        self.assertEqual(names["xring.x83"], "xring.xmtail3")
        self.assertNotIn("xring.x99", names)

    def test_fingers_add_their_noise(self):
        names = {"xring.x1": "xring.xmtail0", "xring.x2": "xring.xmtail0"}
        devices = {"xring.x1": (np.array([1.0]), np.array([0.5])), "xring.x2": (np.array([3.0]), np.array([0.25])),
                   "xring.x9": (np.array([7.0]), np.array([1.0]))}
        found = noise.merged(devices, names)
        self.assertEqual(float(found["xring.xmtail0"][0][0]), 4.0)
        self.assertEqual(float(found["xring.xmtail0"][1][0]), 0.75)
        self.assertEqual(float(found["xring.x9"][0][0]), 7.0)

    def test_missing_or_unlike_devices_fail(self):
        with self.assertRaises(noise.RunError):
            noise.ring_mirror(self.SCHEMATIC.replace("XMTAIL3 tail3", "XMTAIL3 tailx"))
        with self.assertRaises(noise.RunError):
            noise.ring_mirror(self.EXTRACTED.replace("X5 itail itail vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16",
                                                     "X5 itail itail vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=8"))
        with self.assertRaises(noise.RunError):
            noise.ring_mirror("* no ring here\n")
