from pathlib import Path

import pytest

from aegpyro import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


def run(capsys, drc="drc_clean.rpt", route="route_clean.log", antenna="antenna_clean.log", **corners):
    corners = corners or {"slow": "timing_slow.log", "fast": "timing_fast.log"}
    status = flowreport.main([str(CASES / drc), str(CASES / route), str(CASES / antenna)]
                             + [f"{corner}={CASES / log}" for corner, log in corners.items()])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


# KNOWN ANSWERS

def test_clean_route(capsys):
    status, figures, notes = run(capsys)
    assert status == 0
    assert figures == {"route_violations": 0, "setup_slack_ns": 18309.1523, "hold_slack_ns": 0.2126}
    assert "slow: setup 18309.1523 ns, hold 0.5540 ns" in notes
    assert "fast: setup 18310.1172 ns, hold 0.2126 ns" in notes
    assert "cells with signal pins: 107" in notes


def test_drc_and_antenna_add_up(capsys):
    status, figures, notes = run(capsys, drc="drc_three.rpt", route="route_dirty.log", antenna="antenna_two.log")
    assert status == 0
    assert figures["route_violations"] == 5
    assert "3 DRC violations, 2 antenna nets (3 pins)" in notes


def test_drc_count():
    assert flowreport.drc_count((CASES / "drc_three.rpt").read_text()) == 3
    assert flowreport.drc_count("") == 0


def test_last_counts_win():
    log = (CASES / "route_dirty.log").read_text()
    assert flowreport.route_log_violations(log) == 3
    assert flowreport.antenna_violations(log) == (2, 3)


# WORST OF TWO CORNERS

def test_worst_in_either_order(capsys):
    _, forward, _ = run(capsys, slow="timing_slow.log", fast="timing_fast.log")
    _, backward, _ = run(capsys, fast="timing_fast.log", slow="timing_slow.log")
    assert forward == backward
    assert forward["setup_slack_ns"] == 18309.1523
    assert forward["hold_slack_ns"] == 0.2126


def test_worst_unequal_both_ways():
    assert flowreport.worst({"slow": -1.5, "fast": 2.0}) == -1.5
    assert flowreport.worst({"slow": 2.0, "fast": -1.5}) == -1.5


def test_negative_hold(capsys):
    status, figures, _ = run(capsys, slow="timing_slow.log", fast="timing_fast_hold_miss.log")
    assert status == 0
    assert figures["hold_slack_ns"] == -0.0312
    assert figures["setup_slack_ns"] == 18309.1523


# MISSING OR GARBLED

@pytest.mark.parametrize("case", [
    {"drc": "drc_missing.rpt"},
    {"antenna": "antenna_missing.log"},
    {"drc": "drc_garbled.rpt"},
    {"drc": "drc_truncated.rpt"},
    {"drc": "drc_three.rpt"},
    {"route": "route_unfinished.log"},
    {"antenna": "antenna_two.log"},
    {"slow": "timing_slow.log", "fast": "timing_missing.log"},
    {"slow": "timing_truncated.log", "fast": "timing_fast.log"},
    {"slow": "timing_slow.log", "fast": "timing_unconstrained.log"},
    {"slow": "timing_other_netlist.log", "fast": "timing_fast.log"},
])
def test_fails(capsys, case):
    status, figures, notes = run(capsys, **case)
    assert status == 1
    assert figures == {}
    assert notes.startswith("flowreport: ")
