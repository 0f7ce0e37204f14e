import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from ..errors import BadInput, EfsetError

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
EDGES = ("rise", "fall")

# groups read below each group; every other group is passed over by its braces
KEEP = {
    "library": {"lu_table_template"},
    "cell": {"pin"},
    "pin": {"timing"},
    "timing": set(TABLES),
}

TIME = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
VOLTAGE = {"uv": 1e-6, "mv": 1e-3, "v": 1.0}
CAPACITANCE = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
UNIT = re.compile(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*")

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?![*/]))+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)


class LibertyError(EfsetError, ValueError):
    pass


@dataclass
class Group:
    name: str
    args: list
    offset: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


@dataclass
class Template:
    name: str
    variable_1: str | None
    variable_2: str | None
    index_1: np.ndarray | None
    index_2: np.ndarray | None
    variable_3: str | None = None


@dataclass
class Table:
    """An NLDM table in the file's units; time_unit (s) and capacitance_unit (F) convert to SI."""
    kind: str
    template: str
    variable_1: str | None
    variable_2: str | None
    index_1: np.ndarray | None
    index_2: np.ndarray | None
    values: np.ndarray
    time_unit: float
    capacitance_unit: float
    line: int

    @property
    def variables(self):
        return tuple(name for name in (self.variable_1, self.variable_2) if name)

    @property
    def slew_axis(self):
        """0 when index_1 holds the input slew, 1 when index_2 does, None when the table has no slew axis."""
        return self.variables.index(SLEW) if SLEW in self.variables else None

    @property
    def load_axis(self):
        return self.variables.index(LOAD) if LOAD in self.variables else None

    @property
    def slews(self):
        return None if self.slew_axis is None else (self.index_1, self.index_2)[self.slew_axis]

    @property
    def loads(self):
        return None if self.load_axis is None else (self.index_1, self.index_2)[self.load_axis]

    def lookup(self, slew, load):
        """The table at input slew (s) and load (F), in s: bilinear inside the grid and, as OpenSTA does,
        linear from the outermost interval outside it."""
        point = {SLEW: slew / self.time_unit, LOAD: load / self.capacitance_unit}
        grid = self.values.reshape(len(self.index_1) if self.index_1 is not None else 1, -1)
        first = _bracket(self.index_1, point.get(self.variable_1))
        second = _bracket(self.index_2, point.get(self.variable_2))
        value = 0.0
        for i, weight_1 in first:
            for j, weight_2 in second:
                value += weight_1 * weight_2 * grid[i, j]
        return float(value * self.time_unit)


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    when: str | None
    tables: dict
    line: int


@dataclass
class Pin:
    name: str
    direction: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None
    timing: list


@dataclass
class Arc:
    pin: str
    timing: Timing
    delay: Table
    transition: Table | None


@dataclass
class Cell:
    name: str
    pins: dict
    path: Path
    line: int

    def arcs(self, related_pin, edge, output=None):
        """Timing groups from related_pin to output (any output when None) with a table for the output's edge."""
        if edge not in EDGES:
            raise BadInput(f"edge {edge!r} is not rise or fall")
        found = []
        for pin in self.pins.values():
            if output is not None and pin.name != output:
                continue
            for timing in pin.timing:
                delay = timing.tables.get(f"cell_{edge}")
                if related_pin in timing.related_pin.split() and delay is not None:
                    found.append(Arc(pin.name, timing, delay, timing.tables.get(f"{edge}_transition")))
        if not found:
            raise LibertyError(f"{self.path}, cell {self.name}: no {edge} arc from {related_pin} to {output or 'an output'}")
        return found


@dataclass
class Library:
    """Units are SI (s, F, V); thresholds hold Liberty's *_threshold_pct_* as fractions of the supply."""
    name: str
    path: Path
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    nom_voltage: float
    thresholds: dict
    slew_derate_from_library: float
    templates: dict
    cells: dict


