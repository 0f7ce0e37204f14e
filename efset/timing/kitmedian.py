import csv
import statistics
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import delay, liberty
from .fo4 import percent
from ..errors import EfsetError, MissingInput
from ..extract import layout
from ..extract.netlist import parse_subckt
from ..files import commit, replacing
from ..progress import say
from ..spice import bench, render
from ..spice.runner import Runner

CELLS = ("nand3_1", "a211oi_2", "mux2_1", "inv_8", "dlxtp_1", "dfxtp_1")
CORNER = "tt_025C_1v80"
RESULTS = Path("results/kit_median.csv")
CONTACTS = Path("build/extracted")
NOCONTACTS = Path("build/extracted_nocontacts")
RUNS = Path("build/runs/kitmedian")
CACHE = Path("build/cache/ngspice")
NETLISTS = ("contacts", "nocontacts")
KINDS = ("delay", "transition")
PS, FF, NS = 1e-12, 1e-15, 1e-9
# the measured 20-80% time of the input ramp, over the derate, must be the table's index within this
INPUT_RELATIVE = 1e-3
INPUT_FLOOR = 0.05e-12
# a run lasts twice the kit's delay and transition past the ramp, and at least delay.SETTLE, so that an output much
# slower than the kit still settles before the deck checks it; a latch or flip-flop waits as long again after its
# write, whose output edge drives the same load
WINDOW = 2

COLUMNS = ["cell", "arc", "related_pin", "edge", "input_transition_ps", "load_ff", "kit_delay_ps", "kit_transition_ps",
           "delay_contacts_ps", "delay_nocontacts_ps", "transition_contacts_ps", "transition_nocontacts_ps",
           "delay_contacts_error_pct", "delay_nocontacts_error_pct",
           "transition_contacts_error_pct", "transition_nocontacts_error_pct"]


