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
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daesp import signoff_runs, two_tone  # noqa: E402
from daesp.model import TWO_TONE_SAMPLES, Amplifier, Block  # noqa: E402
from daesp.model_bench import JOBS_VARIABLE, read_record  # noqa: E402
from daesp.signoff_runs import FIGURE, STATEMENT, list_table as table, read_netlists  # noqa: E402
from daesp.sweep import available_power, dbm  # noqa: E402
from daesp.waveform import MeasurementError  # noqa: E402

CONFIG = "sweeps/two_tone.toml"
DECK = "benches/two_tone.sp"
MODEL_CONFIG = "signoff/daesp.toml"
BENCH = "two_tone"
MODEL_BENCH = "model"
TYPICAL = "tt"
MODEL_CORNERS = ["tt", "ss_cold_low", "ss_cold_high", "ss_hot_high", "ff_cold_low"]
BLOCKS = ("power_stage", "driver", "bias_divider", "bias_generator")
PAGE = "doc/model_sweeps.rst"
MOST_JOBS = 2

# Level search
# The total output must come within TOLERANCE_DB of the transistors' P1dB
# less BACKOFF_DB in at most MOST_RUNS runs a corner.
BACKOFF_DB = 6.0
TOLERANCE_DB = 0.05
MOST_RUNS = 4

# Judgement of a finished run
AGREEMENT_DB = 1.0
SETTLED_DB = 0.05

# The model's own two-tone figure, recomputed from its record, must match its printout
REPRINT_DB = 0.01

# Samples of the model's envelope in its check, eight times its own
FINE_SAMPLES = 8 * TWO_TONE_SAMPLES

# Figures that every run must print
MODEL_FIGURES = ("p1db_dbm", "imd3_dbc", "transistor_p1db_dbm", "fit_error_db", "fit_error_degrees")
TWO_TONE_FIGURES = ("tone_input_dbm", "total_output_dbm", "imd3_dbc", "imd3_low_dbc",
                    "imd3_high_dbc", "imd3_drift_db", "bias_drift_mv", "window_start_beat")

SCHEDULE = re.compile(r"^\.param ramp_cycles=(\d+) settle_beats=(\d+) saved_beats=(\d+)$", re.MULTILINE)
ROW = re.compile(r"row (?P<name>\w+), (?P<verdict>\w+)(?: on the [^:]+)?: \S+.* at \S+")


def report(message):
    signoff_runs.report("two_tone", message)


def signed(value, digits=2):
    """A signed figure that never prints as -0.00."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def stretch_rows(path):
    """Names of the stretch rows of a configuration and the files it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
        names = {row["name"] for row in config.get("spec", []) if row.get("stretch")}
        included = config.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            names |= stretch_rows(ROOT / other)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"two_tone: cannot read the rows of {path} ({error})") from None
    return names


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
    missed: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.problems)


@dataclass
class Corner:
    """The model bench and the level search at one corner.

    parts splits the gap between the transistors and the model's printed
    figure into the level, the model's blocks and what remains.
    """

    name: str
    model_run: Run = None
    record: str = ""
    target_dbm: float = math.nan
    start_dbm: float = math.nan
    steps: list = field(default_factory=list)
    parts: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def model(self):
        return self.model_run.figures if self.model_run else {}

    @property
    def final(self):
        return self.steps[-1] if self.steps else None

    @property
    def failed(self):
        return (bool(self.problems) or (self.model_run is not None and self.model_run.failed)
                or any(step.failed for step in self.steps))


def parse_output(run, text, status, wanted, stretch=frozenset()):
    """Read signoff's printout of one run into figures and problems.

    A missed row that is not in stretch gates the run, so signoff exits with
    1 and the figures still stand.
    """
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

        # Keep the rows that a gating verdict missed
        if line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match:
                run.problems.append(f"unparsed row line: {line}")
            elif match["verdict"] not in ("met", "missed"):
                run.problems.append(f"row verdict {match['verdict']!r} is not met or missed: {line}")
            elif match["verdict"] == "missed" and match["name"] not in stretch:
                run.missed.append(match["name"])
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
    # Accept exit 1 only from a missed gating row
    if status != 0 and not (status == 1 and run.missed and not run.problems):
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


