from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import cells, waves
from .errors import BadInput, MissingInput
from .files import replacing

KINDS = ("proposed", "black", "messenger")


def strike_figure(config, short, key, path, charge_fc=None, folder=Path("build"), stamp=""):
    """Struck piece, output and injected current of the three models at one charge, from ngspice waveforms."""
    charge_fc = charge_fc or config.pulse["playback_fc"]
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


def _read(path, columns):
    import csv

    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} not found; make run writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise BadInput(f"{path}: columns {reader.fieldnames} are not {columns}")
    return list(reader)


def width_figure(config, short, path, results=Path("results"), stamp=""):
    """Pulse width against Qcoll of every node-state whose output returns, training and held-out charges, with four
    loads."""
    from . import proof

    rows = _read(Path(results) / f"{short}.pw.csv", proof.WIDTH_COLUMNS)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    keys = sorted({row["key"] for row in rows if row["fanout"] == "4" and row["width_ps"]})
    for number, key in enumerate(keys):
        colour = plt.cm.tab20(number % 20)
        for kind, marker in (("training", "o"), ("held_out", "x")):
            chosen = [row for row in rows if row["key"] == key and row["fanout"] == "4" and row["set"] == kind and row["width_ps"]]
            axes.plot([float(row["charge_fc"]) for row in chosen], [float(row["width_ps"]) for row in chosen], marker,
                      color=colour, markersize=4, linestyle="-" if kind == "training" else "none",
                      label=key if kind == "training" else None)
    axes.set_xscale("log")
    axes.set_xlabel("Qcoll (fC)")
    axes.set_ylabel("pulse width (ps)")
    axes.set_title(f"{config.cell(short).name}, four loads: training (o) and held-out (x) charges")
    axes.legend(fontsize=6, ncol=2)
    return _save(figure, path, stamp)


def load_figure(config, short, path, results=Path("results"), stamp=""):
    """Critical charge against the number of loads on the output, per node-state that flips, from the solver."""
    from . import models

    table = {fanout: models.read_results(Path(results) / f"{short}.qcrit.csv", "solver", fanout) for fanout in config.loads}
    figure, axes = plt.subplots(figsize=(7, 4.5))
    keys = sorted(key for key, row in table[cells.MODEL_LOAD].items() if row["flips"] == "yes")
    for number, key in enumerate(keys):
        points = [(fanout, float(table[fanout][key]["qcrit_fc"])) for fanout in config.loads
                  if key in table[fanout] and table[fanout][key]["flips"] == "yes"]
        axes.plot(*zip(*points), marker="o", color=plt.cm.tab20(number % 20), label=key)
    axes.set_xticks(config.loads)
    axes.set_xlabel("loads on the output")
    axes.set_ylabel("critical charge (fC)")
    axes.set_title(f"{config.cell(short).name}: critical charge against load (own solver)")
    axes.legend(fontsize=6, ncol=2)
    return _save(figure, path, stamp)


def _save(figure, path, stamp):
    if stamp:
        figure.text(0.01, 0.005, stamp, fontsize=6, color="grey")
    figure.tight_layout()
    with replacing(path, "wb") as handle:
        figure.savefig(handle, dpi=110, format=Path(path).suffix.lstrip(".") or "png")
    plt.close(figure)
    return path
