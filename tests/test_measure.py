import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from loop import Loop  # noqa: E402

PERIOD = 40e-9


def square(edges, stop, step=10e-12, rise=100e-12, high=1.8):
    """A clock with rising edges centred on the given times, 50 % duty, sampled every step."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value += high * np.clip((time - edge) / rise + 0.5, 0, 1)
        value -= high * np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
    return time, value


class Crossings(unittest.TestCase):
    def test_sine_edges(self):
        time = np.arange(0, 100e-9, 37e-12)
        value = np.sin(2 * np.pi * 100e6 * time - 0.3)
        rising = measure.crossings(time, value, 0.0)
        expected = (0.3 / (2 * np.pi) + np.arange(rising.size)) / 100e6
        self.assertLess(np.max(np.abs(rising - expected)), 1e-12)
        falling = measure.crossings(time, value, 0.0, rising=False)
        self.assertAlmostEqual(falling[0] - rising[0], 5e-9, delta=1e-12)

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0], [1.0], 0.5)


def exponential_edges(rises, falls, tau_rise, tau_fall, high=1.8):
    """A clock made of exponential edges, each starting at a listed time, sampled 0.25 ps apart near its
    middle crossing and 20 ps apart elsewhere.

    A rising edge is high (1 - exp(-t / tau_rise)) and crosses high / 2 at tau_rise ln 2 after its start, a
    falling edge likewise with tau_fall, so the crossings are known in closed form and curve unlike a
    straight line.
    """
    crossings = np.concatenate((rises + tau_rise * math.log(2), falls + tau_fall * math.log(2)))
    coarse = np.arange(0, max(falls.max(), rises.max()) + 20e-9, 20e-12)
    fine = np.concatenate([edge + np.arange(-40e-12, 40e-12, 0.25e-12) for edge in crossings])
    time = np.unique(np.concatenate((coarse, fine)))
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip(time - rise, 0, None)
        value = np.where(time >= rise, high * (1 - np.exp(-up / tau_rise)), value)
        down = np.clip(time - fall, 0, None)
        start = high * (1 - np.exp(-(fall - rise) / tau_rise))
        value = np.where(time >= fall, start * np.exp(-down / tau_fall), value)
    return time, value, crossings[:rises.size], crossings[rises.size:]


class EdgeTiming(unittest.TestCase):
    """Edges of unequal slopes in both directions, timed against their closed-form crossings.

    The crossings must come out within 0.02 ps, so an error of 0.1 ps in the timing fails.
    """

    RISES = np.array([3e-9, 43.0001234e-9, 83.0004321e-9])
    FALLS = RISES + 20e-9

    def test_both_directions(self):
        time, value, rising, falling = exponential_edges(self.RISES, self.FALLS, 30e-12, 12e-12)
        found = measure.crossings(time, value, 0.9)
        self.assertEqual(found.size, 3)
        self.assertLess(np.max(np.abs(found - rising)), 0.02e-12)
        found = measure.crossings(time, value, 0.9, rising=False)
        self.assertEqual(found.size, 3)
        self.assertLess(np.max(np.abs(found - falling)), 0.02e-12)

    def test_shift_of_a_tenth_of_a_picosecond_shows(self):
        time, value, rising, _ = exponential_edges(self.RISES, self.FALLS, 30e-12, 12e-12)
        shifted = measure.crossings(time + np.where(time > 60e-9, 0.1e-12, 0.0), value, 0.9)
        error = np.abs(shifted - rising)
        self.assertLess(error[:2].max(), 0.02e-12)
        self.assertAlmostEqual(error[2], 0.1e-12, delta=0.02e-12)

    def test_offsets_of_two_clocks(self):
        time, reference, rising, _ = exponential_edges(self.RISES, self.FALLS, 30e-12, 12e-12)
        own, feedback, late, _ = exponential_edges(self.RISES + 2.5e-12, self.FALLS, 8e-12, 12e-12)
        offsets = measure.phase_offsets(measure.crossings(time, reference, 0.9), measure.crossings(own, feedback, 0.9),
                                        PERIOD)
        self.assertLess(np.max(np.abs(offsets - (late - rising))), 0.02e-12)
        self.assertAlmostEqual(offsets[0], 2.5e-12 + (8e-12 - 30e-12) * math.log(2), delta=0.02e-12)

    def test_refuses_garbled_input(self):
        time, value, _, _ = exponential_edges(self.RISES, self.FALLS, 30e-12, 12e-12)
        broken = value.copy()
        broken[10] = np.nan
        for arguments in ((time, broken), (time[::-1], value), (time, value[:-1]), (time[:1], value[:1]),
                          (np.stack((time, time)), np.stack((value, value)))):
            with self.assertRaises(measure.MeasureError):
                measure.crossings(*arguments, 0.9)


class OffsetResolution(unittest.TestCase):
    SOURCES = np.arange(6) * PERIOD + 1e-9
    CAUSES = np.arange(6) * PERIOD + 1.1e-9

    def test_steady_edges(self):
        reference = self.SOURCES + 206.8e-12
        feedback = self.CAUSES + 25e-12
        self.assertAlmostEqual(measure.offset_resolution(reference, self.SOURCES, feedback, self.CAUSES), 0.0,
                               delta=1e-18)

    def test_spreads_add_in_either_order(self):
        feedback = self.CAUSES + 25e-12
        for moved in (0, 5):
            reference = self.SOURCES + 206.8e-12
            reference[moved] += 0.1e-12
            late = feedback.copy()
            late[5 - moved] -= 0.07e-12
            found = measure.offset_resolution(reference, self.SOURCES, late, self.CAUSES)
            self.assertAlmostEqual(found, 0.17e-12, delta=1e-16, msg=moved)
            found = measure.offset_resolution(reference, self.SOURCES, feedback, self.CAUSES)
            self.assertAlmostEqual(found, 0.1e-12, delta=1e-16, msg=moved)

    def test_latest_cause_before_each_edge(self):
        # a feedback edge comes 1.2 ns after its clock edge, while the clock runs at 1.33 ns
        clock = np.arange(200) / 750e6
        feedback = clock[30::30] + 1.2e-9
        self.assertTrue(np.allclose(measure.delays(feedback, clock), 1.2e-9, atol=1e-18))

    def test_refuses(self):
        reference = self.SOURCES + 206.8e-12
        with self.assertRaises(measure.MeasureError):
            measure.offset_resolution([], self.SOURCES, reference, self.SOURCES)
        with self.assertRaises(measure.MeasureError):
            measure.offset_resolution(reference, self.SOURCES + 1e-9, reference, self.SOURCES)
        with self.assertRaises(measure.MeasureError):
            measure.offset_resolution(np.where(reference > 100e-9, np.nan, reference), self.SOURCES, reference,
                                      self.SOURCES)
        with self.assertRaises(measure.MeasureError):
            measure.offset_resolution(reference, self.SOURCES[::-1], reference, self.SOURCES)
        # edges half a period apart in their delays cannot each be paired with one cause
        wander = reference + np.arange(6) * 5e-9
        with self.assertRaises(measure.MeasureError):
            measure.offset_resolution(wander, self.SOURCES, reference, self.SOURCES)


class EventEdges(unittest.TestCase):
    """An eprint listing of the behavioural divider's output, written by ngspice."""

    NODE = "xcore.xosc.fb_d"

    def test_rising_events(self):
        text = (ROOT / "tests/cases/eprint_feedback.txt").read_text()
        rising = measure.event_edges(text, self.NODE)
        self.assertEqual(list(rising), [7.937213668668634e-10, 4.078637476551722e-08, 8.075766344623841e-08])

    def test_refuses(self):
        text = (ROOT / "tests/cases/eprint_feedback.txt").read_text()
        garbled = (ROOT / "tests/cases/eprint_garbled.txt").read_text()
        reordered = text.replace("4.078637476551722e-08    1s", "4.078637476551722e-07    1s")
        start_only = "\n".join(text.splitlines()[:8])
        for listing, node in ((garbled, self.NODE), (text, "xcore.xosc.clk_d"), ("", self.NODE),
                              (reordered, self.NODE), (start_only, self.NODE)):
            with self.assertRaises(measure.MeasureError, msg=listing[:200]):
                measure.event_edges(listing, node)


