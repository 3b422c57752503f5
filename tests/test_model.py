import math
from pathlib import Path

import numpy as np
import pytest

from aegpyro import MeasurementError, measure, model, modelbench

CASES = Path(__file__).parent / "cases"

GRID = 0.1 * 10 ** (np.arange(0, 91) / 10)  # ac dec 10 0.1 100meg


# NETWORK

def test_ladder_without_joints_is_one_rc():
    y = model.ladder_admittance([0.1, 100.0, 1e3], 2e9, 60e-15, 0.0, g_switch=1e3)
    expected = 1 / 12e9 + 2j * math.pi * np.array([0.1, 100.0, 1e3]) * 10e-15
    assert np.allclose(y, expected, rtol=1e-9)


def test_ladder_switch_adds_in_series():
    y = model.ladder_admittance(0.1, 1e9, 0.0, 0.0, g_switch=1e-9)
    assert y[0].real == pytest.approx(1 / 7e9, rel=1e-9)


def test_joint_capacitance_raises_the_transimpedance():
    plain = model.ladder_admittance(300.0, 2e9, 40e-15, 0.0)
    loaded = model.ladder_admittance(300.0, 2e9, 40e-15, 30e-15)
    assert abs(1 / loaded[0]) > abs(1 / plain[0])


@pytest.mark.parametrize("c_element, c_joint", [(230e-15, 25e-15), (25e-15, 230e-15)])
def test_network_fit_recovers_its_capacitances(c_element, c_joint):
    r_element = (1.2e10 - 1 / model.GSW_ON) / 6
    y = model.ladder_admittance(GRID, r_element, c_element, c_joint)
    found = model.fit_network(GRID, y)
    assert found[0] == pytest.approx(r_element, rel=1e-4)
    assert found[1] == pytest.approx(c_element, rel=0.01)
    assert found[2] == pytest.approx(c_joint, rel=0.01)


def test_network_fit_needs_100hz():
    freq = np.array([0.1, 50.0, 200.0, 500.0, 1e3])
    with pytest.raises(MeasurementError, match="100 Hz"):
        model.fit_network(freq, model.ladder_admittance(freq, 2e9, 1e-13, 1e-14))


def test_network_fit_refuses_negative_conductance():
    y = -model.ladder_admittance(GRID, 2e9, 1e-13, 1e-14)
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_network(GRID, y)


# TRIM LAW

@pytest.mark.parametrize("code, code_alt", [(13, 21), (21, 13)])
def test_dac_base_from_two_codes(code, code_alt):
    conductance = lambda c: 3e-12 * (24 + c)
    assert model.dac_base(code, conductance(code), code_alt, conductance(code_alt)) == pytest.approx(24)


def test_dac_base_needs_two_codes():
    with pytest.raises(MeasurementError):
        model.dac_base(13, 1e-10, 13, 1e-10)


def test_element_gain_round_trip():
    iref, base, code, units = 1.05e-6, 24.0, 13, 10.0
    i0 = 1.3 * iref * model.DAC_GAIN * (base + code) * units / model.M_UNITS
    r_element = 2 * model.thermal_voltage(45.0) / i0
    assert model.element_gain(r_element, 45.0, iref, base, code, units) == pytest.approx(1.3)


@pytest.mark.parametrize("slope", [1e-3, -2e-3])
def test_temperature_coefficient(slope):
    points = {t: 1.1 * (1 + slope * (t - 27)) for t in (0, 27, 70)}
    assert model.temperature_coefficient(points, 27) == pytest.approx(slope)


def test_temperature_coefficient_needs_the_fit_temperature():
    with pytest.raises(MeasurementError):
        model.temperature_coefficient({0: 1.0, 70: 1.1}, 27)


# TEMPERATURE DRIFT

@pytest.mark.parametrize("sign", [1, -1])
def test_offset_crossing_interpolates(sign):
    offsets = {0: -2e-3 * sign, 60: -1e-3 * sign, 70: 3e-3 * sign, 27: -2.5e-3 * sign}
    assert model.offset_crossing(offsets) == pytest.approx(62.5)


