#!/usr/bin/env python3
"""DAESP transistor two-tone run outside CI"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daesp import signoff_runs, two_tone  # noqa: E402
from daesp.model import Amplifier, Block  # noqa: E402
from daesp.model_bench import JOBS_VARIABLE, read_record  # noqa: E402
from daesp.signoff_runs import FIGURE, STATEMENT, list_table as table, read_netlists  # noqa: E402
from daesp.sweep import available_power, dbm  # noqa: E402
from daesp.waveform import MeasurementError  # noqa: E402

CONFIG = "sweeps/two_tone.toml"
DECK = "benches/two_tone.sp"
MODEL_CONFIG = "signoff/daesp.toml"
BENCH = "two_tone"
MODEL_BENCH = "model"
CORNERS = ["tt", "ff_cold_low"]
BLOCKS = ("power_stage", "driver", "bias_divider", "bias_generator")
PAGE = "doc/model_sweeps.rst"
MOST_JOBS = 2

# Level search
# The total output must come within TOLERANCE_DB of the model's P1dB less
# BACKOFF_DB in at most MOST_RUNS runs a corner.
BACKOFF_DB = 6.0
TOLERANCE_DB = 0.05
MOST_RUNS = 4

# Judgement of a finished run
AGREEMENT_DB = 1.0
SETTLED_DB = 0.05

# Figures that every run must print
MODEL_FIGURES = ("p1db_dbm", "imd3_dbc", "transistor_p1db_dbm")
TWO_TONE_FIGURES = ("tone_input_dbm", "total_output_dbm", "imd3_dbc", "imd3_low_dbc",
                    "imd3_high_dbc", "imd3_drift_db", "bias_drift_mv", "window_start_beat")


SCHEDULE = re.compile(r"^\.param ramp_cycles=(\d+) settle_beats=(\d+) saved_beats=(\d+)$", re.MULTILINE)


def report(message):
    signoff_runs.report("two_tone", message)


def read_schedule(path):
    """Ramp cycles, settling beats and saved beats of the two-tone deck."""
    match = SCHEDULE.search(Path(path).read_text())
    if not match:
        raise SystemExit(f"two_tone: {path} sets no ramp_cycles, settle_beats and saved_beats")
    ramp, settle, saved = (int(value) for value in match.groups())
    if saved != 2 * two_tone.WINDOW_BEATS:
        raise SystemExit(f"two_tone: {path} saves {saved} beats, and the post script reads two "
                         f"windows of {two_tone.WINDOW_BEATS}")
    return {"ramp_cycles": ramp, "settle_beats": settle, "saved_beats": saved}


@dataclass
class Run:
    """One signoff sim call and what it printed."""

    bench: str
    corner: str
    command: list = field(default_factory=list)
    tone_dbm: float = math.nan
    status: int = 0
    figures: dict = field(default_factory=dict)
    netlists: str = ""
    cells: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.problems)


@dataclass
class Corner:
    """The model bench and the level search at one corner."""

    name: str
    model_run: Run = None
    model: dict = field(default_factory=dict)
    target_dbm: float = math.nan
    start_dbm: float = math.nan
    steps: list = field(default_factory=list)
    model_at_final_dbc: float = math.nan
    problems: list = field(default_factory=list)

    @property
    def final(self):
        return self.steps[-1] if self.steps else None

    @property
    def failed(self):
        return bool(self.problems) or any(step.failed for step in self.steps)


def parse_output(run, text, status, wanted):
    """Read signoff's printout of one run into figures and problems."""
    run.status = status
    prefix = f"{run.bench} {run.corner}"
    lines = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("note:"):
            continue

        # Read the figure line
        if line.startswith(prefix) and ": " in line:
            lines += 1
            pairs = [FIGURE.fullmatch(item) for item in line.split(": ", 1)[1].split(", ")]
            if all(pairs):
                run.figures = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                run.problems.append(f"unparsed figure line: {line}")
            continue

        # Read the netlist statement, refuse anything else
        match = STATEMENT.fullmatch(line)
        if match:
            run.netlists = match["netlists"]
        else:
            run.problems.append(line)

    # Check the run as a whole
    if lines != 1:
        run.problems.append(f"signoff printed {lines} figure lines where one was asked for")
    missing = [name for name in wanted if name not in run.figures]
    if run.figures and missing:
        run.problems.append(f"the run printed no {', '.join(missing)}")
    if not run.netlists:
        run.problems.append("signoff printed no netlist statement")
    if status != 0:
        run.problems.append(f"signoff exited with {status}")
    return run


