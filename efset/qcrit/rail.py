import os
from pathlib import Path

from . import critical
from .. import cells
from ..errors import EfsetError
from ..extract import nodemap
from ..extract.netlist import read_expanded
from ..spice import render
from ..spice.runner import Runner, cores
from ..strike import dropin, inject, pulse

# copies per ngspice run: the copies of one deck share its time steps, so a run's time grows faster than their
# number
COPIES = {False: 6, True: 3}
KINDS = ("proposed", "messenger", "black")


class RailError(EfsetError, RuntimeError):
    pass


def flipped(config, row):
    """Whether a strike left a stored state flipped: the output ends on the other side of VDD/2."""
    return config.cell(row["node"].cell).sequential and abs(row["output_end"] - row["node"].output_volts) > config.vdd / 2


def figures(config, short, rows, below=()):
    """Worst low and high voltage per node class and model kind, and the worst charge error of the proposed model
    over the strikes that leave no stored state flipped and over the rows of `below`, each at its own charge."""
    charge = config.pulse["playback_fc"]
    found = {}
    for row in rows:
        prefix = "" if row["kind"] == "proposed" else f"{row['kind']}_"
        kind = row["node"].kind
        low, high = f"{prefix}{kind}_low_v", f"{prefix}{kind}_high_v"
        found[low] = min(found.get(low, row["low"]), row["low"])
        found[high] = max(found.get(high, row["high"]), row["high"])
        if row["kind"] != "proposed":
            continue
        error = abs(row["delivered"] - charge) / charge * 100
        if flipped(config, row):
            # the hold no longer follows a restoring current once the state has flipped, so the charge it did
            # not deliver is reported, not bounded
            found["undelivered_fc"] = max(found.get("undelivered_fc", 0.0), charge - row["delivered"])
            found["flipped_strikes"] = found.get("flipped_strikes", 0) + 1
        else:
            found["charge_error_pct"] = max(found.get("charge_error_pct", error), error)
        if row.get("shut"):
            found["shut_holds"] = found.get("shut_holds", 0) + 1
    for row in below:
        error = abs(row["delivered"] - row["charge"]) / row["charge"] * 100
        found["charge_error_pct"] = max(found.get("charge_error_pct", error), error)
        found["storage_below_error_pct"] = max(found.get("storage_below_error_pct", error), error)
    return found


def below_charges(config, short, results=Path("results")):
    """The lower end of the critical-charge bracket of every storage node-state that flips, in fC."""
    table = critical.read_results(Path(results) / f"{short}.qcrit.csv")
    charges = {}
    for node in config.written(short):
        if node.kind != "storage":
            continue
        if node.key not in table:
            raise RailError(f"{results}/{short}.qcrit.csv has no row for {node.key}")
        row = table[node.key]
        if row["flips"] == "yes":
            charges[node.key] = float(row["qcrit_low_fc"])
    return charges


def _header(config, cell, charge, fanout, header_path):
    """The opening lines of a rail deck, VDD being the signoff header's parameter."""
    deck = render.render("rail", cell=cell.name, charge=f"{charge:g}", fanout=fanout, header=Path(header_path).resolve(),
                         spice=config.kit.spice)
    return deck.removesuffix("\n").split("\n")


def run(short, header_path, netlist_path, config_path="cells.toml", folder=Path("build"), work=None, fanout=4,
        kinds=KINDS, results=Path("results")):
    config = cells.load(config_path)
    cell = config.cell(short)
    header_path = Path(header_path)
    if not header_path.is_file():
        raise RailError(f"signoff header {header_path} not found")
    extracted = folder / "extracted" / f"{cell.name}.spice"
    if not extracted.is_file():
        raise RailError(f"{extracted} not found; run efset extract")
    netlist = extracted.read_text()
    # the drop-in cells carry the netlist they were written from, which must be the one signoff judges
    if not dropin.same_netlist(read_expanded(netlist_path), netlist, cell.name):
        raise RailError(f"{netlist_path}: {cell.name} differs from {extracted}, from which the drop-in cells are written")
    nodes = nodemap.load(folder / "extracted" / f"{cell.name}.nodes.json")
    node_states = config.written(short)
    if not node_states:
        raise RailError(f"cells.toml lists no struck node of {short} whose model is written")
    charge = config.pulse["playback_fc"]
    header = _header(config, cell, charge, fanout, header_path)
    observe = config.pulse["observe_ns"] * 1e-9
    models_folder = folder / "models" / short
    parts = []
    size = max(1, COPIES[cell.sequential] // len(kinds))
    for number, part in enumerate(critical.chunks(node_states, size)):
        deck, copies = pulse.playback_deck(config, short, netlist, nodes, part, models_folder, charge, list(kinds),
                                            header, observe, fanout=fanout)
        parts.append((f"rail_{short}_{number}", deck, copies, False))
    below = below_charges(config, short, results) if cell.sequential else {}
    chosen = [node for node in node_states if node.key in below]
    for number, part in enumerate(critical.chunks(chosen, COPIES[cell.sequential])):
        deck, copies = pulse.playback_deck(config, short, netlist, nodes, part, models_folder, below, ["proposed"],
                                            header, observe, fanout=fanout)
        parts.append((f"rail_{short}_below_{number}", deck, copies, True))
    workers = max(1, min(len(parts), cores()))
    runner = Runner(folder=work or Path(os.environ.get("SIGNOFF_DIR", folder / "runs" / "rail")), cache=None, workers=workers)
    outputs = runner.run_all([(name, deck) for name, deck, _, _ in parts])
    limit = inject.Shape.from_config(config.pulse).reverse_limit
    rows, low_rows = [], []
    for (name, _, copies, is_below), output in zip(parts, outputs):
        found = pulse.read_playback(output.text, copies, name, reverse_limit=limit)
        if is_below:
            low_rows += [dict(row, charge=below[row["node"].key]) for row in found]
        else:
            rows += found
    return figures(config, short, rows, low_rows)