def simulate(run, folder, wanted, environment=None, stretch=frozenset()):
    """Run one signoff sim call in its own folder and read what it printed."""
    folder.parent.mkdir(parents=True, exist_ok=True)

    # Keep the printout beside the run folder, since signoff refuses a folder it did not write
    log = folder.parent / f"{folder.name}.out"
    run.command += ["--samples", "0", "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, **(environment or {})))
        _, status, usage = os.wait4(process.pid, 0)
    run.wall_seconds = time.monotonic() - started
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    parse_output(run, log.read_text(), os.waitstatus_to_exitcode(status), wanted, stretch)
    run.cells = read_netlists(folder / "netlists")
    return check_netlists(run)


def run_model(name, out):
    """The model bench at one corner, one ngspice at a time."""
    folder = out / f"model.{name}"
    corner = Corner(name=name)
    corner.model_run = Run(bench=MODEL_BENCH, corner=name,
                           command=["signoff", "sim", MODEL_CONFIG, MODEL_BENCH, "--corner", name])
    report(f"{name}: running the model bench")
    simulate(corner.model_run, folder, MODEL_FIGURES, {JOBS_VARIABLE: "1"},
             stretch_rows(ROOT / MODEL_CONFIG))
    record = folder / "spec" / MODEL_BENCH / name / "model_curves.json"
    if corner.model_run.failed:
        report(f"{name}: the model bench failed: {'; '.join(corner.model_run.problems)}")
    elif not record.is_file():
        corner.model_run.problems.append(f"the model bench wrote no {record}")
    else:
        corner.record = str(record)
        missed = ", ".join(corner.model_run.missed)
        report(f"{name}: model IMD3 {corner.model['imd3_dbc']:.2f} dBc, model P1dB "
               f"{corner.model['p1db_dbm']:.2f} dBm, transistor P1dB "
               f"{corner.model['transistor_p1db_dbm']:.2f} dBm, "
               f"{corner.model_run.cpu_seconds:.0f} s CPU"
               + (f", gating rows missed: {missed}" if missed else ""))
    return corner


def worst_corner(corners):
    """The corner whose model gives the highest IMD3, among those whose bench ran."""
    ran = [corner for corner in corners if not corner.model_run.failed]
    if not ran:
        raise MeasurementError("no model bench ran")
    return max(ran, key=lambda corner: corner.model["imd3_dbc"]).name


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
        problems.append(f"the total output stayed {signed(error, 3)} dB from the target after "
                        f"{len(corner.steps)} runs")
    if abs(final.figures["imd3_drift_db"]) > SETTLED_DB:
        problems.append(f"IMD3 still moved {signed(final.figures['imd3_drift_db'], 3)} dB between the last "
                        "two windows")
    return problems


def gap_parts(model, amplifier, chain, transistor):
    """Split the transistors' IMD3 less the model's printed figure into four parts.

    level: the model read at the transistors' own total output, less its
    printed figure at its own P1dB less the back-off. blocks: a memoryless
    fit to the chain's single-tone transistor sweep, less the model's
    cascade of block runs, both at that output. mean: the mean in dB of the
    transistors' lower and upper IMD3, less that chain fit. sides: the worse
    product less that mean, half the products' difference, which no
    memoryless model gives. The four add up to the whole gap.
    """
    output = transistor["total_output_dbm"]
    model_at_output = amplifier.two_tone(amplifier.tone_peak_for(output))[1]
    chain_at_output = chain.two_tone(chain.tone_peak_for(output))[1]
    mean = (transistor["imd3_low_dbc"] + transistor["imd3_high_dbc"]) / 2
    backoff_peak = amplifier.tone_peak_for(model["p1db_dbm"] - BACKOFF_DB)
    return {
        "gap_db": transistor["imd3_dbc"] - model["imd3_dbc"],
        "level_db": model_at_output - model["imd3_dbc"],
        "blocks_db": chain_at_output - model_at_output,
        "mean_db": mean - chain_at_output,
        "sides_db": transistor["imd3_dbc"] - mean,
        "model_at_output_dbc": model_at_output,
        "chain_at_output_dbc": chain_at_output,
        "mean_dbc": mean,
        "model_reprinted_dbc": amplifier.two_tone(backoff_peak)[1],
        "model_fine_dbc": amplifier.two_tone(backoff_peak, FINE_SAMPLES)[1],
        "chain_fit_error_db": chain.blocks[0].error_db,
        "chain_fit_error_degrees": chain.blocks[0].error_degrees,
        "difference_db": transistor["imd3_low_dbc"] - transistor["imd3_high_dbc"],
    }


def search(corner, out):
    """The level search at one corner whose model bench ran."""
    name = corner.name
    try:
        # Aim at the transistors' P1dB less the back-off, starting from the model's level
        corner.target_dbm = corner.model["transistor_p1db_dbm"] - BACKOFF_DB
        curves, transistors = read_record(corner.record)
        amplifier = Amplifier([Block(curve) for curve in curves])
        chain = two_tone.chain_amplifier(transistors)
        peak = amplifier.tone_peak_for(corner.target_dbm)
        corner.start_dbm = dbm(available_power(peak, two_tone.SOURCE_OHM))
        report(f"{name}: target total output {corner.target_dbm:.2f} dBm, model tone level "
               f"{corner.start_dbm:.3f} dBm")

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
                   f"output {step.figures['total_output_dbm']:.3f} dBm ({signed(error, 3)} dB), IMD3 "
                   f"{step.figures['imd3_dbc']:.2f} dBc, drift {signed(step.figures['imd3_drift_db'], 4)} dB, "
                   f"{step.cpu_seconds:.0f} s CPU")
            if abs(error) <= TOLERANCE_DB or number == MOST_RUNS:
                break
            level = next_level(corner.steps, corner.target_dbm)

        # Judge the last run and split its gap from the model
        if not corner.failed:
            corner.problems += judge(corner)
            corner.parts = gap_parts(corner.model, amplifier, chain, corner.final.figures)
            reprint = corner.parts["model_reprinted_dbc"] - corner.model["imd3_dbc"]
            if abs(reprint) > REPRINT_DB:
                corner.problems.append(f"the model's record gives IMD3 {signed(reprint, 3)} dB from its "
                                       "printed figure")
    except MeasurementError as error:
        corner.problems.append(str(error).splitlines()[0])
    return corner


