import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402


def listed_points(line):
    """(time, value) pairs of a PWL source line, with {vdd} read as 1.8."""
    body = re.fullmatch(r"vref refsource 0 pwl\((.*)\)", line.replace("\n+ ", " "), re.S)
    text = re.sub(r"\{([0-9.]+)\*vdd\}", lambda share: repr(float(share.group(1)) * 1.8), body.group(1))
    fields = text.replace("{vdd}", "1.8").split()
    return np.array(fields, dtype=float).reshape(-1, 2)


class ReferenceSource(unittest.TestCase):
    def test_every_corner_listed(self):
        line, starts = characterise.reference_source(0.617e-9, 200e-9)
        points = listed_points(line)
        self.assertTrue(np.all(np.diff(points[:, 0]) > 0))
        self.assertEqual(list(points[0]), [0.0, 0.0])
        self.assertEqual(starts.size, 5)
        self.assertTrue(np.allclose(np.diff(starts), 40e-9, rtol=0, atol=1e-21))
        for start in starts:
            corners = points[np.searchsorted(points[:, 0], start - 1e-15):][:4]
            expected = [[start, 0], [start + 200e-12, 1.8], [start + 20e-9, 1.8], [start + 20.2e-9, 0]]
            self.assertTrue(np.allclose(corners, expected, rtol=0, atol=1e-21), msg=start)

    def test_the_list_reaches_past_stop(self):
        line, starts = characterise.reference_source(0.0, 12.1e-6)
        points = listed_points(line)
        self.assertEqual(points[0, 0], 0.0)
        self.assertTrue(np.all(np.diff(points[:, 0]) > 0))
        self.assertGreater(points[-1, 0], 12.1e-6)
        self.assertEqual(starts.size, 303)

    def test_refuses(self):
        for delay, stop in ((-1e-12, 1e-6), (40e-9, 1e-6), (1e-9, 0.5e-9)):
            with self.assertRaises(characterise.RunError):
                characterise.reference_source(delay, stop)

    def test_comb_from_a_time_on(self):
        # points 10 ps apart from each rising edge's start to 400 ps after it, on the edges from 85 ns on
        line, starts = characterise.reference_source(5e-9, 200e-9, (0.0, 400e-12, 10e-12), comb_after=85e-9)
        points = listed_points(line)
        self.assertTrue(np.all(np.diff(points[:, 0]) > 0))
        for start in starts:
            near = points[(points[:, 0] > start - 1e-15) & (points[:, 0] < start + 1e-9)]
            self.assertEqual(len(near), 41 if start >= 85e-9 else 2, msg=start)
        combed = points[(points[:, 0] > starts[2] + 95e-12) & (points[:, 0] < starts[2] + 105e-12)]
        self.assertTrue(np.allclose(combed, [[starts[2] + 100e-12, 0.9]], rtol=0, atol=1e-12))
        self.assertEqual(len(listed_points(characterise.reference_source(5e-9, 200e-9, (0.0, 400e-12, 10e-12))[0])),
                         1 + 5 * 4 + 5 * 39)


class BenchLevels(unittest.TestCase):
    @staticmethod
    def source(deck, name):
        return re.search(rf"^v{name} {name}_logic 0 (.*)$", deck, re.M).group(1)

    def test_boost_falls_once_from_high(self):
        deck = characterise.circuit(13, 6, 11, 250e-9, 250e-9, 1e-9, ring=False, stop=1e-6, boost_end=90e-9,
                                    divider=180e-9)
        self.assertEqual(self.source(deck, "boost"), "pwl(0 {vdd} 8.995000000e-08 {vdd} 9.005000000e-08 0)")
        self.assertEqual(self.source(deck, "div_rst"), "pwl(0 {vdd} 1.799500000e-07 {vdd} 1.800500000e-07 0)")
        self.assertIn("vref refsource 0 pwl(", deck)

    def test_boost_low_without_an_end(self):
        deck = characterise.circuit(13, 6, 8, None, None, 0.0, ring=False)
        self.assertEqual(self.source(deck, "boost"), "dc 0")
        self.assertEqual(len(re.findall(r"^vref refsource 0 pulse\(", deck, re.M)), 1)


class BoostCycles(unittest.TestCase):
    def test_read_from_the_package(self):
        with mock.patch.object(characterise, "PACKAGE", ROOT / "tests/cases/boost_package.sv"):
            self.assertEqual(characterise.boost_cycles(), 4)

    def test_missing_package(self):
        with mock.patch.object(characterise, "PACKAGE", ROOT / "tests/cases/no_package.sv"):
            with self.assertRaises(characterise.RunError):
                characterise.boost_cycles()

    def test_package_without_the_count(self):
        with mock.patch.object(characterise, "PACKAGE", ROOT / "tests/cases/package_without_boost.sv"):
            with self.assertRaises(measure.MeasureError):
                characterise.boost_cycles()


