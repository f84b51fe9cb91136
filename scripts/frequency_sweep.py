#!/usr/bin/env python3
"""DAESP frequency sweep outside CI"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesp.signoff_runs import FIGURE, NUMBER, STATEMENT, list_table as table, read_netlists  # noqa: E402
from daesp import signoff_runs  # noqa: E402

CONFIG = "sweeps/frequency.toml"
LIMITS = "signoff/daesp.limits.toml"
SCHEDULE = "benches/sweep_schedule.spice"
BENCH = "power_frequency"
FREQUENCIES_GHZ = [2.40, 2.42, 2.44, 2.46, 2.48]
CORNERS = ["tt", "ss_hot_high"]
BLOCKS = ("power_stage", "driver", "bias_divider", "bias_generator")
PAGE = "doc/frequency_sweep.rst"
PLOT = "doc/frequency_sweep.png"
PLOT_LIMIT_BYTES = 80_000

# Figures of the sweep and the rows whose limits stand beside them
FIGURES = [
    ("p1db_dbm", "P1dB", "dBm", "p1db_high"),
    ("gain_small_db", "gain", "dB", "gain_high"),
    ("pae_pct", "PAE", "%", "pae_high"),
]
CARRIER = "carrier_ghz"

AT_FREQUENCY = re.compile(rf"frequency=({NUMBER})")
STEP = re.compile(r"\.csparam\s+step_limit\s*=\s*\{\s*tcycle\s*/\s*(\d+)\s*\}")


def report(message):
    signoff_runs.report("frequency_sweep", message)


def revision():
    return signoff_runs.revision("frequency_sweep", (PAGE, PLOT))


@dataclass
class Run:
    corner: str
    frequency_ghz: float
    carrier_hz: float = 0.0
    command: list = field(default_factory=list)
    status: int = 0
    output: str = ""
    figures: dict = field(default_factory=dict)
    netlists: str = ""
    cells: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.problems)


@dataclass
class Limit:
    row: str
    minimum: float
    unit: str
    about: str


def parse_output(run, text, status):
    """Read signoff's printout of one run into figures and problems."""
    run.output = text
    run.status = status
    prefix = f"{BENCH} {run.corner} "
    sweeps = 0

    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        # Read the figure line of the sweep
        if line.startswith(prefix) and ": " in line:
            where, body = line[len(BENCH) + 1:].split(": ", 1)
            sweeps += 1
            at = AT_FREQUENCY.search(where)
            if not at or not math.isclose(float(at.group(1)), run.carrier_hz, rel_tol=1e-12):
                run.problems.append(f"the sweep ran at {where}, not at {run.carrier_hz!r} Hz")
            pairs = [FIGURE.fullmatch(item) for item in body.split(", ")]
            if all(pairs):
                run.figures = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                run.problems.append(f"unparsed figure line: {line}")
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
    if sweeps > 1:
        run.problems.append(f"signoff ran {sweeps} sweeps where one was asked for")
    if not run.figures:
        run.problems.append("signoff printed no figures")
    else:
        missing = [name for name, _, _, _ in FIGURES if name not in run.figures]
        if missing:
            run.problems.append(f"the sweep printed no {', '.join(missing)}")
        carrier = run.figures.get(CARRIER)
        if carrier is None:
            run.problems.append("the deck printed no carrier")
        elif not math.isclose(carrier, run.carrier_hz / 1e9, rel_tol=1e-5):
            run.problems.append(f"the deck ran its carrier at {carrier} GHz, "
                                f"not at {run.carrier_hz / 1e9:.7f} GHz")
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


def samples_per_cycle(path):
    """Time steps a cycle in the sweep schedule's tran command."""
    match = STEP.search(Path(path).read_text())
    if not match:
        raise SystemExit(f"frequency_sweep: {path} sets no step_limit of tcycle over a count")
    return int(match.group(1))


def carrier(frequency_ghz, samples):
    """The carrier nearest a frequency whose time step has six significant digits.

    The schedule hands its time step to tran through $&step_limit, which ngspice
    prints with six significant digits. A step rounded down puts a sample just
    before each level change, and its interpolated value takes in the next
    level's ramp, which the post script refuses. So the carrier moves by at most
    1 ppm until its step prints exactly.
    """
    step = float(f"{1.0 / (frequency_ghz * 1e9 * samples):.5e}")
    return 1.0 / (step * samples)


