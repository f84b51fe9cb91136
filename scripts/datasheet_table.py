#!/usr/bin/env python3
"""DAESP datasheet results table"""

import argparse
import csv
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold_low", "ss_cold_high", "ss_hot_high", "ff_cold_low"]
PRINTED = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
POINT_BENCHES = (("high", "power_high"), ("low", "power_low"))
POINT_OUTPUTS = (0, 10)
POINT_FIGURES = (("gain", "db", "gain (dB)"), ("supply", "ma", "supply current (mA)"),
                 ("pae", "pct", "PAE (%)"))
STANDIN_BENCHES = (("transformer", "power_high", "power_low"), ("lattice", "power_lattice", None))
HARMONIC_FIGURES = {
    "drains": (("h2_drain_common_dbc", "H2 common mode"), ("h3_drain_differential_dbc", "H3 differential"),
               ("floor_drain_dbc", "floor")),
    "port": (("h2_port_{standin}_dbc", "H2"), ("h3_port_{standin}_dbc", "H3"),
             ("floor_port_{standin}_dbc", "floor")),
}


def read_values(path):
    """Values of every row, keyed by row and then by place."""
    rows = OrderedDict()
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            rows.setdefault(record["row"], OrderedDict())[record["where"]] = (
                float(record["value"]), record["unit"], record["netlist"])
    if not rows:
        raise SystemExit(f"datasheet_table: no values in {path}")
    return rows


def cell(values, corner):
    """The value at one corner and its extra runs, with samples as a range."""
    plain, samples = [], []
    for where, (value, _, _) in values.items():
        if where.startswith(corner + " sample "):
            samples.append(value)
        elif where == corner or where.startswith(corner + " "):
            plain.append(f"{value:.4g}")
    if samples:
        plain.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)")
    return " / ".join(plain)


def read_limits(config):
    """Every [[spec]] row of a configuration and the files that it includes.

    An included path is taken from the project's root, as signoff takes it.
    """
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"datasheet_table: cannot read {config}: {error}") from None
    limits = {}
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        limits.update(read_limits(ROOT / path))
    for row in settings.get("spec", []):
        limits[row["name"]] = row
    return limits


def margin(value, limit):
    """Distance of a value inside its limit, negative outside."""
    margins = []
    if "min" in limit:
        margins.append(value - limit["min"])
    if "max" in limit:
        margins.append(limit["max"] - value)
    if not margins:
        raise SystemExit(f"datasheet_table: row {limit['name']} has no limit")
    return min(margins)


def worst(values, limit):
    """The value nearest its limit and where it was taken."""
    where = min(values, key=lambda place: margin(values[place][0], limit))
    return values[where][0], where


def limit_text(limit):
    """A limit in words."""
    unit = limit.get("unit", "")
    if "min" in limit and "max" in limit:
        text = f"{limit['min']:g} to {limit['max']:g} {unit}"
    elif "min" in limit:
        text = f"at least {limit['min']:g} {unit}"
    else:
        text = f"at most {limit['max']:g} {unit}"
    return text.strip() + (" (stretch)" if limit.get("stretch") else "")


def typical(values):
    """The value at tt, or the range of its samples."""
    if "tt" in values:
        return f"{values['tt'][0]:.4g}"
    conditions = [f"{value:.4g} ({where[3:]})" for where, (value, _, _) in values.items()
                  if where.startswith("tt ") and not where.startswith("tt sample ")]
    if conditions:
        return ", ".join(conditions)
    samples = [value for where, (value, _, _) in values.items() if where.startswith("tt sample ")]
    if samples:
        return f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)"
    return "not run at tt"