def square(time, frequency, delay=0.0, vdd=1.8):
    """A square wave with 20 ps edges, sampled at the given times."""
    phase = ((time - delay) * frequency) % 1.0
    ramp = 20e-12 * frequency
    return vdd * np.clip(np.minimum(phase / ramp, (0.5 - phase) / ramp + 1), 0, 1) * (time >= delay)


class MonitorReplay(unittest.TestCase):
    def test_events_list_both_edges_in_order(self):
        time = np.linspace(0, 100e-9, 100001)
        text = measure.edge_events(time, [square(time, 25e6, 1e-9), square(time, 93.75e6, 3e-9)], 0.9)
        rows = [line.split() for line in text.splitlines()]
        times = [float(row[0]) for row in rows]
        self.assertEqual(rows[0], ["0.000000", "0", "0"])
        self.assertTrue(all(b >= a for a, b in zip(times, times[1:])))
        self.assertEqual(len(rows) - 1, 5 + 19)   # ref: 3 rises and 2 falls; mon: 10 rises and 9 falls
        self.assertAlmostEqual(times[1], 1.010, places=3)

    def test_clock_carried_on_from_its_last_rise(self):
        # ref (25 MHz, high 20 ns) ends high after its rise at 41 ns; mon is held at its last level
        listed = "0.000000 0 0\n1.000000 1 0\n3.000000 1 1\n21.000000 0 1\n25.000000 0 0\n41.000000 1 0\n45.000000 1 1\n"
        rows = [line.split() for line in measure.clock_carried(listed, 40e-9, 2).splitlines()]
        self.assertEqual(rows[:7], [line.split() for line in listed.splitlines()])
        self.assertEqual(rows[7:], [["61.000000", "0", "1"], ["81.000000", "1", "1"], ["101.000000", "0", "1"],
                                    ["121.000000", "1", "1"], ["141.000000", "0", "1"]])

    def test_clock_carried_from_low_and_in_another_column(self):
        listed = "0.000000 0 0\n2.000000 0 1\n5.000000 1 1\n10.000000 1 0\n12.000000 1 1\n19.000000 0 1\n"
        rows = [line.split() for line in measure.clock_carried(listed, 10e-9, 1, column=1).splitlines()]
        # the second column's last whole pulse is 2 to 10 ns, and it ends high after its rise at 12 ns
        self.assertEqual(rows[6:], [["20.000000", "0", "0"], ["22.000000", "0", "1"], ["30.000000", "0", "0"]])

    def test_clock_carried_refuses(self):
        good = "0.000000 0 0\n1.000000 1 0\n21.000000 0 0\n41.000000 1 0\n"
        for text, period, rises in (("", 40e-9, 2), ("0.0 0 0\n1.0 0 0\n", 40e-9, 2),          # no clock edge
                                    ("0.0 0 0\n1.0 1 0\n", 40e-9, 2),                        # no whole pulse
                                    ("0.0 0 0\n1.0 1 0\n0.5 0 0\n", 40e-9, 1),              # time going back
                                    ("0.0 0 0\n1.0 2 0\n", 40e-9, 1), ("0.0 0 0\nx 1 0\n", 40e-9, 1),
                                    ("0.0 0 0\n1.0 1\n", 40e-9, 1),
                                    (good, 0.0, 2), (good, 40e-9, 0), (good, 15e-9, 1),        # pulse longer than the period
                                    (good + "70.000000 1 1\n", 40e-9, 1)):                  # a line after the next edge
            with self.assertRaises(measure.MeasureError, msg=repr((text, period, rises))):
                measure.clock_carried(text, period, rises)

    def test_replayed_count(self):
        self.assertEqual(measure.replayed_count("done_ns 1462.781 count 120\nend_ns 1479.768\n"), 120)
        for bad in ("end_ns 1.0\n", "done_ns 1.0 count x\nend_ns 2.0\n", "done_ns 1.0 count 120\n",
                    "done_ns 1.0 count 1\ndone_ns 2.0 count 2\nend_ns 3.0\n"):
            with self.assertRaises(measure.MeasureError):
                measure.replayed_count(bad)

    def test_monitor_counts_4n_on_a_known_mon(self):
        # mon at 750 MHz / 8 against a 25 MHz reference: 120 edges in 32 reference cycles, within one
        time = np.linspace(0, 1.5e-6, 1500001)
        wave = {"time": time, "v(ref)": square(time, 25e6, 2e-9), "v(mon)": square(time, 93.75e6, 7e-9)}
        with tempfile.TemporaryDirectory() as folder:
            corner = mock.Mock(folder=Path(folder), vdd=1.8)
            count = characterise.monitor_count(corner, wave, 2e-9 + 4 / 25e6)
        self.assertLessEqual(abs(count - 120), 1)


if __name__ == "__main__":
    unittest.main()
