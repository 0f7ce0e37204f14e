import csv
import math
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import delay, liberty
from ..errors import EfsetError
from ..extract.netlist import parse_subckt
from ..files import commit, replacing
from ..progress import Count, say
from ..solver import circuit, transient
from ..spice import render
from ..spice.runner import Runner
from ..strike import inject, strike

CELLS = ("nand3_1", "a211oi_2", "mux2_1", "inv_8")
CORNER = "tt_025C_1v80"
RESULTS = Path("results/fo4.csv")
# a 100 ps rail-to-rail ramp is a 60 ps input slew between 20% and 80%
RAMP = 100e-12
FANOUT = 4
PS = 1e-12
RELATIVE = 0.05
FLOOR = 2e-12
KIT_LIMIT = 10.0

COLUMNS = ["cell", "arc", "pin", "edge", "side", "input_slew_ps",
           "solver_delay_ps", "ngspice_delay_ps", "kit_delay_ps", "delay_error_pct", "kit_delay_error_pct",
           "lumped_delay_ps", "lumped_kit_delay_error_pct",
           "solver_slew_ps", "ngspice_slew_ps", "kit_slew_ps", "slew_error_pct", "kit_slew_error_pct",
           "lumped_slew_ps", "lumped_kit_slew_error_pct", "written"]
FIGURES = ("delay", "slew")
# figures set beside the kit
SOURCES = (("solver", "copies (solver)"), ("ngspice", "copies (ngspice)"), ("lumped", "lumped load (ngspice)"))


class Fo4Error(EfsetError, ValueError):
    pass


def bound(reference):
    """Largest |solver - ngspice| a written arc may show, in seconds."""
    return max(RELATIVE * abs(reference), FLOOR)


def within(value, reference):
    return abs(value - reference) <= bound(reference)


def percent(value, reference):
    return (value - reference) / reference * 100


@dataclass
class Row:
    """One arc; times in seconds."""
    cell: str
    arc: str
    pin: str
    edge: str
    side: str
    input_slew: float
    solver_delay: float
    ngspice_delay: float
    kit_delay: float
    solver_slew: float
    ngspice_slew: float
    kit_slew: float
    written: bool
    # ngspice with the lumped load
    lumped_delay: float = math.nan
    lumped_slew: float = math.nan

    def figure(self, source, name):
        return getattr(self, f"{source}_{name}")

    def error(self, name):
        return percent(self.figure("solver", name), self.figure("ngspice", name))

    def kit_error(self, name, source="solver"):
        return percent(self.figure(source, name), self.figure("kit", name))


def median_kit_error(rows, name):
    """Median of |solver - kit| in percent over the written rows; nan when one of them has no solver figure."""
    errors = [abs(row.kit_error(name)) for row in rows if row.written]
    if not errors or any(math.isnan(error) for error in errors):
        return math.nan
    return statistics.median(errors)


def median_all(rows, name, source):
    """Median of |source - kit| in percent over every row, written or left out; nan when a row has no figure."""
    errors = [abs(row.kit_error(name, source)) for row in rows]
    if not errors or any(math.isnan(error) for error in errors):
        return math.nan
    return statistics.median(errors)


def median_lines(rows):
    """The medians over every arc against the kit, one line per figure."""
    lines = []
    for name in FIGURES:
        parts = [f"{label} {pct(median_all(rows, name, source)) or 'none'}%" for source, label in SOURCES]
        lines.append(f"median |error| of the {name} against the kit over all {len(rows)} arcs, written and left out: "
                     + ", ".join(parts))
    return lines


# kit figures
def kit_group(cell, arc):
    """The timing group of the arc's pin and output edge whose timing_sense is the arc's sense."""
    groups = [group for group in cell.arcs(arc.pin, arc.edge, arc.output) if group.timing.timing_sense == arc.sense]
    if len(groups) != 1:
        raise Fo4Error(f"{cell.path}, cell {cell.name}: {len(groups)} timing groups from {arc.pin} to {arc.output} "
                       f"of sense {arc.sense} for arc {arc.name}, where one is needed")
    if groups[0].transition is None:
        raise Fo4Error(f"{cell.path}, cell {cell.name}: timing group from {arc.pin} at line {groups[0].timing.line} "
                       f"has no {arc.edge}_transition for arc {arc.name}")
    return groups[0]


