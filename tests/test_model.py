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


@pytest.mark.parametrize("slope", [1.2e-17, -1.6e-6])
def test_temperature_coefficient_in_the_value_unit_crosses_zero(slope):
    points = {t: 0.3 * slope * 27 + slope * (t - 27) for t in (70, 27, 0)}
    assert model.temperature_coefficient(points, 27, relative=False) == pytest.approx(slope)
    assert model.temperature_coefficient(points, 70, relative=False) == pytest.approx(slope)


@pytest.mark.parametrize("points", [{0: 1.0, 70: 1.1}, {27: 0.0, 70: 1e-15}, {27: 1.0}, {27: 1.0, 70: float("nan")}])
def test_temperature_coefficient_refuses(points):
    with pytest.raises(MeasurementError):
        model.temperature_coefficient(points, 27)


# JUNCTION LEAKAGE

@pytest.mark.parametrize("celsius, others", [(27, (0, 70)), (0, (27, 70)), (70, (0, 27))])
def test_leakage_fit_recovers_base_and_exponential(celsius, others):
    current = lambda t: 6.2e-15 + 3.6e-15 * math.exp(0.113 * (t - celsius))
    points = {t: current(t) for t in (celsius, *others)}
    base, leak, rate = model.leakage_fit(points, celsius)
    assert base == pytest.approx(6.2e-15, rel=1e-6)
    assert leak == pytest.approx(3.6e-15, rel=1e-6)
    assert rate == pytest.approx(0.113, rel=1e-6)


def test_leakage_fit_tells_a_doubled_rate():
    points = {t: 6.2e-15 + 3.6e-15 * math.exp(0.226 * (t - 27)) for t in (0, 27, 70)}
    assert model.leakage_fit(points, 27)[2] == pytest.approx(0.226, rel=1e-6)


@pytest.mark.parametrize("points", [
    {0: 6e-15, 27: 1e-14},
    {0: 6e-15, 27: 1e-14, 70: 1e-14},
    {0: 4.7e-13, 27: 1e-14, 70: 6e-15},
    {0: 0.0, 27: 2e-14, 70: 3e-14},
    {0: 6e-15, 27: 1e-14, 70: float("inf")},
    {0: 6e-15, 35: 1e-14, 70: 4.7e-13},
])
def test_leakage_fit_refuses(points):
    with pytest.raises(MeasurementError):
        model.leakage_fit(points, 27)


def test_held_blocks_split_conductance_and_leakage():
    g_hi, g_lo, leak_core, leak_clamp, leak_ota = 8.4e-11, 8.4e-10, 4e-15, 3e-15, 1e-15
    held = modelbench.HELD
    currents = [g_hi * held - leak_core, -g_hi * held - leak_core, g_lo * held - 2 * leak_core,
                -g_lo * held - 2 * leak_core, 1e-17 - leak_clamp, -1e-17 - leak_clamp, -leak_ota]
    conductance, leakage = modelbench.held_blocks(currents)
    assert conductance == pytest.approx({"hi": g_hi, "lo": g_lo}, rel=1e-9)
    assert leakage["hi"] == pytest.approx(leak_core + leak_clamp + leak_ota, rel=1e-9)
    assert leakage["lo"] == pytest.approx(2 * leak_core + leak_clamp + leak_ota, rel=1e-9)


def test_held_blocks_with_swapped_copies_fail():
    held = modelbench.HELD
    currents = [-8.4e-11 * held, 8.4e-11 * held, 8.4e-10 * held, -8.4e-10 * held, 0.0, 0.0, 0.0]
    with pytest.raises(MeasurementError, match="hi network"):
        modelbench.held_blocks(currents)


@pytest.mark.parametrize("celsius, others", [(27, [0, 70]), (0, [27, 70]), (70, [0, 27]), (50, [0, 27])])
def test_other_temperatures(celsius, others):
    assert modelbench.other_celsius(celsius) == others


def test_block_responses_at_either_sign():
    vectors = {}
    for letter, c_element in (("p", 2.3e-13), ("n", 2.2e-13)):
        vectors[f"y_h{letter}"] = model.ladder_admittance(GRID, 2e9, c_element, 2e-14)
        vectors[f"y_l{letter}"] = model.ladder_admittance(GRID, 2e8, 10 * c_element, 5e-14)
    vectors["y_kp"] = 3e-15 + 2j * math.pi * GRID * -0.3e-15
    vectors["y_kn"] = 3e-15 + 2j * math.pi * GRID * 0.8e-15
    networks, clamp = modelbench.block_responses(GRID, vectors)
    assert networks["hi"]["plus"][1] == pytest.approx(2.3e-13, rel=0.01)
    assert networks["hi"]["minus"][1] == pytest.approx(2.2e-13, rel=0.01)
    assert networks["lo"]["plus"][1] == pytest.approx(2.3e-12, rel=0.01)
    assert clamp == pytest.approx({"plus": -0.3e-15, "minus": 0.8e-15}, rel=1e-6)


