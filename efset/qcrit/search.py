import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..extract.netlist import parse_subckt
from ..solver import circuit, transient
from ..strike import inject, strike
from ..strike.measures import crossing, integral

FC = 1e-15
# a sample whose injection is over and whose nodes are back within this of where its run began is decided
REST_V = 10e-3
# a state's snapshot is taken this long before its strike
LEAD = 5e-12


def coulombs(fc):
    """The solver's one reader of charges: every charge of cells.toml and of the command line is in fC."""
    return float(fc) * FC


@dataclass
class Batch:
    """The node-states of one cell as solver samples, one testbench copy each with the same prefix so that they
    share one topology; groups holds per input state its samples and their snapshot just before the strike."""
    copies: list
    circuits: list
    solver: object
    shape: object
    groups: list = field(default_factory=list)


def batch(config, short, node_states, folder=Path("build"), fanout=4, snapshot=True):
    cell = config.cell(short)
    text, nodes = strike.extracted(cell, folder / "extracted")
    subckt = parse_subckt(text, cell.name)
    copies = [strike.build_copy(config, cell, subckt, nodes, node, 0, fanout) for node in node_states]
    head = f"vdd vdd 0 {config.vdd:g}"
    circuits = [circuit.read("\n".join([head, *copy.lines]), config.kit.spice, f"{short} {copy.node.key}") for copy in copies]
    shape = transient.Shape.of(inject.Shape.from_config(config.pulse))
    found = Batch(copies, circuits, transient.for_circuits(circuits, config.vdd, folder / "tables"), shape)
    if snapshot:
        found.groups = snapshots(found)
    return found


def strikes(batch, kind, charges, qsats=None, samples=None):
    """One Strike per copy of samples (all by default) at the given charges (C)."""
    samples = range(len(batch.copies)) if samples is None else samples
    found = []
    for number, charge in zip(samples, charges):
        copy = batch.copies[number]
        qsat = None if qsats is None else qsats[number]
        found.append(transient.Strike(kind, copy.piece, copy.body, copy.polarity, charge, copy.t0, qsat,
                                   list(copy.senses), list(copy.restoring)))
    return found


def snapshots(batch):
    """For each input state, its samples and the state of the batch just before their strike. Copies of one state
    share their waveforms up to the strike, so one copy of each is simulated and its state handed to the others."""
    groups = {}
    for number, copy in enumerate(batch.copies):
        groups.setdefault(copy.node.state, []).append(number)
    found = []
    for members in groups.values():
        first = members[0]
        lead = batch.copies[first].t0 - LEAD
        run = batch.solver.run([batch.circuits[first]], [None], lead + 1e-15, [[batch.copies[first].piece]], batch.shape,
                               snapshot=lead)
        if run.snapshot is None:
            raise transient.SolverError(f"no snapshot was taken at {lead:.6g} s")
        found.append((members, run.snapshot.take([0] * len(members))))
    return found


def _run(batch, members, start, kind, charges, stop, qsats=None):
    circuits = [batch.circuits[number] for number in members]
    probes = [[batch.copies[number].piece] for number in members]
    return batch.solver.run(circuits, strikes(batch, kind, charges, qsats, members), stop, probes, batch.shape, start=start)


# The prompt of the Q_sat search is not gated at the rail, so a charge past Q_sat forward-biases the struck
# junction; doubling the bracket took some nodes past VDD + 1.2 V, the edge of the device tables, and a quarter
# more at a time keeps the excess small.
QSAT_GROWTH = 1.25


def widened(high, qmax):
    """The next upper ends of the Q_sat brackets that are still open, in C."""
    return np.minimum(QSAT_GROWTH * np.asarray(high), qmax)


def qsat(config, batch, count=None):
    """Q_sat per copy in C by bisection on the prompt alone, or None where the struck piece does not reach its rail
    at the largest charge; only the copies whose bracket is still open are run again. count (progress.Count) is told
    of each input state's copies as they are done."""
    pulse = config.pulse
    qmax, resolution = coulombs(pulse["qmax_fc"]), coulombs(pulse["qsat_resolution_fc"])
    margin, width = batch.shape.margin, batch.shape.width
    found = [None] * len(batch.copies)
    for members, start in batch.groups:
        copies = [batch.copies[number] for number in members]

        def reached(active, charges):
            chosen = [members[k] for k in active]
            stop = max(copies[k].t0 for k in active) + width + 60e-12
            run = _run(batch, chosen, start.take(active), "prompt", charges, stop)
            met = []
            for row, k in enumerate(active):
                copy = copies[k]
                inside = (run.time >= copy.t0) & (run.time <= copy.t0 + width + 60e-12)
                wave = run.volts[row, 0][inside]
                met.append(wave.min() <= margin if copy.polarity == "n" else wave.max() >= config.vdd - margin)
            return np.array(met)

        starts = []
        for copy in copies:
            swing = abs(copy.node.volts - (0 if copy.polarity == "n" else config.vdd))
            starts.append(max(resolution * 4, copy.capacitance * swing))
        low, high = np.zeros(len(copies)), 2 * np.array(starts)
        met = np.zeros(len(copies), dtype=bool)
        open_ = np.ones(len(copies), dtype=bool)
        # widen the upper end of every copy not yet met, up to the largest charge
        for _ in range(max(1, math.ceil(math.log(qmax / min(high)) / math.log(QSAT_GROWTH)) + 1)):
            active = np.nonzero(open_)[0]
            if not active.size:
                break
            met[active] = reached(active, high[active])
            grow = ~met & (high < qmax)
            low = np.where(grow, high, low)
            high = np.where(grow, widened(high, qmax), high)
            open_ = grow
        never = ~met
        # halve: only the brackets still wider than the resolution
        for _ in range(max(1, math.ceil(math.log2(qmax / resolution)))):
            active = np.nonzero((high - low > resolution) & ~never)[0]
            if not active.size:
                break
            middle = (low[active] + high[active]) / 2
            now = reached(active, middle)
            high[active] = np.where(now, middle, high[active])
            low[active] = np.where(now, low[active], middle)
        for k, number in enumerate(members):
            found[number] = None if never[k] else float(high[k])
        if count:
            count.add(len(members))
    return found


