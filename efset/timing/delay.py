import dataclasses
import itertools
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass

from ..errors import EfsetError
from ..extract.netlist import parse_subckt
from ..spice import bench, render
from ..spice.runner import Runner, SpiceError, require
from ..strike import strike
from ..strike.inject import seconds

START = 100e-12
# every output is checked at the end of the run; by then the slowest FO4 arc of the four cells (a211oi_2, Y rising
# from A2) has settled with a margin
SETTLE = 1.5e-9
# the run goes a little past the check, as a measure at the very last time point can miss
TAIL = 10e-12
PER_DECK = 5
EDGES = ("rise", "fall")


class ArcError(EfsetError, ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds as fractions of VDD, each for the edge of the signal it is applied to,
    and the slew derate that turns a measured slew into a Liberty transition."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    def __post_init__(self):
        for edge in EDGES:
            if not 0 < self.lower(edge) < self.upper(edge) < 1:
                raise ArcError(f"slew thresholds of the {edge} edge are not 0 < lower < upper < 1: "
                               f"{self.lower(edge)}, {self.upper(edge)}")
        if self.slew_derate <= 0:
            raise ArcError(f"slew derate {self.slew_derate} is not positive")

    @classmethod
    def of(cls, value):
        """Thresholds from a Thresholds, a Liberty library (its thresholds and slew_derate_from_library), or a
        dict or object with the field names of this class."""
        if isinstance(value, cls):
            return value
        if hasattr(value, "slew_derate_from_library"):
            return cls.from_liberty(value.thresholds, value.slew_derate_from_library)
        names = [field.name for field in dataclasses.fields(cls)]
        get = value.get if isinstance(value, Mapping) else lambda name: getattr(value, name, None)
        missing = [name for name in names if get(name) is None]
        if missing:
            raise ArcError(f"thresholds lack {', '.join(missing)}")
        return cls(**{name: float(get(name)) for name in names})

    @classmethod
    def from_liberty(cls, thresholds, derate):
        """Thresholds from Liberty's *_threshold_pct_* attributes, given as fractions of the supply."""
        try:
            fractions = {f"{kind}_{edge}": thresholds[f"{kind}_threshold_pct_{edge}"] for kind in ("input", "output")
                         for edge in EDGES}
            fractions |= {f"slew_{side}_{edge}": thresholds[f"slew_{side}_threshold_pct_{edge}"] for side in ("lower", "upper")
                          for edge in EDGES}
        except KeyError as error:
            raise ArcError(f"Liberty thresholds lack {error.args[0]}") from None
        return cls(**{name: float(value) for name, value in fractions.items()}, slew_derate=float(derate))

    def input(self, edge):
        return getattr(self, f"input_{edge}")

    def output(self, edge):
        return getattr(self, f"output_{edge}")

    def lower(self, edge):
        return getattr(self, f"slew_lower_{edge}")

    def upper(self, edge):
        return getattr(self, f"slew_upper_{edge}")

    def slew_levels(self, edge):
        """The two slew thresholds in the order a signal of this edge passes them."""
        return (self.lower(edge), self.upper(edge)) if edge == "rise" else (self.upper(edge), self.lower(edge))


TT = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


# boolean function of a cell
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[&|!()])")


def parse_function(text, names, where):
    """The tree of a function in the input names with &, |, ! and parentheses; where names the cell in errors."""
    tokens, position = [], 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise ArcError(f"{where}: cannot read function {text!r} at {text[position:].strip()!r}")
        tokens.append(match[1])
        position = match.end()
    tokens.append("")
    at = 0

    def take(expected=None):
        nonlocal at
        token = tokens[at]
        if expected == "" and token:
            raise ArcError(f"{where}: function {text!r} goes on at {token!r} after a whole expression")
        if expected is not None and token != expected:
            raise ArcError(f"{where}: function {text!r} has {repr(token) if token else 'its end'} where {expected!r} belongs")
        at += 1
        return token

    def either():
        node = both()
        while tokens[at] == "|":
            take()
            node = ("or", node, both())
        return node

    def both():
        node = single()
        while tokens[at] == "&":
            take()
            node = ("and", node, single())
        return node

    def single():
        token = take()
        if token == "!":
            return ("not", single())
        if token == "(":
            node = either()
            take(")")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token in names:
            return ("name", token)
        raise ArcError(f"{where}: function {text!r} has {repr(token) if token else 'its end'} where an input belongs")

    tree = either()
    take("")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    if kind == "and":
        return evaluate(tree[1], values) & evaluate(tree[2], values)
    return evaluate(tree[1], values) | evaluate(tree[2], values)