def test_offset_of_one_sign_has_no_crossing():
    assert model.offset_crossing({0: -2e-3, 27: -2.5e-3, 70: -1e-4}) is None


@pytest.mark.parametrize("offsets", [{27: 1e-3}, {0: 1e-3, 40: -1e-3, 70: 1e-3}, {0: 1e-3, 70: float("nan")}])
def test_offset_crossing_refuses_what_it_cannot_place(offsets):
    with pytest.raises(MeasurementError):
        model.offset_crossing(offsets)


def test_step_is_zero_at_the_fit_and_whole_across_the_onset():
    assert model.step(27, 27, 65, 1.0) == 0
    assert model.step(80, 27, 65, 1.0) == pytest.approx(1, abs=1e-6)
    assert model.step(0, 40, 20, 1.0) == pytest.approx(-1, abs=1e-6)
    assert model.step(65, 27, 65, 1.0) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(MeasurementError):
        model.step(30, 27, 65, 0.0)


@pytest.mark.parametrize("onset", [65.0, 12.0])
def test_drift_fit_recovers_slope_and_step(onset):
    value = lambda t: 2.3e-13 * (1 + 4e-4 * (t - 27) - 0.03 * model.step(t, 27, onset, 1.0))
    points = {t: value(t) for t in (0, 27, 70)}
    tc, jump = model.drift_fit(points, 27, onset)
    assert tc == pytest.approx(4e-4, rel=1e-6)
    assert jump == pytest.approx(-0.03, rel=1e-6)


def test_drift_fit_in_the_value_unit_crosses_zero():
    value = lambda t: 0.8e-15 + 1.2e-17 * (t - 27) - 2.2e-15 * model.step(t, 27, 65, 1.0)
    points = {t: value(t) for t in (70, 27, 0)}
    tc, jump = model.drift_fit(points, 27, 65, relative=False)
    assert tc == pytest.approx(1.2e-17, rel=1e-6)
    assert jump == pytest.approx(-2.2e-15, rel=1e-6)
    assert value(70) < 0


def test_drift_fit_without_onset_is_one_slope():
    points = {t: 1.5 * (1 + 2e-3 * (t - 27)) for t in (0, 27, 70)}
    assert model.drift_fit(points, 27) == pytest.approx((2e-3, 0.0))


def test_drift_fit_with_the_fit_at_an_end_puts_the_change_in_the_step():
    points = {0: 1.0, 70: 1.1}
    tc, jump = model.drift_fit(points, 0, 40)
    assert tc == 0
    assert jump == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("points", [{0: 1.0, 70: 1.1}, {27: 0.0, 70: 1e-15}, {27: 1.0}])
def test_drift_fit_refuses(points):
    with pytest.raises(MeasurementError):
        model.drift_fit(points, 27)


def test_offset_onsets_from_the_printed_grid():
    text = "".join(f"model_offset {t}\noffset_hi = {v_hi:e}\noffset_lo = {v_lo:e}\n"
                   for t, v_hi, v_lo in ((0, -2e-3, -2e-4), (35, -2.5e-3, 1e-4), (70, 2e-3, 7e-4)))
    onsets = modelbench.offset_onsets(modelbench.parse_sections(text))
    assert onsets["hi"] == pytest.approx(35 + 35 * 2.5 / 4.5)
    assert onsets["lo"] == pytest.approx(35 * 2 / 3)


def test_offset_onsets_need_the_ends():
    text = "model_offset 0\noffset_hi = -2e-3\noffset_lo = -2e-4\nmodel_offset 35\noffset_hi = 1e-3\noffset_lo = 1e-4\n"
    with pytest.raises(MeasurementError, match="70 C"):
        modelbench.offset_onsets(modelbench.parse_sections(text))
    with pytest.raises(MeasurementError, match="no temperature"):
        modelbench.offset_onsets(modelbench.parse_sections("model_offset warm\noffset_hi = 1\noffset_lo = 1\n"))


