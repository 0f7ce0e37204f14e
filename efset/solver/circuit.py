import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..extract.netlist import NFETS, PFETS, NetlistError, _logical_lines, number, parse_subckt
from ..errors import EfsetError
from ..spice import bench, render
from ..tables.tables import Channel, Junction, TableError

GROUND = "0"


class CircuitError(EfsetError, ValueError):
    pass


@dataclass
class Wave:
    """A fixed node's voltage: a DC level, or PWL corners (time, volts) held flat outside them."""
    times: np.ndarray
    volts: np.ndarray

    @classmethod
    def dc(cls, volts):
        return cls(np.array([0.0]), np.array([float(volts)]))

    def at(self, time):
        return float(np.interp(time, self.times, self.volts))

    @property
    def corners(self):
        return list(self.times) if self.times.size > 1 else []


@dataclass
class Transistor:
    name: str
    model: str
    width: float
    length: float
    params: dict
    terminals: tuple

    @property
    def polarity(self):
        return "n" if self.model in NFETS else "p"

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1

    def junction(self, side):
        """(area, perimeter) of the drain or source junction."""
        key = "d" if side == "drain" else "s"
        return self.params.get(f"a{key}", 0.0), self.params.get(f"p{key}", 0.0)


@dataclass
class Circuit:
    """A flat circuit for the solver. Nodes 0 .. unknowns-1 are solved for; the rest are driven by ideal sources.
    Each ammeter (a zero-volt source between two nodes) is folded into a short, and the device terminals on its
    inner node are kept, so its current can be summed from them."""
    names: list
    unknowns: int
    waves: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    ammeters: dict = field(default_factory=dict)

    def index(self, name):
        name = name.lower()
        try:
            return self._lookup[name]
        except KeyError:
            raise CircuitError(f"no node {name} in the circuit") from None

    @functools.cached_property
    def _lookup(self):
        return {name: number for number, name in enumerate(self.names)}

    def wave(self, name):
        number = self.index(name)
        if number < self.unknowns:
            raise CircuitError(f"node {name} is not driven by a source")
        return self.waves[number - self.unknowns]

    def geometries(self):
        """(model, width, length) of every transistor, and (model, width, length, area, perimeter) of every
        junction, each once; a terminal with no area has the junction (0, 0) along the gate edge."""
        channels, junctions = set(), set()
        for device in self.devices:
            channels.add((device.model, device.width, device.length))
            for side in ("drain", "source"):
                area, perimeter = device.junction(side)
                junctions.add((device.model, device.width, device.length, area, perimeter))
        return sorted(channels), sorted(junctions)


@functools.lru_cache(maxsize=None)
def _kit_cells(path):
    return Path(path).read_text()


def _transistor(name, words, where):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 5:
        raise CircuitError(f"{where}: transistor {name} needs four nodes and a model")
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = number(value)
            except NetlistError:
                raise CircuitError(f"{where}: transistor {name} has {word}, which is not a number") from None
    if "w" not in params or "l" not in params:
        raise CircuitError(f"{where}: transistor {name} has no w or l")
    return positional[:4], positional[4], params


def _pwl(text, where):
    inner = re.fullmatch(r"(?i)pwl\s*\((.*)\)", text.strip())
    if not inner:
        raise CircuitError(f"{where}: cannot read the source value {text!r}")
    try:
        values = [number(word) for word in inner[1].replace(",", " ").split()]
    except NetlistError:
        raise CircuitError(f"{where}: cannot read the source value {text!r}") from None
    if len(values) < 2 or len(values) % 2:
        raise CircuitError(f"{where}: a PWL needs time and value pairs, got {len(values)} numbers")
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) < 0):
        raise CircuitError(f"{where}: PWL times must not fall")
    return Wave(times, volts)