def agrees(corner):
    return not corner.failed and abs(corner.parts["gap_db"]) <= AGREEMENT_DB


def verdict(corner):
    """One sentence on whether the transistors and the model agree at a corner."""
    if corner.failed:
        return f"At {corner.name} the run failed: {'; '.join(corner.problems)}."
    final, parts = corner.final.figures, corner.parts
    text = (f"At {corner.name} the transistors give {final['imd3_dbc']:.2f} dBc against the "
            f"model's {corner.model['imd3_dbc']:.2f} dBc, ")
    if agrees(corner):
        return text + f"so the two agree within {AGREEMENT_DB:g} dB ({signed(parts['gap_db'])} dB)."
    side = "worse" if parts["gap_db"] > 0 else "better"
    return text + (f"{abs(parts['gap_db']):.2f} dB {side} than the model, outside "
                   f"{AGREEMENT_DB:g} dB.")


def reasons(corner):
    """Sentences on where the gap at one corner comes from, from its own figures."""
    final, parts = corner.final.figures, corner.parts
    named = {"the level": parts["level_db"], "the model's blocks": parts["blocks_db"],
             "the products' mean": parts["mean_db"],
             "the difference between the products": parts["sides_db"]}
    largest = max(named, key=lambda key: abs(named[key]))
    return [
        f"At {corner.name}, of the {signed(parts['gap_db'])} dB, the level gives "
        f"{signed(parts['level_db'])} dB, since the model read at the transistors' total output of "
        f"{final['total_output_dbm']:.2f} dBm gives {parts['model_at_output_dbc']:.2f} dBc. The "
        f"model's blocks give {signed(parts['blocks_db'])} dB. A memoryless fit to the chain's own "
        f"single-tone transistor sweep, within {parts['chain_fit_error_db']:.3f} dB and "
        f"{parts['chain_fit_error_degrees']:.2f} degrees, gives {parts['chain_at_output_dbc']:.2f} "
        "dBc at that output against the model's cascade of the driver and stage block runs. The "
        f"mean of the transistors' lower and upper IMD3, {parts['mean_dbc']:.2f} dBc, lies "
        f"{signed(parts['mean_db'])} dB from that fit. The worse product lies {signed(parts['sides_db'])} "
        f"dB above the mean, half the {signed(parts['difference_db'])} dB between the lower and the "
        "upper product, which no memoryless model gives. The largest part is "
        f"{largest}.",
        "",
        f"Settling moved IMD3 by {signed(final['imd3_drift_db'], 4)} dB and the bias nodes by at most "
        f"{final['bias_drift_mv']:.3f} mV between the last two windows. The model with "
        f"{FINE_SAMPLES} samples of its envelope in place of {TWO_TONE_SAMPLES} gives "
        f"{signed(parts['model_fine_dbc'] - corner.model['imd3_dbc'], 4)} dB from its printed figure.",
        "",
    ]


