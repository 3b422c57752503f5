"""Figures of the aegpyrochannel benches, computed from the vectors their decks write.

Run as `python3 -m aegpyro.post BENCH` after the deck of BENCH has run. The files are
read from $SIGNOFF_DIR when it is set and not empty, and from the current directory
otherwise. Every figure is printed as a line `name = number` in the unit that ends its
name (fa for fA rms, mv for mV, pct for percent). When an input is missing, garbled or
cannot give the figure, nothing is printed, the reason goes to stderr and the exit
status is 1. A wrong command line exits with 2.

DATA FILES

Every data file is written by ngspice as

    set wr_singlescale
    set wr_vecnames
    set numdgt=15
    wrdata FILE vec1 vec2 ...

so the first line holds the names, the first column is the scale (time or frequency)
and a complex vector takes two adjacent columns of the same name. The deck names its
vectors with `let` (for example `let col = v(xchan.col)`) so that the header carries
exactly the names below. Further vectors may follow and are ignored. numdgt must be
raised to 15 because at the default precision the close time steps around a source
edge print as equal times, which the reader rejects. Nominal transimpedance is 1e10 Ohm
for the hi range and 1e9 Ohm for the lo range.

A final value is a one-row file of the same channel held in the same range, code and
inputs (the held subcircuit of benches/fixture.sp), never of the record under test. The
deck writes it from a plot of its own, whose scale column is not used.

    setplot new
    let point = 0
    setscale point
    let col_final = tran1.final_colh
    wrdata FILE col_final

| Bench   | Files                                        | Vectors and keys                   | Figures                        |
|---------|----------------------------------------------|------------------------------------|--------------------------------|
| ac      | ac_hi.dat, ac_lo.dat                         | frequency, zt (complex, V/A)       | zt_hi_ratio, zt_lo_ratio,      |
|         |                                              |                                    | bw_hi_hz, bw_lo_hz,            |
|         |                                              |                                    | flat_hi, flat_lo               |
| loop    | loop_hi_1.dat, loop_hi_2.dat,                | frequency, vx (complex, V),        | pm_hi_deg, pm_lo_deg,          |
|         | loop_lo_1.dat, loop_lo_2.dat                 | ix (complex, A)                    | ugf_hi_hz, ugf_lo_hz           |
| replica | replica_1.dat, replica_2.dat                 | frequency, vx, ix                  | pm_deg, ugf_hz                 |
| noise   | noise_hi.dat, noise_lo.dat                   | frequency, inoise (real, A/rtHz)   | in_rms_fa, in_lo_rms_fa        |
| psrr    | psrr_hi.dat, psrr_lo.dat                     | frequency, zt (complex, V/A),      | {hi,lo}_{5hz,100hz}_fa_per_mv, |
|         |                                              | supply (complex, V/V)              | hi_fa_per_mv, lo_fa_per_mv     |
| powerup | powerup_hi.dat, powerup_lo.dat               | time, col (V)                      | err_hi_mv, err_lo_mv           |
|         | powerup_hi_final.dat, powerup_lo_final.dat   | col_final (V)                      |                                |
| range   | range_to_hi.dat, range_to_lo.dat             | time, col (V)                      | err_to_hi_mv, err_to_lo_mv     |
|         | range_to_hi_final.dat, range_to_lo_final.dat | col_final (V)                      |                                |
|         | range.txt                                    | t_to_hi, t_to_lo (s)               |                                |
| chop    | chop_hi.dat, chop_lo.dat                     | time, col (V), idet (A)            | gain_hi, gain_lo               |
| lin     | lin_hi_small.dat, lin_hi_large.dat,          | time, col (V), idet (A)            | compression_hi_pct,            |
|         | lin_lo_small.dat, lin_lo_large.dat           |                                    | compression_lo_pct,            |
|         |                                              |                                    | linearity_hi_pct,              |
|         |                                              |                                    | linearity_lo_pct,              |
|         |                                              |                                    | swing_{hi,lo}_{small,large}_mv |
| recover | recover_hi.dat, recover_lo.dat               | time, col (V)                      | err_hi_mv, err_lo_mv           |
|         | recover_hi_final.dat, recover_lo_final.dat   | col_final (V)                      |                                |
|         | recover.txt                                  | t_start_{hi,lo}, t_end_{hi,lo} (s) | self_hi_mv, self_lo_mv         |
| swing   | swing_{hi,lo}_{down,up}.dat                  | any scale, idet (A), col, out,     | see aegpyro.transfer           |
|         |                                              | vin, vref (V)                      |                                |

BENCHES

ac. zt is v(col) for a 1 A AC detector current with the detector model connected. The
ratio is |zt| at 100 Hz over nominal. The bandwidth is the first frequency above 100 Hz
where |zt| has fallen 3 dB below its value at 100 Hz, so the sweep must reach beyond it.
flat is |zt| at the 5 Hz lamp chop over |zt| at 100 Hz, so the sweep must start at 5 Hz or
below.

loop and replica. File 1 is the voltage-injection run and file 2 the current-injection
run of Tian's double injection, on the same frequency grid, with vx = v(x) and
ix = i(Vprobe). The sources are placed as described in measure.tian_loop_gain. The
phase margin is the smallest over every unity crossing, and ugf is the frequency of
that crossing.

noise. inoise is the input-referred current noise density from .noise, with the
detector shunt noise included, and must cover 1 Hz to 1 kHz. in_rms_fa is its rms over
that band in the hi range, and in_lo_rms_fa the same in the lo range.

powerup. The record starts at t = 0. Where the file also holds vin and vref (the
detector node, and its operating-point value in that range), in_settle_{hi,lo}_ms reports
when vin last lay more than 1 mV from vref within 40 ms of the cycle's start, for the
power-up review. col is sampled 20 ms after the start of the supply
ramp and the figure is |col - col_final|. The ramp starts at t = 0 unless powerup.txt
(lines t_hi and t_lo) gives the start of each range's power cycle.

range. range.txt holds two lines such as `t_to_hi = 0.03` and `t_to_lo = 0.03`, the
time in seconds of the range-select edge in each record. A deck can write them with
`echo ... > range.txt` and `echo ... >> range.txt`. col is sampled 20 ms after that
edge and compared with col_final of the destination range.

overload. overload.dat (time, col) holds a hi range railed by the lamp and then changed to
lo; overload.txt gives t_to_lo, the time of the range-select edge, and col is compared with
col_final of overload_final.dat 20 ms later.

chop and lin. The drive is at 5 Hz, and col and idet are both analysed over two whole
periods ending at t_end, the last time point of the record. Where one record holds both
ranges, chop.txt (lines t_hi_end and t_lo_end) or lin.txt (t_hi_small_end,
t_hi_large_end, t_lo_small_end, t_lo_large_end) gives each window's end instead. The
deck must therefore run long enough to settle before that window. gain is the
fundamental amplitude of col over that of idet times nominal. For lin the small drive
gives about 10 mV and the large drive about 100 mV amplitude at col, and compression is
100 (1 - gain_large / gain_small). The large detector current must be at least 5 times
the small one, to catch swapped files. The swing figures are the fundamental amplitudes
of col.

The compression is signed and taken from the fundamental, so an expansion of one half of
the swing hides a loss of the other. linearity is two-sided, from the settled plateaus of a
square drive over the same window: the last fifth of each half-period's plateau of col and
idet is averaged. Zt(small) is the step between the small drive's plateaus over the step of
its current. Zt of each half of the large drive is taken against the zero-current level, the
midpoint of the small drive's plateaus, and the figure is the larger of the two
100 |Zt(half) / Zt(small) - 1|. The window must hold two whole plateaus of each level.

recover. Each record holds one range, held without a range change, through a lamp pulse of
ten times full scale lasting 100 ms, with the lamp at the same level before and after it.
recover.txt gives t_start_{hi,lo}, the last time before each pulse, and t_end_{hi,lo}, the
time at which it has fallen back. col is sampled 20 ms after t_end. err is against col_final
of the held copy. self is against col at t_start of the same record, which is the figure to
read under mismatch, where the held copy is another die. The whole pulse must lie inside the
record.

swing. Two dc sweeps a range, both starting at zero detector current: down drives current
into IN, up draws it out, and idet grows in magnitude along each file. The figures are
described in aegpyro.transfer.
"""

