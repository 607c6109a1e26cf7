#!/usr/bin/env python3
"""Run bench decks on the kit's plain ngspice models at -40 and 125 C, where xhigh_po keeps its temperature coefficient."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = KIT / "libs.tech/ngspice/sky130.lib.spice"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# process section, supply and temperature, as the specification's corners pair them
CONDITIONS = [("tt", 1.8, -40), ("tt", 1.8, 125), ("ss", 1.71, -40), ("ss", 1.71, 125), ("ff", 1.89, -40), ("ff", 1.71, 125)]
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")


class PlainError(RuntimeError):
    """A run that failed or printed nothing to report."""


def figures(text):
    """The deck's figures, name = number, in the order printed; a garbled value is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlainError(f"unparsed figure line: {line.strip()}") from None
    if not found:
        raise PlainError("the deck printed no figures")
    return found


def kit_cells(text):
    """Transistor netlists of the kit standard cells that the deck or the leaf netlists use."""
    names = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", text)))
    library = CELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S | re.I)
        if not match:
            raise PlainError(f"the kit has no {name}")
        found.append(match.group(0))
    return "\n".join(found)


def wrap(deck, process, vdd, temp, netlists):
    """The deck with its title line first, then the plain models, supply, temperature and cells."""
    title, _, body = Path(deck).read_text().partition("\n")
    cells = "\n".join(f".include {path}" for path in netlists)
    used = body + "".join(Path(path).read_text() for path in netlists)
    return (f"{title} (plain models, {process}, {vdd} V, {temp} C)\n"
            f".lib {LIBRARY} {process}\n.temp {temp}\n.param vdd={vdd}\n{cells}\n{kit_cells(used)}\n{body}")


def run(deck, process, vdd, temp, netlists, folder):
    """Simulate one wrapped deck in its own folder and return its figures."""
    name = f"{Path(deck).stem}_{process}_{temp:+d}".replace("+", "p").replace("-", "m")
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (where / "run.sp").write_text(wrap(deck, process, vdd, temp, netlists))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or errors:
        raise PlainError(f"{name}: ngspice failed ({errors[:2] or result.returncode}); see {where / 'run.log'}")
    return name, figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", help="bench decks to run")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    parser.add_argument("--folder", default=str(ROOT / "build/plain"), help="where the runs go")
    parser.add_argument("--only", action="append", default=[], metavar="PROCESS:TEMP",
                        help="run only these conditions, for example ss:-40 (repeatable)")
    arguments = parser.parse_args()
    netlists = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not netlists:
        parser.error("build/netlist holds no netlists: run make netlist first")
    if not LIBRARY.is_file():
        parser.error(f"{LIBRARY} is missing")
    missing = [deck for deck in arguments.decks if not Path(deck).is_file()]
    if missing:
        parser.error(f"no such deck: {', '.join(missing)}")

    conditions = [condition for condition in CONDITIONS
                  if not arguments.only or f"{condition[0]}:{condition[2]}" in arguments.only]
    if not conditions:
        parser.error(f"no condition matches {', '.join(arguments.only)}")
    jobs = [(deck, *condition) for deck in arguments.decks for condition in conditions]
    failed = []

    def one(job):
        try:
            return run(*job, netlists, Path(arguments.folder))
        except PlainError as error:
            failed.append(str(error))
            return None

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for (deck, process, vdd, temp), result in zip(jobs, pool.map(one, jobs)):
            if result is not None:
                text = ", ".join(f"{key}={value:.5g}" for key, value in result[1].items())
                print(f"{Path(deck).stem} {process} {vdd} V {temp} C: {text}", flush=True)
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
