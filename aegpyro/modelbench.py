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
REFERENCE = ROOT / "benches" / "model_reference.sp"
COMPARE = ROOT / "benches" / "model_ac.sp"
RECORD = ROOT / "benches" / "model_record.sp"
RECORD_SOURCES = ("benches/fixture.sp", "benches/typical_codes.sp", "benches/logic.sp", "ip/chanctl.sp")
COSIM = ROOT / "build" / "chanctl.vvp"
TYPICAL = ROOT / "benches" / "typical_codes.sp"
OSDI = ROOT / "build" / "model" / "aegpyrochannel.osdi"
CARD_TT = ROOT / "benches" / "model_tt.sp"
SOURCES = ("ip/channel.sp", "benches/fixture.sp", "benches/typical_codes.sp")
TRANSISTORS = "benches/model_transistors.sp"
CODE_STEP = 8
REFERENCE_TOLERANCE = 0.01
# the blocks run at the fit temperature and at the two of these away from it
CELSIUS_POINTS = (0, 27, 70)
HELD = 3e-3  # V, out - in of the held networks and clamp, either sign
# The card's vsign. At 27 C the transistors' capacitances step within 5 uV of zero out - in in
# the lo network and the clamp. The hi network's elements step one by one over -30 to +40 uV,
# each where its own current changes sign along the chain's leakage.
SIGN_WIDTH = 5e-6  # V
NOMINAL = {"hi": 1e10, "lo": 1e9}
RANGES = ("hi", "lo")
SIGNS = {"minus": "n", "plus": "p"}
CARD_TITLE = "* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit."
TABLE = ROOT / "benches" / "model_temperature.sp"
CHANNELS = ROOT / "benches" / "model_channels.sp"
# 50 and 60 C lie between the temperatures that the card is fitted at
TABLE_CELSIUS = (0, 27, 50, 60, 70)
TABLE_HZ = (100, 1000)
TABLE_CODES = (5, 28)
TABLE_SHUNTS = ("1g", "10g")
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


def other_celsius(celsius):
    """The two of CELSIUS_POINTS other than the one nearest celsius."""
    nearest = min(CELSIUS_POINTS, key=lambda point: abs(point - celsius))
    return [point for point in CELSIUS_POINTS if point != nearest]