def section(model_corners, corners, record):
    """The page's two-tone section, between its markers."""
    schedule = record["schedule"]
    names = [corner.name for corner in corners]
    text = [two_tone.RECORD_BEGINS, "", two_tone.RECORD_TITLE, "-" * len(two_tone.RECORD_TITLE), "",
            "This section measures IMD3 on transistors at the operating point of the",
            "specification's stretch row and puts the model's figure beside it. You",
            "rerun it with ``make two-tone``, which rewrites this section only.",
            "",
            "The script runs the model bench",
            f"(``signoff sim {MODEL_CONFIG} {MODEL_BENCH} --corner CORNER --samples 0``) at "
            f"{', '.join(record['model_corners'])}",
            "and takes the transistor two-tone run at tt and at the corner where the",
            "model's IMD3 is highest. Each run is",
            f"``signoff sim {CONFIG} {BENCH} --corner CORNER --at tone_dbm=DBM``.",
            "That bench drives the whole chain of the power_high bench, the balanced",
            "input stand-in, driver, stage, bias generator, divider and balanced output",
            f"stand-in into 50 ohm, from two equal tones {two_tone.SPACING / 1e6:g} MHz apart about "
            f"{two_tone.CENTRE / 1e9:g} GHz",
            "in series behind the bench's 50 ohm source.",
            "",
            f"The tones ramp in over {schedule['ramp_cycles']} carrier cycles and the chain settles for "
            f"{schedule['settle_beats']} beats of {1e9 / two_tone.SPACING:g} ns.",
            f"The post script then takes the spectra over two windows of {two_tone.WINDOW_BEATS} "
            "beats each, where both tones",
            "and both third-order products fall on whole FFT bins. Each product is read",
            "against its neighbouring tone, and IMD3 is the worse of the two, from the",
            "last window. Its drift is the change from the window before.",
            "",
            f"The target total output is the transistors' P1dB less {BACKOFF_DB:g} dB, from the "
            "power_high sweep",
            "that the model bench runs at the same corner. The first run takes its tone",
            "level from the model. Each later run moves the level by the error in total",
            "output, first at a slope of 1 dB a dB and then by the secant of the last two",
            f"runs, until the total output lies within {TOLERANCE_DB:g} dB of the target, in at "
            f"most {MOST_RUNS} runs.",
            "A corner fails when the search ends outside that, or when IMD3 drifts by",
            f"more than {SETTLED_DB:g} dB.",
            "",
            f"Run: revision {record['revision']}, corners {' and '.join(names)}, "
            f"``{record['command']}``."]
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
    for corner in model_corners + corners:
        runs = ([corner.model_run] if corner.model_run else []) + corner.steps
        for run in runs:
            for cell, netlist in run.cells.items():
                cells.setdefault(cell, set()).add(netlist)
    if cells:
        text += ["Every run simulated these netlists, with the estimated wire loads between",
                 "the blocks and the well junctions of the stack.", ""]
        text += table(["cell", "netlist"], [[cell, " and ".join(sorted(kinds))]
                                            for cell, kinds in sorted(cells.items())])

    # Compare with the model
    lines = []
    for corner in corners:
        if corner.failed and not corner.parts:
            lines.append([corner.name, "**failed**", "", "", "", "", "", "", ""])
            continue
        final, parts = corner.final.figures, corner.parts
        lines.append([corner.name, f"{corner.model['p1db_dbm']:.2f}",
                      f"{corner.model['transistor_p1db_dbm']:.2f}", f"{corner.target_dbm:.2f}",
                      f"{final['total_output_dbm']:.2f}",
                      f"{final['imd3_dbc']:.2f} ({final['imd3_low_dbc']:.2f} / {final['imd3_high_dbc']:.2f})",
                      f"{corner.model['imd3_dbc']:.2f}", f"{signed(parts['gap_db'])}",
                      "yes" if agrees(corner) else "**no**"])
    text += ["The transistor figures below are extracted, from the two-tone runs. The",
             "model's are from the model fitted to the extracted blocks at the same",
             "corner, as the model bench prints them.", ""]
    text += table(["corner", "model P1dB (dBm)", "transistor P1dB (dBm)",
                   "target total output (dBm)", "transistor total output (dBm)",
                   "transistor IMD3, worse (lower / upper) (dBc)", "model IMD3 (dBc)",
                   "transistors less model (dB)", f"within {AGREEMENT_DB:g} dB"], lines)
    text += [verdict(corner) for corner in corners]
    text += [""]

    # Split each gap
    split = [corner for corner in corners if corner.parts and not corner.failed]
    if split:
        text += ["The table below splits each gap into four parts that add up to it. The",
                 "level is the model read at the transistors' own total output less its",
                 "printed figure. The model's blocks are a memoryless fit to the chain's own",
                 "single-tone transistor sweep, less the model's cascade of the driver and",
                 "stage block runs, both at that output. The products' mean is the mean in dB",
                 "of the transistors' lower and upper IMD3 less that chain fit. The last part",
                 "is the worse product less that mean, half the difference between the two",
                 "products.", ""]
        text += table(["corner", "transistors less model (dB)", "level (dB)", "model's blocks (dB)",
                       "products' mean (dB)", "worse product less mean (dB)"],
                      [[corner.name, f"{signed(corner.parts['gap_db'])}",
                        f"{signed(corner.parts['level_db'])}", f"{signed(corner.parts['blocks_db'])}",
                        f"{signed(corner.parts['mean_db'])}", f"{signed(corner.parts['sides_db'])}"]
                       for corner in split])
        for corner in split:
            text += reasons(corner)

    # List the model at every corner
    rows = []
    for corner in model_corners:
        if corner.model_run.failed:
            rows.append([corner.name, "**failed**", "", "", "", "", ""])
            continue
        model = corner.model
        rows.append([corner.name, f"{model['imd3_dbc']:.2f}", f"{model['p1db_dbm']:.2f}",
                     f"{model['transistor_p1db_dbm']:.2f}",
                     f"{model['fit_error_db']:.3f} / {model['fit_error_degrees']:.2f}",
                     ", ".join(f"**{name}**" for name in corner.model_run.missed) or "none",
                     f"{corner.model_run.cpu_seconds:.0f}"])
    text += ["The model bench gave these figures, and the two-tone runs took the corner",
             f"with the highest IMD3, {record['worst']}, beside tt. A gating row that the",
             "model bench missed is named, and its figures still stand.", ""]
    text += table(["corner", "model IMD3 (dBc)", "model P1dB (dBm)", "transistor P1dB (dBm)",
                   "worst block fit error (dB / degrees)", "gating rows missed", "CPU (s)"], rows)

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
                         f"{signed(figures['total_output_dbm'] - corner.target_dbm, 3)}",
                         f"{figures['imd3_dbc']:.2f}", f"{signed(figures['imd3_drift_db'], 4)}",
                         f"{figures['bias_drift_mv']:.3f}", f"{step.cpu_seconds:.0f}"])
        text += table(["run", "tone level (dBm available)", "total output (dBm)",
                       "from target (dB)", "IMD3 (dBc)", "IMD3 drift (dB)",
                       "largest bias drift (mV)", "CPU (s)"], rows)
    text += [two_tone.RECORD_ENDS]
    return text


