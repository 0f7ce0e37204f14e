import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit
from .errors import EfsetError


class ConfigError(EfsetError, ValueError):
    pass


@dataclass
class Cell:
    short: str
    name: str
    inputs: list
    output: str
    function: str
    load_pin: str
    load_side: dict
    clock: str = ""
    clock_active: int = 1
    edge: bool = False
    data: str = ""

    @property
    def sequential(self):
        return bool(self.clock)


@dataclass
class NodeState:
    cell: str
    net: str
    kind: str
    stack: bool
    state: str
    diffusion: str
    volts: float
    output_volts: float
    # gate nets that hold the struck diffusion's devices on this net off
    off: list = field(default_factory=list)

    @property
    def key(self):
        return f"{self.net}_{state_tag(self.state)}"

    def inputs(self):
        return {name: int(value) for name, value in (word.split("=") for word in self.state.split()) if name != "stored"}

    @property
    def stored(self):
        for word in self.state.split():
            if word.startswith("stored="):
                return int(word.split("=")[1])
        return None


def state_tag(state):
    return "".join(word.replace("=", "") for word in state.split()).replace("stored", "S")


@dataclass
class Config:
    path: Path
    library: str
    vdd: float
    temp: float
    default: list
    pulse: dict
    cells: dict
    nodes: list = field(default_factory=list)
    sample: dict = field(default_factory=dict)
    fo4_left_out: dict = field(default_factory=dict)
    solved: list = field(default_factory=list)
    proof_left_out: list = field(default_factory=list)
    models_left_out: list = field(default_factory=list)
    # output loads of the solver and the proof
    loads: tuple = (1, 2, 4)

    def cell(self, short):
        if short not in self.cells:
            raise ConfigError(f"cell {short!r} is not in {self.path}")
        return self.cells[short]

    def node_states(self, short):
        return [node for node in self.nodes if node.cell == short]

    def written(self, short):
        """The node-states of a cell whose pulse models are written and played back."""
        return [node for node in self.node_states(short) if f"{short}/{node.key}" not in self.models_left_out]

    @property
    def kit(self):
        return Kit(self.library)


PULSE_KEYS = ("prompt_width_ps", "prompt_rise_ps", "edge_ps", "hold_fall_ps", "hold_reverse_ps", "hold_floor_ua", "messenger_rise_ps", "messenger_fall_ps",
              "rail_margin_mv", "strike_ns", "observe_ns", "playback_fc", "qcrit_resolution_fc", "qsat_resolution_fc", "qmax_fc")


# load of the written models and the ngspice bisection
MODEL_LOAD = 4


def _loads(path, proof):
    """[proof] loads: distinct whole numbers of loads, each at least one, among them the load of the models."""
    if "loads" not in proof:
        raise ConfigError(f"{path}: missing key [proof] loads")
    loads = proof["loads"]
    if not isinstance(loads, list) or not loads:
        raise ConfigError(f"{path}: [proof] loads must be a list of one or more load counts, not {loads!r}")
    for load in loads:
        if isinstance(load, bool) or not isinstance(load, int) or load < 1:
            raise ConfigError(f"{path}: [proof] loads has {load!r}; a load count is a whole number of at least one")
    if len(set(loads)) != len(loads):
        raise ConfigError(f"{path}: [proof] loads {loads} names a load count twice")
    if MODEL_LOAD not in loads:
        raise ConfigError(f"{path}: [proof] loads {loads} must hold {MODEL_LOAD}, the load of the models and of the ngspice bisection")
    return tuple(sorted(loads))


