import json
import re
import tomllib

from . import bench, cells
from .netlist import SUPPLIES, net_name, parse_subckt
from .spice import render
from .spice.runner import Runner, SpiceError, values
from .errors import BadInput, EfsetError
from .files import replacing

BEGIN = "# begin nodes (written by efset nodes)"
END = "# end nodes"


def topology(subckt, cell):
    """Struck-node candidates of a kit cell and their class: every non-supply net with a diffusion on it
    that is no input port, as output, storage (a net of a cross-coupled loop) or internal."""
    nets = bench.diffusion_nets(subckt)
    parent = {net: net for net in nets}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # channel-connected groups
    for device in subckt.devices:
        ends = [net_name(device.drain), net_name(device.source)]
        ends = [net for net in ends if net not in SUPPLIES]
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    # gate edges between groups
    group_of_device = {}
    for device in subckt.devices:
        ends = [net_name(device.drain), net_name(device.source)]
        ends = [net for net in ends if net not in SUPPLIES]
        if ends:
            group_of_device[device.name] = find(ends[0])
    edges = {}
    for device in subckt.devices:
        gate = net_name(device.gate)
        if gate in nets and device.name in group_of_device:
            edges.setdefault(find(gate), set()).add(group_of_device[device.name])

    def reaches(start, goal):
        seen, stack = set(), [start]
        while stack:
            here = stack.pop()
            for nxt in edges.get(here, ()):
                if nxt == goal:
                    return True
                if nxt not in seen:
                    seen.add(nxt)
                    stack.append(nxt)
        return False

    # nets of a cross-coupled loop
    storage = set()
    for device in subckt.devices:
        gate = net_name(device.gate)
        if gate in nets and device.name in group_of_device:
            source_group, target_group = find(gate), group_of_device[device.name]
            if source_group != target_group and reaches(target_group, source_group):
                storage.add(gate)

    # class of each net
    gates = {net_name(device.gate) for device in subckt.devices}
    inputs = set(cell.inputs)
    result = {}
    for net, polarities in nets.items():
        if net in inputs:
            continue
        if net == cell.output:
            kind = "output"
        elif net in storage:
            kind = "storage"
        else:
            kind = "internal"
        stack = net not in subckt.ports and net not in gates and len(polarities) == 1
        result[net] = (kind, stack, polarities)
    return result


def states(cell):
    if cell.sequential:
        return bench.sequential_states(cell)
    return [(vector, None) for vector in bench.vectors(cell)]


def printed_nets(subckt, cell):
    """Struck-node candidates, the output and every gate net, each once."""
    gates = [net_name(device.gate) for device in subckt.devices]
    return list(dict.fromkeys([*topology(subckt, cell), cell.output, *gates]))


def off_gates(subckt, net, polarity, volts, vdd):
    """Gate nets that hold off a device of the polarity with a drain or source on net."""
    off = set()
    for device in subckt.devices:
        if device.polarity != polarity or net not in (net_name(device.drain), net_name(device.source)):
            continue
        gate = net_name(device.gate)
        level = volts(gate)
        if level < vdd / 2 if polarity == "n" else level > vdd / 2:
            off.add(gate)
    return sorted(off)


def operating_deck(config, cell, subckt):
    """One copy of the plain testbench per state; node voltages at the strike instant."""
    lines, prints, stop = [], [], 0.0
    for index, (inputs, stored) in enumerate(states(cell)):
        prefix = f"c{index}"
        source_lines, strike = bench.sources(prefix, cell, inputs, config.vdd, stored)
        lines += source_lines
        lines += bench.flatten(subckt, prefix, bench.port_nodes(cell, prefix, subckt))
        out = f"{prefix}_{cell.output}"
        load_lines, _ = bench.loads(prefix, cell, subckt.ports, out, config.vdd, sense=False)
        lines += load_lines
        prints.append((prefix, strike))
        stop = max(stop, strike or 0.0)
    printed = printed_nets(subckt, cell)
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
    nets = topology(subckt, cell)
    deck = operating_deck(config, cell, subckt)
    text = runner.run(f"nodes_{short}", deck).text
    found = _print_values(text)
    rows = []
    half = config.vdd / 2
    for index, (inputs, stored) in enumerate(states(cell)):
        prefix = f"c{index}"

        def volts(net):
            key = f"{prefix}__{bench.safe(net)}"
            if key not in found:
                raise SpiceError(f"deck nodes_{short}: no voltage printed for {net} in state {index}")
            return found[key]

        out = volts(cell.output)
        for net, (kind, stack, polarities) in nets.items():
            level = volts(net)
            for polarity in sorted(polarities):
                reverse = level - 0.0 if polarity == "n" else config.vdd - level
                if reverse > half:
                    rows.append(dict(cell=short, net=net, kind=kind, stack=stack, state=bench.state_text(inputs, stored),
                                     diffusion=polarity, volts=round(level, 4), output_volts=round(out, 4),
                                     off=off_gates(subckt, net, polarity, volts, config.vdd)))
    return rows


