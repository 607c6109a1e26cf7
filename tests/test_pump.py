import math
import os
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import pump  # noqa: E402
from characterise import RunError  # noqa: E402
from loop import Loop  # noqa: E402

PERIOD = 40e-9


def ripple(amplitude, phase=0.3, cycles=10, mean=0.5, second=0.0):
    """vctrl with a tone at the reference rate, on an uneven time grid, and the reference edges."""
    steps = np.concatenate([np.linspace(0, PERIOD, 60, endpoint=False) + k * PERIOD for k in range(cycles + 2)])
    time = np.sort(steps + 0.2e-9 * np.sin(steps * 1e9) ** 2)
    value = (mean + amplitude * np.cos(2 * np.pi * time / PERIOD + phase)
             + second * np.cos(4 * np.pi * time / PERIOD))
    edges = 3e-9 + PERIOD * np.arange(cycles + 1)
    return time, value, edges


class Fundamental(unittest.TestCase):
    def test_known_tone(self):
        time, value, edges = ripple(1e-3)
        self.assertAlmostEqual(pump.fundamental(time, value, edges), 1e-3, delta=5e-6)

    def test_twice_the_tone(self):
        time, value, edges = ripple(2e-3, phase=1.9)
        self.assertAlmostEqual(pump.fundamental(time, value, edges), 2e-3, delta=1e-5)

    def test_mean_and_second_harmonic_do_not_leak(self):
        time, value, edges = ripple(0.0, mean=0.8, second=5e-3)
        self.assertLess(pump.fundamental(time, value, edges), 2e-6)

    def test_whole_cycles_only(self):
        # the window is the span of the edges, so three cycles give the tone as ten do
        time, value, edges = ripple(1e-3)
        self.assertAlmostEqual(pump.fundamental(time, value, edges[:4]), 1e-3, delta=5e-6)

    def test_refuses_garbled_input(self):
        time, value, edges = ripple(1e-3)
        with self.assertRaises(measure.MeasureError):
            pump.fundamental(time, value, edges[:1])
        with self.assertRaises(measure.MeasureError):
            pump.fundamental(time, value, edges[::-1])
        with self.assertRaises(measure.MeasureError):
            pump.fundamental(time, value[:-1], edges)
        with self.assertRaises(measure.MeasureError):
            pump.fundamental(time, value, np.append(edges, time[-1] + PERIOD))
        broken = value.copy()
        broken[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            pump.fundamental(time, broken, edges)


class Spur(unittest.TestCase):
    def test_known_sideband(self):
        # 183.08 MHz/V x 1 mV = 183.08 kHz of deviation, over 2 x 25 MHz: 3.6616e-3, or -48.73 dBc
        self.assertAlmostEqual(pump.spur_dbc(183.08e6, 1e-3), -48.726, places=2)

    def test_twice_the_ripple_is_six_db_more(self):
        self.assertAlmostEqual(pump.spur_dbc(183.08e6, 2e-3) - pump.spur_dbc(183.08e6, 1e-3), 6.0206, places=3)

    def test_from_a_ripple(self):
        time, value, edges = ripple(0.5e-3)
        found = pump.spur_dbc(160e6, pump.fundamental(time, value, edges))
        self.assertAlmostEqual(found, 20 * math.log10(160e6 * 0.5e-3 / 50e6), delta=0.02)

    def test_refuses(self):
        for kvco, amplitude in ((0.0, 1e-3), (-1e8, 1e-3), (1e8, 0.0), (1e8, float("nan")), (float("inf"), 1e-3)):
            with self.assertRaises(measure.MeasureError):
                pump.spur_dbc(kvco, amplitude)


class SlowestTimeConstant(unittest.TestCase):
    def test_second_order_loop(self):
        # C2 and C3 tiny: s^2 + K R s + K / C1 = 0 with K = Icp Kvco / (2 pi N) = 1000
        loop = Loop(icp=100e-6, r=4e3, c1=420e-12, c2=1e-15, r3=1.0, c3=1e-16, kvco_per_v=0.4, f=400e6, ratio=16)
        k = 1000.0
        slow = (-k * 4e3 + math.sqrt((k * 4e3) ** 2 - 4 * k / 420e-12)) / 2
        self.assertAlmostEqual(pump.slowest_time_constant(loop), -1 / slow, delta=1e-9)

    def test_plan_filter_lies_below_r_c1(self):
        loop = Loop(icp=95e-6, kvco_per_v=0.46, f=400e6, ratio=16)
        found = pump.slowest_time_constant(loop)
        self.assertLess(found, 4e3 * 210e-12)
        self.assertGreater(found, 0.4 * 4e3 * 210e-12)

    def test_unstable_loop_refuses(self):
        loop = Loop(icp=-95e-6, kvco_per_v=0.46, f=400e6, ratio=16)
        with self.assertRaises(measure.MeasureError):
            pump.slowest_time_constant(loop)


def decay(final, tau, stop, start=0.0):
    """Offsets that approach a final value with one time constant, one a reference cycle."""
    times = np.arange(0, stop, PERIOD)
    return times, final + (start - final) * np.exp(-times / tau)


class LockFigures(unittest.TestCase):
    def test_a_short_run_has_no_static_figure(self):
        times, offsets = decay(-60e-12, 1.4e-6, 1.5e-6)
        figures = pump.lock_figures(times, offsets, hold=1.56e-6)
        self.assertEqual(figures, {"settled": 0})

    def test_a_settled_run_gives_the_last_ten_cycles(self):
        times, offsets = decay(-60e-12, 1.4e-6, 8e-6)
        figures = pump.lock_figures(times, offsets, hold=1.56e-6)
        self.assertEqual(figures["settled"], 1)
        self.assertAlmostEqual(figures["phase_error_ps"], np.mean(offsets[-10:]) * 1e12, places=6)
        self.assertAlmostEqual(figures["phase_error_ps"], -60, delta=1)
        self.assertLess(figures["settle_us"], 8 - 1.56)

    def test_the_sign_is_kept(self):
        times, offsets = decay(75e-12, 1.4e-6, 8e-6)
        self.assertAlmostEqual(pump.lock_figures(times, offsets, hold=1.56e-6)["phase_error_ps"], 75, delta=1)

    def test_a_quiet_stretch_shorter_than_the_hold(self):
        # quiet from about 2 us on, so a run to 3.4 us holds 1.4 us
        times, offsets = decay(-60e-12, 0.5e-6, 3.4e-6)
        self.assertEqual(pump.lock_figures(times, offsets, hold=1.56e-6)["settled"], 0)
        self.assertEqual(pump.lock_figures(times, offsets, hold=1.0e-6)["settled"], 1)

    def test_the_peak_of_a_slow_swing_is_not_lock(self):
        times = np.arange(0, 3e-6, PERIOD)
        offsets = -80e-12 * np.sin(np.pi * times / 6e-6)
        self.assertEqual(pump.lock_figures(times, offsets, hold=1.56e-6)["settled"], 0)

    def test_refuses_garbled_input(self):
        times, offsets = decay(-60e-12, 1.4e-6, 3e-6)
        with self.assertRaises(measure.MeasureError):
            pump.lock_figures(times[:-1], offsets, hold=1.56e-6)
        offsets[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            pump.lock_figures(times, offsets, hold=1.56e-6)


class SolverCounts(unittest.TestCase):
    LISTING = (ROOT / "tests/cases/pump_rusage.txt").read_text()

    def test_iterations_and_time_points(self):
        self.assertEqual(pump.solver_counts(self.LISTING, "closed"), {"iterations": 34046, "timepoints": 9152})

    def test_a_missing_doubled_or_garbled_count_fails(self):
        for broken in (self.LISTING.replace("Total iterations", "Total steps"),
                       self.LISTING + "Transient timepoints = 12\n",
                       self.LISTING.replace("Transient timepoints = 9152", "Transient timepoints = 9.1e3"),
                       ""):
            with self.assertRaises(RunError):
                pump.solver_counts(broken, "closed")


COLD_START = """figure lock_us_pump_tt_16 = 19.4200
figure start_error_mv_pump_tt_16 = -14.4297
case pump_tt_16: released from code 8, -14.4 mV from the lock point; nearest code 8, 14.4 mV
case pump_tt_16: band 4, icp 4, lock in 19.42 us
case pump_tt_16: pass, 10 checks, 0 failed
ran pump_tt_16 failures 0
"""


class ColdStart(unittest.TestCase):
    def test_band_and_code(self):
        self.assertEqual(pump.parse_cold_start(COLD_START, "pump_tt_16"), (4, 4, 19.42))

    def test_missing_or_doubled_band_line_fails(self):
        without = "\n".join(line for line in COLD_START.splitlines() if ": band " not in line)
        with self.assertRaises(RunError):
            pump.parse_cold_start(without, "pump_tt_16")
        doubled = COLD_START.replace("ran pump_tt_16", "case pump_tt_16: band 5, icp 5, lock in 19.42 us\nran pump_tt_16")
        with self.assertRaises(RunError):
            pump.parse_cold_start(doubled, "pump_tt_16")

    def test_garbled_band_line_fails(self):
        for broken in ("band four, icp 4", "band 4, icp 4x", "band 17, icp 4"):
            with self.assertRaises(RunError):
                pump.parse_cold_start(COLD_START.replace("band 4, icp 4", broken), "pump_tt_16")
        with self.assertRaises(RunError):
            pump.parse_cold_start(COLD_START.replace("lock in 19.42 us", "lock in never us"), "pump_tt_16")

    def test_a_failed_or_unfinished_case_fails(self):
        with self.assertRaises(RunError):
            pump.parse_cold_start(COLD_START.replace("failures 0", "failures 2"), "pump_tt_16")
        with self.assertRaises(RunError):
            pump.parse_cold_start(COLD_START.replace("ran pump_tt_16 failures 0\n", ""), "pump_tt_16")
        with self.assertRaises(RunError):
            pump.parse_cold_start(COLD_START, "pump_slow_16")

    def test_a_corner_without_a_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                pump.cold_start(types.SimpleNamespace(folder=Path(folder)), "nokit")


class Oscillator(unittest.TestCase):
    def test_lock_at_half_a_volt_with_the_ring_gain(self):
        fit = pump.oscillator_at_lock(0.46)
        self.assertAlmostEqual(math.sqrt(fit["f1"] * fit["f2"]), 400e6, delta=1.0)
        self.assertAlmostEqual((fit["v1"] + fit["v2"]) / 2, 0.5, places=12)
        self.assertAlmostEqual(math.log(fit["f2"] / fit["f1"]) / (fit["v2"] - fit["v1"]), 0.46, places=9)
        self.assertEqual(fit["n"], 16)


class Reference(unittest.TestCase):
    def corners(self, line):
        numbers = line.replace("\n+", " ").split("pwl(")[1].rstrip(")").replace("{vdd}", "1.8").split()
        pairs = np.array(numbers, dtype=float).reshape(-1, 2)
        return pairs[:, 0], pairs[:, 1]

    def test_every_period_is_listed(self):
        times, levels = self.corners(pump.reference_pwl(1.2e-9, 401e-9))
        self.assertTrue(np.all(np.diff(times) > 0))
        rising = times[:-1][np.diff(levels) > 0]
        np.testing.assert_allclose(rising, 1.2e-9 + 40e-9 * np.arange(10), rtol=0, atol=1e-18)
        falling = times[:-1][np.diff(levels) < 0]
        np.testing.assert_allclose(falling - rising, 20e-9, rtol=0, atol=1e-18)
        self.assertAlmostEqual(times[2] - times[1], 200e-12, delta=1e-18)

    def test_no_delay_starts_on_an_edge(self):
        times, levels = self.corners(pump.reference_pwl(0.0, 100e-9))
        self.assertEqual((times[0], levels[0]), (0.0, 0.0))
        self.assertTrue(np.all(np.diff(times) > 0))

    def test_a_deck_without_its_pulse_reference_fails(self):
        deck = "vref refsource 0 pulse(0 {vdd} 1e-09 200p 200p 19.8n 40n)\nrref refsource refpad 50\n"
        self.assertIn("pwl(", pump.with_reference(deck, 1e-9, 100e-9))
        with self.assertRaises(RunError):
            pump.with_reference(deck.replace("pulse", "sin"), 1e-9, 100e-9)
        with self.assertRaises(RunError):
            pump.with_reference(deck + deck, 1e-9, 100e-9)


class Command(unittest.TestCase):
    def test_outside_signoff_it_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "benches/pump.py")], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("phase_error_ps", result.stdout)


if __name__ == "__main__":
    unittest.main()