def test_clamp_capacitance_keeps_its_sign():
    for capacitance in (0.8e-15, -0.9e-15):
        y = 3e-15 + 2j * math.pi * GRID * capacitance
        assert modelbench.clamp_capacitance(GRID, y) == pytest.approx(capacitance, rel=1e-6)


# AMPLIFIER

def two_pole(freq, a0, fp1, fp2):
    return a0 / ((1 + 1j * freq / fp1) * (1 + 1j * freq / fp2))


def test_amplifier_fit_recovers_two_poles():
    gain = two_pole(GRID, 1.5e4, 620.0, 3e7)
    a0, fp1, fp2 = model.fit_amplifier(GRID, gain)
    assert a0 == pytest.approx(1.5e4, rel=1e-6)
    assert fp1 == pytest.approx(620.0, rel=0.01)
    assert fp2 == pytest.approx(3e7, rel=0.05)


def test_dominant_pole():
    assert model.dominant_pole(GRID, two_pole(GRID, 1.5e4, 620.0, 3e7)) == pytest.approx((1.5e4, 620.0), rel=1e-3)
    assert model.dominant_pole(GRID, two_pole(GRID, 1.5e4, 310.0, 3e7))[1] == pytest.approx(310.0, rel=1e-3)


def test_amplifier_fit_refuses_a_phase_beyond_two_poles():
    gain = two_pole(GRID, 1.5e4, 620.0, 3e6) / (1 + 1j * GRID / 3e6) ** 2
    with pytest.raises(MeasurementError, match="beyond two poles"):
        model.fit_amplifier(GRID, gain)


def test_amplifier_fit_needs_a_crossing():
    with pytest.raises(MeasurementError, match="crosses unity"):
        model.fit_amplifier(GRID[:40], two_pole(GRID[:40], 1.5e4, 620.0, 3e7))


def test_amplifier_fit_needs_gain():
    with pytest.raises(MeasurementError):
        model.fit_amplifier(GRID, two_pole(GRID, 0.5, 620.0, 3e7))


# CLAMP

@pytest.mark.parametrize("order", [1, -1])
def test_exponential_onset(order):
    ut = model.thermal_voltage(27.0)
    current = lambda v: 1e-9 * math.exp((v - 0.52) / (1.4 * ut))
    points = [(0.45, current(0.45)), (0.55, current(0.55))][::order]
    onset, slope = model.exponential_onset(*points[0], *points[1], 1e-9, 27.0)
    assert onset == pytest.approx(0.52, abs=1e-9)
    assert slope == pytest.approx(1.4, rel=1e-9)


def test_exponential_onset_refuses_a_falling_current():
    with pytest.raises(MeasurementError):
        model.exponential_onset(0.45, 2e-9, 0.55, 1e-9, 1e-9, 27.0)


def test_card_lists_every_parameter():
    text = model.card("aegchan", {"kel_hi": 1.02, "cel_hi": 2.3e-13})
    assert text.splitlines() == [".model aegchan aegpyrochannel", "+ kel_hi=1.02", "+ cel_hi=2.3e-13"]
    with pytest.raises(MeasurementError):
        model.card("aegchan", {"a0": float("nan")})


# PRINTED VALUES

def test_sections_are_read():
    text = "noise\nmodel_op\nv(vcm_o) = 7.97e-01\nmodel_clamp -0.45\ni(vin_k) = -1.3e-10\n"
    sections = modelbench.parse_sections(text)
    assert sections[("op", None)] == {"v(vcm_o)": 0.797}
    assert modelbench.need(sections, "clamp", "-0.45", ["i(vin_k)"]) == [-1.3e-10]


def test_section_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        modelbench.parse_sections("model_op\na = 1\nmodel_op\na = 2\n")


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        modelbench.parse_sections("model_op\na = 1.0e-1x\n")


def test_missing_value_fails():
    sections = modelbench.parse_sections("model_compare\nzt_hi = 1e10\n")
    with pytest.raises(MeasurementError, match="zt_lo"):
        modelbench.parse_compare("model_compare\nzt_hi = 1e10\n")
    with pytest.raises(MeasurementError, match="no section"):
        modelbench.need(sections, "op", None, ["a"])


