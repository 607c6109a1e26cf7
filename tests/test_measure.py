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
    def test_settle_time(self):
        time = np.linspace(0, 10e-6, 1001)
        error = 1e-9 * np.exp(-time / 1e-6)
        self.assertAlmostEqual(measure.settle_time(time, error, 5e-12), 1e-6 * math.log(200), delta=2e-8)

    def test_never_settles(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0, 1, 2], [1, 1, 1], 0.5)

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

    def test_icp_code(self):
        self.assertEqual(measure.icp_code(0.31), 7)
        self.assertEqual(measure.icp_code(0.31 * 15 / 13), 5)
        self.assertEqual(measure.icp_code(0.62), 4)
        self.assertEqual(measure.icp_code(0.155), 15)
        with self.assertRaises(measure.MeasureError):
            measure.icp_code(-0.31)

    def test_preset_codes(self):
        self.assertEqual(measure.preset_codes(0.825), (7, 8))
        self.assertEqual(measure.preset_codes(0.30), (1, 2))
        self.assertEqual(measure.preset_codes(1.30), (14, 15))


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
        self.assertAlmostEqual(peaking, 0.84, delta=0.1)

    def test_phase_step_decays_with_its_sign(self):
        times = np.array([0, 0.2e-6, 5e-6, 9e-6])
        lag = Loop().phase_step(1e-9, times)
        self.assertAlmostEqual(lag[0], 1e-9, delta=1e-15)
        self.assertLess(abs(lag[-1]), 5e-12)
        lead = Loop().phase_step(-1e-9, times)
        self.assertTrue(np.allclose(lead, -lag, atol=1e-15))
        self.assertGreater(lag[1], 0)


if __name__ == "__main__":
    unittest.main()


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
    def test_later_feedback_larger_kick_is_right(self):
        offsets = [20e-12, 15e-12, 10e-12, 5e-12]
        kicks = [2.1e-4, 1.6e-4, 1.1e-4, 0.6e-4]
        self.assertEqual(measure.correction_sign(offsets, kicks, 0.34), 1)

    def test_swapped_pump_is_wrong(self):
        offsets = [20e-12, 15e-12, 10e-12, 5e-12]
        kicks = [-2.1e-4, -1.6e-4, -1.1e-4, -0.6e-4]
        self.assertEqual(measure.correction_sign(offsets, kicks, 0.34), -1)

    def test_an_offset_in_the_kicks_does_not_matter(self):
        offsets = [-300e-12, -200e-12, -100e-12, 0.0]
        kicks = [-5e-3, -4e-3, -3e-3, -2e-3]
        self.assertEqual(measure.correction_sign(offsets, kicks, 0.34), 1)

    def test_refuses_what_has_no_sign(self):
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign([1e-12, 1e-12, 1e-12], [1e-4, 2e-4, 3e-4], 0.34)
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign([1e-12, 2e-12], [1e-4, 2e-4], 0.34)


class SecondPresetCode(unittest.TestCase):
    def test_brackets_the_estimate(self):
        self.assertEqual(measure.second_preset_code(5, 0.722, 0.664), 3)
        self.assertEqual(measure.second_preset_code(5, 0.715, 0.824), 8)

    def test_at_least_one_code_away(self):
        self.assertEqual(measure.second_preset_code(8, 0.850, 0.851), 9)
        self.assertEqual(measure.second_preset_code(8, 0.850, 0.849), 7)

    def test_stays_inside_the_codes(self):
        self.assertEqual(measure.second_preset_code(15, 1.20, 1.40), 14)
        self.assertEqual(measure.second_preset_code(1, 0.50, 0.20), 2)

    def test_refuses_a_code_outside(self):
        with self.assertRaises(measure.MeasureError):
            measure.second_preset_code(16, 1.2, 1.2)