class PackageCount(unittest.TestCase):
    def test_reads_the_count(self):
        text = (ROOT / "tests/cases/boost_package.sv").read_text()
        self.assertEqual(measure.package_count(text, "BOOST_SETTLE_CYCLES"), 4)
        self.assertEqual(measure.package_count(text, "PRESET_CYCLES"), 32)
        self.assertEqual(measure.package_count("localparam int BOOST_SETTLE_CYCLES = 6'd12;", "BOOST_SETTLE_CYCLES"), 12)

    def test_refuses(self):
        text = (ROOT / "tests/cases/boost_package.sv").read_text()
        missing = text.replace("BOOST_SETTLE_CYCLES", "BOOST_CYCLES")
        twice = text + "\n  localparam int BOOST_SETTLE_CYCLES = 5;\n"
        garbled = text.replace("= 4;", "= PRESET_CYCLES / 8;")
        commented = text.replace("  localparam int BOOST_SETTLE_CYCLES", "  // localparam int BOOST_SETTLE_CYCLES")
        for package in (missing, twice, garbled, commented, ""):
            with self.assertRaises(measure.MeasureError):
                measure.package_count(package, "BOOST_SETTLE_CYCLES")


class Frequency(unittest.TestCase):
    def test_known_clock(self):
        edges = np.arange(0, 200e-9, 1 / 750e6)
        self.assertAlmostEqual(measure.frequency(edges, 50e-9, 150e-9) / 750e6, 1, delta=1e-9)
        self.assertAlmostEqual(measure.frequency(edges[::2], 50e-9, 150e-9) / 375e6, 1, delta=1e-9)

    def test_too_few_edges(self):
        with self.assertRaises(measure.MeasureError):
            measure.frequency([1e-9, 2e-9], 0, 3e-9)


