#!/usr/bin/env python3
"""DAESP load mismatch record outside CI"""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesp.signoff_runs import FIGURE, NUMBER, STATEMENT, list_table as table, read_netlists  # noqa: E402
from daesp import signoff_runs  # noqa: E402
from daesp.mismatch import SETTLE_DB  # noqa: E402

CONFIG = "sweeps/mismatch.toml"
LIMITS = "signoff/daesp.limits.toml"
STRESS_ROW = "vds_peak"
PAGE = "doc/mismatch.rst"
DATASHEET_TABLE = "doc/datasheet_mismatch.rst"
CORNERS = ["tt", "ss_cold_high"]
PHASES_DEG = [0, 45, 90, 135, 180, 225, 270, 315]
VSWR = 2.0
PORT_OHM = 50.0
CARRIER_HZ = 2.44e9
SUPPLY_V = 3.6
MAX_JOBS = 2
BLOCKS = ("power_stage", "driver", "bias_divider", "bias_generator")
DEVICES = ("m1", "m2", "m3", "m4")
SIDES = ("p", "n")

# Units that stay on the line of their number when text is wrapped
UNITS = ("V", "mV", "dB", "dBm", "mA", "ohm", "degrees", "%")

AT = re.compile(rf"(\w+)=({NUMBER})")


@dataclass
class Network:
    name: str
    title: str
    sweep: str
    tone: str
    deck: str


NETWORKS = [
    Network("balanced", "balanced transformer baluns", "mismatch_sweep", "mismatch",
            "benches/mismatch.sp"),
    Network("lattice", "lattice baluns", "mismatch_sweep_lattice", "mismatch_lattice",
            "benches/mismatch_lattice.sp"),
]

# Mends tried at every phase whose stress passes the limit
# Each is a change that the integrator controls. A pad of L dB before the
# load is run as the load that it presents at f0, a reflection 2L dB smaller
# at the same phase, realized as the test load is.
@dataclass
class Mend:
    label: str
    what: str
    phrase: str = ""
    at: dict = field(default_factory=dict)
    drive_db: float = 0.0
    pad_db: float = 0.0


MENDS = [
    Mend("supply 3.3 V", "the same tone and load at 3.3 V, with the same generator level",
         "At 3.3 V", at={"vdd": 3.3}),
    Mend("drive 1 dB lower", "the same load at 3.6 V, with the generator 1 dB below the "
         "matched input P1dB", "With the drive 1 dB lower", drive_db=-1.0),
    Mend("1 dB pad", "the same tone at 3.6 V into the load that a matched 1 dB resistive pad "
         "before the 2:1 load presents at f0, a reflection of 0.265 at the same phase, realized "
         "as R with a series L or C. The power that reaches the 2:1 load is 1.2 dB below the "
         "output given", "Behind a 1 dB pad", pad_db=1.0),
]

SWEEP_FIGURES = ["input_p1db_dbm", "p1db_dbm", "vds_peak_v"] + [
    f"vds_peak_{device}_v" for device in DEVICES]
TONE_FIGURES = (
    [f"vds_peak_{device}{side}_v" for side in SIDES for device in DEVICES]
    + ["vds_peak_v", "drain_dc_p_v", "drain_dc_n_v", "drain_dc_v", "drain_balance",
       "input_dbm", "output_dbm", "supply_ma", "pae_pct", "settle_db", "settled",
       "load_real_ohm", "load_imag_ohm", "port_reflection", "port_phase_deg",
       "drain_real_ohm", "drain_imag_ohm", "matched_real_ohm", "matched_imag_ohm",
       "drain_reflection", "drain_phase_deg", "reflection_ratio"])


def report(message):
    signoff_runs.report("mismatch", message)


def revision():
    return signoff_runs.revision("mismatch", (PAGE, DATASHEET_TABLE))


@dataclass
class Run:
    kind: str
    network: str
    corner: str
    phase_deg: float = -1.0
    mend: str = ""
    at: dict = field(default_factory=dict)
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

    @property
    def bench(self):
        network = network_named(self.network)
        return network.sweep if self.kind == "sweep" else network.tone

    @property
    def folder_name(self):
        name = f"{self.network}.{self.kind}.{self.corner}"
        if self.kind != "sweep":
            name += f".{self.phase_deg:03.0f}"
        if self.mend:
            name += "." + re.sub(r"\W+", "_", self.mend).strip("_")
        return name

    def describe(self):
        text = f"{self.network} {self.kind} at {self.corner}"
        if self.kind != "sweep":
            text += f", {self.phase_deg:.0f} degrees"
        if self.mend:
            text += f", {self.mend}"
        return text


def network_named(name):
    for network in NETWORKS:
        if network.name == name:
            return network
    raise SystemExit(f"mismatch: no network {name}")


