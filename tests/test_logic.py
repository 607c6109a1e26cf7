import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

OUTPUT = """figure lock_us_cold_tt_16 = 22.7000
figure start_error_mv_cold_tt_16 = -11.9397
case cold_tt_16: band 4, icp 7, lock in 22.70 us
check cold_tt_16: fail at 1.000 us: an example
ran cold_tt_16 failures 2
"""


class Cases(unittest.TestCase):
    def test_a_finished_case(self):
        finished, failed, figures, lines = logic.parse_case("cold_tt_16", OUTPUT, 0)
        self.assertTrue(finished)
        self.assertEqual(failed, 2)
        self.assertEqual(figures, {"lock_us_cold_tt_16": 22.7, "start_error_mv_cold_tt_16": -11.9397})
        self.assertEqual(len(lines), 2)

    def test_a_crash_or_a_missing_end_fails(self):
        self.assertEqual(logic.parse_case("cold_tt_16", OUTPUT, 1)[:2], (False, 1))
        self.assertEqual(logic.parse_case("cold_tt_23", OUTPUT, 0)[:2], (False, 1))

    def test_a_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            logic.parse_case("cold_tt_16", "figure lock_us_cold_tt_16 = twenty\nran cold_tt_16 failures 0\n", 0)


def figures(errors, locks):
    found = {}
    for k, (error, lock) in enumerate(zip(errors, locks)):
        found[f"start_error_mv_run_{k}"] = error
        found[f"lock_us_run_{k}"] = lock
    return found


class Sweep(unittest.TestCase):
    def test_worst_error_keeps_its_sign_in_either_order(self):
        labels = ["run_0", "run_1", "run_2"]
        self.assertEqual(logic.sweep_summary(figures([-40.0, 35.0, 12.0], [22.7, 24.0, 20.1]), labels),
                         (3, -40.0, 2, 24.0))
        self.assertEqual(logic.sweep_summary(figures([12.0, 35.0, -40.0], [24.0, 20.1, 22.7]), labels),
                         (3, -40.0, 2, 24.0))

    def test_errors_within_the_limit(self):
        self.assertEqual(logic.sweep_summary(figures([15.0, -30.0], [19.4, 22.7]), ["run_0", "run_1"]),
                         (2, -30.0, 0, 22.7))

    def test_a_run_without_lock_is_the_longest(self):
        runs, worst, beyond, longest = logic.sweep_summary(figures([5.0, 6.0], [22.7, -1.0]), ["run_0", "run_1"])
        self.assertTrue(math.isinf(longest))

    def test_missing_figures_fail(self):
        found = figures([5.0], [22.7])
        del found["lock_us_run_0"]
        with self.assertRaises(ValueError):
            logic.sweep_summary(found, ["run_0"])
        with self.assertRaises(ValueError):
            logic.sweep_summary(figures([5.0], [22.7]), ["run_0", "run_1"])
        with self.assertRaises(ValueError):
            logic.sweep_summary({}, [])


if __name__ == "__main__":
    unittest.main()