def _bracket(knots, x):
    if knots is None or len(knots) < 2:
        return [(0, 1.0)]
    i = min(max(int(np.searchsorted(knots, x, side="right")) - 1, 0), len(knots) - 2)
    t = (x - knots[i]) / (knots[i + 1] - knots[i])
    return [(i, 1.0 - t), (i + 1, t)]


class Reader:
    def __init__(self, text, path, start=0, cell=None):
        self.text = text
        self.path = path
        self.cell = cell
        self.stream = TOKEN.finditer(text, start)
        self.ahead = None
        self.start = start
        self.first_line = text.count("\n", 0, start) + 1

    def line(self, offset):
        return self.first_line + self.text.count("\n", self.start, offset)

    def fail(self, message, offset=None):
        where = [str(self.path)]
        if self.cell:
            where.append(f"cell {self.cell}")
        if offset is not None:
            where.append(f"line {self.line(offset)}")
        raise LibertyError(f"{', '.join(where)}: {message}")

    def next(self):
        if self.ahead is not None:
            token, self.ahead = self.ahead, None
            return token
        for match in self.stream:
            kind = match.lastgroup
            if kind == "bad":
                text = self.text[match.start():match.start() + 2]
                self.fail("comment not closed" if text == "/*" else f"unexpected {text[0]!r}", match.start())
            if kind != "space":
                return kind, match.group(), match.start()
        return "end", "", len(self.text.rstrip())

    def peek(self):
        if self.ahead is None:
            self.ahead = self.next()
        return self.ahead

    def value(self, after):
        kind, text, offset = self.next()
        if kind not in ("word", "string"):
            self.fail(f"expected a value after {after}, found {text or 'the end of the file'!r}", offset)
        return (text[1:-1] if kind == "string" else text), offset

    def statement(self):
        """The next statement: None at a closing brace, else (kind, name, value, offset) with kind ':' for a
        simple attribute, '(' for a complex one and '{' for a group whose body is still to be read."""
        kind, name, offset = self.next()
        if kind == "mark" and name == "}":
            return None
        if kind == "end":
            return "end", "", None, offset
        if kind != "word":
            self.fail(f"expected an attribute or group name, found {name!r}", offset)
        _, mark, _ = self.next()
        if mark == ":":
            value = self.value(f"{name} :")
            if self.peek()[1] == ";":
                self.next()
            return ":", name, value, offset
        if mark != "(":
            self.fail(f"expected ':' or '(' after {name}, found {mark or 'the end of the file'!r}", offset)
        args = []
        if self.peek()[1] == ")":
            self.next()
        else:
            while True:
                args.append(self.value(f"{name} ("))
                _, mark, at = self.next()
                if mark == ")":
                    break
                if mark != ",":
                    self.fail(f"expected ',' or ')' in {name} (...), found {mark or 'the end of the file'!r}", at)
        if self.peek()[1] == "{":
            self.next()
            return "{", name, args, offset
        if self.peek()[1] == ";":
            self.next()
        return "(", name, args, offset

    def body(self, group, stop=None):
        """Reads the statements of group up to its closing brace or up to the head of a group named stop."""
        while True:
            statement = self.statement()
            if statement is None:
                return
            kind, name, value, offset = statement
            if kind == "end":
                self.fail(f"group {_title(group)} opened at line {self.line(group.offset)} is not closed", offset)
            if kind == ":":
                group.attributes[name] = value
            elif kind == "(":
                group.complex[name] = (value, offset)
            elif name == stop:
                return
            elif name in ("cell", "library"):
                # a cell inside a cell means a brace is missing above; read on and the next cell would be taken in
                self.fail(f"{name} group inside {_title(group)}; a closing brace is missing above", offset)
            else:
                child = Group(name, [text for text, _ in value], offset)
                if name in KEEP.get(group.name, ()):
                    self.body(child)
                    group.groups.append(child)
                else:
                    self.skip(child)

    def skip(self, group):
        depth = 1
        while depth:
            kind, text, offset = self.next()
            if kind == "end":
                self.fail(f"group {_title(group)} opened at line {self.line(group.offset)} is not closed", offset)
            if kind == "mark":
                depth += {"{": 1, "}": -1}.get(text, 0)

    def head(self, name):
        statement = self.statement()
        if statement is None or statement[0] != "{" or statement[1] != name:
            offset = statement[3] if statement else None
            self.fail(f"expected a {name} group", offset)
        _, _, args, offset = statement
        return Group(name, [text for text, _ in args], offset)

    def number(self, entry, what):
        text, offset = entry
        if not NUMBER.fullmatch(text):
            self.fail(f"{what}: {text!r} is not a number", offset)
        return float(text)