def fit(config, batch, qsats):
    """Black's constant hold of each copy, as the proposed hold at the playback charge delivered and closed:
    (hold charge in C, window length in s from the strike)."""
    charge = coulombs(config.pulse["playback_fc"])
    observe = config.pulse["observe_ns"] * 1e-9
    shape = batch.shape
    found = [None] * len(batch.copies)
    for members, start in batch.groups:
        copies = [batch.copies[number] for number in members]
        stop = max(copy.t0 for copy in copies) + observe
        run = _run(batch, members, start, "proposed", [charge] * len(members), stop, qsats)
        for row, (number, copy) in enumerate(zip(members, copies)):
            time, delivered, amplitude = run.time, run.delivered[row], run.amplitude[row]
            opened = copy.t0 + shape.width + 0.02e-12
            prompt = float(np.interp(opened, time, delivered))
            total = float(np.interp(copy.t0 + observe, time, delivered))
            remaining = np.maximum(charge - delivered * FC, 0.0)
            window = np.minimum(1.0, remaining / (shape.hold_fall * np.abs(amplitude) + 1e-30))
            closing = np.nonzero((time > opened) & (window < 0.999))[0]
            if total - prompt < 1e-6:
                closed = copy.t0 + shape.width
            elif len(closing):
                k = closing[0]
                closed = float(np.interp(0.999, [window[k], window[k - 1]], [time[k], time[k - 1]]))
            else:
                closed = copy.t0 + observe
            found[number] = (max(total - prompt, 0.0) * FC, closed - copy.t0)
    return found


@dataclass
class Critical:
    """The critical charge of one copy by the solver, in C and s, with the figures at the flip: the crossing after
    the strike, the restoring and collected charge up to it and the charge delivered by the end of the window."""
    qcrit: float
    low: float
    flips: bool
    crossing: float
    second: float
    collected: float
    delivered: float


class Settled:
    """Which samples of a batch run have their answer: the output has passed VDD/2 in its window (back=False), or
    passed it and come back (back=True), by the strict comparisons of flipped and measures.crossing; or the
    injection is over and every node is back within REST_V of where the run began, so no flip can follow."""

    def __init__(self, config, copies, back):
        self.half, self.back = config.vdd / 2, back
        self.t0 = np.array([copy.t0 for copy in copies])
        self.end = self.t0 + config.pulse["observe_ns"] * 1e-9
        self.high = np.array([copy.output_high for copy in copies])
        self.crossed = np.zeros(len(copies), dtype=bool)
        self.returned = np.zeros(len(copies), dtype=bool)

    def __call__(self, time, probes, volts=None, rest=None, ended=None):
        wave = probes[:, 0]
        past = np.where(self.high, wave < self.half, wave > self.half)
        again = np.where(self.high, wave > self.half, wave < self.half)
        self.returned |= self.crossed & again
        self.crossed |= past & (time >= self.t0) & (time <= self.end)
        decided = self.returned if self.back else self.crossed
        if volts is not None:
            quiet = np.max(np.abs(volts - rest), axis=1) < REST_V
            decided = decided | (ended & quiet & ~self.crossed)
        return decided


def _strike_runs(config, batch, members, start, charges, qsats, until=None):
    copies = [batch.copies[number] for number in members]
    stop = max(copy.t0 for copy in copies) + config.pulse["observe_ns"] * 1e-9
    circuits = [batch.circuits[number] for number in members]
    probes = [[batch.copies[number].output] for number in members]
    return batch.solver.run(circuits, strikes(batch, "proposed", charges, qsats, members), stop, probes, batch.shape,
                            start=start, until=until)


def flipped(config, copy, time, wave):
    """Whether the output moved past VDD/2 within the observation window."""
    inside = (time >= copy.t0) & (time <= copy.t0 + config.pulse["observe_ns"] * 1e-9)
    half = config.vdd / 2
    return bool(wave[inside].min() < half) if copy.output_high else bool(wave[inside].max() > half)


