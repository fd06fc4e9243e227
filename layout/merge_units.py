"""Extracted unit array with the parallel units of each group merged, for simulation of the whole circuit."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "unit_array.spice"
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "k": 1e3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS instance line."""
    fields = line.split(";")[0].split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise ValueError(f"not a MOS instance: {line.strip()}")
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise ValueError(f"parameter without a value in: {line.strip()}")
        parameters[key.lower()] = value(text)
    return fields[0], fields[1:5], fields[5], parameters


def key(nets, model, parameters):
    drain, gate, source, bulk = nets
    return frozenset((drain, source)), gate, bulk, model, parameters["w"], parameters["l"]


def schematic_groups(text):
    """Schematic instances by their nets and size, each with its unit count."""
    groups = {}
    for line in text.splitlines():
        if line[:1].lower() != "x":
            continue
        name, nets, model, parameters = device(line)
        count = parameters.get("m", 1)
        if parameters.get("mult", 1) != count:
            raise ValueError(f"{name}: m and mult differ")
        groups[key(nets, model, parameters)] = (name, nets, int(count))
    return groups


def merge(extracted, schematic):
    """The extracted subcircuit with each group as one device named as in the schematic.

    A device with all four terminals on one net (a dummy) carries no current and
    no charge, so it is dropped. Every other line is kept as it is.
    """
    groups = schematic_groups(schematic)
    found = defaultdict(list)
    kept = []
    body = []
    for line in extracted.splitlines():
        if line[:1].lower() != "x":
            (body if body or line.lower().startswith(".subckt") else kept).append(line)
            continue
        name, nets, model, parameters = device(line)
        if len(set(nets)) == 1:
            continue
        group = key(nets, model, parameters)
        if group not in groups:
            raise ValueError(f"{name} ({' '.join(nets)} {model}) matches no schematic device")
        schematic_drain = groups[group][1][0]
        flipped = nets[0] != schematic_drain
        found[group].append((parameters, flipped))

    devices = []
    for group, (name, nets, count) in groups.items():
        units = found.get(group, [])
        if len(units) != count:
            raise ValueError(f"{name}: {len(units)} units extracted, the schematic has {count}")
        sums = dict.fromkeys(JUNCTION, 0.0)
        for parameters, flipped in units:
            for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
                drain_side, source_side = (source_key, drain_key) if flipped else (drain_key, source_key)
                sums[drain_key] += parameters.get(drain_side, 0.0)
                sums[source_key] += parameters.get(source_side, 0.0)
        _, _, _, model, width, length = group
        junction = " ".join(f"{item}={sums[item] / count:.6g}" for item in JUNCTION)
        devices.append(f"{name} {' '.join(nets)} {model} w={width:g} l={length:g} {junction} m={count} mult={count}")

    if not body or not body[0].lower().startswith(".subckt"):
        raise ValueError("the extracted netlist holds no .subckt line")
    if not any(line.lower().startswith(".ends") for line in body):
        raise ValueError("the extracted netlist is cut short: no .ends line")
    return "\n".join(kept + ["* parallel units merged by layout/merge_units.py"] + body[:1] + sorted(devices) + body[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = merge(args.extracted.read_text(), SCHEMATIC.read_text())
    except (OSError, ValueError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
