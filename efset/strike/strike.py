from dataclasses import dataclass, field
from pathlib import Path

from . import inject
from ..extract import nodemap
from ..extract.netlist import parse_subckt
from ..spice import bench
from ..errors import MissingInput

NS = 1e-9


@dataclass
class Copy:
    """One testbench copy in a many-copy deck: a struck cell, its inputs, its load and its sense sources."""
    node: object
    prefix: str
    lines: list
    piece: str
    pieces: list
    polarity: str
    senses: list
    restoring: list
    output: str
    t0: float
    output_high: bool
    capacitance: float
    struck: tuple = field(default=())
    junction: list = field(default_factory=list)

    @property
    def body(self):
        return "0" if self.polarity == "n" else "vdd"

    def site(self):
        return inject.Site(self.prefix, self.piece, self.polarity, list(self.senses))


@dataclass
class Sensing:
    """The device terminals on the struck net, each behind a zero-volt source. rename maps (device, terminal) to
    the inner node of its source; sources are (name, piece, inner). senses names the sources of the hold's sensed
    sum, which leaves out every terminal of the collecting junction (junction names its devices); restoring names
    the drain and source sources of every device on the net, the junction's included, whose sum is the second
    definition's restoring current. A junction terminal's source is a meter for that sum alone."""
    site: nodemap.Site
    sources: list
    rename: dict
    senses: list
    restoring: list
    junction: list


def sensing(nodes, node, name, place):
    """Sense sources of a node-state; name(tag) gives a source name, place(piece) the outer node of a piece."""
    site = nodes.strike_site(node.net, node.diffusion, node.off)
    junction = nodes.junction(node.net, node.diffusion, node.off, site.device)
    sources, rename, senses, restoring = [], {}, [], []
    sensed = set(nodes.sensed_terminals(node.net, junction))
    # the struck terminal's source comes first, then the others in RC-netlist order
    struck = next(terminal for terminal in nodes.terminals(node.net)
                  if (terminal.device, terminal.terminal) == (site.device, site.terminal))
    others = [terminal for terminal in nodes.terminals(node.net) if terminal != struck]
    # the junction's meters are tagged m0, m1, ... (the struck terminal m0), the sensed sources s0, s1, ...
    count = {True: 0, False: 0}
    for terminal in [struck, *others]:
        held = terminal in sensed
        source, inner = name(f"{'s' if held else 'm'}{count[held]}")
        count[held] += 1
        rename[(terminal.device, terminal.terminal)] = inner
        sources.append((source, place(terminal.piece), inner))
        if held:
            senses.append(source)
        if terminal.terminal in ("drain", "source"):
            restoring.append(source)
    return Sensing(site, sources, rename, senses, restoring, junction)


def extracted(cell, folder="build/extracted"):
    folder = Path(folder)
    netlist = folder / f"{cell.name}.spice"
    if not netlist.is_file():
        raise MissingInput(f"{netlist} not found; run efset extract first")
    return netlist.read_text(), nodemap.load(folder / f"{cell.name}.nodes.json")


def build_copy(config, cell, subckt, nodes, node, index, fanout=4):
    prefix = f"c{index}"
    sensed = sensing(nodes, node, lambda tag: (f"V{prefix}_{tag}", f"{prefix}__{tag}"), lambda piece: bench.node(prefix, piece))
    lines = [bench.part("sense", source=source, outer=outer, inner=inner) for source, outer, inner in sensed.sources]
    senses = list(sensed.senses)

    inputs = node.inputs()
    source_lines, strike = bench.sources(prefix, cell, inputs, config.vdd, node.stored)
    lines += source_lines
    ports = bench.port_nodes(cell, prefix, subckt)
    lines += bench.flatten(subckt, prefix, ports, sensed.rename)
    output = f"{prefix}_{cell.output}"
    load_lines, load_senses = bench.loads(prefix, cell, subckt.ports, output, config.vdd, sense=node.net == cell.output,
                                          fanout=fanout)
    lines += load_lines
    senses += load_senses
    t0 = (strike if strike is not None else config.pulse["strike_ns"]) * NS
    pieces = [bench.node(prefix, name) for name in nodes.pieces(node.net)]
    capacitance = sum(element.value for element in subckt.capacitors if set(nodes.pieces(node.net)) & set(element.nodes))
    site = sensed.site
    return Copy(node, prefix, lines, bench.node(prefix, site.piece), pieces, node.diffusion, senses, sensed.restoring,
                output, t0, node.output_volts > config.vdd / 2, capacitance, (site.device, site.terminal, site.piece),
                list(sensed.junction))


def copies(config, short, selected, folder="build/extracted", fanout=4):
    cell = config.cell(short)
    text, nodes = extracted(cell, folder)
    subckt = parse_subckt(text, cell.name)
    return [build_copy(config, cell, subckt, nodes, node, index, fanout) for index, node in enumerate(selected)]