def _title(group):
    return f"{group.name} ({', '.join(group.args)})"


def read(path, cells):
    """The header of the Liberty file at path and the cells named (full names)."""
    path = Path(path)
    if isinstance(cells, str):
        cells = [cells]
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error.strerror}") from None

    reader = Reader(text, path)
    library = reader.head("library")
    reader.body(library, stop="cell")
    header = _header(library, reader)

    for name in cells:
        start = _find_cell(text, name)
        if start is None:
            raise LibertyError(f"{path}: cell {name} not found")
        reader = Reader(text, path, start, name)
        group = reader.head("cell")
        reader.body(group)
        header.cells[name] = _cell(group, header, reader)
    return header


def _find_cell(text, name):
    # searching for the cell's head spares tokenizing the whole file; re finds a pattern that opens with a
    # literal fast, which a leading \b would undo, so the character before is checked here
    for match in re.finditer(rf'cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text):
        if match.start() == 0 or not (text[match.start() - 1].isalnum() or text[match.start() - 1] == "_"):
            return match.start()
    return None


def _header(group, reader):
    attributes = group.attributes

    def required(name):
        if name not in attributes:
            reader.fail(f"library header lacks {name}")
        return attributes[name]

    time_unit = _unit(required("time_unit"), TIME, "time_unit", reader)
    voltage_unit = _unit(attributes.get("voltage_unit", ("1V", None)), VOLTAGE, "voltage_unit", reader)
    if "capacitive_load_unit" not in group.complex:
        reader.fail("library header lacks capacitive_load_unit")
    args, offset = group.complex["capacitive_load_unit"]
    if len(args) != 2 or args[1][0].lower() not in CAPACITANCE:
        reader.fail(f"capacitive_load_unit {[text for text, _ in args]} is not a number and one of ff, pf, nf", offset)
    capacitance_unit = reader.number(args[0], "capacitive_load_unit") * CAPACITANCE[args[1][0].lower()]

    thresholds = {name: reader.number(required(name), name) / 100 for name in THRESHOLDS}
    derate = attributes.get("slew_derate_from_library")
    templates = {}
    for template in group.groups:
        variables = [template.attributes.get(f"variable_{k}", (None,))[0] for k in (1, 2, 3)]
        indices = [_index(template, f"index_{k}", reader) for k in (1, 2)]
        templates[template.args[0]] = Template(template.args[0], *variables[:2], *indices, variables[2])
    return Library(
        name=group.args[0] if group.args else "",
        path=reader.path,
        time_unit=time_unit,
        capacitance_unit=capacitance_unit,
        voltage_unit=voltage_unit,
        nom_voltage=reader.number(required("nom_voltage"), "nom_voltage") * voltage_unit,
        thresholds=thresholds,
        slew_derate_from_library=1.0 if derate is None else reader.number(derate, "slew_derate_from_library"),
        templates=templates,
        cells={},
    )


def _unit(entry, scales, name, reader):
    text, offset = entry
    match = UNIT.fullmatch(text)
    if not match or match[2].lower() not in scales:
        reader.fail(f"{name} {text!r} is not a number followed by one of {', '.join(scales)}", offset)
    return reader.number((match[1], offset), name) * scales[match[2].lower()]


def _index(group, name, reader):
    if name not in group.complex:
        return None
    args, offset = group.complex[name]
    knots = np.array([reader.number((word, at), f"{group.name} {name}")
                      for text, at in args for word in _words(text)])
    if knots.size == 0 or np.any(np.diff(knots) <= 0):
        reader.fail(f"{_title(group)} {name} is empty or does not rise", offset)
    return knots


def _words(text):
    return [word for word in re.split(r"[\s,]+", text) if word]


def _cell(group, library, reader):
    pins = {}
    for pin in group.groups:
        attributes = pin.attributes

        def number(name):
            return reader.number(attributes[name], f"pin {pin.args[0]} {name}") if name in attributes else None

        timing = [_timing(entry, library, reader) for entry in pin.groups]
        for name in pin.args:
            pins[name] = Pin(
                name=name,
                direction=attributes.get("direction", (None,))[0],
                capacitance=number("capacitance"),
                rise_capacitance=number("rise_capacitance"),
                fall_capacitance=number("fall_capacitance"),
                function=attributes.get("function", (None,))[0],
                timing=timing,
            )
    return Cell(group.args[0], pins, reader.path, reader.line(group.offset))


def _timing(group, library, reader):
    attributes = group.attributes
    if "related_pin" not in attributes:
        reader.fail("timing group without related_pin", group.offset)
    tables = {table.name: _table(table, library, reader) for table in group.groups}
    return Timing(
        related_pin=attributes["related_pin"][0],
        timing_sense=attributes.get("timing_sense", (None,))[0],
        timing_type=attributes.get("timing_type", ("combinational",))[0],
        when=attributes.get("when", (None,))[0],
        tables=tables,
        line=reader.line(group.offset),
    )


def _table(group, library, reader):
    name = group.args[0] if group.args else ""
    if name == "scalar":
        template = Template(name, None, None, None, None)
    elif name in library.templates:
        template = library.templates[name]
        if template.variable_3:
            reader.fail(f"{_title(group)}: template {name} has three indices, which are not read", group.offset)
    else:
        reader.fail(f"{_title(group)}: no lu_table_template {name!r}", group.offset)

    for variable in (template.variable_1, template.variable_2):
        if variable not in (None, SLEW, LOAD):
            reader.fail(f"{_title(group)}: template {name} variable {variable!r} is neither {SLEW} nor {LOAD}",
                        group.offset)
    index_1 = _index(group, "index_1", reader)
    index_2 = _index(group, "index_2", reader)
    index_1 = template.index_1 if index_1 is None else index_1
    index_2 = template.index_2 if index_2 is None else index_2
    if (index_1 is None) != (template.variable_1 is None) or (index_2 is None) != (template.variable_2 is None):
        reader.fail(f"{_title(group)}: indices do not match the variables of template {name}", group.offset)

    if "values" not in group.complex:
        reader.fail(f"{_title(group)} has no values", group.offset)
    rows, offset = group.complex["values"]
    if index_2 is None:
        # one-index and scalar tables give their values in a single row
        expected = [len(index_1) if index_1 is not None else 1]
    else:
        expected = [len(index_2)] * len(index_1)
    if len(rows) != len(expected):
        reader.fail(f"{_title(group)} has {len(rows)} values rows for {len(expected)} index_1 points", offset)
    values = []
    for k, ((text, at), count) in enumerate(zip(rows, expected), 1):
        row = [reader.number((word, at), f"{_title(group)} values") for word in _words(text)]
        if len(row) != count:
            reader.fail(f"{_title(group)} values row {k} has {len(row)} numbers for {count} index points", at)
        values.append(row)
    shape = [len(index) for index in (index_1, index_2) if index is not None]
    return Table(
        kind=group.name,
        template=name,
        variable_1=template.variable_1,
        variable_2=template.variable_2,
        index_1=index_1,
        index_2=index_2,
        values=np.array(values, dtype=np.float64).reshape(shape),
        time_unit=library.time_unit,
        capacitance_unit=library.capacitance_unit,
        line=reader.line(group.offset),
    )
