import argparse
import math
import os
import re
import subprocess
import sys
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
SOURCES = ("ip/channel.sp", "benches/fixture.sp", "benches/typical_codes.sp")
CODE_STEP = 8
REFERENCE_TOLERANCE = 0.01
CELSIUS_ENDS = (0, 70)
NOMINAL = {"hi": 1e10, "lo": 1e9}
CARD_TITLE = "* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit."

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

def fit(sections, ac, celsius, code_hi, code_lo):
    """Model parameters from the block runs, and the channel's transimpedance at 100 Hz."""
    freq = ac["frequency"]
    vcm, vinn, vbin, vcol, viref, iref_hi, iref_lo = need(
        sections, "op", None,
        ["v(vcm_o)", "v(inn_o)", "v(out_b)", "v(col_b)", "v(iref_h)", "i(viref_h)", "i(viref_l)"])
    irefs = {name: reference_current(value, ptat_amps(celsius), celsius)
             for name, value in (("hi", iref_hi), ("lo", iref_lo))}
    found = {"tfit": celsius, "riref": viref / iref_hi}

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

    ends = {}
    for end in CELSIUS_ENDS:
        hi, lo, iptat, end_hi, end_lo = need(sections, "temp", str(end), ["g_hi", "g_lo", "iptat", "i(viref_h)", "i(viref_l)"])
        if abs(iptat / ptat_amps(end) - 1) > 1e-6:
            raise MeasurementError(f"reference current {iptat:g} A at {end} C, so the temperature did not take effect")
        ends[end] = {"hi": hi, "lo": lo, "iref": {name: reference_current(value, iptat, end)
                                                  for name, value in (("hi", end_hi), ("lo", end_lo))}}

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
        found[f"cj_{name}"] = c_joint

    # AMPLIFIER
    a0, fp1, fp2 = model.fit_amplifier(freq, ac["a_ota"])
    found.update(a0=a0, fp1=fp1, fp2=fp2, vos=vinn - vcm)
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
    found["cclamp"] = max(model_value(freq, ac["y_clamp"]).imag, 0.0) / (2 * math.pi * 100.0)

    channel = {name: abs(model_value(freq, ac[f"zt_{name}"])) for name in ("hi", "lo")}
    return found, channel


def reference_current(measured, ptat, celsius):
    """The current into the bias block's iref pin, which must be the fixture's PTAT source to within
    REFERENCE_TOLERANCE (its 1 GOhm leak adds about 0.1 %)."""
    if not abs(measured / ptat - 1.0) <= REFERENCE_TOLERANCE:
        raise MeasurementError(f"current into the iref pin {measured:g} A at {celsius:g} C, the PTAT source gives {ptat:g} A")
    return measured


def model_value(freq, vector):
    return value_at(freq, vector, 100.0, log=True)


def read_ac(path):
    names = ("y_hi", "y_lo", "a_ota", "y_in", "g_buf", "y_clamp", "zt_hi", "zt_lo")
    return wrdata.read(path, scale="frequency", expect={name: complex for name in names})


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
    parameters, channel = fit(parse_sections(text), read_ac(folder / "model_ac.dat"), celsius, code_hi, code_lo)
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


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.modelbench")
    parser.add_argument("--card", metavar="RUN", help=f"copy RUN/model_card.sp to {CARD_TT.relative_to(ROOT)}")
    options = parser.parse_args(arguments)
    try:
        if options.card:
            write_card(options.card)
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
