import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rows  # noqa: E402

CASES = ROOT / "tests/cases"
CONFIG = "tests/cases/rows.toml"


class Verdicts(unittest.TestCase):
    def test_every_row_met(self):
        lines, passed = rows.verdicts(CASES / "rows_met.md", CONFIG, "loop", ["monitor_count"])
        self.assertTrue(passed)
        self.assertEqual(sum(line.startswith("met: lock_typical or lock_corners") for line in lines), 2)
        self.assertIn("not judged: monitor_count, whose figure the run does not print yet", lines)

    def test_a_missed_row_fails(self):
        lines, passed = rows.verdicts(CASES / "rows_missed.md", CONFIG, "loop", ["monitor_count"])
        self.assertFalse(passed)
        self.assertTrue(any(line.startswith("MISSED: loop_walk") for line in lines))

    def test_an_unmeasured_row_fails_unless_listed(self):
        lines, passed = rows.verdicts(CASES / "rows_met.md", CONFIG, "loop")
        self.assertFalse(passed)
        self.assertIn("NOT MEASURED: monitor_count", lines)

    def test_every_row_of_the_bench(self):
        # signoff sim judges lock_typical at any corner that it runs, so a table without it is short
        with self.assertRaises(rows.RowError):
            rows.verdicts(CASES / "rows_short.md", CONFIG, "loop", ["monitor_count"])

    def test_unreadable_tables_fail(self):
        for table in ("rows_garbled.md", "rows_missing.md", "rows.toml"):
            with self.assertRaises(rows.RowError, msg=table):
                rows.verdicts(CASES / table, CONFIG, "loop", ["monitor_count"])

    def test_a_bench_with_no_rows_fails(self):
        with self.assertRaises(rows.RowError):
            rows.verdicts(CASES / "rows_met.md", CONFIG, "bands")
        with self.assertRaises(rows.RowError):
            rows.verdicts(CASES / "rows_met.md", "tests/cases/none.toml", "loop")


if __name__ == "__main__":
    unittest.main()