import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from aegpyro import MeasurementError, measure, transfer, wrdata

NOMINAL = {"hi": 1e10, "lo": 1e9}
REF_FREQ = 100.0
NOISE_BAND = (1.0, 1e3)
SETTLE_DELAY = 20e-3
DRIVE_FREQ = 5.0
WINDOW_PERIODS = 2
DRIVE_RATIO_MIN = 5.0
PLATEAU_TAIL = 0.2  # share of a half-period, at the end of each plateau
PLATEAU_MIN = 0.4   # share of a half-period below which a run of one drive level is an edge
PLATEAU_FLAT = 0.01  # share of the drive's span, within which a sample is on a plateau
PULSE_WIDTH = 0.1


# INPUTS

@contextmanager
def _reading(*paths):
    try:
        yield
    except MeasurementError as error:
        if str(paths[0]) in str(error):
            raise
        raise MeasurementError(f"{', '.join(map(str, paths))}: {error}") from None


def _final(path):
    data = wrdata.read(path, expect={"col_final": float})
    value = data["col_final"]
    if value.size != 1:
        raise MeasurementError(f"{path}: {value.size} rows, expected one operating point")
    return float(value[0])


def _keys(path, names):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or not wrdata.NUMBER.fullmatch(match.group(2)):
            raise MeasurementError(f"{path}: line {number} is not `name = number`: {line.strip()!r}")
        if match.group(1) in found:
            raise MeasurementError(f"{path}: {match.group(1)} given twice")
        found[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no line for {name}")
    return found


def _tran(path, names):
    return wrdata.read(path, scale="time", expect={name: float for name in names})


def _fundamental(path, data, name, end=None):
    t = data["time"]
    end = t[-1] if end is None else end
    if end > t[-1]:
        raise MeasurementError(f"{path}: window end {end:g} s is past the record's {t[-1]:g} s")
    start = end - WINDOW_PERIODS / DRIVE_FREQ
    if start < t[0]:
        raise MeasurementError(
            f"{path}: record of {t[-1] - t[0]:g} s is shorter than {WINDOW_PERIODS} periods at {DRIVE_FREQ:g} Hz")
    with _reading(path):
        return measure.fourier_amplitude(t, data[name], DRIVE_FREQ, start, WINDOW_PERIODS)


def _drive(path, range_name, end=None):
    data = _tran(path, ("col", "idet"))
    output = _fundamental(path, data, "col", end)
    current = _fundamental(path, data, "idet", end)
    if current <= 0:
        raise MeasurementError(f"{path}: no detector current at {DRIVE_FREQ:g} Hz")
    return output / (current * NOMINAL[range_name]), output, current


def _tian(folder, stem):
    runs = []
    for run in (1, 2):
        path = folder / f"{stem}_{run}.dat"
        runs.append((path, wrdata.read(path, scale="frequency", expect={"vx": complex, "ix": complex})))
    (path_1, first), (path_2, second) = runs
    if first["frequency"].shape != second["frequency"].shape or any(
            abs(a - b) > 1e-9 * b for a, b in zip(first["frequency"], second["frequency"])):
        raise MeasurementError(f"{path_1} and {path_2} are not on the same frequency grid")
    with _reading(path_1, path_2):
        gain = measure.tian_loop_gain(first["vx"], first["ix"], second["vx"], second["ix"])
        return (measure.phase_margin(first["frequency"], gain),
                measure.unity_gain_frequency(first["frequency"], gain))


# BENCHES

def ac(folder):
    figures = {}
    for range_name in ("hi", "lo"):
        path = folder / f"ac_{range_name}.dat"
        data = wrdata.read(path, scale="frequency", expect={"zt": complex})
        magnitude = abs(data["zt"])
        with _reading(path):
            reference = measure.value_at(data["frequency"], magnitude, REF_FREQ, log=True)
            bandwidth = measure.bandwidth_3db(data["frequency"], magnitude, REF_FREQ)
            # |Zt| at the lamp's chop frequency over |Zt| at the trim frequency, which a trimmed
            # die reads as gain error when the response peaks or droops between them
            flat = measure.value_at(data["frequency"], magnitude, DRIVE_FREQ, log=True) / reference
        figures[f"zt_{range_name}_ratio"] = reference / NOMINAL[range_name]
        figures[f"bw_{range_name}_hz"] = bandwidth
        figures[f"flat_{range_name}"] = flat
    return figures


def loop(folder):
    figures = {}
    for range_name in ("hi", "lo"):
        margin, crossing = _tian(folder, f"loop_{range_name}")
        figures[f"pm_{range_name}_deg"] = margin
        figures[f"ugf_{range_name}_hz"] = crossing
    return figures


def replica(folder):
    margin, crossing = _tian(folder, "replica")
    return {"pm_deg": margin, "ugf_hz": crossing}


def noise(folder):
    figures = {}
    for range_name, name in (("hi", "in_rms_fa"), ("lo", "in_lo_rms_fa")):
        path = folder / f"noise_{range_name}.dat"
        data = wrdata.read(path, scale="frequency", expect={"inoise": float})
        with _reading(path):
            figures[name] = measure.noise_rms(data["frequency"], data["inoise"], *NOISE_BAND) * 1e15
    return figures


def psrr(folder):
    """Input-referred current per mV of supply, |supply| / |zt| x 1e-3 A, in fA at 5 Hz and 100 Hz.

    supply is v(col) for 1 V AC in series with the supply and zt is v(col) for 1 A AC of detector
    current, on one frequency grid. Each range's figure is the larger of its two frequencies.
    """
    frequencies = {"5hz": 5.0, "100hz": 100.0}
    figures = {}
    for range_name in ("hi", "lo"):
        path = folder / f"psrr_{range_name}.dat"
        data = wrdata.read(path, scale="frequency", expect={"zt": complex, "supply": complex})
        with _reading(path):
            if np.any(data["zt"] == 0):
                raise MeasurementError("zt reaches zero")
            per_volt = abs(data["supply"]) / abs(data["zt"])
            for label, frequency in frequencies.items():
                figures[f"{range_name}_{label}_fa_per_mv"] = (
                    measure.value_at(data["frequency"], per_volt, frequency, log=True) * 1e-3 * 1e15)
        figures[f"{range_name}_fa_per_mv"] = max(figures[f"{range_name}_{label}_fa_per_mv"] for label in frequencies)
    return figures


def _settle_mv(path, data, final_path, event):
    """|col - final| in mV, SETTLE_DELAY after the event at time event."""
    if not data["time"][0] <= event <= data["time"][-1]:
        raise MeasurementError(f"{path}: event at {event:g} s is outside the record")
    final = _final(final_path)
    with _reading(path):
        return 1e3 * measure.settle_error(data["time"], data["col"], event + SETTLE_DELAY, final)


def powerup(folder):
    starts = _ends(folder, "powerup", ("t_hi", "t_lo"))
    figures = {}
    for range_name in ("hi", "lo"):
        path = folder / f"powerup_{range_name}.dat"
        data = _tran(path, ("col",))
        if data["time"][0] != 0:
            raise MeasurementError(f"{path}: record starts at {data['time'][0]:g} s, expected 0")
        start = starts[f"t_{range_name}"] or 0.0
        figures[f"err_{range_name}_mv"] = _settle_mv(path, data, folder / f"powerup_{range_name}_final.dat", start)
        if "vin" in data and "vref" in data:
            figures[f"in_settle_{range_name}_ms"] = 1e3 * (_last_outside(
                data["time"], data["vin"] - data["vref"], 1e-3, start, start + 2 * SETTLE_DELAY) - start)
    return figures


def _last_outside(t, deviation, band, start, end):
    """Time after start of the last sample before end where |deviation| exceeds band."""
    window = (t >= start) & (t <= end)
    if not window.any():
        raise MeasurementError(f"no samples between {start:g} s and {end:g} s")
    outside = window & (abs(deviation) > band)
    return float(t[outside][-1]) if outside.any() else start


def range_change(folder):
    figures = {}
    times = _keys(folder / "range.txt", ("t_to_hi", "t_to_lo"))
    for range_name in ("hi", "lo"):
        path = folder / f"range_to_{range_name}.dat"
        data = _tran(path, ("col",))
        figures[f"err_to_{range_name}_mv"] = _settle_mv(
            path, data, folder / f"range_to_{range_name}_final.dat", times[f"t_to_{range_name}"])
    return figures


def _ends(folder, stem, names):
    path = folder / f"{stem}.txt"
    return _keys(path, names) if path.exists() else dict.fromkeys(names)


def overload(folder):
    path = folder / "overload.dat"
    change = _keys(folder / "overload.txt", ("t_to_lo",))["t_to_lo"]
    return {"err_to_lo_mv": _settle_mv(path, _tran(path, ("col",)), folder / "overload_final.dat", change)}


def chop(folder):
    ends = _ends(folder, "chop", ("t_hi_end", "t_lo_end"))
    return {f"gain_{range_name}": _drive(folder / f"chop_{range_name}.dat", range_name, ends[f"t_{range_name}_end"])[0]
            for range_name in ("hi", "lo")}


def _mean(t, v, start, end):
    inner = (t > start) & (t < end)
    times = np.concatenate(([start], t[inner], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(end, t, v)]))
    return float(np.trapezoid(values, times) / (end - start))


