#!/usr/bin/env python3
"""Whether a signoff run simulated a cell's own extraction at every corner, and met its bench's rows there."""

import argparse
import re
import sys
from pathlib import Path

import rows


class ExtractionError(ValueError):
    """A run whose netlists cannot show that the cell was simulated as extracted."""


def subcircuit(text, cell):
    """The lines of .subckt CELL up to its .ends, or an error where it is missing or given twice."""
    found = re.findall(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b", text, flags=re.M | re.S | re.I)
    if len(found) != 1:
        raise ExtractionError(f"{len(found)} definitions of .subckt {cell}, one expected")
    return found[0]


def wiring_capacitors(block):
    """Number of capacitor instances in a subcircuit."""
    return sum(1 for line in block.splitlines() if re.match(r"^c\S*\s", line, flags=re.I))


def check(run, cell, bench, corners, config):
    """Lines to print; raises ExtractionError where a corner's run did not simulate the extraction."""
    extracted_path = run / "netlists" / f"{cell}.spice"
    try:
        extracted = subcircuit(extracted_path.read_text(), cell)
    except OSError as error:
        raise ExtractionError(f"cannot read {extracted_path}: {error.strerror}") from None
    count = wiring_capacitors(extracted)
    if count == 0:
        raise ExtractionError(f"{extracted_path} holds no wiring capacitor, so it is not an extraction")

    lines = [f"{cell}: {count} wiring capacitors in {extracted_path}"]
    for corner in corners:
        deck_cells = run / "spec" / bench / corner / "cells.spice"
        try:
            simulated = subcircuit(deck_cells.read_text(), cell)
        except OSError as error:
            raise ExtractionError(f"cannot read {deck_cells}: {error.strerror}") from None
        if simulated != extracted:
            raise ExtractionError(f"the {cell} simulated at {corner} is not the extraction in {extracted_path}")
        lines.append(f"{corner}: {bench} simulated the extracted {cell}")

    verdicts, passed = rows.verdicts(run / "spec" / "table.md", config, bench)
    return lines + verdicts, passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/NAME of a whole signoff run")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("cell")
    parser.add_argument("bench")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()
    try:
        lines, passed = check(arguments.run, arguments.cell, arguments.bench, arguments.corners, arguments.config)
    except (ExtractionError, rows.RowError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{arguments.bench}: {'every row met on the extracted ' + arguments.cell if passed else 'a row is missed or unmeasured'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
