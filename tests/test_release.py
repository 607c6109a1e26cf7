import math
import re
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
CYCLES = 8
RELEASE = 420e-9
FALL = RELEASE - CYCLES * 40e-9


def logic_fall(time, at):
    """A logic level that falls from VDD to 0 in 100 ps centred on a time."""
    return VDD * np.clip(0.5 - (time - at) / 100e-12, 0, 1)


def waves(kick=0.3, step=2e-3, boost=-4e-3, hold=0.5e-3, lift=80e-3, fall=FALL, answer=1.2e-3):
    """Release bench waveforms with known figures.

    vctrl sits at 0.85 V, rises by kick within 4 ns of the release, and the kick decays with 10 ns
    while vctrl settles to step with 30 ns.
    The twin is answer higher from 150 ns on, after 10 uA for 50 ns (0.5 pC). The boost set's node B
    sits lift above the first's until boost falls at fall, and then decays with 50 ns. Its vctrl sits
    hold above the first's until the release and moves to boost above it with 20 ns.
    """
    time = np.concatenate((np.arange(0, 1.52e-6, 0.5e-9), [1.52e-6]))
    after = np.clip(time - RELEASE, 0, None)
    bump = kick * np.clip(after / 4e-9, 0, 1) * np.exp(-np.clip(after - 4e-9, 0, None) / 10e-9)
    settle = step * (1 - np.exp(-after / 30e-9))
    vctrl = 0.85 + bump + settle
    current = np.where((time > RELEASE) & (time < RELEASE + 50e-9), 10e-6, 0.0)
    later = np.clip(time - fall, 0, None)
    share = np.where(time < RELEASE, hold, hold + (boost - hold) * (1 - np.exp(-after / 20e-9)))
    return {
        "time": time,
        "v(preset1)": logic_fall(time, RELEASE),
        "v(vctrl1)": vctrl,
        "v(vcp1)": 0.85 + settle / 2,
        "v(vctrl2)": vctrl + answer * (time > RELEASE + 150e-9),
        "i(vcharge)": current,
        "v(boost3)": logic_fall(time, fall),
        "v(vctrl3)": vctrl + share,
        "v(xdut1.b)": np.full_like(time, 0.56),
        "v(xdut3.b)": 0.56 + lift * np.exp(-later / 50e-9),
    }


