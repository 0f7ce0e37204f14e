import math
from dataclasses import dataclass, field

PS = 1e-12
# the reverse timer of the hold counts in units of this
REVERSE_UNIT = 10e-12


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

    @classmethod
    def from_config(cls, pulse):
        return cls(pulse["prompt_width_ps"] * PS, pulse["prompt_rise_ps"] * PS, pulse["edge_ps"] * PS,
                   pulse["hold_fall_ps"] * PS, pulse["messenger_rise_ps"] * PS, pulse["messenger_fall_ps"] * PS,
                   pulse["rail_margin_mv"] * 1e-3, pulse["hold_reverse_ps"] * PS)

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
        total = " + ".join(f"i({name})" for name in self.senses) or "0"
        return [f"B{self.tag}_is {self.tag}__is 0 V = {self.sign}*1e3*({total})"]

    @property
    def isense(self):
        return f"{self.tag}__is"


def orient(polarity, inj, body):
    return (inj, body) if polarity == "n" else (body, inj)


def shape_lines(tag, t0, shape):
    return [f"V{tag}_shape {tag}__shape 0 EXP(0 1 {{{t0}}} {seconds(shape.rise)} {{{t0}+{seconds(shape.width)}}} {seconds(shape.edge)})",
            f"V{tag}_open {tag}__open 0 PWL(0 0 {{{t0}+{seconds(shape.width)}}} 0 {{{t0}+{seconds(shape.width + shape.edge)}}} 1)"]


def injection_port(tag, piece, polarity):
    """A zero-volt source whose current is the injected current, positive toward the body rail."""
    inj = f"{tag}__inj"
    line = f"V{tag}_inj {piece} {inj} 0" if polarity == "n" else f"V{tag}_inj {inj} {piece} 0"
    return inj, line


def gate(polarity, inj, body, margin):
    difference = f"(v({inj})-v({body}))" if polarity == "n" else f"(v({body})-v({inj}))"
    return f"max(0, min(1, {difference}/{margin:g}))"


def prompt_only(tag, piece, body, polarity, charge, t0, shape):
    """The prompt alone, carrying all of the charge, as the Q_sat search drives it."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    return shape_lines(tag, t0, shape) + [port, f"B{tag}_prompt {a} {b} I = {charge}/{seconds(shape.prompt_area)}*v({tag}__shape)"]


def proposed(tag, piece, body, polarity, isense, charge, qsat, t0, shape, amplitude=None):
    """Prompt and live hold: the prompt carries min(Qcoll, Q_sat) and stops at the rail, the hold carries
    the sensed restoring current in the collecting direction until the delivered charge reaches Qcoll.
    Charges are in coulombs; the counter node holds the delivered charge in fC. isense is in mA."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    prompt_charge = charge if qsat is None else f"min({charge}, {qsat})"
    amplitude = amplitude or f"v({isense})*1e-3"
    remaining = f"max(0, {charge} - 1e-15*v({tag}__dq))"
    # The hold is the sensed current, cut to remaining/hold_fall once that is smaller, which closes the window
    # exponentially as the delivered charge reaches Qcoll. The window node only observes (for td2 of the hold):
    # feeding the current back through it made ngspice take thousands of femtosecond steps at the closure.
    window = f"v({tag}__open)*min(1, {remaining}/({seconds(shape.hold_fall)}*abs({amplitude}) + 1e-30))"
    # The reverse timer counts the time, in units of 10 ps, that the sensed sum points away from collection
    # while the hold is open and owes more than a thousandth of Qcoll; past the limit the hold stays shut. It
    # only runs while the hold current is zero, so shutting the hold makes no step in the current.
    limit = shape.reverse_limit / REVERSE_UNIT
    alive = f"u({limit:g} - v({tag}__rev))"
    owed = f"u({remaining} - 1e-3*{charge})"
    return shape_lines(tag, t0, shape) + [
        port,
        f"B{tag}_prompt {a} {b} I = {prompt_charge}/{seconds(shape.prompt_area)}*v({tag}__shape)*{gate(polarity, inj, body, shape.margin)}",
        f"B{tag}_hold {a} {b} I = v({tag}__open)*{alive}*min(max(0, {amplitude}), {remaining}/{seconds(shape.hold_fall)})",
        f"B{tag}_window {tag}__window 0 V = {window}",
        f"B{tag}_reverse 0 {tag}__rev I = {1e-15 / REVERSE_UNIT:g}*v({tag}__open)*{owed}*u(-({amplitude}))",
        f"C{tag}_rev {tag}__rev 0 1f",
        f"R{tag}_rev {tag}__rev 0 1e12",
        f"B{tag}_count 0 {tag}__dq I = i(V{tag}_inj)",
        f"C{tag}_dq {tag}__dq 0 1f",
        f"R{tag}_dq {tag}__dq 0 1e12",
    ]


def messenger(tag, piece, body, polarity, charge, t0, shape):
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    return [port,
            f"B{tag}_messenger {a} {b} I = {charge}/{seconds(shape.messenger_area)}*v({tag}__mshape)",
            f"V{tag}_mshape {tag}__mshape 0 EXP(0 1 {{{t0}}} {seconds(shape.messenger_rise)} {{{t0}}} {seconds(shape.messenger_fall)})",
            f"B{tag}_count 0 {tag}__dq I = i(V{tag}_inj)", f"C{tag}_dq {tag}__dq 0 1f", f"R{tag}_dq {tag}__dq 0 1e12"]


def black(tag, piece, body, polarity, charge, qsat, t0, shape, hold_charge, hold_length):
    """The proposed prompt and a constant hold that delivers hold_charge over the same window, which closes
    hold_length seconds after the strike."""
    inj, port = injection_port(tag, piece, polarity)
    a, b = orient(polarity, inj, body)
    prompt_charge = charge if qsat is None else f"min({charge}, {qsat})"
    area = exp_area(hold_length - shape.width, shape.edge, shape.hold_fall)
    return shape_lines(tag, t0, shape) + [
        port,
        f"B{tag}_prompt {a} {b} I = {prompt_charge}/{seconds(shape.prompt_area)}*v({tag}__shape)*{gate(polarity, inj, body, shape.margin)}",
        f"B{tag}_hold {a} {b} I = {hold_charge}/{seconds(area)}*v({tag}__bshape)",
        f"V{tag}_bshape {tag}__bshape 0 EXP(0 1 {{{t0}+{seconds(shape.width)}}} {seconds(shape.edge)} {{{t0}+{seconds(hold_length)}}} {seconds(shape.hold_fall)})",
        f"B{tag}_count 0 {tag}__dq I = i(V{tag}_inj)", f"C{tag}_dq {tag}__dq 0 1f", f"R{tag}_dq {tag}__dq 0 1e12",
    ]