def test_load(phase_deg, vswr=VSWR, port_ohm=PORT_OHM, pad_db=0.0):
    """Resistance and reactance at f0 of a load of the given VSWR and reflection phase.

    A matched resistive pad of pad_db before the load cuts the reflection by twice that.
    """
    magnitude = (vswr - 1) / (vswr + 1) * 10 ** (-2 * pad_db / 20)
    gamma = magnitude * cmath.exp(1j * math.radians(phase_deg))
    load = port_ohm * (1 + gamma) / (1 - gamma)
    resistance = round(load.real, 6)
    reactance = round(load.imag, 6)
    if abs(reactance) < 1e-6:
        reactance = 0.0
    return resistance, reactance


def reflection_of(resistance, reactance, port_ohm=PORT_OHM):
    """Reflection of a load against the port's 50 ohm."""
    load = complex(resistance, reactance)
    return (load - port_ohm) / (load + port_ohm)


def pad_delivery_db(pad_db, vswr=VSWR):
    """Power into the load behind a matched pad against the power into the pad, in dB."""
    magnitude = (vswr - 1) / (vswr + 1)
    behind = 1 - magnitude ** 2
    before = 1 - magnitude ** 2 * 10 ** (-4 * pad_db / 20)
    return -pad_db + 10 * math.log10(behind / before)


def harmonic_load(resistance, reactance, harmonic):
    """The test load at a harmonic, an ideal R with a series L or C."""
    if reactance >= 0:
        return complex(resistance, reactance * harmonic)
    return complex(resistance, reactance / harmonic)


def element(reactance, carrier=CARRIER_HZ):
    """The series element that gives the reactance at the carrier."""
    omega = 2 * math.pi * carrier
    if reactance > 0:
        return f"{reactance / omega * 1e9:.3f} nH"
    if reactance < 0:
        return f"{-1 / (omega * reactance) * 1e12:.3f} pF"
    return "none"


def parse_output(run, text, status):
    """Read signoff's printout of one run into figures and problems."""
    run.output = text
    run.status = status
    prefix = f"{run.bench} {run.corner} "
    lines_read = 0

    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        # Read the figure line
        if line.startswith(prefix) and ": " in line:
            where, body = line[len(prefix):].split(": ", 1)
            lines_read += 1
            given = {name: float(value) for name, value in AT.findall(where)}
            for name, value in run.at.items():
                if name not in given or not math.isclose(given[name], float(value),
                                                        rel_tol=1e-9, abs_tol=1e-9):
                    run.problems.append(f"the run was at {where}, not {name}={value}")
            pairs = [FIGURE.fullmatch(item) for item in body.split(", ")]
            if all(pairs):
                run.figures = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                run.problems.append(body)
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
    if lines_read > 1:
        run.problems.append(f"signoff ran {lines_read} conditions where one was asked for")
    expected = SWEEP_FIGURES if run.kind == "sweep" else TONE_FIGURES
    if run.figures:
        missing = [name for name in expected if name not in run.figures]
        if missing:
            run.problems.append(f"the run printed no {', '.join(missing)}")
    elif not run.problems:
        run.problems.append("signoff printed no figures")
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


def simulate(config, run, out):
    """Run one bench at one corner in a folder of its own."""
    folder = out / run.folder_name
    run.command = ["signoff", "sim", str(config), run.bench, "--corner", run.corner,
                   "--samples", "0", "-j", "1", "--out", str(folder)]
    for name, value in run.at.items():
        run.command += ["--at", f"{name}={value}"]
    report(f"starting {run.describe()}")
    # Keep the printout beside the run folder, since signoff refuses a folder it did not write.
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{folder.name}.out"

    # Run signoff and take the CPU time of it and its simulators
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(run.command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall_seconds = time.monotonic() - started
    run.cpu_seconds = usage.ru_utime + usage.ru_stime

    # Read what it printed and simulated
    parse_output(run, log.read_text(), process.returncode)
    run.cells = read_netlists(folder / "netlists")
    check_netlists(run)
    return run


def read_limit(path, row=STRESS_ROW):
    """The stress limit of the specification's peak Vds row."""
    with open(path, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle).get("spec", [])}
    entry = rows.get(row)
    if entry is None or "max" not in entry:
        raise SystemExit(f"mismatch: {path} has no upper limit for row {row}")
    return float(entry["max"])


def tone_runs(network, corner, sweep, phases, mend=None):
    """The tones of one network and corner at the sweep's input P1dB, or failed ones."""
    mend = mend or Mend("", "")
    runs = []
    for phase in phases:
        resistance, reactance = test_load(phase, pad_db=mend.pad_db)
        run = Run(kind="mend" if mend.label else "tone", network=network.name, corner=corner,
                  phase_deg=float(phase), mend=mend.label)
        if sweep.failed:
            run.problems.append("not run, because its matched sweep failed")
        else:
            tone_dbm = round(sweep.figures["input_p1db_dbm"] + mend.drive_db, 4)
            run.at = {"vdd": SUPPLY_V, "tone_dbm": tone_dbm, "load_ohm": resistance,
                      "load_reactance": reactance, **mend.at}
        runs.append(run)
    return runs


