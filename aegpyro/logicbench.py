import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aegpyro import MeasurementError
from aegpyro.trimbench import FAILURE_PATTERN, check_log as check_ngspice_log
from aegpyro.wrdata import read

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/chanctl.sv", "rtl/chanctl_cosim.sv")
CONTROLLER = "ip/chanctl.sp"
FIXTURE = "benches/fixture.sp"
TEMPLATE = "benches/chanctl_check.sp"
MONITOR = "benches/chanctl_monitor.sv"
RANDOM_BENCH = "benches/chanctl_tb.sv"
RESET_BENCH = "benches/chanctl_reset_tb.sv"
MODEL = "build/model/aegpyrochannel.osdi"
COSIM_PATH = "$ROOT/build/chanctl.vvp"
RECORD = "logic.raw"
DECK = "logic.sp"

# PLAN
SETTLE_CLOCKS = 256
OVERLAP_CLOCKS = 2
LO_WINDOW_CLOCKS = 512  # from the boost comment of the RTL
SYNC_EDGES = 3  # range reaches the sequencer through a two-flop synchroniser
PERIOD = 1 / 32768
EDGE = 10e-9

# RANDOM SWEEP
SEEDS = (1, 2)
STEPS = 600

# LEVELS
LOW_SHARE = 0.2  # a pin below this share of vdd is 0, above 1 - LOW_SHARE it is 1
SETTLE_DELAY = 200e-9  # after an asynchronous reset edge, before the pins are read
COL_RANGE = (0.45, 0.9)  # column output swing of the buffer, V
COL_SHIFT = (0.019, 0.076)  # lo level - hi level of COL for the detector current, V
COL_HELD = 1e-3  # least time a range is held alone before its COL level is read, s

KINDS = ("settle", "boost", "overlap", "code", "range", "both_low", "unknown", "col")
PINS_IN = ("clk", "rst_n", "range") + tuple(f"trim_hi{bit}" for bit in range(5)) + \
    tuple(f"trim_lo{bit}" for bit in range(5))
PINS_OUT = ("sel_hi", "sel_lo") + tuple(f"code{bit}" for bit in range(5)) + ("boost",)
VECTORS = PINS_IN + PINS_OUT + ("col", "vdd")

# the common ngspice failures, and co-simulation and file messages, in any case
FAILURE = re.compile(FAILURE_PATTERN + r"|mismatched XSPICE|cannot open|can't find|unknown subckt|Could not find",
                     re.IGNORECASE)


@dataclass
class Violation:
    time: float
    kind: str
    detail: str
    source: str = "ngspice"

    def line(self):
        return f"{self.source} {self.time * 1e3:.6f} ms {self.kind}: {self.detail}"


# STIMULUS

@dataclass
class Stimulus:
    """Pin sequence in clock slots. Slot i has its rising edge at (i + 1) periods, and inputs
    move a quarter period before the next edge, away from both clock edges."""

    slots: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)

    def now(self):
        return (len(self.slots) + 0.75) * PERIOD

    def set(self, pin, value):
        self.levels.setdefault(pin, []).append((self.now(), int(value)))

    def trims(self, hi, lo):
        for bit in range(5):
            self.set(f"trim_hi{bit}", (hi >> bit) & 1)
            self.set(f"trim_lo{bit}", (lo >> bit) & 1)

    def run(self, clocks, clock=True):
        self.slots += [clock] * clocks

    def stop(self):
        return (len(self.slots) + 1) * PERIOD

    def clock_points(self):
        points = [(0.0, 0)]
        for index, running in enumerate(self.slots):
            if running:
                edge = (index + 1) * PERIOD
                points += [(edge, 0), (edge + EDGE, 1), (edge + PERIOD / 2, 1), (edge + PERIOD / 2 + EDGE, 0)]
        return points

    def pin_points(self, pin):
        changes = self.levels.get(pin)
        if not changes or changes[0][0] > 0.75 * PERIOD:
            raise MeasurementError(f"stimulus gives {pin} no level at the start")
        points = [(0.0, changes[0][1])]
        value = changes[0][1]
        for time, level in changes[1:]:
            if level != value:
                points += [(time, value), (time + EDGE, level)]
                value = level
        return points


