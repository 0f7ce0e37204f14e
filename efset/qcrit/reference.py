import math
from dataclasses import dataclass

from ..spice import render
from ..spice.runner import Runner, require
from ..strike import inject
from ..strike.inject import TAIL, literal, seconds

FC = 1e-15


def _doublings(start, qmax):
    return max(1, math.ceil(math.log2(qmax / start)) + 1)


def _halvings(width, resolution):
    return max(1, math.ceil(math.log2(width / resolution)))


@dataclass
class Bracket:
    lo: float
    hi: float
    found: bool


def kit_fields(config):
    """The fields of a deck's opening lines: the kit's FET models, the temperature, the kit's cells and VDD."""
    kit = config.kit
    return dict(models="\n".join(kit.fet_models("tt")), temp=f"{config.temp:g}", spice=kit.spice, vdd=f"{config.vdd:g}")


def search(copies, tran, test, starts, qmax, resolution, lower_check):
    """Control lines of a bisection run on all copies at once; test(copy) gives the lines that set t_PREFIX to 1
    where the copy's criterion is met. A copy never met at qmax keeps lo = hi = qmax and t = 0."""
    rows = []
    for copy in copies:
        start = starts[copy.prefix]
        rows.append(dict(prefix=copy.prefix, test="\n".join(test(copy)), low=literal(start / 2 if lower_check else 0),
                         high=literal(start * 2), qmax=literal(qmax), resolution=literal(resolution)))
    lower = [dict(alter_low=rows, tran=tran, early=rows)] if lower_check else []
    doublings = max(_doublings(2 * start, qmax) for start in starts.values())
    # the loops stop by count, or early once every bracket is settled; a last run at each upper end confirms it
    text = render.block("bisection", "search", bounds=rows, lower=lower, doublings=doublings, alter_high=rows, tran=tran,
                        doubling=rows, halvings=_halvings(qmax, resolution), middle=rows, alter_middle=rows, halving=rows,
                        confirm=rows)
    return text.split("\n")


def charged(copy):
    """A copy's testbench and the source whose voltage is its charge in coulombs, set by alter in the search."""
    return render.block("bisection", "charged", lines="\n".join(copy.lines), prefix=copy.prefix).split("\n")


def charge(copy):
    return render.block("bisection", "charge", prefix=copy.prefix)


def _tran(stop):
    return render.block("bisection", "tran", stop=seconds(stop))


def qsat_deck(config, cell, copies, shape):
    """Q_sat of every copy by bisection on the prompt alone: the charge at which its struck piece just reaches
    its rail."""
    pulse = config.pulse
    qmax, resolution = pulse["qmax_fc"] * FC, pulse["qsat_resolution_fc"] * FC
    rows = [dict(charged="\n".join(charged(copy)),
                 prompt="\n".join(inject.prompt_only(copy.prefix, copy.piece, copy.body, copy.polarity, charge(copy),
                                                     seconds(copy.t0), shape)))
            for copy in copies]
    stop = max(copy.t0 for copy in copies) + shape.width + 60e-12

    def reached(copy):
        fields = dict(prefix=copy.prefix, piece=copy.piece, start=seconds(copy.t0), end=seconds(copy.t0 + shape.width + 60e-12))
        if copy.polarity == "n":
            return render.block("qsat", "reached_ground", level=f"{shape.margin:g}", **fields).split("\n")
        return render.block("qsat", "reached_supply", level=f"{config.vdd - shape.margin:g}", **fields).split("\n")

    starts = {}
    for copy in copies:
        swing = abs(copy.node.volts - (0 if copy.polarity == "n" else config.vdd))
        starts[copy.prefix] = max(resolution * 4, copy.capacitance * swing)
    control = search(copies, _tran(stop), reached, starts, qmax, resolution, False)
    return render.render("qsat", cell=cell.name, **kit_fields(config), copies=rows, search="\n".join(control))


def qsat(config, cell, copies, shape, runner=None, name=None):
    """Q_sat per copy in coulombs, or None where the rail is not reached at qmax."""
    runner = runner or Runner()
    name = name or f"qsat_{cell.short}"
    text = runner.run(name, qsat_deck(config, cell, copies, shape)).text
    found = require(text, [f"{kind}_{copy.prefix}" for copy in copies for kind in ("lo", "hi", "t")], name)
    result = {}
    for copy in copies:
        hi, reached = found[f"hi_{copy.prefix}"], found[f"t_{copy.prefix}"] > 0.5
        result[copy.prefix] = hi if reached else None
    return result


