from dataclasses import dataclass

from . import inject, strike
from ..extract.netlist import parse_subckt
from ..spice import bench, render

BODY = {"n": "VNB", "p": "VPB"}
MODEL = "xpulse"


def local(name):
    """A node name of the extracted netlist as it stands inside a drop-in cell."""
    return name.replace(".", "_").replace("#", "")


def cell_name(model):
    return f"{model}_cell"


def source_name(tag):
    """Source and inner node of a terminal of the struck net: Vsense_ for a terminal of the hold's sensed sum,
    Vmeter_ for one of the collecting junction, which only the restoring current of the figures reads."""
    return (f"Vsense_{tag}" if tag.startswith("s") else f"Vmeter_{tag}"), f"sense__{tag}"


def text(config, cell, subckt, nodes, node, model):
    """The drop-in cell of one node-state: the extracted cell with its sense sources, the pulse model `model` on
    the struck piece and a sense source on the output port; its ports are the kit cell's, in the kit's order."""
    inside = f"{cell.output}__in"

    def place(piece):
        return inside if piece == cell.output else local(piece)

    sensed = strike.sensing(nodes, node, source_name, place)
    senses = list(sensed.senses) + (["Vsense_out"] if node.net == cell.output else [])
    devices = []
    for device in subckt.devices:
        terminals = {terminal: sensed.rename.get((device.name, terminal), place(getattr(device, terminal)))
                     for terminal in ("drain", "gate", "source", "body")}
        devices.append(dict(element=device.name, model=device.model, params=bench.parameters(device), **terminals))
    elements = []
    for element in subckt.resistors + subckt.capacitors:
        a, b = (place(name) for name in element.nodes)
        if a != b:
            elements.append(dict(element=element.name, a=a, b=b, value=f"{element.value:g}"))
    return render.render("dropin", subckt=cell_name(model), ports=" ".join(subckt.ports), inside=inside, output=cell.output,
                         senses=[dict(source=source, outer=outer, inner=inner) for source, outer, inner in sensed.sources],
                         devices=devices, elements=elements, sign=-1 if node.diffusion == "n" else 1,
                         total=" + ".join(render.block("dropin", "current", source=name) for name in senses), pulse=MODEL,
                         struck=place(sensed.site.piece), body=BODY[node.diffusion], model=model,
                         junction=", ".join(sensed.junction))


@dataclass
class Placed:
    """One drop-in cell placed in a playback deck with its inputs and load."""
    node: object
    kind: str
    prefix: str
    lines: list
    pieces: list
    output: str
    t0: float
    output_high: bool
    sensing: strike.Sensing

    @property
    def instance(self):
        return f"x{self.prefix}_dut"

    def inner(self, name):
        """Hierarchical name of a node inside the drop-in cell."""
        return f"{self.instance}.{name}"

    @property
    def counter(self):
        return f"v({self.inner(MODEL)}.m__dq)"

    @property
    def reverse(self):
        return f"v({self.inner(MODEL)}.m__rev)"

    @property
    def injected(self):
        """The injected current's branch in ngspice's vector names."""
        return f"v.{self.inner(MODEL)}.vm_inj#branch"

    def branch(self, source):
        return f"v.{self.instance}.{source}#branch".lower()


def place(config, cell, subckt, nodes, node, index, kind, model, charge_fc, fanout=4):
    """A testbench copy with the drop-in cell of `model` in place of the cell, struck at charge_fc."""
    prefix = f"c{index}"
    source_lines, strike_ns = bench.sources(prefix, cell, node.inputs(), config.vdd, node.stored)
    t0 = (strike_ns if strike_ns is not None else config.pulse["strike_ns"]) * strike.NS
    ports = bench.port_nodes(cell, prefix, subckt)
    lines = list(source_lines)
    lines.append(render.block("dropin", "instance", prefix=prefix, ports=" ".join(ports), cell=cell_name(model),
                              charge=f"{charge_fc:g}", t0=inject.seconds(t0)))
    output = f"{prefix}_{cell.output}"
    load_lines, _ = bench.loads(prefix, cell, subckt.ports, output, config.vdd, sense=False, fanout=fanout)
    lines += load_lines
    inside = f"{cell.output}__in"
    sensed = strike.sensing(nodes, node, source_name, lambda piece: inside if piece == cell.output else local(piece))
    pieces = [f"x{prefix}_dut.{inside if name == cell.output else local(name)}" for name in nodes.pieces(node.net)]
    return Placed(node, kind, prefix, lines, pieces, output, t0, node.output_volts > config.vdd / 2, sensed)


def same_netlist(first, second, name):
    """Whether two netlists hold the same subcircuit: devices, resistors and capacitors alike."""
    one, two = parse_subckt(first, name), parse_subckt(second, name)
    return (one.ports == two.ports and one.devices == two.devices and one.resistors == two.resistors
            and one.capacitors == two.capacitors)
