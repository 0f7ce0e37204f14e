import math
from dataclasses import dataclass

from . import bench, inject
from .inject import seconds
from .spice.runner import Runner, require

FC = 1e-15
TAIL = 10e-12


def literal(coulombs):
    """A charge as a SPICE literal in fC, the way the reference decks carry every charge."""
    return f"{coulombs / FC:.6g}f"


def _doublings(start, qmax):
    return max(1, math.ceil(math.log2(qmax / start)) + 1)


def _halvings(width, resolution):
    return max(1, math.ceil(math.log2(width / resolution)))


@dataclass
class Bracket:
    lo: float
    hi: float
    found: bool


def _alter_all(copies, vector):
    return [f"alter V{copy.prefix}_q dc = $&{vector}_{copy.prefix}" for copy in copies]


def search(copies, tran, test, starts, qmax, resolution, lower_check):
    """Control lines of a bisection run on all copies at once. test(copy) gives the lines that set t_PREFIX
    to 1 where the copy's criterion is met. The upper end is doubled up to qmax where it is not met; a
    copy never met at qmax keeps lo = hi = qmax and t = 0. Loops stop by count, or early once settled."""
    control = []
    for copy in copies:
        start = starts[copy.prefix]
        control += [f"let lo_{copy.prefix} = {literal(start / 2 if lower_check else 0)}", f"let hi_{copy.prefix} = {literal(start * 2)}"]
    if lower_check:
        control += _alter_all(copies, "lo") + [tran]
        for copy in copies:
            control += test(copy)
            control += [f"if t_{copy.prefix} eq 1", f"let hi_{copy.prefix} = lo_{copy.prefix}", f"let lo_{copy.prefix} = 0", "end"]
        control.append("destroy all")
    control.append(f"repeat {max(_doublings(2 * start, qmax) for start in starts.values())}")
    control += ["let more = 0"] + _alter_all(copies, "hi") + [tran]
    for copy in copies:
        p = copy.prefix
        control += test(copy)
        control += [f"if t_{p} eq 0", f"let lo_{p} = hi_{p}", f"if hi_{p} lt {literal(qmax)}", f"let hi_{p} = 2 * hi_{p}",
                    f"if hi_{p} gt {literal(qmax)}", f"let hi_{p} = {literal(qmax)}", "end", "let more = more + 1", "end", "end"]
    control += ["destroy all", "if more eq 0", "break", "end", "end"]
    control.append(f"repeat {_halvings(qmax, resolution)}")
    control.append("let wide = 0")
    for copy in copies:
        p = copy.prefix
        control += [f"let mid_{p} = (lo_{p} + hi_{p}) / 2", f"if hi_{p} - lo_{p} gt {literal(resolution)}", "let wide = wide + 1", "end"]
    control += ["if wide eq 0", "break", "end"]
    control += _alter_all(copies, "mid") + [tran]
    for copy in copies:
        p = copy.prefix
        control += test(copy)
        control += [f"if hi_{p} - lo_{p} gt {literal(resolution)}", f"if t_{p} eq 1", f"let hi_{p} = mid_{p}", "else",
                    f"let lo_{p} = mid_{p}", "end", "end"]
    control += ["destroy all", "end"]
    # a last run at each upper end confirms it
    control += _alter_all(copies, "hi") + [tran]
    for copy in copies:
        control += test(copy)
        control.append(f"print lo_{copy.prefix} hi_{copy.prefix} t_{copy.prefix}")
    return control


def charged(copy):
    """A copy's testbench and the source whose voltage is its charge in coulombs, set by alter in the search."""
    return [*copy.lines, f"V{copy.prefix}_q {copy.prefix}__q 0 0"]


def charge(copy):
    return f"v({copy.prefix}__q)"