# timing arcs
@dataclass(frozen=True)
class Arc:
    """A timing arc: the output edge caused by one input pin with the other inputs held at side values."""
    cell: str
    pin: str
    output: str
    edge: str
    side: tuple
    sense: str

    @property
    def name(self):
        tag = "".join(f"{name}{value}" for name, value in self.side)
        return "_".join([self.pin, self.output, self.edge] + ([tag] if tag else []))

    @property
    def input_edge(self):
        if self.sense == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"


def arcs(cell):
    """Every arc of a combinational cell: per input pin, each side vector under which the output follows the
    pin, with both output edges."""
    if cell.sequential:
        raise ArcError(f"cell {cell.short} is sequential; its arcs are not made here")
    tree = parse_function(cell.function, cell.inputs, f"cell {cell.short}")
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            low, high = (evaluate(tree, {**dict(side), pin: value}) for value in (0, 1))
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            found += [Arc(cell.short, pin, cell.output, edge, side, sense) for edge in EDGES]
    return found


def slowest(arcs, delays):
    """The arc of the largest delay for each (pin, output edge); delays maps an arc name to seconds.
    Of equal delays the arc listed first is kept."""
    chosen = {}
    for arc in arcs:
        if arc.name not in delays:
            raise ArcError(f"cell {arc.cell}: no delay for arc {arc.name}")
        key = (arc.pin, arc.edge)
        if key not in chosen or delays[arc.name] > delays[chosen[key].name]:
            chosen[key] = arc
    return chosen


# delay testbench
@dataclass
class Bench:
    """The testbench elements of one arc in a many-copy deck; times in seconds."""
    arc: Arc
    prefix: str
    lines: list
    input: str
    output: str
    input_edge: str
    output_edge: str
    start: float
    ramp: float
    # the measures look for crossings only after this time (s); a sequential cell's clock and output move
    # earlier, while it is written
    after: float | None = None


def lumped_load(prefix, output, capacitance):
    return render.block("delay", "lumped", prefix=prefix, output=output, capacitance=f"{capacitance:.10g}")


def source(prefix, pin, wave):
    """The source of an input pin of copy prefix; wave is its DC level or PWL text."""
    return render.block("delay", "source", prefix=prefix, pin=pin, wave=wave)


def testbench(config, cell, subckt, arc, index, ramp, fanout=4, lumped=None):
    """Copy c{index} of an arc: a ramp of `ramp` seconds on the pin from START, side inputs at DC, the flattened
    extracted cell and its fan-out of plain kit copies, or a capacitor of `lumped` farads in their place."""
    if arc.cell != cell.short:
        raise ArcError(f"arc {arc.name} of {arc.cell} placed on a bench of {cell.short}")
    prefix = f"c{index}"
    vdd = config.vdd
    output = f"{prefix}_{cell.output}"
    first, last = (0, vdd) if arc.input_edge == "rise" else (vdd, 0)
    ramped = render.block("delay", "ramp", first=f"{first:g}", start=seconds(START), end=seconds(START + ramp),
                          last=f"{last:g}")
    lines = [source(prefix, arc.pin, ramped)]
    lines += [source(prefix, name, f"{value * vdd:g}") for name, value in arc.side]
    lines += bench.flatten(subckt, prefix, bench.port_nodes(cell, prefix, subckt))
    if lumped is None:
        loads, _ = bench.loads(prefix, cell, subckt.ports, output, vdd, sense=False, fanout=fanout)
        lines += loads
    else:
        lines.append(lumped_load(prefix, output, lumped))
    return Bench(arc, prefix, lines, f"{prefix}_{arc.pin}", output, arc.input_edge, arc.edge, START, ramp)


# measured timing
@dataclass
class Timing:
    """Delay, output transition and input transition of an arc in seconds, transitions divided by the derate."""
    delay: float
    slew: float
    input_slew: float


def measures(copy, thresholds, vdd, check):
    out_edge, in_edge = copy.output_edge, copy.input_edge
    levels = (thresholds.output(out_edge), *thresholds.slew_levels(out_edge))
    low, high = f"{min(levels) * vdd:.6g}", f"{max(levels) * vdd:.6g}"
    before, after = (("lt", low), ("gt", high)) if out_edge == "rise" else (("gt", high), ("lt", low))
    volts = lambda level: f"{level * vdd:.6g}"
    out_first, out_second = thresholds.slew_levels(out_edge)
    in_first, in_second = thresholds.slew_levels(in_edge)
    # the output must pass every threshold before the measures run, so a stuck output is named rather than
    # left to a failed measure
    text = render.block("delay", "measures", prefix=copy.prefix, input=copy.input, output=copy.output,
                        start_test=before[0], start_level=before[1], check_test=after[0], check_level=after[1],
                        start=seconds(copy.start), check=seconds(check), input_edge=in_edge, output_edge=out_edge,
                        input_level=volts(thresholds.input(in_edge)), output_level=volts(thresholds.output(out_edge)),
                        output_first=volts(out_first), output_second=volts(out_second), input_first=volts(in_first),
                        input_second=volts(in_second), late=[] if copy.after is None else [{"after": seconds(copy.after)}])
    return text.split("\n")


