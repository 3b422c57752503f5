import pytest

from aegpyro import MeasurementError
from aegpyro.netlist import main, merge

HEADER = "* core, extracted\n.subckt core a b g vdd vss\n"
UNIT = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_device():
    text = HEADER + "".join(f"X{k} a g vss vss {UNIT}\n" for k in range(3)) + "C0 a vss 1e-15\n.ends core\n"
    merged = merge(text)
    (device,) = devices(merged)
    assert device[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "m=3" in device and "mult=3" in device
    assert "ad=0.29" in device and "as=0.145" in device
    assert "C0 a vss 1e-15" in merged.splitlines()
    assert merged.splitlines()[-1] == ".ends core"


def test_swapped_drain_and_source_merge_and_keep_junction_sums():
    text = HEADER + f"X0 a g vss vss {UNIT}\n" + "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=4\n"
    (device,) = devices(merge(text))
    assert "m=2" in device
    drain = device[1]
    junction = dict(field.split("=") for field in device[6:])
    # the drain side of both units had 0.29, whichever way round they were written
    assert float(junction["ad" if drain == "a" else "as"]) == pytest.approx(0.29)
    assert float(junction["as" if drain == "a" else "ad"]) == pytest.approx(0.145)


@pytest.mark.parametrize("other", [
    "X1 b g vss vss " + UNIT,
    "X1 a vdd vss vss " + UNIT,
    "X1 a g vss vss " + UNIT.replace("l=4", "l=2"),
    "X1 a g vss vss " + UNIT.replace("nfet_01v8", "nfet_01v8_lvt"),
])
def test_units_that_differ_stay_apart(other):
    merged = merge(HEADER + f"X0 a g vss vss {UNIT}\n{other}\n.ends core\n")
    assert len(devices(merged)) == 2
    assert "m=" not in merged


def test_capacitors_and_mims_are_kept_in_order():
    text = HEADER + "X0 a b sky130_fd_pr__cap_mim_m3_1 l=13 w=7\nX1 a b sky130_fd_pr__cap_mim_m3_1 l=13 w=7\n.ends core\n"
    assert merge(text) == text.split("\n", 1)[0] + "\n" + text.split("\n", 1)[1]


@pytest.mark.parametrize("text, message", [
    (HEADER + "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=x ps=1.29 w=1 l=4\n", "not a number"),
    (HEADER + "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 ps=1.29 w=1 l=4\n", "no as"),
    (HEADER + "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.29 w=1 l=4 m=2\n", "already"),
    (HEADER + "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd\n", "garbled"),
    (HEADER + "X0 a g vss vss " + UNIT + "\n+ extra=1\n", "continuation"),
    (f"X0 a g vss vss {UNIT}\n", "no .subckt"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        merge(text)


def test_command_line(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text(HEADER + "".join(f"X{k} a g vss vss {UNIT}\n" for k in range(2)) + ".ends core\n")
    target = tmp_path / "out" / "merged.spice"
    assert main([str(source), str(target)]) == 0
    assert target.read_text().startswith("* Written by python3 -m aegpyro.netlist")
    assert main([str(tmp_path / "absent.spice"), str(target)]) == 1
    assert "missing file" in capsys.readouterr().err
    assert main([str(source)]) == 2