def qsat_deck(config, cell, copies, shape):
    """Q_sat of every copy: the prompt charge at which its struck piece just reaches its rail, by bisection
    on the prompt alone, all copies at once and one model load for the whole search."""
    pulse = config.pulse
    qmax, resolution = pulse["qmax_fc"] * FC, pulse["qsat_resolution_fc"] * FC
    lines = bench.header(config, f"Q_sat of {cell.name} by ngspice bisection")
    for copy in copies:
        lines += charged(copy)
        lines += inject.prompt_only(copy.prefix, copy.piece, copy.body, copy.polarity, charge(copy), seconds(copy.t0), shape)
    stop = max(copy.t0 for copy in copies) + shape.width + 60e-12
    tran = f"tran 1p {seconds(stop)} 0 1p"
    margin = shape.margin

    def reached(copy):
        end = seconds(copy.t0 + shape.width + 60e-12)
        if copy.polarity == "n":
            return [f"meas tran x_{copy.prefix} min v({copy.piece}) from={seconds(copy.t0)} to={end}",
                    f"let t_{copy.prefix} = x_{copy.prefix} le {margin:g}"]
        return [f"meas tran x_{copy.prefix} max v({copy.piece}) from={seconds(copy.t0)} to={end}",
                f"let t_{copy.prefix} = x_{copy.prefix} ge {config.vdd - margin:g}"]

    starts = {}
    for copy in copies:
        swing = abs(copy.node.volts - (0 if copy.polarity == "n" else config.vdd))
        starts[copy.prefix] = max(resolution * 4, copy.capacitance * swing)
    control = [".control"] + search(copies, tran, reached, starts, qmax, resolution, False) + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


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
    half = config.vdd / 2
    window = f"from={seconds(copy.t0)} to={seconds(stop)}"
    if copy.output_high:
        return [f"meas tran o_{copy.prefix} min v({copy.output}) {window}", f"let t_{copy.prefix} = o_{copy.prefix} lt {half:g}"]
    return [f"meas tran o_{copy.prefix} max v({copy.output}) {window}", f"let t_{copy.prefix} = o_{copy.prefix} gt {half:g}"]


def qcrit_deck(config, cell, copies, shape, qsats, at=None):
    """Critical charge of every copy with the proposed model, by bisection to the configured resolution;
    then the second definition at each upper end, or at the charges of `at` ({prefix: coulombs}) in one more
    run where it is given."""
    pulse = config.pulse
    qmax, resolution = pulse["qmax_fc"] * FC, pulse["qcrit_resolution_fc"] * FC
    lines = bench.header(config, f"critical charge of {cell.name} by ngspice bisection")
    for copy in copies:
        lines += charged(copy)
        lines += proposed_lines(copy, shape, charge(copy), qsats[copy.prefix])
        # restoring current of the node: drain and source currents of every device on the struck net, the
        # struck one included and the load pins left out, positive where it works against the strike
        restoring = " + ".join(f"i({name})" for name in [copy.struck_sense, *copy.restoring])
        sign = -1 if copy.polarity == "n" else 1
        lines.append(f"B{copy.prefix}_rs {copy.prefix}__rs 0 V = {sign}*({restoring})")
    # the run goes a little past the last window, as a measure at the very last time point can miss
    stop = max(copy.t0 for copy in copies) + pulse["observe_ns"] * 1e-9 + TAIL
    tran = f"tran 1p {seconds(stop)} 0 1p"
    ends = {copy.prefix: copy.t0 + pulse["observe_ns"] * 1e-9 for copy in copies}

    starts = {copy.prefix: max(resolution * 4, copy.capacitance * config.vdd / 2) for copy in copies}
    control = [".control"] + search(copies, tran, lambda copy: flip_lines(config, copy, ends[copy.prefix]), starts, qmax,
                                    resolution, True)
    if at is not None:
        control += ["destroy all"] + [f"let at_{copy.prefix} = {literal(at[copy.prefix])}" for copy in copies]
        control += _alter_all(copies, "at") + [tran]
        for copy in copies:
            control += flip_lines(config, copy, ends[copy.prefix]) + [f"let ta_{copy.prefix} = t_{copy.prefix}",
                                                                       f"print ta_{copy.prefix}"]
    # crossing time, second definition, collected and delivered charge
    half = config.vdd / 2
    for copy in copies:
        p = copy.prefix
        edge = "fall" if copy.output_high else "rise"
        control += [f"meas tran dq_{p} find v({p}__dq) at={seconds(ends[p])}",
                    f"if t_{p} eq 1",
                    f"meas tran tc_{p} when v({copy.output})={half:g} {edge}=1 td={seconds(copy.t0)}",
                    f"meas tran qr_{p} integ v({p}__rs) from={seconds(copy.t0)} to=$&tc_{p}",
                    f"meas tran qi_{p} integ i(V{p}_inj) from={seconds(copy.t0)} to=$&tc_{p}",
                    "end"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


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