def sequence():
    """The ngspice sequence: reset with the clock stopped and running, a change requested in the
    settle state, changes inside and just after the lo boost window, short range pulses, three trim
    pairs with unequal codes, and resets in the middle of a change and of a boost window."""
    stimulus = Stimulus()
    stimulus.set("rst_n", 0)
    stimulus.set("range", 0)
    stimulus.trims(21, 10)
    stimulus.run(4, clock=False)
    stimulus.run(4)
    stimulus.set("rst_n", 1)

    # request in the settle state, then hi
    stimulus.run(100)
    stimulus.set("range", 1)
    stimulus.run(200)

    # to lo, back to hi inside the window
    stimulus.set("range", 0)
    stimulus.run(100)
    stimulus.set("range", 1)
    stimulus.run(430)

    # short hi, to lo, a hi pulse inside the window
    stimulus.set("range", 0)
    stimulus.run(200)
    stimulus.set("range", 1)
    stimulus.run(5)
    stimulus.set("range", 0)
    stimulus.run(330)

    # to hi just after the window, back to lo during the overlap
    stimulus.set("range", 1)
    stimulus.run(3)
    stimulus.set("range", 0)
    stimulus.run(100)
    stimulus.trims(9, 22)
    stimulus.run(430)

    # one-clock lo pulse in hi
    stimulus.set("range", 1)
    stimulus.run(60)
    stimulus.set("range", 0)
    stimulus.run(1)
    stimulus.set("range", 1)
    stimulus.run(560)

    # reset in the middle of a change to lo, clock running
    stimulus.set("range", 0)
    stimulus.run(3)
    stimulus.set("rst_n", 0)
    stimulus.trims(14, 17)
    stimulus.run(3)
    stimulus.set("rst_n", 1)
    stimulus.run(290)

    # to hi, then reset in the boost window of a change to lo, clock stopped in reset
    stimulus.set("range", 1)
    stimulus.run(40)
    stimulus.set("range", 0)
    stimulus.run(200)
    stimulus.set("rst_n", 0)
    stimulus.run(3, clock=False)
    stimulus.set("range", 1)
    stimulus.run(2, clock=False)
    stimulus.run(2)
    stimulus.set("rst_n", 1)
    stimulus.run(300)
    return stimulus


