import math
import re
import unittest
from pathlib import Path

import deck_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ring_bands.sp"
MODEL = ROOT / "tests/cases/bands_ring_model.sp"

F0 = 245e6
SLOPE = 0.39     # ln f per volt of vctrl
STEP = 1.065     # ratio of one band's frequency to the band below


def control():
    """The bands deck's control section, from .control to .endc."""
    text = DECK.read_text()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if not found:
        raise AssertionError(f"{DECK} has no .control section")
    return found[0]


def run(gains, slope=SLOPE):
    """ngspice's output for the deck's control section on the model ring, with band b at F0 * gains[b]."""
    params = " ".join(f"g{band}={gain:.9g}" for band, gain in enumerate(gains))
    deck = (f"bands deck on a model ring\n.include {MODEL}\n.param f0={F0} slope={slope} {params}\n"
            f"{control()}.end\n")
    return deck_run.simulate("bands", deck)


figures = deck_run.figures


def runs(output):
    """Transient runs, counted by their data rows, the probe among them."""
    return len(re.findall(r"(?m)^No\. of Data Rows : (\d+)$", output)) - 1


def geometric():
    return [STEP ** band for band in range(16)]


def lowest(gains):
    return [F0 * gain for gain in gains]


def highest(gains, slope=SLOPE):
    return [F0 * gain * math.exp(slope * 0.7) for gain in gains]


class Bands(unittest.TestCase):
    def assertClose(self, value, expected, tolerance=1e-4, name=""):
        self.assertLess(abs(value / expected - 1), tolerance, f"{name}: {value} against {expected}")

    def check_bands(self, found, gains):
        for band, (low, high) in enumerate(zip(lowest(gains), highest(gains))):
            self.assertClose(found[f"f_lo_b{band:02d}_mhz"], low / 1e6, name=f"bottom of band {band}")
            self.assertClose(found[f"f_hi_b{band:02d}_mhz"], high / 1e6, name=f"top of band {band}")

    def test_known_plan(self):
        output = run(geometric())
        self.assertNotRegex(output, r"(?m)^Error")
        found = figures(output)
        gains = geometric()
        self.check_bands(found, gains)
        self.assertClose(found["fmin_mhz"], F0 / 1e6, name="fmin")
        self.assertClose(found["fmax_mhz"], highest(gains)[15] / 1e6, name="fmax")
        overlap = (math.exp(SLOPE * 0.7) / STEP - 1) * 100
        self.assertClose(found["overlap_pct"], overlap, 1e-3, "overlap")
        for band in (0, 8, 15):
            self.assertClose(found[f"kvco_b{band}"], SLOPE, 1e-3, f"kvco of band {band}")
        self.assertClose(found["power_mw"], 1.8 * 1.8, name="power")
        self.assertClose(found["fclamp_mhz"], lowest(gains)[15] * math.exp(SLOPE * 1.3) / 1e6, name="clamp")
        self.assertEqual(runs(output), 41)

    def test_overlap_picks_the_least_pair_in_either_order(self):
        # band 10 a little faster narrows the gap below it; band 3 a little slower narrows the one above it
        for band, factor, pair in ((10, 1.04, 9), (3, 0.96, 3)):
            with self.subTest(band=band):
                gains = geometric()
                gains[band] *= factor
                found = figures(run(gains))
                low, high = lowest(gains), highest(gains)
                overlap = (high[pair] - low[pair + 1]) / low[pair + 1] * 100
                self.assertClose(found["overlap_pct"], overlap, 1e-3, "overlap")

    def test_bands_off_their_estimate_run_again_longer(self):
        # band 5's bottom lies 10 % under the line through bands 3 and 4, and the line through
        # bands 5 and 6 puts band 7's 15 % over it, so both bottoms run twice
        gains = geometric()
        gains[5] *= 0.9
        output = run(gains)
        self.assertNotRegex(output, r"(?m)^Error")
        self.check_bands(figures(output), gains)
        self.assertEqual(runs(output), 43)

    def test_top_far_above_its_guess_voids_the_bench(self):
        output = run(geometric(), slope=math.log(1.5) / 0.7)
        self.assertIn("band 0 at 1.2 V: fewer than 50 steps a cycle", output)
        self.assertRegex(output, r"(?m)^Error: .*band_run_coarse")

    def test_dead_band_voids_the_bench(self):
        gains = geometric()
        gains[3] = 0
        output = run(gains)
        self.assertIn("band 3 at 0.5 V: no rise 15 in four runs", output)
        self.assertRegex(output, r"(?m)^Error: .*band_run_short")


if __name__ == "__main__":
    unittest.main()
