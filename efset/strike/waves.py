from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import pulse, strike
from ..errors import UnknownName
from ..spice import bench
from ..spice.runner import Runner


def vectors(copy):
    """Struck piece, output, injected current and the sensed drain and source currents of a placed drop-in cell."""
    sensing = copy.sensing
    piece = copy.inner(sensing.sources[0][1])
    return [f"v({piece})".lower(), f"v({copy.output})".lower(), copy.injected.lower(),
            *(copy.branch(name) for name in sensing.restoring)]


def trace_name(vector):
    """The name under which ngspice's raw file keeps a vector: a branch current as i(source)."""
    return f"i({vector[:-7]})".lower() if vector.endswith("#branch") else vector.lower()


def strike_waves(config, short, node_keys, kinds, charge_fc, folder=Path("build"), work=None):
    """Waveforms of written pulse models played back in ngspice, read back from a raw file with spicelib.
    Returns {(kind, node key): {vector: array}} with the time axis under 'time'."""
    cell = config.cell(short)
    chosen = [node for node in config.written(short) if node.key in node_keys]
    if len(chosen) != len(set(node_keys)):
        raise UnknownName(f"{short}: no node-state with a written model {sorted(set(node_keys) - {node.key for node in chosen})} "
                          f"(see [models] left_out in {config.path})")
    text, nodes = strike.extracted(cell, folder / "extracted")
    deck, copies = pulse.playback_deck(config, short, text, nodes, chosen, folder / "models" / short, charge_fc, kinds,
                                        bench.header(config, f"waveforms of {cell.name}"), config.pulse["observe_ns"] * 1e-9,
                                        save=lambda copies: [name for _, copy in copies for name in vectors(copy)])
    runner = Runner(folder=work or folder / "runs" / "waves", cache=None, workers=1)
    runner.run(f"waves_{short}", deck)
    raw = RawRead(runner.folder / "worker0" / "playback.raw", dialect="ngspice", verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    time = np.abs(np.real(raw.get_trace("time").get_wave()))
    found = {}
    for kind, copy in copies:
        traces = {"time": time}
        for vector in vectors(copy):
            key = trace_name(vector)
            if key not in names:
                raise UnknownName(f"{vector} missing from the raw file of {short}")
            traces[vector] = np.real(raw.get_trace(names[key]).get_wave())
        found[(kind, copy.node.key)] = dict(traces=traces, copy=copy)
    return found