def overstressed(runs, limit):
    """Finished tones whose worst peak Vds passes the limit."""
    return [run for run in runs if run.kind == "tone" and not run.failed
            and run.figures["vds_peak_v"] > limit]


def run_record(arguments, limit):
    """Run the sweeps, the tones and the mends, at most jobs at once."""
    head, changed = revision()
    out = Path(arguments.out)
    runs = []
    started = time.monotonic()
    report(f"record at revision {head}, {arguments.jobs} runs at once, into {out}")

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        pending = {}

        def submit(run):
            if run.failed:
                runs.append(run)
                report(f"{run.describe()} not run, {'; '.join(run.problems)}")
                return
            pending[pool.submit(simulate, arguments.config, run, out)] = run

        # Queue the matched sweeps
        sweeps = {}
        for network in NETWORKS:
            for corner in arguments.corners:
                submit(Run(kind="sweep", network=network.name, corner=corner,
                           at={"vdd": SUPPLY_V}))

        # Queue each sweep's tones and each overstressed tone's mends
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                pending.pop(future)
                run = future.result()
                runs.append(run)
                finished = len(runs)
                if run.failed:
                    state = "FAILED, " + "; ".join(run.problems)
                elif run.kind == "sweep":
                    state = (f"input P1dB {run.figures['input_p1db_dbm']:.2f} dBm, "
                             f"peak Vds {run.figures['vds_peak_v']:.3f} V")
                else:
                    state = (f"peak Vds {run.figures['vds_peak_v']:.3f} V, output "
                             f"{run.figures['output_dbm']:.2f} dBm, "
                             f"{'settled' if run.figures['settled'] else 'NOT SETTLED'}")
                report(f"[{finished} done, {len(pending)} running or queued] {run.describe()}, "
                       f"{state}, {run.cpu_seconds:.0f} s CPU")
                network = network_named(run.network)
                if run.kind == "sweep":
                    sweeps[(run.network, run.corner)] = run
                    for tone in tone_runs(network, run.corner, run, arguments.phases):
                        submit(tone)
                elif overstressed([run], limit) and not arguments.no_mends:
                    sweep = sweeps[(run.network, run.corner)]
                    for mend in MENDS:
                        for trial in tone_runs(network, run.corner, sweep, [run.phase_deg], mend):
                            submit(trial)

    record = {
        "command": "python3 scripts/mismatch.py " + " ".join(sys.argv[1:]),
        "revision": head,
        "changed": changed,
        "jobs": arguments.jobs,
        "limit_v": limit,
        "cpu_minutes": sum(run.cpu_seconds for run in runs) / 60,
        "wall_minutes": (time.monotonic() - started) / 60,
    }
    return sort_runs(runs), record


def sort_runs(runs):
    kinds = {"sweep": 0, "tone": 1, "mend": 2}
    networks = [network.name for network in NETWORKS]
    mends = [mend.label for mend in MENDS]
    return sorted(runs, key=lambda run: (
        networks.index(run.network), kinds[run.kind], CORNERS.index(run.corner)
        if run.corner in CORNERS else len(CORNERS), run.corner, run.phase_deg,
        mends.index(run.mend) if run.mend in mends else -1))


def volts(value, limit):
    text = f"{value:.3f}"
    return f"**{text}**" if value > limit else text


def worst_device(run):
    """Name and value of the device with the highest peak Vds of a tone."""
    peaks = {f"{device.upper()}{side}": run.figures[f"vds_peak_{device}{side}_v"]
             for device in DEVICES for side in SIDES}
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def phases_text(values):
    values = [f"{value:.0f}" for value in values]
    if len(values) == 1:
        return values[0]
    return ", ".join(values[:-1]) + " and " + values[-1]


def load_table():
    """The eight test loads at f0, 2f0 and 3f0."""
    lines = []
    for phase in PHASES_DEG:
        resistance, reactance = test_load(phase)
        cells = [f"{phase}", f"{resistance:.2f} {'+' if reactance >= 0 else '-'} "
                 f"j{abs(reactance):.2f}", element(reactance)]
        for harmonic in (2, 3):
            load = harmonic_load(resistance, reactance, harmonic)
            cells.append(f"{load.real:.2f} {'+' if load.imag >= 0 else '-'} j{abs(load.imag):.2f}")
        lines.append(cells)
    return table(["phase (degrees)", "load at f0 (ohm)", "series element", "at 2f0 (ohm)",
                  "at 3f0 (ohm)"], lines)


def stress_table(runs, limit):
    """Peak Vds of each device on each side, a row a corner and phase."""
    header = ["corner", "phase (degrees)"] + [f"{device.upper()}{side} (V)" for device in DEVICES
                                              for side in SIDES]
    lines = []
    for run in runs:
        cells = [run.corner, f"{run.phase_deg:.0f}"]
        if run.failed:
            cells += ["**run failed**"] + [""] * (len(header) - 3)
        else:
            cells += [volts(run.figures[f"vds_peak_{device}{side}_v"], limit)
                      for device in DEVICES for side in SIDES]
        lines.append(cells)
    return table(header, lines)


