import re

from . import bench, render
from .runner import Runner, SpiceError, values
from ..extract import nodes
from ..extract.netlist import parse_subckt


def operating_deck(config, cell, subckt):
    """One copy of the plain testbench per state; node voltages at the strike instant."""
    lines, prints, stop = [], [], 0.0
    for index, (inputs, stored) in enumerate(nodes.states(cell)):
        prefix = f"c{index}"
        source_lines, strike = bench.sources(prefix, cell, inputs, config.vdd, stored)
        lines += source_lines
        lines += bench.flatten(subckt, prefix, bench.port_nodes(cell, prefix, subckt))
        out = f"{prefix}_{cell.output}"
        load_lines, _ = bench.loads(prefix, cell, subckt.ports, out, config.vdd, sense=False)
        lines += load_lines
        prints.append((prefix, strike))
        stop = max(stop, strike or 0.0)
    printed = nodes.printed_nets(subckt, cell)
    probes = [(strike, {"name": f"{prefix}__{bench.safe(net)}", "node": bench.node(prefix, net)})
              for prefix, strike in prints for net in printed]
    # transient after the write, or operating point
    if cell.sequential:
        measures = [{**probe, "strike": f"{strike:.4g}"} for strike, probe in probes]
        tran = [{"stop": f"{stop + 0.05:.4g}", "measures": measures}]
        op = []
    else:
        tran, op = [], [{"prints": [probe for _, probe in probes]}]
    return render.render("node_voltages", cell=cell.name, models="\n".join(config.kit.fet_models("tt")),
                         temp=f"{config.temp:g}", spice=config.kit.spice, vdd=f"{config.vdd:g}", copies="\n".join(lines),
                         tran=tran, op=op)


def derive(config, short, runner):
    cell = config.cell(short)
    subckt = parse_subckt(config.kit.spice.read_text(), cell.name)
    deck = operating_deck(config, cell, subckt)
    text = runner.run(f"nodes_{short}", deck).text
    found = _print_values(text)

    def volts(index, net):
        key = f"c{index}__{bench.safe(net)}"
        if key not in found:
            raise SpiceError(f"deck nodes_{short}: no voltage printed for {net} in state {index}")
        return found[key]

    return nodes.classify(config, short, subckt, volts)


def _print_values(text):
    found = values(text)
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*([-+\d.eE]+)\s+at=", text, re.M):
        found[name.lower()] = float(number)
    return found


def run(config, shorts, runner=None):
    runner = runner or Runner()
    shorts = list(dict.fromkeys(shorts))
    rows = []
    for short in shorts:
        rows += derive(config, short, runner)
    nodes.write(config.path, shorts, rows)
    return rows
