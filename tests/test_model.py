import math

import numpy as np
import pytest

from aegpyro import MeasurementError, measure, model, modelbench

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


# AMPLIFIER

def two_pole(freq, a0, fp1, fp2):
    return a0 / ((1 + 1j * freq / fp1) * (1 + 1j * freq / fp2))


def test_amplifier_fit_recovers_two_poles():
    gain = two_pole(GRID, 1.5e4, 620.0, 3e7)
    a0, fp1, fp2 = model.fit_amplifier(GRID, gain)
    assert a0 == pytest.approx(1.5e4, rel=1e-6)
    assert fp1 == pytest.approx(620.0, rel=0.01)
    assert fp2 == pytest.approx(3e7, rel=0.05)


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