def check_time(benches, settle=SETTLE):
    return max(bench.start + bench.ramp for bench in benches) + settle


def deck(config, title, benches, thresholds, settle=SETTLE, raw=None):
    """A deck measuring every bench; raw names a file the inputs and outputs are written to."""
    thresholds = Thresholds.of(thresholds)
    check = check_time(benches, settle)
    write = []
    if raw:
        nodes = [node for copy in benches for node in (copy.input, copy.output)]
        vectors = " ".join(render.block("delay", "vector", node=node) for node in nodes)
        write.append({"raw": raw, "vectors": vectors})
    kit = config.kit
    lines = [line for copy in benches for line in copy.lines]
    checks = [line for copy in benches for line in measures(copy, thresholds, config.vdd, check)]
    return render.render("delay", title=title, models="\n".join(kit.fet_models("tt")), temp=f"{config.temp:g}",
                         spice=kit.spice, vdd=f"{config.vdd:g}", benches="\n".join(lines), stop=seconds(check + TAIL),
                         write=write, measures="\n".join(checks))


def read(text, name, benches, thresholds, settle=SETTLE):
    thresholds = Thresholds.of(thresholds)
    # stuck outputs first
    flags = require(text, [f"ok_{copy.prefix}" for copy in benches], name)
    for copy in benches:
        if flags[f"ok_{copy.prefix}"] < 0.5:
            arc = copy.arc
            raise SpiceError(f"deck {name}: output {arc.output} of {arc.cell} arc {arc.name} ({copy.prefix}) does not "
                             f"{copy.output_edge} through its thresholds by {check_time(benches, settle) * 1e9:.4g} ns")
    found = require(text, [f"{kind}_{copy.prefix}" for copy in benches for kind in ("delay", "slew", "input_slew")], name)
    derate = thresholds.slew_derate
    return {copy.arc: Timing(found[f"delay_{copy.prefix}"], found[f"slew_{copy.prefix}"] / derate,
                             found[f"input_slew_{copy.prefix}"] / derate) for copy in benches}


@dataclass
class Batch:
    name: str
    benches: list


def batches(config, arcs, ramp, folder="build/extracted", per_deck=PER_DECK, loads=None, stem="delay"):
    """The arcs in decks of at most per_deck copies, one cell to a deck, the copies spread evenly; loads maps a
    cell to the capacitance (F) that takes the place of its load copies."""
    by_cell = {}
    for arc in arcs:
        by_cell.setdefault(arc.cell, []).append(arc)
    found = []
    for short, group in by_cell.items():
        cell = config.cell(short)
        text, _ = strike.extracted(cell, folder)
        subckt = parse_subckt(text, cell.name)
        count = math.ceil(len(group) / per_deck)
        size = math.ceil(len(group) / count)
        for number in range(count):
            chunk = group[number * size:(number + 1) * size]
            lumped = None if loads is None else loads[short]
            benches = [testbench(config, cell, subckt, arc, index, ramp, lumped=lumped) for index, arc in enumerate(chunk)]
            found.append(Batch(f"{stem}_{short}_{number}", benches))
    return found


def measure(config, arcs, ramp, thresholds=TT, runner=None, folder="build/extracted", per_deck=PER_DECK, settle=SETTLE,
            loads=None, stem="delay"):
    """Timing of every arc, keyed by arc, with the input ramp lasting `ramp` seconds from 0 to VDD; loads maps a
    cell to a lumped capacitance (F) that is used instead of the four copies."""
    thresholds = Thresholds.of(thresholds)
    runner = runner or Runner()
    chosen = batches(config, arcs, ramp, folder, per_deck, loads, stem)
    kind = "FO4 delay" if loads is None else "delay with a lumped load"
    decks = [(batch.name, deck(config, f"{kind} of {batch.benches[0].arc.cell}, {len(batch.benches)} arcs", batch.benches,
                               thresholds, settle)) for batch in chosen]
    timings = {}
    for batch, result in zip(chosen, runner.run_all(decks)):
        timings |= read(result.text, batch.name, batch.benches, thresholds, settle)
    return timings
