import argparse
import math
import sys
from pathlib import Path

import numpy as np

from aegpyro import MeasurementError, measure, modelbench, post, wrdata

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/datasheet"
DOC = ROOT / "doc"
NOMINAL = {"hi": 1e10, "lo": 1e9}
NOISE_BAND = post.NOISE_BAND
SETTLE_DELAY = post.SETTLE_DELAY
SETTLE_BAND = 5e-3  # the settling rows' bound
BOLTZMANN = 1.380649e-23
DPI = 110


# RUN FOLDERS

def run_folder(runs, bench, corner="tt"):
    """The newest run of bench at corner under runs, laid out as signoff sim writes it.

    Both `--out runs/BENCH` (runs/BENCH/spec/BENCH/CORNER) and the default output folders
    (runs/NAME/spec/BENCH/CORNER) are searched. A corner run with --at has its values after
    the corner's name (tt_shunt_10g), and is taken like the plain one. A mismatch sample
    (tt_sample_3) is another die, never the nominal one, and is left out.
    """
    runs = Path(runs)
    found = [path for pattern in (f"spec/{bench}/{corner}", f"*/spec/{bench}/{corner}")
             for path in list(runs.glob(pattern)) + list(runs.glob(pattern + "_*"))
             if path.is_dir() and not path.name.startswith(f"{corner}_sample_")]
    if not found:
        raise MeasurementError(f"{runs}: no {corner} run of {bench}; run signoff sim with --out {runs / bench}")
    return max(found, key=lambda path: (path.stat().st_mtime, str(path)))


# RECORDS

def window(data, start, stop, names=("col",)):
    """The samples of a transient record from start to stop, which must lie inside it."""
    time = data["time"]
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return {name: data[name][keep] for name in ("time", *names)}


