import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .interp import Table, curve
from ..spice import render
from ..spice.runner import Runner, SpiceError, deck_key, require, values
from ..errors import EfsetError
from ..files import replacing, write_text
from ..progress import Count

QUANTITIES = ("id", "is", "qg", "qd", "qs", "qb")
STEP = 0.05
MARGIN = 1.2
# source and drain knots are closer where their junction is forward biased beyond this, as the
# exponential diode current there is not cubic over 50 mV
FORWARD = -0.5
FORWARD_STEP = 0.02
SWEEP = 0.005
LIMIT = 0.2
SEED = 7


class TableError(EfsetError, RuntimeError):
    pass


@dataclass(frozen=True)
class Channel:
    model: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.model.replace('sky130_fd_pr__', '')}_w{self.width:g}_l{self.length:g}"

    @property
    def sign(self):
        # pfet axes are taken toward the body, so a p terminal sits at -u with the body at 0
        return -1 if "pfet" in self.model else 1

    @property
    def instance(self):
        return f"m.x1.m{self.model}"


@dataclass(frozen=True)
class Junction:
    channel: Channel
    area: float
    perimeter: float

    @property
    def name(self):
        return f"{self.channel.name}_a{self.area:g}_p{self.perimeter:g}"


def axis(config):
    start, stop = -MARGIN, config.vdd + MARGIN
    count = int(round((stop - start) / STEP)) + 1
    return start, count


def knots(config):
    """Knots of the source, gate and drain axes, in V toward the body."""
    start, count = axis(config)
    gate = np.round(start + STEP * np.arange(count), 6)
    forward = np.round(np.arange(start, FORWARD - 1e-9, FORWARD_STEP), 6)
    rest = np.round(np.arange(FORWARD, gate[-1] + 1e-9, STEP), 6)
    terminal = np.concatenate((forward, rest))
    return terminal, gate, terminal


def _ranges(terminal):
    """The terminal axis as uniform dc sweeps: (first, last, step, count)."""
    split = int(np.searchsorted(terminal, FORWARD))
    parts = [terminal[:split], terminal[split:]]
    return [(part[0], part[-1], round(part[1] - part[0], 6), part.size) for part in parts if part.size]


def _kit(config):
    return {"models": "\n".join(config.kit.fet_models("tt")), "temp": f"{config.temp:g}"}


def _device(channel):
    return {"device": channel.name, "model": channel.model, "width": f"{channel.width:g}", "length": f"{channel.length:g}"}


def header(config, title):
    return render.render("table_header", title=title, **_kit(config)).splitlines()


def channel_deck(config, channel):
    source, gate, drain = knots(config)
    sign = channel.sign
    sweep = {"gate_first": f"{sign * gate[0]:g}", "gate_last": f"{sign * gate[-1]:g}", "gate_step": f"{sign * STEP:g}"}
    sources = [{"volts": f"{sign * volts:.6g}",
                "sweeps": [{**sweep, "first": f"{sign * first:g}", "last": f"{sign * last:g}", "step": f"{sign * step:g}",
                            "device": channel.name, "index": index, "part": part}
                           for part, (first, last, step, _) in enumerate(_ranges(drain))]}
               for index, volts in enumerate(source)]
    return render.render("table_channel", **_kit(config), **_device(channel), instance=channel.instance, sources=sources)


def _read_slice(path, channel, gates, drains):
    raw = RawRead(path, dialect="ngspice", verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}

    def trace(name):
        if name.lower() not in names:
            raise TableError(f"{path}: no trace {name}")
        wave = np.real(raw.get_trace(names[name.lower()]).get_wave())
        if wave.size != gates * drains:
            raise TableError(f"{path}: {name} has {wave.size} points, not {gates * drains}")
        # the first source of dc is the inner loop: rows are the drain, columns the gate
        return wave.reshape(drains, gates).T

    found = [-trace("i(vd)"), -trace("i(vs)")]
    found += [trace(f"@{channel.instance}[{name}]") for name in ("qg", "qd", "qs", "qb")]
    return np.stack(found)


