import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from aegpyro import post

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(0, 7, 701)


def figures_of(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def time_grid(stop, seed):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 20000))))


def write_final(write_data, path, value):
    write_data(path, "vdd", [1.8], {"col_final": [value]})


def garble(path, index, old, new):
    """Replace the first old with new on line index of a written data file."""
    text = path.read_text().splitlines()
    text[index] = text[index].replace(old, new, 1)
    path.write_text("\n".join(text) + "\n")


# AC

def test_ac(folder, write_data, capsys):
    write_data(folder / "ac_hi.dat", "frequency", FREQ, {"zt": 1.1e10 / (1 + 1j * FREQ / 1500)})
    write_data(folder / "ac_lo.dat", "frequency", FREQ, {"zt": -0.8e9 / (1 + 1j * FREQ / 2500)})
    assert post.main(["ac"]) == 0
    figures = figures_of(capsys)
    assert figures["zt_hi_ratio"] == pytest.approx(1.1 / math.hypot(1, 100 / 1500), rel=1e-4)
    assert figures["zt_lo_ratio"] == pytest.approx(0.8 / math.hypot(1, 100 / 2500), rel=1e-4)
    assert figures["bw_hi_hz"] == pytest.approx(math.sqrt(1500 ** 2 + 2e4), rel=2e-3)
    assert figures["bw_lo_hz"] == pytest.approx(math.sqrt(2500 ** 2 + 2e4), rel=2e-3)
    assert figures["flat_hi"] == pytest.approx(math.hypot(1, 100 / 1500) / math.hypot(1, 5 / 1500), rel=1e-4)
    assert figures["flat_lo"] == pytest.approx(math.hypot(1, 100 / 2500) / math.hypot(1, 5 / 2500), rel=1e-4)


def resonant(f, centre, quality):
    return 1 / (1 - (f / centre) ** 2 + 1j * f / (quality * centre))


def test_ac_flatness_peaked_and_drooping(folder, write_data, capsys):
    # hi peaks near 300 Hz and lo droops from a pole at 30 Hz to a zero at 60 Hz, so swapped
    # ranges or an inverted ratio fail
    write_data(folder / "ac_hi.dat", "frequency", FREQ, {"zt": 1e10 * resonant(FREQ, 300, 1.5)})
    write_data(folder / "ac_lo.dat", "frequency", FREQ, {"zt": 1e9 * (1 + 1j * FREQ / 60) / (1 + 1j * FREQ / 30) / (1 + 1j * FREQ / 3e3)})
    assert post.main(["ac"]) == 0
    figures = figures_of(capsys)
    peaked = abs(resonant(5, 300, 1.5) / resonant(100, 300, 1.5))
    drooping = math.hypot(1, 5 / 60) / math.hypot(1, 5 / 30) / math.hypot(1, 5 / 3e3) / (
        math.hypot(1, 100 / 60) / math.hypot(1, 100 / 30) / math.hypot(1, 100 / 3e3))
    assert peaked < 0.95 and drooping > 1.5
    assert figures["flat_hi"] == pytest.approx(peaked, rel=1e-4)
    assert figures["flat_lo"] == pytest.approx(drooping, rel=1e-4)


def test_ac_flatness_between_sweep_points(folder, write_data, capsys):
    # a sweep of 10 points a decade, so 5 Hz lies between points and is interpolated on log axes
    freq = np.logspace(0, 7, 71)
    write_data(folder / "ac_hi.dat", "frequency", freq, {"zt": 1e10 * np.where(freq < 3, 0.5, 1.0) / (1 + 1j * freq / 1e4)})
    write_data(folder / "ac_lo.dat", "frequency", freq, {"zt": 1e9 * (freq / 100) ** 0.1 / (1 + 1j * freq / 1e4)})
    assert post.main(["ac"]) == 0
    figures = figures_of(capsys)
    assert figures["flat_hi"] == pytest.approx(1.0 / math.hypot(1, 1e-2) * math.hypot(1, 5e-4), rel=1e-4)
    assert figures["flat_lo"] == pytest.approx(0.05 ** 0.1, rel=1e-3)