def write_record(page, model_corners, corners, record):
    """Put the section into the page, keeping the rest as the model sweeps wrote it."""
    if not page.is_file():
        raise SystemExit(f"two_tone: {page} is missing, and make model-sweeps writes it")
    page.write_text(two_tone.with_record(page.read_text(), section(model_corners, corners, record)))
    report(f"wrote the two-tone section of {page}")


def build():
    """Extract the blocks, as make two-tone requires."""
    report("extracting the blocks with make extracted")
    result = subprocess.run(["make", "--no-print-directory", "extracted"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise SystemExit(f"two_tone: make extracted failed\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def run_all(arguments):
    """The model bench at every corner named, then the level search at tt and the worst."""
    head, changed = signoff_runs.revision("two_tone", (arguments.page,))
    out = Path(arguments.out)
    report(f"model bench at {' '.join(arguments.model_corners)} at revision {head}, "
           f"{arguments.jobs} at once")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        model_corners = list(pool.map(lambda name: run_model(name, out), arguments.model_corners))

    # Take tt and the model's worst corner
    worst = worst_corner(model_corners)
    chosen = [corner for corner in model_corners if corner.name in (TYPICAL, worst)]
    if not any(corner.name == TYPICAL for corner in chosen):
        raise MeasurementError(f"the model bench did not run at {TYPICAL}")
    report(f"two-tone runs at {' and '.join(corner.name for corner in chosen)}")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runnable = [corner for corner in chosen if not corner.failed]
        list(pool.map(lambda corner: search(corner, out), runnable))
    return model_corners, chosen, {
        "revision": head, "changed": changed, "jobs": arguments.jobs, "worst": worst,
        "model_corners": arguments.model_corners, "schedule": read_schedule(ROOT / DECK),
        "command": "make two-tone" if arguments.extract else
        "python3 scripts/two_tone.py " + " ".join(sys.argv[1:])}


def load(path):
    """Corners and record from a stored run."""
    stored = json.loads(Path(path).read_text())

    def corner(entry):
        steps = [Run(**step) for step in entry.pop("steps")]
        model_run = entry.pop("model_run")
        return Corner(**entry, steps=steps, model_run=Run(**model_run) if model_run else None)

    model_corners = [corner(entry) for entry in stored["model_corners"]]
    corners = [corner(entry) for entry in stored["corners"]]
    return model_corners, corners, stored["record"]


def main():
    parser = argparse.ArgumentParser(description="Transistor two-tone IMD3 beside the model's")
    parser.add_argument("--model-corners", nargs="+", default=MODEL_CORNERS,
                        help="corners of the model bench, among which the worst is taken")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--out", default="build/two_tone")
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--extract", action="store_true",
                        help="run make extracted first, inside the timed run")
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the section from the stored run without simulating")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie from 1 to {MOST_JOBS}")
    if TYPICAL not in arguments.model_corners:
        parser.error(f"--model-corners must hold {TYPICAL}")
    stored = Path(arguments.out) / "two_tone.json"

    # Run, or read the stored run
    if arguments.from_record:
        report(f"reading {stored}")
        model_corners, corners, record = load(stored)
    else:
        started = time.monotonic()
        if arguments.extract:
            build()
        try:
            model_corners, corners, record = run_all(arguments)
        except MeasurementError as error:
            raise SystemExit(f"two_tone: {error}") from None
        times = os.times()
        record["extraction"] = arguments.extract
        record["wall_minutes"] = (time.monotonic() - started) / 60
        record["cpu_minutes"] = (times.user + times.system + times.children_user
                                 + times.children_system) / 60
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps({"record": record,
                                      "model_corners": [asdict(corner) for corner in model_corners],
                                      "corners": [asdict(corner) for corner in corners]}, indent=1))
        report(f"wrote {stored}")

    # Record and summarise
    write_record(Path(arguments.page), model_corners, corners, record)
    for corner in corners:
        report(verdict(corner))
    report(f"{record['wall_minutes']:.1f} min wall, {record['cpu_minutes']:.1f} CPU min")
    failed = [corner.name for corner in model_corners + corners if corner.failed]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