def read(path):
    """The text of a configuration file; a byte that is not UTF-8 is an error naming the file and its offset."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} not found")
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise ConfigError(f"{path}: not UTF-8: byte {data[error.start]:#04x} at offset {error.start} (line {line})") from None


def load(path="cells.toml"):
    path = Path(path)
    return parse(read(path), path)


CELL_KEYS = ("inputs", "output", "function", "load_pin", "load_side", "clock", "clock_active", "edge", "data")
NODE_KEYS = ("cell", "net", "kind", "stack", "state", "diffusion", "volts", "output_volts", "off")
KINDS = ("output", "storage", "internal")


def parse(text, path):
    """The configuration in text, read from path, which every message names."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    # typed values
    def fail(message):
        return ConfigError(f"{path}: {message}")

    def need(table, key, where=""):
        if key not in table:
            raise fail(f"missing key '{key}'{f' in {where}' if where else ''}")
        return table[key]

    def number(value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise fail(f"{where} is not a number: {value!r}")
        return float(value)

    def text_of(value, where):
        if not isinstance(value, str):
            raise fail(f"{where} must be a string, not {value!r}")
        return value

    def names(value, where):
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise fail(f"{where} must be a list of strings, not {value!r}")
        return list(value)

    def table(value, where):
        if not isinstance(value, dict):
            raise fail(f"{where} must be a table, not {value!r}")
        return value

    def level(value, where):
        if isinstance(value, bool) or not isinstance(value, int) or value not in (0, 1):
            raise fail(f"{where} must be 0 or 1, not {value!r}")
        return value

    library = text_of(need(data, "library"), "library")
    pulse_table = table(need(data, "pulse"), "[pulse]")
    pulse = {key: number(need(pulse_table, key, "[pulse]"), f"pulse {key}") for key in PULSE_KEYS}
    vdd, temp = number(need(data, "vdd"), "vdd"), number(need(data, "temp"), "temp")
    default = names(need(data, "default"), "default")
    kit = Kit(library)

    cells = {}
    for short, entry in table(need(data, "cell"), "[cell]").items():
        where = f"[cell.{short}]"
        entry = table(entry, where)
        unknown = [key for key in entry if key not in CELL_KEYS]
        if unknown:
            raise fail(f"{where} has unknown key '{unknown[0]}'")
        inputs = names(need(entry, "inputs", where), f"{where} inputs")
        if not inputs:
            raise fail(f"{where} inputs must name at least one input")
        load_side = {name: level(value, f"{where} load_side {name}")
                     for name, value in table(need(entry, "load_side", where), f"{where} load_side").items()}
        edge = entry.get("edge", False)
        if not isinstance(edge, bool):
            raise fail(f"{where} edge must be true or false, not {edge!r}")
        cells[short] = Cell(short, kit.cell(short), inputs, text_of(need(entry, "output", where), f"{where} output"),
                            text_of(need(entry, "function", where), f"{where} function"),
                            text_of(need(entry, "load_pin", where), f"{where} load_pin"), load_side,
                            text_of(entry.get("clock", ""), f"{where} clock"),
                            level(entry.get("clock_active", 1), f"{where} clock_active"), edge,
                            text_of(entry.get("data", ""), f"{where} data"))

    node_list = data.get("node", [])
    if not isinstance(node_list, list):
        raise fail(f"node must be [[node]] tables, not {node_list!r}")
    nodes = [_node_state(fail, number, index, entry) for index, entry in enumerate(node_list, 1)]

    sample = {short: names(keys, f"[sample] {short}") for short, keys in table(data.get("sample", {}), "[sample]").items()}
    fo4 = table(data.get("fo4", {}), "[fo4]")
    left_out = {short: names(arcs, f"[fo4.left_out] {short}")
                for short, arcs in table(fo4.get("left_out", {}), "[fo4.left_out]").items()}
    proof = table(data.get("proof", {}), "[proof]")
    models = table(data.get("models", {}), "[models]")
    config = Config(path, library, vdd, temp, default, pulse, cells, nodes, sample, left_out,
                    names(proof.get("cells", []), "[proof] cells"), names(proof.get("left_out", []), "[proof] left_out"),
                    names(models.get("left_out", []), "[models] left_out"), _loads(path, proof))

    # names against the cells and node tables
    for short in config.default:
        config.cell(short)
    seen = set()
    for index, node in enumerate(nodes, 1):
        cell = config.cell(node.cell)
        words = [word.partition("=") for word in node.state.split()]
        expected = [*cell.inputs, *(["stored"] if cell.sequential else [])]
        if [name for name, _, _ in words] != expected or any(value not in ("0", "1") for _, _, value in words):
            raise fail(f"bad node table {index} ({node.cell} {node.net}): state {node.state!r} must give"
                       f" {' '.join(f'{name}=0|1' for name in expected)}")
        if (node.cell, node.key) in seen:
            raise fail(f"bad node table {index}: node-state {node.key} of {node.cell} stands twice")
        seen.add((node.cell, node.key))
    for short in [*config.sample, *config.fo4_left_out, *config.solved]:
        config.cell(short)
    for short, keys in config.sample.items():
        for key in keys:
            if (short, key) not in seen:
                raise fail(f"[sample] {short} names {key!r}, no node-state of {short} in the node tables")
    for entry in config.proof_left_out:
        key, _, fanout = entry.rpartition("@")
        if fanout not in {str(load) for load in config.loads} or not any(node.key == key and node.cell in config.solved for node in nodes):
            raise fail(f"[proof] left_out {entry!r} is no node-state of the solved cells at one of the loads {list(config.loads)}")
    for entry in config.models_left_out:
        short, _, key = entry.partition("/")
        if (short, key) not in seen:
            raise fail(f"[models] left_out {entry!r} is no CELL/node-state of the node tables")
    return config


def _node_state(fail, number, index, entry):
    """One [[node]] table, every key of its type."""
    label = f"bad node table {index}"
    if not isinstance(entry, dict):
        raise fail(f"{label}: not a table: {entry!r}")
    if isinstance(entry.get("cell"), str) and isinstance(entry.get("net"), str):
        label += f" ({entry['cell']} {entry['net']})"
    unknown = [key for key in entry if key not in NODE_KEYS]
    if unknown:
        raise fail(f"{label}: unknown key '{unknown[0]}'")
    missing = [key for key in NODE_KEYS if key not in entry and key != "off"]
    if missing:
        raise fail(f"{label}: missing key '{missing[0]}'")
    for key in ("cell", "net", "state"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise fail(f"{label}: {key} must be a string, not {entry[key]!r}")
    if entry["kind"] not in KINDS:
        raise fail(f"{label}: kind must be one of {', '.join(KINDS)}, not {entry['kind']!r}")
    if entry["diffusion"] not in ("n", "p"):
        raise fail(f"{label}: diffusion must be 'n' or 'p', not {entry['diffusion']!r}")
    if not isinstance(entry["stack"], bool):
        raise fail(f"{label}: stack must be true or false, not {entry['stack']!r}")
    off = entry.get("off", [])
    if not isinstance(off, list) or not all(isinstance(gate, str) for gate in off):
        raise fail(f"{label}: off must be a list of gate nets, not {off!r}")
    volts, output_volts = (number(entry[key], f"{label}: {key}") for key in ("volts", "output_volts"))
    return NodeState(entry["cell"], entry["net"], entry["kind"], entry["stack"], entry["state"], entry["diffusion"], volts,
                     output_volts, list(off))