def test_ac_sweep_must_reach_the_chop_frequency(folder, write_data, capsys):
    freq = np.logspace(1, 7, 601)
    write_data(folder / "ac_hi.dat", "frequency", freq, {"zt": 1e10 / (1 + 1j * freq / 1500)})
    write_data(folder / "ac_lo.dat", "frequency", freq, {"zt": 1e9 / (1 + 1j * freq / 1500)})
    assert post.main(["ac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ac_hi.dat: point 5 is below the data, which start at 10" in captured.err


# LOOP AND REPLICA

def tian_runs(loop):
    v1 = np.full(loop.size, 0.2 + 0.1j)
    i1 = np.full(loop.size, 0.9 + 0j)
    i2 = np.full(loop.size, 0.3 - 0.05j)
    v2 = ((loop / (1 + loop) - v1 - i2) / 2 + v1 * i2) / i1
    return {"vx": v1, "ix": i1}, {"vx": v2, "ix": i2}


def two_pole_margin(dc_gain, first, second):
    crossing = brentq(lambda f: dc_gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, first, 1e9)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


@pytest.mark.parametrize("hi, lo", [((1e4, 10, 1e5), (1e4, 10, 3e5)), ((1e4, 10, 3e5), (1e4, 10, 1e5))])
def test_loop(folder, write_data, capsys, hi, lo):
    for name, (dc_gain, first, second) in (("hi", hi), ("lo", lo)):
        loop = dc_gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))
        for run, vectors in enumerate(tian_runs(loop), start=1):
            write_data(folder / f"loop_{name}_{run}.dat", "frequency", FREQ, vectors)
    assert post.main(["loop"]) == 0
    figures = figures_of(capsys)
    for name, values in (("hi", hi), ("lo", lo)):
        margin, crossing = two_pole_margin(*values)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"ugf_{name}_hz"] == pytest.approx(crossing, rel=2e-3)


def test_replica(folder, write_data, capsys):
    loop = 300 / ((1 + 1j * FREQ / 1e3) * (1 + 1j * FREQ / 4e5))
    for run, vectors in enumerate(tian_runs(loop), start=1):
        write_data(folder / f"replica_{run}.dat", "frequency", FREQ, vectors)
    assert post.main(["replica"]) == 0
    margin, crossing = two_pole_margin(300, 1e3, 4e5)
    figures = figures_of(capsys)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["ugf_hz"] == pytest.approx(crossing, rel=2e-3)


def test_loop_grids_must_match(folder, write_data, capsys):
    loop = 300 / ((1 + 1j * FREQ / 1e3) * (1 + 1j * FREQ / 4e5))
    first, second = tian_runs(loop)
    write_data(folder / "replica_1.dat", "frequency", FREQ, first)
    write_data(folder / "replica_2.dat", "frequency", FREQ * 1.01, second)
    assert post.main(["replica"]) == 1
    assert "same frequency grid" in capsys.readouterr().err


# NOISE

def test_noise(folder, write_data, capsys):
    freq = np.logspace(-1, 5, 31)
    write_data(folder / "noise_hi.dat", "frequency", freq, {"inoise": np.sqrt(1e-26 / freq)})
    write_data(folder / "noise_lo.dat", "frequency", freq, {"inoise": np.full(freq.size, 2e-15)})
    assert post.main(["noise"]) == 0
    figures = figures_of(capsys)
    assert figures["in_rms_fa"] == pytest.approx(math.sqrt(1e-26 * math.log(1e3)) * 1e15, rel=1e-9)
    assert figures["in_lo_rms_fa"] == pytest.approx(2 * math.sqrt(999), rel=1e-9)


