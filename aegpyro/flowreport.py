import argparse
import math
import re
import sys
from pathlib import Path

from aegpyro import MeasurementError


# DETAILED ROUTE

def drc_count(text):
    """Count the violations in a detailed router DRC report (an empty report is clean)."""
    count = 0
    bounded = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not bounded:
                raise MeasurementError(f"DRC report line {number}: the violation before it has no bbox")
            count += 1
            bounded = False
        elif line[0].isspace() and count:
            bounded = bounded or line.strip().startswith("bbox")
        else:
            raise MeasurementError(f"DRC report line {number} is not part of a violation: {line.strip()[:60]}")
    if not bounded:
        raise MeasurementError("DRC report ends in a violation without a bbox")
    return count


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"no {what} in the log")
    return int(found[-1])


def route_log_violations(text):
    return last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed route violation count")


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from the last check_antennas of the log."""
    nets = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net count")
    pins = last_count(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", "antenna pin count")
    return nets, pins


# TIMING

def number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{what}: found {len(found)} lines, expected exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{what}: cannot read {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {found[0]}, so no path was timed")
    return value


def corner_timing(text):
    """Setup and hold slack (ns) and the cell count of one corner's timing log."""
    setup = number(text, r"^worst slack max (\S+)\s*$", "setup slack")
    hold = number(text, r"^worst slack min (\S+)\s*$", "hold slack")
    cells = number(text, r"^cells (\S+)\s*$", "cell count")
    if cells <= 0 or cells != int(cells):
        raise MeasurementError(f"cell count {cells:g} is not a positive whole number")
    return setup, hold, int(cells)


def worst(values):
    if not values:
        raise MeasurementError("no corner to take the worst of")
    return min(values.values())


# FIGURES

def figures(drc_report, route_log, antenna_report, corner_logs):
    for path in [drc_report, route_log, antenna_report, *corner_logs.values()]:
        if not Path(path).is_file():
            raise MeasurementError(f"missing report {path}")

    drc = drc_count(Path(drc_report).read_text())
    log = Path(route_log).read_text()
    logged = route_log_violations(log)
    if logged != drc:
        raise MeasurementError(f"the DRC report holds {drc} violations and the route log {logged}")
    nets, pins = antenna_violations(log)
    if (nets > 0) != bool(Path(antenna_report).read_text().strip()):
        raise MeasurementError(f"the route log counts {nets} antenna nets, which the antenna report does not agree with")

    timing = {corner: corner_timing(Path(path).read_text()) for corner, path in corner_logs.items()}
    cells = {result[2] for result in timing.values()}
    if len(cells) != 1:
        raise MeasurementError(f"the corners hold different cell counts {sorted(cells)}")

    notes = [f"route: {drc} DRC violations, {nets} antenna nets ({pins} pins)"]
    notes += [f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns" for corner, (setup, hold, _) in timing.items()]
    notes.append(f"cells with signal pins: {cells.pop()}")
    result = {
        "route_violations": drc + nets,
        "setup_slack_ns": worst({corner: values[0] for corner, values in timing.items()}),
        "hold_slack_ns": worst({corner: values[1] for corner, values in timing.items()}),
    }
    return result, notes


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.flowreport")
    parser.add_argument("drc_report")
    parser.add_argument("route_log")
    parser.add_argument("antenna_report")
    parser.add_argument("corners", nargs="+", type=corner_argument, metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    corner_logs = dict(args.corners)
    if len(corner_logs) != len(args.corners):
        parser.error("a corner is named twice")
    try:
        result, notes = figures(args.drc_report, args.route_log, args.antenna_report, corner_logs)
    except (MeasurementError, OSError, UnicodeDecodeError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
