from pathlib import Path

import pytest

from aegpyro import MeasurementError
from aegpyro import trimbench
from aegpyro.trimbench import (CELSIUS, CODES, check_log, compose, figures, format_figures, parse_points, parse_summary,
                               ptat_amps, typical_text, worst_over_temperature)

FLAGS = {"hi": 1, "lo": 0}
CASES = Path(__file__).parent / "cases"


def falling(name, code, celsius, centre=12.4, drift=0.0):
    # higher code gives lower zt, and nominal falls between two codes at centre
    nominal = trimbench.NOMINAL[name]
    return nominal * 0.985 ** (code - centre) * (1 + drift * (celsius - 27))


def sweep_text(value=falling, skip=(), replace=None):
    lines = ["Note: Compatibility modes selected: hs a", ""]
    for name in ("hi", "lo"):
        for code in CODES:
            lines += ["Reset re-loads circuit * trim", "Circuit: * trim", ""]
            for celsius in CELSIUS:
                key = (name, code, celsius)
                if key in skip:
                    continue
                lines += [f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000",
                          "No. of Data Rows : 1",
                          f"trim_point {FLAGS[name]} {code} {celsius}",
                          f"zt = {value(*key):.12e}",
                          f"iptat = {ptat_amps(celsius):.12e}",
                          ""]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace, 1)
    return text


# LOG PARSING

def test_known_text_gives_known_table():
    table = parse_points(sweep_text())
    assert len(table) == 2 * len(CODES) * len(CELSIUS)
    for key, zt in table.items():
        assert zt == float(f"{falling(*key):.12e}")


def test_changed_point_lands_in_its_place():
    text = sweep_text(value=lambda name, code, celsius: 1.25e9 if (name, code, celsius) == ("lo", 7, 70)
                      else falling(name, code, celsius))
    assert parse_points(text)["lo", 7, 70] == 1.25e9


@pytest.mark.parametrize("replace, message", [
    (("zt = 1.", "zt = 1.2e+1O "), "not a number"),
    (("zt = 1.", "zt = nan #"), "not a number"),
    ((f"zt = {falling('hi', 0, 0):.12e}", "zt = 1e999"), "out of range"),
    (("zt = 1.", "zt = -1."), "has zt"),
    (("zt = ", "zt = \n#"), "'' is not a number"),
    (("\nzt = 1.", "\nnote = 1."), "lacks zt"),
    (("\niptat = ", "\nsomething = "), "lacks iptat"),
    (("iptat = 9.1", "iptat = 1.0"), "temperature did not take effect"),
    (("trim_point 1 3 27", "trim_point 2 3 27"), "garbled"),
    (("trim_point 1 3 27", "trim_point 1 x 27"), "garbled"),
    (("trim_point 1 3 27", "trim_point 1 3 0"), "twice"),
    (("trim_point 1 3 27", "trim_point 1 32 27"), "unexpected point"),
])
def test_garbled_value_fails(replace, message):
    with pytest.raises(MeasurementError, match=message):
        parse_points(sweep_text(replace=replace))


def test_missing_point_fails():
    with pytest.raises(MeasurementError, match="1 of 192 points missing"):
        parse_points(sweep_text(skip={("lo", 31, 70)}))
    with pytest.raises(MeasurementError, match="192 of 192 points missing"):
        parse_points("Error: no such vector v(col)\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(col)",
    "Warning: singular matrix:  check node xchan.out\n\nac simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Too few parameters for subcircuit type \"replica\" (instance: xxchan.xcore.xrep)",
])
def test_simulator_failures_are_caught(line):
    with pytest.raises(MeasurementError, match="ngspice reported"):
        check_log(sweep_text() + line + "\n")


def test_clean_log_passes():
    check_log(sweep_text() + "Warning: redefinition of .subckt well_pwdnw, ignored\n"
              "Note: Starting dynamic gmin stepping\n")


# FIGURES

@pytest.mark.parametrize("order", [CELSIUS, tuple(reversed(CELSIUS))], ids=["cold first", "hot first"])
def test_worst_over_temperature(order):
    nominal = 1e10
    cold_worst = {0: 1.04e10, 27: 1.001e10, 70: 0.97e10}
    hot_worst = {0: 1.02e10, 27: 0.999e10, 70: 0.95e10}
    celsius, error = worst_over_temperature({key: cold_worst[key] for key in order}, nominal)
    assert celsius == 0
    assert error == pytest.approx(4.0)
    celsius, error = worst_over_temperature({key: hot_worst[key] for key in order}, nominal)
    assert celsius == 70
    assert error == pytest.approx(-5.0)