def test_noise_needs_the_lo_range(folder, write_data, capsys):
    write_data(folder / "noise_hi.dat", "frequency", FREQ, {"inoise": np.full(FREQ.size, 5e-15)})
    assert post.main(["noise"]) == 1
    assert "noise_lo.dat: missing file" in capsys.readouterr().err


# SUPPLY REJECTION

def supply_path(zt, per_volt):
    return {"zt": zt, "supply": per_volt * zt}


def capacitive(capacitance):
    return 2j * np.pi * FREQ * capacitance


def low_pass(conductance, corner):
    return conductance / (1 + 1j * FREQ / corner)


@pytest.mark.parametrize("hi_path, lo_path", [("capacitive", "low_pass"), ("low_pass", "capacitive")])
def test_psrr(folder, write_data, capsys, hi_path, lo_path):
    paths = {"capacitive": (capacitive(1e-12), 2 * np.pi * 5e-12, 2 * np.pi * 100e-12),
             "low_pass": (low_pass(40e-12, 20), 40e-12 / math.hypot(1, 5 / 20), 40e-12 / math.hypot(1, 100 / 20))}
    for name, path, nominal in (("hi", hi_path, 1e10), ("lo", lo_path, 1e9)):
        write_data(folder / f"psrr_{name}.dat", "frequency", FREQ,
                   supply_path(-nominal / (1 + 1j * FREQ / 1500), paths[path][0]))
    assert post.main(["psrr"]) == 0
    figures = figures_of(capsys)
    for name, path in (("hi", hi_path), ("lo", lo_path)):
        at_5hz, at_100hz = (amps_per_volt * 1e12 for amps_per_volt in paths[path][1:])
        assert figures[f"{name}_5hz_fa_per_mv"] == pytest.approx(at_5hz, rel=1e-3)
        assert figures[f"{name}_100hz_fa_per_mv"] == pytest.approx(at_100hz, rel=1e-3)
        assert figures[f"{name}_fa_per_mv"] == pytest.approx(max(at_5hz, at_100hz), rel=1e-3)
    assert figures[f"{'hi' if hi_path == 'capacitive' else 'lo'}_100hz_fa_per_mv"] == pytest.approx(628.3, rel=1e-3)


