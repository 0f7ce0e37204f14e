import csv
import math
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import reference
from .. import cells, stop
from ..errors import BadInput, MissingInput, UnknownName
from ..files import commit, replacing, write_text
from ..progress import Count
from ..spice.runner import Runner
from ..strike import inject, strike
from ..strike.pulse import model_text

FC = 1e-15
# copies per bisection deck: they share its time steps, and a sequential deck slows sharply with more
CHUNK = {False: 4, True: 1}


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def in_chunks(search, copies, size, label=None):
    """Run search(part, number) on the copies, size to a deck and the decks in parallel, and merge the results."""
    parts = chunks(copies, size)
    merged = {}
    count = Count(label, len(copies), "node-states") if label else None
    with ThreadPoolExecutor(len(parts)) as pool:
        futures = {pool.submit(search, part, number): part for number, part in enumerate(parts)}
        for future in as_completed(futures):
            merged |= future.result()
            if count:
                count.add(len(futures[future]))
    return merged


def search_qsat(config, short, copies, runner, stem=None):
    cell, shape = config.cell(short), inject.Shape.from_config(config.pulse)
    stem = stem or short
    return in_chunks(lambda part, number: reference.qsat(config, cell, part, shape, runner, f"qsat_{stem}_{number}"), copies,
                     CHUNK[cell.sequential], f"{short} Q_sat")


def search_qcrit(config, short, copies, qsats, runner, stem=None):
    cell, shape = config.cell(short), inject.Shape.from_config(config.pulse)
    stem = stem or short
    return in_chunks(lambda part, number: reference.qcrit(config, cell, part, shape, qsats, runner, f"qcrit_{stem}_{number}"),
                     copies, CHUNK[cell.sequential], f"{short} critical charge")


COLUMNS = ["cell", "key", "net", "kind", "stack", "state", "diffusion", "volts", "engine", "fanout", "qsat_fc", "qcrit_fc",
           "qcrit_low_fc", "flips", "second_fc", "collected_fc", "crossing_ps", "delivered_fc"]
ENGINES = ("solver", "ngspice")


