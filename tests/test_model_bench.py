import math
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402
from loop import Loop, Multiplier  # noqa: E402


def second_order(icp, r, c1, kvco, ratio):
    """Natural frequency (rad/s) and damping of the loop with R and C1 alone."""
    wn = math.sqrt(icp * kvco / (2 * math.pi * ratio * c1))
    return wn, r * c1 * wn / 2


def hand_bandwidth(wn, zeta):
    """Where |H|^2 = (1 + 4 zeta^2 x^2)/((1 - x^2)^2 + 4 zeta^2 x^2) falls to -3 dB, x = w/wn."""
    g = 10 ** -0.3
    a, b, c = g, 4 * zeta ** 2 * g - 2 * g - 4 * zeta ** 2, g - 1
    return wn * math.sqrt((-b + math.sqrt(b ** 2 - 4 * a * c)) / (2 * a)) / (2 * math.pi)


def hand_peaking(zeta):
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    gain = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    return 10 * math.log10(gain)


class SecondOrderLoop(unittest.TestCase):
    """The loop with no C2 and no R3-C3 against the textbook second-order loop."""

    def loop(self, icp=150e-6, r=4e3):
        return Loop(icp=icp, r=r, c1=420e-12, c2=0.0, r3=6e3, c3=0.0, kvco_per_v=0.31, f=750e6, ratio=30)

    def test_bandwidth_and_peaking(self):
        for r in (2e3, 4e3):
            wn, zeta = second_order(150e-6, r, 420e-12, 2 * math.pi * 0.31 * 750e6, 30)
            bandwidth, peaking = self.loop(r=r).bandwidth_peaking()
            self.assertAlmostEqual(bandwidth / hand_bandwidth(wn, zeta), 1, delta=5e-4)
            self.assertAlmostEqual(peaking, hand_peaking(zeta), delta=0.01)

    def test_pump_current_doubled(self):
        wn, zeta = second_order(300e-6, 4e3, 420e-12, 2 * math.pi * 0.31 * 750e6, 30)
        bandwidth, peaking = self.loop(icp=300e-6).bandwidth_peaking()
        self.assertAlmostEqual(bandwidth / hand_bandwidth(wn, zeta), 1, delta=5e-4)
        self.assertAlmostEqual(peaking, hand_peaking(zeta), delta=0.01)
        self.assertGreater(bandwidth / self.loop().bandwidth_peaking()[0], 1.7)


class MultiplierLoop(unittest.TestCase):
    def test_impedance_below_the_pole(self):
        multiplier = Multiplier(c1=26e-12, gm=32e-6, cb=4.8e-12, m=15)
        s = 2j * math.pi * 1e3
        expected = 1 / (s * 16 * 26e-12) + 1 / (16 * 32e-6)
        self.assertAlmostEqual(abs(multiplier.impedance(s) / expected - 1), 0, delta=1e-3)

    def test_fast_mirror_is_the_plain_capacitor(self):
        fast = Multiplier(c1=26e-12, gm=1.0, cb=1e-18, m=15)
        plain = Loop(c1=16 * 26e-12).bandwidth_peaking()
        found = Loop(c1=16 * 26e-12, multiplier=fast).bandwidth_peaking()
        self.assertAlmostEqual(found[0] / plain[0], 1, delta=1e-3)
        self.assertAlmostEqual(found[1], plain[1], delta=0.01)

    def test_halved_mirror_raises_the_bandwidth(self):
        # the first build's C2 and C3, which suit a 416 pF multiplier
        full = Loop(r=2e3, c2=6e-12, c3=2.2e-12, multiplier=Multiplier(26e-12, 32e-6, 4.8e-12, 15)).bandwidth_peaking()
        half = Loop(r=2e3, c2=6e-12, c3=2.2e-12, multiplier=Multiplier(26e-12, 32e-6, 4.8e-12, 7)).bandwidth_peaking()
        self.assertGreater(half[0], 1.2 * full[0])
        self.assertGreater(half[1], full[1])

    def test_bad_multiplier(self):
        with self.assertRaises(ValueError):
            Multiplier(26e-12, -32e-6, 4.8e-12, 15)

    def test_phase_step_settles(self):
        model = Loop(r=2e3, multiplier=Multiplier(26e-12, 32e-6, 4.8e-12, 15))
        lag = model.phase_step(100e-12, np.array([0.0, 0.2e-6, 20e-6]))
        self.assertAlmostEqual(lag[0], 100e-12)
        self.assertLess(abs(lag[-1]), 1e-12)