def test_psrr_deck(run_deck, capsys, monkeypatch):
    folder = run_deck("psrr_coupling.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["psrr"]) == 0
    figures = figures_of(capsys)
    for name in ("hi", "lo"):
        assert figures[f"{name}_5hz_fa_per_mv"] == pytest.approx(31.42, rel=1e-3)
        assert figures[f"{name}_100hz_fa_per_mv"] == pytest.approx(628.3, rel=1e-3)
        assert figures[f"{name}_fa_per_mv"] == figures[f"{name}_100hz_fa_per_mv"]


def test_psrr_sweep_must_hold_5hz(folder, write_data, capsys):
    freq = np.logspace(1, 4, 61)
    for name in ("hi", "lo"):
        write_data(folder / f"psrr_{name}.dat", "frequency", freq,
                   supply_path(np.full(freq.size, 1e10 + 0j), 2j * np.pi * freq * 1e-12))
    assert post.main(["psrr"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "psrr_hi.dat" in captured.err and "below the data" in captured.err


def test_psrr_garbled_inputs(folder, write_data, capsys):
    write_data(folder / "psrr_hi.dat", "frequency", FREQ, supply_path(np.full(FREQ.size, 1e10 + 0j), capacitive(1e-12)))
    write_data(folder / "psrr_lo.dat", "frequency", FREQ, {"zt": np.full(FREQ.size, 1e9 + 0j)})
    assert post.main(["psrr"]) == 1
    assert "psrr_lo.dat: no vector 'supply'" in capsys.readouterr().err

    write_data(folder / "psrr_lo.dat", "frequency", FREQ, supply_path(np.full(FREQ.size, 1e9 + 0j), capacitive(1e-12)))
    garble(folder / "psrr_lo.dat", 150, "e-", "e-x")
    assert post.main(["psrr"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "psrr_lo.dat: line 151" in captured.err

    write_data(folder / "psrr_lo.dat", "frequency", FREQ, {"zt": np.zeros(FREQ.size, complex),
                                                          "supply": capacitive(1e-12)})
    assert post.main(["psrr"]) == 1
    assert "zt reaches zero" in capsys.readouterr().err


# POWER-UP

def test_powerup(folder, write_data, capsys):
    t = time_grid(0.03, 1)
    write_data(folder / "powerup_hi.dat", "time", t, {"col": 0.9 + 0.5 * np.exp(-t / 5e-3)})
    write_final(write_data, folder / "powerup_hi_final.dat", 0.9)
    write_data(folder / "powerup_lo.dat", "time", t, {"col": np.full(t.size, 1.8)})
    write_final(write_data, folder / "powerup_lo_final.dat", 0.9)
    assert post.main(["powerup"]) == 0
    figures = figures_of(capsys)
    assert figures["err_hi_mv"] == pytest.approx(500 * math.exp(-4), rel=1e-3)
    assert figures["err_lo_mv"] == pytest.approx(900.0)


def test_powerup_record_must_start_at_zero(folder, write_data, capsys):
    t = np.linspace(1e-3, 0.03, 300)
    for name in ("hi", "lo"):
        write_data(folder / f"powerup_{name}.dat", "time", t, {"col": np.full(t.size, 0.9)})
        write_final(write_data, folder / f"powerup_{name}_final.dat", 0.9)
    assert post.main(["powerup"]) == 1
    assert "expected 0" in capsys.readouterr().err


# RANGE CHANGE

@pytest.mark.parametrize("change_hi, change_lo", [(0.01, 0.02), (0.02, 0.01)])
def test_range(folder, write_data, capsys, change_hi, change_lo):
    t = time_grid(0.05, 2)
    (folder / "range.txt").write_text(f"t_to_hi = {change_hi}\nt_to_lo = {change_lo}\n")
    for name, change, start, final, tau in (("hi", change_hi, 0.6, 0.9, 4e-3), ("lo", change_lo, 1.2, 0.9, 6e-3)):
        col = np.where(t < change, start, final + (start - final) * np.exp(-(t - change) / tau))
        write_data(folder / f"range_to_{name}.dat", "time", t, {"col": col})
        write_final(write_data, folder / f"range_to_{name}_final.dat", final)
    assert post.main(["range"]) == 0
    figures = figures_of(capsys)
    assert figures["err_to_hi_mv"] == pytest.approx(300 * math.exp(-5), rel=1e-3)
    assert figures["err_to_lo_mv"] == pytest.approx(300 * math.exp(-20 / 6), rel=1e-3)


def test_range_key_file_garbled(folder, write_data, capsys):
    t = np.linspace(0, 0.05, 51)
    for name in ("hi", "lo"):
        write_data(folder / f"range_to_{name}.dat", "time", t, {"col": np.zeros(t.size)})
        write_final(write_data, folder / f"range_to_{name}_final.dat", 0.0)
    (folder / "range.txt").write_text("t_to_hi = 0.01\n")
    assert post.main(["range"]) == 1
    assert "no line for t_to_lo" in capsys.readouterr().err
    (folder / "range.txt").write_text("t_to_hi = 0.01\nt_to_lo = 10 ms\n")
    assert post.main(["range"]) == 1
    assert "not `name = number`" in capsys.readouterr().err


# CHOPPED AND LINEARITY DRIVES

def chopped(t, current, gain, nominal, harmonic=0.0):
    phase = 2 * np.pi * 5 * t
    edge = 2e-6
    square = np.clip(0.5 + np.sin(phase) / (2 * np.pi * 5 * edge), 0, 1)
    idet = current * square
    fundamental = 2 * current / np.pi
    col = 0.9 + gain * nominal * fundamental * np.sin(phase - 0.4) + harmonic * np.sin(3 * phase)
    return {"col": col, "idet": idet}


def test_chop(folder, write_data, capsys):
    t = time_grid(1.0, 3)
    write_data(folder / "chop_hi.dat", "time", t, chopped(t, 8e-12, 1.03, 1e10, 0.01))
    write_data(folder / "chop_lo.dat", "time", t, chopped(t, 8e-11, 0.97, 1e9))
    assert post.main(["chop"]) == 0
    figures = figures_of(capsys)
    assert figures["gain_hi"] == pytest.approx(1.03, rel=1e-4)
    assert figures["gain_lo"] == pytest.approx(0.97, rel=1e-4)


def test_chop_record_too_short(folder, write_data, capsys):
    t = time_grid(0.3, 4)
    for name in ("hi", "lo"):
        write_data(folder / f"chop_{name}.dat", "time", t, chopped(t, 8e-12, 1.0, 1e10))
    assert post.main(["chop"]) == 1
    assert "shorter than 2 periods" in capsys.readouterr().err


def square(t, current, zt, down=1.0, up=1.0, tau=5e-3):
    """A +-current square at 5 Hz; col settles with tau to 0.9 - zt * idet, the gain of each
    half scaled by down (current into IN, output falls) or up."""
    phase = 2 * np.pi * 5 * t
    idet = current * np.clip(np.sin(phase) / (2 * np.pi * 5 * 5e-4), -1, 1)
    target = 0.9 - zt * idet * np.where(idet > 0, down, up)
    col = np.empty(t.size)
    col[0] = target[0]
    decay = np.exp(-np.diff(t) / tau)
    for index in range(1, t.size):
        col[index] = target[index] + (col[index - 1] - target[index]) * decay[index - 1]
    return {"col": col, "idet": idet}


@pytest.mark.parametrize("hi_sides, lo_sides", [((1.04, 0.96), (0.95, 0.97)), ((0.96, 1.04), (0.97, 0.95))])
def test_lin(folder, write_data, capsys, hi_sides, lo_sides):
    t = time_grid(0.8, 5)
    for name, nominal, sides in (("hi", 1e10, hi_sides), ("lo", 1e9, lo_sides)):
        small = 0.01 / nominal
        write_data(folder / f"lin_{name}_small.dat", "time", t, square(t, small, 0.98 * nominal))
        write_data(folder / f"lin_{name}_large.dat", "time", t, square(t, 10 * small, 0.98 * nominal, *sides))
    assert post.main(["lin"]) == 0
    figures = figures_of(capsys)
    # one half expands as much as the other compresses: the signed figure reads zero
    assert figures["compression_hi_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["linearity_hi_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["compression_lo_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["linearity_lo_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["swing_hi_large_mv"] == pytest.approx(98.0 * 4 / np.pi, rel=2e-2)


def test_lin_linear_channel_reads_zero(folder, write_data, capsys):
    t = time_grid(0.8, 11)
    for name, nominal in (("hi", 1e10), ("lo", 1e9)):
        write_data(folder / f"lin_{name}_small.dat", "time", t, square(t, 0.01 / nominal, nominal))
        write_data(folder / f"lin_{name}_large.dat", "time", t, square(t, 0.1 / nominal, nominal))
    assert post.main(["lin"]) == 0
    figures = figures_of(capsys)
    assert figures["linearity_hi_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["linearity_lo_pct"] == pytest.approx(0.0, abs=1e-4)


def test_lin_drive_stops_in_window(folder, write_data, capsys):
    t = time_grid(0.8, 12)
    for name, nominal in (("hi", 1e10), ("lo", 1e9)):
        write_data(folder / f"lin_{name}_small.dat", "time", t, square(t, 0.01 / nominal, nominal))
        large = square(t, 0.1 / nominal, nominal)
        held = t > 0.72
        large["idet"] = np.where(held, 0.1 / nominal, large["idet"])
        large["col"] = np.where(held, 0.9 - 0.1, large["col"])
        write_data(folder / f"lin_{name}_large.dat", "time", t, large)
    assert post.main(["lin"]) == 1
    assert "3 plateaus of the high drive level in the window, expected 2" in capsys.readouterr().err


def test_lin_swapped_drives(folder, write_data, capsys):
    t = time_grid(0.8, 6)
    for name, nominal in (("hi", 1e10), ("lo", 1e9)):
        small = 0.01 / nominal * np.pi / 2
        write_data(folder / f"lin_{name}_small.dat", "time", t, chopped(t, 10 * small, 0.9, nominal))
        write_data(folder / f"lin_{name}_large.dat", "time", t, chopped(t, small, 1.0, nominal))
    assert post.main(["lin"]) == 1
    assert "is not 5 times" in capsys.readouterr().err


def test_chop_windows_from_one_record(folder, write_data, capsys):
    t = time_grid(1.0, 7)
    first = chopped(t, 8e-12, 1.02, 1e10)
    second = chopped(t, 8e-11, 0.96, 1e9)
    late = t > 0.5
    both = {name: np.where(late, second[name], first[name]) for name in ("col", "idet")}
    for name in ("hi", "lo"):
        write_data(folder / f"chop_{name}.dat", "time", t, both)
    (folder / "chop.txt").write_text("t_hi_end = 0.4\nt_lo_end = 1.0\n")
    assert post.main(["chop"]) == 0
    figures = figures_of(capsys)
    assert figures["gain_hi"] == pytest.approx(1.02, rel=1e-3)
    assert figures["gain_lo"] == pytest.approx(0.96, rel=1e-3)


def test_chop_window_past_record(folder, write_data, capsys):
    t = time_grid(1.0, 8)
    for name in ("hi", "lo"):
        write_data(folder / f"chop_{name}.dat", "time", t, chopped(t, 8e-12, 1.0, 1e10))
    (folder / "chop.txt").write_text("t_hi_end = 0.4\nt_lo_end = 1.2\n")
    assert post.main(["chop"]) == 1
    assert "past the record" in capsys.readouterr().err


# OVERLOAD

@pytest.mark.parametrize("change, tau", [(0.05, 4e-3), (0.08, 9e-3)])
def test_overload(folder, write_data, capsys, change, tau):
    t = time_grid(0.12, 9)
    col = np.where(t < change, 0.05, 0.7 + (0.05 - 0.7) * np.exp(-(t - change) / tau))
    write_data(folder / "overload.dat", "time", t, {"col": col})
    write_final(write_data, folder / "overload_final.dat", 0.7)
    (folder / "overload.txt").write_text(f"t_to_lo = {change}\n")
    assert post.main(["overload"]) == 0
    assert figures_of(capsys)["err_to_lo_mv"] == pytest.approx(650 * math.exp(-0.02 / tau), rel=1e-3)


def test_overload_without_change_time(folder, write_data, capsys):
    t = np.linspace(0, 0.12, 121)
    write_data(folder / "overload.dat", "time", t, {"col": np.zeros(t.size)})
    write_final(write_data, folder / "overload_final.dat", 0.0)
    assert post.main(["overload"]) == 1
    assert "overload.txt" in capsys.readouterr().err


# RECOVERY FROM A LAMP PULSE

def recovery(t, start, end, rail, level, tau):
    """col at level until the output starts to move, 0.5 ms after start, then at rail until end."""
    after = level + (rail - level) * np.exp(-np.clip(t - end, 0, None) / tau)
    return np.where(t < start + 5e-4, level, np.where(t < end, rail, after))


def write_recovery(write_data, folder, times, records, finals):
    t = time_grid(0.133, 13)
    for name in ("hi", "lo"):
        write_data(folder / f"recover_{name}.dat", "time", t, {"col": records[name](t)})
        write_final(write_data, folder / f"recover_{name}_final.dat", finals[name])
    (folder / "recover.txt").write_text("".join(
        f"t_{edge}_{name} = {times[name][index]}\n" for edge, index in (("start", 0), ("end", 1)) for name in ("hi", "lo")))


@pytest.mark.parametrize("hi_times, lo_times", [((0.005, 0.105), (0.012, 0.112)), ((0.012, 0.112), (0.005, 0.105))])
def test_recover(folder, write_data, capsys, hi_times, lo_times):
    records = {"hi": lambda t: recovery(t, *hi_times, 0.05, 0.62, 4e-3),
               "lo": lambda t: recovery(t, *lo_times, 1.7, 0.81, 7e-3)}
    # the held copies sit 3 mV and 1 mV away, as another die would
    write_recovery(write_data, folder, {"hi": hi_times, "lo": lo_times}, records, {"hi": 0.623, "lo": 0.809})
    assert post.main(["recover"]) == 0
    figures = figures_of(capsys)
    assert figures["self_hi_mv"] == pytest.approx(570 * math.exp(-5), rel=1e-3)
    assert figures["self_lo_mv"] == pytest.approx(890 * math.exp(-20 / 7), rel=1e-3)
    assert figures["err_hi_mv"] == pytest.approx(3 + 570 * math.exp(-5), rel=1e-3)
    assert figures["err_lo_mv"] == pytest.approx(1 + 890 * math.exp(-20 / 7), rel=1e-3)


def test_recover_railed_reads_large(folder, write_data, capsys):
    times = {"hi": (0.012, 0.112), "lo": (0.012, 0.112)}
    records = {"hi": lambda t: np.where(t < 0.0125, 0.634, 0.05), "lo": lambda t: recovery(t, *times["lo"], 1.7, 0.81, 1e-3)}
    write_recovery(write_data, folder, times, records, {"hi": 0.634, "lo": 0.81})
    assert post.main(["recover"]) == 0
    figures = figures_of(capsys)
    assert figures["err_hi_mv"] == pytest.approx(584.0, rel=1e-6)
    assert figures["self_hi_mv"] == pytest.approx(584.0, rel=1e-6)
    assert figures["err_lo_mv"] < 1e-3


def test_recover_files_swapped(folder, write_data, capsys):
    times = {"hi": (0.012, 0.112), "lo": (0.012, 0.112)}
    records = {"hi": lambda t: recovery(t, *times["hi"], 0.05, 0.62, 1e-3),
               "lo": lambda t: recovery(t, *times["lo"], 1.7, 0.81, 1e-3)}
    write_recovery(write_data, folder, times, records, {"hi": 0.81, "lo": 0.62})
    assert post.main(["recover"]) == 0
    figures = figures_of(capsys)
    assert figures["err_hi_mv"] == pytest.approx(190.0, rel=1e-6)
    assert figures["err_lo_mv"] == pytest.approx(190.0, rel=1e-6)


@pytest.mark.parametrize("hi_times, message", [
    ((0.012, 0.12), "outside the record"),
    ((0.012, 0.08), "does not fit in the record"),
    ((0.112, 0.012), "does not fit in the record"),
])
def test_recover_times_wrong(folder, write_data, capsys, hi_times, message):
    records = {name: lambda t: np.full(t.size, 0.8) for name in ("hi", "lo")}
    write_recovery(write_data, folder, {"hi": hi_times, "lo": (0.012, 0.112)}, records, {"hi": 0.8, "lo": 0.8})
    assert post.main(["recover"]) == 1
    assert message in capsys.readouterr().err


def test_recover_garbled_inputs(folder, write_data, capsys):
    times = {"hi": (0.012, 0.112), "lo": (0.012, 0.112)}
    records = {name: lambda t: np.full(t.size, 0.8) for name in ("hi", "lo")}
    write_recovery(write_data, folder, times, records, {"hi": 0.8, "lo": 0.8})
    text = (folder / "recover.txt").read_text()
    (folder / "recover.txt").write_text(text.replace("t_end_lo = 0.112\n", ""))
    assert post.main(["recover"]) == 1
    assert "no line for t_end_lo" in capsys.readouterr().err

    (folder / "recover.txt").write_text(text)
    (folder / "recover_lo_final.dat").write_text("col_final\n")
    assert post.main(["recover"]) == 1
    assert "header only" in capsys.readouterr().err

    write_final(write_data, folder / "recover_lo_final.dat", 0.8)
    lines = (folder / "recover_hi.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (folder / "recover_hi.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["recover"]) == 1
    assert "recover_hi.dat: line 501" in capsys.readouterr().err

    (folder / "recover_hi.dat").unlink()
    assert post.main(["recover"]) == 1
    assert "recover_hi.dat: missing file" in capsys.readouterr().err


# POWER-UP CYCLES

def test_powerup_second_cycle_and_input_settling(folder, write_data, capsys):
    t = time_grid(0.08, 10)
    col = np.where(t < 0.05, 0.9 + 0.5 * np.exp(-t / 5e-3), 0.8 + 0.4 * np.exp(-(t - 0.05) / 2e-3))
    vin = np.where(t < 0.05, 0.8 + 0.1 * np.exp(-t / 3e-3), 0.8 - 0.05 * np.exp(-(t - 0.05) / 1e-3))
    for name in ("hi", "lo"):
        write_data(folder / f"powerup_{name}.dat", "time", t, {"col": col, "vin": vin, "vref": np.full(t.size, 0.8)})
    write_final(write_data, folder / "powerup_hi_final.dat", 0.9)
    write_final(write_data, folder / "powerup_lo_final.dat", 0.8)
    (folder / "powerup.txt").write_text("t_hi = 0\nt_lo = 0.05\n")
    assert post.main(["powerup"]) == 0
    figures = figures_of(capsys)
    assert figures["err_hi_mv"] == pytest.approx(500 * math.exp(-4), rel=1e-3)
    assert figures["err_lo_mv"] == pytest.approx(400 * math.exp(-10), rel=1e-3)
    assert figures["in_settle_hi_ms"] == pytest.approx(3 * math.log(100), abs=0.05)
    assert figures["in_settle_lo_ms"] == pytest.approx(math.log(50), abs=0.05)


# FAILURES

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_empty_folder_fails(folder, capsys, bench):
    assert post.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing file" in captured.err


def test_garbled_input_fails(folder, write_data, capsys):
    write_data(folder / "ac_hi.dat", "frequency", FREQ, {"zt": 1e10 / (1 + 1j * FREQ / 1500)})
    write_data(folder / "ac_lo.dat", "frequency", FREQ, {"zt": 1e9 / (1 + 1j * FREQ / 1500)})
    garble(folder / "ac_lo.dat", 300, "e+", "e+x")
    assert post.main(["ac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ac_lo.dat: line 301" in captured.err


def test_usage(capsys):
    assert post.main([]) == 2
    assert post.main(["trim"]) == 2
    assert "usage" in capsys.readouterr().err


# COMMAND LINE

def test_command_line_uses_signoff_dir(tmp_path, write_data):
    write_data(tmp_path / "noise_hi.dat", "frequency", FREQ, {"inoise": np.full(FREQ.size, 5e-15)})
    write_data(tmp_path / "noise_lo.dat", "frequency", FREQ, {"inoise": np.full(FREQ.size, 7e-15)})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "aegpyro.post", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert sorted(figures) == ["in_lo_rms_fa", "in_rms_fa"]
    assert float(figures["in_rms_fa"]) == pytest.approx(5 * math.sqrt(999), rel=1e-9)
    assert float(figures["in_lo_rms_fa"]) == pytest.approx(7 * math.sqrt(999), rel=1e-9)


def test_command_line_falls_back_to_current_directory(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "aegpyro.post", "noise"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{tmp_path}/noise_hi.dat: missing file" in result.stderr