def load(library, cell):
    """FO4 load in farads: four times the Liberty capacitance of the pin the load copies are driven on."""
    found = library.cells.get(cell.name)
    pin = found.pins.get(cell.load_pin) if found else None
    if pin is None or pin.capacitance is None:
        raise Fo4Error(f"{library.path}, cell {cell.name}: no capacitance on load pin {cell.load_pin}")
    return FANOUT * pin.capacitance * library.capacitance_unit


def kit_library(config, shorts, path=None):
    return liberty.read(path or config.kit.liberty(CORNER), [config.cell(short).name for short in shorts])


# solver timings
def crossing(times, wave, level, edge):
    """First time the wave passes level in the direction of edge, linear between samples; None if it never does."""
    past = wave > level if edge == "rise" else wave < level
    entered = np.flatnonzero(past[1:] & ~past[:-1])
    if entered.size == 0:
        return None
    k = entered[0] + 1
    return times[k - 1] + (level - wave[k - 1]) * (times[k] - times[k - 1]) / (wave[k] - wave[k - 1])


def measured(times, input_wave, output_wave, bench, thresholds, vdd):
    arc = bench.arc

    def at(wave, level, edge, node):
        found = crossing(times, wave, level * vdd, edge)
        if found is None:
            raise Fo4Error(f"cell {arc.cell} arc {arc.name}: {node} does not {edge} through {level:g} of VDD in the solver run")
        return found

    in_edge, out_edge = bench.input_edge, bench.output_edge
    start = at(input_wave, thresholds.input(in_edge), in_edge, "the input")
    end = at(output_wave, thresholds.output(out_edge), out_edge, "the output")
    first, second = (at(output_wave, level, out_edge, "the output") for level in thresholds.slew_levels(out_edge))
    input_first, input_second = (at(input_wave, level, in_edge, "the input") for level in thresholds.slew_levels(in_edge))
    derate = thresholds.slew_derate
    return delay.Timing(end - start, (second - first) / derate, (input_second - input_first) / derate)


def solver_timings(config, short, arcs, ramp=RAMP, thresholds=delay.TT, folder="build/extracted", tables="build/tables"):
    """Timing of the arcs of one cell from one solver batch, keyed by arc."""
    cell = config.cell(short)
    text, _ = strike.extracted(cell, folder)
    subckt = parse_subckt(text, cell.name)
    # every bench is copy 0: the batch needs circuits with the same node names
    benches = [delay.testbench(config, cell, subckt, arc, 0, ramp) for arc in arcs]
    circuits = [circuit.read(render.block("delay", "circuit", vdd=f"{config.vdd:g}", elements="\n".join(bench.lines)),
                             config.kit.spice, f"{short} {bench.arc.name}") for bench in benches]
    engine = transient.for_circuits(circuits, config.vdd, tables)
    shape = transient.Shape.of(inject.Shape.from_config(config.pulse))
    stop = delay.check_time(benches) + delay.TAIL
    run = engine.run(circuits, [None] * len(circuits), stop, [[bench.input, bench.output] for bench in benches], shape)
    return {bench.arc: measured(run.time, run.volts[b, 0], run.volts[b, 1], bench, thresholds, config.vdd)
            for b, bench in enumerate(benches)}


# ngspice and solver runs
def side_text(arc):
    return " ".join(f"{name}={value}" for name, value in arc.side)


def leave_out_names(config, shorts, left_out):
    """(cell, arc name) pairs from a mapping of cell to arc names; cells outside the run are passed over."""
    pairs = set()
    for short, names in dict(left_out).items():
        if short not in shorts:
            continue
        known = {arc.name for arc in delay.arcs(config.cell(short))}
        for name in names:
            if name not in known:
                raise Fo4Error(f"left-out arc {name} is not an arc of cell {short}")
            pairs.add((short, name))
    return pairs


@dataclass
class Walls:
    solver: float
    ngspice: float