# a band whose frequency goes as itail to the power 0.5, then 0.6
VALUES = {
    "v2i_i_fix": 60e-6, "v2i_vgs": 0.1, "v2i_r": 10e3, "v2i_i_max": 180e-6,
    "ring_itail_3_0": 80e-6, "ring_itail_3_1": 100e-6, "ring_itail_3_2": 120e-6,
    "ring_f_3_0": 400e6, "ring_f_3_1": 400e6 * (100 / 80) ** 0.5, "ring_f_3_2": 400e6 * (100 / 80) ** 0.5 * 1.2 ** 0.6,
    **{f"cp_k_{code}": 1.3 - 0.01 * code for code in range(16)},
}


class Pump(unittest.TestCase):
    def test_table_current(self):
        self.assertAlmostEqual(characterise.table_current(VALUES, 7, 100e-6), 1.23 * 100e-6 * 15 / 15)
        self.assertAlmostEqual(characterise.table_current(VALUES, 4, 100e-6), 1.26 * 100e-6 * 12 / 15)

    def test_itail_doubled(self):
        ratio = characterise.table_current(VALUES, 5, 200e-6) / characterise.table_current(VALUES, 5, 100e-6)
        self.assertAlmostEqual(ratio, 2)

    def test_missing_and_garbled(self):
        with self.assertRaises(measure.MeasureError):
            characterise.table_current({"cp_k_5": 1.3}, 6, 100e-6)
        with self.assertRaises(measure.MeasureError):
            characterise.table_current(VALUES, 16, 100e-6)
        with self.assertRaises(measure.MeasureError):
            characterise.table_current({**VALUES, "cp_k_5": float("nan")}, 5, 100e-6)
        with self.assertRaises(measure.MeasureError):
            characterise.table_current(VALUES, 5, 0.0)


class Oscillator(unittest.TestCase):
    def test_v2i_current(self):
        self.assertAlmostEqual(characterise.v2i_current(VALUES, 0.5), 100e-6)
        self.assertAlmostEqual(characterise.v2i_current(VALUES, 0.05), 60e-6)
        self.assertAlmostEqual(characterise.v2i_current(VALUES, 1.8), 180e-6)

    def test_lock_level_and_gain(self):
        target = 400e6 * (90 / 80) ** 0.5
        vctrl = characterise.lock_level(VALUES, 3, target)
        self.assertAlmostEqual(vctrl, 0.1 + 30e-6 * 10e3, delta=1e-9)
        self.assertAlmostEqual(characterise.oscillator_gain(VALUES, 3, vctrl), 0.5 / (90e-6 * 10e3))
        upper = characterise.lock_level(VALUES, 3, 400e6 * (100 / 80) ** 0.5 * 1.1 ** 0.6)
        self.assertAlmostEqual(characterise.oscillator_gain(VALUES, 3, upper), 0.6 / (110e-6 * 10e3))

    def test_clamped_gain_is_zero(self):
        self.assertEqual(characterise.oscillator_gain(VALUES, 3, 1.7), 0.0)

    def test_out_of_reach_and_missing(self):
        with self.assertRaises(measure.MeasureError):
            characterise.lock_level(VALUES, 3, 2e9)
        with self.assertRaises(measure.MeasureError):
            characterise.lock_level(VALUES, 4, 400e6)
        with self.assertRaises(measure.MeasureError):
            characterise.lock_level({**VALUES, "ring_itail_3_1": 70e-6}, 3, 420e6)


