#!/usr/bin/env python3
"""Each row's verdict for one bench at one corner, as signoff wrote it in spec/table.md; fails unless every row is met."""

import argparse
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RowError(ValueError):
    """A table or configuration whose verdicts cannot be read."""


def spec_rows(config, bench):
    """Name and about of every [[spec]] row of the bench, includes followed.

    signoff sim judges a bench's rows at the corner that it runs, a row limited to other corners too.
    """
    rows = []
    seen = set()

    def read(path):
        path = (ROOT / path).resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include)
        for row in data.get("spec", []):
            if row.get("figure", "").split(".")[0] == bench:
                rows.append((row["name"], row.get("about", row["name"])))

    read(config)
    if not rows:
        raise RowError(f"{config} has no row on bench {bench}")
    return rows


def table_rows(table):
    """(about, status) for each line of a spec/table.md."""
    try:
        lines = Path(table).read_text().splitlines()
    except OSError as error:
        raise RowError(f"cannot read {table}: {error.strerror}") from None
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 3 or lines[0].strip() != header:
        raise RowError(f"{table} does not start with signoff's table header")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or not cells[0]:
            raise RowError(f"{table} has a line that is not a row: {line!r}")
        found.append((cells[0], cells[7]))
    return found


def verdicts(table, config, bench, unmeasured=()):
    """Lines to print and whether every row is met, a listed unmeasured row apart."""
    expected = spec_rows(config, bench)
    names = {}
    for name, about in expected:
        names.setdefault(about, []).append(name)
    found = table_rows(table)
    if Counter(about for about, _ in found) != Counter(about for _, about in expected):
        missing = sorted(set(about for _, about in expected) - set(about for about, _ in found))
        extra = sorted(set(about for about, _ in found) - set(about for _, about in expected))
        raise RowError(f"{table} does not hold the rows of {bench} (missing {missing}, unknown {extra})")

    lines, passed = [], True
    for about, status in found:
        name = " or ".join(names[about])
        if status.startswith("met"):
            lines.append(f"met: {name} ({status})")
        elif status.startswith("missed"):
            lines.append(f"MISSED: {name} ({status})")
            passed = False
        elif status == "not measured" and all(one in unmeasured for one in names[about]):
            lines.append(f"not judged: {name}, whose figure the run does not print yet")
        elif status == "not measured":
            lines.append(f"NOT MEASURED: {name}")
            passed = False
        else:
            raise RowError(f"{table} gives {name} a status that is not a verdict: {status!r}")
    return lines, passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md that signoff sim left")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("bench")
    parser.add_argument("--unmeasured", nargs="*", default=[], help="rows whose figure the bench does not print yet")
    arguments = parser.parse_args()
    try:
        lines, passed = verdicts(arguments.table, arguments.config, arguments.bench, arguments.unmeasured)
    except RowError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{arguments.bench}: {'every judged row met' if passed else 'a row is missed or unmeasured'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
