import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import params  # noqa: E402

PARAMS = ROOT / "tests/cases/params_tt.txt"
SOURCES = [ROOT / "model/model_params.sv", ROOT / "model/lpf.sv", ROOT / "model/lpf_check.sv"]
START = 0.85
# pump current (A) from each time (ns) on, as model/lpf_check.sv drives it
PUMP = [(0.0, 0.0), (100.0, 150e-6), (100.3, 0.0), (140.0, -150e-6), (141.25, 0.0), (341.25, 120e-6),
        (361.25, 0.0), (1361.25, -230e-6), (1461.25, 0.0)]
LINEAR_UNTIL = 1361.25


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, 25):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def network(values):
    """jac and the pump's column of d(vcp, vctrl, q, u)/dt with M1 conducting, as the model writes them."""
    r, r3, c1, c2, c3, cb, m = (values[name] for name in ("lpf_r", "lpf_r3", "lpf_c1", "lpf_c2", "lpf_c3", "lpf_c_b", "lpf_m"))
    gm = 1 / ((m + 1) * values["lpf_r_mult"])
    jac = np.array([
        [-(1 / r + 1 / r3) / c2, 1 / (r3 * c2), 1 / (r * c2), 1 / (r * c2)],
        [1 / (r3 * c3), -1 / (r3 * c3), 0, 0],
        [1 / (r * c1), 0, -1 / (r * c1), (-1 / r - m * gm) / c1],
        [1 / (r * cb), 0, -1 / (r * cb), (-1 / r - (m + 1) * gm) / cb],
    ])
    return jac, np.array([1 / c2, 0, 0, 0])


def exact(values, times):
    """States at the given times (ns) for the pump current of PUMP, by the exponential of the network."""
    jac, column = network(values)
    state, now, found = np.array([START, START, START, 0.0]), 0.0, []
    edges = [start for start, _ in PUMP[1:]] + [np.inf]
    for time in times:
        while True:
            segment = max(k for k, (start, _) in enumerate(PUMP) if start <= now)
            until = min(time, edges[segment])
            block = np.zeros((5, 5))
            block[:4, :4] = jac
            block[:4, 4] = column * PUMP[segment][1]
            step = expm(block * (until - now) * 1e-9)
            state = step[:4, :4] @ state + step[:4, 4]
            now = until
            if until == time:
                break
        found.append(state.copy())
    return np.array(found)


def simulate(folder, parameter_file):
    vvp = Path(folder) / "lpf_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+vctrl_start={START}"],
                          capture_output=True, text=True)


class FilterModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            result = simulate(folder, PARAMS)
        if result.returncode != 0:
            raise RuntimeError(result.stdout + result.stderr)
        cls.table = np.array([[float(field) for field in line.split()] for line in result.stdout.splitlines()
                              if len(line.split()) == 8])
        cls.values = params.read_params(PARAMS)

    def test_exact_while_linear(self):
        rows = self.table[self.table[:, 0] <= LINEAR_UNTIL]
        truth = exact(self.values, rows[:, 0])
        error = np.abs(rows[:, 1:5] - truth).max(axis=0)
        excursion = np.abs(truth - [START, START, START, 0.0]).max(axis=0)
        # vcp, vctrl, q and u each within 20 uV and 0.1 % of their largest move
        self.assertLess(error.max(), 20e-6)
        self.assertTrue(np.all(error < 1e-3 * excursion))
        self.assertGreater(excursion[1], 0.1)

    def test_step_against_a_fine_step(self):
        rows = self.table[np.abs(self.table[:, 0] - self.table[:, 5]) < 1e-6]
        self.assertGreater(rows.shape[0], 4000)
        self.assertLess(np.abs(rows[:, 1] - rows[:, 6]).max(), 50e-6)
        self.assertLess(np.abs(rows[:, 2] - rows[:, 7]).max(), 50e-6)
        self.assertGreater(np.abs(rows[:, 2] - START).max(), 1.0)

    def test_limit_is_reached(self):
        # M1 cuts off where u falls below -Ib/gm1 = -I_limit x R_mult
        self.assertLess(self.table[:, 4].min(), -self.values["lpf_i_limit"] * self.values["lpf_r_mult"])

    def test_missing_or_garbled_parameter(self):
        text = PARAMS.read_text()
        with tempfile.TemporaryDirectory() as folder:
            for broken in (text.replace("\nlpf_r3 ", "\nlpf_r3x "), re.sub(r"\nlpf_c2 \S+", "\nlpf_c2 six", text)):
                path = Path(folder) / "broken.txt"
                path.write_text(broken)
                result = simulate(folder, path)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
