#!/usr/bin/env python3
"""DAESP crossings outside CI"""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesp.signoff_runs import FIGURE, NUMBER, STATEMENT, list_table as table, read_netlists  # noqa: E402
from daesp import signoff_runs  # noqa: E402

BENCHES = ["sparams", "quiescent", "bias_step"]
POWER_BENCH = "power_high"
POWER_CORNERS = ["ss_hot_3v0_high", "ss_hot_3v0_low", "ff_hot_3v0_low", "ss_cold_3v0_low",
                 "ff_hot_3v6_low", "ss_cold_3v6_high"]

BLOCKS = {
    "sparams": "driver and power_stage",
    "quiescent": "bias_divider and bias_generator",
    "bias_step": "bias_divider and bias_generator",
    "startup": "the whole amplifier from power-up",
    "power_high": "the power rows, where they come nearest their limits",
}

# Printed figures shown beside the rows
MAIN_FIGURES = {
    "sparams": ["gain_min_low_db"],
    "quiescent": ["idle_low_ma", "idle_high_ma", "stack_3v0_ma", "stack_3v6_ma"],
    "bias_step": ["vb1_v_low", "vb1_v_high"],
    "power_high": ["gain_small_db", "supply_ma_p1db", "well_reverse_min_v"],
}

ROW = re.compile(
    rf"row (?P<name>\w+), (?P<verdict>\w+)(?: on the (?P<netlist>[^:]+))?: "
    rf"(?P<value>{NUMBER})(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]+)\) at (?P<where>.+)")
BOUND = re.compile(rf"(at least|at most) ({NUMBER})")


def report(message):
    signoff_runs.report("crossings", message)


def revision():
    return signoff_runs.revision("crossings", ("doc/crossings.rst",))


@dataclass
class Row:
    name: str
    verdict: str
    netlist: str
    value: float
    unit: str
    limit: str
    minimum: float
    maximum: float
    where: str

    @property
    def margin(self):
        """Distance inside the nearer bound, negative outside it."""
        return min(self.value - self.minimum, self.maximum - self.value)


@dataclass
class Run:
    bench: str
    corner: str
    command: list = field(default_factory=list)
    status: int = 0
    output: str = ""
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlists: str = ""
    cells: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def missed(self):
        return [row for row in self.rows if row.verdict != "met"]


def parse_output(run, text, status):
    """Read signoff's printout of one run into figures, rows and problems."""
    run.output = text
    run.status = status
    prefix = f"{run.bench} {run.corner}"

    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        # Read a figure line
        if line.startswith(prefix) and ": " in line:
            where, body = line[len(run.bench) + 1:].split(": ", 1)
            if where.split(" ")[0] == run.corner:
                items = body.split(", ")
                pairs = [FIGURE.fullmatch(item) for item in items]
                if all(pairs):
                    run.figures[where] = {pair.group(1): float(pair.group(2)) for pair in pairs}
                else:
                    run.problems.append(line)
                continue

        # Read a row verdict
        if line.startswith("row "):
            match = ROW.fullmatch(line)
            bounds = [BOUND.fullmatch(part) for part in match["limit"].split(", ")] if match else []
            if match and bounds and all(bounds):
                limits = {bound.group(1): float(bound.group(2)) for bound in bounds}
                run.rows.append(Row(
                    name=match["name"], verdict=match["verdict"], netlist=match["netlist"] or "",
                    value=float(match["value"]), unit=(match["unit"] or "").strip(),
                    limit=match["limit"], minimum=limits.get("at least", -math.inf),
                    maximum=limits.get("at most", math.inf), where=match["where"]))
            else:
                run.problems.append(f"unparsed row line: {line}")
            continue

        # Read the netlist statement
        match = STATEMENT.fullmatch(line)
        if match:
            run.netlists = match["netlists"]
            continue

        # Keep notes, refuse anything else
        if line.startswith("note:"):
            run.notes.append(line)
        else:
            run.problems.append(line)

    # Check the run as a whole
    if not run.figures:
        run.problems.append("signoff printed no figures")
    if not run.netlists:
        run.problems.append("signoff printed no netlist statement")
    if status not in (0, 1):
        run.problems.append(f"signoff exited with {status}")
    elif status == 1 and not run.missed:
        run.problems.append("signoff exited with 1 although no row missed")
    elif status == 0 and run.missed:
        run.problems.append("signoff exited with 0 although a row missed")
    return run


def worst_rows(runs):
    """The value of each row nearest its limit, or farthest outside it, over every run."""
    worst = {}
    for run in runs:
        for row in run.rows:
            held = worst.get(row.name)
            if held is None or row.margin < held.margin:
                worst[row.name] = row
    return worst


