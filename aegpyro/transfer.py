"""DC transfer of the held channel from two detector-current sweeps that start at zero.

The down sweep drives current into IN (OUT falls) and the up sweep draws it out (OUT rises).
Each file holds idet (A, positive into IN), col, out, vin and vref (V), one row a point,
in sweep order. The slope is dCOL/dI, and the swing is OUT less its value at zero current.

| figure                      | meaning                                                        |
|-----------------------------|----------------------------------------------------------------|
| zt_R_ratio                  | -slope at zero current over the nominal transimpedance         |
| offset_out_R_mv             | OUT - VCM at zero current                                      |
| offset_col_R_mv             | COL at zero current less COL where OUT crosses VCM             |
| slope_dev_R_pct             | largest |slope / slope(0) - 1| within SWING_BAND of OUT        |
| swing_90_R_SIDE_mv          | OUT swing where the slope has fallen to 90 % of slope(0)       |
| swing_10_R_SIDE_mv          | the same at 10 %                                               |
| loss_R_SIDE_pa              | detector current at which IN leaves VCM by more than LOSS_BAND |
| held_R_SIDE_pa              | in place of loss, the sweep's last current where IN never left |

R is hi or lo and SIDE is down or up. Swings and currents keep their sign.

Run as `python3 -m aegpyro.transfer FOLDER` to summarise a mismatch set of any bench with a
post: FOLDER holds one run folder a sample (run.log), with the printed figures in post.log.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from aegpyro import MeasurementError

VECTORS = ("idet", "col", "out", "vin", "vref")
SWING_BAND = 0.1
LOSS_BAND = 10e-3
SLOPE_LEVELS = (90, 10)
START_MATCH = 1e-4  # V, both sweeps start from one operating point


# SWEEPS

def _side(path, data, sign):
    current = data["idet"]
    if current.size < 3:
        raise MeasurementError(f"{path}: {current.size} points, too few for a slope")
    step = np.diff(current) * sign
    if np.any(step <= 0):
        direction = "into" if sign > 0 else "out of"
        raise MeasurementError(f"{path}: detector current does not grow steadily {direction} IN")
    if abs(current[0]) > 1e-6 * abs(current[-1]):
        raise MeasurementError(f"{path}: sweep starts at {current[0]:g} A, not at zero")


def _outward(values, zero, sign):
    """Samples from the zero point outward, down side for sign +1, up side for sign -1."""
    return values[zero:] if sign > 0 else values[zero::-1]


def _first_below(x, y, level, what):
    below = np.flatnonzero(y < level)
    if below.size == 0:
        raise MeasurementError(f"{what} never falls to {level:g} within the sweep")
    k = int(below[0])
    if k == 0:
        return float(x[0])
    return float(np.interp(level, [y[k], y[k - 1]], [x[k], x[k - 1]]))


def figures(down, up, range_name, nominal):
    """Figures of one range from (path, data) of its down and up sweeps."""
    (down_path, down_data), (up_path, up_data) = down, up
    _side(down_path, down_data, +1)
    _side(up_path, up_data, -1)
    for name in ("col", "out"):
        if abs(down_data[name][0] - up_data[name][0]) > START_MATCH:
            raise MeasurementError(
                f"{down_path} and {up_path}: {name} differs at zero current, the sweeps do not share a start")

    curve = {name: np.concatenate((up_data[name][::-1], down_data[name][1:])) for name in VECTORS}
    zero = up_data["idet"].size - 1
    slope = np.gradient(curve["col"], curve["idet"])
    ratio = slope / slope[zero]
    if not slope[zero] < 0:
        raise MeasurementError(f"{down_path}: slope at zero current is {slope[zero]:g} V/A, the channel inverts")
    swing = curve["out"] - curve["out"][zero]
    crossing = curve["out"] - curve["vref"]

    result = {
        f"zt_{range_name}_ratio": -slope[zero] / nominal,
        f"offset_out_{range_name}_mv": 1e3 * crossing[zero],
    }

    # OUTPUT CROSSING VCM
    changes = np.flatnonzero(np.sign(crossing[:-1]) != np.sign(crossing[1:]))
    if crossing[zero] == 0:
        col_at_vcm = curve["col"][zero]
    elif changes.size:
        k = int(changes[np.argmin(abs(changes + 0.5 - zero))])
        share = crossing[k] / (crossing[k] - crossing[k + 1])
        col_at_vcm = curve["col"][k] + share * (curve["col"][k + 1] - curve["col"][k])
    else:
        raise MeasurementError(f"{down_path}: OUT never crosses VCM within the sweeps")
    result[f"offset_col_{range_name}_mv"] = 1e3 * (curve["col"][zero] - col_at_vcm)

    deviation = 0.0
    for side, sign, path in (("down", +1, down_path), ("up", -1, up_path)):
        side_swing = _outward(swing, zero, sign)
        side_ratio = _outward(ratio, zero, sign)
        beyond = np.flatnonzero(abs(side_swing) > SWING_BAND)
        if beyond.size == 0:
            raise MeasurementError(f"{path}: OUT swings only {1e3 * abs(side_swing).max():.3g} mV, not {1e3 * SWING_BAND:g}")
        inside = side_ratio[:int(beyond[0])]
        deviation = max(deviation, float(abs(inside - 1).max()))

        for level in SLOPE_LEVELS:
            result[f"swing_{level}_{range_name}_{side}_mv"] = 1e3 * _first_below(
                side_swing, side_ratio, level / 100, f"{path}: the slope")

        # A loop that holds to the end of the sweep gives the end current under another name,
        # so a bound never reads as the loss current.
        side_current = _outward(curve["idet"], zero, sign)
        side_input = abs(_outward(curve["vin"] - curve["vref"], zero, sign))
        if side_input.max() > LOSS_BAND:
            result[f"loss_{range_name}_{side}_pa"] = 1e12 * _first_below(
                side_current, -side_input, -LOSS_BAND, f"{path}: -|IN - VCM|")
        else:
            result[f"held_{range_name}_{side}_pa"] = 1e12 * side_current[-1]
    result[f"slope_dev_{range_name}_pct"] = 100 * deviation
    return result


# MISMATCH SUMMARY

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def _worst(name, values):
    """The narrowest swing or lowest loss current, the ratio furthest from 1, else the largest magnitude."""
    if name.startswith(("swing_", "loss_", "held_")):
        return min(values, key=abs)
    if name.startswith("zt_"):
        return max(values, key=lambda value: abs(value - 1))
    return max(values, key=abs)


def _sample_number(folder):
    match = re.search(r"(\d+)$", folder.name)
    return int(match.group(1)) if match else -1


def summary(root):
    """Lines of a table of every sample's figures, then the worst and the spread of each."""
    folders = sorted((path.parent for path in Path(root).rglob("run.log")), key=_sample_number)
    if not folders:
        raise MeasurementError(f"{root}: no run folder with a run.log")
    rows, names = [], []
    for folder in folders:
        found = {}
        if not (folder / "post.log").is_file():
            rows.append((folder.name, None, "no post.log, the simulation did not finish"))
            continue
        text = (folder / "post.log").read_text(errors="replace")
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        if not found:
            reason = text.strip().splitlines()[-1] if text.strip() else "post printed nothing"
            rows.append((folder.name, None, reason))
            continue
        names += [name for name in found if name not in names]
        rows.append((folder.name, found, ""))

    if not names:
        raise MeasurementError(f"{root}: no run gave a figure ({rows[0][2]})")
    width = max(len(name) for name in names)
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{name:>10}" for name in ("worst", "least", "greatest", "spread"))]
    for name in names:
        values = [found[name] for _, found, _ in rows if found and name in found]
        worst = _worst(name, values)
        lines.append(f"{name:<{width}}  " + "  ".join(
            f"{value:>10.4g}" for value in (worst, min(values), max(values), max(values) - min(values))))
    lines.append("")
    lines.append("run  " + "  ".join(names))
    for run, found, reason in rows:
        if found is None:
            lines.append(f"{run}  failed: {reason}")
        else:
            lines.append(f"{run}  " + "  ".join(f"{found.get(name, math.nan):.4g}" for name in names))
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m aegpyro.transfer FOLDER", file=sys.stderr)
        return 2
    try:
        lines = summary(arguments[0])
    except MeasurementError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
