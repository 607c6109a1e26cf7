import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import extracted  # noqa: E402

CASE = ROOT / "tests/cases/extracted"
CONFIG = "tests/cases/extracted.toml"


class Extracted(unittest.TestCase):
    def test_extraction_simulated_and_row_met(self):
        lines, passed = extracted.check(CASE, "ring", "ring", ["tt"], CONFIG)
        self.assertTrue(passed)
        self.assertIn("ring: 2 wiring capacitors in " + str(CASE / "netlists/ring.spice"), lines)
        self.assertIn("met: ring_top (met on the schematic)", lines)

    def test_schematic_at_a_corner_fails(self):
        with self.assertRaisesRegex(extracted.ExtractionError, "at slow is not the extraction"):
            extracted.check(CASE, "ring", "ring", ["tt", "slow"], CONFIG)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(extracted.ExtractionError, "cannot read"):
            extracted.check(CASE, "ring", "ring", ["fast"], CONFIG)

    def test_cell_missing_from_a_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(CASE, run)
            (run / "spec/ring/tt/cells.spice").write_text("* no cell here\n")
            with self.assertRaisesRegex(extracted.ExtractionError, "0 definitions of .subckt ring"):
                extracted.check(run, "ring", "ring", ["tt"], CONFIG)

    def test_extraction_without_wiring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(CASE, run)
            shutil.copy(run / "spec/ring/slow/cells.spice", run / "netlists/ring.spice")
            with self.assertRaisesRegex(extracted.ExtractionError, "no wiring capacitor"):
                extracted.check(run, "ring", "ring", ["slow"], CONFIG)

    def test_missed_row_is_not_passed(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(CASE, run)
            table = run / "spec/table.md"
            table.write_text(table.read_text().replace("met on the schematic", "missed on the schematic"))
            lines, passed = extracted.check(run, "ring", "ring", ["tt"], CONFIG)
            self.assertFalse(passed)
            self.assertIn("MISSED: ring_top (missed on the schematic)", lines)

    def test_capacitor_count(self):
        self.assertEqual(extracted.wiring_capacitors("X1 a b cap\nC1 a 0 1f\nc2 a b 2f\n* C3 comment\n"), 2)


if __name__ == "__main__":
    unittest.main()
