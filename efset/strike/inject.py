import math
from dataclasses import dataclass, field

from ..spice import render
from ..spice.bench import lines

PS = 1e-12
FC = 1e-15
# the reverse timer of the hold counts in units of this
REVERSE_UNIT = 10e-12
TAIL = 10e-12


@dataclass
class Shape:
    width: float
    rise: float
    edge: float
    hold_fall: float
    messenger_rise: float
    messenger_fall: float
    margin: float
    reverse_limit: float
    floor: float

    @classmethod
    def from_config(cls, pulse):
        return cls(pulse["prompt_width_ps"] * PS, pulse["prompt_rise_ps"] * PS, pulse["edge_ps"] * PS,
                   pulse["hold_fall_ps"] * PS, pulse["messenger_rise_ps"] * PS, pulse["messenger_fall_ps"] * PS,
                   pulse["rail_margin_mv"] * 1e-3, pulse["hold_reverse_ps"] * PS, pulse["hold_floor_ua"] * 1e-6)

    @property
    def prompt_area(self):
        return exp_area(self.width, self.rise, self.edge)

    @property
    def messenger_area(self):
        return exp_area(0.0, self.messenger_rise, self.messenger_fall)


def exp_area(width, rise, fall):
    """Integral over all time of the SPICE EXP source 0 -> 1 with td2 - td1 = width."""
    return width - rise + fall


def exp_charge(amplitude, td1, tau1, td2, tau2, t):
    """Charge delivered up to t by the SPICE EXP source 0 -> amplitude."""
    if t <= td1:
        return 0.0
    first = min(t, td2) - td1
    charge = amplitude * (first - tau1 * (1 - math.exp(-first / tau1)))
    if t > td2:
        late = t - td2
        charge += amplitude * (tau2 * (1 - math.exp(-late / tau2))
                               - tau1 * math.exp(-(td2 - td1) / tau1) * (1 - math.exp(-late / tau1)))
    return charge


def seconds(value):
    return f"{value:.6g}"


def literal(coulombs):
    """A charge as a SPICE literal in fC, the way the reference decks carry every charge."""
    return f"{coulombs / FC:.6g}f"


def part(name, /, **fields):
    return render.block("inject", name, **fields)


@dataclass
class Site:
    """Where a strike enters: the struck piece, the body rail it pulls toward, and the sensed terminals."""
    tag: str
    piece: str
    polarity: str
    senses: list = field(default_factory=list)

    @property
    def body(self):
        return "0" if self.polarity == "n" else "vdd"

    @property
    def sign(self):
        # restoring current into an n node that is pulled down, out of a p node that is pulled up
        return -1 if self.polarity == "n" else 1

    def sense_lines(self):
        total = " + ".join(part("current", source=name) for name in self.senses) or "0"
        return lines(part("sense", tag=self.tag, sign=self.sign, total=total))

    @property
    def isense(self):
        return f"{self.tag}__is"


def orient(polarity, inj, body):
    return (inj, body) if polarity == "n" else (body, inj)


def shape_text(tag, t0, shape):
    return part("shape", tag=tag, t0=t0, rise=seconds(shape.rise), width=seconds(shape.width), edge=seconds(shape.edge),
                opened=seconds(shape.width + shape.edge))


def shape_lines(tag, t0, shape):
    return lines(shape_text(tag, t0, shape))


def injection_port(tag, piece, polarity):
    """A zero-volt source whose current is the injected current, positive toward the body rail."""
    inj = f"{tag}__inj"
    plus, minus = (piece, inj) if polarity == "n" else (inj, piece)
    return inj, part("port", tag=tag, plus=plus, minus=minus)


def gate(polarity, inj, body, margin):
    a, b = orient(polarity, inj, body)
    return part("gate", a=a, b=b, margin=f"{margin:g}")


def prompt_charge(charge, qsat):
    return charge if qsat is None else part("least", charge=charge, qsat=qsat)


def prompt_only(tag, piece, body, polarity, charge, t0, shape):
    """The prompt alone, carrying all of the charge, as the Q_sat search drives it."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    return lines(part("prompt_only", shape=shape_text(tag, t0, shape), port=port, tag=tag, a=a, b=b, charge=charge,
                      area=seconds(shape.prompt_area)))


def proposed(tag, piece, body, polarity, isense, charge, qsat, t0, shape, amplitude=None):
    """Prompt and live hold: the prompt carries min(Qcoll, Q_sat) and stops at the rail, the hold carries the sensed
    restoring current (isense, in mA) until the delivered charge, counted in fC on the counter node, reaches Qcoll."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    # The hold is the sensed current, cut to remaining/hold_fall once that is smaller, which closes the window
    # exponentially as the delivered charge reaches Qcoll. The window node only observes (for td2 of the hold):
    # feeding the current back through it made ngspice take thousands of femtosecond steps at the closure.
    # The reverse timer counts the time, in units of 10 ps, that the sensed sum points away from collection or
    # stays below the floor while the hold is open and owes more than a thousandth of Qcoll; past the limit the
    # hold stays shut. It only runs while the hold current is below the floor, so shutting the hold makes a step
    # of at most the floor in the current.
    return lines(part("proposed", shape=shape_text(tag, t0, shape), port=port, counter=part("counter", tag=tag), tag=tag,
                      a=a, b=b, charge=charge, prompt=prompt_charge(charge, qsat), area=seconds(shape.prompt_area),
                      gate=gate(polarity, inj, body, shape.margin), amplitude=amplitude or part("sensed", isense=isense),
                      remaining=part("remaining", tag=tag, charge=charge), fall=seconds(shape.hold_fall),
                      limit=f"{shape.reverse_limit / REVERSE_UNIT:g}", rate=f"{1e-15 / REVERSE_UNIT:g}",
                      floor=f"{shape.floor:g}"))


def messenger(tag, piece, body, polarity, charge, t0, shape):
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    return lines(part("messenger", port=port, counter=part("counter", tag=tag), tag=tag, a=a, b=b, charge=charge,
                      area=seconds(shape.messenger_area), t0=t0, rise=seconds(shape.messenger_rise),
                      fall=seconds(shape.messenger_fall)))


def black(tag, piece, body, polarity, charge, qsat, t0, shape, hold_charge, hold_length):
    """The proposed prompt and a constant hold that delivers hold_charge over the same window, which closes
    hold_length seconds after the strike."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    return lines(part("black", shape=shape_text(tag, t0, shape), port=port, counter=part("counter", tag=tag), tag=tag,
                      a=a, b=b, prompt=prompt_charge(charge, qsat), area=seconds(shape.prompt_area),
                      gate=gate(polarity, inj, body, shape.margin), hold_charge=hold_charge,
                      hold_area=seconds(exp_area(hold_length - shape.width, shape.edge, shape.hold_fall)), t0=t0,
                      width=seconds(shape.width), edge=seconds(shape.edge), hold_length=seconds(hold_length),
                      fall=seconds(shape.hold_fall)))