def read_corners(config):
    """The corners that the crossings configuration itself defines."""
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings: {config} defines no corners")
    return corners


def simulate(config, bench, corner, out):
    """Run one bench at one crossing in a folder of its own."""
    folder = out / f"crossings.sim.{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "-j", "1", "--samples", "0", "--out", str(folder)]
    report(f"starting {bench} at {corner}")
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(text)
    run = Run(bench=bench, corner=corner, command=command)
    run.cells = read_netlists(folder / "netlists")
    parse_output(run, text, result.returncode)
    if not run.cells:
        run.problems.append("the run folder holds no netlists")
    return run


def number(value):
    return f"{value:.4g}"


def bench_table(bench, runs):
    """Crossing against the rows and main figures of one bench."""
    row_names, units = [], {}
    for run in runs:
        for row in run.rows:
            if row.name not in row_names:
                row_names.append(row.name)
                units[row.name] = row.unit
    figures = MAIN_FIGURES.get(bench)
    if figures is None and not row_names:
        figures = sorted({name for run in runs for values in run.figures.values() for name in values})
    figures = [name for name in figures or [] if name not in row_names]

    header = ["crossing", "condition"]
    header += [f"{name} ({units[name]})" if units[name] else name for name in row_names]
    header += figures
    lines = []
    for run in runs:
        places = list(run.figures) or [run.corner]
        for where in places:
            condition = where[len(run.corner):].strip() or "as named"
            cells = [run.corner + (" (failed)" if run.failed else ""), condition]
            for name in row_names:
                found = [row for row in run.rows if row.name == name and row.where == where]
                if not found:
                    cells.append("")
                elif found[0].verdict == "met":
                    cells.append(number(found[0].value))
                else:
                    cells.append(f"**{found[0].verdict} {number(found[0].value)}**")
            values = run.figures.get(where, {})
            cells += [number(values[name]) if name in values else "" for name in figures]
            lines.append(cells)
    return table(header, lines)


