import math
import re
import unittest
from pathlib import Path

import deck_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cp_gain.sp"
CELLS = ROOT / "tests/cases/gain_cells_model.sp"

REXP = 1300
RMULT = 2700
SLOPE = 0.36
TABLE = [4, 4, 4, 4, 4, 5, 5, 5, 5, 5, 6, 6, 6, 6, 5, 5]
NOMINAL = 150e-6 * 4000 * 0.31


def run(mask=33025, top=3.0, tilt=0.0):
    """ngspice's output for the gain deck on the model cells, running the bands of mask."""
    lines = DECK.read_text().split("\n")
    body = "\n".join(lines[1:])
    if ".param band_mask = 65535" not in body:
        raise AssertionError(f"{DECK} has no default band_mask to replace")
    body = body.replace(".param band_mask = 65535", f".param band_mask = {mask}")
    deck = (f"gain deck on model cells\n.include {CELLS}\n"
            f".param vdd=1.8 f0=280e6 top={top} slope={SLOPE} tilt={tilt} rexp={REXP} rmult={RMULT}\n{body}\n")
    return deck_run.simulate("gain", deck)


figures = deck_run.figures


def expected(bands, tilt=0.0):
    """Figures of each band: code, pump current at 0.85 V in uA, Kvco/f and the ratio to the nominal gain."""
    rows = {}
    for band in bands:
        code = TABLE[band]
        icp = 20 * code * 0.85
        kvco = SLOPE * (1 + tilt * band / 15)
        rows[band] = (code, icp, kvco, icp * 1e-6 * (REXP + RMULT) * kvco / NOMINAL)
    return rows


class Gain(unittest.TestCase):
    def assertClose(self, value, expected, tolerance=2e-4, name=""):
        self.assertLess(abs(value / expected - 1), tolerance, f"{name}: {value} against {expected}")

    def test_known_figures(self):
        output = run()
        self.assertNotRegex(output, r"(?m)^Error")
        found = figures(output)
        self.assertClose(found["rexp_ohm"], REXP, 1e-6, "explicit R")
        self.assertClose(found["rmult_ohm"], RMULT, 1e-6, "R_mult")
        self.assertClose(found["r_ohm"], REXP + RMULT, 1e-6, "R")
        self.assertClose(found["icp_code7_ua"], 20 * 7 * 0.85, 1e-6, "pump at code 7")
        self.assertEqual(found["bands_run"], 3)
        for band, (code, icp, kvco, ratio) in expected((0, 8, 15)).items():
            self.assertEqual(found[f"code_b{band:02d}"], code)
            self.assertClose(found[f"icp_b{band:02d}_ua"], icp, 1e-6, f"pump of band {band}")
            self.assertClose(found[f"icp_low_b{band:02d}_ua"], 20 * code * 0.5, 1e-6, f"pump of band {band} at 0.5 V")
            self.assertClose(found[f"kvco_b{band:02d}"], kvco, name=f"Kvco/f of band {band}")
            self.assertClose(found[f"ratio_b{band:02d}"], ratio, name=f"ratio of band {band}")
        self.assertClose(found["icp_low_min_ua"], 20 * 4 * 0.5, 1e-6, "lowest pump at 0.5 V")
        self.assertClose(found["icp_top_max_ua"], 20 * 5 * 1.8, 1e-6, "highest pump at vdd")

    def test_lowest_and_highest_ratio_in_either_order(self):
        # Kvco/f rising with the band puts the highest ratio on band 15, falling puts the lowest there
        for tilt, low, high in ((0.5, 0, 15), (-0.5, 15, 0)):
            with self.subTest(tilt=tilt):
                found = figures(run(tilt=tilt))
                rows = expected((0, 8, 15), tilt)
                self.assertClose(found["ratio_min"], rows[low][3], name="lowest ratio")
                self.assertClose(found["ratio_max"], rows[high][3], name="highest ratio")

    def test_short_probe_runs_again(self):
        # with every band at one frequency the later probes, cut for bands 4 % faster each, miss
        # their eighth rise and run again for 50 ns
        output = run(top=1.0)
        self.assertNotRegex(output, r"(?m)^Error")
        found = figures(output)
        for band in (8, 15):
            self.assertClose(found[f"kvco_b{band:02d}"], SLOPE, name=f"Kvco/f of band {band}")
        probes = len(re.findall(r"(?m)^No\. of Data Rows : \d+$", output))
        self.assertEqual(probes, 22 + 2)

    def test_band_far_slower_than_the_band_run_before_fails(self):
        # band 15 at 0.3 of band 0 has no eighth rise in the 50 ns probe either
        output = run(top=0.3)
        self.assertRegex(output, r"(?m)^Error: measure +tp2")


if __name__ == "__main__":
    unittest.main()