class WorstPick(unittest.TestCase):
    ROWS = [{"band": 4, "n": 16, "bw": 1.03}, {"band": 11, "n": 30, "bw": 1.08}]

    def test_both_orders(self):
        for rows in (self.ROWS, self.ROWS[::-1]):
            self.assertEqual(characterise.worst_pick(rows, "bw", largest=True), (1.08, 11, 30))
            self.assertEqual(characterise.worst_pick(rows, "bw", largest=False), (1.03, 4, 16))

    def test_empty_and_not_finite(self):
        with self.assertRaises(measure.MeasureError):
            characterise.worst_pick([], "bw", largest=True)
        with self.assertRaises(measure.MeasureError):
            characterise.worst_pick([{"band": 1, "n": 20, "bw": float("nan")}], "bw", largest=True)


LOCKED = """release n30 = band 11 icp 6 code 10
figure start_error_mv_n30 = -8.3
figure lock_us_n30 = 22.7000
hold n30 = 1
case n30: band 11, icp 6, lock in 22.70 us
ran n30 failures 0
"""

UNLOCKED = """release n30 = band 11 icp 6 code 10
figure lock_us_n30 = -1.0000
check n30: fail at 60.3 us: no lock within 60 us at N = 30
ran n30 failures 1
"""


class ColdStartParsing(unittest.TestCase):
    def test_locked(self):
        found = characterise.parse_cold("n30", LOCKED, 0)
        self.assertEqual((found["lock_us"], found["band"], found["icp"], found["held"]), (22.7, 11, 6, True))

    def test_lost_hold(self):
        found = characterise.parse_cold("n30", LOCKED.replace("hold n30 = 1", "hold n30 = 0"), 0)
        self.assertFalse(found["held"])

    def test_unlocked_and_unfinished(self):
        self.assertIsNone(characterise.parse_cold("n30", UNLOCKED, 0)["lock_us"])
        unfinished = characterise.parse_cold("n30", LOCKED.replace("ran n30 failures 0\n", ""), None)
        self.assertFalse(unfinished["finished"])
        self.assertIsNone(unfinished["lock_us"])

    def test_crash(self):
        with self.assertRaises(characterise.RunError):
            characterise.parse_cold("n30", "FATAL: model/ring.sv:30: ring: band 3's tail currents do not rise\n", 1)
        with self.assertRaises(characterise.RunError):
            characterise.parse_cold("n30", LOCKED, 1)

    def test_garbled(self):
        with self.assertRaises(measure.MeasureError):
            characterise.parse_cold("n30", LOCKED.replace("= 22.7000", "= x"), 0)
        with self.assertRaises(measure.MeasureError):
            characterise.parse_cold("n30", LOCKED.replace("hold n30 = 1\n", ""), 0)
        with self.assertRaises(measure.MeasureError):
            characterise.parse_cold("n30", LOCKED + "figure lock_us_n30 = 23.0\n", 0)
        with self.assertRaises(measure.MeasureError):
            characterise.parse_cold("n30", LOCKED.replace("= 22.7000", "= 0"), 0)

    def test_another_label_is_not_read(self):
        with self.assertRaises(measure.MeasureError):
            characterise.parse_cold("n3", LOCKED.replace("ran n30", "ran n3"), 0)


class LockSummary(unittest.TestCase):
    @staticmethod
    def results(locks, held=True):
        found = {f"n{n}": {"lock_us": 20.0, "held": True} for n in range(16, 31)}
        found.update({label: {"lock_us": lock, "held": held} for label, lock in locks.items()})
        return found

    def test_worst_in_both_orders(self):
        for locks in ({"n16": 24.0, "n30_node_a_vdd": 26.5}, {"n30_node_a_vdd": 24.0, "n16": 26.5}):
            worst, ratios, missed = characterise.lock_summary(self.results(locks))
            self.assertEqual((worst, ratios, missed), (26.5, 15, []))

    def test_unlocked_and_unheld(self):
        worst, ratios, missed = characterise.lock_summary(self.results({"n20": None, "n30_phase+0.85": None}))
        self.assertEqual((worst, ratios, missed), (None, 14, ["n20", "n30_phase+0.85"]))
        self.assertEqual(characterise.lock_summary(self.results({"n21": 22.0}, held=False))[1], 14)

    def test_missing_ratio(self):
        found = self.results({})
        del found["n23"]
        with self.assertRaises(measure.MeasureError):
            characterise.lock_summary(found)


