import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from aegpyro import MeasurementError, measure, model, wrdata
from aegpyro.measure import value_at
from aegpyro.trimbench import check_log, ptat_amps

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model_blocks.sp"
COMPARE = ROOT / "benches" / "model_ac.sp"
RECORD = ROOT / "benches" / "model_record.sp"
RECORD_SOURCES = ("benches/fixture.sp", "benches/typical_codes.sp", "benches/logic.sp", "ip/chanctl.sp")
COSIM = ROOT / "build" / "chanctl.vvp"
TYPICAL = ROOT / "benches" / "typical_codes.sp"
OSDI = ROOT / "build" / "model" / "aegpyrochannel.osdi"
CARD_TT = ROOT / "benches" / "model_tt.sp"
SOURCES = ("ip/channel.sp", "benches/fixture.sp", "benches/typical_codes.sp", "benches/model_transistors.sp")
CODE_STEP = 8
REFERENCE_TOLERANCE = 0.01
CELSIUS_ENDS = (0, 70)
STEP_WIDTH = 1.0  # K, the model's tstep_width
NOMINAL = {"hi": 1e10, "lo": 1e9}
CARD_TITLE = "* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit."
TABLE = ROOT / "benches" / "model_temperature.sp"
CHANNELS = ROOT / "benches" / "model_channels.sp"
# 50 and 60 C lie between the temperatures that the card is fitted at, where the transistors step
TABLE_CELSIUS = (0, 27, 50, 60, 70)
TABLE_HZ = (100, 1000)
TABLE_CODES = (5, 28)
TABLE_AIM_PCT = 2.0

