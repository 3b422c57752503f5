import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from aegpyro import MeasurementError
from aegpyro.measure import largest_deviation
from aegpyro.trim import search

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_ac.sp"
TYPICAL = ROOT / "benches" / "typical_codes.sp"
CONFIG = "signoff/aegpyrochannel.toml"
# The well diode models of ip/junction.sp come with the header, from the configuration's includes.
SOURCES = ("ip/channel.sp", "benches/fixture.sp")

NOMINAL = {"hi": 1e10, "lo": 1e9}
RANGE_FLAGS = {"1": "hi", "0": "lo"}
FLAGS = {name: int(flag) for flag, name in RANGE_FLAGS.items()}
CODES = range(32)
PRETRIM_CODE = 16
TRIM_CELSIUS = 27
CELSIUS = (0, 27, 70)
PTAT_AMPS = 1e-6  # fixture reference at 27 C
PTAT_TOLERANCE = 1e-6  # relative

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
POINT = re.compile(r"\s*trim_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
VALUE = re.compile(r"\s*(\w+)\s*=(.*)$")
PROMPT = re.compile(r"ngspice \d+ -> ")
FAILURE_PATTERN = (
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such vector|no such command|is not a valid .* line, ignored|Undefined parameter|"
    r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname")
FAILURE = re.compile(FAILURE_PATTERN)
TYPICAL_TITLE = "* Written by aegpyro.trimbench --typical; do not edit."


# DECK

def compose(header, netlist, template=TEMPLATE, root=ROOT):
    lines = [f"* trim at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}, "
             f"sample {os.environ.get('SIGNOFF_SEED') or 'nominal'}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / source}"' for source in SOURCES]
    return "\n".join(lines) + "\n\n" + Path(template).read_text() + ".end\n"


def point_commands(key, same_circuit=False):
    """ngspice commands that measure one (range, code, celsius) point and print it.

    reset reloads the deck, and with it the header's .temp, so the temperature is set after
    it. A run keeps its mismatch draw across reset. The plot is destroyed after the point,
    so a failed analysis cannot print the vector of the one before.
    """
    name, code, celsius = key
    commands = [] if same_circuit else [f"alterparam hi={FLAGS[name]}", f"alterparam code={code}", "reset"]
    return commands + [f"option temp={celsius}", "ac lin 1 100 100", "let zt = abs(v(col))",
                       "let iptat = @b.xref.bref[i]", f"echo trim_point {FLAGS[name]} {code} {celsius}",
                       "print zt iptat", "destroy all"]


class Session:
    """One ngspice process in pipe mode, fed a point at a time, so the search measures only
    the codes that it asks for."""

    def __init__(self, folder, deck):
        self.log = []
        self.circuit = None
        self.count = 0
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", Path(deck).name], cwd=folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            raise MeasurementError(f"ngspice did not start: {error}") from None
        self.send(["set num_threads=1", "set numdgt=12"])

    def send(self, commands):
        self.count += 1
        marker = f"trim_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise MeasurementError(f"ngspice stopped taking commands: {error}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                self.log.append("".join(lines))
                # pipe mode echoes each command after its prompt
                text = "".join(line for line in lines if not PROMPT.match(line))
                check_log(text)
                return text
            lines.append(line)
        self.log.append("".join(lines))
        raise MeasurementError(f"ngspice ended with {self.process.wait()} before {marker}")

    def measure(self, key):
        circuit = key[:2]
        text = self.send(point_commands(key, same_circuit=circuit == self.circuit))
        self.circuit = circuit
        return parse_points(text, [key])[key]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()


def simulate(folder, header, netlist):
    """(figures, evaluated points) of one trim run, with its log in trim.log."""
    folder = Path(folder)
    for path in (header, netlist, TEMPLATE, *(ROOT / source for source in SOURCES)):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    deck = folder / "trim.sp"
    deck.write_text(compose(header, netlist))
    session = Session(folder, deck)
    try:
        return figures(session.measure)
    finally:
        session.close()
        (folder / "trim.log").write_text("".join(session.log))


# LOG

def check_log(text, log="the log", failure=FAILURE):
    failures = [line.strip() for line in text.splitlines() if failure.search(line)]
    if failures:
        raise MeasurementError(f"ngspice reported {len(failures)} failures, first: {failures[0][:160]}; see {log}")


def ptat_amps(celsius):
    return PTAT_AMPS * (celsius + 273.15) / (TRIM_CELSIUS + 273.15)


def _number(text, what):
    if not NUMBER.fullmatch(text):
        raise MeasurementError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text} is out of range")
    return value


def parse_points(text, wanted=None):
    """{(range, code, celsius): zt} from printed points, with every wanted point exactly once.

    wanted defaults to every range, code and temperature.

    Each point is a line `trim_point RANGE CODE CELSIUS` followed by the lines `zt = ...`
    and `iptat = ...`. The PTAT reference current must match the temperature of its point,
    which shows that the simulator really ran there.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    table = {}
    for index, line in enumerate(lines):
        match = POINT.match(line)
        if not match:
            continue
        flag, code, celsius = match.groups()
        if flag not in RANGE_FLAGS or not code.isdigit() or not re.fullmatch(r"-?\d+", celsius):
            raise MeasurementError(f"garbled point line {line.strip()!r}")
        key = (RANGE_FLAGS[flag], int(code), int(celsius))
        if key in table:
            raise MeasurementError(f"point {key} is printed twice")

        values = {}
        for follow in lines[index + 1:index + 3]:
            found = VALUE.match(follow)
            if found and found[1] in ("zt", "iptat"):
                values[found[1]] = _number(found[2].strip(), f"{found[1]} at {key}")
        if set(values) != {"zt", "iptat"}:
            raise MeasurementError(f"point {key} lacks {' and '.join(sorted({'zt', 'iptat'} - set(values)))}")
        if values["zt"] <= 0:
            raise MeasurementError(f"point {key} has zt = {values['zt']:g}")
        expected = ptat_amps(key[2])
        if abs(values["iptat"] / expected - 1) > PTAT_TOLERANCE:
            raise MeasurementError(
                f"point {key}: reference current {values['iptat']:.6g} A, expected {expected:.6g} A at {key[2]} C, "
                "so the temperature did not take effect")
        table[key] = values["zt"]

    if wanted is None:
        wanted = [(name, code, celsius) for name in NOMINAL for code in CODES for celsius in CELSIUS]
    extra = sorted(set(table) - set(wanted))
    if extra:
        raise MeasurementError(f"unexpected point {extra[0]}")
    missing = [key for key in wanted if key not in table]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(wanted)} points missing, first {missing[0]}")
    return table


# FIGURES

def worst_over_temperature(values, nominal):
    """(celsius, signed error in %) with the largest |zt/nominal - 1| of {celsius: zt}."""
    return largest_deviation({celsius: 100.0 * (zt / nominal - 1.0) for celsius, zt in values.items()})


def figures(measure):
    """The trim figures, measuring points through measure((range, code, celsius)) -> zt.

    Each point is measured once. The search bisects the code at the trim temperature, the code
    it finds is measured at the other temperatures, and the error before trim is taken at
    PRETRIM_CODE.
    """
    table = {}

    def value(key):
        if key not in table:
            table[key] = measure(key)
        return table[key]

    found = {}
    exhausted = False
    for name, nominal in NOMINAL.items():
        trimmed = search(lambda code: value((name, code, TRIM_CELSIUS)), nominal, CODES)
        _, error = worst_over_temperature({celsius: value((name, trimmed.code, celsius)) for celsius in CELSIUS},
                                          nominal)
        found[f"err_{name}_pct"] = abs(error)
        found[f"pretrim_{name}_pct"] = 100.0 * (value((name, PRETRIM_CODE, TRIM_CELSIUS)) / nominal - 1.0)
        found[f"code_{name}"] = trimmed.code
        exhausted |= trimmed.exhausted
    found["span_exhausted"] = int(exhausted)
    found["points"] = len(table)
    order = ["err_hi_pct", "err_lo_pct", "pretrim_hi_pct", "pretrim_lo_pct", "code_hi", "code_lo", "span_exhausted",
             "points"]
    return {name: found[name] for name in order}


def format_figures(found):
    return "".join(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.6g}\n"
                   for name, value in found.items())


# TYPICAL CODES

def typical_text(code_hi, code_lo):
    for code in (code_hi, code_lo):
        if not isinstance(code, int) or code not in CODES:
            raise MeasurementError(f"trim code {code!r} is outside 0 to {CODES[-1]}")
    return f"{TYPICAL_TITLE}\n.param code_hi={code_hi} code_lo={code_lo}\n"


def parse_summary(text):
    """(code_hi, code_lo, exhausted) from the line that `signoff sim` prints for the nominal trim run."""
    lines = [line for line in text.splitlines() if line.startswith("trim ") and "mismatch" not in line.split(":")[0]]
    if len(lines) != 1:
        raise MeasurementError(f"expected one summary line of bench trim without mismatch, found {len(lines)}")
    values = {}
    for name in ("code_hi", "code_lo", "span_exhausted"):
        match = re.search(rf"\b{name}=(\d+)(?![\w.])", lines[0])
        if not match:
            raise MeasurementError(f"no whole number for {name} in {lines[0].strip()!r}")
        values[name] = int(match[1])
    return values["code_hi"], values["code_lo"], bool(values["span_exhausted"])


def typical(config):
    # The nominal die comes from the sign-off tool itself (no samples, typical corner), so the
    # codes rest on the same models, options and cells as the benches that include them.
    command = ["signoff", "sim", config, "trim", "--corner", "tt", "--samples", "0"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasurementError(f"{command[0]} did not start: {error}") from None
    if done.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    code_hi, code_lo, exhausted = parse_summary(done.stdout)
    TYPICAL.write_text(typical_text(code_hi, code_lo))
    print(f"code_hi = {code_hi}\ncode_lo = {code_lo}")
    if exhausted:
        print("warning: a typical code is at the end of the trim span", file=sys.stderr)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.trimbench")
    parser.add_argument("--typical", action="store_true", help=f"write {TYPICAL.relative_to(ROOT)} for the nominal die")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration for --typical")
    options = parser.parse_args(arguments)

    try:
        if options.typical:
            typical(options.config)
            return 0
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        unset = [name for name in names if not os.environ.get(name)]
        if unset:
            print(f"trimbench: {', '.join(unset)} not set, run it from the sign-off tool", file=sys.stderr)
            return 2
        found = simulate(*(os.environ[name] for name in names))
    except MeasurementError as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
