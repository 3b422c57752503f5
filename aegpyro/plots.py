"""Datasheet plots from the tt runs of the ac and chop benches.

Run as `python3 -m aegpyro.plots` after `signoff sim signoff/aegpyrochannel.toml ac chop
--corner tt`. It reads their run folders under build/signoff and writes doc/zt_tt.png and
doc/chop_tt.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aegpyro import MeasurementError, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"
NOMINAL = {"hi": 1e10, "lo": 1e9}


def folder(bench):
    found = sorted(RUNS.glob(f"aegpyrochannel.sim.*/spec/{bench}/tt"), key=lambda path: path.stat().st_mtime)
    path = found[-1] if found else RUNS / f"aegpyrochannel.sim.{bench}/spec/{bench}/tt"
    if not path.is_dir():
        raise MeasurementError(f"{path}: no tt run of {bench}; run signoff sim first")
    return path


def transimpedance(out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for range_name, style in (("hi", "-"), ("lo", "--")):
        data = wrdata.read(folder("ac") / f"ac_{range_name}.dat", scale="frequency", expect={"zt": complex})
        axis.loglog(data["frequency"], abs(data["zt"]) / NOMINAL[range_name], style, label=f"{range_name} range")
    axis.set_xlim(1, 1e5)
    axis.set_ylim(1e-2, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| / nominal")
    axis.set_title("Transimpedance, typical codes, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def chop(out):
    data = wrdata.read(folder("chop") / "chop_hi.dat", scale="time", expect={"col": float, "idet": float})
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    upper.plot(data["time"], data["idet"] * 1e12)
    upper.set_ylabel("detector (pA)")
    lower.plot(data["time"], data["col"])
    lower.set_ylabel("COL (V)")
    lower.set_xlabel("time (s)")
    upper.set_title("Chopped detector current, hi then lo, tt, extracted core")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    try:
        transimpedance(ROOT / "doc/zt_tt.png")
        chop(ROOT / "doc/chop_tt.png")
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