def _at_flip(config, copy, run, row):
    """Crossing time after the strike, and restoring and collected charge up to it, of one flipped row."""
    when = crossing(run.time, run.volts[row, 0], config.vdd / 2, copy.t0, copy.output_high)
    return when - copy.t0, integral(run.time, run.restoring[row], copy.t0, when), integral(run.time, run.injected[row], copy.t0, when)


def qcrit(config, batch, qsats, count=None):
    """Critical charge of every copy with the proposed model, by the bisection of the ngspice decks; the figures at
    the flip come from a last run at the upper end, or from the bisection run that flipped there. count
    (progress.Count) is told of each input state's copies as they are done."""
    pulse = config.pulse
    qmax, resolution = coulombs(pulse["qmax_fc"]), coulombs(pulse["qcrit_resolution_fc"])
    observe = pulse["observe_ns"] * 1e-9
    found = [None] * len(batch.copies)
    for members, start in batch.groups:
        copies = [batch.copies[number] for number in members]

        # the figures at the flip of each copy's latest flipping charge, from the bisection run that found it
        seen = {}

        def flips(active, charges):
            run = _strike_runs(config, batch, [members[k] for k in active], start.take(active), charges, qsats,
                               Settled(config, [copies[k] for k in active], back=False))
            found_ = np.array([flipped(config, copies[k], run.time, run.volts[row, 0]) for row, k in enumerate(active)])
            for row in np.nonzero(found_)[0]:
                seen[int(active[row])] = (float(charges[row]), _at_flip(config, copies[active[row]], run, row))
            return found_

        starts = np.array([max(resolution * 4, copy.capacitance * config.vdd / 2) for copy in copies])
        low, high = starts / 2, starts * 2
        everyone = np.arange(len(copies))
        early = flips(everyone, low)
        high = np.where(early, low, high)
        low = np.where(early, 0.0, low)
        met = early.copy()
        open_ = ~early
        for _ in range(max(1, math.ceil(math.log2(qmax / min(starts * 2))) + 1)):
            active = np.nonzero(open_)[0]
            if not active.size:
                break
            met[active] = flips(active, high[active])
            grow = ~met & (high < qmax)
            low = np.where(grow, high, low)
            high = np.where(grow, np.minimum(2 * high, qmax), high)
            open_ = grow
        never = ~met
        # the largest charge was struck without a flip, so it is the lower end of the bracket, as in the ngspice decks
        low = np.where(never, qmax, low)
        for _ in range(max(1, math.ceil(math.log2(qmax / resolution)))):
            active = np.nonzero((high - low > resolution) & ~never)[0]
            if not active.size:
                break
            middle = (low[active] + high[active]) / 2
            now = flips(active, middle)
            high[active] = np.where(now, middle, high[active])
            low[active] = np.where(now, low[active], middle)

        # the last run at each upper end, for the figures at the flip
        run = _strike_runs(config, batch, members, start, high, qsats)
        for row, (number, copy) in enumerate(zip(members, copies)):
            time, wave = run.time, run.volts[row, 0]
            flip = flipped(config, copy, time, wave)
            delivered = float(np.interp(copy.t0 + observe, time, run.delivered[row])) * FC
            if flip and not never[row]:
                found[number] = Critical(float(high[row]), float(low[row]), True, *_at_flip(config, copy, run, row), delivered)
            elif not never[row] and row in seen and seen[row][0] == high[row]:
                # at the upper end the output passes VDD/2 by a hair, and whether it does can hang on the time
                # steps, which the other copies of a run share; the bisection run that flipped it stands
                found[number] = Critical(float(high[row]), float(low[row]), True, *seen[row][1], delivered)
            else:
                found[number] = Critical(math.nan, float(low[row]), False, math.nan, math.nan, math.nan, delivered)
        if count:
            count.add(len(members))
    return found


def widths(config, batch, qsats, charges):
    """Pulse width of every copy at each of its charges (a list per copy, in C): 0 where the output never crossed
    VDD/2, None where it crossed and did not return within the window."""
    observe = config.pulse["observe_ns"] * 1e-9
    half = config.vdd / 2
    found = [[None] * len(charges[number]) for number in range(len(batch.copies))]
    for members, start in batch.groups:
        for step in range(max((len(charges[number]) for number in members), default=0)):
            active = [k for k, number in enumerate(members) if step < len(charges[number])]
            chosen = [members[k] for k in active]
            run = _strike_runs(config, batch, chosen, start.take(active), [charges[number][step] for number in chosen], qsats,
                               Settled(config, [batch.copies[number] for number in chosen], back=True))
            for row, number in enumerate(chosen):
                copy = batch.copies[number]
                time, wave = run.time, run.volts[row, 0]
                first = crossing(time, wave, half, copy.t0, copy.output_high)
                if first is None:
                    # no pulse; at the critical charge itself this happens where the output passed VDD/2 by a hair
                    # in the bisection, with other copies sharing the time steps
                    found[number][step] = 0.0
                    continue
                back = crossing(time, wave, half, first, not copy.output_high)
                if back is None or back > copy.t0 + observe:
                    continue
                found[number][step] = back - first
    return found
