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
    # gate nets of the struck diffusion type's devices on this net that hold those devices off in the state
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
    # loads on the output at which the solver finds critical charge and the proof compares it with ngspice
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


PULSE_KEYS = ("prompt_width_ps", "prompt_rise_ps", "edge_ps", "hold_fall_ps", "hold_reverse_ps", "messenger_rise_ps", "messenger_fall_ps",
              "rail_margin_mv", "strike_ns", "observe_ns", "playback_fc", "qcrit_resolution_fc", "qsat_resolution_fc", "qmax_fc")


# the load of the written pulse models and of the ngspice bisection of efset qcrit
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


def load(path="cells.toml"):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    try:
        def number(table, key, where):
            try:
                return float(table[key])
            except (TypeError, ValueError):
                raise ConfigError(f"{path}: {where}{key} is not a number: {table[key]!r}") from None

        pulse = {key: number(data["pulse"], key, "pulse ") for key in PULSE_KEYS}
        kit = Kit(data["library"])
        cells = {}
        for short, entry in data["cell"].items():
            cells[short] = Cell(short, kit.cell(short), list(entry["inputs"]), entry["output"], entry["function"],
                                entry["load_pin"], dict(entry["load_side"]), entry.get("clock", ""),
                                int(entry.get("clock_active", 1)), bool(entry.get("edge", False)), entry.get("data", ""))
        nodes = [NodeState(**entry) for entry in data.get("node", [])]
        sample = {short: list(keys) for short, keys in data.get("sample", {}).items()}
        left_out = {short: list(names) for short, names in data.get("fo4", {}).get("left_out", {}).items()}
        proof = data.get("proof", {})
        config = Config(path, data["library"], number(data, "vdd", ""), number(data, "temp", ""), list(data["default"]), pulse, cells,
                        nodes, sample, left_out, list(proof.get("cells", [])), list(proof.get("left_out", [])),
                        list(data.get("models", {}).get("left_out", [])), _loads(path, proof))
    except ConfigError:
        raise
    except KeyError as error:
        raise ConfigError(f"{path}: missing key {error}") from None
    except ValueError as error:
        raise ConfigError(f"{path}: {error}") from None
    except TypeError as error:
        raise ConfigError(f"{path}: bad node table: {error}") from None
    for short in config.default:
        config.cell(short)
    for node in nodes:
        config.cell(node.cell)
    for short in [*config.sample, *config.fo4_left_out, *config.solved]:
        config.cell(short)
    for entry in config.proof_left_out:
        key, _, fanout = entry.rpartition("@")
        if fanout not in {str(load) for load in config.loads} or not any(node.key == key and node.cell in config.solved for node in nodes):
            raise ConfigError(f"{path}: [proof] left_out {entry!r} is no node-state of the solved cells at one of the loads"
                              f" {list(config.loads)}")
    for entry in config.models_left_out:
        short, _, key = str(entry).partition("/")
        if not any(node.cell == short and node.key == key for node in nodes):
            raise ConfigError(f"{path}: [models] left_out {entry!r} is no CELL/node-state of the node tables")
    return config
