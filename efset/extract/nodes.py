import itertools
import json
import tomllib

from .. import cells
from ..errors import BadInput, EfsetError
from ..files import replacing
from .netlist import SUPPLIES, net_name

BEGIN = "# begin nodes (written by efset nodes)"
END = "# end nodes"


def diffusion_nets(subckt):
    """LVS nets with a source or drain terminal on them, supplies left out."""
    nets = {}
    for device in subckt.devices:
        for terminal in ("drain", "source"):
            net = net_name(getattr(device, terminal))
            if net not in SUPPLIES:
                nets.setdefault(net, set()).add(device.polarity)
    return nets


def topology(subckt, cell):
    """Struck-node candidates of a kit cell and their class: every non-supply net with a diffusion on it
    that is no input port, as output, storage (a net of a cross-coupled loop) or internal."""
    nets = diffusion_nets(subckt)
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


def vectors(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def state_text(inputs, stored=None):
    words = [f"{name}={value}" for name, value in inputs.items()]
    if stored is not None:
        words.append(f"stored={stored}")
    return " ".join(words)


def sequential_states(cell):
    """(inputs at the strike, stored value) for each stored value and clock level."""
    states = []
    for stored, level in itertools.product((0, 1), repeat=2):
        inputs = {name: 0 for name in cell.inputs}
        inputs[cell.clock] = level
        transparent = level == cell.clock_active and not cell.edge
        inputs[cell.data] = stored if transparent else 1 - stored
        states.append((inputs, stored))
    return states


def states(cell):
    if cell.sequential:
        return sequential_states(cell)
    return [(vector, None) for vector in vectors(cell)]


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


def classify(config, short, subckt, voltage):
    """The struck node-states of a cell by the rule, from its node voltages at the strike instant: voltage(index,
    net) is the voltage of net in state index of states(cell)."""
    cell = config.cell(short)
    nets = topology(subckt, cell)
    rows = []
    half = config.vdd / 2
    for index, (inputs, stored) in enumerate(states(cell)):
        def volts(net):
            return voltage(index, net)

        out = volts(cell.output)
        for net, (kind, stack, polarities) in nets.items():
            level = volts(net)
            for polarity in sorted(polarities):
                reverse = level - 0.0 if polarity == "n" else config.vdd - level
                if reverse > half:
                    rows.append(dict(cell=short, net=net, kind=kind, stack=stack, state=state_text(inputs, stored),
                                     diffusion=polarity, volts=round(level, 4), output_volts=round(out, 4),
                                     off=off_gates(subckt, net, polarity, volts, config.vdd)))
    return rows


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
