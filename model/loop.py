"""Linear continuous-time model of the charge-pump loop: gain, bandwidth, peaking and the phase-step response."""

import numpy as np

FREF = 25e6


class Loop:
    """Pump, filter (R with C1, C2, and R3 with C3), oscillator gain and divider."""

    def __init__(self, icp=150e-6, r=4e3, c1=420e-12, c2=6e-12, r3=6e3, c3=2.2e-12, kvco_per_v=0.31, f=750e6, ratio=30):
        self.icp, self.r, self.c1, self.c2, self.r3, self.c3 = icp, r, c1, c2, r3, c3
        self.kvco = 2 * np.pi * kvco_per_v * f      # rad/s per volt
        self.ratio = ratio

    def filter(self, s):
        """Transimpedance from pump current to vctrl."""
        y_main = 1 / (self.r + 1 / (s * self.c1)) + s * self.c2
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
        bandwidth = np.interp(-3, [magnitude[edge], magnitude[edge - 1]], [frequency[edge], frequency[edge - 1]])
        return float(bandwidth), float(max(magnitude.max(), 0.0))

    def phase_step(self, error, times, step=2e-10, start=0.0):
        """Feedback lag in seconds after the feedback starts error seconds behind the reference.

        start is the level of every filter node above the lock point when the step begins, as after a preset.
        """
        nodes = np.full(3, float(start))             # v(C1), vcp, vctrl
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


if __name__ == "__main__":
    bandwidth, peaking = Loop().bandwidth_peaking()
    print(f"bw_mhz = {bandwidth / 1e6:.4g}")
    print(f"peaking_db = {peaking:.3g}")
