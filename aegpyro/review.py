"""Plain ngspice runs of the design review, at the corners each finding names.

Run as `python3 -m aegpyro.review NAME`. Each run writes a header with the kit's models for
its corner, with the resistor and MIM corner that goes with it, then the deck from
benches/review, and collects every `name = value` line that ngspice prints. The table goes
to doc/review/NAME.txt, which is committed.

`crossings` runs every deck of CROSSING_DECKS at every crossing of the supply, temperature,
process and passive corners. Channel benches that write vectors rather than print figures
are measured with their aegpyro.post function. A figure with a bound is marked met or
missed, and a run that fails is written as failed with its reason.

Decks that use the feedback core run its extraction with parallel units merged,
build/extracted/fbcore_merged.spice, which `make extract` writes from the drawn layout, as
the channel's benches do. Every other block is its schematic.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aegpyro import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK / "sky130A/libs.tech/combined"
CELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TIMEOUT_S = 1800
FLICKER_SHARE = 0.01
EXTRACTED = ROOT / "build/extracted/fbcore_merged.spice"
BLOCKS = ".include benches/blocks.sp"
CORE = ".include ip/fbcore.sp"
# replica_op skews the replica sink's threshold by its schematic name, which the extraction renames
SCHEMATIC_CORE = {"replica_op"}

# CORNERS
# name: process, vdd, temperature, resistors and MIM capacitors
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "tt_cold": ("tt", 1.8, 0, "typical"),
    "tt_hot": ("tt", 1.8, 70, "typical"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
    "sf": ("sf", 1.8, 27, "typical"),
    "fs": ("fs", 1.8, 27, "typical"),
    "ff_hot_low_supply": ("ff", 1.62, 70, "low"),
    "ss_hot": ("ss", 1.62, 70, "high"),
    "ff_cold": ("ff", 1.98, 0, "low"),
    "ss_cold_passives_low": ("ss", 1.62, 0, "low"),
    "ff_hot_passives_high": ("ff", 1.98, 70, "high"),
}
# parameter file suffix and rescap file stem of each passive corner
PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
RUNS = {
    "trimdac_dc": ("tt_cold", "tt", "tt_hot", "ff_hot", "ss_cold"),
    "replica_op": ("tt_cold", "tt", "tt_hot", "ss_cold", "ff_hot", "sf", "fs"),
    "fbnet_cf": ("tt", "ss_cold", "ff_hot"),
    "flicker": ("tt", "ff_hot"),
}

# CROSSINGS
CROSSINGS = ("tt", "ss_cold", "ff_hot_low_supply", "ss_hot", "ff_cold", "sf", "fs",
             "ss_cold_passives_low", "ff_hot_passives_high")
# post names the bench in aegpyro.post that measures the files a deck writes; bounds maps a
# figure to (min, max), and None leaves that side open
Deck = namedtuple("Deck", "name path post bounds", defaults=(None, {}))
CROSSING_DECKS = (
    Deck("ota_open", "benches/review/ota_open.sp"),
    Deck("bufcol_dc", "benches/review/bufcol_dc.sp"),
    Deck("ibias_dc", "benches/review/ibias_dc.sp"),
    Deck("trimdac_dc", "benches/review/trimdac_dc.sp", bounds={"error_pct": (None, 0.5)}),
    Deck("replica_op", "benches/review/replica_op.sp", bounds={"replica_ratio": (0.995, 1.005)}),
    Deck("fbnet_cf", "benches/review/fbnet_cf.sp"),
    # 50 fA at 100 mV is 0.5 % of the hi range's full scale
    Deck("clamp_iv", "benches/review/clamp_iv.sp", bounds={"leak_down_fa": (None, 50), "leak_up_fa": (None, 50)}),
    Deck("ac", "benches/ac.sp", "ac", {
        "zt_hi_ratio": (0.6, 1.6), "zt_lo_ratio": (0.6, 1.6),
        "bw_hi_hz": (500, 3000), "bw_lo_hz": (500, 3000)}),
    Deck("loop", "benches/loop.sp", "loop", {"pm_hi_deg": (50, None), "pm_lo_deg": (50, None)}),
    Deck("replica", "benches/replica.sp", "replica", {"pm_deg": (50, None)}),
)
PARALLEL_RUNS = 2

FIGURE = re.compile(r"^([\w.]+) += +(\S+)$")
STEP = re.compile(r"^step (\S+)$")
FAILURE = re.compile(r"(?m)^\s*(?:error|Error|ERROR)\b[: ].*$|^.*fatal error.*$|^.*simulation\(s\) aborted.*$"
                     r"|^.*[Tt]imestep too small.*$")


def failure(text, what):
    """Raise when ngspice reported an error, quoting the first such line."""
    if match := FAILURE.search(text):
        raise MeasurementError(f"{what}: ngspice failed: {match.group(0).strip()}\n{text[-2000:]}")


def figures(text, what):
    """Every `name = value` that ngspice printed, with the step echoed before it."""
    failure(text, what)
    rows, step = [], ""
    for line in text.splitlines():
        if match := STEP.match(line.strip()):
            step = match.group(1)
        elif match := FIGURE.match(line.strip()):
            try:
                rows.append((step, match.group(1), float(match.group(2))))
            except ValueError:
                raise MeasurementError(f"{what}: {line.strip()!r} is not a number") from None
    if not rows:
        raise MeasurementError(f"{what}: no figures printed")
    return rows


def header(corner, title):
    process, vdd, temp, passives = CORNERS[corner]
    suffix, rescap = PASSIVES[passives]
    lines = [f"* {title} at {corner}: {process}, {vdd} V, {temp} C, resistors and MIM {passives}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{suffix}.spice",
             f"continuous/parameters_cap_{suffix}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}", ".option num_threads=1 gmin=1e-15 abstol=1e-15",
              f".include {ROOT}/ip/junction.sp"]
    return "\n".join(lines) + "\n"


def _expanded(body):
    """The lines of a deck body, with benches/blocks.sp written out in place."""
    lines = []
    for line in body.splitlines():
        if line.strip() == BLOCKS:
            lines += (ROOT / "benches/blocks.sp").read_text().splitlines()[1:]
        else:
            lines.append(line)
    return lines


def uses_core(body):
    return any(line.strip() == CORE for line in _expanded(body))


def with_extracted_core(body, extracted=EXTRACTED):
    """The deck body with the schematic feedback core replaced by its extraction.

    A body that does not use the core is returned as it is.
    """
    lines = _expanded(body)
    if not any(line.strip() == CORE for line in lines):
        return body
    if not Path(extracted).is_file():
        raise MeasurementError(f"{extracted}: missing; run make extract first")
    return "\n".join(f".include {extracted}" if line.strip() == CORE else line for line in lines) + "\n"


def extracted_core(path):
    """Whether the deck at path runs the drawn core's extraction rather than its schematic."""
    return Path(path).stem not in SCHEMATIC_CORE and uses_core((ROOT / path).read_text())


