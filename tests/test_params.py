import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import params  # noqa: E402


class Printed(unittest.TestCase):
    def test_values(self):
        text = "Circuit: x\nr_ohm = 1.778005952053e+03\nlimit_a = 2.6e-05\nnoise = abc\n"
        values = params.printed(text, ["r_ohm", "limit_a"])
        self.assertAlmostEqual(values["r_ohm"], 1778.005952053)
        self.assertAlmostEqual(values["limit_a"], 2.6e-5)

    def test_missing_and_garbled(self):
        with self.assertRaises(measure.MeasureError):
            params.printed("r_ohm = 1\n", ["r_ohm", "c2_f"])
        with self.assertRaises(measure.MeasureError):
            params.printed("noise = abc\n", ["noise"])
        with self.assertRaises(measure.MeasureError):
            params.printed("r_ohm = nan\n", ["r_ohm"])


class StartFit(unittest.TestCase):
    def test_known_delay_and_tau(self):
        delay, tau = 120e-9, 60e-9
        start = delay + tau * math.log(1 / 0.9)
        settle = delay + tau * math.log(100)
        found = params.start_fit(start, settle)
        self.assertAlmostEqual(found[0] / delay, 1, delta=1e-9)
        self.assertAlmostEqual(found[1] / tau, 1, delta=1e-9)

    def test_out_of_order(self):
        with self.assertRaises(measure.MeasureError):
            params.start_fit(300e-9, 100e-9)

    def test_from_a_waveform(self):
        time = np.arange(0, 3e-6, 1e-9)
        enable, delay, tau = 0.5e-6, 150e-9, 50e-9
        value = 20e-6 * np.clip(1 - np.exp(-(time - enable - delay) / tau), 0, None)
        start, settle = params.settle_times(time, value, enable)
        found = params.start_fit(start, settle)
        self.assertAlmostEqual(found[0] / delay, 1, delta=0.02)
        self.assertAlmostEqual(found[1] / tau, 1, delta=0.05)

    def test_not_settled(self):
        time = np.arange(0, 1e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            params.settle_times(time, time * 1e-3, 0.1e-6)
        with self.assertRaises(measure.MeasureError):
            params.settle_times(time, np.zeros_like(time), 0.1e-6)


class V2iFit(unittest.TestCase):
    def test_line(self):
        vctrl = [0.0, 0.3, 0.5, 0.675, 0.85, 1.025, 1.2]
        itail = [60e-6 + max(v - 0.1, 0) / 14e3 for v in vctrl]
        i_fix, vgs, r = params.v2i_fit(vctrl, itail)
        self.assertAlmostEqual(i_fix / 60e-6, 1, delta=1e-9)
        self.assertAlmostEqual(vgs, 0.1, delta=1e-9)
        self.assertAlmostEqual(r / 14e3, 1, delta=1e-9)

    def test_falling_or_short(self):
        with self.assertRaises(measure.MeasureError):
            params.v2i_fit([0.0, 0.5, 1.2], [60e-6, 50e-6, 40e-6])
        with self.assertRaises(measure.MeasureError):
            params.v2i_fit([0.0, 0.5], [60e-6, 80e-6])
        with self.assertRaises(measure.MeasureError):
            params.v2i_fit([0.0, 1.2, 0.5], [60e-6, 120e-6, 80e-6])


class CornerFrequency(unittest.TestCase):
    def test_first_order(self):
        frequencies = np.logspace(0, 8, 81)
        magnitudes = 1e-6 / np.abs(1 + 1j * frequencies / 8.4e3)
        self.assertAlmostEqual(params.corner_frequency(frequencies, magnitudes) / 8.4e3, 1, delta=0.01)

    def test_no_fall(self):
        frequencies = np.logspace(0, 4, 11)
        with self.assertRaises(measure.MeasureError):
            params.corner_frequency(frequencies, np.ones_like(frequencies))


def multiplier_impedance(f, c1, gm, cb, ratio=15):
    w = 2 * math.pi * f
    return ((gm + 1j * w * cb) / (1j * w * c1) + 1) / ((ratio + 1) * gm + 1j * w * cb)


class MultiplierFit(unittest.TestCase):
    def test_known_network(self):
        frequencies = [1e4, 1e5, 1e6]
        truth = (26.2e-12, 32.8e-6, 4.8e-12)
        impedances = [multiplier_impedance(f, *truth) for f in frequencies]
        found = params.multiplier_fit(frequencies, impedances)
        for value, expected in zip(found, truth):
            self.assertAlmostEqual(value / expected, 1, delta=1e-6)
        # the same points in the other order
        found = params.multiplier_fit(frequencies[::-1], impedances[::-1])
        self.assertAlmostEqual(found[1] / truth[1], 1, delta=1e-6)

    def test_not_capacitive(self):
        with self.assertRaises(measure.MeasureError):
            params.multiplier_fit([1e4, 1e6], [1000 + 10j, 1000 + 1j])


class LateThreshold(unittest.TestCase):
    def test_midpoint(self):
        offsets = np.array([1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2]) * 1e-9
        flags = offsets > 1.7e-9
        self.assertAlmostEqual(params.late_threshold(offsets, flags), 1.7e-9, delta=1e-15)
        self.assertAlmostEqual(params.late_threshold(offsets[::-1], flags[::-1]), 1.7e-9, delta=1e-15)

    def test_not_crossed_or_not_monotonic(self):
        offsets = np.array([1.0, 1.5, 2.0]) * 1e-9
        with self.assertRaises(measure.MeasureError):
            params.late_threshold(offsets, [False, False, False])
        with self.assertRaises(measure.MeasureError):
            params.late_threshold(offsets, [True, False, True])


class Edges(unittest.TestCase):
    def test_pulse_widths(self):
        time = np.arange(0, 100e-9, 5e-12)
        value = ((time % 20e-9) > 5e-9) & ((time % 20e-9) < 5.3e-9)
        widths = params.pulse_widths(time, value * 1.8, 0.9)
        self.assertTrue(np.allclose(widths, 0.3e-9, atol=10e-12))

    def test_edge_delay(self):
        source = np.arange(10) * 2e-9
        self.assertAlmostEqual(params.edge_delay(source, source + 0.35e-9, 2e-9), 0.35e-9, delta=1e-15)
        with self.assertRaises(measure.MeasureError):
            params.edge_delay(source, source + 2.5e-9, 2e-9)

    def test_divider_latency(self):
        period = 1 / 750e6
        clock = 10.7e-9 + np.arange(200) * period
        launch = np.array([17, 47, 77]) - 1
        output = clock[launch] + 0.11e-9
        first, delay = params.divider_latency(10.1e-9, clock, output, 30)
        self.assertEqual(first, 17)
        self.assertAlmostEqual(delay, 0.11e-9, delta=1e-15)
        with self.assertRaises(measure.MeasureError):
            params.divider_latency(10.1e-9, clock, output, 29)

    def test_first_edge_line(self):
        self.assertEqual(params.first_edge_line([16, 23, 30], [17, 17, 17]), (17.0, 0.0))
        self.assertEqual(params.first_edge_line([16, 23, 30], [17, 24, 31]), (1.0, 1.0))
        with self.assertRaises(measure.MeasureError):
            params.first_edge_line([16, 23, 30], [18, 17, 17])

    def test_run_covers_second_edge(self):
        # the divider launches its first fb on edge N + 1 and the next on 2N + 1, a clock to fb delay later
        for n in range(16, 32):
            self.assertGreater(params.mmd_periods(n), 2 * n + 1 + 1)
        self.assertLess(params.mmd_periods(16), 2 * params.mmd_periods(30))

    def test_step_for(self):
        self.assertAlmostEqual(params.step_for(750e6), 1 / 750e6 / 50, delta=1e-18)
        with self.assertRaises(measure.MeasureError):
            params.step_for(0.0)


def ring_wave(f, mon_delay=0.9e-9, clk_delay=0.3e-9, chirp=0.0, ratio=8):
    """Sampled diff, clk and mon of a ring at f, with mon dividing clk by ratio."""
    time = np.linspace(0, params.RING_RUN, 25001)
    phase = f * time * (1 + chirp * time / params.RING_RUN)
    diff = np.sin(2 * np.pi * phase)
    clk = 1.8 * (np.sin(2 * np.pi * f * (time - clk_delay)) > 0)
    mon = 1.8 * ((np.floor(f * (time - mon_delay)) % ratio) < ratio / 2)
    return {"time": time, "diff": diff, "v(clk)": clk, "v(mon)": mon, "i(vprobe)": np.full_like(time, 114e-6)}


class RingPoint(unittest.TestCase):
    def test_known_ring(self):
        point = params.ring_point(ring_wave(543e6), params.step_for(543e6))
        self.assertAlmostEqual(point["f"] / 543e6, 1, delta=1e-4)
        self.assertAlmostEqual(point["itail"] / 114e-6, 1, delta=1e-9)
        self.assertAlmostEqual(point["steps"], 50, delta=0.1)
        self.assertAlmostEqual(point["outbuf_delay"], 0.3e-9, delta=5e-12)
        self.assertAlmostEqual(params.monitor_delay([point]), 0.9e-9, delta=5e-12)
        self.assertTrue(point["mon_checked"])

    def test_drifting_ring(self):
        with self.assertRaises(measure.MeasureError):
            params.ring_point(ring_wave(543e6, chirp=0.05), params.step_for(543e6))

    def test_no_mon_edge(self):
        point = params.ring_point(ring_wave(180e6, mon_delay=6e-9), params.step_for(180e6))
        self.assertEqual(point["mon_edges"].size, 0)
        self.assertFalse(point["mon_checked"])
        with self.assertRaises(measure.MeasureError):
            params.monitor_delay([point])

    def test_mon_delay_from_the_slowest_run(self):
        # at 1.3 GHz a 1.6 ns lag is over two periods and would read as 0.06 ns
        slow = params.ring_point(ring_wave(300e6, mon_delay=1.6e-9), params.step_for(300e6))
        fast = params.ring_point(ring_wave(1.3e9, mon_delay=1.6e-9), params.step_for(1.3e9))
        self.assertAlmostEqual(params.monitor_delay([fast, slow]), 1.6e-9, delta=5e-12)
        self.assertAlmostEqual(params.monitor_delay([slow, fast]), 1.6e-9, delta=5e-12)

    def test_mon_delay_over_half_a_period(self):
        point = params.ring_point(ring_wave(543e6, mon_delay=1.2e-9), params.step_for(543e6))
        with self.assertRaises(measure.MeasureError):
            params.monitor_delay([point])

    def test_wrong_division(self):
        with self.assertRaises(measure.MeasureError):
            params.ring_point(ring_wave(900e6, ratio=4), params.step_for(900e6))


class PresetLevels(unittest.TestCase):
    def test_rising_levels(self):
        params.preset_levels_rise([0.45 + 0.05 * code for code in range(15)] + [1.2875], 1.8)

    def test_bad_levels(self):
        good = [0.45 + 0.05 * code for code in range(16)]
        for levels in (good[:15], good[:8] + [good[6]] + good[9:], [-5.2] + good[1:], good[:15] + [1.9]):
            with self.assertRaises(measure.MeasureError):
                params.preset_levels_rise(levels, 1.8)


class V2iStart(unittest.TestCase):
    """Corner.run with a stand-in for ngspice that reports a V2I off its true point on some starts."""

    def corner(self, counts):
        corner = params.Corner.__new__(params.Corner)
        corner.decks = []

        def simulate(name, body, mmd):
            corner.decks.append(body)
            count = counts[len(corner.decks) - 1]
            output = "" if count is None else f"v2i_bad = {count}\n"
            (corner.folder / f"{name}.log").write_text(output)
            return output

        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        corner.simulate = simulate
        corner.folder = Path(folder.name)
        return corner

    def test_first_start_taken(self):
        corner = self.corner([0])
        corner.run("deck", "x\n.control\nop\n.endc\n", v2i=[("xv2i", "ib_v2i")])
        self.assertEqual(len(corner.decks), 1)
        self.assertIn(".nodeset v(xv2i.tune_src)=0.3", corner.decks[0])
        self.assertLess(corner.decks[0].index(".option noopiter"), corner.decks[0].index(".control"))

    def test_second_start_after_a_miss(self):
        corner = self.corner([2, 0])
        corner.run("deck", "x\n.control\nop\n.endc\n", v2i=[("xv2i", "ib_v2i")])
        self.assertEqual(len(corner.decks), 2)
        self.assertIn("gminsteps=0", corner.decks[1])

    def test_every_start_missed_or_no_count(self):
        corner = self.corner([1] * len(params.V2I_STARTS))
        with self.assertRaises(params.RunError):
            corner.run("deck", ".control\n.endc\n", v2i=[("xv2i", "ib_v2i")])
        with self.assertRaises(measure.MeasureError):
            self.corner([None]).run("deck", ".control\n.endc\n", v2i=[("xv2i", "ib_v2i")])

    def test_deck_without_v2i_is_left_alone(self):
        corner = self.corner([None])
        corner.run("deck", ".control\n.endc\n")
        self.assertNotIn(".nodeset", corner.decks[0])

    def test_check_expression(self):
        expression = params.v2i_missed("xv2i_c3", "ib_v2i_c3", "{}[0]")
        self.assertIn("(v(xv2i_c3.tune_src)[0]) lt 0.05", expression)
        self.assertIn("(v(xv2i_c3.tune_src)[0]) gt 1.2", expression)
        self.assertIn("abs((v(xv2i_c3.ibf)[0]) - (v(ib_v2i_c3)[0])) gt 0.01", expression)


class PresetDecks(unittest.TestCase):
    """lpf_preset with a stand-in for ngspice: the levels' deck first, then the driver's deck forced about them."""

    LEVELS = [0.45 + 0.056 * code for code in range(16)]

    def preset(self, levels, routs):
        corner = params.Corner.__new__(params.Corner)
        corner.vdd = 1.8
        corner.decks = []

        def run(name, body, mmd=False, v2i=()):
            corner.decks.append((name, body, v2i))
            if name == "lpf_preset":
                return "".join(f"level_{code} = {level:.9f}\n" for code, level in enumerate(levels))
            return "".join(f"rout_{code} = {rout}\n" for code, rout in enumerate(routs)) + "source_a = 4e-4\nsink_a = 3.9e-4\n"

        corner.run = run
        with mock.patch.object(params, "lpf_instance", lambda *arguments, **keywords: "* filter"):
            return params.lpf_preset(corner), corner.decks

    def test_driver_forced_about_each_level(self):
        values, decks = self.preset(self.LEVELS, [1500.0 + code for code in range(16)])
        self.assertEqual([name for name, _, _ in decks], ["lpf_preset", "lpf_driver"])
        self.assertEqual(decks[0][2], [("xv2i_lev", "ib_v2i_lev")])
        self.assertEqual(decks[1][2], ())
        driver = decks[1][1]
        self.assertIn("alter vfd dc = 0.608000000\nop", driver)      # code 3: 0.618 V less 10 mV
        self.assertIn("alter vfd dc = 0.628000000\nop", driver)
        self.assertIn("alter vfd dc = 0.298000000\nop\nlet source_a", driver)   # code 8: 0.898 V less 0.6 V
        self.assertIn("alter vfd dc = 1.498000000\nop\nlet sink_a", driver)
        self.assertLess(driver.index("dc = 0.608"), driver.index("dc = 0.628"))
        self.assertNotIn("xv2i", driver)
        self.assertEqual(driver.count("\nop\n"), 2 * 16 + 2)
        self.assertEqual(values["rout_3"], 1503.0)
        self.assertEqual(values["level_15"], self.LEVELS[15])

    def test_bad_levels_stop_before_the_driver(self):
        levels = self.LEVELS[:8] + [self.LEVELS[6]] + self.LEVELS[9:]
        with self.assertRaises(measure.MeasureError):
            self.preset(levels, [1500.0] * 16)

    def test_driver_that_does_not_sink(self):
        with self.assertRaisesRegex(measure.MeasureError, "rout_4"):
            self.preset(self.LEVELS, [1500.0] * 4 + [-20.0] + [1500.0] * 11)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.txt"
            params.write_params(path, "make params CORNER=tt", {"lpf_r": 1778.0, "ring_f_0_0": 2.6595e8}, ["a note"])
            lines = path.read_text().splitlines()
            self.assertEqual(lines[0], "# make params CORNER=tt")
            self.assertEqual(params.read_params(path), {"lpf_r": 1778.0, "ring_f_0_0": 2.6595e8})

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.txt"
            for text in ("lpf_r 1.7k\n", "lpf_r\n", "lpf_r 1\nlpf_r 2\n", "lpf_r 1 2\n"):
                path.write_text("# x\n" + text)
                with self.assertRaises(measure.MeasureError):
                    params.read_params(path)
            with self.assertRaises(measure.MeasureError):
                params.write_params(path, "x", {"Bad Name": 1.0})
            with self.assertRaises(measure.MeasureError):
                params.write_params(path, "x", {"lpf_r": float("inf")})


if __name__ == "__main__":
    unittest.main()


class NetlistKind(unittest.TestCase):
    def test_extracted_and_schematic_rings(self):
        self.assertEqual(params.netlist_kind(ROOT / "tests/cases/extracted/netlists/ring.spice"),
                         "extracted ring, the other blocks schematic")
        self.assertEqual(params.netlist_kind(ROOT / "tests/cases/extracted/spec/ring/slow/cells.spice"), "schematic")

    def test_netlist_without_the_ring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(".subckt v2i a b\n.ends\n")
            with self.assertRaisesRegex(params.RunError, "0 definitions of .subckt ring"):
                params.netlist_kind(path)
