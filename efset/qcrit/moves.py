import csv
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .critical import COLUMNS
from .. import cells
from ..errors import EfsetError

# moved: past the larger of these, as the proof's critical-charge bound
RELATIVE = 0.05
FLOOR_FC = 0.3
FIGURES = (("qsat_fc", "Q_sat"), ("qcrit_fc", "critical charge"))
# the columns before the key column was added
OLDER = [column for column in COLUMNS if column != "key"]


class MovesError(EfsetError, ValueError):
    pass


@dataclass
class Move:
    """A node-state of one engine and load whose Q_sat or critical charge moved; figures in fC, None where not
    found."""
    cell: str
    key: str
    engine: str
    fanout: int
    before: dict
    after: dict
    moved: tuple


def rows(text, where):
    """The rows of a critical-charge table, keyed by (node-state key, engine, fan-out). A table of an older commit
    may lack the key column, and its key is then taken from the net and the state."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    keyed = reader.fieldnames == COLUMNS
    if not keyed and reader.fieldnames != OLDER:
        raise MovesError(f"{where}: columns {reader.fieldnames} are not {COLUMNS}")
    found = {}
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values() or not row["fanout"].isdigit():
            raise MovesError(f"{where}, row {number}: not a whole row of the table")
        key = f"{row['net']}_{cells.state_tag(row['state'])}"
        if keyed and row["key"] != key:
            raise MovesError(f"{where}, row {number}: key {row['key']!r} is not {key}, the key of net {row['net']} and state"
                             f" {row['state']}")
        index = (key, row["engine"], int(row["fanout"]))
        if index in found:
            raise MovesError(f"{where}, row {number}: {key} of {index[1]} with {index[2]} loads is listed twice")
        found[index] = row
    return found


def value(row, column, where):
    text = row[column]
    if not text:
        return None
    try:
        number = float(text)
    except ValueError:
        raise MovesError(f"{where}: {column} {text!r} of {row['net']} {row['state']} is not a number") from None
    if not math.isfinite(number):
        raise MovesError(f"{where}: {column} {text!r} of {row['net']} {row['state']} is not finite")
    return number


def moved(before, after):
    """True when a figure changed by more than max(5%, 0.3 fC), or was found on one side only."""
    if before is None or after is None:
        return before is not after
    return abs(after - before) > max(RELATIVE * abs(before), FLOOR_FC)


def compare(cell, old_text, new_text, old_where, new_where):
    """The moves of one cell's table and the count of figures that moved less."""
    old, new = rows(old_text, old_where), rows(new_text, new_where)
    if set(old) != set(new):
        gone = sorted(set(old) ^ set(new))
        raise MovesError(f"{new_where}: rows differ from {old_where} ({gone[0][0]} of {gone[0][1]} with {gone[0][2]} loads, "
                         f"{len(gone)} in all)")
    found, still = [], 0
    for key in sorted(new):
        before = {column: value(old[key], column, old_where) for column, _ in FIGURES}
        after = {column: value(new[key], column, new_where) for column, _ in FIGURES}
        figures = tuple(name for column, name in FIGURES if moved(before[column], after[column]))
        still += len(FIGURES) - len(figures)
        if figures:
            found.append(Move(cell, key[0], key[1], key[2], before, after, figures))
    return found, still


def committed(revision, path):
    done = subprocess.run(["git", "show", f"{revision}:{path}"], capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise MovesError(f"{path} at {revision}: {done.stderr.strip() or 'not found'}")
    return done.stdout


def table(moves):
    """An RST list-table of the moves, one row per node-state, engine and load."""
    def fc(number):
        return "none" if number is None else f"{number:.2f}"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Node-state", "     - Engine, loads",
             "     - Q_sat before (fC)", "     - Q_sat after (fC)", "     - Critical charge before (fC)",
             "     - Critical charge after (fC)", "     - Moved"]
    for move in moves:
        lines += [f"   * - {move.cell}", f"     - {move.key}", f"     - {move.engine}, {move.fanout}"]
        lines += [f"     - {fc(side[column])}" for column, _ in FIGURES for side in (move.before, move.after)]
        lines.append(f"     - {', '.join(move.moved)}")
    return lines


def main(shorts, revision, results=Path("results")):
    found, still = [], 0
    for short in shorts:
        path = Path(results) / f"{short}.qcrit.csv"
        if not path.is_file():
            raise MovesError(f"{path} not found; make run writes it")
        moves, count = compare(short, committed(revision, path.as_posix()), path.read_text(), f"{path} at {revision}", str(path))
        found += moves
        still += count
    print("\n".join(table(found)))
    count = sum(len(move.moved) for move in found)
    print(f"\n{count} figures of {len(found)} node-states, engines and loads moved by more than {RELATIVE * 100:g}% or "
          f"{FLOOR_FC:g} fC against {revision}, {still} moved less")
    return 0