def _plateaus(path, end=None):
    """Settled (col, idet) of the high and of the low drive level, over the fundamental's window.

    Each level is a run of samples within PLATEAU_FLAT of the drive's extreme. The last
    PLATEAU_TAIL of a half-period of every such run is averaged, and the WINDOW_PERIODS runs
    of each level are averaged together.
    """
    data = _tran(path, ("col", "idet"))
    t = data["time"]
    end = t[-1] if end is None else end
    half = 0.5 / DRIVE_FREQ
    start = end - 2 * WINDOW_PERIODS * half
    if end > t[-1] or start < t[0]:
        raise MeasurementError(f"{path}: window {start:g} to {end:g} s is outside the record")
    window = (t >= start) & (t <= end)
    current = data["idet"][window]
    span = current.max() - current.min()
    if not span > 0:
        raise MeasurementError(f"{path}: the detector current does not move in the window")

    levels = {}
    flat = PLATEAU_FLAT * span
    for name, on_level in (("high", current >= current.max() - flat), ("low", current <= current.min() + flat)):
        times = t[window]
        edges = np.flatnonzero(np.diff(np.concatenate(([0], on_level.astype(int), [0]))))
        runs = [(times[first], times[last - 1]) for first, last in zip(edges[::2], edges[1::2])]
        runs = [(first, last) for first, last in runs if last - first >= PLATEAU_MIN * half]
        if len(runs) != WINDOW_PERIODS:
            raise MeasurementError(
                f"{path}: {len(runs)} plateaus of the {name} drive level in the window, expected {WINDOW_PERIODS}")
        tail = PLATEAU_TAIL * half
        levels[name] = tuple(
            np.mean([_mean(t, data[vector], last - tail, last) for _, last in runs]) for vector in ("col", "idet"))
    return levels