class Figures(unittest.TestCase):
    def test_known_kick_and_step(self):
        found = release.figures(waves(), VDD, CYCLES)
        self.assertAlmostEqual(found["release_level_mv"], 850, delta=0.01)
        self.assertAlmostEqual(found["release_peak_mv"], 300, delta=3)
        self.assertAlmostEqual(found["release_step_1us_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["release_step_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["release_step_vcp_1us_mv"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["release_area_mv_ns"], 300 * (2 + 10) + 2.0 * (1000 - 30), delta=30)
        self.assertAlmostEqual(found["release_charge_pc"], 0.5 * 2.0 / 1.2, delta=0.02)

    def test_boost_share_is_the_difference_from_the_plain_release(self):
        found = release.figures(waves(), VDD, CYCLES)
        self.assertAlmostEqual(found["boost_lead_cycles"], CYCLES, delta=0.001)
        self.assertAlmostEqual(found["boost_before_mv"], 0.5, delta=0.001)
        self.assertAlmostEqual(found["boost_b_left_mv"], 80 * math.exp(-(CYCLES * 40 - 2) / 50), delta=0.001)
        self.assertAlmostEqual(found["boost_step_mv"], -4.0, delta=0.001)
        self.assertAlmostEqual(found["boost_step_1us_mv"], -4.0, delta=0.001)
        self.assertAlmostEqual(found["boost_peak_mv"], -4.0, delta=0.001)
        self.assertAlmostEqual(found["boost_b_step_1us_mv"], 80 * math.exp(-(CYCLES * 40 + 1000) / 50), delta=1e-6)

    def test_signs_follow_the_waves(self):
        found = release.figures(waves(kick=-0.1, step=-3e-3, boost=2.5e-3, hold=-0.2e-3, lift=-30e-3), VDD, CYCLES)
        self.assertAlmostEqual(found["release_peak_mv"], -100, delta=1)
        self.assertAlmostEqual(found["release_step_1us_mv"], -3.0, delta=0.01)
        self.assertAlmostEqual(found["release_area_mv_ns"], -100 * (2 + 10) - 3.0 * (1000 - 30), delta=30)
        self.assertAlmostEqual(found["release_charge_pc"], -0.5 * 3.0 / 1.2, delta=0.02)
        self.assertAlmostEqual(found["boost_before_mv"], -0.2, delta=0.001)
        self.assertAlmostEqual(found["boost_b_left_mv"], -30 * math.exp(-(CYCLES * 40 - 2) / 50), delta=0.001)
        self.assertAlmostEqual(found["boost_step_mv"], 2.5, delta=0.001)
        self.assertAlmostEqual(found["boost_step_1us_mv"], 2.5, delta=0.001)
        self.assertAlmostEqual(found["boost_peak_mv"], 2.5, delta=0.001)

    def test_step_read_at_200_ns_and_1_us(self):
        # A share still moving at 200 ns: 2 mV more by 1 us, with 300 ns.
        data = waves(boost=1e-3, hold=0.0)
        after = np.clip(data["time"] - RELEASE, 0, None)
        data["v(vctrl3)"] = data["v(vctrl3)"] + 2e-3 * (1 - np.exp(-after / 300e-9))
        found = release.figures(data, VDD, CYCLES)
        self.assertAlmostEqual(found["boost_step_mv"], 1.0 + 2.0 * (1 - math.exp(-200 / 300)), delta=0.002)
        self.assertAlmostEqual(found["boost_step_1us_mv"], 1.0 + 2.0 * (1 - math.exp(-1000 / 300)), delta=0.002)

    def test_boost_off_its_cycle_fails(self):
        for fall in (FALL + 40e-9, FALL - 40e-9, RELEASE + 200e-9):
            with self.assertRaises(measure.MeasureError):
                release.figures(waves(fall=fall), VDD, CYCLES)
        with self.assertRaises(measure.MeasureError):
            release.figures(waves(), VDD, CYCLES + 1)

    def test_boost_that_never_falls_fails(self):
        held = waves()
        held["v(boost3)"] = np.full_like(held["time"], VDD)
        with self.assertRaises(measure.MeasureError):
            release.figures(held, VDD, CYCLES)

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
            release.figures(waves(answer=0.0), VDD, CYCLES)
        with self.assertRaises(measure.MeasureError):
            release.figures(waves(answer=-1e-3), VDD, CYCLES)

    def test_run_too_short_fails(self):
        short = {name: column[:2400] for name, column in waves().items()}
        with self.assertRaises(measure.MeasureError):
            release.figures(short, VDD, CYCLES)

    def test_preset_that_never_falls_fails(self):
        held = waves()
        held["v(preset1)"] = np.full_like(held["time"], VDD)
        with self.assertRaises(measure.MeasureError):
            release.figures(held, VDD, CYCLES)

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

    def test_missing_column_fails(self):
        data = waves()
        names = [name for name in release.COLUMNS if name != "v(xdut1.b)"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "release.data"
            rows = np.column_stack([data["time"], *(data[name] for name in names)])
            np.savetxt(path, rows, header=" ".join(["time", *names]), comments="")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, release.COLUMNS)
            complete = np.column_stack([data["time"], *(data[name] for name in release.COLUMNS)])
            np.savetxt(path, complete, header=" ".join(["time", *release.COLUMNS]), comments="")
            found = release.figures(measure.read_wrdata(path, release.COLUMNS), VDD, CYCLES)
            self.assertAlmostEqual(found["boost_step_mv"], -4.0, delta=0.001)


class Package(unittest.TestCase):
    def test_the_logic_package_gives_its_value(self):
        text = (ROOT / "rtl/pll_ctrl_pkg.sv").read_text()
        written = int(re.search(r"BOOST_SETTLE_CYCLES = (\d+);", text).group(1))
        self.assertEqual(release.settle_cycles(text), written)

    def test_known_text(self):
        self.assertEqual(release.settle_cycles("  localparam int BOOST_SETTLE_CYCLES = 12;  // note\n"), 12)

    def test_missing_twice_or_garbled_fails(self):
        for text in ("", "  localparam int BOOST_SETTLE_CYCLES = twelve;\n",
                     "  localparam int BOOST_SETTLE_CYCLES = 3;\n  localparam int BOOST_SETTLE_CYCLES = 4;\n"):
            with self.assertRaises(measure.MeasureError):
                release.settle_cycles(text)


if __name__ == "__main__":
    unittest.main()
