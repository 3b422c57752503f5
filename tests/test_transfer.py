import math

import numpy as np
import pytest

from aegpyro import MeasurementError, post, transfer

RF = 1e10
GAIN = 0.84
VCM = 0.8


def sweep(sign, saturation, offset=-3e-3, loss=None, top=6.0, unit=2e-12, step=0.005):
    """One side of the transfer out = VCM + offset - RF * saturation * tanh(I / saturation)."""
    current = sign * unit * np.sinh(np.arange(0, top + step / 2, step))
    out = VCM + offset - RF * saturation * np.tanh(current / saturation)
    vin = np.full(current.size, VCM)
    if loss is not None:
        vin = VCM + sign * np.clip(abs(current) - loss, 0, None) * 1e9
    return {"idet": current, "col": 0.1 + GAIN * out, "out": out, "vin": vin, "vref": np.full(current.size, VCM)}


def write_range(write_data, folder, name, down, up):
    for side, vectors in (("down", down), ("up", up)):
        write_data(folder / f"swing_{name}_{side}.dat", "v-sweep", np.arange(vectors["idet"].size), vectors)


def expected(saturation, sign):
    swings = {}
    for level in (90, 10):
        x = math.acosh(1 / math.sqrt(level / 100))
        swings[level] = -sign * 1e3 * RF * saturation * math.tanh(x)
    edge = 0.1 / (RF * saturation)
    return swings, 100 * edge ** 2


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("down_saturation, up_saturation", [(15e-12, 25e-12), (25e-12, 15e-12)])
def test_swing(folder, write_data, capsys, down_saturation, up_saturation):
    write_range(write_data, folder, "hi", sweep(+1, down_saturation, loss=40e-12),
                sweep(-1, up_saturation, loss=60e-12))
    write_range(write_data, folder, "lo", sweep(+1, 20e-12, offset=2e-3), sweep(-1, 20e-12, offset=2e-3))
    assert post.main(["swing"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}

    assert figures["zt_hi_ratio"] == pytest.approx(GAIN, rel=1e-4)
    assert figures["offset_out_hi_mv"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["offset_col_hi_mv"] == pytest.approx(-3.0 * GAIN, rel=1e-3)
    assert figures["offset_out_lo_mv"] == pytest.approx(2.0, abs=1e-9)
    for side, saturation, sign in (("down", down_saturation, +1), ("up", up_saturation, -1)):
        swings, _ = expected(saturation, sign)
        for level in (90, 10):
            assert figures[f"swing_{level}_hi_{side}_mv"] == pytest.approx(swings[level], rel=2e-3)
    worst = max(expected(down_saturation, 1)[1], expected(up_saturation, -1)[1])
    assert figures["slope_dev_hi_pct"] == pytest.approx(worst, rel=2e-2)
    assert figures["loss_hi_down_pa"] == pytest.approx(50.0, rel=1e-3)
    assert figures["loss_hi_up_pa"] == pytest.approx(-70.0, rel=1e-3)
    assert figures["held_lo_down_pa"] == pytest.approx(2 * math.sinh(6.0), rel=1e-9)
    assert "loss_lo_down_pa" not in figures


def test_swapped_sweeps_fail(folder, write_data, capsys):
    write_range(write_data, folder, "hi", sweep(-1, 15e-12), sweep(+1, 15e-12))
    assert post.main(["swing"]) == 1
    assert "swing_hi_down.dat: detector current does not grow steadily into IN" in capsys.readouterr().err


def test_sweep_too_short_fails(folder, write_data, capsys):
    write_range(write_data, folder, "hi", sweep(+1, 15e-12, top=1.0), sweep(-1, 15e-12))
    assert post.main(["swing"]) == 1
    assert "swing_hi_down.dat: OUT swings only" in capsys.readouterr().err


def test_sweeps_from_different_starts_fail(folder, write_data, capsys):
    write_range(write_data, folder, "hi", sweep(+1, 15e-12), sweep(-1, 15e-12, offset=-1e-3))
    assert post.main(["swing"]) == 1
    assert "do not share a start" in capsys.readouterr().err


def test_missing_vector_fails(folder, write_data, capsys):
    down = sweep(+1, 15e-12)
    del down["vin"]
    write_range(write_data, folder, "hi", down, sweep(-1, 15e-12))
    assert post.main(["swing"]) == 1
    assert "no vector 'vin'" in capsys.readouterr().err


def test_non_inverting_slope_fails():
    down, up = sweep(+1, 15e-12), sweep(-1, 15e-12)
    for vectors in (down, up):
        vectors["col"] = 2 * 0.8 - vectors["col"]
    with pytest.raises(MeasurementError, match="the channel inverts"):
        transfer.figures(("down", down), ("up", up), "hi", RF)


# MISMATCH SUMMARY

def test_summary(tmp_path):
    for sample, (offset, loss) in enumerate([(-2.0, 16.0), (5.5, 13.0), (-7.5, 21.0)], start=1):
        run = tmp_path / "spec" / "swing" / f"ss_cold_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("ngspice-45 done\n")
        (run / "post.log").write_text(f"offset_out_hi_mv = {offset}\nloss_hi_down_pa = {loss}\n")
    for sample, text in ((4, "post swing: swing_hi_down.dat: missing file\n"), (5, None)):
        failed = tmp_path / "spec" / "swing" / f"ss_cold_sample_{sample}"
        failed.mkdir()
        (failed / "run.log").write_text("timestep too small\n")
        if text:
            (failed / "post.log").write_text(text)
    lines = transfer.summary(tmp_path)
    table = {line.split()[0]: line.split()[1:] for line in lines[1:3]}
    assert [float(value) for value in table["offset_out_hi_mv"]] == [-7.5, -7.5, 5.5, 13.0]
    assert [float(value) for value in table["loss_hi_down_pa"]] == [13.0, 13.0, 21.0, 8.0]
    assert lines[-2] == "ss_cold_sample_4  failed: post swing: swing_hi_down.dat: missing file"
    assert lines[-1] == "ss_cold_sample_5  failed: no post.log, the simulation did not finish"
    assert lines[-5].startswith("ss_cold_sample_1  -2")


def test_summary_without_runs_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run folder with a run.log"):
        transfer.summary(tmp_path)


def test_summary_of_failed_runs_fails(tmp_path):
    run = tmp_path / "spec" / "swing" / "ss_cold_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("timestep too small\n")
    with pytest.raises(MeasurementError, match="no run gave a figure"):
        transfer.summary(tmp_path)
