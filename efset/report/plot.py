import csv
import io
import math
import re
import textwrap
from contextlib import ExitStack
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.backends.backend_agg import FigureCanvasAgg

from .. import cells, stop
from ..errors import BadInput, MissingInput
from ..files import replacing
from ..strike import waves

KINDS = ("proposed", "black", "messenger")
SETS = ("training", "test")
# the set's name in widths files written before the six charges were called test charges
OLD_SETS = {"held_out": "test"}
GAP = re.compile(r"# no widths with (\d+) loads(?: of (\S+))?: (.+)$")


def charge_option(config, value):
    """The charge of --charge in fC: the playback charge of cells.toml where none is given, else a number in
    (0, qmax_fc]."""
    if value is None:
        return config.pulse["playback_fc"]
    qmax = config.pulse["qmax_fc"]
    # written so that nan fails too
    if not 0 < value <= qmax:
        raise BadInput(f"--charge {value:g} fC is outside (0, {qmax:g}] fC, from above zero to qmax_fc of {config.path}")
    return float(value)


def figure_format(option, path):
    """The file format of a figure path, from its suffix (png where it has none)."""
    suffix = Path(path).suffix.lstrip(".").lower() or "png"
    known = FigureCanvasAgg.get_supported_filetypes()
    if suffix not in known:
        raise BadInput(f"{option} {path}: .{suffix} is not a figure format; one of {', '.join('.' + name for name in sorted(known))}")
    return suffix


def strike_figure(config, short, key, path, charge_fc=None, folder=Path("build"), stamp=""):
    """Struck piece, output and injected current of the three models at one charge, from ngspice waveforms."""
    charge_fc = charge_option(config, charge_fc)
    figure_format("--out", path)
    found = waves.strike_waves(config, short, [key], list(KINDS), charge_fc, folder)
    figure, (volts, amps) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for kind, colour in zip(KINDS, ("tab:blue", "tab:orange", "tab:green")):
        traces, copy = found[(kind, key)]["traces"], found[(kind, key)]["copy"]
        time = (traces["time"] - copy.t0) / 1e-12
        shown = (time >= -20) & (time <= 400)
        volts.plot(time[shown], traces[waves.vectors(copy)[0]][shown], color=colour, label=f"{kind}, struck piece")
        volts.plot(time[shown], traces[f"v({copy.output})".lower()][shown], color=colour, linestyle=":", label=f"{kind}, output")
        amps.plot(time[shown], traces[copy.injected.lower()][shown] / 1e-6, color=colour, label=kind)
    node = found[(KINDS[0], key)]["copy"].node
    volts.axhline(-0.05, color="grey", linewidth=0.6)
    volts.set_ylabel("V")
    volts.set_title(f"{config.cell(short).name} {node.net}, {node.state}, {charge_fc:g} fC")
    volts.legend(fontsize=7, ncol=2)
    amps.set_ylabel("injected current (uA)")
    amps.set_xlabel("time after the strike (ps)")
    amps.legend(fontsize=7)
    return _save(figure, path, stamp)


def read_widths(path):
    """The rows of a cell's pulse-width file, each number read: [{key, fanout, set, charge_fc, width_ps}], with
    width_ps None where the output passed VDD/2 and did not return."""
    return read_width_file(path)[0]