def run(config, shorts=CELLS, left_out=None, ramp=RAMP, liberty_path=None, runner=None, folder="build/extracted",
        tables="build/tables"):
    """Rows of every arc of the cells and the wall times of the solver and of ngspice."""
    library = kit_library(config, shorts, liberty_path)
    thresholds = delay.Thresholds.of(library)
    skipped = leave_out_names(config, shorts, left_out or {})
    arcs = {short: delay.arcs(config.cell(short)) for short in shorts}
    loads = {short: load(library, config.cell(short)) for short in shorts}
    groups = {arc: kit_group(library.cells[config.cell(short).name], arc) for short in shorts for arc in arcs[short]}

    # one uncached worker, so that the wall time compares with the solver's
    runner = runner or Runner(folder="build/runs/fo4", cache=None, workers=1)
    started = time.perf_counter()
    spice = delay.measure(config, [arc for short in shorts for arc in arcs[short]], ramp, thresholds, runner, folder)
    ngspice_wall = time.perf_counter() - started
    say(f"ngspice FO4 decks of {len(shorts)} cells done after {ngspice_wall:.0f} s; the own solver next")

    # own solver
    started = time.perf_counter()
    own = {}
    count = Count("fo4 solver", len(shorts), "cells")
    for short in shorts:
        try:
            own |= solver_timings(config, short, arcs[short], ramp, thresholds, folder, tables)
        except transient.SolverError as error:
            # the cell's rows carry no solver figure and so fail the ngspice bound
            print(f"solver failed on {short}: {error}", file=sys.stderr)
        count.add(note=short)
    solver_wall = time.perf_counter() - started

    started = time.perf_counter()
    lumped = delay.measure(config, [arc for short in shorts for arc in arcs[short]], ramp, thresholds, runner, folder,
                           loads=loads, stem="lumped")
    say(f"ngspice decks with the lumped load of {len(shorts)} cells done after {time.perf_counter() - started:.0f} s")

    # rows with the kit figures
    rows = []
    missing = delay.Timing(math.nan, math.nan, math.nan)
    for short in shorts:
        for arc in arcs[short]:
            reference, group = spice[arc], groups[arc]
            found = own.get(arc, missing)
            rows.append(Row(short, arc.name, arc.pin, arc.edge, side_text(arc), reference.input_slew,
                            found.delay, reference.delay, group.delay.lookup(reference.input_slew, loads[short]),
                            found.slew, reference.slew, group.transition.lookup(reference.input_slew, loads[short]),
                            (short, arc.name) not in skipped, lumped[arc].delay, lumped[arc].slew))
    return rows, Walls(solver_wall, ngspice_wall)


# results file
def ps(value):
    return "" if math.isnan(value) else f"{value / PS:.3f}"


def pct(value):
    return "" if math.isnan(value) else f"{value:.2f}"


