import os
from pathlib import Path

from . import cells, models, nodemap
from .netlist import read_expanded
from .spice.runner import Runner

# node-states per ngspice run; the runs of a cell go in parallel
PART = 6
KINDS = ("proposed", "messenger", "black")


def figures(config, short, rows):
    """Worst low and high voltage per node class and model kind, and the worst charge error of the proposed model."""
    charge = config.pulse["playback_fc"]
    found = {}
    for row in rows:
        prefix = "" if row["kind"] == "proposed" else f"{row['kind']}_"
        kind = row["node"].kind
        low, high = f"{prefix}{kind}_low_v", f"{prefix}{kind}_high_v"
        found[low] = min(found.get(low, row["low"]), row["low"])
        found[high] = max(found.get(high, row["high"]), row["high"])
        if row["kind"] == "proposed":
            error = abs(row["delivered"] - charge) / charge * 100
            found["charge_error_pct"] = max(found.get("charge_error_pct", error), error)
            # a stored state left flipped at the end of the window: the hold no longer follows a restoring current,
            # so the charge it did not deliver is reported beside the strikes that leave the state alone
            flipped = config.cell(short).sequential and abs(row["output_end"] - row["node"].output_volts) > config.vdd / 2
            if flipped:
                found["undelivered_fc"] = max(found.get("undelivered_fc", 0.0), charge - row["delivered"])
                found["flipped_strikes"] = found.get("flipped_strikes", 0) + 1
            else:
                found["charge_error_kept_pct"] = max(found.get("charge_error_kept_pct", error), error)
    return found


def run(short, header_path, netlist_path, config_path="cells.toml", folder=Path("build"), work=None, fanout=4,
        kinds=KINDS):
    config = cells.load(config_path)
    cell = config.cell(short)
    header_path = Path(header_path)
    if not header_path.is_file():
        raise FileNotFoundError(f"signoff header {header_path} not found")
    netlist = read_expanded(netlist_path)
    nodes = nodemap.load(folder / "extracted" / f"{cell.name}.nodes.json")
    node_states = config.node_states(short)
    if not node_states:
        raise ValueError(f"cells.toml lists no struck node of {short}")
    header = [f"* rail playback of {cell.name} at {config.pulse['playback_fc']:g} fC with a fan-out of {fanout}",
              f".include {header_path.resolve()}",
              f".include {config.kit.spice}", "vdd vdd 0 {vdd}"]
    parts = []
    for number, part in enumerate(models.chunks(node_states, PART)):
        deck, copies = models.playback_deck(config, short, netlist, nodes, part, folder / "models" / short,
                                            config.pulse["playback_fc"], list(kinds), header,
                                            config.pulse["observe_ns"] * 1e-9, fanout=fanout)
        parts.append((f"rail_{short}_{number}", deck, copies))
    workers = max(1, min(len(parts), os.cpu_count() or 1))
    runner = Runner(folder=work or Path(os.environ.get("SIGNOFF_DIR", folder / "runs" / "rail")), cache=None, workers=workers)
    outputs = runner.run_all([(name, deck) for name, deck, _ in parts])
    rows = []
    for (name, _, copies), output in zip(parts, outputs):
        rows += models.read_playback(output.text, copies, name)
    return figures(config, short, rows)
