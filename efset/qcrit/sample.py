import math
from pathlib import Path

from . import critical, reference
from .. import cells
from ..errors import BadInput, UnknownName
from ..strike import inject, strike

FC = 1e-15
PS = 1e-12
# Copies of one deck share ngspice's time steps, so a node-state bisected beside other copies can end one
# resolution step away from the same node-state bisected alone.
STEPS = 2
# Allowed difference (absolute, relative; the larger applies) of the figures taken at a fixed charge: the committed
# upper end is played again, so only the grouping of the copies, and with it the time steps, differs.
AT_CHARGE = {"second_fc": (0.05, 0.01), "collected_fc": (0.05, 0.01), "crossing_ps": (1.0, 0.01),
             "delivered_fc": (0.0, 0.005)}
# node-state columns, equal or a miss
IDENTITY = ("kind", "stack", "diffusion", "volts")


def within(committed, fresh, allowed):
    """Whether two figures agree; None (no flip, rail not reached) agrees only with None."""
    if committed is None or fresh is None:
        return committed is None and fresh is None
    return abs(committed - fresh) <= allowed + 1e-9


def allowance(column, committed, resolution):
    if column in AT_CHARGE:
        absolute, relative = AT_CHARGE[column]
        return max(absolute, relative * abs(committed or 0.0))
    return STEPS * resolution


def number(text):
    return float(text) if text else None


def upper_end(path, key, row, qmax_fc):
    """The committed upper end (fC) of a node-state's bracket: its critical charge where the row records a flip,
    the largest charge where it records none."""
    where = f"{path}: row {key} (engine {row['engine']}, fanout {row['fanout']})"
    flips, qcrit = row["flips"], row["qcrit_fc"]
    if flips == "no" and not qcrit:
        return qmax_fc
    if flips == "no":
        raise BadInput(f"{where} records no flip and a qcrit_fc of {qcrit}; efset qcrit writes it")
    if flips != "yes":
        raise BadInput(f"{where}: flips {flips!r} is neither yes nor no; efset qcrit writes it")
    if not qcrit:
        raise BadInput(f"{where} records a flip and no qcrit_fc; efset qcrit writes it")
    try:
        return float(qcrit)
    except ValueError:
        raise BadInput(f"{where}: qcrit_fc {qcrit!r} is not a number; efset qcrit writes it") from None


def check(config, short, keys, runner, results=Path("results"), folder=Path("build")):
    """Fresh ngspice bisection of the named node-states against the committed results, every column of
    results/CELL.qcrit.csv: rows of (key, column, committed, fresh, allowed, ok)."""
    cell = config.cell(short)
    chosen = [node for node in config.node_states(short) if node.key in keys]
    missing = set(keys) - {node.key for node in chosen}
    if missing or not keys:
        raise UnknownName(f"{short}: the sample names node-states that cells.toml lacks: {sorted(missing) or 'none given'}")
    path = Path(results) / f"{short}.qcrit.csv"
    table = critical.read_results(path, fanout=cells.MODEL_LOAD)
    for key in keys:
        if key not in table:
            raise UnknownName(f"{path} has no row for {key}")
    # the figures at the flip are taken at the committed upper end (the top of the range where none flipped)
    upper = {key: upper_end(path, key, table[key], config.pulse["qmax_fc"]) for key in keys}
    shape = inject.Shape.from_config(config.pulse)
    copies = strike.copies(config, short, chosen, folder / "extracted")
    size = critical.CHUNK[cell.sequential]
    qsats = critical.in_chunks(lambda part, index: reference.qsat(config, cell, part, shape, runner, f"sample_qsat_{short}_{index}"),
                             copies, size, f"{short} sample Q_sat")
    at = {copy.prefix: upper[copy.node.key] * FC for copy in copies}
    found = critical.in_chunks(lambda part, index: reference.qcrit(config, cell, part, shape, qsats, runner,
                                                                 f"sample_qcrit_{short}_{index}", at=at), copies, size,
                             f"{short} sample critical charge")
    rows = []
    qsat_step, qcrit_step = config.pulse["qsat_resolution_fc"], config.pulse["qcrit_resolution_fc"]
    for copy in copies:
        row, node, result = table[copy.node.key], copy.node, found[copy.prefix]
        key = node.key
        for column in IDENTITY:
            fresh = {"kind": node.kind, "stack": "yes" if node.stack else "no", "diffusion": node.diffusion,
                     "volts": f"{node.volts:g}"}[column]
            rows.append((key, column, row[column], fresh, 0, row[column] == fresh))
        flips = "yes" if result.flips else "no"
        rows.append((key, "flips", row["flips"], flips, 0, row["flips"] == flips))

        def fc(value):
            return None if value is None or math.isnan(value) else value / FC

        pairs = [("qsat_fc", number(row["qsat_fc"]), fc(qsats[copy.prefix]), qsat_step),
                 ("qcrit_fc", number(row["qcrit_fc"]), fc(result.qcrit), qcrit_step),
                 ("qcrit_low_fc", number(row["qcrit_low_fc"]), fc(result.lo), qcrit_step),
                 ("second_fc", number(row["second_fc"]), fc(result.second), 0),
                 ("collected_fc", number(row["collected_fc"]), fc(result.collected), 0),
                 ("crossing_ps", number(row["crossing_ps"]), None if math.isnan(result.crossing) else result.crossing / PS, 0),
                 ("delivered_fc", number(row["delivered_fc"]), fc(result.delivered), 0)]
        for column, committed, fresh, step in pairs:
            allowed = allowance(column, committed, step)
            rows.append((key, column, committed, fresh, allowed, within(committed, fresh, allowed)))
    return rows
