"""Linear continuous-time model of the charge-pump loop: gain, bandwidth, peaking and the phase-step response."""

import numpy as np

FREF = 25e6


def start_levels(start):
    """The filter's three node levels from one level for all, or from three."""
    levels = np.broadcast_to(np.asarray(start, dtype=float), (3,)).copy() if np.ndim(start) == 0 else np.asarray(start, dtype=float)
    if levels.shape != (3,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"a start is one level or three finite levels (C1's node, vcp, vctrl), not {start}")
    return levels


class Multiplier:
    """The capacitance multiplier at node A: C1 to node B, where M1 (gm) and the x m mirror sit with Cb.

    Z = ((gm + sCb)/(sC1) + 1) / ((m + 1) gm + sCb), which is (m + 1) C1 in series with 1/((m + 1) gm)
    well below the mirror's pole gm/Cb.
    """

    def __init__(self, c1, gm, cb, m):
        if not (c1 > 0 and gm > 0 and cb > 0 and m > 0):
            raise ValueError(f"a multiplier needs positive C1, gm, Cb and m, not {c1}, {gm}, {cb}, {m}")
        self.c1, self.gm, self.cb, self.m = c1, gm, cb, m

    def impedance(self, s):
        return ((self.gm + s * self.cb) / (s * self.c1) + 1) / ((self.m + 1) * self.gm + s * self.cb)


class Loop:
    """Pump, filter (R with C1 or a multiplier, C2, and R3 with C3), oscillator gain and divider."""

    def __init__(self, icp=150e-6, r=4e3, c1=210e-12, c2=3e-12, r3=6e3, c3=1.1e-12, kvco_per_v=0.31, f=750e6, ratio=30,
                 multiplier=None):
        self.icp, self.r, self.c1, self.c2, self.r3, self.c3 = icp, r, c1, c2, r3, c3
        self.kvco = 2 * np.pi * kvco_per_v * f      # rad/s per volt
        self.ratio = ratio
        self.multiplier = multiplier                # in place of C1 where given

    def main_branch(self, s):
        """Impedance of R and the main capacitor, from vcp to ground."""
        if self.multiplier is None:
            return self.r + 1 / (s * self.c1)
        return self.r + self.multiplier.impedance(s)

    def filter(self, s):
        """Transimpedance from pump current to vctrl."""
        y_main = 1 / self.main_branch(s) + s * self.c2
        z_pole = 1 / (1 + s * self.r3 * self.c3)
        y_total = y_main + s * self.c3 / (1 + s * self.r3 * self.c3)
        return z_pole / y_total

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp / (2 * np.pi) * self.filter(s) * self.kvco / s / self.ratio

    def closed_loop(self, frequency):
        """Output phase over N times the reference phase."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def bandwidth_peaking(self):
        """-3 dB bandwidth in Hz and peaking in dB of the closed loop."""
        frequency = np.logspace(3, 8, 4000)
        magnitude = 20 * np.log10(np.abs(self.closed_loop(frequency)))
        below = np.nonzero(magnitude < -3)[0]
        if below.size == 0:
            raise ValueError("the closed loop never falls 3 dB below its low-frequency gain")
        edge = below[0]
        bandwidth = 10 ** np.interp(-3, [magnitude[edge], magnitude[edge - 1]],
                                    np.log10([frequency[edge], frequency[edge - 1]]))
        return float(bandwidth), float(max(magnitude.max(), 0.0))

    def phase_step(self, error, times, step=2e-10, start=0.0):
        """Feedback lag in seconds after the feedback starts error seconds behind the reference.

        start is the level of every filter node above the lock point when the step begins, as after a preset,
        or the three levels of C1's node, vcp and vctrl in that order.
        """
        if self.multiplier is not None:
            return self.multiplier_step(error, times, step, start)
        nodes = start_levels(start)                  # v(C1), vcp, vctrl
        phase = error * 2 * np.pi * FREF             # reference phase less feedback phase, rad
        end = float(np.max(times))
        trace_t, trace_e = [0.0], [error]
        t = 0.0
        while t < end:
            current = self.icp / (2 * np.pi) * phase
            main, outer = (nodes[1] - nodes[0]) / self.r, (nodes[1] - nodes[2]) / self.r3
            nodes = nodes + step * np.array([main / self.c1, (current - main - outer) / self.c2, outer / self.c3])
            phase -= step * self.kvco * nodes[2] / self.ratio
            t += step
            trace_t.append(t)
            trace_e.append(phase / (2 * np.pi * FREF))
        return np.interp(times, trace_t, trace_e)

    def multiplier_step(self, error, times, step, start=0.0):
        """phase_step with the multiplier's two nodes, as the filter's real-number model writes them."""
        mult = self.multiplier
        nodes = np.append(start_levels(start), 0.0)  # v(C1), vcp, vctrl, node B's move from rest
        phase = error * 2 * np.pi * FREF
        end = float(np.max(times))
        trace_t, trace_e = [0.0], [error]
        t = 0.0
        while t < end:
            current = self.icp / (2 * np.pi) * phase
            main = (nodes[1] - nodes[0] - nodes[3]) / self.r
            outer = (nodes[1] - nodes[2]) / self.r3
            nodes = nodes + step * np.array([(main - mult.m * mult.gm * nodes[3]) / mult.c1,
                                             (current - main - outer) / self.c2, outer / self.c3,
                                             (main - (mult.m + 1) * mult.gm * nodes[3]) / mult.cb])
            phase -= step * self.kvco * nodes[2] / self.ratio
            t += step
            trace_t.append(t)
            trace_e.append(phase / (2 * np.pi * FREF))
        return np.interp(times, trace_t, trace_e)


if __name__ == "__main__":
    bandwidth, peaking = Loop().bandwidth_peaking()
    print(f"bw_mhz = {bandwidth / 1e6:.4g}")
    print(f"peaking_db = {peaking:.3g}")