def run(path, corner, post_figures=None):
    """Run the deck at path (from the project root) at a corner, in a folder of its own.

    Returns (step, figure, value) rows: the deck's printed figures, or those that
    post_figures computes from the files the deck wrote.
    """
    what = f"{Path(path).stem} at {corner}"
    deck = ROOT / path
    if not deck.is_file():
        raise MeasurementError(f"{what}: no deck {path}")
    body = deck.read_text().split("\n", 1)[1]
    if extracted_core(path):
        body = with_extracted_core(body)
    text = header(corner, Path(path).stem)
    if "controls" in body:
        text += f".include {CELLS}\n"
    with tempfile.TemporaryDirectory() as folder:
        # the deck's includes are relative to the project root
        Path(folder, ".spiceinit").write_text(
            f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset sourcepath = ( {ROOT} )\n")
        Path(folder, "run.sp").write_text(text + body)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{what}: ngspice had not finished after {TIMEOUT_S} s") from None
        except OSError as error:
            raise MeasurementError(f"{what}: ngspice did not start: {error}") from None
        output = done.stdout + done.stderr
        if done.returncode != 0:
            raise MeasurementError(f"{what}: ngspice exited with {done.returncode}\n{output[-2000:]}")
        if post_figures is None:
            return figures(output, what)
        failure(output, what)
        try:
            computed = post_figures(Path(folder))
        except MeasurementError as error:
            raise MeasurementError(f"{what}: {str(error).replace(folder + '/', '')}") from None
    for name, value in computed.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{what}: {name} came out as {value}")
    return [("", name, value) for name, value in computed.items()]


def measurement(bench):
    """The aegpyro.post function of a bench, imported only when a run needs it."""
    try:
        from aegpyro import post
    except ImportError as error:
        raise MeasurementError(f"aegpyro.post does not import: {error}") from None
    if bench not in post.BENCHES:
        raise MeasurementError(f"aegpyro.post has no bench {bench}")
    return post.BENCHES[bench]


def simulate(deck, corner):
    return run(f"benches/review/{deck}.sp", corner)


def trim_summary():
    """The trim figures of every mismatch sample of the latest sign-off run of the trim bench."""
    logs = sorted(ROOT.glob("build/signoff/*/spec/trim/tt_sample_*/command.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        raise MeasurementError("no trim samples under build/signoff; run the trim bench with --samples 40 first")
    folder = logs[-1].parent.parent
    names = ("code_hi", "code_lo", "pretrim_hi_pct", "pretrim_lo_pct", "err_hi_pct", "err_lo_pct", "span_exhausted")
    lines = [f"{'sample':8} " + " ".join(f"{name:>15}" for name in names)]
    samples = sorted(folder.glob("tt_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    for log in samples:
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasurementError(f"{log}: no {', '.join(missing)}")
        lines.append(f"{log.parent.name.rsplit('_', 1)[1]:8} " + " ".join(f"{float(found[name]):15.4g}" for name in names))
    return lines


def largest_flicker(rows, share=FLICKER_SHARE):
    """The noise totals and the 1/f contributions of at least share of their total, largest first.

    A contribution such as onoise_total.m.x1.1overf belongs to onoise_total.
    """
    totals = {figure: value for _, figure, value in rows if figure in ("onoise_total", "inoise_total")}
    if not totals:
        raise MeasurementError("no noise totals printed")
    kept = [row for row in rows if row[1] in totals]
    parts = []
    for row in rows:
        total = row[1].split(".", 1)[0]
        if row[1].endswith("1overf") and total in totals and row[2] >= share * totals[total]:
            parts.append(row)
    return kept + sorted(parts, key=lambda row: -row[2])


def judge(value, bound):
    low, high = bound
    return "missed" if (low is not None and value < low) or (high is not None and value > high) else "met"


def bound_text(bound):
    low, high = bound
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def crossing_table(decks, crossings, results):
    """The table of every deck's figures across the crossings, and the list of failures.

    results maps (deck name, crossing) to that run's (step, figure, value) rows, or to the
    MeasurementError that stopped it. A figure that one run printed and another did not is a
    failure of the other run.
    """
    rows, misses, failures = [], [], []
    for deck in decks:
        keys = []
        for crossing in crossings:
            outcome = results[deck.name, crossing]
            if isinstance(outcome, MeasurementError):
                reason, where = str(outcome).splitlines()[0], f"{deck.name} at {crossing}: "
                failures.append(reason if reason.startswith(where) else where + reason)
                continue
            keys += [(step, figure) for step, figure, _ in outcome if (step, figure) not in keys]
        keys += [("", figure) for figure in deck.bounds if figure not in (key[1] for key in keys)]
        for step, figure in keys or [("", "-")]:
            bound = deck.bounds.get(figure)
            cells = []
            for crossing in crossings:
                outcome = results[deck.name, crossing]
                if isinstance(outcome, MeasurementError):
                    cells.append("failed")
                    continue
                values = [value for other_step, name, value in outcome if (other_step, name) == (step, figure)]
                if len(values) != 1:
                    cells.append("failed")
                    failures.append(f"{deck.name} at {crossing}: {figure} "
                                    f"{'not printed' if not values else 'printed more than once'}")
                    continue
                cell = f"{values[0]:.4g}"
                if bound:
                    verdict = judge(values[0], bound)
                    cell += f" {verdict}"
                    if verdict == "missed":
                        misses.append(f"{deck.name} {figure}{' ' + step if step else ''} at {crossing}: "
                                      f"{values[0]:.4g} ({bound_text(bound)})")
                cells.append(cell)
            rows.append([deck.name, step or "-", figure, bound_text(bound) if bound else "", *cells])

    titles = ["deck", "step", "figure", "bound", *crossings]
    widths = [max(len(row[column]) for row in [titles, *rows]) for column in range(len(titles))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [titles, *rows]]
    lines += ["", "Missed bounds:" if misses else "Missed bounds: none", *(f"  {miss}" for miss in misses)]
    lines += ["", "Failed runs:" if failures else "Failed runs: none", *(f"  {failure}" for failure in failures)]
    return lines, failures


def run_crossings(decks=CROSSING_DECKS, crossings=CROSSINGS):
    jobs = [(deck, crossing) for crossing in crossings for deck in decks]

    def outcome(job):
        deck, crossing = job
        try:
            return run(deck.path, crossing, deck.post and measurement(deck.post))
        except MeasurementError as error:
            return error

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        outcomes = list(pool.map(outcome, jobs))
    return crossing_table(decks, crossings, {(deck.name, crossing): result
                                             for (deck, crossing), result in zip(jobs, outcomes)})


def write(name, lines, first):
    out = ROOT / "doc/review" / f"{name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(first + "\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    names = (*RUNS, "trim", "crossings")
    if len(arguments) != 1 or arguments[0] not in names:
        print(f"usage: python3 -m aegpyro.review {{{','.join(names)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    if name == "crossings":
        lines, failures = run_crossings()
        write(name, lines, "Written by make review-crossings (plain ngspice, kit models of sky130A); feedback core extracted from its layout (schematic in replica_op, which alters a device by name), other blocks schematic.")
        if failures:
            print(f"{len(failures)} failed runs or figures", file=sys.stderr)
        return 1 if failures else 0
    try:
        if name == "trim":
            write(name, trim_summary(), f"Written by python3 -m aegpyro.review {name} from the trim bench's 40 samples; feedback core extracted from its layout, other blocks schematic.")
            return 0
        lines = [f"{'corner':10} {'step':8} {'figure':24} value"]
        for corner in RUNS[name]:
            rows = simulate(name, corner)
            if name == "flicker":
                rows = largest_flicker(rows)
            lines += [f"{corner:10} {step or '-':8} {figure:24} {value:.6g}" for step, figure, value in rows]
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1
    source = "feedback core extracted from its layout, other blocks schematic" \
        if extracted_core(f"benches/review/{name}.sp") else "schematic"
    write(name, lines, f"Written by python3 -m aegpyro.review {name}, plain ngspice; {source}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