def power_table(runs):
    """Output, supply, drains, settling and the drains' load, a row a corner and phase."""
    header = ["corner", "phase (degrees)", "output (dBm)", "supply (mA)", "drains' DC (V)",
              "last window against the one before (dB)", "drain load at f0 (ohm)",
              "reflection at the drains", "share of 1/3 at the drains"]
    lines = []
    for run in runs:
        cells = [run.corner, f"{run.phase_deg:.0f}"]
        if run.failed:
            cells += ["**run failed**"] + [""] * (len(header) - 3)
        else:
            figures = run.figures
            settle = f"{figures['settle_db']:+.4f}"
            if not figures["settled"]:
                settle = f"**{settle}, not settled**"
            imag = figures["drain_imag_ohm"]
            cells += [f"{figures['output_dbm']:.2f}", f"{figures['supply_ma']:.1f}",
                      f"{figures['drain_dc_p_v']:.3f}, {figures['drain_dc_n_v']:.3f}", settle,
                      f"{figures['drain_real_ohm']:.1f} {'+' if imag >= 0 else '-'} j{abs(imag):.1f}",
                      f"{figures['drain_reflection']:.3f} at {figures['drain_phase_deg']:.0f} deg",
                      f"{figures['reflection_ratio']:.2f}"]
        lines.append(cells)
    return table(header, lines)


def mend_table(runs, limit):
    """Worst peak Vds before and after each mend, a row an overstressed phase."""
    header = ["corner", "phase (degrees)", "at 3.6 V and P1dB drive (V)"] + [
        f"{mend.label} (V)" for mend in MENDS] + [f"output, {mend.label} (dBm)" for mend in MENDS]
    lines = []
    for tone in overstressed(runs, limit):
        cells = [tone.corner, f"{tone.phase_deg:.0f}", volts(tone.figures["vds_peak_v"], limit)]
        outputs = []
        for mend in MENDS:
            trial = [run for run in runs if run.kind == "mend" and run.mend == mend.label
                     and run.network == tone.network and run.corner == tone.corner
                     and run.phase_deg == tone.phase_deg]
            if not trial:
                cells.append("not run")
                outputs.append("")
            elif trial[0].failed:
                cells.append("**run failed**")
                outputs.append("")
            else:
                name, value = worst_device(trial[0])
                cells.append(f"{volts(value, limit)} ({name})")
                outputs.append(f"{trial[0].figures['output_dbm']:.2f}")
        lines.append(cells + outputs)
    return table(header, lines)


def delivered_dbm(run):
    """Power that reaches the 2:1 load, behind the run's pad if it has one."""
    mend = [mend for mend in MENDS if mend.label == run.mend]
    pad_db = mend[0].pad_db if mend else 0.0
    return run.figures["output_dbm"] + pad_delivery_db(pad_db)


def mend_verdicts(runs, limit):
    """One sentence a mend on how many overstressed tones it brought within the limit."""
    tones = overstressed(runs, limit)
    lines = []
    for mend in MENDS:
        trials = [run for run in runs if run.kind == "mend" and run.mend == mend.label]
        finished = [run for run in trials if not run.failed]
        within = [run for run in finished if run.figures["vds_peak_v"] <= limit]
        sentence = (f"- {mend.phrase}, {len(within)} of the {len(tones)} overstressed tones "
                    f"{'stays' if len(within) == 1 else 'stay'} at or below {limit:.1f} V")
        if len(trials) < len(tones):
            sentence += f", {len(tones) - len(trials)} not run"
        if len(finished) < len(trials):
            sentence += f", {len(trials) - len(finished)} failed"
        if finished:
            worst = max(finished, key=lambda run: run.figures["vds_peak_v"])
            losses = []
            for trial in finished:
                tone = [run for run in tones if (run.network, run.corner, run.phase_deg)
                        == (trial.network, trial.corner, trial.phase_deg)]
                losses.append(delivered_dbm(tone[0]) - delivered_dbm(trial))
            sentence += (f". The highest peak is {worst.figures['vds_peak_v']:.3f} V "
                         f"({worst_device(worst)[0]} through the {network_named(worst.network).title}"
                         f" at {worst.corner}, {worst.phase_deg:.0f} degrees), and the power that "
                         f"reaches the 2:1 load falls by {span(min(losses), max(losses), '.1f')} dB.")
        else:
            sentence += "."
        lines += wrap(sentence, "  ")
    return ["Measured at those phases, with the same network, corner and load:", ""] + lines