def test_match_takes_the_magnitude_of_either_sign():
    found = modelbench.match_pct({"hi": 1.03e10, "lo": 0.96e9}, {"hi": 1e10, "lo": 1e9})
    assert found["hi"] == pytest.approx(3.0)
    assert found["lo"] == pytest.approx(4.0)


# RECORD

def synthetic_record(gain_hi=0.99, gain_lo=1.01, tau=5e-3, step=0.05):
    t = np.arange(0, 2.0 + 1e-9, 1e-4)
    chop = np.sin(2 * math.pi * 5 * t)
    idet = np.where(t < 1.0, 2.5e-12, 25e-12) * chop
    col = 0.8 - np.where(t < 1.0, gain_hi * 1e10, gain_lo * 1e9) * idet
    col = col + np.where(t >= 1.0, step * np.exp(-(t - 1.0) / tau), 0.0)
    return {"time": t, "col": col, "idet": idet}


@pytest.mark.parametrize("gain_hi, gain_lo", [(0.99, 1.01), (1.01, 0.99)])
def test_record_gains_and_settling(gain_hi, gain_lo):
    found = modelbench.record_figures(synthetic_record(gain_hi, gain_lo))
    assert found["record_gain_hi"] == pytest.approx(gain_hi, rel=1e-3)
    assert found["record_gain_lo"] == pytest.approx(gain_lo, rel=1e-3)
    swing = 2 * 25e-12 * gain_lo * 1e9
    expected = 5e-3 * math.log(0.05 * (1 - math.exp(-0.2 / 5e-3)) / (0.01 * swing))
    assert found["record_settle_ms"] == pytest.approx(1e3 * expected, abs=0.3)


def test_record_that_never_settles_fails():
    with pytest.raises(MeasurementError, match="period to the next"):
        modelbench.record_figures(synthetic_record(tau=10.0))


def test_periodic_settling_needs_two_periods():
    t = np.linspace(0, 1, 1001)
    with pytest.raises(MeasurementError, match="two periods"):
        measure.periodic_settle_time(t, np.sin(2 * math.pi * 5 * t), 0.2, 0.7, 1e-3)


def test_periodic_settling_of_a_steady_wave_is_zero():
    t = np.linspace(0, 1, 10001)
    assert measure.periodic_settle_time(t, np.sin(2 * math.pi * 5 * t), 0.2, 0.1, 1e-3) == 0.0


def test_typical_codes_are_read(tmp_path):
    path = tmp_path / "codes.sp"
    path.write_text("* title\n.param code_hi=13 code_lo=15\n")
    assert modelbench.typical_codes(path) == (13, 15)
    path.write_text("* title\n.param code_hi=13\n")
    with pytest.raises(MeasurementError):
        modelbench.typical_codes(path)


@pytest.mark.parametrize("measured", [1.001e-6, 0.999e-6])
def test_reference_current_near_ptat(measured):
    assert modelbench.reference_current(measured, 1e-6, 27) == measured


@pytest.mark.parametrize("measured", [-3.9e-16, 2e-6, 0.5e-6])
def test_reference_current_off_ptat_fails(measured):
    with pytest.raises(MeasurementError, match="iref pin"):
        modelbench.reference_current(measured, 1e-6, 27)


# TEMPERATURE TABLE

TYPICAL = [("typical", 13, 13)]


def test_points_are_read_from_ngspice():
    points = modelbench.parse_points((CASES / "model_points.log").read_text(), TYPICAL)
    assert len(points) == len(modelbench.TABLE_CELSIUS) * len(modelbench.TABLE_HZ)
    assert points[("typical", 0, 100)] == {"hi": 1.014701768e10, "lo": 9.942999521e8}
    assert points[("typical", 70, 1000)] == {"hi": 5.219982399e9, "lo": 6.161793563e8}


