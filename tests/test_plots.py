import math
import os

import numpy as np
import pytest

from aegpyro import MeasurementError, plots


def make_run(runs, *parts):
    path = runs.joinpath(*parts)
    path.mkdir(parents=True)
    return path


# RUN FOLDERS

def test_run_folder_of_either_layout(tmp_path):
    own = make_run(tmp_path / "own", "ac", "spec", "ac", "tt")
    default = make_run(tmp_path / "default", "aegpyrochannel.sim.ac", "spec", "ac", "tt")
    assert plots.run_folder(tmp_path / "own", "ac") == own
    assert plots.run_folder(tmp_path / "default", "ac") == default


def test_run_folder_with_values_after_the_corner(tmp_path):
    case = make_run(tmp_path, "recover", "spec", "recover", "tt_after_1.0_shunt_10g_sign_1.0")
    make_run(tmp_path, "recover", "spec", "recover", "ss_cold_after_1.0_shunt_10g_sign_1.0")
    assert plots.run_folder(tmp_path, "recover") == case


@pytest.mark.parametrize("newer", [0, 1])
def test_run_folder_takes_the_newest(tmp_path, newer):
    paths = [make_run(tmp_path, name, "spec", "ac", "tt") for name in ("aegpyrochannel.sim.ac", "ac")]
    for index, path in enumerate(paths):
        stamp = 1_000_000 + (1000 if index == newer else 0)
        os.utime(path, (stamp, stamp))
    assert plots.run_folder(tmp_path, "ac") == paths[newer]


def test_run_folder_leaves_out_mismatch_samples(tmp_path):
    nominal = make_run(tmp_path, "ac", "spec", "ac", "tt")
    sample = make_run(tmp_path, "ac", "spec", "ac", "tt_sample_7")
    os.utime(nominal, (1_000_000, 1_000_000))
    os.utime(sample, (2_000_000, 2_000_000))
    assert plots.run_folder(tmp_path, "ac") == nominal


def test_run_folder_missing(tmp_path):
    make_run(tmp_path, "ac", "spec", "ac", "ss_cold")
    make_run(tmp_path, "noise", "spec", "noise", "tt")
    with pytest.raises(MeasurementError, match="no tt run of ac"):
        plots.run_folder(tmp_path, "ac")


# RECORDS

def test_window():
    time = np.linspace(0, 0.01, 11)
    data = {"time": time, "col": 2 * time}
    part = plots.window(data, 0.003, 0.006)
    assert np.allclose(part["time"], [0.003, 0.004, 0.005, 0.006])
    assert np.allclose(part["col"], [0.006, 0.008, 0.010, 0.012])


@pytest.mark.parametrize("start, stop", [(-0.001, 0.005), (0.005, 0.011), (0.006, 0.004)])
def test_window_outside_or_empty(start, stop):
    time = np.linspace(0, 0.01, 11)
    with pytest.raises(MeasurementError):
        plots.window({"time": time, "col": time}, start, stop)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_after_an_exponential(sign):
    tau, event = 1e-3, 2e-3
    time = np.linspace(0, 20e-3, 200001)
    value = 0.6 + sign * 0.1 * np.exp(-np.maximum(time - event, 0) / tau)
    found = plots.settled_after(time, value, event, 0.6, 5e-3, 20e-3)
    assert found == pytest.approx(tau * math.log(20), rel=1e-4)


def test_settled_after_a_late_excursion():
    time = np.linspace(0, 20e-3, 20001)
    value = 0.6 + 0.1 * np.exp(-time / 1e-3) + 8e-3 * ((time > 10e-3) & (time < 11e-3))
    assert plots.settled_after(time, value, 0.0, 0.6, 5e-3, 20e-3) == pytest.approx(11e-3, abs=2e-6)


def test_settled_after_fails_when_still_outside():
    time = np.linspace(0, 20e-3, 2001)
    value = 0.6 + 0.1 * np.exp(-time / 10e-3)
    with pytest.raises(MeasurementError, match="still"):
        plots.settled_after(time, value, 0.0, 0.6, 5e-3, 20e-3)


@pytest.mark.parametrize("event, end", [(5e-3, 2e-3), (0.0, 30e-3), (-1e-3, 10e-3)])
def test_settled_after_fails_outside_the_record(event, end):
    time = np.linspace(0, 20e-3, 2001)
    with pytest.raises(MeasurementError):
        plots.settled_after(time, np.full_like(time, 0.6), event, 0.6, 5e-3, end)


def write_final(write_data, path, value):
    write_data(path, "vdd", [1.8], {"col_final": [value]})


def test_range_record(tmp_path, write_data):
    time = np.linspace(0, 70e-3, 701)
    col = np.where((time > 20e-3) & (time < 45e-3), 0.63, 0.67)
    write_data(tmp_path / "range_to_hi.dat", "time", time, {"col": col})
    (tmp_path / "range.txt").write_text("t_to_hi = 0.02\nt_to_lo = 0.045\n")
    write_final(write_data, tmp_path / "range_to_hi_final.dat", 0.63)
    write_final(write_data, tmp_path / "range_to_lo_final.dat", 0.67)
    data, to_hi, to_lo, finals = plots.range_record(tmp_path)
    assert (to_hi, to_lo) == (0.02, 0.045)
    assert finals == {"hi": 0.63, "lo": 0.67}
    assert np.array_equal(data["col"], col)