def test_clamp_capacitance_keeps_its_sign():
    for capacitance in (0.8e-15, -0.9e-15):
        y = 3e-15 + 2j * math.pi * GRID * capacitance
        assert modelbench.clamp_capacitance(GRID, y) == pytest.approx(capacitance, rel=1e-6)


# OFFSET SWEEP

def offset_text(step_at=0, order=1, values=None):
    lines = []
    for microvolts in modelbench.OFFSET_MICROVOLTS:
        taken = 1.0 if microvolts * order > step_at * order else 0.0
        hi = 1.0e-14 + 0.07e-14 * taken
        lo = 1.2e-13 + 0.07e-13 * (microvolts > 0)
        clamp = 1.05e-15 - 1.5e-15 * (microvolts >= 0)
        lines += [f"model_offset {microvolts}u", f"c_hi = {hi:e}", f"c_lo = {lo:e}", f"c_clamp = {clamp:e}"]
    return "\n".join(lines) + "\n"


def test_offset_fractions_place_each_step():
    rows = dict(modelbench.offset_fractions(modelbench.parse_sections(offset_text(step_at=-15))))
    assert rows[-20]["hi"] == 0 and rows[-10]["hi"] == pytest.approx(1)
    assert rows[0]["lo"] == 0 and rows[5]["lo"] == pytest.approx(1)
    assert rows[-5]["clamp"] == 0 and rows[0]["clamp"] == pytest.approx(1)


def test_offset_fractions_of_a_falling_step_still_run_from_0_to_1():
    rows = dict(modelbench.offset_fractions(modelbench.parse_sections(offset_text(step_at=15, order=-1))))
    assert rows[-40]["hi"] == 0 and rows[10]["hi"] == 0 and rows[20]["hi"] == pytest.approx(1)


def test_offset_fractions_refuse_a_missing_or_flat_sweep():
    text = offset_text()
    with pytest.raises(MeasurementError, match="no section"):
        modelbench.offset_fractions(modelbench.parse_sections(text.replace("model_offset 40u", "model_offset 45u")))
    flat = "".join(f"model_offset {uv}u\nc_hi = 1e-14\nc_lo = 1e-13\nc_clamp = 1e-15\n" for uv in modelbench.OFFSET_MICROVOLTS)
    with pytest.raises(MeasurementError, match="no step"):
        modelbench.offset_fractions(modelbench.parse_sections(flat))


def test_offset_table_sets_the_card_beside_the_transistors():
    rows = modelbench.offset_fractions(modelbench.parse_sections(offset_text()))
    text = modelbench.format_offsets(rows, 5e-6)
    assert "vsign = 5 uV" in text
    line = next(line for line in text.splitlines() if line.startswith("5 "))
    assert line.split()[-1] == f"{0.5 * (1 + math.tanh(1.0)):.2f}"


def test_card_value(tmp_path):
    card = tmp_path / "card.sp"
    card.write_text(".model aegchan aegpyrochannel\n+ vsign=5e-06\n+ vsign_other=1\n")
    assert modelbench.card_value(card, "vsign") == 5e-6
    card.write_text(".model aegchan aegpyrochannel\n+ vsign=5e-0x6\n")
    with pytest.raises(MeasurementError, match="no vsign"):
        modelbench.card_value(card, "vsign")


def test_offset_deck_holds_the_blocks_and_sweeps():
    text = modelbench.offset_deck("header.spice", "cells.spice")
    assert f"held={modelbench.HELD:g}" in text and "HELD" not in text and "OFFSET_STEPS" not in text
    assert text.count(".control") == 1 and "foreach offset -40u -30u" in text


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


def test_reference_is_read():
    assert modelbench.parse_reference("model_reference\nzt_hi = 9.97e9\nzt_lo = 9.94e8\n") == {"hi": 9.97e9, "lo": 9.94e8}
    with pytest.raises(MeasurementError):
        modelbench.parse_reference("model_reference\nzt_hi = 9.97e9\nzt_lo = -9.94e8\n")


def test_blocks_deck_sets_its_temperatures_and_offset():
    text = modelbench.blocks_deck("header.spice", "cells.spice", 13, 15, 0.0)
    assert "foreach celsius 27 70" in text and "option temp=0" in text
    assert "alterparam fit_hi = 21" in text and "alterparam fit_lo = 23" in text
    assert f"held={modelbench.HELD:g}" in text
    assert not any(token in text for token in ("ALT_", "OTHER_CELSIUS", "FIT_CELSIUS", "=HELD"))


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

TYPICAL = [("typical", 13, 13, "10g")]
POINT_0_100 = (1.009172673e10, 1.003176460e9)
POINT_70_1000 = (7.827372577e9, 7.247752429e8, "7.827372577e+09", "7.247752429e+08")


