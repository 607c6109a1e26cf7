import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

CASES = ROOT / "tests/cases"


def merged(name, cell="amp"):
    return merge.merge((CASES / name).read_text(), cell)


def instance(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} lines for {name}")
    return lines[0]


class Merge(unittest.TestCase):
    def test_known_netlist(self):
        text, counts = merged("merge_flat.spice")
        self.assertEqual(text, (CASES / "merge_merged.spice").read_text())
        self.assertEqual(counts, {"devices": 19, "instances": 13, "capacitors": 3, "capacitors_merged": 2})

    def test_fingers_add_up(self):
        # X0, X2 and X15 alike, X1 with drain and source exchanged along with its areas
        text, _ = merged("merge_flat.spice")
        self.assertTrue(instance(text, "X0").endswith(" m=4 mult=4"))
        for gone in ("X1", "X2", "X10", "X14", "X15", "X17"):
            self.assertNotIn(f"\n{gone} ", text)

    def test_differences_stay_apart(self):
        text, _ = merged("merge_flat.spice")
        # nets exchanged without their areas, another gate, another model, another width, a 5 V device
        # mirrored, a MIM unit with its plates the other way round, a unit that already has m = 2
        for apart in ("X3", "X4", "X5", "X6", "X7", "X8", "X11", "X12", "X18"):
            self.assertNotIn(" mult=", instance(text, apart), apart)
        self.assertTrue(instance(text, "X12").endswith(" m=2"))

    def test_capacitors_between_the_same_nets_add(self):
        text, _ = merged("merge_flat.spice")
        self.assertEqual(instance(text, "Cw0"), "Cw0 out vss 4e-15")
        self.assertEqual(instance(text, "Cw2"), "Cw2 in out 3e-16")

    def test_ports_and_nets_kept(self):
        text, _ = merged("merge_flat.spice")
        self.assertIn("\n.subckt amp vdd vss in out bias\n", text)
        self.assertIn("\n.global vsub\n", text)
        self.assertIn("\nRtie0 bias in 1m\n", text)

    def test_bad_netlists_fail(self):
        for name, words in (("merge_no_ends.spice", ".ends"),
                            ("merge_no_model.spice", "model"),
                            ("merge_empty_parameter.spice", "'w='"),
                            ("merge_parameter_twice.spice", "twice"),
                            ("merge_three_terminal_fet.spice", "drain, gate, source and bulk"),
                            ("merge_capacitor_value.spice", "value in farads"),
                            ("merge_source.spice", "not a device"),
                            ("merge_no_devices.spice", "no device")):
            with self.assertRaises(merge.MergeError, msg=name) as caught:
                merged(name)
            self.assertIn(words, str(caught.exception), name)

    def test_another_cell_fails(self):
        with self.assertRaisesRegex(merge.MergeError, "not ring"):
            merged("merge_flat.spice", "ring")

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "amp.spice"
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(merge.main([str(CASES / "merge_flat.spice"), str(out), "--cell", "amp"]), 0)
            self.assertEqual(out.read_text(), (CASES / "merge_merged.spice").read_text())
            self.assertIn("19 devices as 13 instances", printed.getvalue())

            for source in (CASES / "merge_missing.spice", CASES / "merge_no_ends.spice"):
                with contextlib.redirect_stderr(io.StringIO()) as error:
                    self.assertEqual(merge.main([str(source), str(Path(folder) / "bad.spice")]), 1)
                self.assertIn(str(source), error.getvalue())
                self.assertFalse((Path(folder) / "bad.spice").exists())


if __name__ == "__main__":
    unittest.main()