def _print_values(text):
    found = values(text)
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*([-+\d.eE]+)\s+at=", text, re.M):
        found[name.lower()] = float(number)
    return found


FIELDS = ("cell", "net", "kind", "stack", "state", "diffusion", "off", "volts", "output_volts")


def table_text(row):
    lines = ["[[node]]"]
    for key in FIELDS:
        value = row[key]
        if isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        elif isinstance(value, (str, list)):
            lines.append(f"{key} = {json.dumps(value)}")
        else:
            lines.append(f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def blocks(text, path):
    """The file split at its node section: (head with the begin marker and the section's opening comments,
    [(cell, table lines, the blank and comment lines after it)], the end marker with the rest)."""
    lines = text.splitlines(keepends=True)
    marks = [index for index, line in enumerate(lines) if line.startswith(("# begin node", "# end node"))]
    if [lines[index].rstrip("\r\n") for index in marks] != [BEGIN, END]:
        found = "; ".join(f"line {index + 1}: {lines[index].rstrip()!r}" for index in marks) or "neither"
        raise BadInput(f"{path}: the node section must open with '{BEGIN}' and close with '{END}', each once ({found});"
                       f" put the two marker lines back around the [[node]] tables")
    begin, end = marks
    loose = [index for index in [*range(begin), *range(end + 1, len(lines))] if lines[index].strip().startswith("[[node]]")]
    if loose:
        raise BadInput(f"{path}: line {loose[0] + 1} has a [[node]] table outside the node section ('{BEGIN}' ... '{END}')")
    starts = [index for index in range(begin + 1, end) if lines[index].strip().startswith("[[node]]")]
    bare = lambda line: not line.strip() or line.lstrip().startswith("#")
    opening = lines[begin + 1:starts[0] if starts else end]
    if not all(bare(line) for line in opening):
        raise BadInput(f"{path}: the node section holds text before its first [[node]] table, at line {begin + 2}")
    tables = []
    for first, after in zip(starts, [*starts[1:], end]):
        last = after
        while last > first + 1 and bare(lines[last - 1]):
            last -= 1
        body = "".join(lines[first:last])
        try:
            cell = tomllib.loads(body)["node"][0].get("cell")
        except (tomllib.TOMLDecodeError, KeyError, IndexError, TypeError) as error:
            raise BadInput(f"{path}: the [[node]] table at line {first + 1} cannot be read: {error}") from None
        if not isinstance(cell, str):
            raise BadInput(f"{path}: the [[node]] table at line {first + 1} names no cell")
        tables.append((cell, lines[first:last], lines[last:after]))
    return "".join(lines[:begin + 1] + opening), tables, "".join(lines[end:])


def rewrite(text, path, shorts, rows):
    """The file text with the [[node]] tables of the cells in shorts replaced by rows, every other byte as it was.
    A named cell's new tables stand where its first one stood; new cells go at the end, in the order named."""
    head, tables, tail = blocks(text, path)
    fresh = {short: [] for short in shorts}
    for row in rows:
        if row["cell"] not in fresh:
            raise ValueError(f"node row of {row['cell']}, which is not among {shorts}")
        fresh[row["cell"]].append(table_text(row))
    last = {cell: index for index, (cell, _, _) in enumerate(tables)}
    parts, placed = [head], set()
    for index, (cell, body, after) in enumerate(tables):
        if cell not in fresh:
            parts += body + after
            continue
        if cell not in placed:
            parts.append("\n".join(fresh[cell]))
            placed.add(cell)
        # the lines after a replaced cell's last table stay, and so do comment lines after its other tables
        if index == last[cell] or any(line.lstrip().startswith("#") for line in after):
            parts += after
    added = ["\n".join(fresh[short]) for short in shorts if short not in placed and fresh[short]]
    if added:
        if tables and not "".join(parts).endswith("\n\n"):
            parts.append("\n")
        parts.append("\n".join(added))
    return "".join(parts) + tail


def write(path, shorts, rows):
    """Rewrite the node tables of shorts in the file at path, whole or not at all: the new text must load."""
    text = cells.read(path)
    new = rewrite(text, path, shorts, rows)
    try:
        cells.parse(new, path)
    except EfsetError as error:
        message = str(error).removeprefix(f"{path}: ")
        raise BadInput(f"{path} left as it was: with the new node tables of {', '.join(shorts)}, {message}") from None
    # no newline translation: the lines written end in LF and the lines kept end as they did
    with replacing(path, newline="", encoding="utf-8") as handle:
        handle.write(new)


def run(config, shorts, runner=None):
    runner = runner or Runner()
    shorts = list(dict.fromkeys(shorts))
    rows = []
    for short in shorts:
        rows += derive(config, short, runner)
    write(config.path, shorts, rows)
    return rows
