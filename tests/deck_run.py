"""Running a bench deck on model cells in ngspice, and reading its printed figures."""

import re
import subprocess
import tempfile
from pathlib import Path


def simulate(name, deck):
    """ngspice's output for one deck, run in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figures(output):
    """Every 'name = value' line of the output."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found