def test_cases_cover_every_shunt_typical_first():
    cases = modelbench.table_cases(13, 15)
    assert cases[0] == ("typical", 13, 15, "1g")
    assert [case[3] for case in cases] == ["1g"] * 3 + ["10g"] * 3
    assert ("28", 28, 28, "10g") in cases


def test_points_are_read_from_ngspice():
    points = modelbench.parse_points((CASES / "model_points.log").read_text(), TYPICAL)
    assert len(points) == len(modelbench.TABLE_CELSIUS) * len(modelbench.TABLE_HZ)
    assert points[("typical", "10g", 0, 100)] == {"hi": POINT_0_100[0], "lo": POINT_0_100[1]}
    assert points[("typical", "10g", 70, 1000)] == {"hi": POINT_70_1000[0], "lo": POINT_70_1000[1]}


@pytest.mark.parametrize("change, match", [
    ((f"model_point typical 10g 70 1000\nzt_hi = {POINT_70_1000[2]}\nzt_lo = {POINT_70_1000[3]}\n", ""), "lack a value"),
    ((f"zt_lo = {POINT_70_1000[3]}", f"zt_lo = {POINT_70_1000[3].replace('.', 'x', 1)}"), "not a number"),
    ((f"zt_lo = {POINT_70_1000[3]}", f"zt_lo = -{POINT_70_1000[3]}"), "no transimpedance"),
    (("model_point typical 10g 60 100", "model_point typical 10g 0 100"), "twice"),
    (("model_point typical 10g 60 100", "model_point typical 10g sixty 100"), "whole temperature"),
    (("model_point typical 10g 60 100", "model_point typical 1g 60 100"), "lack a value"),
])
def test_garbled_points_fail(change, match):
    text = (CASES / "model_points.log").read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError, match=match):
        modelbench.parse_points(text.replace(change[0], change[1]), TYPICAL)


def synthetic_points(scale_hi=1.0, scale_lo=1.0, shunt="10g"):
    return {("typical", shunt, t, hz): {"hi": 1e10 * scale_hi, "lo": 1e9 * scale_lo}
            for t in modelbench.TABLE_CELSIUS for hz in modelbench.TABLE_HZ}


def test_rows_take_model_against_transistors():
    rows = modelbench.table_rows(synthetic_points(), synthetic_points(1.03, 0.99), TYPICAL)
    hi = [row for row in rows if row[3] == "hi"]
    lo = [row for row in rows if row[3] == "lo"]
    assert all(row[0] == "10g" for row in rows)
    assert all(row[8] == pytest.approx(3.0) and not row[9] for row in hi)
    assert all(row[8] == pytest.approx(-1.0) and row[9] for row in lo)
    assert modelbench.table_rows(synthetic_points(), synthetic_points(0.5), TYPICAL)[0][8] == pytest.approx(-50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_by_magnitude_in_either_order(order):
    rows = [("1g", 0, 100, "hi", 13, "typical", 1e10, 1e10, -2.5, False),
            ("10g", 70, 1000, "lo", 5, "5", 1e9, 1e9, 1.5, True)]
    assert modelbench.worst_row(rows[::order])[8] == -2.5
    with pytest.raises(MeasurementError):
        modelbench.worst_row([])


def test_table_marks_its_misses_and_the_worst_of_each_shunt():
    cases = [("typical", 13, 13, "1g"), ("typical", 13, 13, "10g")]
    transistors = {**synthetic_points(shunt="1g"), **synthetic_points(shunt="10g")}
    modelled = {**synthetic_points(1.03, 0.99, shunt="1g"), **synthetic_points(1.005, 0.97, shunt="10g")}
    text = modelbench.format_table(modelbench.table_rows(transistors, modelled, cases), "title")
    assert text.splitlines()[0] == "title"
    assert text.count("MISSED") == 2 * len(modelbench.TABLE_CELSIUS) * len(modelbench.TABLE_HZ)
    assert "worst at 1g, 70 C: +3.00 %" in text and "worst at 10g, 70 C: -3.00 % at 100 Hz, lo" in text
    assert "worst at 1g: +3.00 % at 0 C, 100 Hz, hi, code 13; 10 of 20 points miss the aim" in text
    assert "worst at 10g: -3.00 % at 0 C, 100 Hz, lo, code 13; 10 of 20 points miss the aim" in text


def test_control_runs_every_case():
    text = modelbench.table_control([("typical", 13, 15, "1g"), ("5", 5, 5, "10g")], "col_th", "col_tl")
    assert text.count("alterparam code_hi = 13") == 1 and text.count("alterparam code_lo = 15") == 1
    assert text.count("alterparam shunt = 10g") == 1 and text.count("alterparam shunt = 1g") == 1
    assert "echo model_point typical 1g $celsius $hz" in text and "abs(v(col_tl))" in text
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