def proposed_lines(copy, shape, charge, qsat):
    site = copy.site()
    return site.sense_lines() + inject.proposed(copy.prefix, copy.piece, copy.body, copy.polarity, site.isense, charge,
                                               None if qsat is None else literal(qsat), seconds(copy.t0), shape)


def flip_lines(config, copy, stop):
    """Whether the output port moved past VDD/2 after the strike."""
    part = "flip_down" if copy.output_high else "flip_up"
    return render.block("bisection", part, prefix=copy.prefix, output=copy.output, start=seconds(copy.t0), stop=seconds(stop),
                        half=f"{config.vdd / 2:g}").split("\n")


def qcrit_deck(config, cell, copies, shape, qsats, at=None):
    """Critical charge of every copy with the proposed model, by bisection; the figures at the flip come from the
    upper ends, or from one more run at the charges of `at` ({prefix: coulombs}) where it is given."""
    pulse = config.pulse
    qmax, resolution = pulse["qmax_fc"] * FC, pulse["qcrit_resolution_fc"] * FC
    rows = []
    for copy in copies:
        # restoring current of the node: drain and source currents of every device on the struck net, the
        # collecting junction's included and the load pins left out, positive where it works against the strike
        restoring = " + ".join(render.block("bisection", "current", source=name) for name in copy.restoring)
        rows.append(dict(prefix=copy.prefix, charged="\n".join(charged(copy)),
                         proposed="\n".join(proposed_lines(copy, shape, charge(copy), qsats[copy.prefix])),
                         sign=-1 if copy.polarity == "n" else 1, restoring=restoring))
    # the run goes a little past the last window, as a measure at the very last time point can miss
    stop = max(copy.t0 for copy in copies) + pulse["observe_ns"] * 1e-9 + TAIL
    tran = _tran(stop)
    ends = {copy.prefix: copy.t0 + pulse["observe_ns"] * 1e-9 for copy in copies}

    starts = {copy.prefix: max(resolution * 4, copy.capacitance * config.vdd / 2) for copy in copies}
    control = search(copies, tran, lambda copy: flip_lines(config, copy, ends[copy.prefix]), starts, qmax, resolution, True)
    replay = []
    if at is not None:
        replayed = [dict(prefix=copy.prefix, at=literal(at[copy.prefix]),
                         flip="\n".join(flip_lines(config, copy, ends[copy.prefix]))) for copy in copies]
        replay = [dict(replay_charges=replayed, alter_at=replayed, tran=tran, replayed=replayed)]
    # crossing time, second definition, collected and delivered charge
    figures = [dict(prefix=copy.prefix, end=seconds(ends[copy.prefix]), output=copy.output, half=f"{config.vdd / 2:g}",
                    edge="fall" if copy.output_high else "rise", start=seconds(copy.t0)) for copy in copies]
    return render.render("bisection", cell=cell.name, **kit_fields(config), copies=rows, search="\n".join(control),
                         replay=replay, figures=figures)


@dataclass
class Critical:
    qcrit: float
    lo: float
    flips: bool
    crossing: float
    second: float
    collected: float
    delivered: float
    flips_at: bool = False


def qcrit(config, cell, copies, shape, qsats, runner=None, name=None, at=None):
    """Critical charge per copy. With `at`, the crossing, second definition, collected and delivered charge are
    those of one run at the given charges, and flips_at tells whether that run flipped."""
    runner = runner or Runner()
    name = name or f"qcrit_{cell.short}"
    text = runner.run(name, qcrit_deck(config, cell, copies, shape, qsats, at)).text
    kinds = ("lo", "hi", "t", "dq") + (("ta",) if at is not None else ())
    found = require(text, [f"{kind}_{copy.prefix}" for copy in copies for kind in kinds], name)
    result = {}
    for copy in copies:
        p = copy.prefix
        flips = found[f"t_{p}"] > 0.5
        measured = found[f"ta_{p}"] > 0.5 if at is not None else flips
        if measured:
            more = require(text, [f"tc_{p}", f"qr_{p}", f"qi_{p}"], name)
            result[p] = Critical(found[f"hi_{p}"] if flips else math.nan, found[f"lo_{p}"], flips, more[f"tc_{p}"] - copy.t0,
                                 more[f"qr_{p}"], more[f"qi_{p}"], found[f"dq_{p}"] * FC, measured)
        else:
            result[p] = Critical(found[f"hi_{p}"] if flips else math.nan, found[f"lo_{p}"], flips, math.nan, math.nan, math.nan,
                                 found[f"dq_{p}"] * FC, measured)
    return result
