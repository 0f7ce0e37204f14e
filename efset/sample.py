from pathlib import Path

from . import inject, models, reference, strike

FC = 1e-15
# Copies of one deck share ngspice's time steps, so a node-state bisected beside other copies can end one
# resolution step away from the same node-state bisected alone.
STEPS = 2


def within(committed, fresh, allowed):
    """Whether two figures agree; None (no flip, rail not reached) agrees only with None."""
    if committed is None or fresh is None:
        return committed is None and fresh is None
    return abs(committed - fresh) <= allowed + 1e-9


def check(config, short, keys, runner, results=Path("results"), folder=Path("build")):
    """Fresh ngspice bisection of the named node-states against the committed results: rows of
    (key, figure, committed, fresh, allowed, ok)."""
    cell = config.cell(short)
    table = models.read_results(Path(results) / f"{short}.qcrit.csv")
    chosen = [node for node in config.node_states(short) if node.key in keys]
    missing = set(keys) - {node.key for node in chosen}
    if missing or not keys:
        raise KeyError(f"{short}: the sample names node-states that cells.toml lacks: {sorted(missing) or 'none given'}")
    for key in keys:
        if key not in table:
            raise KeyError(f"{results}/{short}.qcrit.csv has no row for {key}")
    shape = inject.Shape.from_config(config.pulse)
    copies = strike.copies(config, short, chosen, folder / "extracted")
    qsats = reference.qsat(config, cell, copies, shape, runner, f"sample_qsat_{short}")
    found = reference.qcrit(config, cell, copies, shape, qsats, runner, f"sample_qcrit_{short}")
    rows = []
    for copy in copies:
        row = table[copy.node.key]
        committed = models.stored_qsat(row)
        fresh = qsats[copy.prefix]
        allowed = STEPS * config.pulse["qsat_resolution_fc"]
        committed = None if committed is None else committed / FC
        fresh = None if fresh is None else fresh / FC
        rows.append((copy.node.key, "qsat_fc", committed, fresh, allowed, within(committed, fresh, allowed)))
        flips = found[copy.prefix].flips
        rows.append((copy.node.key, "flips", row["flips"], "yes" if flips else "no", 0, row["flips"] == ("yes" if flips else "no")))
        if flips and row["flips"] == "yes":
            allowed = STEPS * config.pulse["qcrit_resolution_fc"]
            committed, fresh = float(row["qcrit_fc"]), found[copy.prefix].qcrit / FC
            rows.append((copy.node.key, "qcrit_fc", committed, fresh, allowed, within(committed, fresh, allowed)))
    return rows
