import pytest

from aegpyro import MeasurementError, review


def test_figures_keep_their_step():
    text = "Circuit: x\nstep hi=1\nresistance_gohm = 1.2e+01\ncf_ff = 1.5e+01\nstep hi=0\nresistance_gohm = 1.2e+00\n"
    assert review.figures(text, "deck") == [
        ("hi=1", "resistance_gohm", 12.0), ("hi=1", "cf_ff", 15.0), ("hi=0", "resistance_gohm", 1.2)]


def test_figures_with_dotted_names():
    text = "onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf  = 3.4e-04\n"
    assert review.figures(text, "deck") == [("", "onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf", 3.4e-4)]


@pytest.mark.parametrize("text", [
    "Error: no such vector as v(x)\nvalue = 1.0\n",
    "value = 1.0\nERROR: fatal error in ngspice, exit(1)\n",
    "No. of Data Rows : 1\nngspice-45 done\n",
])
def test_failed_or_empty_runs_fail(text):
    with pytest.raises(MeasurementError):
        review.figures(text, "deck")


def test_figure_names_that_start_with_error_are_kept():
    assert review.figures("error_pct = 2.5e-01\n", "deck") == [("", "error_pct", 0.25)]


def test_trim_summary_reads_every_sample(tmp_path, monkeypatch):
    folder = tmp_path / "build/signoff/x/spec/trim"
    names = ("code_hi", "code_lo", "pretrim_hi_pct", "pretrim_lo_pct", "err_hi_pct", "err_lo_pct", "span_exhausted")
    for sample, code in ((2, 9), (10, 21)):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text("".join(f"{name} = {code if name.startswith('code') else 1.5}\n" for name in names))
    monkeypatch.setattr(review, "ROOT", tmp_path)
    lines = review.trim_summary()
    assert [line.split()[:2] for line in lines[1:]] == [["2", "9"], ["10", "21"]]


def test_trim_summary_fails_on_a_missing_figure(tmp_path, monkeypatch):
    run = tmp_path / "build/signoff/x/spec/trim/tt_sample_1"
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text("code_hi = 16\n")
    monkeypatch.setattr(review, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="code_lo"):
        review.trim_summary()


