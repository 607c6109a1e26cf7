import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cp_gain.sp"


def selection():
    """The gain deck's band selection, from its BANDS RUN label to the line that names the bands."""
    text = DECK.read_text()
    found = re.search(r'(?ms)^\* BANDS RUN\n.*?^echo "bands run:\$ran"\n', text)
    if not found:
        raise AssertionError(f"{DECK} has no band selection ending in its 'bands run' line")
    return found[0]


def run(mask):
    """ngspice's output for the selection with this band_mask, on a single resistor."""
    deck = (f"band selection\n.param band_mask = {mask}\n.csparam band_mask = {{band_mask}}\n"
            f"r1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\n{selection()}.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "selection.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def bands(output):
    lines = [line for line in output.splitlines() if line.startswith("bands run:")]
    if len(lines) != 1:
        raise AssertionError(f"expected one 'bands run' line, got {lines}")
    return [int(word) for word in lines[0].split(":")[1].split()]


class BandMask(unittest.TestCase):
    def test_loop_mask_runs_lowest_middle_highest(self):
        output = run(33025)
        self.assertEqual(bands(output), [0, 8, 15])
        self.assertNotIn("no such vector", output)

    def test_default_runs_every_band(self):
        self.assertEqual(bands(run(65535)), list(range(16)))

    def test_single_bits_at_both_ends(self):
        self.assertEqual(bands(run(1)), [0])
        self.assertEqual(bands(run(32768)), [15])
        self.assertEqual(bands(run(2)), [1])

    def test_empty_or_wide_or_fractional_mask_voids_the_run(self):
        for mask in (0, 65536, 2.5, -1):
            with self.subTest(mask=mask):
                self.assertRegex(run(mask), r"(?m)^Error: .*band_mask_out_of_range")


if __name__ == "__main__":
    unittest.main()
