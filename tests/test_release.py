import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import release  # noqa: E402

VDD = 1.8
RELEASE = 100e-9
FALL = 2.1e-6


def logic_fall(time, at):
    """A logic level that falls from VDD to 0 in 100 ps centred on a time."""
    return VDD * np.clip(0.5 - (time - at) / 100e-12, 0, 1)


def waves(kick=0.3, step=2e-3, boost=-40e-3, answer=1.2e-3):
    """Release bench waveforms with known figures.

    vctrl sits at 0.85 V, rises by kick within 4 ns of the release, and the kick decays with 10 ns
    while vctrl settles to step with 30 ns.
    The twin is answer higher from 150 ns on, after 10 uA for 50 ns (0.5 pC). The boost set
    falls by boost with 40 ns, 2.1 us in, and its node B by 1.1 times as much.
    """
    time = np.concatenate((np.arange(0, 3.2e-6, 0.5e-9), [3.2e-6]))
    after = np.clip(time - RELEASE, 0, None)
    bump = kick * np.clip(after / 4e-9, 0, 1) * np.exp(-np.clip(after - 4e-9, 0, None) / 10e-9)
    settle = step * (1 - np.exp(-after / 30e-9))
    vctrl = 0.85 + bump + settle
    current = np.where((time > RELEASE) & (time < RELEASE + 50e-9), 10e-6, 0.0)
    later = np.clip(time - FALL, 0, None)
    return {
        "time": time,
        "v(preset1)": logic_fall(time, RELEASE),
        "v(vctrl1)": vctrl,
        "v(vcp1)": 0.85 + settle / 2,
        "v(vctrl2)": vctrl + answer * (time > RELEASE + 150e-9),
        "i(vcharge)": current,
        "v(boost3)": logic_fall(time, FALL),
        "v(vctrl3)": 0.9 + boost * (1 - np.exp(-later / 40e-9)),
        "v(xdut3.b)": 0.56 + 1.1 * boost * (1 - np.exp(-later / 5e-9)),
    }


class Figures(unittest.TestCase):
    def test_known_kick_and_step(self):
        found = release.figures(waves(), VDD)
        self.assertAlmostEqual(found["release_level_mv"], 850, delta=0.01)
        self.assertAlmostEqual(found["release_peak_mv"], 300, delta=3)
        self.assertAlmostEqual(found["release_step_1us_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["release_step_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["release_step_vcp_1us_mv"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["release_area_mv_ns"], 300 * (2 + 10) + 2.0 * (1000 - 30), delta=30)
        self.assertAlmostEqual(found["release_charge_pc"], 0.5 * 2.0 / 1.2, delta=0.02)
        self.assertAlmostEqual(found["boost_step_1us_mv"], -40, delta=0.01)
        self.assertAlmostEqual(found["boost_peak_mv"], -40, delta=0.01)
        self.assertAlmostEqual(found["boost_b_step_1us_mv"], -44, delta=0.01)

    def test_signs_follow_the_waves(self):
        found = release.figures(waves(kick=-0.1, step=-3e-3, boost=25e-3), VDD)
        self.assertAlmostEqual(found["release_peak_mv"], -100, delta=1)
        self.assertAlmostEqual(found["release_step_1us_mv"], -3.0, delta=0.01)
        self.assertAlmostEqual(found["release_area_mv_ns"], -100 * (2 + 10) - 3.0 * (1000 - 30), delta=30)
        self.assertAlmostEqual(found["release_charge_pc"], -0.5 * 3.0 / 1.2, delta=0.02)
        self.assertAlmostEqual(found["boost_step_1us_mv"], 25, delta=0.01)
        self.assertAlmostEqual(found["boost_b_step_1us_mv"], 27.5, delta=0.01)

    def test_larger_departure_wins_in_either_order(self):
        time = np.linspace(0, 1, 101)
        value = np.zeros_like(time)
        value[20], value[60] = 0.3, -0.5
        self.assertEqual(release.excursion(time, value, 0, 1, 0), -0.5)
        value[20], value[60] = -0.5, 0.3
        self.assertEqual(release.excursion(time, value, 0, 1, 0), -0.5)
        value[20], value[60] = 0.5, -0.3
        self.assertEqual(release.excursion(time, value, 0, 1, 0), 0.5)

    def test_area_of_a_pulse(self):
        time = np.linspace(0, 100e-9, 1001)
        current = np.where((time >= 10e-9) & (time <= 60e-9), 10e-6, 0.0)
        self.assertAlmostEqual(release.area(time, current) / 0.5e-12, 1, delta=0.01)
        self.assertAlmostEqual(release.area(time, -2 * current) / 0.5e-12, -2, delta=0.02)

    def test_twin_without_answer_fails(self):
        with self.assertRaises(measure.MeasureError):
            release.figures(waves(answer=0.0), VDD)
        with self.assertRaises(measure.MeasureError):
            release.figures(waves(answer=-1e-3), VDD)

    def test_run_too_short_fails(self):
        short = {name: column[:2000] for name, column in waves().items()}
        with self.assertRaises(measure.MeasureError):
            release.figures(short, VDD)

    def test_preset_that_never_falls_fails(self):
        held = waves()
        held["v(preset1)"] = np.full_like(held["time"], VDD)
        with self.assertRaises(measure.MeasureError):
            release.figures(held, VDD)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "release.data"
            path.write_text("time v(preset1)\n0 1.8\n1e-9 abc\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, release.COLUMNS)
            path.write_text("time v(preset1)\n0 1.8\n1e-9 1.8\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, release.COLUMNS)
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(Path(folder) / "missing.data", release.COLUMNS)


if __name__ == "__main__":
    unittest.main()