class KitMedianError(EfsetError, ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One grid point of an arc's tables: positions on the two axes, index values and the kit's figures, in s and F."""
    slew_position: int
    load_position: int
    input_transition: float
    load: float
    kit_delay: float
    kit_transition: float


@dataclass(eq=False)
class KitArc:
    """A delay arc of the kit's Liberty and the testbench arc that measures it; kind is combinational, clock or
    transparent."""
    arc: delay.Arc
    kind: str
    input_edge: str
    points: list


# kit tables
def positions(count):
    """First, middle and last position of an axis of count knots; the lower middle of an even count."""
    return sorted({0, (count - 1) // 2, count - 1})


def grid_value(table, slew_position, load_position):
    """The table's value at a knot of each axis, in seconds."""
    at = [0, 0]
    at[table.slew_axis] = slew_position
    at[table.load_axis] = load_position
    return float(table.values[tuple(at)]) * table.time_unit


def points(delay_table, transition_table, where):
    """The 3x3 grid points of a cell_rise or cell_fall table and its transition table."""
    for table in (delay_table, transition_table):
        if table.slew_axis is None or table.load_axis is None or table.values.ndim != 2:
            raise KitMedianError(f"{where}: {table.kind} at line {table.line} is not a table over input transition and load")
    if not (np.array_equal(delay_table.slews, transition_table.slews) and np.array_equal(delay_table.loads, transition_table.loads)):
        raise KitMedianError(f"{where}: {delay_table.kind} and {transition_table.kind} (lines {delay_table.line} and "
                             f"{transition_table.line}) have different indices")
    found = []
    for i in positions(len(delay_table.slews)):
        for j in positions(len(delay_table.loads)):
            figures = [grid_value(table, i, j) for table in (delay_table, transition_table)]
            for table, value in zip((delay_table, transition_table), figures):
                if value == 0:
                    raise KitMedianError(f"{where}: {table.kind} at line {table.line} is 0 at input transition "
                                         f"{delay_table.slews[i]:g} and load {delay_table.loads[j]:g}, so no error in "
                                         f"percent can be taken")
            found.append(Point(i, j, delay_table.slews[i] * delay_table.time_unit,
                               delay_table.loads[j] * delay_table.capacitance_unit, *figures))
    return found


def measured_arc(cell, output, related, timing, edge, where):
    """The testbench arc, its kind and its input edge for a Liberty timing group of a cell of cells.toml."""
    if output != cell.output:
        raise KitMedianError(f"{where}: output pin {output} is not the output {cell.output} of cells.toml")
    kind, sense = timing.timing_type, timing.timing_sense
    if not cell.sequential:
        if kind == "combinational" and sense in ("positive_unate", "negative_unate"):
            # first sensitizing side vector
            for arc in delay.arcs(cell):
                if arc.pin == related and arc.edge == edge and arc.sense == sense:
                    return arc, "combinational", arc.input_edge
        raise KitMedianError(f"{where}: no side vector of cells.toml makes {output} follow {related} as a {kind} "
                             f"{sense} arc")
    final = 1 if edge == "rise" else 0
    clock_type = "rising_edge" if cell.clock_active else "falling_edge"
    if related == cell.clock and kind == clock_type:
        arc = delay.Arc(cell.short, related, output, edge, ((cell.data, final),), sense or "non_unate")
        return arc, "clock", "rise" if cell.clock_active else "fall"
    if related == cell.data and not cell.edge and kind == "combinational" and sense == "positive_unate":
        arc = delay.Arc(cell.short, related, output, edge, ((cell.clock, cell.clock_active),), sense)
        return arc, "transparent", edge
    raise KitMedianError(f"{where}: a {kind} arc from {related} to {output} is neither the {clock_type} clock arc nor "
                         f"the transparent data arc of cells.toml")


def kit_arcs(config, library, short):
    """Every arc of the cell that has a delay table in the library, with its grid points."""
    cell = config.cell(short)
    found = library.cells.get(cell.name)
    if found is None:
        raise KitMedianError(f"{library.path}: cell {cell.name} was not read")
    arcs = []
    for pin in found.pins.values():
        for timing in pin.timing:
            where = f"{found.path}, cell {cell.name}, line {timing.line}"
            for edge in delay.EDGES:
                table = timing.tables.get(f"cell_{edge}")
                if table is None:
                    continue
                transition = timing.tables.get(f"{edge}_transition")
                if transition is None:
                    raise KitMedianError(f"{where}: timing group from {timing.related_pin} has cell_{edge} but no "
                                         f"{edge}_transition")
                if timing.when:
                    raise KitMedianError(f"{where}: timing group from {timing.related_pin} holds only when "
                                         f"{timing.when}, which is not measured")
                grid = points(table, transition, where)
                for related in timing.related_pin.split():
                    arc, kind, input_edge = measured_arc(cell, pin.name, related, timing, edge, where)
                    arcs.append(KitArc(arc, kind, input_edge, grid))
    if not arcs:
        raise KitMedianError(f"{found.path}, cell {cell.name}: no delay arc")
    return arcs


# arc testbench
def ramp_time(input_transition, thresholds, edge):
    """Rail-to-rail time of the ideal ramp whose 20-80% time, divided by the derate, is input_transition."""
    return input_transition * thresholds.slew_derate / (thresholds.upper(edge) - thresholds.lower(edge))


def sequential_bench(config, cell, subckt, kit_arc, index, ramp, load, wait):
    """Copy c{index} of a latch or flip-flop arc: the state is written through bench.write_sequence, then the
    pin ramps once, `wait` seconds after the time that bench.write_sequence gives for a strike."""
    arc, vdd = kit_arc.arc, config.vdd
    prefix = f"c{index}"
    final = 1 if arc.edge == "rise" else 0
    inputs = {name: 0 for name in cell.inputs}
    if kit_arc.kind == "clock":
        inputs[cell.clock] = 1 - cell.clock_active
        inputs[cell.data] = final
    else:
        inputs[cell.clock] = cell.clock_active
        inputs[cell.data] = 1 - final
    waves, strike_ns = bench.write_sequence(cell, inputs, 1 - final, vdd)
    start = strike_ns * NS + wait
    first = inputs[arc.pin]
    # the written wave of the pin, its closing parenthesis taken off, goes on with the ramp
    waves[arc.pin] = render.block("delay", "ramp_after", wave=waves[arc.pin][:-1], start=f"{start:.10g}",
                                  first=f"{first * vdd:g}", end=f"{start + ramp:.10g}", last=f"{(1 - first) * vdd:g}")
    lines = [delay.source(prefix, name, waves[name]) for name in cell.inputs]
    lines += bench.flatten(subckt, prefix, bench.port_nodes(cell, prefix, subckt))
    output = f"{prefix}_{cell.output}"
    lines.append(delay.lumped_load(prefix, output, load))
    return delay.Bench(arc, prefix, lines, f"{prefix}_{arc.pin}", output, kit_arc.input_edge, arc.edge, start, ramp,
                       after=start)


def netlist(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise MissingInput(f"{path} not found; run efset extract first")
    return parse_subckt(path.read_text(), cell.name)


@dataclass
class Job:
    """One deck: every arc of a cell at one grid point on one netlist."""
    name: str
    short: str
    netlist: str
    entries: list
    settle: float
    deck: str = ""
    benches: list = field(default_factory=list)


def settle_time(points):
    """Time the outputs are given to settle, from the slowest of the points by the kit's figures."""
    return max(delay.SETTLE, WINDOW * max(max(point.kit_delay, 0) + point.kit_transition for point in points))


def make_job(config, cell, subckt, name, number, entries, thresholds):
    """The deck of (kit arc, point) entries that share one grid point, on the netlist called name."""
    settle = settle_time([point for _, point in entries])
    job = Job(f"kitmedian_{cell.short}_{name}_{number}", cell.short, name, entries, settle)
    for index, (kit_arc, point) in enumerate(entries):
        ramp = ramp_time(point.input_transition, thresholds, kit_arc.input_edge)
        if kit_arc.kind == "combinational":
            job.benches.append(delay.testbench(config, cell, subckt, kit_arc.arc, index, ramp, lumped=point.load))
        else:
            job.benches.append(sequential_bench(config, cell, subckt, kit_arc, index, ramp, point.load, settle))
    point = entries[0][1]
    title = (f"kit median of {cell.short} on the {name} netlist, input transition {point.input_transition / PS:g} ps, "
             f"load {point.load / FF:g} fF, {len(entries)} arcs")
    job.deck = delay.deck(config, title, job.benches, thresholds, settle)
    return job


def jobs(config, shorts, arcs, folders, thresholds):
    """One job per cell, grid point and netlist."""
    found = []
    for short in shorts:
        cell = config.cell(short)
        groups = {}
        for kit_arc in arcs[short]:
            for point in kit_arc.points:
                groups.setdefault((point.input_transition, point.load), []).append((kit_arc, point))
        for name in NETLISTS:
            subckt = netlist(cell, folders[name])
            found += [make_job(config, cell, subckt, name, number, entries, thresholds)
                      for number, entries in enumerate(groups.values())]
    return found


# measured timing
def input_matches(measured, index):
    return abs(measured - index) <= max(INPUT_RELATIVE * index, INPUT_FLOOR)


@dataclass
class Row:
    """One arc at one grid point; times in s, load in F, measured maps a netlist name to its delay.Timing."""
    cell: str
    arc: str
    related_pin: str
    edge: str
    input_transition: float
    load: float
    kit_delay: float
    kit_transition: float
    measured: dict

    def figure(self, kind, name):
        timing = self.measured[name]
        return timing.delay if kind == "delay" else timing.slew

    def kit(self, kind):
        return self.kit_delay if kind == "delay" else self.kit_transition

    def error(self, kind, name):
        return percent(self.figure(kind, name), self.kit(kind))


def simulate(runner, found, thresholds):
    """Timing of every bench of every job, keyed by (job name, bench prefix)."""
    timings = {}
    started = time.time()
    pool = ThreadPoolExecutor(runner.workers)
    futures = {pool.submit(runner.run, job.name, job.deck): job for job in found}
    try:
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            measured = delay.read(future.result().text, job.name, job.benches, thresholds, job.settle)
            for copy, (kit_arc, point) in zip(job.benches, job.entries):
                seen = measured[copy.arc].input_slew
                if not input_matches(seen, point.input_transition):
                    raise KitMedianError(f"deck {job.name}: input transition of {job.short} {kit_arc.arc.name} is "
                                         f"{seen / PS:.4f} ps where the table's index is {point.input_transition / PS:.4f} ps")
                timings[job.name, copy.prefix] = measured[copy.arc]
            say(f"kit median: {done} of {len(found)} decks done after {time.time() - started:.0f} s ({job.name})")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return timings


def run(config, shorts, folders, runner, liberty_path=None):
    """Rows of every arc and grid point of the cells; folders maps contacts and nocontacts to netlist folders."""
    library = liberty.read(liberty_path or config.kit.liberty(CORNER), [config.cell(short).name for short in shorts])
    thresholds = delay.Thresholds.of(library)
    arcs = {short: kit_arcs(config, library, short) for short in shorts}
    found = jobs(config, shorts, arcs, folders, thresholds)
    timings = simulate(runner, found, thresholds)

    # rows in Liberty order
    rows = {}
    for short in shorts:
        for kit_arc in arcs[short]:
            arc = kit_arc.arc
            for point in kit_arc.points:
                rows[short, arc.name, point] = Row(short, arc.name, arc.pin, arc.edge, point.input_transition, point.load,
                                                   point.kit_delay, point.kit_transition, {})
    for job in found:
        for copy, (kit_arc, point) in zip(job.benches, job.entries):
            rows[job.short, kit_arc.arc.name, point].measured[job.netlist] = timings[job.name, copy.prefix]
    return list(rows.values())


# medians and file
def median_error(rows, name, kinds=KINDS):
    """Median |measured - kit| in percent over every row, for the kinds (delay, transition or both) on one netlist."""
    errors = [abs(row.error(kind, name)) for row in rows for kind in kinds]
    if not errors:
        raise KitMedianError("no grid points to take a median over")
    return statistics.median(errors)


def median_lines(rows, folders):
    lines = []
    for name in NETLISTS:
        figures = [f"{label} {median_error(rows, name, kinds):.2f}%"
                   for label, kinds in (("delay", ("delay",)), ("transition", ("transition",)), ("both", KINDS))]
        lines.append(f"median |error| against the kit over all {len(rows)} points, {name} ({folders[name]}): "
                     + ", ".join(figures))
    return lines


def write(path, rows, command, folders):
    def ps(value):
        return f"{value / PS:.3f}"

    with replacing(path, newline="") as handle:
        handle.write(f"# written by `{command}` at commit {commit()}; ngspice on the extracted netlists with the diffusion "
                     f"contact resistance (contacts, {folders['contacts']}) and with it near zero (nocontacts, "
                     f"{folders['nocontacts']}), ideal input ramp, lumped load, at the first, middle and last index of both "
                     f"axes of each table of the kit's {CORNER} Liberty; combinational arcs with the first sensitizing side "
                     f"vector of each pin and output edge\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.cell, row.arc, row.related_pin, row.edge, f"{row.input_transition / PS:.4f}",
                             f"{row.load / FF:.5f}", ps(row.kit_delay), ps(row.kit_transition),
                             *(ps(row.figure(kind, name)) for kind in KINDS for name in NETLISTS),
                             *(f"{row.error(kind, name):.2f}" for kind in KINDS for name in NETLISTS)])
        for line in median_lines(rows, folders):
            handle.write(f"# {line}\n")


def nocontacts_folder(config, shorts, folder=None):
    """The folder of the netlists extracted with the diffusion contact resistance near zero. The default folder is
    extracted afresh, so that it follows the extraction code; a folder given must hold every cell."""
    if folder is None:
        say(f"extracting {', '.join(shorts)} with the diffusion contact resistance near zero into {NOCONTACTS}")
        layout.extract_all(config.kit, shorts, NOCONTACTS, contacts=False)
        return NOCONTACTS
    chosen = Path(folder)
    missing = [short for short in shorts if not (chosen / f"{config.cell(short).name}.spice").is_file()]
    if missing:
        raise MissingInput(f"{chosen} has no netlist of {', '.join(missing)}")
    return chosen


def main(config, shorts, command, workers, nocontacts=None, path=None):
    """The kitmedian subcommand."""
    started = time.time()
    folders = {"contacts": CONTACTS, "nocontacts": nocontacts_folder(config, shorts, nocontacts)}
    runner = Runner(folder=RUNS, cache=CACHE, workers=workers)
    rows = run(config, shorts, folders, runner)
    path = Path(path or RESULTS)
    write(path, rows, command, folders)

    # medians per cell
    print(f"{'cell':9} {'points':>6} | {'median |error| %: delay':>23} {'transition':>10} {'both':>6} "
          f"| {'nocontacts: delay':>17} {'transition':>10} {'both':>6}")
    for short in shorts:
        part = [row for row in rows if row.cell == short]
        figures = [f"{median_error(part, name, kinds):{width}.2f}" for name in NETLISTS
                   for kinds, width in ((("delay",), 23 if name == "contacts" else 17), (("transition",), 10), (KINDS, 6))]
        print(f"{short:9} {len(part):6d} | {' '.join(figures[:3])} | {' '.join(figures[3:])}")
    print("\n".join(median_lines(rows, folders)))
    print(f"kit median: {len(rows)} points written to {path} after {time.time() - started:.0f} s on {runner.workers} ngspice workers")
    return 0
