import shutil
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from aegpyro import MeasurementError
from aegpyro import logicbench
from aegpyro.logicbench import (EDGE, PERIOD, Stimulus, check_record, controller_text, parse_random,
                                parse_reset, read_raw, read_record, reset_test, random_sweep, sequence)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"
FAULTS = Path(__file__).parent / "faults"
VDD = 1.8
DELAY = 20e-9  # pins follow a clock or reset edge after this
RAMP = 1e-9


# HAND-WRITTEN WAVES
# A case is a list of lines: slots rst_n clock range trim_hi trim_lo : sel_hi sel_lo code boost col.
# Inputs move a quarter period before the line's first slot. The pins follow the line's first
# rising edge, or at once where rst_n is low or the clock is stopped; x is a pin between levels.

def parse_case(path):
    expect, lines = Counter(), []
    for text in Path(path).read_text().splitlines():
        if text.startswith("# expect"):
            expect.update({name: int(count) for name, count in
                           (item.split("=") for item in text.split()[2:] if item != "none")})
            continue
        text = text.split("#")[0].strip()
        if text:
            inputs, outputs = text.split(":")
            lines.append((inputs.split(), outputs.split()))
    return expect, lines


def pin_levels(lines):
    stimulus = Stimulus()
    changes = {}

    def change(pin, when, value):
        changes.setdefault(pin, []).append((when, value))

    for inputs, outputs in lines:
        slots, rst_n, clock, range_pin, trim_hi, trim_lo = (int(value) for value in inputs)
        now = 0.0 if not stimulus.slots else stimulus.now()
        for pin, value in (("rst_n", rst_n), ("range", range_pin)):
            change(pin, now, VDD * value)
        for bit in range(5):
            change(f"trim_hi{bit}", now, VDD * ((trim_hi >> bit) & 1))
            change(f"trim_lo{bit}", now, VDD * ((trim_lo >> bit) & 1))
        follow = now + DELAY if (rst_n == 0 or clock == 0 or now == 0.0) else (len(stimulus.slots) + 1) * PERIOD + DELAY
        sel_hi, sel_lo, code, boost, col = outputs
        levels = {"sel_hi": sel_hi, "sel_lo": sel_lo, "boost": boost}
        for bit in range(5):
            levels[f"code{bit}"] = "x" if code == "x" else str((int(code) >> bit) & 1)
        for pin, value in levels.items():
            change(pin, follow, VDD / 2 if value == "x" else VDD * int(value))
        change("col", follow, float(col))
        stimulus.run(slots, clock=bool(clock))
    return stimulus, changes


def case_record(path):
    stimulus, changes = pin_levels(parse_case(path)[1])
    stop = stimulus.stop()
    waves = {"clk": [(time, VDD * level) for time, level in stimulus.clock_points()]}
    for pin, steps in changes.items():
        points = [(0.0, steps[0][1])]
        for when, value in steps[1:]:
            points += [(when, points[-1][1]), (when + RAMP, value)]
        waves[pin] = points
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in waves.values()] + [[stop]]))
    record = {"time": grid}
    for pin, points in waves.items():
        times, values = zip(*points)
        record[pin] = np.interp(grid, times, values)
    record["vdd"] = np.full(grid.size, VDD)
    return record


def write_case(path, folder, write_data):
    record = case_record(path)
    return write_data(Path(folder) / f"{Path(path).stem}.dat", "time", record["time"],
                      {name: record[name] for name in logicbench.VECTORS})


def counts(violations):
    return Counter(violation.kind for violation in violations)


# CHECKS ON HAND-WRITTEN WAVES

@pytest.mark.parametrize("name", ["clean", "overlap", "code", "boost", "range", "both_low", "unknown", "col",
                                  "settle"])
def test_case_gives_its_violations(name, tmp_path, write_data):
    expect, _ = parse_case(CASES / f"{name}.txt")
    violations, checks = check_record(read_record(write_case(CASES / f"{name}.txt", tmp_path, write_data)))
    assert counts(violations) == expect, [violation.line() for violation in violations]
    assert checks > 250


def test_violation_times_and_edges(tmp_path, write_data):
    violations, _ = check_record(read_record(write_case(CASES / "overlap.txt", tmp_path, write_data)))
    edges = [int(violation.detail.split("edge ")[1].rstrip(")")) for violation in violations]
    assert edges == [257, 833]
    release = 3.75 * PERIOD
    for violation, edge in zip(violations, edges):
        # sampled at the falling edge after the rising edge of its clock
        assert violation.time == pytest.approx(release + (edge - 0.25) * PERIOD + EDGE / 2, abs=50e-9)