def check_netlists(run):
    """Require every drawn block's extraction in the run's netlists."""
    for block in BLOCKS:
        netlist = run.cells.get(block)
        if netlist is None:
            run.problems.append(f"the run folder holds no {block} netlist")
        elif "extracted" not in netlist:
            run.problems.append(f"{block} was simulated from its {netlist}, not its extraction")
    return run


def simulate(run, folder, wanted, environment=None):
    """Run one signoff sim call in its own folder and read what it printed."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    # Keep the printout beside the run folder, since signoff refuses a folder it did not write.
    log = folder.parent / f"{folder.name}.out"
    run.command += ["--samples", "0", "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, **(environment or {})))
        _, status, usage = os.wait4(process.pid, 0)
    run.wall_seconds = time.monotonic() - started
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    parse_output(run, log.read_text(), os.waitstatus_to_exitcode(status), wanted)
    run.cells = read_netlists(folder / "netlists")
    return check_netlists(run)


def run_model(corner, out):
    """The model bench at one corner, one ngspice at a time."""
    folder = out / f"model.{corner}"
    run = Run(bench=MODEL_BENCH, corner=corner,
              command=["signoff", "sim", MODEL_CONFIG, MODEL_BENCH, "--corner", corner])
    report(f"{corner}: running the model bench")
    simulate(run, folder, MODEL_FIGURES, {JOBS_VARIABLE: "1"})
    record = folder / "spec" / MODEL_BENCH / corner / "model_curves.json"
    if not run.failed and not record.is_file():
        run.problems.append(f"the model bench wrote no {record}")
    return run, record


def run_two_tone(corner, tone_dbm, number, out):
    """One two-tone run at one corner and tone level."""
    folder = out / f"two_tone.{corner}.{number}"
    run = Run(bench=BENCH, corner=corner, tone_dbm=tone_dbm,
              command=["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                       "--at", f"tone_dbm={tone_dbm:.4f}"])
    return simulate(run, folder, TWO_TONE_FIGURES)


def next_level(steps, target_dbm):
    """The next tone level: unit slope after one run, then the secant of the last two."""
    last = steps[-1]
    error = target_dbm - last.figures["total_output_dbm"]
    if len(steps) < 2:
        return last.tone_dbm + error
    before = steps[-2]
    slope = ((last.figures["total_output_dbm"] - before.figures["total_output_dbm"])
             / (last.tone_dbm - before.tone_dbm))
    if not 0.2 < slope < 5:
        raise MeasurementError(f"the total output moves {slope:.2f} dB a dB of tone level, "
                               "too far from 1 for a secant")
    return last.tone_dbm + error / slope


def judge(corner):
    """Problems of a corner whose level search finished."""
    final = corner.final
    problems = []
    if abs(final.figures["total_output_dbm"] - corner.target_dbm) > TOLERANCE_DB:
        error = final.figures["total_output_dbm"] - corner.target_dbm
        problems.append(f"the total output stayed {error:+.3f} dB from the target after "
                        f"{len(corner.steps)} runs")
    if abs(final.figures["imd3_drift_db"]) > SETTLED_DB:
        problems.append(f"IMD3 still moved {final.figures['imd3_drift_db']:+.3f} dB between the last "
                        "two windows")
    return problems


def run_corner(name, out):
    """The model bench, then the level search, at one corner."""
    corner = Corner(name=name)
    try:
        # Take P1dB and IMD3 from the model bench
        model, record = run_model(name, out)
        corner.model_run = model
        if model.failed:
            corner.problems += [f"model bench: {problem}" for problem in model.problems]
            return corner
        corner.model = model.figures
        corner.target_dbm = model.figures["p1db_dbm"] - BACKOFF_DB
        curves, _ = read_record(record)
        amplifier = Amplifier([Block(curve) for curve in curves])
        peak = amplifier.tone_peak_for(corner.target_dbm)
        corner.start_dbm = dbm(available_power(peak, two_tone.SOURCE_OHM))
        report(f"{name}: model P1dB {model.figures['p1db_dbm']:.2f} dBm, target total output "
               f"{corner.target_dbm:.2f} dBm, model IMD3 {model.figures['imd3_dbc']:.2f} dBc, "
               f"model tone level {corner.start_dbm:.3f} dBm, {model.cpu_seconds:.0f} s CPU")

        # Search the tone level
        level = corner.start_dbm
        for number in range(1, MOST_RUNS + 1):
            step = run_two_tone(name, level, number, out)
            corner.steps.append(step)
            if step.failed:
                corner.problems.append(f"run {number} failed: {'; '.join(step.problems)}")
                break
            error = step.figures["total_output_dbm"] - corner.target_dbm
            report(f"{name}: run {number} of at most {MOST_RUNS} at {level:.4f} dBm a tone, total "
                   f"output {step.figures['total_output_dbm']:.3f} dBm ({error:+.3f} dB), IMD3 "
                   f"{step.figures['imd3_dbc']:.2f} dBc, drift {step.figures['imd3_drift_db']:+.4f} dB, "
                   f"{step.cpu_seconds:.0f} s CPU")
            if abs(error) <= TOLERANCE_DB or number == MOST_RUNS:
                break
            level = next_level(corner.steps, corner.target_dbm)

        # Judge the last run against the model
        if not corner.failed:
            corner.problems += judge(corner)
            corner.model_at_final_dbc = amplifier.two_tone(amplifier.tone_peak_for(
                corner.final.figures["total_output_dbm"]))[1]
    except MeasurementError as error:
        corner.problems.append(str(error).splitlines()[0])
    return corner


def difference(corner):
    """Transistor IMD3 less the model's."""
    return corner.final.figures["imd3_dbc"] - corner.model["imd3_dbc"]