def summary(runs, network, corner, limit):
    """The main figures of one network and corner, or None when nothing finished."""
    sweep = [run for run in runs if run.kind == "sweep" and run.network == network.name
             and run.corner == corner]
    tones = [run for run in runs if run.kind == "tone" and run.network == network.name
             and run.corner == corner]
    finished = [run for run in tones if not run.failed]
    result = {"sweep": sweep[0] if sweep else None, "tones": tones, "finished": finished}
    if not finished:
        return result
    worst = max(finished, key=lambda run: run.figures["vds_peak_v"])
    result.update({
        "worst": worst,
        "worst_device": worst_device(worst)[0],
        "over": [run for run in finished if run.figures["vds_peak_v"] > limit],
        "output_range": (min(run.figures["output_dbm"] for run in finished),
                         max(run.figures["output_dbm"] for run in finished)),
        "supply_max": max(run.figures["supply_ma"] for run in finished),
        "ratio_range": (min(run.figures["reflection_ratio"] for run in finished),
                        max(run.figures["reflection_ratio"] for run in finished)),
        "unsettled": [run for run in finished if not run.figures["settled"]],
    })
    return result


def datasheet_table(runs, record, limit):
    """The datasheet's table of main figures, one row a network and corner."""
    lines = []
    for network in NETWORKS:
        for corner in CORNERS:
            found = summary(runs, network, corner, limit)
            sweep = found["sweep"]
            if sweep is None:
                lines.append([network.title, corner, "not run", "not run", "", "", ""])
                continue
            matched = "run failed" if sweep.failed else f"{sweep.figures['vds_peak_v']:.2f} V"
            if "worst" not in found:
                lines.append([network.title, corner, matched, "every tone failed", "", "", ""])
                continue
            worst = found["worst"]
            over = phases_text([run.phase_deg for run in found["over"]]) if found["over"] else "none"
            low, high = found["output_range"]
            failed = len(found["tones"]) - len(found["finished"])
            settled = "all" if not found["unsettled"] else \
                f"all but {phases_text([run.phase_deg for run in found['unsettled']])}"
            if failed:
                settled += f", {failed} failed"
            lines.append([network.title, corner, matched,
                          f"{worst.figures['vds_peak_v']:.2f} V ({found['worst_device']}, "
                          f"{worst.phase_deg:.0f} deg)", over, f"{low:.1f} to {high:.1f} dBm",
                          settled])
    text = [f".. Generated by scripts/mismatch.py at revision {record['revision']} from signoff "
            "sim runs. Do not edit by hand.", ""]
    text += wrap(f"The table and the text below come from ``{record['command']}`` at revision "
                 f"{record['revision']}, on transistors with all four blocks extracted, at tt and "
                 "ss_cold_high.") + [""]
    text += table(["output network", "corner", "peak Vds, 50 ohm",
                   "highest peak Vds, 2:1 VSWR", f"phases above {limit:.1f} V",
                   "output power", "settled"], lines)
    return text + balun_share(runs, limit) + overstress_text(runs, limit)


def balun_share(runs, limit):
    """Sentences on how much of the port's mismatch and stress each output network takes."""
    text = []
    for network in NETWORKS:
        ratios, rises = [], []
        for corner in CORNERS:
            found = summary(runs, network, corner, limit)
            sweep = found["sweep"]
            if "worst" not in found or sweep is None or sweep.failed:
                continue
            ratios += [run.figures["reflection_ratio"] for run in found["finished"]]
            rise = found["worst"].figures["vds_peak_v"] - sweep.figures["vds_peak_v"]
            rises.append(f"{rise * 1e3:+.0f} mV at {corner}")
        if not ratios:
            text += wrap(f"No tone through the {network.title} finished, so its share is not "
                         "known.") + [""]
            continue
        low, high = min(ratios), max(ratios)
        text += wrap(
            f"Through the {network.title}, {span(low, high)} of the port's reflection of "
            f"1/3 reaches the drains over the eight phases, so the network's loss takes "
            f"{span(100 * (1 - high), 100 * (1 - low), '.0f')} % of its magnitude. The highest peak Vds over the "
            f"phases moves from the matched sweep's by {' and '.join(rises)}.") + [""]
    return text + network_comparison(runs, limit)


def network_comparison(runs, limit):
    """A sentence setting the second network's share and stress against the first's."""
    first, second = NETWORKS
    shares, peaks = {}, {}
    for network in NETWORKS:
        for corner in CORNERS:
            found = summary(runs, network, corner, limit)
            if "worst" not in found:
                continue
            shares.setdefault(network.name, []).extend(
                run.figures["reflection_ratio"] for run in found["finished"])
            peaks[(network.name, corner)] = found["worst"].figures["vds_peak_v"]
    if first.name not in shares or second.name not in shares:
        return []
    mean = {name: sum(values) / len(values) for name, values in shares.items()}
    passes = "less" if mean[second.name] < mean[first.name] else "more"
    differences = []
    for corner in CORNERS:
        if (first.name, corner) in peaks and (second.name, corner) in peaks:
            difference = peaks[(second.name, corner)] - peaks[(first.name, corner)]
            differences.append(f"{'higher' if difference > 0 else 'lower'} by "
                               f"{abs(difference) * 1e3:.0f} mV at {corner}")
    sentence = (f"The {second.title} pass {passes} of the reflection to the drains than the "
                f"{first.title}, {mean[second.name]:.2f} against {mean[first.name]:.2f} on "
                "average over the phases and corners")
    if differences:
        sentence += (f", and their highest peak Vds is {' and '.join(differences)}")
    return wrap(sentence + ".") + [""]