def pwl(name, node, points):
    tokens = [f"{time:.12g} {level}" for time, level in points]
    lines = [f"v{name} {node} 0 pwl("]
    for index in range(0, len(tokens), 8):
        lines.append("+ " + " ".join(tokens[index:index + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def stimulus_text(stimulus):
    """Sources of the controller's pins: 0/1 sequences scaled to vdd, each through 1 kOhm."""
    lines = ["* PIN DRIVE", "* written by aegpyro.logicbench"]
    sources = {"clk": stimulus.clock_points()}
    sources.update({pin: stimulus.pin_points(pin) for pin in PINS_IN if pin != "clk"})
    for pin, points in sources.items():
        lines.append(pwl(f"{pin}_unit", f"{pin}_unit", points))
        lines.append(f"e{pin} {pin}_drive 0 {pin}_unit 0 {{vdd}}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines) + "\n"


# DECK

def controller_text(root, vvp_name):
    text = (Path(root) / CONTROLLER).read_text()
    if COSIM_PATH not in text:
        raise MeasurementError(f"{CONTROLLER}: no {COSIM_PATH} to point at the compiled controller")
    return text.replace(COSIM_PATH, f"./{vvp_name}")


def control_text(stop, osdi=None):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set filetype=binary",
              "save " + " ".join(f"v({name})" for name in VECTORS),
              f"tran 1u {stop:.9g}",
              f"write {RECORD} " + " ".join(f"v({name})" for name in VECTORS),
              "echo logic_record_done", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def compose(header, netlist, stimulus, vvp_name, osdi, root=ROOT):
    parts = ["* logic: chanctl through d_cosim against the channel model",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(root) / FIXTURE}"',
             controller_text(root, vvp_name), stimulus_text(stimulus), (Path(root) / TEMPLATE).read_text(),
             control_text(stimulus.stop(), osdi), ".end"]
    return "\n".join(parts) + "\n"


def check_log(text, log):
    check_ngspice_log(text, str(log), FAILURE)
    if "logic_record_done" not in text:
        raise MeasurementError(f"ngspice stopped before writing its record; see {log}")


# RECORD

def read_raw(path, expect=VECTORS):
    """{name: array} of an ngspice binary raw file holding one real plot, the scale first.

    v(NAME) is read as NAME. Every name in expect must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section (set filetype=binary)")

    fields, names, listing = {}, [], False
    for line in data[:marker].decode(errors="replace").splitlines():
        if listing:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasurementError(f"{path}: garbled variable line {line.strip()!r}")
            name = parts[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}: garbled header line {line.strip()!r}")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").split():
        raise MeasurementError(f"{path}: complex plot, expected a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or count < 2:
        raise MeasurementError(f"{path}: header counts {count} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a variable is listed twice")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != points * count * 8:
        raise MeasurementError(f"{path}: {len(body)} data bytes for {points} points of {count} variables")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the scale {names[0]!r} does not increase")
    record = {name: table[:, index].copy() for index, name in enumerate(names)}
    missing = [name for name in expect if name not in record]
    if missing:
        raise MeasurementError(f"{path}: no vector {missing[0]!r}")
    return record


def read_record(path):
    """The bench's waves from a raw file, or from wrdata text (the pytest cases)."""
    path = Path(path)
    if path.suffix == ".raw":
        return read_raw(path)
    return read(path, scale="time", expect={name: float for name in VECTORS})


# SAMPLING

class Wave:
    def __init__(self, record):
        self.record = record
        self.time = record["time"]
        if "vdd" not in record:
            raise MeasurementError("the record has no vdd")
        self.vdd = float(np.median(record["vdd"]))
        if not 1.0 < self.vdd < 2.5:
            raise MeasurementError(f"supply of {self.vdd:.3g} V in the record")

    def at(self, name, when):
        return np.interp(when, self.time, self.record[name])

    def bit(self, name, when):
        value = self.at(name, when)
        if value < LOW_SHARE * self.vdd:
            return 0
        if value > (1 - LOW_SHARE) * self.vdd:
            return 1
        return None

    def word(self, prefix, when):
        bits = [self.bit(f"{prefix}{index}", when) for index in range(5)]
        if None in bits:
            return None
        return sum(bit << index for index, bit in enumerate(bits))

    def crossings(self, name, rising):
        values = self.record[name] - self.vdd / 2
        above = values > 0
        index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
        start, end = values[index], values[index + 1]
        return self.time[index] - start * (self.time[index + 1] - self.time[index]) / (end - start)

    def outputs(self, when):
        return {"sel_hi": self.bit("sel_hi", when), "sel_lo": self.bit("sel_lo", when),
                "code": self.word("code", when), "boost": self.bit("boost", when)}

    def trims(self, when):
        trims = self.word("trim_hi", when), self.word("trim_lo", when)
        if None in trims:
            raise MeasurementError(f"a trim input is between levels at {when * 1e3:.6f} ms")
        return trims


def events(wave):
    """Clock and reset edges in time order, as (time, name)."""
    found = [(time, "reset") for time in wave.crossings("rst_n", rising=False)]
    found += [(time, "release") for time in wave.crossings("rst_n", rising=True)]
    found += [(time, "rise") for time in wave.crossings("clk", rising=True)]
    found += [(time, "fall") for time in wave.crossings("clk", rising=False)]
    # rst_n starts low, so the record's first instant counts as the assertion
    if wave.record["rst_n"][0] < wave.vdd / 2:
        found.append((wave.time[0], "reset"))
    return sorted(found)


# MONITOR
# The rules of benches/chanctl_monitor.sv, applied to sampled pins. A violation is counted when
# its check turns from passing to failing, so a wrong level held for many clocks counts once.
# Both selects low is judged on every recorded point instead (both_low), not at the samples.

LO, HI, BOTH, NONE = (0, 1), (1, 0), (1, 1), (0, 0)


class Monitor:
    def __init__(self):
        self.violations = []
        self.active = set()
        self.armed = False
        self.trace = []  # (time, selection, boost) of every cycle check with known pins
        self.checks = 0

    def judge(self, kind, bad, time, detail):
        if bad and kind not in self.active:
            self.violations.append(Violation(time, kind, f"{detail} (edge {self.edges})"))
        if bad:
            self.active.add(kind)
        else:
            self.active.discard(kind)

    def reset(self):
        self.armed = True
        self.edges = 0
        self.window_end = SETTLE_CLOCKS
        self.in_overlap = False
        self.overlap_to_hi = False
        self.overlap_start = 0
        self.previous = LO
        self.requests = [None] * (SYNC_EDGES + 1)
        self.active.clear()

    def edge(self, range_bit):
        if self.armed:
            self.edges += 1
            self.requests = [range_bit] + self.requests[:-1]

    def requested(self, hi):
        return any(request == hi for request in self.requests)

    def held_request(self, hi):
        return all(request == hi for request in self.requests[:SYNC_EDGES])

    def check_reset(self, time, pins, trims):
        self.checks += 1
        unknown = None in pins.values()
        self.judge("unknown", unknown, time, "output unknown in reset")
        if unknown:
            return
        selection = (pins["sel_hi"], pins["sel_lo"])
        self.judge("settle", selection != LO or pins["code"] != trims[1], time, "reset does not hold lo with trim_lo")
        self.judge("boost", pins["boost"] != 1, time, "boost off in reset")

    def check_cycle(self, time, pins, trims):
        self.checks += 1
        unknown = None in pins.values()
        self.judge("unknown", unknown, time, "output unknown")
        if unknown:
            return
        selection = (pins["sel_hi"], pins["sel_lo"])
        code, boost = pins["code"], pins["boost"]
        self.trace.append((time, selection, boost))

        # settle state
        if self.edges < SETTLE_CLOCKS:
            self.judge("settle", selection != LO or code != trims[1], time, "settle state left early")
            self.judge("boost", boost != 1, time, "boost off in the settle state")
            self.previous = selection
            return
        self.judge("settle", False, time, "")

        # make-before-break
        can_start = self.previous in (LO, HI) and not self.in_overlap
        bad_overlap = False
        if self.in_overlap:
            step = self.edges - self.overlap_start
            if step < OVERLAP_CLOCKS:
                bad_overlap = selection != BOTH
            else:
                bad_overlap = selection != (HI if self.overlap_to_hi else LO)
            if bad_overlap or step >= OVERLAP_CLOCKS:
                self.in_overlap = False
        elif can_start and selection not in (self.previous, NONE):
            self.overlap_to_hi = self.previous == LO
            early = self.edges < self.window_end
            self.judge("range", early or not self.requested(self.overlap_to_hi), time,
                       "change inside the boost window" if early else "change without a range request")
            if selection == BOTH:
                self.in_overlap = True
                self.overlap_start = self.edges
            else:
                bad_overlap = True
            if not self.overlap_to_hi:
                self.window_end = self.edges + LO_WINDOW_CLOCKS
        else:
            bad_overlap = selection == BOTH
            waiting = (can_start and selection == self.previous and self.edges >= self.window_end
                       and self.held_request(self.previous == LO))
            self.judge("range", waiting, time, "range request not followed")
        self.judge("overlap", bad_overlap, time, "networks not switched make-before-break with the overlap")

        # boost window
        due = self.edges < self.window_end
        self.judge("boost", boost != due, time, "boost off inside its window" if due else "boost on outside a window")

        # trim code
        expected = {HI: trims[0], LO: trims[1], BOTH: trims[0] if self.overlap_to_hi else trims[1]}.get(selection, code)
        self.judge("code", code != expected, time, "code is not the selected range's trim")
        self.previous = selection


def monitor_wave(wave):
    """Monitor of the pins sampled at each falling clock edge, and just after each reset edge."""
    monitor = Monitor()
    for time, name in events(wave):
        if name == "reset":
            monitor.reset()
            when = time + SETTLE_DELAY
            monitor.check_reset(when, wave.outputs(when), wave.trims(when))
        elif not monitor.armed:
            continue
        elif name == "release":
            when = time + SETTLE_DELAY
            monitor.check_cycle(when, wave.outputs(when), wave.trims(when))
        elif name == "rise" and wave.bit("rst_n", time) == 1:
            monitor.edge(wave.bit("range", time))
        elif name == "fall":
            low = wave.bit("rst_n", time)
            if low is None:
                raise MeasurementError(f"rst_n is between levels at {time * 1e3:.6f} ms")
            (monitor.check_cycle if low else monitor.check_reset)(time, wave.outputs(time), wave.trims(time))
    if not monitor.armed:
        raise MeasurementError("rst_n is never asserted in the record")
    return monitor


# ANALOG CHECKS

def intervals(time, bad):
    """(start, end) of each run of bad points."""
    edges = np.diff(np.concatenate(([0], bad.astype(int), [0])))
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    return [(time[start], time[end]) for start, end in zip(starts, ends)]


def both_low(wave, start):
    """Every stretch of recorded points after start with both selects below vdd/2."""
    time = wave.time
    bad = (wave.record["sel_hi"] < wave.vdd / 2) & (wave.record["sel_lo"] < wave.vdd / 2) & (time >= start)
    return [Violation(begin, "both_low", f"both networks open for {(end - begin) * 1e6:.3f} us")
            for begin, end in intervals(time, bad)]


def col_checks(wave, trace, start):
    """COL inside the buffer's swing after start, and lower in each held hi stretch than in the lo
    stretch before it by the detector current across the two feedback resistances."""
    found = []
    time, col = wave.time, wave.record["col"]
    outside = ((col < COL_RANGE[0]) | (col > COL_RANGE[1])) & (time >= start)
    for begin, end in intervals(time, outside):
        span = col[(time >= begin) & (time <= end)]
        found.append(Violation(begin, "col", f"COL between {span.min():.3f} and {span.max():.3f} V, "
                                             f"outside {COL_RANGE[0]} to {COL_RANGE[1]} V"))

    stretches = []
    for when, selection, _ in trace:
        if stretches and stretches[-1][0] == selection and when - stretches[-1][2] < 2 * PERIOD:
            stretches[-1][2] = when
        else:
            stretches.append([selection, when, when])
    level_lo = None
    for selection, begin, end in stretches:
        if selection not in (LO, HI) or end - begin < COL_HELD:
            continue
        level = float(wave.at("col", end))
        if selection == LO:
            level_lo = level
        elif level_lo is not None:
            shift = level_lo - level
            if not COL_SHIFT[0] <= shift <= COL_SHIFT[1]:
                found.append(Violation(end, "col", f"hi level {shift * 1e3:.1f} mV below lo, expected "
                                                   f"{COL_SHIFT[0] * 1e3:.0f} to {COL_SHIFT[1] * 1e3:.0f} mV"))
    return found


def check_record(record):
    """(violations, checks) of a recorded run of the channel bench."""
    wave = Wave(record)
    monitor = monitor_wave(wave)
    releases = wave.crossings("rst_n", rising=True)
    if not len(releases):
        raise MeasurementError("rst_n is never released in the record")
    found = monitor.violations + both_low(wave, wave.time[0] + SETTLE_DELAY)
    found += col_checks(wave, monitor.trace, releases[0])
    return sorted(found, key=lambda violation: violation.time), monitor.checks


# ICARUS

VIOLATION = re.compile(r"violation (\d+\.\d+) us (\w+), (edge \d+: .*)$")
FIGURE = re.compile(r"(\w+) = (\d+)$")


def run(command, folder, what):
    # no time-out of its own: the sign-off tool bounds the whole command by the bench's minutes
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasurementError(f"{what}: {command[0]} did not start: {error}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        raise MeasurementError(f"{what}: {command[0]} exited with {done.returncode}: {tail[0][:160]}")
    return text


def compile_bench(folder, top, sources, root=ROOT):
    output = Path(folder).resolve() / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + [str(Path(root) / name) for name in sources],
        folder, f"iverilog {top}")
    return output


def figures_of(text, names, what):
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise MeasurementError(f"{what}: {match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{what}: no {missing[0]} in its log")
    return found


def parse_random(text, source):
    if "chanctl_tb done" not in text:
        raise MeasurementError(f"{source}: the testbench did not finish")
    counts = figures_of(text, ("clocks", "checks", "failures"), source)
    found = []
    for line in text.splitlines():
        match = VIOLATION.match(line.strip())
        if match:
            found.append(Violation(float(match[1]) * 1e-6, match[2], match[3], source))
        elif line.startswith("violation"):
            raise MeasurementError(f"{source}: garbled line {line.strip()!r}")
    if len(found) != counts["failures"]:
        raise MeasurementError(f"{source}: {len(found)} violations listed, {counts['failures']} counted")
    if counts["checks"] < counts["clocks"]:
        raise MeasurementError(f"{source}: {counts['checks']} checks in {counts['clocks']} clocks")
    return found, counts


def parse_reset(text):
    if "chanctl_reset_tb done" not in text:
        raise MeasurementError("reset test: the testbench did not finish")
    counts = figures_of(text, ("reset_checks", "unknown_outputs"), "reset test")
    if counts["reset_checks"] == 0:
        raise MeasurementError("reset test: no checks")
    return counts


def random_sweep(folder, seeds=SEEDS, steps=STEPS, root=ROOT):
    bench = compile_bench(folder, "chanctl_tb", (RTL[0], MONITOR, RANDOM_BENCH), root)
    found, logs = [], []
    for seed in seeds:
        source = f"icarus seed {seed}"
        text = run(["vvp", "-n", str(bench), f"+seed={seed}", f"+steps={steps}"], folder, source)
        logs.append(f"== {source}\n{text}")
        violations, counts = parse_random(text, source)
        found += violations
    (Path(folder) / "chanctl_tb.log").write_text("".join(logs))
    return found


def reset_test(folder, root=ROOT):
    bench = compile_bench(folder, "chanctl_reset_tb", (RTL[0], RESET_BENCH), root)
    text = run(["vvp", "-n", str(bench)], folder, "reset test")
    (Path(folder) / "chanctl_reset_tb.log").write_text(text)
    return parse_reset(text)


# NGSPICE

def model_path(header, root=ROOT):
    """The model for pre_osdi, or None where the header already loads it."""
    if "aegpyrochannel.osdi" in Path(header).read_text():
        return None
    path = Path(root) / MODEL
    if not path.is_file():
        raise MeasurementError(f"{MODEL}: missing, build it with make model")
    return path


def channel_bench(folder, header, netlist, root=ROOT):
    folder = Path(folder)
    for path in (header, netlist, *(Path(root) / name for name in (CONTROLLER, FIXTURE, TEMPLATE))):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing file")
    vvp = compile_bench(folder, "chanctl_cosim", RTL, root)
    stimulus = sequence()
    (folder / DECK).write_text(compose(header, netlist, stimulus, vvp.name, model_path(header, root), root))
    # the kit's cells are read in the same compatibility mode as in the sign-off tool's own runs
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    record = folder / RECORD
    if record.exists():
        record.unlink()
    text = run(["ngspice", "-b", DECK], folder, "ngspice")
    (folder / "logic_ngspice.log").write_text(text)
    check_log(text, folder / "logic_ngspice.log")
    return check_record(read_record(record))


# COMMAND

def report(violations, unknown, folder):
    lines = [violation.line() for violation in violations]
    (Path(folder) / "logic_failures.log").write_text("".join(line + "\n" for line in lines))
    for kind in KINDS:
        count = sum(violation.kind == kind for violation in violations)
        if count:
            print(f"logicbench: {count} {kind} failures", file=sys.stderr)
    for line in lines[:20]:
        print(f"logicbench: {line}", file=sys.stderr)
    if len(lines) > 20:
        print(f"logicbench: {len(lines) - 20} more in {Path(folder) / 'logic_failures.log'}", file=sys.stderr)
    if unknown:
        print(f"logicbench: {unknown} unknown output bits in the reset test, see chanctl_reset_tb.log",
              file=sys.stderr)
    return f"failures = {len(violations)}\nunknown_outputs = {unknown}\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegpyro.logicbench")
    parser.parse_args(arguments)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        print(f"logicbench: {', '.join(unset)} not set, run it from the sign-off tool", file=sys.stderr)
        return 2
    folder, header, netlist = (os.environ[name] for name in names)
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            print(f"logicbench: {tool} is not installed", file=sys.stderr)
            return 1

    try:
        reset = reset_test(folder)
        violations = random_sweep(folder)
        found, _ = channel_bench(folder, header, netlist)
        violations += found
    except MeasurementError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(violations, reset["unknown_outputs"], folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