class PhaseOffsets(unittest.TestCase):
    def test_lag_is_positive(self):
        reference = np.arange(10) * PERIOD + 5e-9
        offsets = measure.phase_offsets(reference, reference + 1e-9, PERIOD)
        self.assertTrue(np.allclose(offsets, 1e-9))
        offsets = measure.phase_offsets(reference, reference - 250e-12, PERIOD)
        self.assertTrue(np.allclose(offsets, -250e-12))

    def test_from_waveforms(self):
        reference = np.arange(12) * PERIOD + 3e-9
        time, ref_wave = square(reference, 500e-9)
        _, fb_wave = square(reference + 137e-12, 500e-9)
        offsets = measure.phase_offsets(measure.crossings(time, ref_wave, 0.9), measure.crossings(time, fb_wave, 0.9), PERIOD)
        self.assertTrue(np.allclose(offsets, 137e-12, atol=1e-13))

    def test_missed_cycle(self):
        reference = np.arange(10) * PERIOD
        feedback = np.delete(reference + 1e-9, 4)
        with self.assertRaises(measure.MeasureError):
            measure.phase_offsets(reference, feedback, PERIOD)

    def test_no_edges(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_offsets([], [1e-9], PERIOD)


class LockFigures(unittest.TestCase):
    def test_last_cycles(self):
        offsets = np.concatenate((np.full(20, 500e-12), [10e-12, -5e-12, 3e-12, 0, 2e-12, -1e-12, 4e-12, 1e-12, 0, 1e-12]))
        wander, mean = measure.lock_figures(offsets)
        self.assertAlmostEqual(wander, 15e-12, delta=1e-15)
        self.assertAlmostEqual(mean, 1.5e-12, delta=1e-15)
        wander_reversed, mean_reversed = measure.lock_figures(np.concatenate((offsets[:20], offsets[:19:-1])))
        self.assertAlmostEqual(wander_reversed, wander, delta=1e-15)
        self.assertAlmostEqual(mean_reversed, mean, delta=1e-15)

    def test_negative_mean_keeps_its_sign(self):
        _, mean = measure.lock_figures(np.full(10, -80e-12))
        self.assertAlmostEqual(mean, -80e-12, delta=1e-15)

    def test_too_few(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(np.zeros(9))


class Windows(unittest.TestCase):
    def test_mean_over(self):
        time = np.linspace(0, 1e-6, 101)
        self.assertAlmostEqual(measure.mean_over(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6), 1.0, delta=1e-12)
        with self.assertRaises(measure.MeasureError):
            measure.mean_over(time, time, 0.5e-6, 2e-6)


class Codes(unittest.TestCase):
    def test_lock_vctrl(self):
        # f = 750 MHz x exp(0.34 (v - 0.9)): the straight line in ln f finds 0.9 V from either side
        first, second = (0.80, 750e6 * math.exp(-0.034)), (0.95, 750e6 * math.exp(0.017))
        self.assertAlmostEqual(measure.lock_vctrl(first, second, 750e6), 0.9, delta=1e-12)
        self.assertAlmostEqual(measure.lock_vctrl(second, first, 750e6), 0.9, delta=1e-12)
        self.assertAlmostEqual(measure.lock_vctrl(first, second, 750e6 * math.exp(0.034)), 1.0, delta=1e-12)

    def test_lock_vctrl_refuses(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_vctrl((0.8, 760e6), (0.85, 740e6), 750e6)
        with self.assertRaises(measure.MeasureError):
            measure.lock_vctrl((0.8, 760e6), (0.8, 770e6), 750e6)

    def test_nearest_band(self):
        self.assertEqual(measure.nearest_band({12: 690e6, 13: 760e6}, 750e6), 13)
        self.assertEqual(measure.nearest_band({13: 760e6, 12: 690e6}, 750e6), 13)
        self.assertEqual(measure.nearest_band({12: 745e6, 13: 820e6}, 750e6), 12)
        with self.assertRaises(measure.MeasureError):
            measure.nearest_band({}, 750e6)

    def test_icp_table(self):
        # band b holds code b when the codes are listed from 15 down, so band 0 is the last literal
        listed = ", ".join(f"4'd{code}" for code in range(15, -1, -1))
        text = f"  localparam logic [63:0] ICP_TABLE = {{{listed}}};\n"
        self.assertEqual(measure.icp_table(text), list(range(16)))
        mixed = "localparam logic [63:0] ICP_TABLE = {4'hA, 4'b0011" + ", 4'd5" * 13 + ", 4'd7};"
        table = measure.icp_table(mixed)
        self.assertEqual((table[15], table[14], table[1], table[0]), (10, 3, 5, 7))

    def test_icp_table_refuses(self):
        fifteen = "localparam logic [63:0] ICP_TABLE = {" + ", ".join(["4'd5"] * 15) + "};"
        wide = "localparam logic [63:0] ICP_TABLE = {4'd16" + ", 4'd5" * 15 + "};"
        garbled = "localparam logic [63:0] ICP_TABLE = {5'd3" + ", 4'd5" * 15 + "};"
        good = "localparam logic [63:0] ICP_TABLE = {" + ", ".join(["4'd5"] * 16) + "};"
        for text in ("", fifteen, wide, garbled, good + "\n" + good, good.replace("[63:0]", "[31:0]")):
            with self.assertRaises(measure.MeasureError, msg=text):
                measure.icp_table(text)

    def test_preset_level(self):
        self.assertAlmostEqual(measure.preset_level(8, 1.8), 0.85, delta=1e-12)
        self.assertAlmostEqual(measure.preset_level(0, 1.8), 0.45, delta=1e-12)
        self.assertAlmostEqual(measure.preset_level(14, 1.8), 1.15, delta=1e-12)
        self.assertAlmostEqual(measure.preset_level(15, 1.8), 1.2875, delta=1e-12)
        self.assertAlmostEqual(measure.preset_level(8, 1.71), 0.8075, delta=1e-12)
        self.assertAlmostEqual(measure.preset_level(15, 1.89), 1.351875, delta=1e-12)
        for code in (-1, 16, 7.5):
            with self.assertRaises(measure.MeasureError, msg=code):
                measure.preset_level(code, 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.preset_level(8, 0)


class PresetSearch(unittest.TestCase):
    """N = 30: 4N is 120 over 32 cycles and 8N is 240 over 64."""

    @staticmethod
    def line(lock, per_code=5.0):
        """Frequencies whose mean 64-cycle count rises by per_code a code and is 8N at code lock."""
        return {code: (240 + per_code * (code - lock)) * 8 * 25e6 / 64 for code in range(16)}

    def test_counts(self):
        self.assertEqual(measure.monitor_counts(750e6, 32), 120)
        self.assertEqual(measure.monitor_counts(750e6 * 120.6 / 120, 32), 121)
        self.assertEqual(measure.monitor_counts(750e6 * 119.4 / 120, 32), 119)
        self.assertEqual(measure.monitor_counts(400e6, 64), 128)
        for frequency in (0, -750e6, math.nan):
            with self.assertRaises(measure.MeasureError, msg=frequency):
                measure.monitor_counts(frequency, 32)

    def test_keeps_the_nearer_neighbour_above(self):
        self.assertEqual(measure.preset_search(self.line(9.72), 30), (10, [8, 12, 10, 9, 10]))

    def test_keeps_the_trial_below(self):
        self.assertEqual(measure.preset_search(self.line(9.2), 30), (9, [8, 12, 10, 9, 10]))

    def test_fast_band_steps_down(self):
        self.assertEqual(measure.preset_search(self.line(3.2), 30), (3, [8, 4, 2, 3, 4]))

    def test_end_codes_have_no_neighbour(self):
        self.assertEqual(measure.preset_search(self.line(30), 30), (15, [8, 12, 14, 15]))
        self.assertEqual(measure.preset_search(self.line(-20), 30), (1, [8, 4, 2, 1]))

    def test_an_exact_short_count_ends_the_steps(self):
        # code 8 reads 4N over 32 cycles but one under 8N over 64, so its neighbour above is counted;
        # with the last counts over 32 cycles the two would tie and code 8 would be kept
        frequencies = self.line(9.0)
        frequencies[8] = 239.2 * 8 * 25e6 / 64
        frequencies[9] = 240.3 * 8 * 25e6 / 64
        self.assertEqual(measure.preset_search(frequencies, 30), (9, [8, 9]))
        frequencies = self.line(12.08)
        self.assertEqual(measure.preset_search(frequencies, 30), (12, [8, 12, 13]))

    def test_tie_keeps_the_trial(self):
        frequencies = self.line(9.0)
        frequencies[9] = 238.0 * 8 * 25e6 / 64
        frequencies[10] = 242.0 * 8 * 25e6 / 64
        self.assertEqual(measure.preset_search(frequencies, 30)[0], 9)

    def test_refuses(self):
        frequencies = self.line(9.0)
        del frequencies[11]
        with self.assertRaises(measure.MeasureError):
            measure.preset_search(frequencies, 30)
        frequencies = self.line(9.0)
        frequencies[12] = math.nan
        with self.assertRaises(measure.MeasureError):
            measure.preset_search(frequencies, 30)
        for ratio in (0, 30.5):
            with self.assertRaises(measure.MeasureError, msg=ratio):
                measure.preset_search(self.line(9.0), ratio)


class StrobedValue(unittest.TestCase):
    def bus(self, value, width=12, rise_at=50e-9):
        time = np.linspace(0, 100e-9, 1001)
        strobe = np.where(time > rise_at, 1.8, 0.0)
        bits = [np.full_like(time, 1.8 if value >> bit & 1 else 0.0) for bit in reversed(range(width))]
        return time, strobe, bits

    def test_most_significant_first(self):
        self.assertEqual(measure.strobed_value(*self.bus(120), 1.8), 120)
        self.assertEqual(measure.strobed_value(*self.bus(0b100000000001), 1.8), 2049)
        time, strobe, bits = self.bus(8, width=4)
        self.assertEqual(measure.strobed_value(time, strobe, bits, 1.8), 8)
        self.assertEqual(measure.strobed_value(time, strobe, bits[::-1], 1.8), 1)

    def test_reads_after_the_strobe(self):
        time, strobe, bits = self.bus(3, width=2)
        bits[0] = np.where(time > 51e-9, 0.0, 1.8)
        self.assertEqual(measure.strobed_value(time, strobe, bits, 1.8), 1)

    def test_refuses(self):
        time, strobe, bits = self.bus(120)
        with self.assertRaises(measure.MeasureError):
            measure.strobed_value(time, np.zeros_like(time), bits, 1.8)
        twice = np.where((time > 20e-9) & (time < 30e-9) | (time > 50e-9), 1.8, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.strobed_value(time, twice, bits, 1.8)
        middle = list(bits)
        middle[3] = np.full_like(time, 0.9)
        with self.assertRaises(measure.MeasureError):
            measure.strobed_value(time, strobe, middle, 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.strobed_value(*self.bus(120, rise_at=99e-9), 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.strobed_value(time, strobe, [], 1.8)


class Wrdata(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".data", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(ref) v(xcore.fb)\n 0 0 1.8\n 1e-9 1.8 0\n")
        wave = measure.read_wrdata(path, ["v(ref)", "v(xcore.fb)"])
        self.assertEqual(list(wave["v(xcore.fb)"]), [1.8, 0.0])
        self.assertEqual(list(wave["time"]), [0.0, 1e-9])

    def test_refuses_bad_files(self):
        for text in ("", " time v(ref)\n", " time v(ref)\n 0 0\n 1e-9 nan\n", " time v(ref)\n 0 0\n 1e-9 x\n",
                     " time v(ref)\n 0 0\n 1e-9\n", " time v(ref)\n 1e-9 0\n 0 1\n"):
            with self.assertRaises(measure.MeasureError, msg=repr(text)):
                measure.read_wrdata(self.write(text), ["v(ref)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(" time v(ref)\n 0 0\n 1e-9 1\n"), ["v(fb)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/loop.data", ["v(ref)"])


class LinearLoop(unittest.TestCase):
    def test_second_order_bandwidth(self):
        # With C2 and C3 negligible the loop is the textbook second-order one.
        loop = Loop(c2=1e-16, c3=1e-18, r3=1.0)
        natural = math.sqrt(loop.icp * loop.kvco / (2 * math.pi * loop.ratio * loop.c1))
        damping = loop.r * loop.c1 * natural / 2
        shape = 1 + 2 * damping ** 2
        expected = natural * math.sqrt(shape + math.sqrt(shape ** 2 + 1)) / (2 * math.pi)
        bandwidth, _ = loop.bandwidth_peaking()
        self.assertAlmostEqual(bandwidth / expected, 1, delta=0.01)
        doubled, _ = Loop(c2=1e-16, c3=1e-18, r3=1.0, icp=2 * loop.icp).bandwidth_peaking()
        self.assertGreater(doubled / bandwidth, 1.5)

    def test_plan_values(self):
        bandwidth, peaking = Loop().bandwidth_peaking()
        self.assertAlmostEqual(bandwidth / 1.0e6, 1, delta=0.05)
        self.assertAlmostEqual(peaking, 1.41, delta=0.1)

    def test_phase_step_decays_with_its_sign(self):
        times = np.array([0, 0.2e-6, 5e-6, 9e-6])
        lag = Loop().phase_step(1e-9, times)
        self.assertAlmostEqual(lag[0], 1e-9, delta=1e-15)
        self.assertLess(abs(lag[-1]), 5e-12)
        lead = Loop().phase_step(-1e-9, times)
        self.assertTrue(np.allclose(lead, -lag, atol=1e-15))
        self.assertGreater(lag[1], 0)

    def test_start_above_the_lock_point(self):
        # 1 mV above the lock point, the oscillator gains phase at kvco x 1 mV / N before the pump acts.
        loop = Loop()
        times = np.array([0, 10e-9, 9e-6])
        lag = loop.phase_step(0.0, times, step=1e-11, start=1e-3)
        expected = -loop.kvco * 1e-3 / loop.ratio * 10e-9 / (2 * np.pi * 25e6)
        self.assertAlmostEqual(lag[1] / expected, 1, delta=0.02)
        self.assertLess(abs(lag[-1]), 1e-12)
        below = loop.phase_step(0.0, times, step=1e-11, start=-1e-3)
        self.assertTrue(np.allclose(below, -lag, atol=1e-15))

    def test_start_of_each_node(self):
        # vctrl alone 1 mV up gains phase as a common start does in the first half nanosecond, before R3
        # and C3 let it fall; C1's node alone up does not move vctrl at once, and the levels are given in order.
        loop = Loop()
        times = np.array([0, 0.5e-9, 9e-6])
        common = loop.phase_step(0.0, times, step=1e-11, start=1e-3)
        vctrl = loop.phase_step(0.0, times, step=1e-11, start=(0.0, 0.0, 1e-3))
        node = loop.phase_step(0.0, times, step=1e-11, start=(1e-3, 0.0, 0.0))
        self.assertAlmostEqual(vctrl[1] / common[1], 1, delta=0.06)
        self.assertLess(abs(node[1]), 0.05 * abs(common[1]))
        self.assertTrue(np.allclose(loop.phase_step(0.0, times, step=1e-11, start=(1e-3, 1e-3, 1e-3)), common))
        for bad in ((1e-3, 0.0), (0.0, float("nan"), 0.0), "high"):
            with self.assertRaises(ValueError):
                loop.phase_step(0.0, times, step=1e-11, start=bad)




class Counts(unittest.TestCase):
    def test_thirty_clocks_a_cycle(self):
        clock = np.arange(0, 200e-9, PERIOD / 30) + 10e-12
        feedback = np.array([40e-9, 80e-9, 120e-9]) + 50e-12
        self.assertEqual(list(measure.cycle_counts(clock, feedback)), [30, 30])

    def test_a_missing_clock_shows(self):
        clock = np.delete(np.arange(0, 200e-9, PERIOD / 30) + 10e-12, 40)
        feedback = np.array([40e-9, 80e-9, 120e-9]) + 50e-12
        self.assertEqual(list(measure.cycle_counts(clock, feedback)), [29, 30])

    def test_refuses_short_clock(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_counts(np.arange(0, 60e-9, 1e-9), np.array([40e-9, 80e-9]))
        with self.assertRaises(measure.MeasureError):
            measure.cycle_counts(np.arange(0, 200e-9, 1e-9), np.array([40e-9]))


class Correction(unittest.TestCase):
    # twelve cycles of a lag that decays and rings, as after a test step
    OFFSETS = 20e-12 * np.exp(-np.arange(12) / 4) * np.cos(np.arange(12) / 3)
    PER_SECOND = 1e7                  # kick per second of lag: 0.2 mV for 20 ps

    def test_later_feedback_larger_kick_is_right(self):
        self.assertEqual(measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS, 0.34), 1)

    def test_swapped_pump_is_wrong(self):
        self.assertEqual(measure.correction_sign(self.OFFSETS, -self.PER_SECOND * self.OFFSETS, 0.34), -1)

    def test_an_offset_in_the_kicks_does_not_matter(self):
        kicks = self.PER_SECOND * self.OFFSETS - 2e-3
        self.assertEqual(measure.correction_sign(self.OFFSETS, kicks, 0.34), 1)
        self.assertEqual(measure.correction_sign(self.OFFSETS, -kicks, 0.34), -1)

    def test_a_trend_in_the_kicks_does_not_matter(self):
        # the trend alone, 0.5 mV over the run, outweighs the kicks that follow the offsets
        trend = np.linspace(-0.25e-3, 0.25e-3, 12)
        self.assertEqual(measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS + trend, 0.34), 1)
        self.assertEqual(measure.correction_sign(self.OFFSETS, -self.PER_SECOND * self.OFFSETS + trend, 0.34), -1)
        self.assertEqual(measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS - trend, 0.34), 1)

    def test_a_trend_that_matches_the_offsets_cannot_tell(self):
        # offsets that fall in a straight line look exactly like a trend
        offsets = np.linspace(20e-12, 5e-12, 12)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(offsets, self.PER_SECOND * offsets, 0.34)

    def test_negative_gain(self):
        # an oscillator that slows as vctrl rises needs the kick the other way
        self.assertEqual(measure.correction_sign(self.OFFSETS, -self.PER_SECOND * self.OFFSETS, -0.34), 1)
        self.assertEqual(measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS, -0.34), -1)

    def test_noise(self):
        noise = np.random.default_rng(7).normal(0, 1, 12)
        small = self.PER_SECOND * self.OFFSETS + 10e-6 * noise
        self.assertEqual(measure.correction_sign(self.OFFSETS, small, 0.34), 1)
        self.assertEqual(measure.correction_sign(self.OFFSETS, -small, 0.34), -1)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS + 1e-3 * noise, 0.34)

    def test_refuses_what_has_no_sign(self):
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(np.full(12, 1e-12), np.arange(12) * 1e-4, 0.34)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.OFFSETS[:5], self.OFFSETS[:5], 0.34)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.OFFSETS, self.PER_SECOND * self.OFFSETS, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.OFFSETS, np.full(12, np.nan), 0.34)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.OFFSETS, self.OFFSETS[:11], 0.34)


class Settling(unittest.TestCase):
    TIMES = np.arange(300) * PERIOD

    def test_decay_settles_when_it_stops_moving(self):
        # ten-cycle means of 1 ns exp(-t / 1 us), 0.4 us apart, differ by 0.593 ns exp(-t / 1 us): 2 ps at 5.69 us
        offsets = 1e-9 * np.exp(-self.TIMES / 1e-6)
        settled = measure.settling(self.TIMES, offsets)
        self.assertIsNotNone(settled)
        self.assertAlmostEqual(settled, 5.69e-6, delta=0.041e-6)
        self.assertIsNone(measure.settling(self.TIMES[:180], offsets[:180]))

    def test_quiet_stretch_must_last(self):
        offsets = 1e-9 * np.exp(-self.TIMES / 1e-6)
        settled = measure.settling(self.TIMES, offsets)
        stop = int(round((settled + 2e-6) / PERIOD))
        self.assertIsNotNone(measure.settling(self.TIMES[:stop + 1], offsets[:stop + 1]))
        self.assertIsNone(measure.settling(self.TIMES[:stop - 1], offsets[:stop - 1]))
        self.assertAlmostEqual(measure.settling(self.TIMES, offsets, hold=1e-6), settled, delta=1e-15)

    def test_peak_of_a_swing_is_not_settled(self):
        # a slow swing of 100 ps is flat for a few cycles at each peak, then moves again
        offsets = 100e-12 * np.sin(2 * np.pi * self.TIMES / 6e-6)
        self.assertIsNone(measure.settling(self.TIMES, offsets))
        self.assertIsNone(measure.settling(self.TIMES[:110], offsets[:110]))

    def test_tolerance(self):
        # a ripple of +-1 ps from cycle to cycle leaves the ten-cycle means equal
        offsets = -30e-12 + 1e-12 * (-1.0) ** np.arange(300)
        self.assertAlmostEqual(measure.settling(self.TIMES, offsets), 19 * PERIOD, delta=1e-15)
        drift = -30e-12 + 0.3e-12 * np.arange(300)
        self.assertIsNone(measure.settling(self.TIMES, drift))
        self.assertIsNotNone(measure.settling(self.TIMES, drift, tolerance=3.1e-12))

    def test_earliest_answer_from_a_quiet_stretch(self):
        # quiet from 5.69 us on, so with the edges to 6 us the rule can first hold with an edge at 7.69 us
        offsets = 1e-9 * np.exp(-self.TIMES / 1e-6)
        settled = measure.settling(self.TIMES, offsets)
        earliest = measure.settle_earliest(self.TIMES[:151], offsets[:151], PERIOD)
        self.assertAlmostEqual(earliest, settled + 2e-6, delta=1e-15)
        edge = int(round(earliest / PERIOD))
        self.assertIsNone(measure.settling(self.TIMES[:edge], offsets[:edge]))
        self.assertIsNotNone(measure.settling(self.TIMES[:edge + 1], offsets[:edge + 1]))
        self.assertAlmostEqual(measure.settle_earliest(self.TIMES[:151], offsets[:151], PERIOD, hold=1e-6),
                               settled + 1e-6, delta=1e-15)

    def test_earliest_answer_after_a_loud_edge(self):
        # at 3.96 us the offsets still move, so no stretch can begin before the next edge
        offsets = 1e-9 * np.exp(-self.TIMES / 1e-6)
        self.assertAlmostEqual(measure.settle_earliest(self.TIMES[:100], offsets[:100], PERIOD),
                               100 * PERIOD + 2e-6, delta=1e-15)
        # with fewer than twenty edges, the first comparison comes at the twentieth
        self.assertAlmostEqual(measure.settle_earliest(self.TIMES[:5] + 1e-6, offsets[:5], PERIOD),
                               1e-6 + 19 * PERIOD + 2e-6, delta=1e-15)

    def test_earliest_answer_refuses(self):
        offsets = 1e-9 * np.exp(-self.TIMES / 1e-6)
        for times, values, period in ((self.TIMES, offsets, 0.0), (self.TIMES[:0], offsets[:0], PERIOD),
                                      (self.TIMES, np.full(300, np.nan), PERIOD), (self.TIMES[::-1], offsets, PERIOD),
                                      (self.TIMES[:10], offsets[:11], PERIOD)):
            with self.assertRaises(measure.MeasureError):
                measure.settle_earliest(times, values, period)

    def test_refuses_garbled_input(self):
        with self.assertRaises(measure.MeasureError):
            measure.settling(self.TIMES[:10], np.zeros(11))
        with self.assertRaises(measure.MeasureError):
            measure.settling(self.TIMES[::-1], np.zeros(300))
        with self.assertRaises(measure.MeasureError):
            measure.settling(self.TIMES, np.full(300, np.nan))


class StepError(unittest.TestCase):
    def test_share_of_the_step(self):
        self.assertAlmostEqual(measure.step_error([1e-9, 600e-12, 10e-12], [1e-9, 500e-12, 0.0], 1e-9), 10.0, delta=1e-9)
        self.assertAlmostEqual(measure.step_error([1e-9, 500e-12, 0.0], [1e-9, 600e-12, 10e-12], 1e-9), 10.0, delta=1e-9)
        self.assertAlmostEqual(measure.step_error([-1e-9, -400e-12], [-1e-9, -600e-12], -1e-9), 20.0, delta=1e-9)
        self.assertAlmostEqual(measure.step_error([1e-9, 600e-12], [1e-9, 500e-12], 0.5e-9), 20.0, delta=1e-9)

    def test_refuses(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_error([1e-9], [1e-9], 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.step_error([1e-9], [1e-9], float("nan"))
        with self.assertRaises(measure.MeasureError):
            measure.step_error([1e-9, 2e-9], [1e-9], 1e-9)


class Walk(unittest.TestCase):
    def test_largest_distance(self):
        self.assertAlmostEqual(measure.walk([20e-12, 12e-12, -5e-12], [20e-12, 10e-12, 4e-12]), 9e-12, delta=1e-18)
        self.assertAlmostEqual(measure.walk([20e-12, 12e-12, 13e-12], [20e-12, 10e-12, 4e-12]), 9e-12, delta=1e-18)
        self.assertAlmostEqual(measure.walk([20e-12, -325e-12], [20e-12, 3e-12]), 328e-12, delta=1e-18)

    def test_refuses(self):
        with self.assertRaises(measure.MeasureError):
            measure.walk([1e-12, 2e-12], [1e-12])
        with self.assertRaises(measure.MeasureError):
            measure.walk([], [])
        with self.assertRaises(measure.MeasureError):
            measure.walk([np.nan], [0.0])


class Kicks(unittest.TestCase):
    def test_step_at_each_edge(self):
        # vctrl steps by 0.1, 0.2 and 0.3 mV 3 ns after three edges and ramps by 1 mV/us throughout
        time = np.linspace(0, 130e-9, 13001)
        edges = np.array([10e-9, 50e-9, 90e-9])
        value = 0.9 + 1e3 * time
        for edge, size in zip(edges, (0.1e-3, 0.2e-3, 0.3e-3)):
            value += size * (time >= edge + 3e-9)
        found = measure.kicks(time, value, edges)
        self.assertTrue(np.allclose(found, np.array([0.1e-3, 0.2e-3, 0.3e-3]) + 17e-9 * 1e3, atol=1e-9))

    def test_window_outside_the_run(self):
        time = np.linspace(0, 100e-9, 101)
        with self.assertRaises(measure.MeasureError):
            measure.kicks(time, time, [90e-9])
        with self.assertRaises(measure.MeasureError):
            measure.kicks(time, time, [1e-9])
        with self.assertRaises(measure.MeasureError):
            measure.kicks(time, time, [])


class Power(unittest.TestCase):
    def test_supply_current_is_negative(self):
        time = np.linspace(0, 1e-6, 1001)
        current = -4e-3 - 1e-3 * np.sin(2 * np.pi * 25e6 * time)
        self.assertAlmostEqual(measure.supply_power(time, current, 1.8, 0, 0.8e-6), 7.2e-3, delta=1e-7)
        self.assertAlmostEqual(measure.supply_power(time, 2 * current, 1.71, 0, 0.8e-6), 13.68e-3, delta=1e-7)

    def test_refuses(self):
        time = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.supply_power(time, np.full(1001, 4e-3), 1.8, 0, 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.supply_power(time, np.full(1001, -4e-3), 0.0, 0, 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.supply_power(time, np.full(1001, -4e-3), 1.8, 0, 2e-6)


class ReferenceDelay(unittest.TestCase):
    def test_places_the_buffered_edge(self):
        self.assertAlmostEqual(measure.reference_delay(81e-9, 0.2e-9, PERIOD), 0.8e-9, delta=1e-18)
        self.assertAlmostEqual(measure.reference_delay(79e-9, 0.2e-9, PERIOD), 38.8e-9, delta=1e-18)
        self.assertAlmostEqual(measure.reference_delay(20.2e-9, 0.2e-9, PERIOD), 20e-9, delta=1e-18)

    def test_refuses(self):
        with self.assertRaises(measure.MeasureError):
            measure.reference_delay(80e-9, -0.1e-9, PERIOD)
        with self.assertRaises(measure.MeasureError):
            measure.reference_delay(80e-9, 41e-9, PERIOD)
        with self.assertRaises(measure.MeasureError):
            measure.reference_delay(0.1e-9, 0.2e-9, PERIOD)


class LevelChange(unittest.TestCase):
    def test_against_the_start(self):
        time = np.linspace(0, 1e-6, 101)
        value = 0.9 + 2e-3 * time / 1e-6
        self.assertAlmostEqual(measure.level_change(time, value, 0.9, 0.5e-6, 1e-6), 1.5e-3, delta=1e-12)
        self.assertAlmostEqual(measure.level_change(time, value, 0.9025, 0.5e-6, 1e-6), -1e-3, delta=1e-12)


class EdgeBetween(unittest.TestCase):
    def test_straight_line(self):
        first, second = (0.93, 82.10e-9), (0.97, 81.86e-9)
        self.assertAlmostEqual(measure.edge_between(first, second, 0.95), 81.98e-9, delta=1e-18)
        self.assertAlmostEqual(measure.edge_between(second, first, 0.94), 82.04e-9, delta=1e-18)
        self.assertAlmostEqual(measure.edge_between(first, second, 0.97), 81.86e-9, delta=1e-18)

    def test_refuses(self):
        with self.assertRaises(measure.MeasureError):
            measure.edge_between((0.93, 82.1e-9), (0.97, 81.86e-9), 0.98)
        with self.assertRaises(measure.MeasureError):
            measure.edge_between((0.93, 82.1e-9), (0.93, 81.86e-9), 0.93)


class FilterFit(unittest.TestCase):
    FREQUENCY = np.logspace(4, 7.7, 24)

    @staticmethod
    def network(values, s):
        # transimpedance to vctrl, and to vcp ahead of R3 and C3
        vctrl = Loop(**values).filter(s)
        return np.array([vctrl * (1 + s * values["r3"] * values["c3"]), vctrl])

    def test_finds_each_element(self):
        true = {"r": 4.6e3, "c1": 380e-12, "c2": 7.1e-12, "r3": 5.2e3, "c3": 2.6e-12}
        measured = self.network(true, 2j * np.pi * self.FREQUENCY)
        start = {"r": 4e3, "c1": 420e-12, "c2": 6e-12, "r3": 6e3, "c3": 2.2e-12}
        found = measure.fit_filter(self.FREQUENCY, measured, self.network, start)
        for name, value in true.items():
            self.assertAlmostEqual(found[name] / value, 1, delta=1e-4, msg=name)

    def test_twice_the_capacitance(self):
        true = {"r": 4e3, "c1": 840e-12, "c2": 6e-12, "r3": 6e3, "c3": 2.2e-12}
        start = dict(true, c1=420e-12)
        found = measure.fit_filter(self.FREQUENCY, self.network(true, 2j * np.pi * self.FREQUENCY), self.network, start)
        self.assertAlmostEqual(found["c1"] / 840e-12, 1, delta=1e-4)

    def test_refuses(self):
        start = {"r": 4e3, "c1": 420e-12, "c2": 6e-12, "r3": 6e3, "c3": 2.2e-12}
        measured = self.network(start, 2j * np.pi * self.FREQUENCY)
        with self.assertRaises(measure.MeasureError):
            measure.fit_filter(self.FREQUENCY[:8], measured[:8], self.network, start)
        with self.assertRaises(measure.MeasureError):
            measure.fit_filter(self.FREQUENCY, np.where(self.FREQUENCY > 1e6, 0, measured), self.network, start)
        with self.assertRaises(measure.MeasureError):
            measure.fit_filter(self.FREQUENCY, measured[1], self.network, start)
        # a plain capacitor, and an inductor, are no loop filter
        plain = 1 / (2j * np.pi * self.FREQUENCY * 100e-12)
        with self.assertRaises(measure.MeasureError):
            measure.fit_filter(self.FREQUENCY, np.array([plain, plain]), self.network, start)
        coil = 2j * np.pi * self.FREQUENCY * 1e-6
        with self.assertRaises(measure.MeasureError):
            measure.fit_filter(self.FREQUENCY, np.array([coil, coil]), self.network, start)


if __name__ == "__main__":
    unittest.main()