def test_swapped_selects_are_caught_everywhere(tmp_path, write_data):
    record = read_record(write_case(CASES / "clean.txt", tmp_path, write_data))
    record["sel_hi"], record["sel_lo"] = record["sel_lo"].copy(), record["sel_hi"].copy()
    found = counts(check_record(record)[0])
    assert found["settle"] >= 2 and found["col"] >= 1


def test_code_bit_order_is_read_lsb_first(tmp_path, write_data):
    record = read_record(write_case(CASES / "clean.txt", tmp_path, write_data))
    record["code0"], record["code4"] = record["code4"].copy(), record["code0"].copy()
    assert counts(check_record(record)[0])["settle"] >= 1


def test_trims_between_levels_fail(tmp_path, write_data):
    record = read_record(write_case(CASES / "clean.txt", tmp_path, write_data))
    record["trim_lo2"] = np.full(record["time"].size, VDD / 2)
    with pytest.raises(MeasurementError, match="trim input"):
        check_record(record)


def test_reset_never_asserted_fails(tmp_path, write_data):
    record = read_record(write_case(CASES / "clean.txt", tmp_path, write_data))
    record["rst_n"] = np.full(record["time"].size, VDD)
    with pytest.raises(MeasurementError, match="never asserted"):
        check_record(record)


def test_missing_vector_fails(tmp_path, write_data):
    record = case_record(CASES / "clean.txt")
    path = write_data(tmp_path / "short.dat", "time", record["time"],
                      {name: record[name] for name in logicbench.VECTORS if name != "boost"})
    with pytest.raises(MeasurementError, match="boost"):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_record(tmp_path / "logic.raw")


# BINARY RAW FILES

def test_raw_from_ngspice(run_deck):
    folder = run_deck("raw_rc.sp", (CASES / "raw_rc.sp").read_text())
    record = read_raw(folder / "rc.raw", expect=("in", "out"))
    assert list(record) == ["time", "in", "out"]
    assert record["time"][-1] == pytest.approx(30e-6, rel=1e-9)
    late = (record["time"] > 5e-6) & (record["time"] < 6e-6)
    charged = 1 - np.exp(-(record["time"][late] - 1.001e-6) / 1e-6)
    np.testing.assert_allclose(record["out"][late], charged, atol=3e-3)


def raw_text(names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def test_raw_layout(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_text(["time", "v(col)", "i(v1)"], [[0, 0.5, 1], [1e-6, 0.6, 2]]))
    record = read_raw(path, expect=("col",))
    assert record["col"].tolist() == [0.5, 0.6] and record["i(v1)"].tolist() == [1, 2]


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "data bytes"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "no binary section"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: 3"), "data bytes"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex"),
    (lambda data: data.replace(b"\t1\tv(col)", b"\t7\tv(col)"), "garbled variable"),
])
def test_damaged_raw_fails(tmp_path, damage, message):
    path = tmp_path / "a.raw"
    path.write_bytes(damage(raw_text(["time", "v(col)"], [[0, 0.5], [1e-6, 0.6]])))
    with pytest.raises(MeasurementError, match=message):
        read_raw(path, expect=("col",))


def test_raw_time_must_increase(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_text(["time", "v(col)"], [[1e-6, 0.5], [1e-6, 0.6]]))
    with pytest.raises(MeasurementError, match="does not increase"):
        read_raw(path, expect=("col",))


def test_raw_missing_vector(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_text(["time", "v(col)"], [[0, 0.5], [1e-6, 0.6]]))
    with pytest.raises(MeasurementError, match="no vector 'clk'"):
        read_raw(path)


# STIMULUS AND DECK

def test_clock_has_an_edge_a_running_slot():
    stimulus = Stimulus()
    stimulus.run(3, clock=False)
    stimulus.run(5)
    rising = [time for (time, level), (_, before) in zip(stimulus.clock_points()[1:], stimulus.clock_points())
              if level == 1 and before == 0]
    assert rising == pytest.approx([(index + 1) * PERIOD + EDGE for index in range(3, 8)])