def build_channel(config, channel, runner, out):
    source, gate, drain = knots(config)
    deck = channel_deck(config, channel)
    # the same key as the runner's cache: deck, the model files it includes and the ngspice version
    key = deck_key(deck, program=runner.program)
    path = out / f"{channel.name}.npz"
    stamp = out / f"{channel.name}.key"
    if path.is_file() and stamp.is_file() and stamp.read_text() == key:
        return Table.load(path)
    # fresh sweep in a folder of its own
    slot = runner.folder / f"table_{channel.name}"
    run = Runner(folder=slot, cache=None, workers=1, timeout=runner.timeout)
    run.run(f"channel_{channel.name}", deck)
    folder = run.folder / "worker0"
    slices = [np.concatenate([_read_slice(folder / f"{channel.name}_s{index}_{part}.raw", channel, gate.size, size)
                              for part, (_, _, _, size) in enumerate(_ranges(drain))], axis=2)
              for index in range(source.size)]
    data = np.stack(slices, axis=1)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{channel.name}: ngspice gave non-finite values")
    table = Table(data, (source, gate, drain), list(QUANTITIES), channel.name)
    table.save(path)
    write_text(stamp, key)
    for raw in (run.folder / "worker0").glob("*.raw"):
        raw.unlink()
    return table


def overlap_deck(config, channel):
    """The device held off, drain and source 0.5 V from the body, and in one copy the drain, in the other the
    source ramped by 0.1 V over 1 ns: the gate current gives that terminal's capacitance to the gate."""
    sign = channel.sign
    return render.render("table_overlap", **_kit(config), **_device(channel), held=f"{sign * 0.5:g}",
                         ramped=f"{sign * 0.6:g}")


def overlap(config, channel, table, runner):
    """Gate-drain and gate-source overlap capacitance in F: the gate current of a ramp less the intrinsic part of
    the channel table."""
    # BSIM4 reports its terminal charges without the overlap and fringe charges; these are linear here (cgdl and
    # cgsl are zero in the kit's models), so two fixed capacitors stand for them
    name = f"overlap_{channel.name}"
    found = require(runner.run(name, overlap_deck(config, channel)).text, ["ig0", "ig1"], name)
    slope = channel.sign * 0.1 / 1e-9
    _, gradient = table.evaluate(np.array([[0.5, 0.0, 0.55], [0.55, 0.0, 0.5]]))
    gate = table.quantity("qg")
    drain = found["ig0"] / slope - gradient[0, gate, 2]
    source = found["ig1"] / slope - gradient[1, gate, 0]
    if not (drain > 0 and source > 0):
        raise TableError(f"{channel.name}: overlap capacitance {drain:.3g} F (drain), {source:.3g} F (source) is not positive")
    return drain, source