class Decay:
    """A loop whose lag after a release decays as start x per_volt x exp(-t / tau)."""

    def __init__(self, tau, per_volt=1e-9, garbled=False):
        self.tau, self.per_volt, self.garbled = tau, per_volt, garbled

    def phase_step(self, error, times, start=0.0):
        lag = start * self.per_volt * np.exp(-np.asarray(times) / self.tau)
        if self.garbled:
            lag[len(lag) // 2] = float("nan")
        return lag


def hand_hold_end(amplitude, tau, period=40e-9, cycles=10, tolerance=2e-12, hold=2e-6):
    """The settling rule on amplitude x exp(-t / tau), solved by hand: where the ten-cycle means stop moving."""
    mean = amplitude * sum(math.exp(-k * period / tau) for k in range(cycles)) / cycles
    change = mean * (1 - math.exp(-cycles * period / tau))
    first = math.ceil(math.log(change / tolerance) * tau / period)
    return (first + 2 * cycles - 1) * period + hold


class SettleBound(unittest.TestCase):
    def test_known_decay(self):
        for tau in (0.5e-6, 1e-6):
            end = characterise.settle_end(Decay(tau), 0.05)
            self.assertAlmostEqual(end, hand_hold_end(50e-12, tau), delta=1e-12)
        self.assertAlmostEqual(hand_hold_end(50e-12, 1e-6), 4.72e-6, delta=1e-12)

    def test_start_sign_and_size(self):
        self.assertEqual(characterise.settle_end(Decay(1e-6), -0.05), characterise.settle_end(Decay(1e-6), 0.05))
        self.assertGreater(characterise.settle_end(Decay(1e-6), 0.1), characterise.settle_end(Decay(1e-6), 0.05))

    def test_linear_loop_from_either_side(self):
        model = Loop(r=4e3, c2=3e-12, c3=1.1e-12, multiplier=Multiplier(13e-12, 32e-6, 4.8e-12, 15))
        above, below = (characterise.settle_end(model, start, run=12e-6) for start in (0.05, -0.05))
        self.assertIsNotNone(above)
        self.assertAlmostEqual(above, below, delta=1e-12)
        self.assertLess(above, 12e-6)
        self.assertGreater(above, 2e-6 + 19 * 40e-9)

    def test_run_too_short(self):
        self.assertIsNone(characterise.settle_end(Decay(5e-6, per_volt=200e-9), 0.05))
        self.assertIsNone(characterise.settle_end(Decay(1e-6), 0.05, run=4.5e-6))

    def test_garbled_response(self):
        with self.assertRaises(measure.MeasureError):
            characterise.settle_end(Decay(1e-6, garbled=True), 0.05)

    @staticmethod
    def rows(first, second):
        return [{"band": 4, "n": 16, "settle_ends": {0.05: first, -0.05: 6.0e-6}},
                {"band": 13, "n": 25, "settle_ends": {0.05: 7.0e-6, -0.05: second}}]

    def test_worst_in_both_orders(self):
        for rows in (self.rows(7.5e-6, 8.5e-6), self.rows(7.5e-6, 8.5e-6)[::-1]):
            self.assertEqual(characterise.settle_bound(rows), (8.5e-6, 13, 25, -0.05))
        for rows in (self.rows(8.5e-6, 7.5e-6), self.rows(8.5e-6, 7.5e-6)[::-1]):
            self.assertEqual(characterise.settle_bound(rows), (8.5e-6, 4, 16, 0.05))

    def test_unsettled_start_gives_no_figure(self):
        with self.assertRaisesRegex(measure.MeasureError, r"band 13, N = 25, -50 mV"):
            characterise.settle_bound(self.rows(7.5e-6, None))

    def test_empty_and_not_finite(self):
        with self.assertRaises(measure.MeasureError):
            characterise.settle_bound([])
        with self.assertRaises(measure.MeasureError):
            characterise.settle_bound([{"band": 1, "n": 20, "settle_ends": {}}])
        with self.assertRaises(measure.MeasureError):
            characterise.settle_bound(self.rows(float("nan"), 7.5e-6))


class EdgeLags(unittest.TestCase):
    """The Euler matrix carried from edge to edge against the model's own stepping."""

    LOOP = dict(icp=140e-6, r=1330.0, c2=3.06e-12, r3=6000.0, c3=1.3e-12, kvco_per_v=0.33, f=750e6, ratio=30)

    def loop(self, **changes):
        values = {**self.LOOP, **changes}
        return Loop(**values, multiplier=Multiplier(13.1e-12, 31e-6, 4.6e-12, 15))

    def test_same_as_the_model(self):
        edges = np.arange(76) / 25e6
        for start in (0.05, -0.05, [0.04, 0.0, -0.02]):
            model = self.loop()
            stepped = model.phase_step(0.0, edges, start=start)
            carried = characterise.edge_lags(model, start, edges)
            self.assertGreater(np.max(np.abs(stepped)), 1e-12)
            np.testing.assert_allclose(carried, stepped, rtol=0, atol=1e-9 * np.max(np.abs(stepped)))

    def test_start_sign_and_loop_gain(self):
        edges = np.arange(51) / 25e6
        above = characterise.edge_lags(self.loop(), 0.05, edges)
        below = characterise.edge_lags(self.loop(), -0.05, edges)
        np.testing.assert_allclose(above, -below, rtol=1e-12, atol=0)
        # a start above the lock level runs fast, so the feedback leads
        self.assertLess(above[10], 0)
        doubled = characterise.edge_lags(self.loop(icp=280e-6), 0.05, edges)
        self.assertGreater(np.max(np.abs(doubled - above)), 0.1 * np.max(np.abs(above)))

    def test_one_step_by_hand(self):
        # from vctrl 1 V alone: C3 gives 1/R3 through R3 and the phase falls with Kvco/N
        model = self.loop()
        matrix = characterise.euler_matrix(model, 2e-10)
        after = matrix @ np.array([0.0, 0.0, 1.0, 0.0, 0.0])
        vctrl = 1 - 2e-10 / (model.r3 * model.c3)
        self.assertAlmostEqual(after[2], vctrl, places=15)
        self.assertAlmostEqual(after[1], 2e-10 / (model.r3 * model.c2), places=15)
        self.assertAlmostEqual(after[4] / (-2e-10 * model.kvco / model.ratio * vctrl), 1, places=12)

    def test_other_models_and_edges_go_through_phase_step(self):
        self.assertAlmostEqual(characterise.edge_lags(Decay(1e-6), 0.05, np.array([0.0, 1e-6]))[0], 0.05e-9, delta=1e-24)
        edges = np.arange(11) * 41.3e-9
        model = self.loop()
        np.testing.assert_array_equal(characterise.edge_lags(model, 0.05, edges), model.phase_step(0.0, edges, start=0.05))
        with self.assertRaises(ValueError):
            characterise.edge_lags(model, [0.05, 0.0], np.arange(11) / 25e6)


class JitterBudget(unittest.TestCase):
    def test_missing_module_fails(self):
        with mock.patch.dict(sys.modules, {"noise": None}):
            with self.assertRaises(ImportError):
                characterise.jitter_budget(None, VALUES, Loop(), 11, 0.95)


class Runs(unittest.TestCase):
    def test_every_start(self):
        runs = characterise.model_runs(1.8)
        labels = [label for label, _, _ in runs]
        self.assertEqual(len(labels), len(set(labels)))
        self.assertEqual(sorted(n for label, n, _ in runs if label == f"n{n}"), list(range(16, 31)))
        self.assertEqual(len(runs), 15 + 3 * 4)
        self.assertIn(("n23_node_a_vdd", 23, ["+node_a_start=1.8000"]), runs)


if __name__ == "__main__":
    unittest.main()