def test_pin_without_start_level_fails():
    stimulus = Stimulus()
    stimulus.run(4)
    stimulus.set("range", 1)
    with pytest.raises(MeasurementError, match="range"):
        stimulus.pin_points("range")


def test_sequence_covers_the_plan():
    stimulus = sequence()
    releases = [time for time, level in stimulus.levels["rst_n"] if level == 1]
    assert len(releases) == 3 and not all(stimulus.slots)
    pairs = {tuple(sum(dict(stimulus.levels[f"trim_{name}{bit}"]).get(time, 0) << bit for bit in range(5))
                   for name in ("hi", "lo"))
             for time in {time for time, _ in stimulus.levels["trim_hi0"]}}
    assert len(pairs) == 3 and all(hi != lo for hi, lo in pairs)


def test_controller_points_at_the_compiled_design(tmp_path):
    text = controller_text(ROOT, "chanctl_cosim.vvp")
    assert 'sim_args=["./chanctl_cosim.vvp"]' in text and "$ROOT" not in text
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "chanctl.sp").write_text(text)
    with pytest.raises(MeasurementError, match="compiled controller"):
        controller_text(tmp_path, "chanctl_cosim.vvp")


# ICARUS LOGS

RANDOM_LOG = """violation 12.500 us overlap, edge 257: networks not switched make-before-break with the overlap
clocks = 400
checks = 410
failures = 1
chanctl_tb done
"""


def test_random_log():
    found, figures = parse_random(RANDOM_LOG, "icarus seed 1")
    assert figures == {"clocks": 400, "checks": 410, "failures": 1}
    assert len(found) == 1
    assert found[0].time == pytest.approx(12.5e-6, rel=1e-12)
    assert (found[0].kind, found[0].source) == ("overlap", "icarus seed 1")
    assert found[0].detail == "edge 257: networks not switched make-before-break with the overlap"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("chanctl_tb done\n", ""), "did not finish"),
    (lambda text: text.replace("failures = 1", "failures = 2"), "2 counted"),
    (lambda text: text.replace("checks = 410\n", ""), "no checks"),
    (lambda text: text.replace("violation 12.500 us", "violation twelve us"), "garbled"),
    (lambda text: text.replace("checks = 410", "checks = 12"), "checks in"),
    (lambda text: text + "clocks = 400\n", "twice"),
])
def test_damaged_random_log_fails(damage, message):
    with pytest.raises(MeasurementError, match=message):
        parse_random(damage(RANDOM_LOG), "icarus seed 1")


def test_reset_log():
    assert parse_reset("reset_checks = 9\nunknown_outputs = 3\nchanctl_reset_tb done\n") == \
        {"reset_checks": 9, "unknown_outputs": 3}
    with pytest.raises(MeasurementError, match="did not finish"):
        parse_reset("reset_checks = 9\nunknown_outputs = 0\n")
    with pytest.raises(MeasurementError, match="no unknown_outputs"):
        parse_reset("reset_checks = 9\nchanctl_reset_tb done\n")
    with pytest.raises(MeasurementError, match="no checks"):
        parse_reset("reset_checks = 0\nunknown_outputs = 0\nchanctl_reset_tb done\n")


# ICARUS BENCHES ON THE RTL

def patched_tree(folder, patch=None):
    for name in ("rtl", "benches"):
        shutil.copytree(ROOT / name, folder / name)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder


def test_random_sweep_passes_on_the_rtl(tmp_path):
    assert random_sweep(tmp_path, seeds=(1,), steps=150) == []


def test_overlap_fault_is_caught(tmp_path):
    tree = patched_tree(tmp_path / "tree", "chanctl_overlap_dropped.patch")
    found = counts(random_sweep(tmp_path, seeds=(1,), steps=150, root=tree))
    assert found["overlap"] >= 10


def test_reset_test_on_the_rtl(tmp_path):
    assert reset_test(tmp_path)["unknown_outputs"] == 0


def test_reset_fault_is_counted(tmp_path):
    tree = patched_tree(tmp_path / "tree", "chanctl_sel_hi_unreset.patch")
    assert reset_test(tmp_path, root=tree)["unknown_outputs"] > 0


def test_reset_test_that_cannot_compile_fails(tmp_path):
    tree = patched_tree(tmp_path / "tree")
    (tree / "benches" / "chanctl_reset_tb.sv").write_text("module broken(\n")
    with pytest.raises(MeasurementError, match="iverilog"):
        reset_test(tmp_path, root=tree)