def overstress_text(runs, limit):
    """Sentences on where a device passes the limit and what was measured to mend it."""
    text = []
    over_any = overstressed(runs, limit)
    if not over_any:
        return wrap(f"No stack device passes {limit:.1f} V at any phase, through either network, "
                    "at either corner, so no mend was run.") + [""]
    for network in NETWORKS:
        for corner in CORNERS:
            over = summary(runs, network, corner, limit).get("over", [])
            if not over:
                continue
            devices = sorted({f"{device.upper()}{side}" for run in over for device in DEVICES
                              for side in SIDES
                              if run.figures[f"vds_peak_{device}{side}_v"] > limit})
            worst = max(over, key=lambda run: run.figures["vds_peak_v"])
            angles = [run.figures["drain_phase_deg"] for run in over]
            text += wrap(
                f"Through the {network.title} at {corner}, {' and '.join(devices)} "
                f"{'pass' if len(devices) > 1 else 'passes'} "
                f"{limit:.1f} V at {phases_text([run.phase_deg for run in over])} degrees, "
                f"{worst.figures['vds_peak_v']:.3f} V at worst ({worst_device(worst)[0]}, "
                f"{worst.phase_deg:.0f} degrees). There the drains' own reflection lies at "
                f"{span(min(angles), max(angles), '.0f')} degrees.") + [""]
    text += mend_verdicts(runs, limit) + [""]
    text += mend_reasoning(runs, limit) + [""]
    return text