def write(path, rows, command):
    path = Path(path)
    with replacing(path, newline="") as handle:
        handle.write(f"# written by `{command}` at commit {commit()}; solver and ngspice on the extracted netlist with "
                     f"an FO4 load of plain kit copies, ngspice again with a lumped load of four times the kit's pin "
                     f"capacitance (lumped_*), kit figures from the {CORNER} Liberty\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.cell, row.arc, row.pin, row.edge, row.side, ps(row.input_slew),
                             ps(row.solver_delay), ps(row.ngspice_delay), ps(row.kit_delay),
                             pct(row.error("delay")), pct(row.kit_error("delay")),
                             ps(row.lumped_delay), pct(row.kit_error("delay", "lumped")),
                             ps(row.solver_slew), ps(row.ngspice_slew), ps(row.kit_slew),
                             pct(row.error("slew")), pct(row.kit_error("slew")),
                             ps(row.lumped_slew), pct(row.kit_error("slew", "lumped")), "yes" if row.written else "no"])
        for line in median_lines(rows):
            handle.write(f"# {line}\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Fo4Error(f"{path} not found; efset fo4 writes it")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if not line.startswith("#")]
    reader = csv.reader([line for _, line in lines])
    header = next(reader, None)
    if header is None:
        raise Fo4Error(f"{path}: no header line")
    if header != COLUMNS:
        missing = [name for name in COLUMNS if name not in header]
        unknown = [name for name in header if name not in COLUMNS]
        where = f"{path}, line {lines[0][0]}"
        if missing:
            raise Fo4Error(f"{where}: columns lack {', '.join(missing)}")
        if unknown:
            raise Fo4Error(f"{where}: unknown columns {', '.join(unknown)}")
        raise Fo4Error(f"{where}: columns are not in the order {', '.join(COLUMNS)}")
    rows = []
    for (number, _), values in zip(lines[1:], reader):
        if len(values) != len(COLUMNS):
            raise Fo4Error(f"{path}, line {number}: {len(values)} fields for {len(COLUMNS)} columns")
        entry = dict(zip(COLUMNS, values))

        def seconds(column):
            text = entry[column]
            if not text:
                return math.nan
            try:
                return float(text) * PS
            except ValueError:
                raise Fo4Error(f"{path}, line {number}: {column} {text!r} is not a number") from None

        if entry["written"] not in ("yes", "no"):
            raise Fo4Error(f"{path}, line {number}: written {entry['written']!r} is not yes or no")
        rows.append(Row(entry["cell"], entry["arc"], entry["pin"], entry["edge"], entry["side"], seconds("input_slew_ps"),
                        seconds("solver_delay_ps"), seconds("ngspice_delay_ps"), seconds("kit_delay_ps"),
                        seconds("solver_slew_ps"), seconds("ngspice_slew_ps"), seconds("kit_slew_ps"),
                        entry["written"] == "yes", seconds("lumped_delay_ps"), seconds("lumped_slew_ps")))
    if not rows:
        raise Fo4Error(f"{path}: no arcs")
    return rows


# pass gates
@dataclass
class Gate:
    summary: str
    failure: str | None


def ngspice_gate(rows, name):
    # the solver's own accuracy holds on every arc, written to the Liberty or not
    written = list(rows)

    def excess(row):
        gap = abs(row.figure("solver", name) - row.figure("ngspice", name))
        return math.inf if math.isnan(gap) else gap / bound(row.figure("ngspice", name))

    misses = [row for row in written if not excess(row) <= 1]
    label = f"solver against ngspice, {name}, bound max({RELATIVE * 100:g}%, {FLOOR / PS:g} ps)"
    if not written:
        return Gate(f"{label}: no arcs, FAIL", f"no arcs for the {name} bound")
    worst = max(written, key=excess)
    gap = worst.figure("solver", name) - worst.figure("ngspice", name)
    summary = (f"{label}: worst {worst.cell} {worst.arc} {worst.error(name):+.2f}% ({gap / PS:+.2f} ps against "
               f"{bound(worst.figure('ngspice', name)) / PS:.2f} ps), {'FAIL' if misses else 'PASS'}")
    if not misses:
        return Gate(summary, None)
    first = max(misses, key=excess)
    solved = first.figure("solver", name)
    failure = (f"{first.cell} {first.arc}: solver {name} {ps(solved) or 'missing'} ps against ngspice "
               f"{ps(first.figure('ngspice', name))} ps, past the bound of {bound(first.figure('ngspice', name)) / PS:.2f} ps")
    if len(misses) > 1:
        failure += f", and {len(misses) - 1} more arcs"
    return Gate(summary, failure)


def kit_gate(rows, name):
    written = sum(row.written for row in rows)
    value = median_kit_error(rows, name)
    label = f"solver against the kit, {name}, limit {KIT_LIMIT:g}%"
    if not written:
        return Gate(f"{label}: no written arcs, FAIL", f"no written arcs for the kit {name} median")
    if math.isnan(value):
        blank = sum(row.written and math.isnan(row.kit_error(name)) for row in rows)
        failure = f"no median kit {name} error: {blank} of {written} written arcs have no solver figure"
        return Gate(f"{label}: no median, FAIL", failure)
    passed = value <= KIT_LIMIT
    summary = f"{label}: median |error| {value:.2f}% over {written} written arcs, {'PASS' if passed else 'FAIL'}"
    failure = None if passed else f"median |solver - kit| {name} error is {value:.2f}% over {written} written arcs, past {KIT_LIMIT:g}%"
    return Gate(summary, failure)


def gates(rows):
    return [ngspice_gate(rows, name) for name in FIGURES] + [kit_gate(rows, name) for name in FIGURES]


def summary(rows, found):
    """The last line of efset fo4 and its exit status. Every arc is held to the ngspice bound, so a left-out arc past
    it fails too; left out means left out of the kit medians."""
    def missed(row):
        return not all(within(row.figure("solver", name), row.figure("ngspice", name)) for name in FIGURES)

    misses = [row for row in rows if missed(row)]
    apart = [row for row in rows if not row.written]
    apart_misses = sum(missed(row) for row in apart)
    counts = (f"{len(rows) - len(misses)} arcs within the ngspice bound, {len(misses) or 'none'} past it,"
              f" {len(apart) or 'none'} left out of the kit medians"
              + (f" ({apart_misses} of them past the ngspice bound)" if apart else ""))
    failures = [gate.failure for gate in found if gate.failure]
    if failures:
        more = f" (and {len(failures) - 1} more gates)" if len(failures) > 1 else ""
        return f"fo4 failed: {counts}; {failures[0]}{more}", 1
    return f"fo4 passed: {counts}; kit medians of {len(rows) - len(apart)} written arcs within {KIT_LIMIT:g}%", 0


# printed report
def table(rows):
    head = (f"{'cell':9} {'arc':22} {'in ps':>6} | {'delay ps: solver':>16} {'ngspice':>8} {'kit':>8} {'ng %':>7} {'kit %':>7}"
            f" {'lumped':>8} {'kit %':>7} | {'slew ps: solver':>15} {'ngspice':>8} {'kit':>8} {'ng %':>7} {'kit %':>7}"
            f" {'lumped':>8} {'kit %':>7}")
    lines = [head]
    for row in rows:
        parts = [f"{row.cell:9} {row.arc:22} {ps(row.input_slew):>6} |"]
        for name, width in (("delay", 16), ("slew", 15)):
            miss = "" if within(row.figure("solver", name), row.figure("ngspice", name)) else "*"
            parts.append(f"{ps(row.figure('solver', name)) + miss:>{width}} {ps(row.figure('ngspice', name)):>8} "
                         f"{ps(row.figure('kit', name)):>8} {pct(row.error(name)):>7} {pct(row.kit_error(name)):>7} "
                         f"{ps(row.figure('lumped', name)):>8} {pct(row.kit_error(name, 'lumped')):>7}")
        lines.append(" ".join(parts[:2]) + " | " + parts[2])
    return lines


def main(config, shorts, command, reread=False, path=None, left_out=None, workers=1):
    """The fo4 subcommand: 0 when every gate passes, 1 otherwise."""
    path = Path(path or RESULTS)
    if reread:
        rows, walls = read(path), None
    else:
        runner = Runner(folder="build/runs/fo4", cache=None, workers=workers)
        rows, walls = run(config, shorts, left_out, runner=runner)
        # the wall times compare only where ngspice had one worker, as the solver has one core
        walls = walls if workers == 1 else None
        write(path, rows, command)

    # written and left-out arcs
    written = [row for row in rows if row.written]
    apart = [row for row in rows if not row.written]
    print("\n".join(table(written)))
    if apart:
        print("left out, not gated:")
        print("\n".join(table(apart)[1:]))
    print(f"* past the bound max({RELATIVE * 100:g}% of ngspice, {FLOOR / PS:g} ps); errors are solver against ngspice, "
          f"solver against the kit and the lumped load in ngspice against the kit, signed")
    # gates and medians
    found = gates(rows)
    for gate in found:
        print(gate.summary)
    print("\n".join(median_lines(rows)))
    if walls:
        print(f"wall time: solver {walls.solver:.1f} s with its table load, ngspice {walls.ngspice:.1f} s on one worker "
              f"with its model load; ngspice / solver = {walls.ngspice / walls.solver:.2f}")
    line, status = summary(rows, found)
    print(line)
    return status
