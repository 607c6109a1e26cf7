import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plain  # noqa: E402


class Figures(unittest.TestCase):
    def test_known_lines(self):
        text = "Doing analysis at TEMP = 27.0\nkvco_b08 = 0.3654\nicp_b00_ua = -1.5e2\nnoise: a = b c\n"
        self.assertEqual(plain.figures(text), {"kvco_b08": 0.3654, "icp_b00_ua": -150.0})

    def test_garbled_value_fails(self):
        with self.assertRaises(plain.PlainError):
            plain.figures("r_ohm = 4k0\n")

    def test_nothing_printed_fails(self):
        with self.assertRaises(plain.PlainError):
            plain.figures("Note: no figures here\n")


class Wrap(unittest.TestCase):
    def test_title_first_then_models(self):
        text = plain.wrap(ROOT / "tests/cases/plain_deck.sp", "ss", 1.71, -40, [])
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("divider test deck for the plain-model wrapper"))
        self.assertEqual(lines[1], f".lib {plain.LIBRARY} ss")
        self.assertIn(".temp -40", lines)
        self.assertIn(".param vdd=1.71", lines)

    def test_unknown_kit_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\nx1 a b sky130_fd_sc_hd__nokit_1\n.end\n")
            with self.assertRaises(plain.PlainError):
                plain.wrap(deck, "tt", 1.8, 27, [])


if __name__ == "__main__":
    unittest.main()