def write_page(page, runs, record, limit):
    """Write the user-guide page of the mismatch record."""
    sweeps = [run for run in runs if run.kind == "sweep"]
    tones = [run for run in runs if run.kind == "tone"]
    mends = [run for run in runs if run.kind == "mend"]
    failed = [run for run in runs if run.failed]
    corners = list(dict.fromkeys(run.corner for run in sweeps))

    text = [
        f".. Generated by scripts/mismatch.py at revision {record['revision']} from signoff sim",
        "   runs. Do not edit by hand.",
        "",
        "DAESP load mismatch record",
        "==========================",
        "",
        "DAESP is a 2.44 GHz differential power amplifier on SKY130 whose four-device",
        "stacks meet their 2.0 V stress limit into 50 ohm. This page records what a",
        "2:1 VSWR load at the 50 ohm port does to the stacks, at 3.6 V and P1dB drive,",
        "at eight phases of the load's reflection, through the balanced transformer",
        "baluns and through the lattice baluns, at tt and ss_cold_high. It is beyond",
        "the specification, no row judges it, and the limit beside it is the",
        f"specification's {STRESS_ROW} row, {limit:.1f} V, quoted for comparison. It is",
        "generated by scripts/mismatch.py.",
        "",
        "Running the record",
        "------------------",
        "",
        "You run the record with ``make mismatch``. It calls scripts/mismatch.py, which",
        "runs every simulation through ``signoff sim sweeps/mismatch.toml BENCH",
        "--corner CORNER --samples 0 -j 1 --at vdd=3.6``, at most",
        f"{record['jobs']} at a time, each with one ngspice thread and in its own folder.",
        "The configuration includes the sign-off configuration of the amplifier, so it",
        "simulates the same cells and netlists, and lies outside signoff/, so CI never",
        "runs it. The script refuses a run that did not simulate all four blocks'",
        "extractions.",
        "",
        "1. For each output network and corner, the matched power sweep of the",
        "   power_high or power_lattice bench runs at 3.6 V into 50 ohm and gives its",
        "   input P1dB.",
        "2. A steady tone at that generator level is held into each of the eight",
        "   test loads (benches/mismatch.sp and benches/mismatch_lattice.sp). Level 0",
        "   lasts 100 cycles at -30 dBm, and the tone is held for 600 cycles. The",
        "   figures are read over its last 50 cycles.",
        "3. At each phase where a device passes the limit, the same tone runs again",
        "   with each mend of the last section.",
        "",
        "A run that fails, in ngspice or in its post script, stays in the record as",
        "failed.",
        "",
        "The test load",
        "-------------",
        "",
        "The load at the 50 ohm port is Z = 50 (1 + G) / (1 - G) with G = (1/3)",
        "exp(j phase), a 2:1 VSWR. The bench realizes it at 2.44 GHz as an ideal",
        "resistor in series with an ideal inductor or capacitor, as a test load and",
        "not as a stand-in for a board part, so its impedance at the harmonics",
        "follows from that element.",
        "",
    ]
    text += load_table()
    text += [
        "A 1 Mohm bleed across the port gives it a DC path. Each tone also runs a",
        "small-signal analysis at f0 on copies of the feed, the output network and",
        "the load, which gives the realized load, the differential impedance that the",
        "drains see through the test load, and the same through 50 ohm. The",
        "reflection at the drains is taken against that matched drain load as a power",
        "wave, (Z - Zm) / (Z + Zm*), and its share of 1/3 is the part of the port's",
        "mismatch that reaches the drains. The Q = 10 balun takes the rest.",
        "",
        "The run",
        "-------",
        "",
    ]
    simulated = len(runs) - len([run for run in failed if not run.command])
    text += wrap(f"The figures below come from ``{record['command']}`` at revision "
                 f"{record['revision']}, on transistors with all four blocks extracted and merged, "
                 f"{simulated} runs in all. They took {record['cpu_minutes']:.1f} CPU minutes "
                 "(user and system, signoff and ngspice) and "
                 f"{record['wall_minutes']:.1f} minutes of wall time, {record['jobs']} runs at a "
                 "time.")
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

    # Tabulate the matched sweeps
    text += ["Matched drive", "-------------", "",
             "Each corner's tones are driven at the input P1dB of its own matched sweep",
             "at 3.6 V through the same network. The peak Vds is that of the sweep's",
             "first level at or above P1dB.", ""]
    lines = []
    for run in sweeps:
        network = network_named(run.network)
        if run.failed:
            lines.append([network.title, run.corner, "**run failed**", "", ""])
        else:
            lines.append([network.title, run.corner, f"{run.figures['input_p1db_dbm']:.2f}",
                          f"{run.figures['p1db_dbm']:.2f}", f"{run.figures['vds_peak_v']:.3f}"])
    text += table(["output network", "corner", "input P1dB (dBm)", "output P1dB (dBm)",
                   "peak Vds (V)"], lines)

    # Tabulate each network
    for network in NETWORKS:
        at_network = [run for run in tones if run.network == network.name]
        title = f"Through the {network.title}"
        text += [title, "-" * len(title), "",
                 "Peak Vds of each stack device on each side over the tone's last 50",
                 f"cycles, bold above {limit:.1f} V.", ""]
        text += stress_table(at_network, limit)
        text += ["Output power into the test load, supply current, the drains' DC mean on",
                 "each side, the change of the output amplitude from the 50 cycles",
                 "before to the last 50, and the drains' load. A tone whose change",
                 f"exceeds {SETTLE_DB:g} dB is marked as not settled.", ""]
        text += power_table(at_network)
        for corner in corners:
            found = summary(runs, network, corner, limit)
            sweep = found["sweep"]
            if "worst" not in found or sweep is None or sweep.failed:
                continue
            worst = found["worst"]
            low, high = found["ratio_range"]
            over = found["over"]
            sentence = (f"At {corner} the highest peak is {worst.figures['vds_peak_v']:.3f} V on "
                        f"{found['worst_device']} at {worst.phase_deg:.0f} degrees, against "
                        f"{sweep.figures['vds_peak_v']:.3f} V into 50 ohm. ")
            if over:
                sentence += (f"A device passes {limit:.1f} V at {phases_text([r.phase_deg for r in over])} "
                             "degrees. ")
            else:
                sentence += f"No device passes {limit:.1f} V. "
            sentence += f"{span(low, high)} of the port's reflection reaches the drains."
            text += wrap(sentence) + [""]

    # Say where the stress passes the limit and what mends it
    text += ["Where the stress passes the limit", "---------------------------------", ""]
    any_over = False
    for network in NETWORKS:
        for corner in corners:
            found = summary(runs, network, corner, limit)
            for run in found.get("over", []):
                any_over = True
                devices = [f"{device.upper()}{side} {run.figures[f'vds_peak_{device}{side}_v']:.3f} V"
                           for device in DEVICES for side in SIDES
                           if run.figures[f"vds_peak_{device}{side}_v"] > limit]
                imag = run.figures["drain_imag_ohm"]
                text += wrap(f"- Through the {network.title} at {corner}, {run.phase_deg:.0f} "
                             f"degrees: {', '.join(devices)}, with the drains seeing "
                             f"{run.figures['drain_real_ohm']:.1f} {'+' if imag >= 0 else '-'} "
                             f"j{abs(imag):.1f} ohm against "
                             f"{run.figures['matched_real_ohm']:.1f} + "
                             f"j{run.figures['matched_imag_ohm']:.1f} ohm matched.", "  ")
    if not any_over:
        text += [f"No device passed {limit:.1f} V in any finished tone, so no mend was run."]
    text += [""]
    if any_over:
        text += ["Measured mends", "~~~~~~~~~~~~~~", "",
                 "At each of these phases the same tone ran again with each change below,",
                 "on the same network, corner and load. Each cell gives the worst device's",
                 "peak Vds and which device it is.", ""]
        text += table(["mend", "what was run"], [[mend.label, mend.what] for mend in MENDS])
        for network in NETWORKS:
            at_network = [run for run in runs if run.network == network.name]
            if overstressed(at_network, limit):
                text += [f"Through the {network.title}:", ""]
                text += mend_table(at_network, limit)
        text += mend_verdicts(runs, limit) + [""]
        text += mend_reasoning(runs, limit) + [""]

    # List the failures
    text += ["Failures", "--------", ""]
    if not failed:
        text += [f"No run failed, and every one of the {len(tones)} tones finished.", ""]
    for run in failed:
        text += wrap(f"- {run.describe()}: {'; '.join(run.problems)}", "  ")
    if failed:
        text += [""]

    text += [
        "Not run here",
        "------------",
        "",
        "The record covers the high range only, at 3.6 V, at tt and ss_cold_high, with",
        "mismatch off, at 2:1 VSWR only and at 2.44 GHz only. It does not run the",
        "other corners, a higher VSWR, the low range, the stage alone or the load's",
        "effect on the driver. Every mend other than those in the table is reasoning",
        "only.",
        "",
    ]
    page.write_text("\n".join(text))


