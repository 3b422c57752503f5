"""Parallel units of an extracted netlist merged into one device each.

Run as `python3 -m aegpyro.netlist EXTRACTED MERGED`. Magic writes every drawn unit as a
device of its own, so the core's 49 replica units or 96 line-diode units cost ngspice 49 or
96 evaluations at every iteration, about five times the run time of the schematic. MOSFETs
with the same drain, gate, source, bulk, model, W and L are merged into one device with m and
mult set to their count, which is how the schematic writes them: m multiplies the current and
the junctions, and mult scales the kit's mismatch as for that many separate units. Drain and
source are taken in either order. Junction areas and perimeters are averaged, so the sums
are kept. Every other line (capacitors, MIMs, the subcircuit's own lines) is kept as it is.
"""

import re
import sys
from pathlib import Path

from aegpyro import MeasurementError

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"(\w+)=(\S+)$")
JUNCTIONS = ("ad", "as", "pd", "ps")


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{text!r} is not a number in {line.strip()!r}") from None


def _mosfet(line):
    """(drain, gate, source, bulk, model, parameters) of a device line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not MOSFET.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise MeasurementError(f"garbled parameter {field!r} in {line.strip()!r}")
        parameters[match[1]] = match[2]
    for name in ("w", "l", *JUNCTIONS):
        if name not in parameters:
            raise MeasurementError(f"no {name} in {line.strip()!r}")
        _number(parameters[name], line)
    if "m" in parameters or "mult" in parameters:
        raise MeasurementError(f"already multiplied: {line.strip()!r}")
    return (*fields[1:5], fields[5], parameters)


def merge(text):
    """The netlist text with its parallel MOSFET units merged."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasurementError("continuation lines are not read")
    groups = {}
    order = []
    kept = []
    for index, line in enumerate(lines):
        device = _mosfet(line)
        if device is None:
            kept.append((index, line))
            continue
        drain, gate, source, bulk, model, parameters = device
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        key = (drain, gate, source, bulk, model, float(parameters["w"]), float(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(parameters)

    merged = []
    for number, (index, key) in enumerate(order):
        drain, gate, source, bulk, model, _, _ = key
        units = groups[key]
        first = units[0]
        junctions = " ".join(f"{name}={sum(float(unit[name]) for unit in units) / len(units):.6g}"
                             for name in JUNCTIONS)
        line = f"Xm{number} {drain} {gate} {source} {bulk} {model} w={first['w']} l={first['l']} {junctions}"
        if len(units) > 1:
            line += f" m={len(units)} mult={len(units)}"
        merged.append((index, line))

    body = [line for _, line in sorted(kept + merged)]
    if not any(line.lower().startswith(".subckt") for line in body):
        raise MeasurementError("no .subckt line")
    return "\n".join(body) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m aegpyro.netlist EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        if not source.is_file():
            raise MeasurementError(f"{source}: missing file")
        text = merge(source.read_text())
    except MeasurementError as error:
        print(f"netlist: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by python3 -m aegpyro.netlist from {source}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