def _linearity_pct(small_path, small, large_path, large):
    """Largest |Zt(side) / Zt(small) - 1| in percent over the two sides of the large drive."""
    (small_high, current_high), (small_low, current_low) = small["high"], small["low"]
    if current_high == current_low:
        raise MeasurementError(f"{small_path}: the two plateaus carry the same current")
    small_zt = (small_high - small_low) / (current_high - current_low)
    if small_zt == 0:
        raise MeasurementError(f"{small_path}: no output step between the plateaus")
    zero_col = 0.5 * (small_high + small_low)
    zero_current = 0.5 * (current_high + current_low)
    deviations = []
    for name in ("high", "low"):
        col, current = large[name]
        if abs(current - zero_current) < DRIVE_RATIO_MIN * abs(current_high - zero_current):
            raise MeasurementError(
                f"{large_path}: {name} plateau current {current:g} A is not {DRIVE_RATIO_MIN:g} times "
                f"that of {small_path.name}")
        deviations.append(abs((col - zero_col) / (current - zero_current) / small_zt - 1))
    return 100 * max(deviations)


def lin(folder):
    ends = _ends(folder, "lin", ("t_hi_small_end", "t_hi_large_end", "t_lo_small_end", "t_lo_large_end"))
    figures = {}
    for range_name in ("hi", "lo"):
        small_path = folder / f"lin_{range_name}_small.dat"
        large_path = folder / f"lin_{range_name}_large.dat"
        small_end, large_end = ends[f"t_{range_name}_small_end"], ends[f"t_{range_name}_large_end"]
        small_gain, small_swing, small_current = _drive(small_path, range_name, small_end)
        large_gain, large_swing, large_current = _drive(large_path, range_name, large_end)
        if large_current < DRIVE_RATIO_MIN * small_current:
            raise MeasurementError(
                f"{large_path}: detector current {large_current:g} A is not {DRIVE_RATIO_MIN:g} times "
                f"the {small_current:g} A of {small_path.name}")
        with _reading(small_path, large_path):
            figures[f"compression_{range_name}_pct"] = measure.compression_pct(small_gain, large_gain)
        figures[f"linearity_{range_name}_pct"] = _linearity_pct(
            small_path, _plateaus(small_path, small_end), large_path, _plateaus(large_path, large_end))
        figures[f"swing_{range_name}_small_mv"] = small_swing * 1e3
        figures[f"swing_{range_name}_large_mv"] = large_swing * 1e3
    return figures


