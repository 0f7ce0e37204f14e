import json
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .netlist import net_name
from ..errors import EfsetError

KEYS = ("cell", "ports", "nets", "devices", "device_order")
DEVICE_KEYS = ("model", "w", "l", "ad", "as", "pd", "ps", "drain", "gate", "source", "body", "polarity")
TERMINALS = ("drain", "gate", "source", "body")
AREA = {"drain": "ad", "source": "as"}


class NodeMapError(EfsetError, ValueError):
    pass


class Terminal(NamedTuple):
    device: str
    terminal: str
    piece: str
    polarity: str


class Site(NamedTuple):
    device: str
    terminal: str
    piece: str


@dataclass
class NodeMap:
    cell: str
    ports: list
    nets: dict
    devices: dict
    device_order: list

    @classmethod
    def from_dict(cls, data, source="node map"):
        if not isinstance(data, dict):
            raise NodeMapError(f"{source}: not a node map")
        missing = [key for key in KEYS if key not in data]
        if missing:
            raise NodeMapError(f"{source}: missing key {', '.join(missing)}")
        for name, device in data["devices"].items():
            missing = [key for key in DEVICE_KEYS if key not in device]
            if missing:
                raise NodeMapError(f"{source}: device {name} is missing key {', '.join(missing)}")
        if sorted(data["device_order"]) != sorted(data["devices"]):
            raise NodeMapError(f"{source}: device_order does not list the devices exactly once each")
        return cls(*(data[key] for key in KEYS))

    def pieces(self, net):
        if net not in self.nets:
            raise NodeMapError(f"{self.cell}: no net {net}")
        return list(self.nets[net])

    def device(self, name):
        if name not in self.devices:
            raise NodeMapError(f"{self.cell}: no device {name}")
        return self.devices[name]

    def terminals(self, net):
        """Every device terminal on a piece of net, in RC-netlist order."""
        pieces = set(self.pieces(net))
        found = []
        for name in self.device_order:
            device = self.devices[name]
            for terminal in TERMINALS:
                if device[terminal] in pieces:
                    found.append(Terminal(name, terminal, device[terminal], device["polarity"]))
        return found

    def diffusions(self, net):
        return [terminal for terminal in self.terminals(net) if terminal.terminal in AREA]

    def strike_site(self, net, polarity, off=()):
        """The diffusion of the polarity on net to strike: one whose gate net is in off where there is one (an off
        drain is discharged against the restoring current), then the largest area, then the first listed."""
        if polarity not in ("n", "p"):
            raise NodeMapError(f"polarity must be 'n' or 'p', not {polarity!r}")
        candidates = [terminal for terminal in self.diffusions(net) if terminal.polarity == polarity]
        if not candidates:
            raise NodeMapError(f"{self.cell}: no {polarity}-type diffusion on net {net}")
        held_off = [terminal for terminal in candidates if net_name(self.devices[terminal.device]["gate"]) in off]
        # max keeps the first of equal areas, and candidates come in RC-netlist order
        best = max(held_off or candidates, key=self.area)
        return Site(best.device, best.terminal, best.piece)

    def area(self, terminal):
        return self.devices[terminal.device][AREA[terminal.terminal]]

    def junction(self, net, polarity, off, struck_device):
        """The collecting junction of a strike: every device of the polarity with a drain or source on net whose
        gate net is in off (each finger of an off transistor is its own device), or the struck device alone where
        none is off. Its terminals stay out of the hold's sensed sum, so that its junction and overlap capacitance
        anchor the held node."""
        self.device(struck_device)
        held_off = [terminal.device for terminal in self.diffusions(net)
                    if terminal.polarity == polarity and net_name(self.devices[terminal.device]["gate"]) in off]
        return list(dict.fromkeys(held_off)) or [struck_device]

    def sensed_terminals(self, net, junction):
        """Every device terminal on net but those of the collecting junction, in RC-netlist order."""
        if isinstance(junction, str):
            raise NodeMapError(f"{self.cell}: the junction of net {net} is a list of devices, not {junction!r}")
        for name in junction:
            self.device(name)
        return [terminal for terminal in self.terminals(net) if terminal.device not in junction]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NodeMapError(f"node map {path} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NodeMapError(f"node map {path} is not valid JSON: {error}") from None
    return NodeMap.from_dict(data, str(path))