def write_qcrit(path, config, short, entries, command):
    """entries: (node, engine, fanout, Q_sat in C or None, critical charge) with the critical charge as the
    ngspice bisection (reference.Critical) or the solver (search.Critical) gives it."""
    pulse = config.pulse
    with replacing(path, newline="") as handle:
        handle.write(f"# critical charge of {config.cell(short).name}, extracted netlist, tt {config.vdd:g} V {config.temp:g} C,"
                     f" proposed model with a {pulse['prompt_width_ps']:g} ps prompt of {pulse['prompt_rise_ps']:g} ps rise;"
                     f" fanout is the number of kit copies on the output\n")
        handle.write(f"# written by `{command}` at commit {commit()}: the own solver at each fan-out and ngspice at four, both by"
                     f" bisection to {pulse['qcrit_resolution_fc']:g} fC; qcrit_fc is the upper end, empty where no flip up to"
                     f" {pulse['qmax_fc']:g} fC\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)

        def fc(value):
            return "" if value is None or math.isnan(value) else f"{value / FC:.4f}"

        for node, engine, fanout, qsat, found in entries:
            low = found.lo if engine == "ngspice" else found.low
            writer.writerow([short, node.key, node.net, node.kind, "yes" if node.stack else "no", node.state, node.diffusion,
                             f"{node.volts:g}", engine, fanout, fc(qsat), fc(found.qcrit) if found.flips else "", fc(low),
                             "yes" if found.flips else "no", fc(found.second), fc(found.collected),
                             "" if math.isnan(found.crossing) else f"{found.crossing / 1e-12:.2f}", fc(found.delivered)])


# number columns; all but volts may be empty
NUMBERS = ("volts", "qsat_fc", "qcrit_fc", "qcrit_low_fc", "second_fc", "collected_fc", "crossing_ps", "delivered_fc")
CHOICES = {"stack": ("yes", "no"), "diffusion": ("n", "p"), "flips": ("yes", "no")}


def table_step(path):
    """The command that writes a critical-charge table: results/CELL.qcrit.csv, or build/qcrit/CELL.KEY.qcrit.csv of
    one node-state."""
    name = Path(path).name
    if not name.endswith(".qcrit.csv"):
        return None, "efset qcrit"
    short, _, key = name.removesuffix(".qcrit.csv").partition(".")
    return short, f"efset qcrit {short}" + (f" --node {key}" if key else "")


def read_rows(path):
    """Every row of a cell's critical-charge table, each column checked: {(node-state key, engine, fan-out): row}."""
    path = Path(path)
    short, step = table_step(path)
    if not path.is_file():
        raise MissingInput(f"{path} not found; run {step} (make run writes the committed one)")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if not line.startswith("#")]
    reader = csv.DictReader([line for _, line in numbered])
    if reader.fieldnames == [column for column in COLUMNS if column != "key"]:
        raise BadInput(f"{path}, line {numbered[0][0]}: no key column, the table is of an older format; {step} writes it")
    if reader.fieldnames != COLUMNS:
        raise BadInput(f"{path}: columns {reader.fieldnames} are not {COLUMNS}; {step} writes it")
    rows, lines = {}, {}
    for (number, _), row in zip(numbered[1:], reader):
        if None in row or None in row.values():
            fields = sum(value is not None for name, value in row.items() if name is not None) + len(row.get(None, []))
            raise BadInput(f"{path}, line {number}: {fields} fields for {len(COLUMNS)} columns; {step} writes it")
        key = f"{row['net']}_{cells.state_tag(row['state'])}"
        where = f"{path}: row {key} (engine {row['engine']}, fanout {row['fanout']})"

        def fail(problem):
            return BadInput(f"{where}{problem}, line {number}; {step} writes it")

        if row["key"] != key:
            raise fail(f": key {row['key']!r} is not {key}, the key of net {row['net']} and state {row['state']}")
        if row["engine"] not in ENGINES:
            raise fail(f": engine {row['engine']!r} is neither {' nor '.join(ENGINES)}")
        if not (row["fanout"].isascii() and row["fanout"].isdigit()) or int(row["fanout"]) < 1:
            raise fail(f": fanout {row['fanout']!r} is not a whole number of loads")
        if short is not None and row["cell"] != short:
            raise fail(f": cell {row['cell']!r} is not {short}")
        for column, allowed in CHOICES.items():
            if row[column] not in allowed:
                raise fail(f": {column} {row[column]!r} is neither {' nor '.join(allowed)}")
        for column in NUMBERS:
            text = row[column]
            if not text and column != "volts":
                continue
            try:
                value = float(text)
            except ValueError:
                raise fail(f": {column} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise fail(f": {column} {text!r} is not finite")
        if row["flips"] == "yes" and not row["qcrit_fc"]:
            raise fail(" records a flip and no qcrit_fc")
        if row["flips"] == "no" and row["qcrit_fc"]:
            raise fail(f" records no flip and a qcrit_fc of {row['qcrit_fc']}")
        index = (key, row["engine"], int(row["fanout"]))
        if index in rows:
            raise fail(f" repeats the row of line {lines[index]}")
        rows[index], lines[index] = row, number
    return rows


def read_results(path, engine="ngspice", fanout=4):
    """The rows of one engine and fan-out of a cell's critical-charge table, {node-state key: row}; every row is
    checked."""
    return {key: row for (key, found, loads), row in read_rows(path).items() if found == engine and loads == fanout}


def stored_qsat(row):
    """Q_sat of a results row in coulombs, or None where the rail was not reached."""
    return float(row["qsat_fc"]) * FC if row["qsat_fc"] else None


@contextmanager
def _naming(short, fanout):
    """A solver failure named with its cell and load."""
    from ..solver.transient import SolverError

    try:
        yield
    except SolverError as error:
        raise SolverError(f"{short} with {fanout} loads: {error}") from None


def solve_critical(config, short, fanout, folder=Path("build"), node_states=None):
    """The solver's Q_sat and critical charge of the node-states of a cell (every one by default) at one fan-out:
    [(Q_sat, critical)]."""
    from . import search

    node_states = config.node_states(short) if node_states is None else node_states
    label = f"{short} solver with {fanout} loads"
    with _naming(short, fanout):
        batch = search.batch(config, short, node_states, folder, fanout)
        qsats = search.qsat(config, batch, Count(f"{label}, Q_sat", len(node_states), "node-states"))
        return list(zip(qsats, search.qcrit(config, batch, qsats, Count(f"{label}, critical charge", len(node_states),
                                                                          "node-states"))))


def node_table(folder, short, key):
    """Where efset qcrit --node writes the rows of one node-state, apart from results/."""
    return Path(folder) / "qcrit" / f"{short}.{key}.qcrit.csv"


def build(config, short, runner=None, folder=Path("build"), results=Path("results"), command="efset qcrit", solved=True,
          key=None):
    """Q_sat and critical charge of every node-state, or of the one of key: ngspice bisection with four loads, and for
    the cells the solver serves, the solver at each load of [proof] loads. Every node-state goes to
    results/CELL.qcrit.csv, one alone to build/qcrit/CELL.KEY.qcrit.csv."""
    runner = runner or Runner()
    node_states = config.node_states(short)
    if key is not None:
        node_states = [node for node in node_states if node.key == key]
        if not node_states:
            raise UnknownName(f"{config.path} has no node-state {key} of {short}")
    if not node_states:
        raise BadInput(f"cells.toml lists no struck node of {short}; run efset nodes")
    path = results / f"{short}.qcrit.csv" if key is None else node_table(folder, short, key)
    copies = strike.copies(config, short, node_states, folder / "extracted")
    # the decks of one node-state are named apart from those of the whole cell
    stem = short if key is None else f"{short}_{key}"
    qsats = search_qsat(config, short, copies, runner, stem)
    found = search_qcrit(config, short, copies, qsats, runner, stem)
    entries = [(copy.node, "ngspice", 4, qsats[copy.prefix], found[copy.prefix]) for copy in copies]
    if solved and short in config.solved:
        count = Count(f"{short} solver critical charge of {len(node_states)} node-states", len(config.loads), "loads")
        # one process per fan-out: threads of the solver's Python step loop would queue on the interpreter
        with stop.process_pool(min(len(config.loads), runner.workers)) as pool:
            jobs = {pool.submit(solve_critical, config, short, fanout, folder, node_states): fanout for fanout in config.loads}
            solved_at = {}
            for job in as_completed(jobs):
                solved_at[jobs[job]] = job.result()
                count.add(note=f"the batch with {jobs[job]} loads")
        for fanout in config.loads:
            entries += [(node, "solver", fanout, qsat, figure) for node, (qsat, figure) in zip(node_states, solved_at[fanout])]
    write_qcrit(path, config, short, entries, command)
    return entries


def write_models(config, short, folder=Path("build"), results=Path("results")):
    """Pulse models and drop-in cells with the own solver's Q_sat and Black's constant hold from its proposed model at
    the playback charge; build/models/CELL/qsat.csv holds the solver's Q_sat beside the committed ngspice bisection's."""
    from . import search

    cell = config.cell(short)
    shape = inject.Shape.from_config(config.pulse)
    node_states = config.written(short)
    table = read_results(Path(results) / f"{short}.qcrit.csv")
    for node in node_states:
        if node.key not in table:
            raise UnknownName(f"{results}/{short}.qcrit.csv has no row for {node.key}; rerun make run")
    netlist = strike.extracted(cell, folder / "extracted")
    with _naming(short, 4):
        found = search.batch(config, short, node_states, folder)
        qsats = search.qsat(config, found)
        blacks = search.fit(config, found, qsats)
    written = {node.key: model_text(config, short, node, qsat, shape, netlist, black, stored_qsat(table[node.key]))
               for node, qsat, black in zip(node_states, qsats, blacks)}
    out = folder / "models" / short
    for key, text in written.items():
        write_text(out / f"{key}.spice", text)

    def fc(value):
        return "" if value is None else f"{value / FC:.4f}"

    lines = [f"# Q_sat of {cell.name}: the own solver's, used by the pulse models, and the ngspice bisection of "
             f"{results}/{short}.qcrit.csv; written by efset models", "key,solver_fc,ngspice_fc"]
    lines += [f"{node.key},{fc(qsat)},{fc(stored_qsat(table[node.key]))}" for node, qsat in zip(node_states, qsats)]
    write_text(out / "qsat.csv", "\n".join(lines) + "\n")
    return out


def delivered_below(config, short, folder=Path("build"), results=Path("results"), work=None, kinds=("storage",)):
    """Charge delivered by the written model of each flipping node-state of the given kinds, played back at the
    lower end of its critical-charge bracket, where the stored state survives: (key, qcoll fC, delivered fC)."""
    from ..strike.measures import integral
    from ..strike.waves import strike_waves

    table = read_results(Path(results) / f"{short}.qcrit.csv")
    chosen = [(node.key, float(table[node.key]["qcrit_low_fc"])) for node in config.node_states(short)
              if node.kind in kinds and table[node.key]["flips"] == "yes"]
    work = Path(work or folder / "runs" / "below")

    def one(pair):
        key, charge = pair
        found = strike_waves(config, short, [key], ["proposed"], charge, folder, work / key)[("proposed", key)]
        traces, copy = found["traces"], found["copy"]
        injected = traces[copy.injected.lower()]
        return key, charge, integral(traces["time"], injected, copy.t0, copy.t0 + config.pulse["observe_ns"] * 1e-9) / 1e-15

    with ThreadPoolExecutor(max(1, min(len(chosen), 8))) as pool:
        return list(pool.map(one, chosen))