def read_width_file(path):
    """The rows of a pulse-width file (as read_widths) and its gaps, the node-states and loads that it has no
    widths of: [{key (None for every node-state), fanout, reason}]."""
    from ..qcrit import proof

    path = Path(path)
    short = path.name.removesuffix(".pw.csv")
    step = f"efset prove {short}"
    if not path.is_file():
        raise MissingInput(f"{path} not found; run {step} (make run writes the committed one)")
    text = path.read_text().splitlines()
    gaps = []
    for number, line in enumerate(text, 1):
        if not line.startswith("# no widths"):
            continue
        match = GAP.match(line)
        if not match or not 0 < int(match[1]):
            raise BadInput(f"{path}, line {number}: {line!r} is not '# no widths with N loads[ of KEY]: reason'; {step} writes it")
        gaps.append(dict(key=match[2], fanout=int(match[1]), reason=match[3]))
    numbered = [(number, line) for number, line in enumerate(text, 1) if not line.startswith("#")]
    reader = csv.DictReader([line for _, line in numbered])
    if reader.fieldnames != proof.WIDTH_COLUMNS:
        raise BadInput(f"{path}: columns {reader.fieldnames} are not {proof.WIDTH_COLUMNS}; {step} writes it")
    rows, lines = [], {}
    for (number, _), row in zip(numbered[1:], reader):
        if None in row or None in row.values():
            raise BadInput(f"{path}, line {number}: not {len(proof.WIDTH_COLUMNS)} fields; {step} writes it")
        where = f"{path}: row {row['key']} (fanout {row['fanout']}, {row['set']} charge {row['charge_fc']})"

        def fail(problem):
            return BadInput(f"{where}: {problem}, line {number}; {step} writes it")

        def number_of(column, empty=False):
            text = row[column]
            if not text and empty:
                return None
            try:
                value = float(text)
            except ValueError:
                raise fail(f"{column} {text!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise fail(f"{column} {text!r} is not a finite figure of zero or more")
            return value

        if not (row["fanout"].isascii() and row["fanout"].isdigit()) or int(row["fanout"]) < 1:
            raise fail(f"fanout {row['fanout']!r} is not a whole number of loads")
        if row["set"] in OLD_SETS:
            raise fail(f"set {row['set']!r} is the former name of set {OLD_SETS[row['set']]}")
        if row["set"] not in SETS:
            raise fail(f"set {row['set']!r} is neither {' nor '.join(SETS)}")
        if row["cell"] != short:
            raise fail(f"cell {row['cell']!r} is not {short}")
        found = dict(key=row["key"], fanout=int(row["fanout"]), set=row["set"], charge_fc=number_of("charge_fc"),
                     width_ps=number_of("width_ps", empty=True))
        index = (found["key"], found["fanout"], found["set"], found["charge_fc"])
        if index in lines:
            raise fail(f"repeats the row of line {lines[index]}")
        lines[index] = number
        rows.append(found)
    return rows, gaps


def _grouped(lead, named):
    """One note line per reason: '{lead}, {reason}: name, name', reasons in the order first met."""
    reasons = {}
    for name, reason in named:
        reasons.setdefault(reason, []).append(name)
    return [f"{lead}, {reason}: {', '.join(names)}" for reason, names in reasons.items()]


def width_notes(config, short, path, rows, gaps):
    """What the width figure leaves out with four loads and why, and what it draws that the proof leaves out."""
    load = cells.MODEL_LOAD
    at_load = [row for row in rows if row["fanout"] == load]
    named = [(f"{gap['key'] or 'every node-state'}@{load}", gap["reason"]) for gap in gaps if gap["fanout"] == load]
    accounted = {row["key"] for row in at_load} | {gap["key"] for gap in gaps if gap["fanout"] == load}
    if not any(gap["fanout"] == load and gap["key"] is None for gap in gaps):
        named += [(f"{node.key}@{load}", f"no rows with {load} loads in {path.name}")
                  for node in config.node_states(short) if node.key not in accounted]
    notes = _grouped("left out", named)
    lost = []
    for key in sorted({row["key"] for row in at_load}):
        widths = [row["width_ps"] for row in at_load if row["key"] == key]
        if None in widths:
            lost.append(f"{key}@{load} ({widths.count(None)} of {len(widths)} charges)")
    if lost:
        notes.append(f"left out where the output passed VDD/2 and did not return: {', '.join(lost)}")
    drawn = sorted({row["key"] for row in at_load if row["width_ps"] is not None})
    proof_out = [f"{key}@{load}" for key in drawn if f"{key}@{load}" in config.proof_left_out]
    if proof_out:
        notes.append(f"drawn, though the proof leaves them out ([proof] left_out in {Path(config.path).name}): {', '.join(proof_out)}")
    return notes


def _noted(notes, height=4.5):
    """A figure with its axes and, below them, room for the note lines."""
    if not notes:
        return plt.subplots(figsize=(7, height))
    lines = [textwrap.fill(note, 115, subsequent_indent="    ") for note in notes]
    room = 0.12 * sum(line.count("\n") + 1 for line in lines) + 0.1
    figure, (axes, below) = plt.subplots(2, 1, figsize=(7, height + room), height_ratios=[height, room])
    below.axis("off")
    below.text(0, 1, "\n".join(lines), fontsize=6, va="top", ha="left", transform=below.transAxes)
    return figure, axes


def width_plot(config, short, results=Path("results")):
    """Pulse width against Qcoll of every node-state whose output returns, training and test charges, with four
    loads; a note below names what is left out."""
    path = Path(results) / f"{short}.pw.csv"
    rows, gaps = read_width_file(path)
    figure, axes = _noted(width_notes(config, short, path, rows, gaps))
    drawn = [row for row in rows if row["fanout"] == cells.MODEL_LOAD and row["width_ps"] is not None]
    for number, key in enumerate(sorted({row["key"] for row in drawn})):
        colour = plt.cm.tab20(number % 20)
        for kind, marker in zip(SETS, ("o", "x")):
            chosen = [row for row in drawn if row["key"] == key and row["set"] == kind]
            axes.plot([row["charge_fc"] for row in chosen], [row["width_ps"] for row in chosen], marker,
                      color=colour, markersize=4, linestyle="-" if kind == "training" else "none",
                      label=key if kind == "training" else None)
    axes.set_xscale("log")
    axes.set_xlabel("Qcoll (fC)")
    axes.set_ylabel("pulse width (ps)")
    axes.set_title(f"{config.cell(short).name}, four loads: training (o) and test (x) charges")
    if drawn:
        axes.legend(fontsize=6, ncol=2)
    return figure


def load_notes(config, short, path, table):
    """What the load figure leaves out and why: node-states that do not flip with four loads, and loads at which a
    drawn node-state has no flip."""
    load = cells.MODEL_LOAD
    named = [(key, f"no flip with {load} loads in the solver rows of {path.name}")
             for key, row in sorted(table[load].items()) if row["flips"] != "yes"]
    for key, row in sorted(table[load].items()):
        if row["flips"] != "yes":
            continue
        for fanout in config.loads:
            if key not in table[fanout]:
                named.append((f"{key}@{fanout}", f"no solver row in {path.name}"))
            elif table[fanout][key]["flips"] != "yes":
                named.append((f"{key}@{fanout}", f"no flip in the solver rows of {path.name}"))
    return _grouped("left out", named)


def load_plot(config, short, results=Path("results")):
    """Critical charge against the number of loads on the output, per node-state that flips, from the solver; a
    note below names what is left out."""
    from ..qcrit import critical

    path = Path(results) / f"{short}.qcrit.csv"
    table = {fanout: critical.read_results(path, "solver", fanout) for fanout in config.loads}
    figure, axes = _noted(load_notes(config, short, path, table))
    keys = sorted(key for key, row in table[cells.MODEL_LOAD].items() if row["flips"] == "yes")
    for number, key in enumerate(keys):
        points = [(fanout, float(table[fanout][key]["qcrit_fc"])) for fanout in config.loads
                  if key in table[fanout] and table[fanout][key]["flips"] == "yes"]
        axes.plot(*zip(*points), marker="o", color=plt.cm.tab20(number % 20), label=key)
    axes.set_xticks(config.loads)
    axes.set_xlabel("loads on the output")
    axes.set_ylabel("critical charge (fC)")
    axes.set_title(f"{config.cell(short).name}: critical charge against load (own solver)")
    if keys:
        axes.legend(fontsize=6, ncol=2)
    return figure


def width_figure(config, short, path, results=Path("results"), stamp=""):
    return _save(width_plot(config, short, results), path, stamp)


def load_figure(config, short, path, results=Path("results"), stamp=""):
    return _save(load_plot(config, short, results), path, stamp)


def report(config, shorts, out, results=Path("results"), stamp=""):
    """The width and load figures of the cells in the folder out, written all or none."""
    out = Path(out)
    drawn = []
    for short in shorts:
        for name, draw in (("width", width_plot), ("load", load_plot)):
            path = out / f"{name}_{short}.png"
            drawn.append((path, _render(draw(config, short, results), stamp, path)))
    # each temporary takes its figure's place only once every one is written; an error removes them all
    with stop.together(), ExitStack() as stack:
        for path, data in drawn:
            stack.enter_context(replacing(path, "wb")).write(data)
    return [path for path, _ in drawn]


def _render(figure, stamp, path):
    try:
        kind = figure_format("--out", path)
        if stamp:
            figure.text(0.01, 0.005, stamp, fontsize=6, color="grey")
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=110, format=kind)
        return buffer.getvalue()
    finally:
        plt.close(figure)


def _save(figure, path, stamp):
    data = _render(figure, stamp, path)
    with replacing(path, "wb") as handle:
        handle.write(data)
    return path
