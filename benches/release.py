#!/usr/bin/env python3
"""Figures of the lpf release bench from the waveforms that its deck wrote."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl/pll_ctrl_pkg.sv"
COLUMNS = ["v(preset1)", "v(vctrl1)", "v(vcp1)", "v(vctrl2)", "i(vcharge)", "v(boost3)", "v(vctrl3)", "v(xdut3.b)",
           "v(xdut1.b)"]
BEFORE = 2e-9                   # the level is read this long before the logic edge
AFTERS = {"": 200e-9, "_1us": 1e-6}
PERIOD = 40e-9                  # reference cycle
EDGE_TOLERANCE = 1e-9           # the two flip-flops' edges may differ by their clock-to-output delays


def settle_cycles(text):
    """BOOST_SETTLE_CYCLES from the text of the logic's package."""
    found = re.findall(r"^\s*localparam\s+int\s+BOOST_SETTLE_CYCLES\s*=\s*(\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the package holds {len(found)} BOOST_SETTLE_CYCLES values, not one")
    return int(found[0])


def falling_edge(time, logic, vdd, name):
    """Time of the one falling edge of a logic waveform, at half the supply."""
    edges = measure.crossings(time, logic, vdd / 2, rising=False)
    if edges.size != 1:
        raise measure.MeasureError(f"{name} falls {edges.size} times, not once")
    return float(edges[0])


def excursion(time, value, start, stop, level):
    """The largest departure from level between start and stop, with its sign."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:.4e} s and {stop:.4e} s")
    departure = value[inside] - level
    return float(departure[np.argmax(np.abs(departure))])


def at(time, value, moment):
    """Value at a moment inside the run, linearly interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"{moment:.4e} s lies outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    return float(np.interp(moment, time, value))


def area(time, value):
    """Integral of a waveform over its time span, by the trapezoid rule."""
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def figures(waves, vdd, cycles):
    """Release and boost figures in mV and pC, from the columns that the deck wrote.

    Boost must fall cycles reference cycles before the release.
    """
    time = waves["time"]
    release = falling_edge(time, waves["v(preset1)"], vdd, "preset")
    level = at(time, waves["v(vctrl1)"], release - BEFORE)
    found = {
        "release_level_mv": level * 1e3,
        "release_peak_mv": excursion(time, waves["v(vctrl1)"], release, release + AFTERS["_1us"], level) * 1e3,
    }
    for suffix, after in AFTERS.items():
        found[f"release_step{suffix}_mv"] = (at(time, waves["v(vctrl1)"], release + after) - level) * 1e3
        found[f"release_step_vcp{suffix}_mv"] = (at(time, waves["v(vcp1)"], release + after) - level) * 1e3

    # The oscillator integrates vctrl, so the area is what the release costs in phase.
    end = release + AFTERS["_1us"]
    at(time, waves["v(vctrl1)"], end)
    inside = (time > release) & (time < end)
    span = np.concatenate(([release], time[inside], [end]))
    found["release_area_mv_ns"] = area(span, np.interp(span, time, waves["v(vctrl1)"]) - level) * 1e12

    # The twin's known charge, against the answer that it leaves at the same moment, scales the step.
    known = area(time, waves["i(vcharge)"])
    answer = at(time, waves["v(vctrl2)"], release + AFTERS["_1us"]) - at(time, waves["v(vctrl1)"], release + AFTERS["_1us"])
    if known <= 0 or answer * known <= 0:
        raise measure.MeasureError(f"a charge of {known:.3e} C moved vctrl by {answer:.3e} V: no scale for the step")
    found["release_charge_pc"] = found["release_step_1us_mv"] * 1e-3 * known / answer * 1e12

    # Boost's share is the boost case less the plain release at the same moments, so that the release's
    # own step cancels.
    fall = falling_edge(time, waves["v(boost3)"], vdd, "boost")
    lead = release - fall
    if abs(lead - cycles * PERIOD) > EDGE_TOLERANCE:
        raise measure.MeasureError(f"boost falls {lead * 1e9:.2f} ns before the release, not {cycles} cycles")
    share = waves["v(vctrl3)"] - waves["v(vctrl1)"]
    bottom = waves["v(xdut3.b)"] - waves["v(xdut1.b)"]
    found["boost_lead_cycles"] = lead / PERIOD
    found["boost_before_mv"] = at(time, share, release - BEFORE) * 1e3
    found["boost_b_left_mv"] = at(time, bottom, release - BEFORE) * 1e3
    found["boost_peak_mv"] = excursion(time, share, release, release + AFTERS["_1us"], 0.0) * 1e3
    for suffix, after in AFTERS.items():
        found[f"boost_step{suffix}_mv"] = at(time, share, release + after) * 1e3
    found["boost_b_step_1us_mv"] = at(time, bottom, release + AFTERS["_1us"]) * 1e3
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"release: {missing.args[0]} is not set: run this through signoff, which sets it", file=sys.stderr)
        return 1
    try:
        try:
            package = PACKAGE.read_text()
        except OSError as error:
            raise measure.MeasureError(f"cannot read {PACKAGE}: {error.strerror}") from None
        found = figures(measure.read_wrdata(folder / "release.data", COLUMNS), vdd, settle_cycles(package))
    except measure.MeasureError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