SECTION = re.compile(r"^\s*model_(\w+)(?:\s+(\S+))?\s*$")
VALUE = re.compile(r"^\s*([\w().@\[\]#]+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
CODES = re.compile(r"^\s*\.param\s+code_hi\s*=\s*(\d+)\s+code_lo\s*=\s*(\d+)\s*$", re.MULTILINE)


# DECKS

def typical_codes(path=TYPICAL):
    match = CODES.search(Path(path).read_text())
    if not match:
        raise MeasurementError(f"{path}: no line .param code_hi=N code_lo=N")
    return int(match[1]), int(match[2])


def blocks_deck(header, netlist, code_hi, code_lo, root=ROOT):
    lines = [f"* model blocks at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in SOURCES]
    text = BLOCKS.read_text()
    for token, code in (("ALT_HI", code_hi + CODE_STEP), ("ALT_LO", code_lo + CODE_STEP),
                        ("FIT_HI", code_hi), ("FIT_LO", code_lo)):
        if token not in text:
            raise MeasurementError(f"{BLOCKS}: no {token} to set")
        text = text.replace(token, str(code))
    return "\n".join(lines) + "\n\n" + text + ".end\n"


def compare_deck(card_path, celsius, vdd, code_hi, code_lo, osdi=OSDI, root=ROOT):
    lines = ["* model against the channel at 100 Hz", f".temp {celsius:g}", f".param vdd={vdd:g}",
             f".param code_hi={code_hi} code_lo={code_lo}",
             f'.include "{Path(root) / "benches" / "fixture.sp"}"', f'.include "{card_path}"']
    text = COMPARE.read_text().replace("$OSDI", str(osdi)).replace("$ROOT", str(root))
    return "\n".join(lines) + "\n\n" + text + ".end\n"


def record_deck(header, netlist, card_path, osdi=OSDI, root=ROOT):
    lines = ["* two-second chopped-lamp record on the channel model",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{card_path}"']
    for source in RECORD_SOURCES:
        text = (Path(root) / source).read_text()
        if source == "ip/chanctl.sp":
            if "$ROOT/" not in text:
                raise MeasurementError(f"{source}: no $ROOT path to the compiled controller")
            text = text.replace("$ROOT/", f"{root}/")
        lines.append(text)
    return "\n".join(lines) + "\n\n" + RECORD.read_text().replace("$OSDI", str(osdi)) + ".end\n"


def run(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasurementError(f"ngspice did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    check_log(done.stdout + done.stderr, str(log))
    return done.stdout


# PRINTED VALUES

def parse_sections(text):
    """{(section, argument): {name: value}} from `echo model_NAME [ARG]` lines and the prints after them."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = (match[1], match[2])
            if current in sections:
                raise MeasurementError(f"section model_{current[0]} {current[1] or ''} printed twice")
            sections[current] = {}
            continue
        found = VALUE.match(line)
        if found and current is not None:
            if not NUMBER.fullmatch(found[2]):
                raise MeasurementError(f"model_{current[0]}: {found[1]} = {found[2]!r} is not a number")
            value = float(found[2])
            if not math.isfinite(value):
                raise MeasurementError(f"model_{current[0]}: {found[1]} is out of range")
            sections[current][found[1].lower()] = value
    return sections


def need(sections, section, argument, names):
    key = (section, argument)
    if key not in sections:
        raise MeasurementError(f"no section model_{section} {argument or ''}".strip())
    values = sections[key]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"model_{section} lacks {', '.join(missing)}")
    return [values[name] for name in names]


# FIT

def fit(sections, ac, ends_ac, celsius, code_hi, code_lo):
    """Model parameters from the block runs, and the channel's transimpedance at 100 Hz.

    ac holds the blocks' responses at celsius, ends_ac those at each of CELSIUS_ENDS.
    """
    freq = ac["frequency"]
    vcm, vinn, vbin, vcol, viref, iref_hi, iref_lo = need(
        sections, "op", None,
        ["v(vcm_o)", "v(inn_o)", "v(out_b)", "v(col_b)", "v(iref_h)", "i(viref_h)", "i(viref_l)"])
    irefs = {name: reference_current(value, ptat_amps(celsius), celsius)
             for name, value in (("hi", iref_hi), ("lo", iref_lo))}
    found = {"tfit": celsius, "riref": viref / iref_hi}

    # ENDS OF THE TEMPERATURE RANGE
    ends = {}
    for end in CELSIUS_ENDS:
        hi, lo, iptat, end_hi, end_lo = need(sections, "temp", str(end), ["g_hi", "g_lo", "iptat", "i(viref_h)", "i(viref_l)"])
        if abs(iptat / ptat_amps(end) - 1) > 1e-6:
            raise MeasurementError(f"reference current {iptat:g} A at {end} C, so the temperature did not take effect")
        if end not in ends_ac:
            raise MeasurementError(f"no block responses at {end} C")
        end_freq = ends_ac[end]["frequency"]
        ends[end] = {"hi": hi, "lo": lo, "iref": {name: reference_current(value, iptat, end)
                                                  for name, value in (("hi", end_hi), ("lo", end_lo))},
                     "network": {name: model.fit_network(end_freq, ends_ac[end][f"y_{name}"]) for name in ("hi", "lo")},
                     "amplifier": model.dominant_pole(end_freq, ends_ac[end]["a_ota"]),
                     "cclamp": clamp_capacitance(end_freq, ends_ac[end]["y_clamp"])}

    # the clamp is held at the hi range's offset, so it steps with the hi network
    onsets = offset_onsets(sections)
    found["tstep_width"] = STEP_WIDTH
    for name in ("hi", "lo"):
        if onsets[name] is not None:
            found[f"tstep_{name}"] = onsets[name]

    def drift(name, at_fit, at_end, relative=True):
        points = {end: at_end(values) for end, values in ends.items()}
        points[celsius] = at_fit
        return model.drift_fit(points, celsius, onsets[name], STEP_WIDTH, relative)

    # NETWORKS
    codes = {"hi": code_hi, "lo": code_lo}
    alt = dict(zip(("hi", "lo"), need(sections, "alt_code", None, ["g_hi", "g_lo"])))
    bases = {}
    networks = {}
    for name, vector in (("hi", "y_hi"), ("lo", "y_lo")):
        networks[name] = model.fit_network(freq, ac[vector])
        bases[name] = model.dac_base(codes[name], ac[vector][0].real, codes[name] + CODE_STEP, alt[name])
    base = 0.5 * (bases["hi"] + bases["lo"])
    found["dac_base"] = base

    for name in ("hi", "lo"):
        r_element, c_element, c_joint = networks[name]
        kel = model.element_gain(r_element, celsius, irefs[name], base, codes[name], model.UNITS[name])
        points = {celsius: kel}
        for end, values in ends.items():
            points[end] = model.element_gain((1.0 / values[name] - 1.0 / model.GSW_ON) / model.ELEMENTS, end,
                                             values["iref"][name], base, codes[name], model.UNITS[name])
        found[f"kel_{name}"] = kel
        found[f"kel_tc_{name}"] = model.temperature_coefficient(points, celsius)
        found[f"cel_{name}"] = c_element
        found[f"cel_tc_{name}"], found[f"cel_step_{name}"] = drift(
            name, c_element, lambda values: values["network"][name][1])
        found[f"cj_{name}"] = c_joint
        found[f"cj_tc_{name}"], found[f"cj_step_{name}"] = drift(
            name, c_joint, lambda values: values["network"][name][2])

    # AMPLIFIER
    a0, fp1, fp2 = model.fit_amplifier(freq, ac["a_ota"])
    for key, value, index in (("a0", a0, 0), ("fp1", fp1, 1)):
        points = {end: values["amplifier"][index] for end, values in ends.items()}
        points[celsius] = value
        found[key] = value
        found[f"{key}_tc"] = model.temperature_coefficient(points, celsius)
    found.update(fp2=fp2, vos=vinn - vcm)
    found["cin"] = abs(model_value(freq, ac["y_in"]).imag) / (2 * math.pi * 100.0)

    # COLUMN BUFFER
    gain = model_value(freq, ac["g_buf"]).real
    if not 0.5 < gain < 1.0:
        raise MeasurementError(f"column buffer gain {gain:g} at 100 Hz is no follower's")
    found["gbuf"] = gain
    found["vbuf"] = vcol - gain * vbin

    # CLAMP
    rest = need(sections, "clamp", "0", ["i(vin_k)"])[0]
    down = [(-shift, -(need(sections, "clamp", str(shift), ["i(vin_k)"])[0] - rest)) for shift in (-0.45, -0.55)]
    up = [(shift, need(sections, "clamp", str(shift), ["i(vin_k)"])[0] - rest) for shift in (0.55, 0.65)]
    found["von_down"], found["n_down"] = model.exponential_onset(*down[0], *down[1], 1e-9, celsius)
    found["von_up"], found["n_up"] = model.exponential_onset(*up[0], *up[1], 1e-9, celsius)
    found["cclamp"] = clamp_capacitance(freq, ac["y_clamp"])
    found["cclamp_tc"], found["cclamp_step"] = drift(
        "hi", found["cclamp"], lambda values: values["cclamp"], relative=False)

    channel = {name: abs(model_value(freq, ac[f"zt_{name}"])) for name in ("hi", "lo")}
    return found, channel


def offset_onsets(sections):
    """{"hi": celsius, "lo": celsius} where each range's out - in changes sign, None for no change."""
    grid = {}
    for (section, argument), values in sections.items():
        if section != "offset":
            continue
        try:
            celsius = float(argument)
        except (TypeError, ValueError):
            raise MeasurementError(f"model_offset {argument!r} is no temperature") from None
        grid[celsius] = need(sections, "offset", argument, ["offset_hi", "offset_lo"])
    ends = [end for end in CELSIUS_ENDS if float(end) not in grid]
    if ends:
        raise MeasurementError(f"no channel offset at {ends[0]} C")
    return {name: model.offset_crossing({celsius: values[index] for celsius, values in grid.items()})
            for index, name in enumerate(("hi", "lo"))}


def clamp_capacitance(freq, admittance):
    """Capacitance from out to in of the clamp at 100 Hz, from the current into in per volt at out.

    The kit's transistors make it negative at some offsets, so its sign is kept.
    """
    return model_value(freq, admittance).imag / (2 * math.pi * 100.0)


def reference_current(measured, ptat, celsius):
    """The current into the bias block's iref pin, which must be the fixture's PTAT source to within
    REFERENCE_TOLERANCE (its 1 GOhm leak adds about 0.1 %)."""
    if not abs(measured / ptat - 1.0) <= REFERENCE_TOLERANCE:
        raise MeasurementError(f"current into the iref pin {measured:g} A at {celsius:g} C, the PTAT source gives {ptat:g} A")
    return measured


def model_value(freq, vector):
    return value_at(freq, vector, 100.0, log=True)


def read_ac(path, names=("y_hi", "y_lo", "a_ota", "y_in", "g_buf", "y_clamp", "zt_hi", "zt_lo")):
    return wrdata.read(path, scale="frequency", expect={name: complex for name in names})


def read_ends(folder):
    """{celsius: vectors} of the block runs at each of CELSIUS_ENDS."""
    return {end: read_ac(Path(folder) / f"model_ac_{end}.dat", ("y_hi", "y_lo", "a_ota", "y_clamp"))
            for end in CELSIUS_ENDS}


# COMPARISON

def parse_compare(text):
    values = need(parse_sections(text), "compare", None, ["zt_hi", "zt_lo"])
    for value in values:
        if not value > 0:
            raise MeasurementError(f"model transimpedance {value:g} is not positive")
    return dict(zip(("hi", "lo"), values))


def match_pct(model_zt, channel_zt):
    return {name: 100.0 * abs(model_zt[name] / channel_zt[name] - 1.0) for name in ("hi", "lo")}


# RECORD

CHOP_HZ = 5.0
CHANGE_S = 1.0
WINDOW_PERIODS = 4
SETTLE_BAND = 0.01  # of the lo range's peak-to-peak output


def record_figures(data):
    """Gain at the chop frequency in each range, and settling after the change to lo."""
    t, col, idet = data["time"], data["col"], data["idet"]
    found = {}
    for name, end in (("hi", CHANGE_S), ("lo", t[-1])):
        start = end - WINDOW_PERIODS / CHOP_HZ
        output = measure.fourier_amplitude(t, col, CHOP_HZ, start, WINDOW_PERIODS)
        current = measure.fourier_amplitude(t, idet, CHOP_HZ, start, WINDOW_PERIODS)
        if not current > 0:
            raise MeasurementError(f"no detector current at {CHOP_HZ:g} Hz in the {name} window")
        found[f"record_gain_{name}"] = output / (current * NOMINAL[name])
    tail = t >= t[-1] - 1.0 / CHOP_HZ
    swing = float(col[tail].max() - col[tail].min())
    if not swing > 0:
        raise MeasurementError("the lo range's output does not move in the last period")
    settle = measure.periodic_settle_time(t, col, 1.0 / CHOP_HZ, CHANGE_S, SETTLE_BAND * swing)
    found["record_settle_ms"] = 1e3 * settle
    return found


def read_record(path):
    return wrdata.read(path, scale="time", expect={name: float for name in ("col", "idet", "sel_hi", "sel_lo", "boost")})


def simulate(folder, header, netlist, celsius, vdd):
    folder = Path(folder)
    for path in (header, netlist, BLOCKS, COMPARE, RECORD, OSDI, COSIM, *(ROOT / source for source in SOURCES)):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    code_hi, code_lo = typical_codes()
    text = run(folder, "model_blocks", blocks_deck(header, netlist, code_hi, code_lo))
    parameters, channel = fit(parse_sections(text), read_ac(folder / "model_ac.dat"), read_ends(folder),
                              celsius, code_hi, code_lo)
    card_path = folder / "model_card.sp"
    card_path.write_text(model.card("aegchan", parameters))
    compared = parse_compare(run(folder, "model_compare", compare_deck(card_path, celsius, vdd, code_hi, code_lo)))
    match = match_pct(compared, channel)
    run(folder, "model_record", record_deck(header, netlist, card_path))
    recorded = record_figures(read_record(folder / "model_record.dat"))
    figures = {"zt_match_hi_pct": match["hi"], "zt_match_lo_pct": match["lo"],
               "zt_model_hi": compared["hi"] / NOMINAL["hi"], "zt_model_lo": compared["lo"] / NOMINAL["lo"],
               "zt_channel_hi": channel["hi"] / NOMINAL["hi"], "zt_channel_lo": channel["lo"] / NOMINAL["lo"],
               **recorded}
    return figures, parameters


def write_card(folder):
    card_path = Path(folder) / "model_card.sp"
    if not card_path.is_file():
        raise MeasurementError(f"{card_path}: missing file, run the model bench at tt first")
    CARD_TT.write_text(CARD_TITLE + "\n" + card_path.read_text())
    print(f"wrote {CARD_TT.relative_to(ROOT)}")


# TEMPERATURE TABLE
# the card of benches/model_tt.sp against the transistors of a model bench run

POINT = re.compile(r"^\s*model_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CORNER = re.compile(r"\A\*\s*(\S+)")
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
EXTRACTED = re.compile(r"^\*\s*fbcore, extracted\b", re.MULTILINE)


def table_cases(code_hi, code_lo):
    """(name, hi code, lo code) of each column of codes in the table, the typical codes first."""
    return [("typical", code_hi, code_lo)] + [(str(code), code, code) for code in TABLE_CODES]


def table_control(cases, col_hi, col_lo):
    """The .control block that runs every case of the table at TABLE_CELSIUS and TABLE_HZ."""
    text = TABLE.read_text()
    tokens = ("TABLE_CODE_HI", "TABLE_CODE_LO", "TABLE_CASE", "TABLE_CELSIUS", "TABLE_HZ", "TABLE_COL_HI", "TABLE_COL_LO")
    for token in tokens:
        if token not in text:
            raise MeasurementError(f"{TABLE}: no {token} to set")
    text = (text.replace("TABLE_CELSIUS", " ".join(str(value) for value in TABLE_CELSIUS))
            .replace("TABLE_HZ", " ".join(str(value) for value in TABLE_HZ))
            .replace("TABLE_COL_HI", col_hi).replace("TABLE_COL_LO", col_lo))
    body = "".join(text.replace("TABLE_CODE_HI", str(code_hi)).replace("TABLE_CODE_LO", str(code_lo))
                   .replace("TABLE_CASE", name) for name, code_hi, code_lo in cases)
    return ".control\nset num_threads=1\nset numdgt=9\n" + body + "quit\n.endc\n"


def transistor_deck(header, netlist, cases, root=ROOT):
    lines = ["* channel transistors at the points of the temperature table",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in SOURCES]
    return "\n".join(lines) + "\n\n" + table_control(cases, "col_th", "col_tl") + ".end\n"


def model_deck(card_path, vdd, cases, osdi=OSDI, root=ROOT):
    lines = ["* channel model at the points of the temperature table",
             ".control", f"pre_osdi {osdi}", ".endc", f".param vdd={vdd:g}",
             f'.include "{Path(root) / "benches" / "fixture.sp"}"',
             f'.include "{Path(root) / "benches" / "typical_codes.sp"}"',
             f'.include "{card_path}"', f'.include "{CHANNELS}"']
    return "\n".join(lines) + "\n\n" + table_control(cases, "col_h", "col_l") + ".end\n"


def parse_points(text, cases):
    """{(case, celsius, hz): {"hi": |Zt|, "lo": |Zt|}} from `echo model_point CASE C HZ` and the prints after it.

    Every point of cases, TABLE_CELSIUS and TABLE_HZ must be there, once, with both ranges.
    """
    points = {}
    current = None
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            try:
                current = (match[1], int(match[2]), int(match[3]))
            except ValueError:
                raise MeasurementError(f"point {line.strip()!r} has no whole temperature and frequency") from None
            if current in points:
                raise MeasurementError(f"point {current} printed twice")
            points[current] = {}
            continue
        found = VALUE.match(line)
        if found and current is not None and found[1].lower() in ("zt_hi", "zt_lo"):
            if not NUMBER.fullmatch(found[2]):
                raise MeasurementError(f"point {current}: {found[1]} = {found[2]!r} is not a number")
            value = float(found[2])
            if not (math.isfinite(value) and value > 0):
                raise MeasurementError(f"point {current}: {found[1]} = {value:g} is no transimpedance")
            points[current][found[1].lower()[-2:]] = value
    wanted = [(name, celsius, hz) for name, _, _ in cases for celsius in TABLE_CELSIUS for hz in TABLE_HZ]
    missing = [key for key in wanted if set(points.get(key, {})) != {"hi", "lo"}]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(wanted)} points lack a value, first {missing[0]}")
    return {key: points[key] for key in wanted}


def table_rows(transistors, modelled, cases, aim=TABLE_AIM_PCT):
    """One row a point and range: (celsius, hz, range, code, case, transistors, model, error %, met)."""
    rows = []
    for name, code_hi, code_lo in cases:
        for celsius in TABLE_CELSIUS:
            for hz in TABLE_HZ:
                for channel, code in (("hi", code_hi), ("lo", code_lo)):
                    reference = transistors[(name, celsius, hz)][channel]
                    value = modelled[(name, celsius, hz)][channel]
                    error = 100.0 * (value / reference - 1.0)
                    rows.append((celsius, hz, channel, code, name, reference, value, error, abs(error) <= aim))
    return rows


def worst_row(rows):
    if not rows:
        raise MeasurementError("no points in the table")
    return max(rows, key=lambda row: abs(row[7]))


def format_table(rows, title):
    lines = [title, f"|Zt| from the detector current to the column output in GOhm; error is model / transistors - 1, "
                    f"and the aim is {TABLE_AIM_PCT:g} % at every point.",
             f"{'celsius':<9}{'hz':<7}{'range':<7}{'code':<14}{'transistors':>12}{'model':>12}{'error_pct':>11}  aim"]
    for celsius, hz, channel, code, name, reference, value, error, met in rows:
        label = f"{code} (typical)" if name == "typical" else str(code)
        lines.append(f"{celsius:<9}{hz:<7}{channel:<7}{label:<14}{reference / 1e9:>12.5f}{value / 1e9:>12.5f}"
                     f"{error:>+11.2f}  {'met' if met else 'MISSED'}")
    for celsius in sorted({row[0] for row in rows}):
        worst = worst_row([row for row in rows if row[0] == celsius])
        lines.append(f"worst at {celsius} C: {worst[7]:+.2f} % at {worst[1]} Hz, {worst[2]}, code {worst[3]}")
    missed = sum(1 for row in rows if not row[8])
    lines.append(f"{missed} of {len(rows)} points miss the aim")
    return "\n".join(lines) + "\n"


def run_header(run):
    """(corner, vdd) of a model bench run, which must have simulated the extracted core."""
    header, netlist = Path(run) / "header.spice", Path(run) / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing file, give the folder of a model bench run")
    text = header.read_text()
    corner, supply = CORNER.match(text), SUPPLY.search(text)
    if not corner or not supply or not NUMBER.fullmatch(supply[1]):
        raise MeasurementError(f"{header}: no corner title or .param vdd")
    if not EXTRACTED.search(netlist.read_text()):
        raise MeasurementError(f"{netlist}: the feedback core is not the extracted one")
    return corner[1], float(supply[1])


def temperature(run_folder, card_path=CARD_TT):
    """The table of the card against the transistors of the model bench run in run_folder."""
    run_folder = Path(run_folder).resolve()
    corner, vdd = run_header(run_folder)
    for path in (card_path, OSDI, TABLE, CHANNELS, *(ROOT / name for name in SOURCES)):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    cases = table_cases(*typical_codes())
    work = run_folder / "temperature"
    work.mkdir(exist_ok=True)
    decks = {"transistors": transistor_deck(run_folder / "header.spice", run_folder / "cells.spice", cases),
             "model": model_deck(card_path, vdd, cases)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(decks, pool.map(lambda name: run(work, f"table_{name}", decks[name]), decks)))
    rows = table_rows(parse_points(outputs["transistors"], cases), parse_points(outputs["model"], cases), cases)
    title = (f"Written by make review-model-temperature (python3 -m aegpyro.modelbench --temperature on the model "
             f"bench's run at {corner}): the model with the card of {Path(card_path).relative_to(ROOT)} against the "
             f"transistors, feedback core extracted from its layout, other blocks schematic, {corner}, {vdd:g} V.")
    return format_table(rows, title)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.modelbench")
    parser.add_argument("--card", metavar="RUN", help=f"copy RUN/model_card.sp to {CARD_TT.relative_to(ROOT)}")
    parser.add_argument("--temperature", metavar="RUN",
                        help=f"print {CARD_TT.relative_to(ROOT)} against the transistors of RUN over temperature")
    options = parser.parse_args(arguments)
    try:
        if options.card:
            write_card(options.card)
            return 0
        if options.temperature:
            print(temperature(options.temperature), end="")
            return 0
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        unset = [name for name in names if not os.environ.get(name)]
        if unset:
            print(f"modelbench: {', '.join(unset)} not set, run it from the sign-off tool", file=sys.stderr)
            return 2
        figures, parameters = simulate(*(os.environ[name] for name in names[:3]),
                                       float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"# {name} = {value:.6g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