def verdict(corner):
    """One sentence on whether the transistors and the model agree at a corner."""
    if corner.failed:
        return f"At {corner.name} the run failed: {'; '.join(corner.problems)}."
    final = corner.final.figures
    gap = difference(corner)
    sides = final["imd3_low_dbc"] - final["imd3_high_dbc"]
    text = (f"At {corner.name} the transistors give {final['imd3_dbc']:.2f} dBc against the "
            f"model's {corner.model['imd3_dbc']:.2f} dBc, ")
    if abs(gap) <= AGREEMENT_DB:
        text += f"so the two agree within {AGREEMENT_DB:g} dB ({gap:+.2f} dB)."
    else:
        worse = "worse" if gap > 0 else "better"
        text += (f"{abs(gap):.2f} dB {worse} than the model, outside {AGREEMENT_DB:g} dB. "
                 f"The model has no memory and gives equal products on both sides, while the "
                 f"transistors' lower product lies {sides:+.2f} dB from the upper one, so that "
                 f"much of the gap comes from the envelope's memory in the chain. The model "
                 f"read at the transistors' own total output gives {corner.model_at_final_dbc:.2f} "
                 "dBc.")
    return text


def section(corners, record):
    """The page's two-tone section, between its markers."""
    names = [corner.name for corner in corners]
    schedule = record["schedule"]
    text = [two_tone.RECORD_BEGINS, "", two_tone.RECORD_TITLE, "-" * len(two_tone.RECORD_TITLE), "",
            "You run this record with ``make two-tone``, which writes this section only.",
            "It measures IMD3 on transistors at the operating point of the",
            "specification's stretch row, 6 dB below the model's P1dB, and puts the",
            "model's figure beside it. ``MODEL_WORST_CORNER`` in the Makefile names the",
            "model's worst corner for IMD3, which the record runs beside tt.",
            "",
            "At each corner the script runs the model bench for its P1dB and IMD3, then",
            f"``signoff sim {CONFIG} {BENCH} --corner CORNER --at tone_dbm=DBM``.",
            "That bench drives the whole chain of the power_high bench (driver, stage,",
            "bias generator, divider, balanced stand-ins and 50 ohm load) from two equal",
            f"tones {two_tone.SPACING / 1e6:g} MHz apart about {two_tone.CENTRE / 1e9:g} GHz, "
            "in series behind the bench's 50 ohm source.",
            f"The tones ramp in over {schedule['ramp_cycles']} carrier cycles and the bias settles "
            f"for {schedule['settle_beats']} beats of",
            f"{1e9 / two_tone.SPACING:g} ns. The post script then takes the spectra over two "
            f"windows of {two_tone.WINDOW_BEATS} beats each,",
            "where both tones and both third-order products fall on whole FFT bins. IMD3",
            "is the larger third-order product over the larger output tone, as in the",
            "model, and comes from the last window. Its drift is the change from the",
            "window before.",
            "",
            "The first run takes its tone level from the model. Each later run moves the",
            "level by the error in total output, first at a slope of 1 dB a dB and then",
            f"by the secant of the last two runs, until the total output lies within",
            f"{TOLERANCE_DB:g} dB of the target, in at most {MOST_RUNS} runs. A corner fails when",
            f"the level search ends outside that, or when IMD3 drifts by more than {SETTLED_DB:g} dB.",
            "",
            f"Run: revision {record['revision']}, corners {' and '.join(names)}, "
            f"``{record['command']}``.",
        ]
    if record["changed"]:
        text += [f"The working tree differed from that revision in {', '.join(record['changed'])}."]
    else:
        text += ["The working tree had no changes against that revision."]
    text += [f"The whole run took {record['wall_minutes']:.1f} minutes of wall time and "
             f"{record['cpu_minutes']:.1f} CPU minutes (user and system, the script and all it "
             f"started{', the extraction included' if record['extraction'] else ''}), "
             f"at most {record['jobs']} ngspice at a time.", ""]

    # Name the netlists
    cells = {}
    for corner in corners:
        for step in corner.steps:
            for cell, netlist in step.cells.items():
                cells.setdefault(cell, set()).add(netlist)
    if cells:
        text += ["The two-tone runs simulated these netlists, with the estimated wire loads",
                 "between the blocks and the well junctions of the stack.", ""]
        text += table(["cell", "netlist"], [[cell, " and ".join(sorted(kinds))]
                                            for cell, kinds in sorted(cells.items())])

    # Compare with the model
    lines = []
    for corner in corners:
        if corner.failed and corner.final is None:
            lines.append([corner.name, "**failed**", "", "", "", "", "", ""])
            continue
        final = corner.final.figures
        agree = "yes" if not corner.failed and abs(difference(corner)) <= AGREEMENT_DB else "**no**"
        lines.append([corner.name, f"{corner.model['p1db_dbm']:.2f}", f"{corner.target_dbm:.2f}",
                      f"{final['total_output_dbm']:.2f}",
                      f"{final['imd3_dbc']:.2f} ({final['imd3_low_dbc']:.2f} / {final['imd3_high_dbc']:.2f})",
                      f"{corner.model['imd3_dbc']:.2f}", f"{difference(corner):+.2f}", agree])
    text += ["The transistor figures below are extracted, the model's are from the model",
             "fitted to the extracted blocks at the same corner.", ""]
    text += table(["corner", "model P1dB (dBm)", "target total output (dBm)",
                   "transistor total output (dBm)", "transistor IMD3, lower / upper (dBc)",
                   "model IMD3 (dBc)", "difference (dB)", f"within {AGREEMENT_DB:g} dB"], lines)
    text += [verdict(corner) for corner in corners]
    text += [""]

    # List each corner's steps
    for corner in corners:
        if not corner.steps:
            continue
        text += [f"The level search at {corner.name} started from the model's tone level of "
                 f"{corner.start_dbm:.3f} dBm.", ""]
        rows = []
        for number, step in enumerate(corner.steps, 1):
            if step.failed:
                rows.append([str(number), f"{step.tone_dbm:.4f}", "**failed**", "", "", "", "",
                             f"{step.cpu_seconds:.0f}"])
                continue
            figures = step.figures
            rows.append([str(number), f"{step.tone_dbm:.4f}", f"{figures['total_output_dbm']:.3f}",
                         f"{figures['total_output_dbm'] - corner.target_dbm:+.3f}",
                         f"{figures['imd3_dbc']:.2f}", f"{figures['imd3_drift_db']:+.4f}",
                         f"{figures['bias_drift_mv']:.3f}", f"{step.cpu_seconds:.0f}"])
        text += table(["run", "tone level (dBm available)", "total output (dBm)",
                       "from target (dB)", "IMD3 (dBc)", "IMD3 drift (dB)",
                       "largest bias drift (mV)", "CPU (s)"], rows)
    text += ["", two_tone.RECORD_ENDS]
    return text