def summary_lines(rows, limits, netlist, model_netlist):
    """One line a row: limit, typical, worst and where, and what was simulated."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Typical",
        "     - Worst",
        "     - Worst at",
        "     - Simulated",
    ]
    for name, values in rows.items():
        if name not in limits:
            raise SystemExit(f"datasheet_table: row {name} has no [[spec]] entry")
        limit = limits[name]
        value, where = worst(values, limit)
        source = model_netlist if limit["figure"].startswith("model.") else netlist
        lines += [f"   * - {name}", f"     - {limit_text(limit)}", f"     - {typical(values)}",
                  f"     - {value:.4g}", f"     - {where}", f"     - {source or values[where][2]}"]
    return lines


def read_printed(path):
    """Every figure a post script printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet_table: {path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def point_lines(spec_folder, corners):
    """Gain, supply current and PAE at each output power in both ranges, tt and the corners' span."""
    header = ["Range", "Output"]
    for _, _, label in POINT_FIGURES:
        header += [f"{label} at tt", f"{label}, corners"]
    lines = []
    for range_name, bench in POINT_BENCHES:
        printed = {corner: read_printed(Path(spec_folder) / bench / corner / "post.log")
                   for corner in corners}
        for output in POINT_OUTPUTS:
            cells = [range_name, f"{output} dBm"]
            for quantity, unit, _ in POINT_FIGURES:
                name = f"{quantity}_{output}dbm_{unit}"
                missing = [corner for corner in corners if name not in printed[corner]]
                if missing:
                    raise SystemExit(f"datasheet_table: {bench} printed no {name} at {', '.join(missing)}")
                numbers = [printed[corner][name] for corner in corners]
                cells += [f"{printed[corners[0]][name]:.3g}",
                          f"{min(numbers):.3g} to {max(numbers):.3g}"]
            lines.append(cells)
    return [header] + lines


def list_table(table):
    """reStructuredText list-table lines of a header row and its rows."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in table:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines


def condition_text(folder_name, corner):
    """A run folder's condition in words, such as ss_cold_high at 3.6 V."""
    extras = folder_name[len(corner):].strip("_").split("_")
    words = []
    for key, value in zip(extras[::2], extras[1::2]):
        words.append({"vdd": f"{value} V", "temp": f"{value} C"}.get(key, f"{key} {value}"))
    return corner + (" at " + ", ".join(words) if words else "")


def standin_runs(spec_folder, corners, standin, bench):
    """Folders of one stand-in's bench: every corner, or for the lattice each condition it ran."""
    folder = Path(spec_folder) / bench
    if standin == "transformer":
        return [(corner, corner) for corner in corners]
    runs = []
    for corner in corners:
        for run in sorted(folder.glob(corner + "*")):
            if run.is_dir() and (run.name == corner or run.name.startswith(corner + "_")):
                runs.append((run.name, condition_text(run.name, corner)))
    if not runs:
        raise SystemExit(f"datasheet_table: {folder} holds no run at any corner")
    return runs


def harmonic_lines(spec_folder, corners, node):
    """H2, H3 and the floor in dBc at P1dB in both ranges, a row a stand-in and condition.

    node is drains or port. The lattice runs only in the high range.
    """
    figures = HARMONIC_FIGURES[node]
    header = ["Stand-in", "Condition"]
    for range_name in ("high", "low"):
        header += [f"{label}, {range_name} (dBc)" for _, label in figures]
    lines = []
    for standin, high_bench, low_bench in STANDIN_BENCHES:
        for folder_name, condition in standin_runs(spec_folder, corners, standin, high_bench):
            cells = [standin, condition]
            for bench in (high_bench, low_bench):
                if bench is None:
                    cells += ["not run"] * len(figures)
                    continue
                log = Path(spec_folder) / bench / folder_name / "post.log"
                printed = read_printed(log)
                for name, _ in figures:
                    name = name.format(standin=standin)
                    if name not in printed:
                        raise SystemExit(f"datasheet_table: {log} printed no {name}")
                    cells.append(f"{printed[name]:.1f}")
            lines.append(cells)
    return [header] + lines


def main():
    parser = argparse.ArgumentParser(description="Datasheet table from a signoff run")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("output", help="the reStructuredText table to write")
    parser.add_argument("--corners", nargs="+", default=CORNERS,
                        help="the corners of the configuration, in order")
    parser.add_argument("--netlist",
                        help="what was simulated, in place of signoff's netlist label")
    parser.add_argument("--summary", metavar="CONFIG",
                        help="write one line a row with its limit and worst value, from CONFIG's rows")
    parser.add_argument("--points", action="store_true",
                        help="write gain, supply current and PAE at 0 and 10 dBm of output, "
                             "reading the power benches' logs in the folder of VALUES")
    parser.add_argument("--harmonics", choices=sorted(HARMONIC_FIGURES),
                        help="write H2, H3 and the floor at P1dB at the drains or at the port, "
                             "reading the power benches' logs in the folder of VALUES")
    parser.add_argument("--model-netlist",
                        help="what the model rows were fitted to, for the summary")
    arguments = parser.parse_args()
    source, target = Path(arguments.values), Path(arguments.output)

    # Write the operating points
    if arguments.points:
        table = point_lines(source.parent, arguments.corners)
        lines = [".. Generated by scripts/datasheet_table.py --points from the power_high and",
                 "   power_low logs of a whole signoff run. Do not edit by hand.", ""]
        target.write_text("\n".join(lines + list_table(table)) + "\n")
        print(f"datasheet_table: wrote {len(table) - 1} operating points to {target}")
        return 0

    # Write the harmonics
    if arguments.harmonics:
        table = harmonic_lines(source.parent, arguments.corners, arguments.harmonics)
        lines = [f".. Generated by scripts/datasheet_table.py --harmonics {arguments.harmonics} from the",
                 "   power_high, power_low and power_lattice logs of a signoff run. Do not edit by hand.",
                 ""]
        target.write_text("\n".join(lines + list_table(table)) + "\n")
        print(f"datasheet_table: wrote {len(table) - 1} rows of harmonics at the "
              f"{arguments.harmonics} to {target}")
        return 0

    rows = read_values(source)

    # Write the summary
    if arguments.summary:
        lines = [".. Generated by scripts/datasheet_table.py --summary from the spec/values.csv",
                 "   of a whole signoff run. Do not edit by hand.", ""]
        lines += summary_lines(rows, read_limits(arguments.summary), arguments.netlist,
                               arguments.model_netlist)
        target.write_text("\n".join(lines) + "\n")
        print(f"datasheet_table: wrote the summary of {len(rows)} rows to {target}")
        return 0

    # Write the table
    lines = [
        ".. Generated by scripts/datasheet_table.py from the spec/values.csv of a",
        "   whole signoff run. Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Unit",
        "     - Netlist",
    ] + [f"     - {corner}" for corner in arguments.corners]
    for name, values in rows.items():
        unit = next(iter(values.values()))[1]
        netlist = arguments.netlist or ", ".join(sorted({entry[2] for entry in values.values()}))
        lines += [f"   * - {name}", f"     - {unit}", f"     - {netlist}"]
        lines += [f"     - {cell(values, corner)}" for corner in arguments.corners]
    target.write_text("\n".join(lines) + "\n")
    print(f"datasheet_table: wrote {len(rows)} rows to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
