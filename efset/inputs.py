import tempfile
from pathlib import Path

import numpy as np

from . import cells
from .errors import BadInput, EfsetError, MissingInput, UnknownName
from .kit import KitError
from .qcrit import critical
from .spice import bench
from .spice.runner import SpiceError, included_files
from .strike import dropin, pulse


def check(step, config, shorts, folder=Path("build"), results=Path("results"), **options):
    """Read every input of `efset STEP` for the cells before its first run; options are its command-line options."""
    if step not in STEPS:
        raise UnknownName(f"efset {step} has no input check")
    STEPS[step](config, list(shorts), Path(folder), Path(results), **options)


# the kit
def kit(config, extraction=(), liberty=None, contacts=True):
    """The kit's models and netlists with their includes, the layouts and Magic's and netgen's set-up for
    extraction, and the Liberty of a named corner."""
    try:
        found = config.kit
        included_files("\n".join(bench.header(config, "kit files")))
        # each raises KitError on a missing file
        for short in extraction:
            found.mag(short)
        if extraction:
            tech = found.magicrc.with_name(f"{found.pdk}.tech")
            found.netgen_setup
            if not contacts and not tech.is_file():
                raise KitError(f"kit file missing: {tech}")
        if liberty:
            found.liberty(liberty)
    except (KitError, SpiceError) as error:
        raise MissingInput(f"{' '.join(str(error).split())}; PDK_ROOT must hold the whole kit") from None


# outputs of the steps
def extracted(config, shorts, folder, netlists=None):
    """The netlist and node map of each cell in folder/extracted, or the netlists alone in netlists."""
    from .extract import nodemap
    from .extract.netlist import parse_subckt

    where = Path(netlists) if netlists is not None else folder / "extracted"
    for short in shorts:
        cell = config.cell(short)
        paths = [where / f"{cell.name}.spice"] + ([] if netlists is not None else [where / f"{cell.name}.nodes.json"])
        for path in paths:
            if not path.is_file():
                raise MissingInput(f"{path} not found; run efset extract {short}")
        try:
            parse_subckt(paths[0].read_text(), cell.name)
            if netlists is None:
                nodemap.load(paths[1])
        except EfsetError as error:
            raise BadInput(f"{paths[0].parent}: {' '.join(str(error).split())}; rerun efset extract {short}") from None


def device_tables(config, shorts, folder):
    """The channel, overlap and junction tables of the cells' devices in folder/tables."""
    from .solver import circuit
    from .tables import tables

    out = folder / "tables"
    for short in shorts:
        step = "efset tables" if short in config.default else f"efset tables {short}"
        channels, junctions = circuit.geometries(config, [short], folder / "extracted")
        paths = [out / f"{channel.name}{suffix}" for channel in channels for suffix in (".npz", ".overlap.json")]
        paths += [out / f"{junction.name}.npz" for junction in junctions]
        missing = [path for path in paths if not path.is_file()]
        if missing:
            more = f" (and {len(missing) - 1} more device tables of {short})" if len(missing) > 1 else ""
            raise MissingInput(f"{missing[0]} not found{more}; run {step}")
        try:
            for channel in channels:
                path = out / f"{channel.name}.npz"
                with np.load(path, allow_pickle=False) as data:
                    lacking = [key for key in ("values", "source", "gate", "drain", "names", "device") if key not in data.files]
                if lacking:
                    raise BadInput(f"{path}: device table lacks {', '.join(lacking)}")
                tables.load_overlap(channel, out)
            for junction in junctions:
                tables.load_junction(junction, out)
        except (EfsetError, OSError, ValueError) as error:
            raise BadInput(f"{' '.join(str(error).split())}; rerun {step}") from None


def critical_rows(config, short, results, keys, engine="ngspice", fanout=cells.MODEL_LOAD):
    """The rows of results/CELL.qcrit.csv of one engine and load, with one for each key."""
    path = results / f"{short}.qcrit.csv"
    rows = critical.read_results(path, engine, fanout)
    for key in keys:
        if key not in rows:
            raise BadInput(f"{path} has no row {key} (engine {engine}, fanout {fanout}); rerun efset qcrit {short}")
    return rows