def test_trim_summary_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(review, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        review.trim_summary()


@pytest.mark.parametrize("text", [
    "gain = 8.4e-01,0.0e+00\n",
    "doAnalyses: TRAN:  Timestep too small\ngain = 1.0\n",
    "op simulation(s) aborted\ngain = 1.0\n",
])
def test_garbled_or_aborted_runs_fail(text):
    with pytest.raises(MeasurementError):
        review.figures(text, "deck")


def test_failure_quotes_the_first_error_line():
    with pytest.raises(MeasurementError, match=r"ngspice failed: Error: RHS \"v\(x\)\" invalid\n"):
        review.failure('Note: fine\nError: RHS "v(x)" invalid\nError: later\n', "deck")


@pytest.mark.parametrize("corner, files, absent", [
    ("ss_cold", ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high__lin"), "nom"),
    ("ff_hot_low_supply", ("parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "res_low__cap_low.spice"), "high"),
    ("ss_cold_passives_low", ("parameters_fet_ss", "parameters_res_low", "corners/ss/specialized_cells"), "high"),
    ("sf", ("parameters_fet_sf", "parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"), "low"),
])
def test_header_takes_the_process_and_passive_corner(corner, files, absent):
    text = review.header(corner, "deck")
    for name in files:
        assert name in text
    assert absent not in text
    process, vdd, temp, _ = review.CORNERS[corner]
    assert f".temp {temp}\n" in text and f".param vdd={vdd}\n" in text


def test_every_crossing_has_a_corner():
    assert set(review.CROSSINGS) <= set(review.CORNERS)
    assert review.CORNERS["ff_hot_low_supply"][:3] == ("ff", 1.62, 70)
    assert review.CORNERS["ff_cold"][:3] == ("ff", 1.98, 0)


@pytest.mark.parametrize("value, bound, verdict", [
    (0.59, (0.6, 1.6), "missed"), (0.6, (0.6, 1.6), "met"), (1.61, (0.6, 1.6), "missed"),
    (49.9, (50, None), "missed"), (88.0, (50, None), "met"),
    (0.51, (None, 0.5), "missed"), (0.14, (None, 0.5), "met"),
])
def test_judge(value, bound, verdict):
    assert review.judge(value, bound) == verdict


DECKS = (review.Deck("amp", "amp.sp", bounds={"pm_deg": (50, None)}), review.Deck("bias", "bias.sp"))


def table(results):
    return review.crossing_table(DECKS, ("cold", "hot"), results)


def test_table_marks_each_bounded_figure():
    lines, failures = table({
        ("amp", "cold"): [("", "pm_deg", 62.0), ("", "ugf_hz", 9e6)],
        ("amp", "hot"): [("", "pm_deg", 41.5), ("", "ugf_hz", 1.2e7)],
        ("bias", "cold"): [("x=1", "ratio", 0.1)],
        ("bias", "hot"): [("x=1", "ratio", 0.11)]})
    rows = {line.split()[2]: line.split()[3:] for line in lines[1:4]}
    assert rows["pm_deg"] == ["at", "least", "50", "62", "met", "41.5", "missed"]
    assert rows["ugf_hz"] == ["9e+06", "1.2e+07"]
    assert rows["ratio"] == ["0.1", "0.11"]
    assert "  amp pm_deg at hot: 41.5 (at least 50)" in lines
    assert "Failed runs: none" in lines and failures == []


@pytest.mark.parametrize("broken", ["cold", "hot"])
def test_table_fails_a_figure_missing_at_one_crossing(broken):
    results = {("amp", crossing): [("", "pm_deg", 60.0), ("", "ugf_hz", 9e6)] for crossing in ("cold", "hot")}
    results["amp", broken] = [("", "pm_deg", 60.0)]
    results.update({("bias", crossing): [("", "ratio", 0.1)] for crossing in ("cold", "hot")})
    lines, failures = table(results)
    assert failures == [f"amp at {broken}: ugf_hz not printed"]
    assert "failed" in next(line for line in lines if " ugf_hz " in line)


def test_table_writes_a_failed_run_with_its_reason():
    error = MeasurementError("amp at hot: ngspice failed: Error: no such vector\nlong tail")
    lines, failures = table({
        ("amp", "cold"): [("", "pm_deg", 60.0)], ("amp", "hot"): error,
        ("bias", "cold"): [("", "ratio", 0.1)], ("bias", "hot"): [("", "ratio", 0.1)]})
    assert failures == ["amp at hot: ngspice failed: Error: no such vector"]
    row = next(line for line in lines if " pm_deg " in line).split()
    assert row[-1] == "failed" and row[-3:-1] == ["60", "met"]


def test_table_keeps_a_bounded_figure_that_no_run_printed():
    error = MeasurementError("no figures printed")
    lines, failures = table({("amp", "cold"): error, ("amp", "hot"): error,
                             ("bias", "cold"): [("", "ratio", 0.1)], ("bias", "hot"): [("", "ratio", 0.1)]})
    row = next(line for line in lines if " pm_deg " in line).split()
    assert row[-2:] == ["failed", "failed"]
    assert failures == ["amp at cold: no figures printed", "amp at hot: no figures printed"]


def test_run_sets_the_corner(tmp_path):
    deck = tmp_path / "corner.sp"
    deck.write_text("* corner\nv1 a 0 {vdd}\nr1 a 0 1k\nb1 t 0 v=temper\n.control\nop\nlet supply_v = v(a)\n"
                    "print supply_v\nlet celsius = v(t)\nprint celsius\nquit\n.endc\n.end\n")
    for corner in ("ss_hot", "ff_cold"):
        found = {figure: value for _, figure, value in review.run(deck, corner)}
        assert found == pytest.approx({"supply_v": review.CORNERS[corner][1], "celsius": review.CORNERS[corner][2]})


def test_run_measures_written_files_and_fails_without_them(tmp_path):
    deck = tmp_path / "writes.sp"
    deck.write_text("* writes\nv1 a 0 1\n.control\necho \"level = 2.5\" > level.txt\nquit\n.endc\n.end\n")
    assert review.run(deck, "tt", lambda folder: {"level": float((folder / "level.txt").read_text().split()[-1])}) \
        == [("", "level", 2.5)]

    def missing(folder):
        raise MeasurementError(f"{folder}/other.dat: missing file")
    with pytest.raises(MeasurementError, match=r"writes at tt: other.dat: missing file"):
        review.run(deck, "tt", missing)


def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasurementError, match="no deck"):
        review.run(tmp_path / "absent.sp", "tt")


def test_measurement_finds_the_post_bench():
    from aegpyro import post
    assert review.measurement("loop") is post.loop
    with pytest.raises(MeasurementError, match="no bench"):
        review.measurement("nonexistent")


# EXTRACTED CORE

def test_blocks_include_takes_the_extracted_core(tmp_path):
    extracted = tmp_path / "fbcore.spice"
    extracted.write_text(".subckt fbcore\n.ends\n")
    body = "xsup vdd 0 supply\n.include benches/blocks.sp\n.end\n"
    text = review.with_extracted_core(body, extracted)
    assert f".include {extracted}" in text
    assert ".include ip/fbcore.sp" not in text
    assert ".include ip/ota.sp" in text
    assert review.uses_core(body)


def test_direct_core_include_is_replaced(tmp_path):
    extracted = tmp_path / "fbcore.spice"
    extracted.write_text("")
    body = ".include ip/prcell.sp\n.include ip/fbcore.sp\nxcore in out fbcore\n"
    lines = review.with_extracted_core(body, extracted).splitlines()
    assert lines == [".include ip/prcell.sp", f".include {extracted}", "xcore in out fbcore"]


def test_deck_without_the_core_is_unchanged(tmp_path):
    body = ".include ip/trimdac.sp\nxdac iref trimdac\n"
    assert review.with_extracted_core(body, tmp_path / "absent.spice") == body
    assert not review.uses_core(body)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(MeasurementError):
        review.with_extracted_core(".include ip/fbcore.sp\n", tmp_path / "absent.spice")


def test_replica_op_keeps_the_schematic_core():
    assert not review.extracted_core("benches/review/replica_op.sp")
    assert review.extracted_core("benches/review/fbnet_cf.sp")
    assert not review.extracted_core("benches/review/trimdac_dc.sp")


def test_largest_flicker_keeps_totals_and_big_parts_in_order():
    rows = [("", "onoise_total", 1.0), ("", "inoise_total", 2.0),
            ("", "onoise_total.m.xsmall.1overf", 0.005), ("", "onoise_total.m.xa.1overf", 0.2),
            ("", "onoise_total.m.xb.1overf", 0.5), ("", "inoise_total.m.xa.1overf", 0.01),
            ("", "onoise_total.m.xa.thermal", 0.9)]
    kept = review.largest_flicker(rows)
    assert [figure for _, figure, _ in kept] == ["onoise_total", "inoise_total", "onoise_total.m.xb.1overf",
                                                 "onoise_total.m.xa.1overf"]
    with pytest.raises(MeasurementError):
        review.largest_flicker([("", "onoise_total.m.xa.1overf", 0.2)])