def mend_reasoning(runs, limit):
    """The mends that no run of the record measured, as reasoning."""
    devices = sorted({device.upper() for run in overstressed(runs, limit) for device in DEVICES
                      for side in SIDES if run.figures[f"vds_peak_{device}{side}_v"] > limit})
    if len(devices) > 1:
        spread = (f"It cannot serve every phase, because {' and '.join(devices)} each pass the "
                  "limit at some phase, and a capacitor that takes swing off one device puts it "
                  "on another.")
    else:
        spread = (f"Only {devices[0]} passes the limit, so one change that moves swing from it "
                  "to the other devices might serve every phase, if they keep their margin at "
                  "the same phases.")
    lines = ["The mends below were not run and are reasoning only.", ""]
    lines += wrap("- An isolator or a larger pad at the port. A pad of L dB cuts the reflection "
                  "that reaches the balun by 2L dB and takes L dB of the power that passes it, "
                  "and the 1 dB pad above was measured.", "  ")
    lines += wrap("- A gate capacitor change that moves swing off the device over the limit. "
                  f"{spread} Every change of C2 to C4 also moves the matched stress rows, so it "
                  "needs the stage's own rows rerun. No such change was simulated here.", "  ")
    lines += wrap("- A supply or drive control in the radio that lowers either when a detector "
                  "sees the reflected power rise. The lower supply and drive above were measured "
                  "at one fixed setting each, not as a control loop.", "  ")
    return lines


def wrap(sentence, indent="", width=78):
    """Wrap a sentence into lines of at most width characters, each unit beside its number."""
    words = sentence.split()
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            carried = ""
            if word.rstrip(".,)") in UNITS and " " in line.strip():
                line, carried = line.rsplit(" ", 1)
            lines.append(line)
            line = indent + (f"{carried} {word}" if carried else word)
        else:
            line = f"{line} {word}" if line else word
    if line:
        lines.append(line)
    return lines


def span(low, high, form=".2f"):
    """One value, or a span from the lower to the higher."""
    if format(low, form) == format(high, form):
        return format(low, form)
    return f"{format(low, form)} to {format(high, form)}"


def main():
    parser = argparse.ArgumentParser(description="Record a 2:1 VSWR load's effect on the stacks.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--phases", nargs="+", type=float, default=PHASES_DEG,
                        help="reflection phases at the port in degrees")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--no-mends", action="store_true", help="run no mend at overstressed phases")
    parser.add_argument("--out", default="build/signoff/mismatch")
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--datasheet-table", default=DATASHEET_TABLE)
    parser.add_argument("--record", help="the JSON record, by default mismatch.json in --out")
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the pages from the record without simulating")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}, not {arguments.jobs}")
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"the record runs at {' and '.join(CORNERS)}, not {', '.join(unknown)}")
    limit = read_limit(arguments.limits)
    record_path = Path(arguments.record or Path(arguments.out) / "mismatch.json")

    # Run the record or read it
    if arguments.from_record:
        report(f"reading {record_path}")
        stored = json.loads(record_path.read_text())
        record, runs = stored["record"], [Run(**run) for run in stored["runs"]]
    else:
        runs, record = run_record(arguments, limit)
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps({"record": record, "runs": [asdict(run) for run in runs]},
                                          indent=1))

    # Write the pages
    write_page(Path(arguments.page), runs, record, limit)
    Path(arguments.datasheet_table).write_text("\n".join(datasheet_table(runs, record, limit)))
    failed = sum(run.failed for run in runs)
    over = len(overstressed(runs, limit))
    report(f"wrote {arguments.page}, {arguments.datasheet_table} and {record_path}")
    report(f"{len(runs)} runs, {failed} failed, {over} tones above {limit:.1f} V, "
           f"{record['cpu_minutes']:.1f} CPU minutes, {record['wall_minutes']:.1f} minutes of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
