import cmath
import math
import unittest
from pathlib import Path

import deck_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/lpf_ac.sp"
CELLS = ROOT / "tests/cases/lpf_ac_cells_model.sp"

VALUES = {"rexp": 1330, "r1": 2500, "c1": 210e-12, "r2": 20e3, "rb": 3e3, "cb": 7e-12}


def run(values):
    """ngspice's output for the multiplier deck on the model cells."""
    lines = DECK.read_text().split("\n")
    params = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    deck = f"multiplier deck on model cells\n.include {CELLS}\n.param vdd=1.8 {params}\n" + "\n".join(lines[1:]) + "\n"
    return deck_run.simulate("multiplier", deck)


figures = deck_run.figures


def expected(values):
    """The deck's figures from the model's impedances."""
    def node_a(frequency):
        w = 2 * math.pi * frequency
        return values["r1"] + values["r2"] / (1 + 1j * w * values["r2"] * values["c1"])

    def series_c(frequency):
        return -1 / (2 * math.pi * frequency * node_a(frequency).imag) * 1e12

    found = {f"ceff_{name}_pf": series_c(frequency)
             for name, frequency in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("3m", 3e6), ("10m", 1e7))}
    found["rmult_100k_ohm"] = node_a(1e5).real
    found["rmult_1m_ohm"] = node_a(1e6).real
    found["rexp_ohm"] = values["rexp"]
    found["rtot_1m_ohm"] = values["rexp"] + node_a(1e6).real
    w = 2 * math.pi * 1e5
    yb = 1 / 1e6 + 1 / (values["rb"] + 1 / (1j * w * values["cb"]))
    found["cnode_b_pf"] = yb.imag / w * 1e12 - found["ceff_10k_pf"] / 16
    found["mirror_pole_mhz"] = yb.real / (2 * math.pi * found["cnode_b_pf"] * 1e-12) * 1e-6
    w = 2 * math.pi * 1e6
    ctrl = 6e3 + 1 / (1j * w * 1.1e-12)
    whole = 1 / (1 / (values["rexp"] + node_a(1e6)) + 1 / ctrl)
    ideal = 1 / (1 / (4e3 + 1 / (1j * w * 210e-12)) + 1j * w * 3e-12 + 1 / ctrl)
    found["zerr_1m_pct"] = abs(whole - ideal) / abs(ideal) * 100
    return found


class Multiplier(unittest.TestCase):
    def check(self, values):
        output = run(values)
        self.assertNotRegex(output, r"(?m)^Error")
        found = figures(output)
        for name, value in expected(values).items():
            with self.subTest(figure=name):
                self.assertLess(abs(found[name] / value - 1), 1e-5, f"{name}: {found[name]} against {value}")

    def test_known_impedances(self):
        self.check(VALUES)

    def test_frequencies_in_their_places(self):
        # a pole near 300 kHz makes the series capacitance fall by a different factor at each frequency
        self.check(VALUES | {"r2": 2.5e3, "c1": 200e-12})


if __name__ == "__main__":
    unittest.main()