def test_figures_of_a_falling_table():
    table = parse_points(sweep_text(value=lambda name, code, celsius: falling(name, code, celsius, drift=-1e-3)))
    asked = []

    def measure(key):
        asked.append(key)
        return table[key]

    found = figures(measure)
    assert list(found) == ["err_hi_pct", "err_lo_pct", "pretrim_hi_pct", "pretrim_lo_pct",
                           "code_hi", "code_lo", "span_exhausted", "points"]
    assert len(asked) == len(set(asked)) == found["points"] <= 2 * (8 + 1 + 2)
    assert {key[2] for key in asked if key[1] != 12} == {27}
    assert found["code_hi"] == found["code_lo"] == 12
    at_trim = 0.985 ** -0.4
    assert found["err_hi_pct"] == pytest.approx(100 * (1 - at_trim * 0.957), rel=1e-9)
    assert found["pretrim_lo_pct"] == pytest.approx(100 * (0.985 ** 3.6 - 1), rel=1e-9)
    assert found["span_exhausted"] == 0
    assert format_figures(found).splitlines()[4:7] == ["code_hi = 12", "code_lo = 12", "span_exhausted = 0"]


def test_figures_flag_an_exhausted_span():
    table = parse_points(sweep_text(value=lambda name, code, celsius: falling(name, code, celsius,
                                                                              centre=40 if name == "lo" else 12.4)))
    found = figures(lambda key: table[key])
    assert (found["code_hi"], found["code_lo"], found["span_exhausted"]) == (12, 31, 1)


# DECK

def test_deck_includes_the_supplied_files_first(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("* body\nr1 a 0 1\n")
    text = compose("/run/header.spice", "/run/cells.spice", template=template, root="/project")
    lines = text.splitlines()
    assert lines[0].startswith("* trim at ")
    assert lines[1:4] == ['.include "/run/header.spice"', '.include "/run/cells.spice"',
                          '.include "/project/ip/channel.sp"']
    assert lines[-3:] == ["* body", "r1 a 0 1", ".end"]


# TYPICAL CODES

def test_typical_codes_file_text():
    assert typical_text(16, 9) == ("* Written by aegpyro.trimbench --typical; do not edit.\n"
                                   ".param code_hi=16 code_lo=9\n")
    for wrong in (32, -1, 3.0):
        with pytest.raises(MeasurementError, match="outside"):
            typical_text(wrong, 5)


SUMMARY = """trim tt: err_hi_pct=0.41235, err_lo_pct=0.8812, pretrim_hi_pct=-3.25, \
pretrim_lo_pct=2.1, code_hi=14, code_lo=19, span_exhausted=0
Not a sign-off. Schematic of prcell, replica, trimdac, ota, ibias and 1 more; runs in build/signoff/aegpyrochannel.sim.trim/spec
"""


def test_summary_of_the_nominal_run():
    assert parse_summary(SUMMARY) == (14, 19, False)
    with pytest.raises(MeasurementError, match="whole number for code_lo"):
        parse_summary(SUMMARY.replace("code_lo=19", "code_lo=18..19"))
    with pytest.raises(MeasurementError, match="found 0"):
        parse_summary(SUMMARY.replace("trim tt:", "trim tt mismatch:"))
    with pytest.raises(MeasurementError, match="whole number for code_hi"):
        parse_summary(SUMMARY.replace("code_hi=14", "code_hi=none"))


# SESSION

def test_session_measures_known_points(tmp_path):
    deck = tmp_path / "trim.sp"
    deck.write_text((CASES / "trim_session.sp").read_text() + ".end\n")
    session = trimbench.Session(tmp_path, deck)
    try:
        assert session.measure(("hi", 16, 27)) == pytest.approx(1e10, rel=1e-9)
        assert session.measure(("hi", 16, 70)) == pytest.approx(1e10, rel=1e-9)
        assert session.measure(("lo", 8, 0)) == pytest.approx(1e9 * 40 / 32, rel=1e-9)
        assert session.measure(("hi", 31, 27)) == pytest.approx(1e10 * 40 / 55, rel=1e-9)
    finally:
        session.close()


def test_session_failure_is_caught(tmp_path):
    deck = tmp_path / "trim.sp"
    deck.write_text((CASES / "trim_session.sp").read_text().replace("idet 0 col", "idet 0 nothere") + ".end\n")
    session = trimbench.Session(tmp_path, deck)
    try:
        with pytest.raises(MeasurementError):
            session.measure(("hi", 16, 27))
    finally:
        session.close()


def test_point_commands_reset_only_for_a_new_circuit():
    first = trimbench.point_commands(("lo", 5, 27))
    assert first[:3] == ["alterparam hi=0", "alterparam code=5", "reset"]
    assert "option temp=27" in first
    again = trimbench.point_commands(("lo", 5, 70), same_circuit=True)
    assert "reset" not in again and "option temp=70" in again