def blocks_deck(header, netlist, code_hi, code_lo, celsius, root=ROOT):
    lines = [f"* model blocks at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in SOURCES]
    text = BLOCKS.read_text()
    for token, value in (("ALT_HI", code_hi + CODE_STEP), ("ALT_LO", code_lo + CODE_STEP),
                         ("OTHER_CELSIUS", " ".join(f"{point:g}" for point in other_celsius(celsius))),
                         ("FIT_CELSIUS", f"{celsius:g}"), ("held=HELD", f"held={HELD:g}")):
        if token not in text:
            raise MeasurementError(f"{BLOCKS}: no {token} to set")
        text = text.replace(token, str(value))
    return "\n".join(lines) + "\n\n" + text + ".end\n"


def reference_deck(header, netlist, root=ROOT):
    lines = [f"* channel transistors at 100 Hz at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in (*SOURCES, TRANSISTORS)]
    return "\n".join(lines) + "\n\n" + REFERENCE.read_text() + ".end\n"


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

HELD_CURRENTS = ["i(vin_hp)", "i(vin_hn)", "i(vin_lp)", "i(vin_ln)", "i(vin_kp)", "i(vin_kn)", "i(vinn_c)"]
IREF_PINS = ["i(viref_hp)", "i(viref_hn)", "i(viref_lp)", "i(viref_ln)"]


def held_blocks(currents):
    """Conductance of each network and the leakage out of in with either range, from the held copies' currents.

    currents are HELD_CURRENTS, each the current from in through its holding source to vcm, so
    a current drawn out of in reads negative. The network's current is odd in out - in, and
    the junctions' is not, so the mean of the two copies is the leakage alone.
    """
    hp, hn, lp, ln, kp, kn, amplifier = currents
    conductance = {"hi": (hp - hn) / (2 * HELD), "lo": (lp - ln) / (2 * HELD)}
    for name, value in conductance.items():
        if not value > 0:
            raise MeasurementError(f"{name} network conductance {value:g} S between its held copies is not positive")
    shared = -0.5 * (kp + kn) - amplifier
    leakage = {"hi": shared - 0.5 * (hp + hn), "lo": shared - 0.5 * (lp + ln)}
    return conductance, leakage


def block_responses(freq, vectors):
    """Each network's (r_element, c_element, c_joint) and the clamp's capacitance at either sign."""
    networks = {name: {sign: model.fit_network(freq, vectors[f"y_{name[0]}{letter}"]) for sign, letter in SIGNS.items()}
                for name in RANGES}
    clamp = {sign: clamp_capacitance(freq, vectors[f"y_k{letter}"]) for sign, letter in SIGNS.items()}
    return networks, clamp


def block_point(irefs, currents, vos, ac):
    """The blocks' figures at one temperature, from its iref pins, held copies, offset and responses."""
    conductance, leakage = held_blocks(currents)
    networks, clamp = block_responses(ac["frequency"], ac)
    return {"iref": {"hi": irefs[0], "lo": irefs[2]}, "conductance": conductance, "leakage": leakage,
            "networks": networks, "clamp": clamp, "vos": vos, "amplifier": model.dominant_pole(ac["frequency"], ac["a_ota"])}


def fit(sections, ac, others_ac, celsius, code_hi, code_lo):
    """Model parameters from the block runs.

    ac holds the blocks' responses at celsius, others_ac those at each of other_celsius(celsius).
    """
    freq = ac["frequency"]
    vcm, vinn, vbin, vcol, viref, *irefs = need(
        sections, "op", None, ["v(vcm_o)", "v(inn_o)", "v(out_b)", "v(col_b)", "v(iref_hp)", *IREF_PINS])
    for measured in irefs:
        reference_current(measured, ptat_amps(celsius), celsius)
    found = {"tfit": celsius, "riref": viref / irefs[0], "vsign": SIGN_WIDTH}

    # EVERY TEMPERATURE
    points = {celsius: block_point(irefs, need(sections, "held", None, HELD_CURRENTS), vinn - vcm, ac)}
    conductance, networks, clamp = (points[celsius][key] for key in ("conductance", "networks", "clamp"))
    for other in other_celsius(celsius):
        *other_irefs, vos, iptat = need(sections, "temp", f"{other:g}", [*IREF_PINS, "vos", "iptat"])
        if abs(iptat / ptat_amps(other) - 1) > 1e-6:
            raise MeasurementError(f"reference current {iptat:g} A at {other:g} C, so the temperature did not take effect")
        for measured in other_irefs:
            reference_current(measured, iptat, other)
        if other not in others_ac:
            raise MeasurementError(f"no block responses at {other:g} C")
        points[other] = block_point(other_irefs, need(sections, "temp", f"{other:g}", HELD_CURRENTS), vos, others_ac[other])

    def drift(value, relative=True):
        return model.temperature_coefficient({t: value(point) for t, point in points.items()}, celsius, relative)

    # NETWORKS
    codes = {"hi": code_hi, "lo": code_lo}
    *alt_currents, alt_ptat = need(sections, "alt_code", None, [*HELD_CURRENTS[:4], "iptat"])
    if abs(alt_ptat / ptat_amps(celsius) - 1) > 1e-6:
        raise MeasurementError(f"reference current {alt_ptat:g} A at the second code, not at {celsius:g} C")
    alt = {"hi": (alt_currents[0] - alt_currents[1]) / (2 * HELD), "lo": (alt_currents[2] - alt_currents[3]) / (2 * HELD)}
    base = 0.5 * sum(model.dac_base(codes[name], conductance[name], codes[name] + CODE_STEP, alt[name]) for name in RANGES)
    found["dac_base"] = base

    for name in RANGES:
        gains = {t: model.element_gain((1.0 / point["conductance"][name] - 1.0 / model.GSW_ON) / model.ELEMENTS, t,
                                       point["iref"][name], base, codes[name], model.UNITS[name])
                 for t, point in points.items()}
        found[f"kel_{name}"] = gains[celsius]
        found[f"kel_tc_{name}"] = model.temperature_coefficient(gains, celsius)
        for sign in SIGNS:
            for key, index in (("cel", 1), ("cj", 2)):
                found[f"{key}_{sign}_{name}"] = networks[name][sign][index]
                found[f"{key}_tc_{sign}_{name}"] = drift(lambda point: point["networks"][name][sign][index])

    # JUNCTION LEAKAGE AT IN
    for name in RANGES:
        base_leak, leak, rate = model.leakage_fit({t: point["leakage"][name] for t, point in points.items()}, celsius)
        found.update({f"ileak_base_{name}": base_leak, f"ileak_{name}": leak, f"ileak_tc_{name}": rate})

    # AMPLIFIER
    a0, fp1, fp2 = model.fit_amplifier(freq, ac["a_ota"])
    found.update(a0=a0, a0_tc=drift(lambda point: point["amplifier"][0]),
                 fp1=fp1, fp1_tc=drift(lambda point: point["amplifier"][1]),
                 fp2=fp2, vos=vinn - vcm, vos_tc=drift(lambda point: point["vos"], relative=False))
    found["cin"] = abs(model_value(freq, ac["y_in"]).imag) / (2 * math.pi * 100.0)

    # COLUMN BUFFER
    gain = model_value(freq, ac["g_buf"]).real
    if not 0.5 < gain < 1.0:
        raise MeasurementError(f"column buffer gain {gain:g} at 100 Hz is no follower's")
    found["gbuf"] = gain
    found["vbuf"] = vcol - gain * vbin

    # CLAMP
    rest = need(sections, "clamp", "0", ["i(vin_c0)"])[0]
    shifted = {shift: need(sections, "clamp", shift, [f"i(vin_c{index})"])[0] - rest
               for index, shift in enumerate(("0", "-0.45", "-0.55", "0.55", "0.65"))}
    down = [(-float(shift), -shifted[shift]) for shift in ("-0.45", "-0.55")]
    up = [(float(shift), shifted[shift]) for shift in ("0.55", "0.65")]
    found["von_down"], found["n_down"] = model.exponential_onset(*down[0], *down[1], 1e-9, celsius)
    found["von_up"], found["n_up"] = model.exponential_onset(*up[0], *up[1], 1e-9, celsius)
    for sign in SIGNS:
        found[f"cclamp_{sign}"] = clamp[sign]
        found[f"cclamp_tc_{sign}"] = drift(lambda point: point["clamp"][sign], relative=False)
    return found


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


AC_FIT = ("y_hp", "y_hn", "y_lp", "y_ln", "a_ota", "y_in", "g_buf", "y_kp", "y_kn")
AC_OTHER = ("y_hp", "y_hn", "y_lp", "y_ln", "a_ota", "y_kp", "y_kn")


def read_ac(path, names=AC_FIT):
    return wrdata.read(path, scale="frequency", expect={name: complex for name in names})


def read_others(folder, celsius):
    """{celsius: vectors} of the block runs at each of other_celsius(celsius)."""
    return {other: read_ac(Path(folder) / f"model_ac_{other:g}.dat", AC_OTHER) for other in other_celsius(celsius)}


# COMPARISON

def parse_reference(text):
    """{"hi": |Zt|, "lo": |Zt|} of the channel's transistors at 100 Hz."""
    values = need(parse_sections(text), "reference", None, ["zt_hi", "zt_lo"])
    for value in values:
        if not value > 0:
            raise MeasurementError(f"channel transimpedance {value:g} is not positive")
    return dict(zip(RANGES, values))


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
    for path in (header, netlist, BLOCKS, REFERENCE, COMPARE, RECORD, OSDI, COSIM,
                 *(ROOT / source for source in (*SOURCES, TRANSISTORS))):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    code_hi, code_lo = typical_codes()
    text = run(folder, "model_blocks", blocks_deck(header, netlist, code_hi, code_lo, celsius))
    parameters = fit(parse_sections(text), read_ac(folder / "model_ac.dat"), read_others(folder, celsius),
                     celsius, code_hi, code_lo)
    channel = parse_reference(run(folder, "model_reference", reference_deck(header, netlist)))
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

POINT = re.compile(r"^\s*model_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CORNER = re.compile(r"\A\*\s*(\S+)")
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
EXTRACTED = re.compile(r"^\*\s*fbcore, extracted\b", re.MULTILINE)


def table_cases(code_hi, code_lo):
    """(name, hi code, lo code, shunt) of each case of the table, the typical codes first at every shunt."""
    return [(name, hi, lo, shunt) for shunt in TABLE_SHUNTS
            for name, hi, lo in [("typical", code_hi, code_lo)] + [(str(code), code, code) for code in TABLE_CODES]]


def table_control(cases, col_hi, col_lo):
    """The .control block that runs every case of the table at TABLE_CELSIUS and TABLE_HZ."""
    text = TABLE.read_text()
    tokens = ("TABLE_CODE_HI", "TABLE_CODE_LO", "TABLE_CASE", "TABLE_SHUNT", "TABLE_CELSIUS", "TABLE_HZ",
              "TABLE_COL_HI", "TABLE_COL_LO")
    for token in tokens:
        if token not in text:
            raise MeasurementError(f"{TABLE}: no {token} to set")
    text = (text.replace("TABLE_CELSIUS", " ".join(str(value) for value in TABLE_CELSIUS))
            .replace("TABLE_HZ", " ".join(str(value) for value in TABLE_HZ))
            .replace("TABLE_COL_HI", col_hi).replace("TABLE_COL_LO", col_lo))
    body = "".join(text.replace("TABLE_CODE_HI", str(code_hi)).replace("TABLE_CODE_LO", str(code_lo))
                   .replace("TABLE_CASE", name).replace("TABLE_SHUNT", shunt)
                   for name, code_hi, code_lo, shunt in cases)
    return ".control\nset num_threads=1\nset numdgt=9\n" + body + "quit\n.endc\n"


def transistor_deck(header, netlist, cases, root=ROOT):
    lines = ["* channel transistors at the points of the temperature table",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in (*SOURCES, TRANSISTORS)]
    return "\n".join(lines) + "\n\n" + table_control(cases, "col_th", "col_tl") + ".end\n"


def model_deck(card_path, vdd, cases, osdi=OSDI, root=ROOT):
    lines = ["* channel model at the points of the temperature table",
             ".control", f"pre_osdi {osdi}", ".endc", f".param vdd={vdd:g}",
             f'.include "{Path(root) / "benches" / "fixture.sp"}"',
             f'.include "{Path(root) / "benches" / "typical_codes.sp"}"',
             f'.include "{card_path}"', f'.include "{CHANNELS}"']
    return "\n".join(lines) + "\n\n" + table_control(cases, "col_h", "col_l") + ".end\n"


def parse_points(text, cases):
    """{(case, shunt, celsius, hz): {"hi": |Zt|, "lo": |Zt|}} from `echo model_point CASE SHUNT C HZ` and the
    prints after it.

    Every point of cases, TABLE_CELSIUS and TABLE_HZ must be there, once, with both ranges.
    """
    points = {}
    current = None
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            try:
                current = (match[1], match[2], int(match[3]), int(match[4]))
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
    wanted = [(name, shunt, celsius, hz) for name, _, _, shunt in cases for celsius in TABLE_CELSIUS for hz in TABLE_HZ]
    missing = [key for key in wanted if set(points.get(key, {})) != set(RANGES)]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(wanted)} points lack a value, first {missing[0]}")
    return {key: points[key] for key in wanted}


def table_rows(transistors, modelled, cases, aim=TABLE_AIM_PCT):
    """One row a point and range: (shunt, celsius, hz, range, code, case, transistors, model, error %, met)."""
    rows = []
    for name, code_hi, code_lo, shunt in cases:
        for celsius in TABLE_CELSIUS:
            for hz in TABLE_HZ:
                for channel, code in (("hi", code_hi), ("lo", code_lo)):
                    reference = transistors[(name, shunt, celsius, hz)][channel]
                    value = modelled[(name, shunt, celsius, hz)][channel]
                    error = 100.0 * (value / reference - 1.0)
                    rows.append((shunt, celsius, hz, channel, code, name, reference, value, error, abs(error) <= aim))
    return rows


def worst_row(rows):
    if not rows:
        raise MeasurementError("no points in the table")
    return max(rows, key=lambda row: abs(row[8]))


def describe(row):
    return f"{row[8]:+.2f} % at {row[1]} C, {row[2]} Hz, {row[3]}, code {row[4]}"


def format_table(rows, title):
    lines = [title, f"|Zt| from the detector current to the column output in GOhm; error is model / transistors - 1, "
                    f"and the aim is {TABLE_AIM_PCT:g} % at every point.",
             f"{'shunt':<7}{'celsius':<9}{'hz':<7}{'range':<7}{'code':<14}{'transistors':>12}{'model':>12}"
             f"{'error_pct':>11}  aim"]
    for shunt, celsius, hz, channel, code, name, reference, value, error, met in rows:
        label = f"{code} (typical)" if name == "typical" else str(code)
        lines.append(f"{shunt:<7}{celsius:<9}{hz:<7}{channel:<7}{label:<14}{reference / 1e9:>12.5f}{value / 1e9:>12.5f}"
                     f"{error:>+11.2f}  {'met' if met else 'MISSED'}")
    for shunt in dict.fromkeys(row[0] for row in rows):
        own = [row for row in rows if row[0] == shunt]
        for celsius in sorted({row[1] for row in own}):
            worst = worst_row([row for row in own if row[1] == celsius])
            lines.append(f"worst at {shunt}, {celsius} C: {worst[8]:+.2f} % at {worst[2]} Hz, {worst[3]}, code {worst[4]}")
        missed = sum(1 for row in own if not row[9])
        lines.append(f"worst at {shunt}: {describe(worst_row(own))}; {missed} of {len(own)} points miss the aim")
    missed = sum(1 for row in rows if not row[9])
    lines.append(f"{missed} of {len(rows)} points miss the aim")
    return "\n".join(lines) + "\n"


# OFFSET SWEEP
# the transistors' step in capacitance against out - in, next to the card's

OFFSET = ROOT / "benches" / "model_offset.sp"
OFFSET_MICROVOLTS = (-40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40)
BLOCKS_OFFSET = ("hi", "lo", "clamp")
CARD_VALUE = r"^\+\s*{}\s*=\s*(\S+)\s*$"


def offset_deck(header, netlist, root=ROOT):
    """The held blocks of the model bench, swept through zero out - in at 100 Hz."""
    lines = ["* held networks and clamp against out - in", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in SOURCES]
    blocks = BLOCKS.read_text()
    if "held=HELD" not in blocks or "\n.control" not in blocks:
        raise MeasurementError(f"{BLOCKS}: no held=HELD to set or no .control to cut at")
    netlist_part = blocks[:blocks.index("\n.control")].replace("held=HELD", f"held={HELD:g}")
    text = OFFSET.read_text()
    if "OFFSET_STEPS" not in text:
        raise MeasurementError(f"{OFFSET}: no OFFSET_STEPS to set")
    steps = " ".join(f"{value}u" for value in OFFSET_MICROVOLTS)
    control = ".control\nset num_threads=1\nset numdgt=12\n" + text.replace("OFFSET_STEPS", steps) + "quit\n.endc\n"
    return "\n".join(lines) + "\n\n" + netlist_part + "\n\n" + control + ".end\n"


def offset_fractions(sections):
    """[(microvolts, {block: fraction})]: how much of its step each block has taken at each offset of
    OFFSET_MICROVOLTS, 0 at the first and 1 at the last."""
    values = {microvolts: dict(zip(BLOCKS_OFFSET, need(sections, "offset", f"{microvolts}u",
                                                          [f"c_{name}" for name in BLOCKS_OFFSET])))
              for microvolts in OFFSET_MICROVOLTS}
    first, last = values[OFFSET_MICROVOLTS[0]], values[OFFSET_MICROVOLTS[-1]]
    for name in BLOCKS_OFFSET:
        if first[name] == last[name]:
            raise MeasurementError(f"the {name} capacitance takes no step between {OFFSET_MICROVOLTS[0]} and "
                                   f"{OFFSET_MICROVOLTS[-1]} uV")
    return [(microvolts, {name: (value[name] - first[name]) / (last[name] - first[name]) for name in BLOCKS_OFFSET})
            for microvolts, value in values.items()]


def card_value(card_path, name):
    match = re.search(CARD_VALUE.format(re.escape(name)), Path(card_path).read_text(), re.MULTILINE)
    if not match or not NUMBER.fullmatch(match[1]):
        raise MeasurementError(f"{card_path}: no {name}")
    return float(match[1])


def format_offsets(fractions, width):
    """The transistors' fractions next to the card's step, level(offset / width)."""
    lines = [f"Fraction of each capacitance step taken against out - in at 100 Hz, transistors (held blocks of the "
             f"model bench at its fit temperature) and the card's step of width vsign = {width * 1e6:g} uV.",
             f"{'offset_uv':<11}{'hi':>8}{'lo':>8}{'clamp':>8}{'card':>8}"]
    for microvolts, fraction in fractions:
        card = 0.5 * (1 + math.tanh(microvolts * 1e-6 / width))
        lines.append(f"{microvolts:<11}" + "".join(f"{fraction[name]:>8.2f}" for name in BLOCKS_OFFSET) + f"{card:>8.2f}")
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
    """The table of the card against the transistors of the model bench run in run_folder, and the
    transistors' step against out - in."""
    run_folder = Path(run_folder).resolve()
    corner, vdd = run_header(run_folder)
    for path in (card_path, OSDI, TABLE, CHANNELS, BLOCKS, OFFSET, *(ROOT / name for name in (*SOURCES, TRANSISTORS))):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    width = card_value(card_path, "vsign")
    cases = table_cases(*typical_codes())
    work = run_folder / "temperature"
    work.mkdir(exist_ok=True)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    decks = {"transistors": transistor_deck(header, netlist, cases), "model": model_deck(card_path, vdd, cases),
             "offset": offset_deck(header, netlist)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(decks, pool.map(lambda name: run(work, f"table_{name}", decks[name]), decks)))
    rows = table_rows(parse_points(outputs["transistors"], cases), parse_points(outputs["model"], cases), cases)
    title = (f"Written by make review-model-temperature (python3 -m aegpyro.modelbench --temperature on the model "
             f"bench's run at {corner}): the model with the card of {Path(card_path).relative_to(ROOT)} against the "
             f"transistors, feedback core extracted from its layout, other blocks schematic, {corner}, {vdd:g} V, "
             f"detector shunt {' and '.join(shunt.replace('g', ' GOhm') for shunt in TABLE_SHUNTS)}.")
    offsets = format_offsets(offset_fractions(parse_sections(outputs["offset"])), width)
    return format_table(rows, title) + "\n" + offsets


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
