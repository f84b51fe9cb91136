"""Merging of extracted MOSFET fingers."""

import re
import sys
from collections import Counter
from pathlib import Path

from daesp.waveform import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
AREAS = ("ad", "as", "pd", "ps")


def split_number(text):
    """Mantissa and scale suffix of a SPICE number."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return match.group(1), match.group(2)


def value(text):
    """A SPICE number with an optional scale suffix."""
    mantissa, suffix = split_number(text)
    return float(mantissa) * SUFFIXES.get(suffix, 1.0)


def written(number, suffix):
    """A number written with the scale suffix that its input had."""
    return f"{number / SUFFIXES.get(suffix, 1.0):.6g}{suffix or ''}"


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """Name, nets, model and parameters of a four-terminal MOSFET line."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6:
        raise MeasurementError(f"a transistor line needs four nets and a model: {line}")
    parameters, suffixes = {}, {}
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"a transistor parameter has no value: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = value(text)
        suffixes[key.lower()] = split_number(text)[1]
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise MeasurementError(f"a transistor line has no {key}: {line}")
    name, drain, gate, source, bulk, model = positional
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters, "suffixes": suffixes}


def is_transistor(line):
    """True for a kit nfet or pfet instance."""
    fields = line.split()
    return (line[0] in "xXmM" and len(fields) > 5
            and re.search(r"__[np]fet_", fields[5]) is not None)


def merge(fingers):
    """One instance for a group of parallel fingers, areas summed by net."""
    first = fingers[0]

    # Orient by the body, else by most fingers
    # Interdigitated fingers split evenly between the two orientations, so a
    # body tied to one side is the only sure sign of the source.
    nets = (first["drain"], first["source"])
    if first["bulk"] in nets:
        source = first["bulk"]
        drain = nets[1] if nets[0] == source else nets[0]
    else:
        drains = Counter(finger["drain"] for finger in fingers)
        drain = max(drains, key=lambda net: (drains[net], net == first["drain"]))
        source = nets[1] if nets[0] == drain else nets[0]
    totals = dict.fromkeys(("w",) + AREAS, 0.0)
    for finger in fingers:
        parameters = finger["parameters"]
        flipped = finger["drain"] != drain
        totals["w"] += parameters["w"]
        totals["ad"] += parameters["as" if flipped else "ad"]
        totals["as"] += parameters["ad" if flipped else "as"]
        totals["pd"] += parameters["ps" if flipped else "pd"]
        totals["ps"] += parameters["pd" if flipped else "ps"]
    totals["l"] = first["parameters"]["l"]
    fingers_total = sum(int(finger["parameters"].get("nf", 1)) for finger in fingers)

    # Keep each size in the unit that the extractor wrote
    sizes = " ".join(f"{key}={written(totals[key], first['suffixes'][key])}"
                     for key in ("w", "l") + AREAS)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
            f" {sizes} nf={fingers_total}")


def merge_netlist(text):
    """The netlist with every group of parallel fingers as one instance."""
    lines = logical_lines(text)
    groups = {}
    order = []
    for line in lines:
        if not is_transistor(line):
            order.append(line)
            continue
        finger = parse_transistor(line)
        width = finger["parameters"]["w"] / finger["parameters"].get("nf", 1)
        key = (finger["model"], finger["gate"], finger["bulk"],
               frozenset((finger["drain"], finger["source"])),
               round(finger["parameters"]["l"] * 1e9), round(width * 1e9))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(finger)
    merged = [merge(groups[item]) if isinstance(item, tuple) else item for item in order]
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    """Merge the fingers of an extracted netlist into a new file."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m daesp.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise MeasurementError(f"{source}: no such netlist")
        text, fingers, devices = merge_netlist(source.read_text())
        if devices == 0:
            raise MeasurementError(f"{source}: no transistor to merge")
    except MeasurementError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* Generated by daesp.merge_fingers from {source.name}\n" + text)
    print(f"merge_fingers: {fingers} fingers merged into {devices} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
