import re
from dataclasses import dataclass, field
from pathlib import Path
from ..errors import EfsetError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
PFETS = ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")


class NetlistError(EfsetError, ValueError):
    pass


def net_name(node):
    """The LVS net of a node: Magic's piece suffix (.t0, .n1) and the kit's trailing # dropped."""
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def number(text):
    text = text.strip().lower()
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def polarity(self):
        if self.model in NFETS:
            return "n"
        if self.model in PFETS:
            return "p"
        raise NetlistError(f"{self.name}: unknown device model {self.model}")

    @property
    def width(self):
        return self.params["w"]

    @property
    def length(self):
        return self.params["l"]


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    resistors: list
    capacitors: list
    text: str

    def nets(self):
        """LVS nets in first-seen order."""
        seen = {}
        for node in self.ports:
            seen.setdefault(net_name(node), None)
        for device in self.devices:
            for node in (device.drain, device.gate, device.source, device.body):
                seen.setdefault(net_name(node), None)
        return list(seen)


def pieces(subckt):
    """The pieces of every LVS net of a subcircuit, sorted: {net: [piece, ...]}."""
    found = {}
    nodes = list(subckt.ports)
    for device in subckt.devices:
        nodes += [device.drain, device.gate, device.source, device.body]
    for element in subckt.resistors + subckt.capacitors:
        nodes += element.nodes
    for node in nodes:
        found.setdefault(net_name(node), set()).add(node)
    return {net: sorted(names) for net, names in found.items()}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_text(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise NetlistError(f"subcircuit {name} not found")
    return match[0]


def parse_subckt(text, name):
    """Read one subcircuit of a kit or Magic netlist: its ports, transistors, resistors and capacitors."""
    body = subckt_text(text, name)
    lines = _logical_lines(body)
    header = lines[0].split()
    ports = header[2:]
    devices, resistors, capacitors = [], [], []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        try:
            if kind == "X":
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) != 5:
                    raise NetlistError("a transistor needs four nodes and a model")
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key.lower()] = number(value)
                drain, gate, source, bulk, model = positional
                devices.append(Device(words[0], drain, gate, source, bulk, model, params))
            elif kind in "RC":
                if len(words) < 4:
                    raise NetlistError("two nodes and a value expected")
                element = Element(words[0], (words[1], words[2]), number(words[3]))
                (resistors if kind == "R" else capacitors).append(element)
            else:
                raise NetlistError("unknown element")
        except (NetlistError, KeyError) as error:
            raise NetlistError(f"{name}: cannot read line {line!r}: {error}") from None
    for device in devices:
        device.polarity
        if "w" not in device.params or "l" not in device.params:
            raise NetlistError(f"{name}: device {device.name} has no w or l")
    if not devices:
        raise NetlistError(f"{name}: no transistors")
    return Subckt(name, ports, devices, resistors, capacitors, body)


def read_expanded(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise NetlistError(f"{path}: includes nest deeper than 8")
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.I)
        if match:
            target = Path(match[1])
            lines.append(read_expanded(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)
