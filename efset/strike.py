from dataclasses import dataclass, field
from pathlib import Path

from . import bench, inject, nodemap
from .netlist import parse_subckt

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
    struck_sense: str
    restoring: list
    output: str
    t0: float
    output_high: bool
    capacitance: float
    struck: tuple = field(default=())

    @property
    def body(self):
        return "0" if self.polarity == "n" else "vdd"

    def site(self):
        return inject.Site(self.prefix, self.piece, self.polarity, list(self.senses))


def extracted(cell, folder="build/extracted"):
    folder = Path(folder)
    netlist = folder / f"{cell.name}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} not found; run efset extract first")
    return netlist.read_text(), nodemap.load(folder / f"{cell.name}.nodes.json")


def build_copy(config, cell, subckt, nodes, node, index, fanout=4):
    prefix = f"c{index}"
    site = nodes.strike_site(node.net, node.diffusion)
    others = nodes.sensed_terminals(node.net, site.device)
    lines, rename, restoring = [], {}, []

    struck_node = f"{prefix}__st"
    rename[(site.device, site.terminal)] = struck_node
    struck_sense = f"V{prefix}_st"
    piece = bench.node(prefix, site.piece)
    lines.append(f"{struck_sense} {piece} {struck_node} 0")
    # the struck device's own terminal is sensed too: it may be the only restoring path (the B nfet of
    # nand3_1 on a_109_47), and the wiring capacitance of every extracted piece keeps the loop regular
    senses = [struck_sense]
    for number, terminal in enumerate(others):
        inner = f"{prefix}__s{number}"
        rename[(terminal.device, terminal.terminal)] = inner
        name = f"V{prefix}_s{number}"
        lines.append(f"{name} {bench.node(prefix, terminal.piece)} {inner} 0")
        senses.append(name)
        if terminal.terminal in ("drain", "source"):
            restoring.append(name)

    inputs = node.inputs()
    source_lines, strike = bench.sources(prefix, cell, inputs, config.vdd, node.stored)
    lines += source_lines
    ports = bench.port_nodes(cell, prefix, subckt)
    lines += bench.flatten(subckt, prefix, ports, rename)
    output = f"{prefix}_{cell.output}"
    load_lines, load_senses = bench.loads(prefix, cell, subckt.ports, output, config.vdd, sense=node.net == cell.output,
                                          fanout=fanout)
    lines += load_lines
    senses += load_senses
    t0 = (strike if strike is not None else config.pulse["strike_ns"]) * NS
    pieces = [bench.node(prefix, name) for name in nodes.pieces(node.net)]
    capacitance = sum(element.value for element in subckt.capacitors if set(nodes.pieces(node.net)) & set(element.nodes))
    return Copy(node, prefix, lines, piece, pieces, node.diffusion, senses, struck_sense, restoring, output, t0,
                node.output_volts > config.vdd / 2, capacitance, (site.device, site.terminal, site.piece))


def copies(config, short, selected, folder="build/extracted"):
    cell = config.cell(short)
    text, nodes = extracted(cell, folder)
    subckt = parse_subckt(text, cell.name)
    return [build_copy(config, cell, subckt, nodes, node, index) for index, node in enumerate(selected)]
