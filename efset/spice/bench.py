import re

from . import render

RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
BODY = {"n": "VNB", "p": "VPB"}
EDGE_PS = 20.0


def node(prefix, name):
    """Top-level name of a node of a flattened copy."""
    if name in RAILS:
        return RAILS[name]
    return f"{prefix}_{name.replace('.', '_').replace('#', '')}"


def lines(text):
    """The lines of a rendered deck or block, without their newlines."""
    return text.removesuffix("\n").split("\n")


# the solver's batch flattens the same cell once per node-state, so a line is filled without the general renderer
def part(name, /, **fields):
    return render.filler("testbench", name)(**fields)


def header(config, title):
    kit = config.kit
    return lines(render.render("testbench", title=title, models="\n".join(kit.fet_models("tt")), temp=f"{config.temp:g}",
                               spice=kit.spice, vdd=f"{config.vdd:g}"))


def flatten(subckt, prefix, ports, rename=None):
    """The subcircuit's elements at top level; ports maps a port to a top-level node, rename maps a
    device terminal (device, terminal) to another node for sense sources."""
    rename = rename or {}
    mapping = {}
    for port, outside in zip(subckt.ports, ports):
        mapping[port] = outside

    def place(name):
        return mapping.get(name, node(prefix, name))

    found = []
    for device in subckt.devices:
        terminals = {terminal: rename.get((device.name, terminal), place(getattr(device, terminal)))
                     for terminal in ("drain", "gate", "source", "body")}
        found.append(part("device", prefix=prefix, element=device.name[1:], model=device.model, params=parameters(device),
                          **terminals))
    for kind, elements in (("resistor", subckt.resistors), ("capacitor", subckt.capacitors)):
        for element in elements:
            a, b = (place(name) for name in element.nodes)
            if a != b:
                found.append(part(kind, prefix=prefix, element=element.name[1:], a=a, b=b, value=f"{element.value:g}"))
    return found


def parameters(device):
    return " ".join(f"{key}={value:g}" for key, value in device.params.items())


def port_nodes(cell, prefix, subckt):
    return [RAILS[port] if port in RAILS else f"{prefix}_{port}" for port in subckt.ports]


def write_sequence(cell, inputs, stored, vdd):
    """PWL sources that write the stored value and leave the inputs at the state, and the strike time in ns.
    Data is set, the clock pulses, then data goes back, and the strike comes 1 ns after the last edge."""
    ps = 1e-12
    edge = EDGE_PS * ps
    level = inputs[cell.clock]
    active = cell.clock_active
    waves = {}
    data_final = inputs[cell.data]
    clock_points = [(0, 1 - active)]
    clock_points += [(300 * ps, 1 - active), (300 * ps + edge, active)]
    if level == active:
        last = 300 * ps + edge
        if data_final != stored:
            last = 600 * ps + edge
    else:
        clock_points += [(700 * ps, active), (700 * ps + edge, 1 - active)]
        last = 900 * ps + edge if data_final != stored else 700 * ps + edge
    data_points = [(0, stored)]
    if data_final != stored:
        change = 600 * ps if level == active else 900 * ps
        data_points += [(change, stored), (change + edge, data_final)]
    waves[cell.clock] = clock_points
    waves[cell.data] = data_points
    for name in cell.inputs:
        if name not in waves:
            waves[name] = [(0, inputs[name])]
    text = {name: part("pwl", points=" ".join(f"{t:.4g} {value * vdd:g}" for t, value in points))
            for name, points in waves.items()}
    return text, (last + 1e-9) * 1e9


def sources(prefix, cell, inputs, vdd, stored=None):
    """Input sources of one copy and its strike time in ns (None for a static vector)."""
    if cell.sequential:
        waves, strike = write_sequence(cell, inputs, stored, vdd)
        return [part("input", prefix=prefix, pin=name, value=waves[name]) for name in cell.inputs], strike
    return [part("input", prefix=prefix, pin=name, value=f"{inputs[name] * vdd:g}") for name in cell.inputs], None


def loads(prefix, cell, kit_ports, out_node, vdd, sense=True, fanout=4):
    """Plain kit copies (four by default) with the driven pin on the output; returns lines and sense source names."""
    found, senses = [], []
    for index in range(fanout):
        pins = []
        for port in kit_ports:
            if port in RAILS:
                pins.append(RAILS[port])
            elif port == cell.load_pin:
                pin = f"{prefix}__load{index}" if sense else out_node
                if sense:
                    senses.append(f"V{prefix}_sl{index}")
                    found.append(part("sense", source=senses[-1], outer=out_node, inner=pin))
                pins.append(pin)
            elif port in cell.load_side:
                pins.append("vdd" if cell.load_side[port] else "0")
            else:
                pins.append(f"{prefix}__lout{index}")
        found.append(part("load", prefix=prefix, index=index, pins=" ".join(pins), cell=cell.name))
    return found, senses


def safe(name):
    return re.sub(r"[^\w]", "_", name).lower()
