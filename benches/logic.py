#!/usr/bin/env python3
"""The logic's self-checking bench: pll_ctrl closed around the block models in Icarus, and the Yosys check."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/pll_ctrl_pkg.sv", "rtl/pll_monitor.sv", "rtl/pll_ctrl.sv"]
MODELS = ["model/model_params.sv", *(f"model/{block}.sv" for block in
                                      ("bias", "pfd", "cp", "lpf", "v2i", "ring", "outbuf", "mmd", "pll_analog"))]
BENCH = "model/logic_tb.sv"
PARAMS = "tests/cases/params_{}.txt"

# label, case, parameter file, second file for a drift (or None), ratio (0 where the case sets its own)
CASES = [
    *((f"cold_{corner}_{n}", "cold", corner, None, n) for corner in ("tt", "slow", "fast") for n in (16, 23, 30)),
    ("below_band_0_fast", "below_band_0", "fast", None, 0),
    ("above_band_15_slow", "above_band_15", "slow", None, 0),
    *((f"boundary_{corner}", "boundary", corner, None, 23) for corner in ("tt", "slow", "fast")),
    ("railed_tt", "railed", "tt", None, 0),
    ("slip_tt", "slip", "tt", None, 0),
    ("slip_relock_tt", "slip_relock", "tt", None, 0),
    ("held_band_slow_cold_slow", "held_band", "slow_cold", "slow", 0),
    ("held_band_fast_fast_hot", "held_band", "fast", "fast_hot", 0),
    ("cannot_hold_tt", "cannot_hold", "tt", None, 0),
    ("ratio_write_tt", "ratio_write", "tt", None, 0),
    ("bad_writes_tt", "bad_writes", "tt", None, 0),
    ("mon_fail_tt", "mon_fail", "tt", None, 0),
    ("reset", "reset", "tt", None, 0),
]

# The sweep moves every band's frequency in steps of 0.43 %, about a quarter of a preset code, so that
# the lock point falls at many places between two codes.
SWEEP_PULLS = [1.0 + 0.0043 * k for k in range(-10, 10)]
SWEEP_GROUPS = [(corner, n) for corner in ("tt", "slow", "fast") for n in (16, 23, 30)]
START_LIMIT_MV = 30.0


def parse_case(label, output, returncode):
    """(ran to its end, failed checks, figures, result lines) from one case's output."""
    ran = re.search(rf"^ran {re.escape(label)} failures (\d+)$", output, re.M)
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^figure (\w+) = (\S+)$", output, re.M)}
    lines = [line for line in output.splitlines() if line.startswith(("case ", "check "))]
    if returncode != 0 or not ran:
        return False, 1, figures, lines
    return True, int(ran.group(1)), figures, lines


def sweep_cases():
    return [(f"sweep_{corner}_{n}_{k}", "cold", corner, None, n, pull)
            for corner, n in SWEEP_GROUPS for k, pull in enumerate(SWEEP_PULLS)]


def sweep_summary(figures, labels):
    """Runs, worst start error in mV (signed), runs beyond START_LIMIT_MV and longest lock in us (inf when one
    never locked), for one group."""
    errors, locks = [], []
    for label in labels:
        for name, found in ((f"start_error_mv_{label}", errors), (f"lock_us_{label}", locks)):
            if name not in figures:
                raise ValueError(f"no figure {name}")
            found.append(figures[name])
    if not labels:
        raise ValueError("an empty group")
    worst = max(errors, key=abs)
    longest = max(locks) if min(locks) > 0.0 else float("inf")
    return len(labels), worst, sum(abs(error) > START_LIMIT_MV for error in errors), longest


def run_case(vvp, folder, case):
    label, which, corner, drift_to, ratio, *pull = case
    command = ["vvp", "-n", str(vvp), f"+case={which}", f"+label={label}", f"+params={ROOT / PARAMS.format(corner)}"]
    if drift_to:
        command.append(f"+params_to={ROOT / PARAMS.format(drift_to)}")
    if ratio:
        command.append(f"+ratio={ratio}")
    if pull:
        command.append(f"+pull={pull[0]:.6f}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(output)
    return parse_case(label, output, result.returncode)


def synthesis():
    """Latches from the RTL's Yosys check, or None when synthesis failed or printed no count."""
    result = subprocess.run(["make", "--no-print-directory", "synth"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    found = re.search(r"^latches = (\d+)$", result.stdout, re.M)
    if not found:
        print(result.stdout + result.stderr, file=sys.stderr)
        return None
    return int(found.group(1))


def sweep_report(cases, figures, failures, unfinished):
    print("corner  N  runs  worst start error  beyond 30 mV  longest lock")
    beyond, unreadable = 0, False
    for corner, n in SWEEP_GROUPS:
        labels = [case[0] for case in cases if case[2] == corner and case[4] == n and case[0] not in unfinished]
        try:
            runs, worst, over, longest = sweep_summary(figures, labels)
        except ValueError as problem:
            print(f"{corner:6} {n:2}  no summary: {problem}")
            unreadable = True
            continue
        beyond += over
        print(f"{corner:6} {n:2}  {runs:4}  {worst:+13.1f} mV  {over:12}  {longest:9.2f} us")
    print(f"failures = {failures}")
    print(f"beyond_30_mv = {beyond}")
    return 1 if unfinished or unreadable else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--only", help="labels of the cases to run, comma-separated, while working")
    parser.add_argument("--sweep", action="store_true",
                        help="cold starts with every band's frequency moved, for the start error at release")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / ("build/logic_sweep" if arguments.sweep else "build/logic")))
    folder.mkdir(parents=True, exist_ok=True)
    cases = sweep_cases() if arguments.sweep else CASES
    if arguments.only:
        wanted = set(arguments.only.split(","))
        cases = [case for case in cases if case[0] in wanted]
        if wanted - {case[0] for case in cases}:
            parser.error(f"no case {', '.join(sorted(wanted - {case[0] for case in cases}))}")

    missing = sorted({PARAMS.format(corner) for case in cases for corner in (case[2], case[3]) if corner
                      and not (ROOT / PARAMS.format(corner)).is_file()})
    if missing:
        print(f"logic failed: no parameter file {', '.join(missing)}", file=sys.stderr)
        return 1
    vvp = folder / "logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *RTL, *MODELS, BENCH], cwd=ROOT,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"logic failed: the bench does not compile\n{compiled.stdout}{compiled.stderr}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda case: run_case(vvp, folder, case), cases))

    failures, ran, unfinished, figures = 0, 0, [], {}
    for case, (finished, failed, found, lines) in zip(cases, results):
        for line in lines:
            print(line)
        if not finished:
            unfinished.append(case[0])
            print(f"case {case[0]}: did not run to its end; see {folder / (case[0] + '.log')}")
        ran += finished
        failures += failed
        figures.update(found)
    failed_cases = [case[0] for case, (finished, failed, _, _) in zip(cases, results) if failed or not finished]
    if failed_cases:
        print(f"failed cases: {', '.join(failed_cases)}")

    if arguments.sweep:
        return sweep_report(cases, figures, failures, unfinished)

    latches = synthesis()
    if latches is None:
        print("check synthesis: fail: Yosys did not finish or printed no latch count")
        failures += 1
    else:
        print(f"latches = {latches}")
        failures += latches

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"failures = {failures}")
    print(f"cases = {ran}")
    return 1 if unfinished or latches is None else 0


if __name__ == "__main__":
    sys.exit(main())