def write_record(page, corners, record):
    """Put the section into the page, keeping the rest as the model sweeps wrote it."""
    if not page.is_file():
        raise SystemExit(f"two_tone: {page} is missing, and make model-sweeps writes it")
    page.write_text(two_tone.with_record(page.read_text(), section(corners, record)))
    report(f"wrote the two-tone section of {page}")


def build(arguments):
    """Extract the blocks, as make two-tone requires."""
    report("extracting the blocks with make extracted")
    result = subprocess.run(["make", "--no-print-directory", "extracted"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise SystemExit(f"two_tone: make extracted failed\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def run_all(arguments):
    """Every corner, at most two side by side, each one ngspice at a time."""
    head, changed = signoff_runs.revision("two_tone", (arguments.page,))
    out = Path(arguments.out)
    report(f"corners {' and '.join(arguments.corners)} at revision {head}, {arguments.jobs} at once")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        corners = list(pool.map(lambda name: run_corner(name, out), arguments.corners))
    return corners, {"revision": head, "changed": changed, "jobs": arguments.jobs,
                     "schedule": read_schedule(ROOT / DECK),
                     "command": "make two-tone" if arguments.extract else
                     "python3 scripts/two_tone.py " + " ".join(sys.argv[1:])}


def main():
    parser = argparse.ArgumentParser(description="Transistor two-tone IMD3 beside the model's")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--out", default="build/two_tone")
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--extract", action="store_true",
                        help="run make extracted first, inside the timed run")
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the section from the record without simulating")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie from 1 to {MOST_JOBS}")
    record_path = Path(arguments.out) / "two_tone.json"

    # Run, or read the record
    if arguments.from_record:
        report(f"reading {record_path}")
        stored = json.loads(record_path.read_text())
        record = stored["record"]
        corners = []
        for entry in stored["corners"]:
            steps = [Run(**step) for step in entry.pop("steps")]
            model_run = entry.pop("model_run")
            corners.append(Corner(**entry, steps=steps,
                                  model_run=Run(**model_run) if model_run else None))
    else:
        started = time.monotonic()
        if arguments.extract:
            build(arguments)
        corners, record = run_all(arguments)
        times = os.times()
        record["extraction"] = arguments.extract
        record["wall_minutes"] = (time.monotonic() - started) / 60
        record["cpu_minutes"] = (times.user + times.system + times.children_user
                                 + times.children_system) / 60
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(
            {"record": record, "corners": [asdict(corner) for corner in corners]}, indent=1))
        report(f"wrote {record_path}")

    # Record and summarise
    write_record(Path(arguments.page), corners, record)
    for corner in corners:
        report(verdict(corner))
    report(f"{record['wall_minutes']:.1f} min wall, {record['cpu_minutes']:.1f} CPU min")
    return 1 if any(corner.failed for corner in corners) else 0


if __name__ == "__main__":
    sys.exit(main())