def write_page(page, runs, corners, command, head, changed, jobs):
    """Write the user-guide page of the crossings."""
    benches = list(dict.fromkeys(run.bench for run in runs))
    statements = sorted({run.netlists for run in runs if run.netlists})
    verdict_netlists = sorted({row.netlist for run in runs for row in run.rows if row.netlist})
    failed = [run for run in runs if run.failed]
    missed = [run for run in runs if run.missed]

    text = [
        ".. Generated by scripts/crossings.py from signoff sim runs. Do not edit by hand.",
        "",
        "DAESP crossings",
        "===============",
        "",
        "DAESP is a 2.44 GHz differential power amplifier on SKY130. CI signs it off",
        "at the five corners of the specification. Before the corners count as closed,",
        "the specification also asks for each block's shortest bench to be run once,",
        "outside CI, at the crossings that its ranges allow. This page records that run.",
        "",
        "Running the crossings",
        "---------------------",
        "",
        "You run the crossings with ``make crossings``. It calls scripts/crossings.py,",
        "which runs ``signoff sim crossings/crossings.toml BENCH --corner CROSSING -j 1",
        f"--samples 0`` for every bench at every crossing, at most {jobs} at once, each in",
        "its own folder under build/signoff. The configuration includes the sign-off",
        "configuration of the amplifier, so it simulates the same cells, benches and",
        "rows, and adds only the crossings below. It lies outside signoff/, so CI never",
        "runs it. Mismatch is off (``--samples 0``), so every bench runs once and the",
        "rows that hold over mismatch samples at typical are not judged here. The",
        "quiescent bench has only such rows, so its figures are given for reference.",
        "",
        "Process is ss or ff, temperature -40 C or 85 C, supply 3.0 V or 3.6 V, and the",
        "resistors and MIM capacitors are both low or both high, as SKY130's corners",
        "take them together.",
        "",
    ]
    text += table(["crossing", "process", "temperature (C)", "supply (V)", "res and cap"],
                  [[corner["name"], corner["process"], str(corner["temp"]), str(corner["vdd"]),
                    corner.get("res", "")] for corner in corners])
    text += table(["bench", "judges", "crossings"],
                  [[bench, BLOCKS.get(bench, bench), str(sum(run.bench == bench for run in runs))]
                   for bench in benches])
    # Name the extra conditions of each bench
    for bench in benches:
        extra = list(dict.fromkeys(where.split(" ", 1)[1] for run in runs if run.bench == bench
                                   for where in run.figures if " " in where))
        if extra:
            text += [f"{bench} also runs at each crossing under the conditions that its rows "
                     f"carry ({'; '.join(extra)}), {len(extra) + 1} runs a crossing.", ""]
    text += [
        "The run",
        "-------",
        "",
        f"The figures below come from ``{command}`` at revision {head}.",
    ]
    if changed:
        text += [f"The working tree differed from that revision in {', '.join(changed)}."]
    text += [""]
    # Name the netlists
    cells = {}
    for run in runs:
        for cell, netlist in run.cells.items():
            cells.setdefault(cell, set()).add(netlist)
    text += ["Each run's netlists folder gives the netlist that signoff simulated for each",
             "cell, as follows. A bench that instances the whole amplifier also includes",
             "the estimated wire loads between the blocks. The bias_step bench instances",
             "the bias blocks and the power stage without them.", ""]
    text += table(["cell", "netlist"], [[cell, " and ".join(sorted(kinds))]
                                        for cell, kinds in sorted(cells.items())])
    if statements:
        text += ["signoff's closing line named the netlists as follows."]
        text += [""] + [f"- {statement}" for statement in statements] + [""]
    if verdict_netlists:
        text += [f"Its row verdicts read \"on the {' and the '.join(verdict_netlists)}\" in every run,",
                 "whichever netlist each cell had.", ""]

    # List the misses and failures
    text += ["Misses and failures", "-------------------", ""]
    if not failed and not missed:
        text += [f"Every row was met in all {len(runs)} runs, and no run failed.", ""]
    for run in missed:
        for row in run.missed:
            unit = f" {row.unit}" if row.unit else ""
            text += [f"- {row.name} was {row.verdict} at {row.where} in {run.bench}, "
                     f"at {number(row.value)}{unit} against {row.limit}{unit}."]
    failures = {}
    for run in failed:
        failures.setdefault((run.bench, "; ".join(run.problems)), []).append(run.corner)
    for (bench, problems), places in failures.items():
        where = f"all {len(places)} of its crossings" if len(places) > 1 else places[0]
        if len(places) > 1 and len(places) < sum(run.bench == bench for run in runs):
            where = ", ".join(places)
        text += [f"- {bench} failed at {where} ({problems})."]
    if failed or missed:
        text += [""]

    # Summarise the worst of each row
    worst = worst_rows(runs)
    if worst:
        text += ["Worst of each row", "-----------------", ""]
        text += table(["row", "limit", "worst", "where", "missed"],
                      [[name, f"{row.limit} {row.unit}".strip(),
                        f"{number(row.value)} {row.unit}".strip(), row.where,
                        str(sum(1 for run in runs for entry in run.missed if entry.name == name))]
                       for name, row in worst.items()])

    # Tabulate each bench
    text += ["Results by bench", "----------------", "",
             "A blank cell is a row that is not judged at that condition. A missed row is",
             "shown in bold with its verdict.", ""]
    for bench in benches:
        text += [bench, "~" * len(bench), ""]
        text += bench_table(bench, [run for run in runs if run.bench == bench])
    page.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossings outside CI.")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--power-bench", default=POWER_BENCH)
    parser.add_argument("--power-corners", nargs="*", default=POWER_CORNERS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/signoff")
    parser.add_argument("--page", default="doc/crossings.rst")
    parser.add_argument("--record", default="build/signoff/crossings.json")
    arguments = parser.parse_args()

    # Plan the runs
    corners = read_corners(arguments.config)
    names = [corner["name"] for corner in corners]
    unknown = [name for name in arguments.power_corners if name not in names]
    if unknown:
        raise SystemExit(f"crossings: no crossing named {', '.join(unknown)}")
    plan = [(arguments.power_bench, name) for name in arguments.power_corners]
    plan += [(bench, name) for bench in arguments.benches for name in names]
    head, changed = revision()
    command = "python3 scripts/crossings.py " + " ".join(sys.argv[1:])
    out = Path(arguments.out)
    report(f"{len(plan)} runs at revision {head}, {arguments.jobs} at once")

    # Run the plan
    runs = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(simulate, arguments.config, bench, corner, out): (bench, corner)
                   for bench, corner in plan}
        for count, future in enumerate(as_completed(futures), 1):
            bench, corner = futures[future]
            run = future.result()
            runs[(bench, corner)] = run
            if run.failed:
                state = "FAILED, " + "; ".join(run.problems)
            else:
                state = f"{len(run.rows) - len(run.missed)} rows met, {len(run.missed)} missed"
            report(f"[{count}/{len(plan)}] {bench} at {corner}, {state}")
    ordered = [runs[key] for key in plan]

    # Write the record and the page
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps([asdict(run) for run in ordered], indent=1))
    write_page(Path(arguments.page), ordered, corners, command, head, changed, arguments.jobs)
    failed = sum(run.failed for run in ordered)
    missed = sum(len(run.missed) for run in ordered)
    report(f"wrote {arguments.page} and {record}")
    report(f"{len(ordered)} runs, {failed} failed, {missed} rows missed")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