def settled_after(time, value, event, final, band, end):
    """Time after event from which |value - final| stays within band until end.

    The record must reach end, and the value must be inside the band there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if not time[0] <= event < end <= time[-1]:
        raise MeasurementError(f"event {event:g} s and end {end:g} s must lie in the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= event) & (time <= end)
    deviation = np.abs(value[inside] - final)
    if deviation[-1] > band:
        raise MeasurementError(f"still {deviation[-1]:g} from the final value at {end:g} s, outside {band:g}")
    outside = np.nonzero(deviation > band)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    times = time[inside]

    # crossing of the band between the last sample outside it and the next
    t0, t1 = times[last], times[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    return float(t0 + (t1 - t0) * (d0 - band) / (d0 - d1) - event)


def range_record(folder):
    """The range bench's record, its two range-select edges and the held copies' finals."""
    folder = Path(folder)
    times = post._keys(folder / "range.txt", ("t_to_hi", "t_to_lo"))
    data = wrdata.read(folder / "range_to_hi.dat", scale="time", expect={"col": float})
    if not times["t_to_hi"] < times["t_to_lo"]:
        raise MeasurementError(f"{folder}: the change to hi must come before the change back to lo")
    finals = {name: post._final(folder / f"range_to_{name}_final.dat") for name in NOMINAL}
    return data, times["t_to_hi"], times["t_to_lo"], finals


def recover_record(folder, range_name):
    """(record, pulse start, pulse end, held final, value just before the pulse) of one range."""
    folder = Path(folder)
    times = post._keys(folder / "recover.txt", ("t_start_hi", "t_start_lo", "t_end_hi", "t_end_lo"))
    start, end = times[f"t_start_{range_name}"], times[f"t_end_{range_name}"]
    data = wrdata.read(folder / f"recover_{range_name}.dat", scale="time", expect={"col": float})
    if not data["time"][0] <= start < end <= data["time"][-1]:
        raise MeasurementError(f"{folder}: the pulse from {start:g} to {end:g} s is not inside the record")
    final = post._final(folder / f"recover_{range_name}_final.dat")
    before = float(np.interp(start, data["time"], data["col"]))
    return data, start, end, final, before


def noise_spectrum(folder):
    """(frequency, input-referred density in A/rtHz, rms over the specification's band in A)."""
    path = Path(folder) / "noise_hi.dat"
    data = wrdata.read(path, scale="frequency", expect={"inoise": float})
    return data["frequency"], data["inoise"], measure.noise_rms(data["frequency"], data["inoise"], *NOISE_BAND)


def model_temperature(path):
    """{celsius: {range: Zt at 100 Hz}} from the log of benches/model_sweep.sp."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing file")
    sections = modelbench.parse_sections(path.read_text())
    found = {}
    for (section, argument), values in sections.items():
        if section != "celsius":
            continue
        if argument is None or not argument.isdigit():
            raise MeasurementError(f"{path}: temperature {argument!r} is not a whole number")
        hi, lo = modelbench.need(sections, section, argument, ["zt_hi", "zt_lo"])
        found[int(argument)] = {"hi": hi, "lo": lo}
    if len(found) < 2:
        raise MeasurementError(f"{path}: fewer than two temperatures")
    return dict(sorted(found.items()))


def thermal_current_density(resistance, celsius):
    """Thermal noise current density of a resistor, A/rtHz."""
    if not (resistance > 0 and celsius > -273.15):
        raise MeasurementError(f"resistance {resistance:g} Ohm at {celsius:g} C has no thermal noise")
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) / resistance)


# DRAWING

def _pyplot():
    # matplotlib only for drawing, so the readers above import without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(figure, out, runs):
    runs = Path(runs).resolve()
    if runs.is_relative_to(ROOT):
        runs = runs.relative_to(ROOT)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={
        "Software": "python3 -m aegpyro.plots",
        "Description": f"Generated by python3 -m aegpyro.plots from the signoff sim runs in {runs}"})
    _pyplot().close(figure)


def transimpedance(runs, out):
    folder = run_folder(runs, "ac")
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for range_name, style in (("hi", "-"), ("lo", "--")):
        data = wrdata.read(folder / f"ac_{range_name}.dat", scale="frequency", expect={"zt": complex})
        axis.loglog(data["frequency"], abs(data["zt"]) / NOMINAL[range_name], style, label=f"{range_name} range")
    axis.set_xlim(1, 1e5)
    axis.set_ylim(1e-2, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| / nominal")
    axis.set_title("Transimpedance, typical codes, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    _save(figure, out, runs)


def chop(runs, out):
    data = wrdata.read(run_folder(runs, "chop") / "chop_hi.dat", scale="time", expect={"col": float, "idet": float})
    plt = _pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    upper.plot(data["time"], data["idet"] * 1e12)
    upper.set_ylabel("detector (pA)")
    lower.plot(data["time"], data["col"])
    lower.set_ylabel("COL (V)")
    lower.set_xlabel("time (s)")
    upper.set_title("Chopped detector current, hi then lo, tt, extracted core")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    _save(figure, out, runs)


def noise(runs, out):
    frequency, density, rms = noise_spectrum(run_folder(runs, "noise"))
    shunt = thermal_current_density(1e9, 27)
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.loglog(frequency, density * 1e15, label=f"channel, {rms * 1e15:.1f} fA rms from 1 Hz to 1 kHz")
    axis.axhline(shunt * 1e15, color="gray", linestyle="--", label="1 GOhm detector shunt alone")
    axis.set_xlim(*NOISE_BAND)
    axis.set_ylim(1, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (fA/rtHz)")
    axis.set_title("Input-referred noise, hi range, typical code, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    _save(figure, out, runs)


def range_change(runs, out):
    data, to_hi, to_lo, finals = range_record(run_folder(runs, "range"))
    plt = _pyplot()
    time = data["time"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6))
    upper.plot(time * 1e3, data["col"], label="COL")
    for name, style in (("hi", "--"), ("lo", ":")):
        upper.axhline(finals[name], color="gray", linestyle=style, label=f"held {name} range")
    for edge in (to_hi, to_lo):
        upper.axvline(edge * 1e3, color="black", linewidth=0.6)
    # the reset at the start of the record swings far wider, and is cut off
    upper.set_ylim(min(finals.values()) - 0.03, max(finals.values()) + 0.03)
    upper.set_xlabel("time (ms)")
    upper.set_ylabel("COL (V)")
    upper.set_title(f"Range change to hi at {to_hi * 1e3:g} ms, to lo at {to_lo * 1e3:g} ms, tt, extracted core",
                    fontsize=9)
    upper.legend(fontsize=8)

    for name, edge, stop in (("hi", to_hi, to_lo), ("lo", to_lo, time[-1])):
        part = window(data, edge, stop)
        error = np.abs(part["col"] - finals[name]) * 1e3
        lower.semilogy((part["time"] - edge) * 1e3, np.maximum(error, 1e-6), label=f"to {name}")
    lower.axhline(SETTLE_BAND * 1e3, color="red", linestyle="--", linewidth=0.8, label="5 mV")
    lower.axvline(SETTLE_DELAY * 1e3, color="black", linewidth=0.6)
    lower.set_xlabel("time after RANGE changes (ms)")
    lower.set_ylabel("|COL - held| (mV)")
    lower.set_ylim(1e-4, 1e2)
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    _save(figure, out, runs)


def recovery(runs, out):
    folder = run_folder(runs, "recover")
    records = {range_name: recover_record(folder, range_name) for range_name in NOMINAL}
    plt = _pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 6.0))
    for axis, range_name, lamp in zip(axes, ("hi", "lo"), ("100 pA", "1 nA")):
        data, start, end, final, _ = records[range_name]
        part = window(data, start - 2e-3, data["time"][-1])
        axis.plot((part["time"] - start) * 1e3, part["col"], label="COL")
        axis.axhline(final, color="gray", linestyle="--", label="held copy")
        axis.axvspan(0, (end - start) * 1e3, color="orange", alpha=0.15, label=f"{lamp} lamp")
        axis.axvline((end - start + SETTLE_DELAY) * 1e3, color="black", linewidth=0.6)
        axis.set_ylabel(f"COL, {range_name} (V)")
        axis.legend(fontsize=8, loc="lower left")
    axes[0].set_title("Ten times full scale for 100 ms, 10 GOhm shunt, tt, extracted core", fontsize=9)
    axes[1].set_xlabel("time after the lamp pulse starts (ms)")

    for range_name, (data, start, end, final, _) in records.items():
        part = window(data, end, data["time"][-1])
        error = np.abs(part["col"] - final) * 1e3
        axes[2].semilogy((part["time"] - end) * 1e3, np.maximum(error, 1e-6), label=f"{range_name} range")
    axes[2].axhline(SETTLE_BAND * 1e3, color="red", linestyle="--", linewidth=0.8, label="5 mV")
    axes[2].axvline(SETTLE_DELAY * 1e3, color="black", linewidth=0.6)
    axes[2].set_ylim(1e-4, 1e3)
    axes[2].set_xlabel("time after the lamp pulse ends (ms)")
    axes[2].set_ylabel("|COL - held| (mV)")
    axes[2].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    _save(figure, out, runs)


def model_record(runs, out):
    folder = run_folder(runs, "model")
    data = modelbench.read_record(folder / "model_record.dat")
    found = modelbench.record_figures(data)
    plt = _pyplot()
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(5.5, 5.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 2, 1]})
    upper.plot(data["time"], data["idet"] * 1e12)
    upper.set_ylabel("detector (pA)")
    middle.plot(data["time"], data["col"])
    middle.set_ylabel("COL (V)")
    for name, offset in (("sel_hi", 2.0), ("sel_lo", 1.0), ("boost", 0.0)):
        lower.plot(data["time"], data[name] / data[name].max() * 0.8 + offset, label=name)
    lower.set_yticks([0.4, 1.4, 2.4], ["BOOST", "SEL_LO", "SEL_HI"])
    lower.set_xlabel("time (s)")
    upper.set_title(f"Model, 5 Hz chop, gain {found['record_gain_hi']:.3f} (hi) and {found['record_gain_lo']:.3f} (lo), "
                    f"settled {found['record_settle_ms']:.1f} ms after the change", fontsize=8)
    for axis in (upper, middle, lower):
        axis.grid(True, alpha=0.3)
    _save(figure, out, runs)


def temperature(runs, out):
    values = model_temperature(Path(runs) / "model_sweep" / "sweep.log")
    celsius = list(values)
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for name, style in (("hi", "o-"), ("lo", "s--")):
        axis.plot(celsius, [values[t][name] / NOMINAL[name] for t in celsius], style, label=f"{name} range")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("|Zt(100 Hz)| / nominal")
    axis.set_title("Model fitted at tt, typical codes, IREF proportional to T", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    _save(figure, out, runs)


CURVES = {
    "zt_tt.png": transimpedance,
    "chop_tt.png": chop,
    "noise_tt.png": noise,
    "range_tt.png": range_change,
    "recover_tt.png": recovery,
    "record_tt.png": model_record,
    "temperature_tt.png": temperature,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.plots")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"curves to draw, of {', '.join(CURVES)}; all by default")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the signoff sim runs")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.names if name not in CURVES]
    if unknown:
        parser.error(f"no curve {unknown[0]}")
    try:
        for name in options.names or CURVES:
            CURVES[name](options.runs, DOC / name)
            print(DOC / name)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"plots: {error}; install matplotlib to draw the curves", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