def recover(folder):
    times = _keys(folder / "recover.txt", ("t_start_hi", "t_start_lo", "t_end_hi", "t_end_lo"))
    figures = {}
    for range_name in ("hi", "lo"):
        path = folder / f"recover_{range_name}.dat"
        data = _tran(path, ("col",))
        start, end = times[f"t_start_{range_name}"], times[f"t_end_{range_name}"]
        if not (data["time"][0] <= start and end - start >= PULSE_WIDTH * (1 - 1e-9)):
            raise MeasurementError(
                f"{path}: a pulse from {start:g} s to {end:g} s does not fit in the record or is shorter than "
                f"{PULSE_WIDTH:g} s")
        figures[f"err_{range_name}_mv"] = _settle_mv(path, data, folder / f"recover_{range_name}_final.dat", end)
        with _reading(path):
            before = float(np.interp(start, data["time"], data["col"]))
            figures[f"self_{range_name}_mv"] = 1e3 * measure.settle_error(
                data["time"], data["col"], end + SETTLE_DELAY, before)
    return figures


def swing(folder):
    figures = {}
    for range_name in ("hi", "lo"):
        sweeps = []
        for side in ("down", "up"):
            path = folder / f"swing_{range_name}_{side}.dat"
            sweeps.append((path, wrdata.read(path, expect={name: float for name in transfer.VECTORS})))
        figures.update(transfer.figures(*sweeps, range_name, NOMINAL[range_name]))
    return figures


BENCHES = {
    "ac": ac,
    "loop": loop,
    "replica": replica,
    "noise": noise,
    "psrr": psrr,
    "powerup": powerup,
    "range": range_change,
    "overload": overload,
    "chop": chop,
    "lin": lin,
    "recover": recover,
    "swing": swing,
}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m aegpyro.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd())

    try:
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: run folder does not exist")
        figures = BENCHES[bench](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
