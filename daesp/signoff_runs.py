"""Shared reading of signoff sim runs for the sweeps outside CI."""

import re
import subprocess
import sys
import threading
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})")
STATEMENT = re.compile(r"Not a sign-off\. (?P<netlists>.+); runs in (?P<folder>.+)")

PRINTING = threading.Lock()


def report(program, message):
    """Print one progress line whole, whichever run finishes."""
    with PRINTING:
        sys.stdout.write(f"{program}: {message}\n")
        sys.stdout.flush()


def read_netlists(folder):
    """The netlist that signoff simulated for each cell, from its netlists folder."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cell = path.name.split(".")[0]
        if path.name == f"{cell}.schematic.spice":
            cells[cell] = "schematic"
            continue
        first = path.read_text().splitlines()[:1]
        heading = first[0].lstrip("* ").strip() if first else ""
        if heading.startswith(f"{cell}, "):
            cells[cell] = heading[len(cell) + 2:]
        else:
            cells[cell] = f"netlist {path.name}"
    return cells


def revision(program, generated=()):
    """The short revision and the paths that differ from it, less the generated ones."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"{program}: git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                            check=True)
    changed = sorted(line[3:] for line in status.stdout.splitlines()
                     if line[3:] not in generated)
    return head.stdout.strip(), changed


def list_table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]