@pytest.mark.parametrize("change, match", [
    (("model_point typical 70 1000\nzt_hi = 5.219982399e+09\nzt_lo = 6.161793563e+08\n", ""), "lack a value"),
    (("zt_lo = 6.161793563e+08", "zt_lo = 6.16179x563e+08"), "not a number"),
    (("zt_lo = 6.161793563e+08", "zt_lo = -6.161793563e+08"), "no transimpedance"),
    (("model_point typical 60 100", "model_point typical 0 100"), "twice"),
    (("model_point typical 60 100", "model_point typical sixty 100"), "whole temperature"),
])
def test_garbled_points_fail(change, match):
    text = (CASES / "model_points.log").read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError, match=match):
        modelbench.parse_points(text.replace(change[0], change[1]), TYPICAL)


def synthetic_points(scale_hi=1.0, scale_lo=1.0):
    return {("typical", t, hz): {"hi": 1e10 * scale_hi, "lo": 1e9 * scale_lo}
            for t in modelbench.TABLE_CELSIUS for hz in modelbench.TABLE_HZ}


def test_rows_take_model_against_transistors():
    rows = modelbench.table_rows(synthetic_points(), synthetic_points(1.03, 0.99), TYPICAL)
    hi = [row for row in rows if row[2] == "hi"]
    lo = [row for row in rows if row[2] == "lo"]
    assert all(row[7] == pytest.approx(3.0) and not row[8] for row in hi)
    assert all(row[7] == pytest.approx(-1.0) and row[8] for row in lo)
    assert modelbench.table_rows(synthetic_points(), synthetic_points(0.5), TYPICAL)[0][7] == pytest.approx(-50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_by_magnitude_in_either_order(order):
    rows = [(0, 100, "hi", 13, "typical", 1e10, 1e10, -2.5, False), (70, 1000, "lo", 5, "5", 1e9, 1e9, 1.5, True)]
    assert modelbench.worst_row(rows[::order])[7] == -2.5
    with pytest.raises(MeasurementError):
        modelbench.worst_row([])


def test_table_marks_its_misses():
    rows = modelbench.table_rows(synthetic_points(), synthetic_points(1.03, 0.99), TYPICAL)
    text = modelbench.format_table(rows, "title")
    assert text.splitlines()[0] == "title"
    assert text.count("MISSED") == len(modelbench.TABLE_CELSIUS) * len(modelbench.TABLE_HZ)
    assert "worst at 70 C: +3.00 %" in text


def test_control_runs_every_case():
    text = modelbench.table_control([("typical", 13, 15), ("5", 5, 5)], "col_th", "col_tl")
    assert text.count("alterparam code_hi = 13") == 1 and text.count("alterparam code_lo = 15") == 1
    assert "echo model_point typical $celsius $hz" in text and "abs(v(col_tl))" in text
    assert "TABLE_" not in text


def test_control_needs_its_tokens(tmp_path, monkeypatch):
    deck = tmp_path / "table.sp"
    deck.write_text("foreach celsius TABLE_CELSIUS\nend\n")
    monkeypatch.setattr(modelbench, "TABLE", deck)
    with pytest.raises(MeasurementError, match="TABLE_CODE_HI"):
        modelbench.table_control(TYPICAL, "col_h", "col_l")


def test_run_header_reads_corner_and_supply(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param mismatch_factor=1\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n* fbcore, extracted by the project\n")
    assert modelbench.run_header(tmp_path) == ("tt", 1.8)


@pytest.mark.parametrize("header, cells, match", [
    ("* tt\n.param vdd=1.8\n", "* fbcore\n.subckt fbcore a b\n", "not the extracted"),
    ("* tt\n.temp 27\n", "* fbcore, extracted by the project\n", "vdd"),
    ("* tt\n.param vdd=1.8x\n", "* fbcore, extracted by the project\n", "vdd"),
    (None, "* fbcore, extracted by the project\n", "missing file"),
])
def test_run_header_refuses(tmp_path, header, cells, match):
    if header is not None:
        (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(MeasurementError, match=match):
        modelbench.run_header(tmp_path)


def test_temperature_command_fails_without_a_run(tmp_path, capsys):
    assert modelbench.main(["--temperature", str(tmp_path)]) == 1
    assert "missing file" in capsys.readouterr().err