def read_limits(path):
    """The specification's lower limit of each row shown beside the figures."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    limits = {}
    for figure, _, _, name in FIGURES:
        row = rows.get(name)
        if row is None or "min" not in row:
            raise SystemExit(f"frequency_sweep: {path} has no lower limit for row {name}")
        limits[figure] = Limit(row=name, minimum=float(row["min"]), unit=row.get("unit", ""),
                               about=row.get("about", ""))
    return limits


def misses(runs, limits):
    """Every figure of a finished run below its limit, as (run, figure, limit)."""
    found = []
    for run in runs:
        if run.failed:
            continue
        for figure, _, _, _ in FIGURES:
            if run.figures[figure] < limits[figure].minimum:
                found.append((run, figure, limits[figure]))
    return found


def lowest(runs, figure):
    """The finished run with the lowest value of a figure, or None."""
    finished = [run for run in runs if not run.failed]
    if not finished:
        return None
    return min(finished, key=lambda run: run.figures[figure])


def simulate(config, corner, frequency_ghz, carrier_hz, out):
    """Run one sweep at one corner and carrier in a folder of its own."""
    folder = out / f"frequency.sim.{corner}.{frequency_ghz:.2f}"
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner,
               "--at", f"frequency={carrier_hz!r}",
               "-j", "1", "--samples", "0", "--out", str(folder)]
    report(f"starting {corner} at {frequency_ghz:.2f} GHz")
    # Keep the printout beside the run folder, since signoff refuses a folder it did not write.
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{folder.name}.out"

    # Run signoff and take the CPU time of it and its simulators
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run = Run(corner=corner, frequency_ghz=frequency_ghz, carrier_hz=carrier_hz, command=command)
    run.wall_seconds = time.monotonic() - started
    run.cpu_seconds = usage.ru_utime + usage.ru_stime

    # Read what it printed and simulated
    parse_output(run, log.read_text(), process.returncode)
    run.cells = read_netlists(folder / "netlists")
    check_netlists(run)
    return run


def number(value, digits=1):
    return f"{value:.{digits}f}"


def corner_table(runs, limits):
    """Frequency against the three figures and their limits at one corner."""
    header = ["frequency (GHz)"]
    for figure, label, unit, _ in FIGURES:
        header += [f"{label} ({unit})", f"{label} limit ({unit})"]
    lines = []
    for run in runs:
        cells = [f"{run.frequency_ghz:.2f}"]
        for figure, _, _, _ in FIGURES:
            limit = f"at least {limits[figure].minimum:g}"
            if run.failed:
                cells += ["**run failed**", limit]
            elif run.figures[figure] < limits[figure].minimum:
                cells += [f"**missed {number(run.figures[figure])}**", limit]
            else:
                cells += [number(run.figures[figure]), limit]
        lines.append(cells)
    return table(header, lines)


def write_page(page, runs, limits, record):
    """Write the user-guide page of the frequency sweep."""
    corners = list(dict.fromkeys(run.corner for run in runs))
    frequencies = list(dict.fromkeys(run.frequency_ghz for run in runs))
    failed = [run for run in runs if run.failed]
    missed = misses(runs, limits)
    listed = ", ".join(f"{value:.2f}" for value in frequencies[:-1])
    listed += f" and {frequencies[-1]:.2f}" if len(frequencies) > 1 else f"{frequencies[-1]:.2f}"

    text = [
        ".. Generated by scripts/frequency_sweep.py from signoff sim runs. Do not edit by hand.",
        "",
        "DAESP frequency sweep",
        "=====================",
        "",
        "DAESP is a 2.44 GHz differential power amplifier on SKY130. CI judges its",
        "high-range P1dB and PAE at 2.44 GHz only. This page gives both, and the",
        "small-signal gain of the same sweep, at every carrier from 2.40 to 2.48 GHz,",
        "on transistors, at typical and at the worst corner for these figures. It is",
        "generated by scripts/frequency_sweep.py and is not part of sign-off.",
        "",
        "Running the sweep",
        "-----------------",
        "",
        "You run the sweep with ``make frequency``. It calls scripts/frequency_sweep.py,",
        "which runs ``signoff sim sweeps/frequency.toml power_frequency --corner CORNER",
        "--at frequency=HZ -j 1 --samples 0`` for every carrier at every corner, at most",
        f"{record['jobs']} at once, each in its own folder and each with one ngspice thread.",
        "The configuration includes the sign-off configuration of the amplifier, so it",
        "simulates the same cells and netlists, and adds only the power_frequency bench.",
        "It lies outside signoff/, so CI never runs it. No row names that bench, so each",
        "call runs exactly one sweep.",
        "",
        "The bench is the high-range power sweep of the power_high bench, with the same",
        "levels from -30 dBm available input, but with its carrier set by the deck",
        "parameter frequency. The post script measures the sweep with",
        "``--frequency`` at the same carrier, so that every measured window holds whole",
        "cycles. The input and output networks, the driver load and the feed chokes",
        "stay tuned at 2.44 GHz, and only the carrier moves. The deck prints the carrier",
        "it ran at, and the script refuses a run whose carrier differs from the one asked",
        "for.",
        "",
        "Each carrier lies within 1 ppm of its nominal frequency, at the value whose",
        "time step, a 64th of a cycle, ngspice prints exactly with six significant",
        "digits. The sweep schedule hands that step to tran as printed text. A step",
        "rounded down puts a sample just before each level change, where the",
        "interpolated source already holds part of the next level's ramp, and the post",
        "script refuses the sweep. A first run with the nominal carriers failed in this",
        "way at 2.42 and 2.48 GHz at both corners. The carriers as run are as follows.",
        "",
    ]
    carriers = {run.frequency_ghz: run.carrier_hz for run in runs}
    text += table(["frequency (GHz)", "carrier as run (Hz)", "offset (ppm)"],
                  [[f"{frequency:.2f}", f"{carrier_hz:.1f}",
                    f"{(carrier_hz / (frequency * 1e9) - 1) * 1e6:+.2f}"]
                   for frequency, carrier_hz in carriers.items()])
    text += [
        "The three figures are as follows.",
        "",
    ]
    text += table(["figure", "what it is", "limit", "row of the specification"], [
        ["P1dB", "output power into 50 ohm where the gain has fallen by 1 dB",
         f"at least {limits['p1db_dbm'].minimum:g} dBm", limits["p1db_dbm"].row],
        ["gain", "output power over available input power at the first level, -30 dBm",
         f"at least {limits['gain_small_db'].minimum:g} dB", limits["gain_small_db"].row],
        ["PAE", "power-added efficiency at P1dB, counting driver and bias current",
         f"at least {limits['pae_pct'].minimum:g} %", limits["pae_pct"].row],
    ])
    text += [
        "The gain row of the specification judges S21 of the sparams bench over the",
        "band. The gain here comes from the power sweep instead, and its limit stands",
        "beside it for comparison only.",
        "",
        "The run",
        "-------",
        "",
        f"The figures below come from ``{record['command']}``",
        f"at revision {record['revision']}, {len(runs)} sweeps at {listed} GHz at the",
        f"corners {' and '.join(corners)}. They took {record['cpu_minutes']:.1f} CPU minutes and",
        f"{record['wall_minutes']:.1f} minutes of wall time.",
    ]
    if record["changed"]:
        text += [f"The working tree differed from that revision in {', '.join(record['changed'])}."]
    else:
        text += ["The working tree had no changes against that revision."]
    text += [""]

    # Name the netlists
    cells = {}
    for run in runs:
        for cell, netlist in run.cells.items():
            cells.setdefault(cell, set()).add(netlist)
    text += ["Each run's netlists folder gives the netlist that signoff simulated for each",
             "cell, as follows. The bench also includes the estimated wire loads between",
             "the blocks and the well junctions of the stack.", ""]
    text += table(["cell", "netlist"], [[cell, " and ".join(sorted(kinds))]
                                        for cell, kinds in sorted(cells.items())])
    statements = sorted({run.netlists for run in runs if run.netlists})
    if statements:
        text += ["signoff's closing line named the netlists as follows."]
        text += [""] + [f"- {statement}" for statement in statements] + [""]

    # List the misses and failures
    text += ["Misses and failures", "-------------------", ""]
    if not failed and not missed:
        text += [f"Every figure met its limit in all {len(runs)} sweeps, and no run failed.", ""]
    for run, figure, limit in missed:
        label, unit = [(label, unit) for name, label, unit, _ in FIGURES if name == figure][0]
        text += [f"- {label} missed its limit at {run.corner}, {run.frequency_ghz:.2f} GHz, "
                 f"at {number(run.figures[figure])} {unit} against at least {limit.minimum:g} {unit}."]
    for run in failed:
        text += [f"- The run at {run.corner}, {run.frequency_ghz:.2f} GHz failed "
                 f"({'; '.join(run.problems)})."]
    if failed or missed:
        text += [""]

    # Tabulate each corner
    text += ["Results by corner", "-----------------", "",
             "All figures are on transistors with all four blocks extracted. A missed",
             "figure is shown in bold.", ""]
    for corner in corners:
        at_corner = [run for run in runs if run.corner == corner]
        title = f"{corner} ({'typical' if corner == 'tt' else 'worst corner'})"
        text += [title, "~" * len(title), ""]
        text += corner_table(at_corner, limits)
        parts = []
        for figure, label, unit, _ in FIGURES:
            run = lowest(at_corner, figure)
            if run is not None:
                parts.append(f"{label} {number(run.figures[figure])} {unit} at "
                             f"{run.frequency_ghz:.2f} GHz")
        if parts:
            text += [f"The lowest values over the band at {corner} are {', '.join(parts[:-1])} "
                     f"and {parts[-1]}.", ""]

    # Show the plot
    text += ["Plot", "----", "",
             f".. image:: {Path(PLOT).name}",
             "   :alt: P1dB, gain and PAE against carrier frequency at each corner",
             "",
             "The plot draws the same figures against the carrier, with the limits as",
             "dashed lines. A failed run leaves a gap.", "",
             "Not run here",
             "------------",
             "",
             "The sweep covers the high range only, at the corner supply of each corner,",
             "with mismatch off. It does not judge the stack voltages, the low range or",
             "the other corners against frequency.",
             ""]
    page.write_text("\n".join(text))


def draw_plot(path, runs, limits):
    """Draw P1dB, gain and PAE against frequency at every corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(run.corner for run in runs))
    figure, axes = plt.subplots(len(FIGURES), 1, figsize=(4.8, 6.0), sharex=True)
    for axis, (name, label, unit, _) in zip(axes, FIGURES):
        for corner, style in zip(corners, ["o-", "s-", "^-", "v-"]):
            at_corner = [run for run in runs if run.corner == corner]
            values = [math.nan if run.failed else run.figures[name] for run in at_corner]
            axis.plot([run.frequency_ghz for run in at_corner], values, style,
                      markersize=4, label=corner)
        axis.axhline(limits[name].minimum, color="grey", linestyle="--", linewidth=1)
        axis.set_ylabel(f"{label} ({unit})")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="best")
    axes[-1].set_xlabel("carrier frequency (GHz)")
    axes[0].set_title("DAESP high range, four blocks extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise SystemExit(f"frequency_sweep: {path} is {size} bytes, above {PLOT_LIMIT_BYTES}")
    return size


def run_sweeps(arguments):
    """Run every sweep and return the runs in order and the record's header."""
    head, changed = revision()
    plan = [(corner, frequency) for corner in arguments.corners for frequency in arguments.frequencies]
    samples = samples_per_cycle(arguments.schedule)
    carriers = {frequency: carrier(frequency, samples) for frequency in arguments.frequencies}
    out = Path(arguments.out)
    report(f"{len(plan)} sweeps at revision {head}, {arguments.jobs} at once")
    started = time.monotonic()

    # Run the plan
    runs = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(simulate, arguments.config, corner, frequency, carriers[frequency], out):
                   (corner, frequency) for corner, frequency in plan}
        for count, future in enumerate(as_completed(futures), 1):
            corner, frequency = futures[future]
            run = future.result()
            runs[(corner, frequency)] = run
            if run.failed:
                state = "FAILED, " + "; ".join(run.problems)
            else:
                state = ", ".join(f"{label} {number(run.figures[name])} {unit}"
                                  for name, label, unit, _ in FIGURES)
            report(f"[{count}/{len(plan)}] {corner} at {frequency:.2f} GHz, {state}, "
                   f"{run.cpu_seconds:.0f} s CPU")
    record = {
        "command": "python3 scripts/frequency_sweep.py " + " ".join(sys.argv[1:]),
        "revision": head,
        "changed": changed,
        "jobs": arguments.jobs,
        "cpu_minutes": sum(run.cpu_seconds for run in runs.values()) / 60,
        "wall_minutes": (time.monotonic() - started) / 60,
    }
    return [runs[key] for key in plan], record