def read(text, kit_spice, name="testbench"):
    """A flat circuit from the element lines of a testbench: transistors of the kit's device models, R, C, kit cell
    instances, V sources to ground (DC or PWL) and zero-volt V sources between two nodes (ammeters). Control
    blocks, comments and dot lines other than .end are left out; any other element fails."""
    statements = []
    inside_control = False
    for line in _logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".control"):
            inside_control = True
            continue
        if lowered.startswith(".endc"):
            inside_control = False
            continue
        if inside_control or line.startswith("."):
            continue
        statements.append(line)

    devices, resistors, capacitors, sources, ammeters = [], [], [], {}, []
    kit_text = None

    def add(words, prefix, mapping):
        nonlocal kit_text
        element = words[0]
        kind = element[0].upper()
        local = f"{prefix}{element}" if prefix else element
        where = f"{name}: {local}"

        def place(node):
            node = node.lower()
            if node in mapping:
                return mapping[node]
            if node == GROUND or not prefix:
                return node
            return f"{prefix}{node}".lower()

        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1] if positional else ""
            if model in NFETS or model in PFETS:
                nodes, model, params = _transistor(local, words[1:], name)
                devices.append(Transistor(local.lower(), model, params["w"], params["l"], params, tuple(place(node) for node in nodes)))
                return
            kit_text = kit_text or _kit_cells(str(kit_spice))
            try:
                subckt = parse_subckt(kit_text, model)
            except NetlistError as error:
                raise CircuitError(f"{where}: {error}") from None
            outside = positional[:-1]
            if len(outside) != len(subckt.ports):
                raise CircuitError(f"{where}: {len(outside)} nodes for the {len(subckt.ports)} ports of {model}")
            inner = {port.lower(): place(node) for port, node in zip(subckt.ports, outside)}
            for line in _logical_lines(subckt.text)[1:-1]:
                add(line.split(), f"{local.lower()}.", inner)
            return
        if kind in "RC":
            if len(words) < 4:
                raise CircuitError(f"{where}: two nodes and a value expected")
            try:
                value = number(words[3])
            except NetlistError:
                raise CircuitError(f"{where}: {words[3]} is not a number") from None
            (resistors if kind == "R" else capacitors).append((place(words[1]), place(words[2]), value))
            return
        if kind == "V":
            if len(words) < 4:
                raise CircuitError(f"{where}: two nodes and a value expected")
            plus, minus = place(words[1]), place(words[2])
            value = " ".join(words[3:])
            if re.fullmatch(r"(?i)(dc\s+)?0+(\.0*)?", value) and minus != GROUND and plus != GROUND:
                ammeters.append((local.lower(), plus, minus))
                return
            if minus != GROUND:
                raise CircuitError(f"{where}: a source must drive a node against ground, or be a zero-volt ammeter")
            if value.lower().startswith("pwl"):
                wave = _pwl(value, where)
            else:
                try:
                    wave = Wave.dc(number(value.split()[-1]))
                except NetlistError:
                    raise CircuitError(f"{where}: cannot read the source value {value!r}") from None
            if plus in sources:
                raise CircuitError(f"{where}: node {plus} is driven twice")
            sources[plus] = wave
            return
        raise CircuitError(f"{where}: element kind {kind} is not supported by the solver")

    for statement in statements:
        add(statement.split(), "", {})

    # ammeters fold their inner node into the outer one
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    inner_of = {}
    for label, plus, minus in ammeters:
        if find(minus) == find(plus):
            raise CircuitError(f"{name}: ammeter {label} closes a loop")
        if minus in sources:
            raise CircuitError(f"{name}: ammeter {label} ends on a driven node")
        parent[find(minus)] = find(plus)
        inner_of[label] = minus

    nodes = set()
    for device in devices:
        nodes.update(device.terminals)
    for a, b, _ in resistors + capacitors:
        nodes.update((a, b))
    nodes = {find(node) for node in nodes}
    driven = {GROUND: Wave.dc(0.0), **sources}
    for node in list(driven):
        nodes.discard(node)
    solved = sorted(nodes, key=_natural)
    fixed = sorted(driven, key=_natural)
    names = solved + fixed
    lookup = {node: number for number, node in enumerate(names)}

    def index(node):
        return lookup[find(node)]

    terminals_at = {}
    built = []
    for device in devices:
        for slot, node in enumerate(device.terminals):
            terminals_at.setdefault(node, []).append((len(built), slot))
        built.append(Transistor(device.name, device.model, device.width, device.length, device.params,
                                tuple(index(node) for node in device.terminals)))
    resistor_nodes = {node for a, b, _ in resistors + capacitors for node in (a, b)}
    meters = {}
    for label, inner in inner_of.items():
        if inner in resistor_nodes:
            raise CircuitError(f"{name}: ammeter {label} has a resistor or capacitor on its inner node {inner}")
        if inner not in terminals_at:
            raise CircuitError(f"{name}: ammeter {label} has no device terminal on its inner node {inner}")
        meters[label] = terminals_at[inner]
    return Circuit(names, len(solved), [driven[node] for node in fixed],
                   [(index(a), index(b), value) for a, b, value in resistors if index(a) != index(b)],
                   [(index(a), index(b), value) for a, b, value in capacitors if index(a) != index(b)],
                   built, meters)


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def geometries(config, shorts, folder=Path("build/extracted")):
    """Channel and junction geometries of every device of the cells' testbenches with their loads, as the table
    step builds them."""
    channels, junctions = set(), set()
    for short in shorts:
        cell = config.cell(short)
        path = Path(folder) / f"{cell.name}.spice"
        if not path.is_file():
            raise TableError(f"{path} not found; run efset extract first")
        subckt = parse_subckt(path.read_text(), cell.name)
        flat = bench.flatten(subckt, "c0", bench.port_nodes(cell, "c0", subckt))
        loads = bench.loads("c0", cell, subckt.ports, f"c0_{cell.output}", config.vdd, sense=False)[0]
        text = render.block("table_testbench", "testbench", vdd=f"{config.vdd:g}", cell="\n".join(flat),
                            inputs=[{"pin": name} for name in cell.inputs], loads="\n".join(loads))
        found_channels, found_junctions = read(text, config.kit.spice, f"testbench of {short}").geometries()
        for model, width, length in found_channels:
            channels.add(Channel(model, width, length))
        for model, width, length, area, perimeter in found_junctions:
            junctions.add(Junction(Channel(model, width, length), area, perimeter))
    return sorted(channels, key=lambda item: item.name), sorted(junctions, key=lambda item: item.name)