def test_range_record_with_the_edges_swapped(tmp_path, write_data):
    time = np.linspace(0, 70e-3, 71)
    write_data(tmp_path / "range_to_hi.dat", "time", time, {"col": np.full_like(time, 0.67)})
    (tmp_path / "range.txt").write_text("t_to_hi = 0.045\nt_to_lo = 0.02\n")
    for name in ("hi", "lo"):
        write_final(write_data, tmp_path / f"range_to_{name}_final.dat", 0.67)
    with pytest.raises(MeasurementError, match="before"):
        plots.range_record(tmp_path)


def test_range_record_without_a_final(tmp_path, write_data):
    time = np.linspace(0, 70e-3, 71)
    write_data(tmp_path / "range_to_hi.dat", "time", time, {"col": np.full_like(time, 0.67)})
    (tmp_path / "range.txt").write_text("t_to_hi = 0.02\nt_to_lo = 0.045\n")
    write_final(write_data, tmp_path / "range_to_hi_final.dat", 0.63)
    with pytest.raises(MeasurementError, match="range_to_lo_final.dat: missing"):
        plots.range_record(tmp_path)


def test_range_record_garbled_times(tmp_path, write_data):
    time = np.linspace(0, 70e-3, 71)
    write_data(tmp_path / "range_to_hi.dat", "time", time, {"col": np.full_like(time, 0.67)})
    (tmp_path / "range.txt").write_text("t_to_hi = 0.02\nt_to_lo: 0.045\n")
    with pytest.raises(MeasurementError, match="line 2"):
        plots.range_record(tmp_path)


def write_recover(tmp_path, write_data, start, end, stop=133e-3):
    time = np.linspace(0, stop, 1331)
    for name, level in (("hi", 0.63), ("lo", 0.67)):
        col = level - 0.4 * ((time > start) & (time < end)) + 1e-3 * (time <= start) * time / start
        write_data(tmp_path / f"recover_{name}.dat", "time", time, {"col": col})
        write_final(write_data, tmp_path / f"recover_{name}_final.dat", level)
    (tmp_path / "recover.txt").write_text(
        f"t_start_hi = {start}\nt_start_lo = {start}\nt_end_hi = {end}\nt_end_lo = {end}\n")


@pytest.mark.parametrize("range_name, level", [("hi", 0.63), ("lo", 0.67)])
def test_recover_record(tmp_path, write_data, range_name, level):
    write_recover(tmp_path, write_data, 0.012, 0.112)
    data, start, end, final, before = plots.recover_record(tmp_path, range_name)
    assert (start, end, final) == (0.012, 0.112, level)
    assert before == pytest.approx(level + 1e-3, abs=1e-9)


def test_recover_record_with_the_pulse_past_the_record(tmp_path, write_data):
    write_recover(tmp_path, write_data, 0.012, 0.112, stop=0.1)
    with pytest.raises(MeasurementError, match="not inside"):
        plots.recover_record(tmp_path, "hi")


# NOISE

def test_noise_spectrum_white(tmp_path, write_data):
    frequency = np.logspace(0, 3, 61)
    write_data(tmp_path / "noise_hi.dat", "frequency", frequency, {"inoise": np.full_like(frequency, 4e-15)})
    found_frequency, density, rms = plots.noise_spectrum(tmp_path)
    assert np.allclose(found_frequency, frequency, rtol=1e-12)
    assert np.allclose(density, 4e-15, rtol=1e-12)
    assert rms == pytest.approx(4e-15 * math.sqrt(999), rel=1e-9)


def test_noise_spectrum_missing(tmp_path):
    with pytest.raises(MeasurementError, match="noise_hi.dat: missing"):
        plots.noise_spectrum(tmp_path)


def test_noise_spectrum_short_of_the_band(tmp_path, write_data):
    frequency = np.logspace(0, 2, 41)
    write_data(tmp_path / "noise_hi.dat", "frequency", frequency, {"inoise": np.full_like(frequency, 4e-15)})
    with pytest.raises(MeasurementError, match="band end"):
        plots.noise_spectrum(tmp_path)


def test_thermal_current_density():
    # 4 k T / R at 300.15 K and 1 GOhm
    assert plots.thermal_current_density(1e9, 27) == pytest.approx(4.0714e-15, rel=1e-4)
    assert plots.thermal_current_density(1e10, 27) == pytest.approx(4.0714e-15 / math.sqrt(10), rel=1e-4)
    with pytest.raises(MeasurementError):
        plots.thermal_current_density(-1e9, 27)


# COMMAND

def test_main_without_runs(tmp_path, capsys):
    assert plots.main(["noise_tt.png", "--runs", str(tmp_path)]) == 1
    assert "no tt run of noise" in capsys.readouterr().err


def test_main_unknown_curve(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["bode.png", "--runs", str(tmp_path)])
    assert stop.value.code == 2
