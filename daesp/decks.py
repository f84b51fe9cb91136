"""ngspice runs of the project's own decks."""

import os
import subprocess
import sys
from pathlib import Path

from daesp.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOG_LINES = 15


def compose(deck, header, netlist):
    """A runnable deck: the deck's title, the corner's header and cells, then its body."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(name, deck, data_name, folder, header, netlist):
    """Run one deck in its own folder and return the path of the data it wrote."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(compose(ROOT / deck, header, netlist))
    print(f"{name}: simulating {deck}", file=sys.stderr, flush=True)

    # Run ngspice with ROOT for the decks' includes
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(run_folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    data = run_folder / data_name
    if result.returncode != 0 or not data.is_file():
        tail = (run_folder / "ngspice.log").read_text().splitlines()[-LOG_LINES:]
        raise MeasurementError(f"the {name} run failed (exit {result.returncode}):\n" + "\n".join(tail))
    return data