def main():
    parser = argparse.ArgumentParser(description="Run the high-range power sweep against frequency.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--schedule", default=SCHEDULE)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--frequencies", nargs="+", type=float, default=FREQUENCIES_GHZ,
                        help="carriers in GHz")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/signoff/frequency")
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--plot", default=PLOT)
    parser.add_argument("--record", help="the JSON record, by default frequency.json in --out")
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the page and the plot from the record without simulating")
    arguments = parser.parse_args()
    limits = read_limits(arguments.limits)
    record_path = Path(arguments.record or Path(arguments.out) / "frequency.json")

    # Run the sweeps or read their record
    if arguments.from_record:
        report(f"reading {record_path}")
        stored = json.loads(record_path.read_text())
        record, runs = stored["record"], [Run(**run) for run in stored["runs"]]
    else:
        runs, record = run_sweeps(arguments)
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps({"record": record, "runs": [asdict(run) for run in runs]},
                                          indent=1))

    # Write the page and the plot
    write_page(Path(arguments.page), runs, limits, record)
    size = draw_plot(arguments.plot, runs, limits)
    failed = sum(run.failed for run in runs)
    missed = len(misses(runs, limits))
    report(f"wrote {arguments.page}, {arguments.plot} ({size // 1000} kB) and {record_path}")
    report(f"{len(runs)} sweeps, {failed} failed, {missed} figures missed their limits")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