def playback_points(config, count=80):
    """Fixed points midway between knots: random midpoints, the last interval of each axis, and on-state."""
    axes = knots(config)
    middles = [(axis[1:] + axis[:-1]) / 2 for axis in axes]
    random = np.random.default_rng(SEED)
    pick = lambda dimension: middles[dimension][random.integers(0, middles[dimension].size)]
    points = [[pick(dimension) for dimension in range(3)] for _ in range(count // 2)]
    for dimension in range(3):
        for _ in range(count // 8):
            point = [pick(other) for other in range(3)]
            point[dimension] = middles[dimension][-1]
            points.append(point)
    near = lambda dimension, volts: middles[dimension][np.argsort(np.abs(middles[dimension] - volts))[random.integers(0, 4)]]
    while len(points) < count:
        points.append([near(0, 0.0), near(1, config.vdd), near(2, config.vdd)])
    return np.array(points)


def playback_deck(config, channel, points):
    sign = channel.sign
    device = _device(channel)
    copies = [{**device, "index": index, "drain": f"{sign * drain:.6g}", "gate": f"{sign * gate:.6g}",
               "source": f"{sign * source:.6g}"} for index, (source, gate, drain) in enumerate(points)]
    prints = [{"index": index, "model": channel.model} for index in range(len(points))]
    return render.render("table_playback", **_kit(config), **device, copies=copies, prints=prints)


def on_scales(config, table):
    """The device's on-current and on-state gate charge: gate and drain at VDD, source at the body."""
    found, _ = table.evaluate(np.array([[0.0, config.vdd, config.vdd]]))
    current = abs(found[0, table.quantity("id")])
    charge = abs(found[0, table.quantity("qg")])
    return current, charge


def playback(config, channel, table, runner):
    """Worst error of the interpolated currents and charges against fresh ngspice operating points, in % of the
    on-current (currents) and of the on-state gate charge (charges)."""
    points = playback_points(config)
    name = f"playback_{channel.name}"
    text = runner.run(name, playback_deck(config, channel, points)).text
    found = values(text)
    fresh = np.empty((len(points), len(QUANTITIES)))
    for index in range(len(points)):
        for column, quantity in enumerate(QUANTITIES):
            key = f"{quantity}_{index}"
            if key not in found:
                raise SpiceError(f"deck {name}: no value printed for {key}")
            fresh[index, column] = found[key]
    # errors against the on-state scales
    interpolated, _ = table.evaluate(points)
    current, charge = on_scales(config, table)
    scale = np.array([current, current, charge, charge, charge, charge])
    errors = np.abs(interpolated - fresh) / scale * 100
    worst = errors.max(axis=0)
    where = errors.argmax(axis=0)
    return {quantity: (float(worst[column]), points[where[column]].tolist()) for column, quantity in enumerate(QUANTITIES)}


def build(config, channels, junctions, runner=None, out=Path("build/tables")):
    """Channel tables of the channel geometries, then the playback of each table as the loader gives it, then the
    junction tables; the geometries are those of the cells' testbenches (solver.circuit.geometries). Returns
    {name: worst error in %} per table and quantity."""
    runner = runner or Runner()

    # channel tables
    def built(channel):
        table = build_channel(config, channel, runner, out)
        made.add(note=channel.name)
        return table

    made = Count("channel tables", len(channels), "tables")
    with ThreadPoolExecutor(runner.workers) as pool:
        list(pool.map(built, channels))

    # overlaps, playback and junction tables
    def check(channel):
        try:
            table = load(channel, out)
        except TableError as error:
            return {"load": (math.inf, str(error))}
        return playback(config, channel, table, runner)

    def junction_tables(channel):
        return build_junctions(config, channel, [junction for junction in junctions if junction.channel == channel], runner, out)

    def overlaps(channel):
        # the builder's own channel table, not through the loader, which serves the solver and the playback check
        found = overlap(config, channel, Table.load(out / f"{channel.name}.npz"), runner)
        write_text(out / f"{channel.name}.overlap.json", json.dumps({"cgd": found[0], "cgs": found[1]}) + "\n")
        return found

    names = [channel.name for channel in channels]
    with ThreadPoolExecutor(runner.workers) as pool:
        overlap_report = dict(zip(names, pool.map(Count("overlaps", len(names), "channels").each(overlaps), channels)))
        channel_report = dict(zip(names, pool.map(Count("playback", len(names), "channel tables").each(check), channels)))
        junction_report = {}
        for part in pool.map(Count("junction tables", len(names), "channels").each(junction_tables), channels):
            junction_report |= part
    return channel_report, junction_report, overlap_report


def failures(channel_report, junction_report):
    failed = [f"{name} {quantity} {error:.3f}%" for name, result in channel_report.items()
              for quantity, (error, _) in result.items() if not error < LIMIT]
    failed += [f"{name} {kind} {error:.3f}%" for name, pair in junction_report.items()
               for kind, error in zip(("current", "charge"), pair) if not error < LIMIT]
    return failed


def junction_deck(config, channel, geometries, side):
    """Junctions of one channel geometry on a fine sweep: each device's drain (or source) on its own sense
    source, gate and the other terminal at the body. The first device has no junction area."""
    terminal = knots(config)[0]
    sign = channel.sign
    device = _device(channel)
    devices = [{**device, "index": index, "area": f"{area:g}", "perimeter": f"{perimeter:g}"}
               for index, (area, perimeter) in enumerate([(0.0, 0.0), *geometries])]
    capacitance = "capbd" if side == "drain" else "capbs"
    saves = " ".join(render.block("table_junction", "save", index=index, model=channel.model, capacitance=capacitance)
                     for index in range(len(devices)))
    return render.render("table_junction", **_kit(config), **device, side=side, drain=devices if side == "drain" else [],
                         source=devices if side == "source" else [], saves=saves, first=f"{sign * terminal[0]:g}",
                         last=f"{sign * terminal[-1]:g}", step=f"{sign * SWEEP:g}")


def _junction_sweep(config, channel, geometries, side, runner):
    """(voltage, current, charge) of each geometry's junction on the fine sweep; the current less that of the
    device with no junction area, which the channel table holds already, and the whole junction's charge."""
    # BSIM4 reports no junction charge among the terminal charges of the channel table; the geometry (0, 0)
    # stands for the junction along the gate edge alone, with no current of its own
    terminal = knots(config)[0]
    fine = int(round((terminal[-1] - terminal[0]) / SWEEP)) + 1
    swept = [geometry for geometry in geometries if geometry != (0.0, 0.0)]
    name = f"junction_{channel.name}_{side}"
    # sweep in a folder of its own
    run = Runner(folder=runner.folder / name, cache=None, workers=1, timeout=runner.timeout)
    run.run(name, junction_deck(config, channel, swept, side))
    path = run.folder / "worker0" / "junctions.raw"
    raw = RawRead(path, dialect="ngspice", verbose=False)
    names = {trace.lower(): trace for trace in raw.get_trace_names()}
    capacitance = "capbd" if side == "drain" else "capbs"

    def trace(key):
        if key.lower() not in names:
            raise TableError(f"{path}: no trace {key}")
        wave = np.real(raw.get_trace(names[key.lower()]).get_wave())
        if wave.size != fine:
            raise TableError(f"{path}: {key} has {wave.size} points, not {fine}")
        return wave

    # waves by geometry
    voltage = terminal[0] + np.arange(fine) * SWEEP
    zero = int(round(-terminal[0] / SWEEP))
    reference_current = trace("i(vt0)")

    def charge(index):
        # charge from zero bias, the integral of the junction capacitance over the terminal voltage, which is
        # -u for a pfet; currents and charges are those of the terminal, as in the channel tables
        capacity = trace(f"@m.x{index}.m{channel.model}[{capacitance}]")
        total = np.concatenate(([0.0], np.cumsum((capacity[1:] + capacity[:-1]) / 2 * SWEEP)))
        return channel.sign * (total - total[zero])

    found = {(0.0, 0.0): (voltage, np.zeros(fine), charge(0))}
    for index, geometry in enumerate(swept, start=1):
        found[geometry] = (voltage, trace(f"i(vt{index})") - reference_current, charge(index))
    path.unlink()
    return [found[geometry] for geometry in geometries]


def build_junctions(config, channel, junctions, runner, out):
    """One-axis tables of junction current and charge per terminal geometry from the drain side, played back
    against the source side at every midpoint between knots, so that a difference between the two shows."""
    terminal = knots(config)[0]
    geometries = [(junction.area, junction.perimeter) for junction in junctions]
    drain = _junction_sweep(config, channel, geometries, "drain", runner)
    source = _junction_sweep(config, channel, geometries, "source", runner)
    scale_current, scale_charge = on_scales(config, load(channel, out))
    at_knots = np.round((terminal - terminal[0]) / SWEEP).astype(int)
    middles = np.round(((terminal[1:] + terminal[:-1]) / 2 - terminal[0]) / SWEEP).astype(int)
    report = {}
    for junction, built, fresh in zip(junctions, drain, source):
        voltage, current, charge = built
        with replacing(out / f"{junction.name}.npz", "wb") as handle:
            np.savez(handle, knots=terminal, current=current[at_knots], charge=charge[at_knots],
                     device=junction.name)
        # playback at the midpoints
        current_at, _ = curve(terminal, current[at_knots], voltage[middles], junction.name)
        charge_at, _ = curve(terminal, charge[at_knots], voltage[middles], junction.name)
        report[junction.name] = (float(np.max(np.abs(current_at - fresh[1][middles])) / scale_current * 100),
                                 float(np.max(np.abs(charge_at - fresh[2][middles])) / scale_charge * 100))
    return report


def load_overlap(channel, out=Path("build/tables")):
    """(gate-drain, gate-source) overlap capacitance of a device in F."""
    path = Path(out) / f"{channel.name}.overlap.json"
    if not path.is_file():
        raise TableError(f"no overlap capacitance {path}; run efset tables")
    try:
        found = json.loads(path.read_text())
        return float(found["cgd"]), float(found["cgs"])
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: not an overlap capacitance file") from None


def load_junction(junction, out=Path("build/tables")):
    """(knots, [current, charge]) of a junction table."""
    path = Path(out) / f"{junction.name}.npz"
    if not path.is_file():
        raise TableError(f"no junction table {path}; run efset tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            return np.array(data["knots"]), np.stack([data["current"], data["charge"]])
    except (ValueError, KeyError, OSError):
        raise TableError(f"{path}: not a junction table") from None


def load(channel, out=Path("build/tables")):
    """The channel table of a device, as the solver and the playback check take it."""
    path = Path(out) / f"{channel.name}.npz"
    if not path.is_file():
        raise TableError(f"no channel table {path}; run efset tables")
    return Table.load(path)


def summary(channel_report, junction_report):
    """The last line of efset tables and its exit status. Every figure of the playback is gated, so none is left
    out."""
    channel = sum(len(result) for result in channel_report.values())
    junction = 2 * len(junction_report)
    if not channel + junction:
        return "playback failed: no table was played back", 1
    failed = len(failures(channel_report, junction_report))
    under = channel + junction - failed
    where = f"{channel} figures of {len(channel_report)} channel tables, {junction} of {len(junction_report)} junction tables"
    if failed:
        return (f"playback failed: {failed} figures at or over {LIMIT}% of the on-current or on-state charge, {under} under it,"
                f" none left out ({where})"), 1
    return f"playback passed: {under} figures under {LIMIT}%, none at or over it, none left out ({where})", 0