def storage_rows(config, short, results, node_states):
    """The ngspice rows of the storage node-states, with the lower end of the bracket of each that flips."""
    rows = critical_rows(config, short, results, [node.key for node in node_states if node.kind == "storage"])
    for node in node_states:
        row = rows.get(node.key)
        if node.kind == "storage" and row["flips"] == "yes" and not row["qcrit_low_fc"]:
            raise BadInput(f"{results / f'{short}.qcrit.csv'}: row {node.key} (engine ngspice, fanout {cells.MODEL_LOAD})"
                           f" records a flip and no qcrit_low_fc; efset qcrit {short} writes it")
    return rows


def written(config, short, keys):
    """The node-states of the keys, each with a written model."""
    chosen = [node for node in config.written(short) if node.key in keys]
    lacking = sorted(set(keys) - {node.key for node in chosen})
    if lacking:
        raise UnknownName(f"{short}: no node-state with a written model {lacking} (see [models] left_out in {config.path})")
    return chosen


def pulse_models(config, short, node_states, folder, kinds=("proposed", "messenger", "black")):
    """The written pulse model of each node-state, with the model and the drop-in cell of each kind."""
    for node in node_states:
        path = folder / "models" / short / f"{node.key}.spice"
        if not path.is_file():
            raise MissingInput(f"{path} not found; run efset models {short}")
        defined = {line.split()[1] for line in path.read_text().splitlines()
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
        for kind in kinds:
            for name in (pulse.model_name(short, node, kind), dropin.cell_name(pulse.model_name(short, node, kind))):
                if name not in defined:
                    raise BadInput(f"{path} has no subcircuit {name}; rerun efset models {short}")


def writable(option, folder):
    """A folder that an option names and that can be written, or made where it does not exist."""
    folder = Path(folder)
    for part in [folder, *folder.parents]:
        if part.exists() and not part.is_dir():
            raise BadInput(f"{option} {folder}: {part} is a file, not a folder")
    existing = next(part for part in [folder, *folder.parents] if part.exists())
    # os.access answers yes to root everywhere, so a file is made and removed
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        raise BadInput(f"{option} {folder}: {existing} cannot be written ({error.strerror})") from None


# the steps
def extract(config, shorts, folder, results):
    kit(config, extraction=shorts)


def nodes(config, shorts, folder, results):
    from .extract import nodes as step

    kit(config)
    step.blocks(cells.read(config.path), config.path)


def listing(config, shorts, folder, results):
    """The node maps of efset extract where there are any; a cell without one is listed without its struck devices."""
    from .extract import nodemap

    for short in shorts:
        path = folder / "extracted" / f"{config.cell(short).name}.nodes.json"
        if path.is_file():
            try:
                nodemap.load(path)
            except EfsetError as error:
                raise BadInput(f"{' '.join(str(error).split())}; rerun efset extract {short}") from None


def qcrit(config, shorts, folder, results, node=None):
    """node: --node, one node-state key, whose rows go to build/qcrit."""
    for short in shorts:
        if not config.node_states(short):
            raise BadInput(f"{config.path} lists no struck node of {short}; run efset nodes {short}")
        if node is not None and node not in {state.key for state in config.node_states(short)}:
            raise UnknownName(f"{config.path} has no node-state {node} of {short}")
    if node is not None:
        writable("efset qcrit --node writes into", folder / "qcrit")
    kit(config)
    extracted(config, shorts, folder)
    device_tables(config, [short for short in shorts if short in config.solved], folder)


def models_step(config, shorts, folder, results):
    kit(config)
    extracted(config, shorts, folder)
    for short in shorts:
        critical_rows(config, short, results, [node.key for node in config.written(short)])
    device_tables(config, shorts, folder)


def sample(config, shorts, folder, results):
    for short in shorts:
        keys = config.sample.get(short, [])
        if not keys:
            raise UnknownName(f"{config.path} names no node-state of {short} in [sample]")
        unknown = sorted(set(keys) - {node.key for node in config.node_states(short)})
        if unknown:
            raise UnknownName(f"{config.path}: the sample of {short} names node-states that the node tables lack: {unknown}")
        critical_rows(config, short, results, keys)
    kit(config)
    extracted(config, shorts, folder)


def delivered(config, shorts, folder, results):
    kit(config)
    extracted(config, shorts, folder)
    for short in shorts:
        node_states = config.node_states(short)
        rows = storage_rows(config, short, results, node_states)
        flipping = [node.key for node in node_states if node.kind == "storage" and rows[node.key]["flips"] == "yes"]
        pulse_models(config, short, written(config, short, flipping), folder, ["proposed"])


def tables_step(config, shorts, folder, results):
    kit(config)
    extracted(config, shorts, folder)


def plot(config, shorts, folder, results, key, out, charge=None):
    """key: the node-state; out: the figure's path (--out); charge: --charge in fC or None."""
    from .report import plot as figures

    figures.charge_option(config, charge)
    figures.figure_format("--out", out)
    if Path(out).is_dir():
        raise BadInput(f"--out {out} is a folder; name the figure's file")
    writable("--out", Path(out).parent)
    kit(config)
    extracted(config, shorts, folder)
    for short in shorts:
        pulse_models(config, short, written(config, short, [key]), folder, figures.KINDS)


def prove(config, shorts, folder, results, sample=False, node=None):
    """sample: --sample; node: --node."""
    chosen = []
    for short in shorts:
        keys = {state.key for state in config.node_states(short)}
        if sample:
            keys &= set(config.sample.get(short, []))
        if node is not None:
            keys &= {node}
        if keys:
            chosen.append(short)
    kit(config)
    extracted(config, chosen, folder)
    for short in chosen:
        # the committed table is read where there is one: --sample plays its upper ends again
        if (results / f"{short}.qcrit.csv").is_file():
            critical.read_rows(results / f"{short}.qcrit.csv")
    device_tables(config, chosen, folder)


def benchmark(config, shorts, folder, results):
    kit(config)
    extracted(config, shorts, folder)
    device_tables(config, shorts, folder)


def report(config, shorts, folder, results, out):
    """out: the folder of the figures (--out)."""
    from .report import plot as figures

    writable("--out", out)
    for short in shorts:
        figures.read_widths(results / f"{short}.pw.csv")
        path = results / f"{short}.qcrit.csv"
        critical.read_rows(path)
        for fanout in config.loads:
            if not critical.read_results(path, "solver", fanout):
                raise BadInput(f"{path} has no solver rows with {fanout} loads; run efset qcrit {short} (the solver serves"
                               f" the cells of [proof] cells in {config.path})")


def rail(config, shorts, folder, results, header, netlist, kinds=("proposed", "messenger", "black")):
    """header, netlist: the signoff bench's files (--header, --netlist or SIGNOFF_HEADER, SIGNOFF_NETLIST);
    kinds: the model kinds played (proposed alone with --proposed-only)."""
    from .extract.netlist import read_expanded

    if not Path(header).is_file():
        raise MissingInput(f"signoff header {header} (--header or SIGNOFF_HEADER) not found")
    try:
        read_expanded(netlist)
    except EfsetError as error:
        raise MissingInput(f"{' '.join(str(error).split())} (--netlist or SIGNOFF_NETLIST)") from None
    kit(config)
    extracted(config, shorts, folder)
    for short in shorts:
        node_states = config.written(short)
        if not node_states:
            raise BadInput(f"{config.path} lists no struck node of {short} whose model is written")
        pulse_models(config, short, node_states, folder, kinds)
        if config.cell(short).sequential:
            storage_rows(config, short, results, node_states)


def fo4(config, shorts, folder, results, reread=False):
    """reread: --reread, which reads results/fo4.csv and simulates nothing."""
    from .timing import fo4 as step

    if reread:
        step.read(results / "fo4.csv")
        return
    kit(config, liberty=step.CORNER)
    extracted(config, shorts, folder)
    device_tables(config, shorts, folder)


def kitmedian(config, shorts, folder, results, nocontacts=None):
    """nocontacts: --nocontacts, a folder of netlists extracted with the contacts near zero; without it they are
    extracted afresh."""
    from .timing import kitmedian as step

    kit(config, liberty=step.CORNER)
    extracted(config, shorts, folder)
    if nocontacts is None:
        kit(config, extraction=shorts, contacts=False)
    else:
        extracted(config, shorts, folder, netlists=nocontacts)


def moves(config, shorts, folder, results, base=None):
    """base: --base, the commit compared with."""
    for short in shorts:
        critical.read_rows(results / f"{short}.qcrit.csv")


STEPS = {"extract": extract, "nodes": nodes, "qcrit": qcrit, "models": models_step, "list": listing, "sample": sample,
         "delivered": delivered, "tables": tables_step, "plot": plot, "prove": prove, "benchmark": benchmark, "report": report,
         "rail": rail, "fo4": fo4, "kitmedian": kitmedian, "moves": moves}
