from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import waves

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
    if stamp:
        figure.text(0.01, 0.005, stamp, fontsize=6, color="grey")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
