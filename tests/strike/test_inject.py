import dataclasses
import math
from pathlib import Path

import pytest

from efset import cells
from efset.strike import inject
from efset.strike.inject import Shape, exp_area, exp_charge, seconds
from efset.spice.runner import Runner, require

CONFIG = Path(__file__).resolve().parents[2] / "cells.toml"
SHAPE = Shape.from_config(cells.load(CONFIG).pulse)
PS = 1e-12
FC = 1e-15
T0 = 100 * PS
END = T0 + 400 * PS
HOLD_LENGTH = 60 * PS
BODY = {"n": "0", "p": "vdd"}
# the load keeps the struck node well away from the body rail, so the rail gate stays open
LOAD = {"n": "Rload vdd hit 1k", "p": "Rload hit 0 1k"}
COUNTER = ("dq", f"find v(s__dq) at={seconds(END)}")


def integrals(tmp_path, name, lines, ends, polarity="n", extra=(), measures=()):
    """Charge through the injection port from 0 to each end, then the extra measures, in order."""
    control = [f"meas tran q{index} integ i(Vs_inj) from=0 to={seconds(end)}" for index, end in enumerate(ends)]
    control += [f"meas tran {key} {text}" for key, text in measures]
    deck = "\n".join([f"* {name}", "vdd vdd 0 1.8", LOAD[polarity], *extra, *lines, ".control",
                      f"tran 0.01p {seconds(max(ends))}", *control, ".endc", ".end"]) + "\n"
    runner = Runner(folder=tmp_path / "runs", cache=tmp_path / "cache", workers=1)
    names = [f"q{index}" for index in range(len(ends))] + [key for key, _ in measures]
    found = require(runner.run(name, deck).text, names, name)
    return [found[key] for key in names]


def amplitude(charge, area):
    return charge / float(seconds(area))


def hold_amplitude(charge):
    return charge / float(seconds(exp_area(HOLD_LENGTH - SHAPE.width, SHAPE.edge, SHAPE.hold_fall)))


def test_shape_from_config():
    assert SHAPE.width == pytest.approx(20 * PS)
    assert SHAPE.rise == pytest.approx(2 * PS)
    assert SHAPE.edge == pytest.approx(0.01 * PS)
    assert SHAPE.hold_fall == pytest.approx(2 * PS)
    assert (SHAPE.messenger_rise, SHAPE.messenger_fall) == pytest.approx((2 * PS, 20 * PS))
    assert SHAPE.margin == pytest.approx(5e-3)
    assert SHAPE.floor == pytest.approx(1e-6)
    assert SHAPE.prompt_area == pytest.approx(18.01 * PS)
    assert SHAPE.messenger_area == pytest.approx(18 * PS)


def test_literal_is_in_femtocoulombs():
    assert inject.literal(25e-15) == "25f"
    assert inject.literal(3.63e-15) == "3.63f"


def test_exp_charge_reaches_exp_area():
    args = (3.0, T0, 2 * PS, T0 + 20 * PS, 5 * PS)
    assert exp_charge(*args, T0) == 0.0
    full = 3.0 * exp_area(20 * PS, 2 * PS, 5 * PS)
    assert 0.0 < exp_charge(*args, T0 + 0.5 * PS) < exp_charge(*args, T0 + 25 * PS) < full
    assert exp_charge(*args, T0 + 220 * PS) == pytest.approx(full, rel=1e-12)


def test_exp_charge_is_continuous_at_td2():
    td2 = T0 + 20 * PS
    before = exp_charge(1.0, T0, 2 * PS, td2, 5 * PS, td2 * (1 - 1e-12))
    after = exp_charge(1.0, T0, 2 * PS, td2, 5 * PS, td2 * (1 + 1e-12))
    assert after == pytest.approx(before, rel=1e-9)


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_prompt_charge(tmp_path, polarity):
    lines = inject.prompt_only("s", "hit", BODY[polarity], polarity, "5f", seconds(T0), SHAPE)
    (charge,) = integrals(tmp_path, "prompt", lines, [END], polarity)
    assert charge == pytest.approx(amplitude(5 * FC, SHAPE.prompt_area) * SHAPE.prompt_area, rel=2e-3)
    assert charge == pytest.approx(5 * FC, rel=2e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_messenger_charge(tmp_path, polarity):
    lines = inject.messenger("s", "hit", BODY[polarity], polarity, "5f", seconds(T0), SHAPE)
    charge, counted = integrals(tmp_path, "messenger", lines, [END], polarity, measures=[COUNTER])
    assert charge == pytest.approx(amplitude(5 * FC, SHAPE.messenger_area) * SHAPE.messenger_area, rel=2e-3)
    assert charge == pytest.approx(5 * FC, rel=2e-3)
    assert counted == pytest.approx(5.0, rel=2e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("charge, qsat, prompt", [(25, 5, 5), (5, 25, 5), (5, 0, 0)])
def test_black_charge(tmp_path, charge, qsat, prompt):
    lines = inject.black("s", "hit", "0", "n", f"{charge}f", f"{qsat}f", seconds(T0), SHAPE, "12f", HOLD_LENGTH)
    total, counted = integrals(tmp_path, "black", lines, [END], measures=[COUNTER])
    hold_area = exp_area(HOLD_LENGTH - SHAPE.width, SHAPE.edge, SHAPE.hold_fall)
    assert total == pytest.approx(prompt * FC + hold_amplitude(12 * FC) * hold_area, rel=2e-3)
    assert total == pytest.approx((prompt + 12) * FC, rel=2e-3)
    assert counted == pytest.approx(prompt + 12, rel=2e-3)


# offsets in ps from td1 of the source; the prompt's 10 fs edge is too short to sample after its td2
@pytest.mark.ngspice
@pytest.mark.parametrize("kind, offset", [
    ("prompt", 1.0), ("prompt", 10.0),
    ("messenger", 1.0), ("messenger", 5.0), ("messenger", 30.0),
    ("hold", 10.0), ("hold", 41.0), ("hold", 43.0),
])
def test_charge_part_way(tmp_path, kind, offset):
    if kind == "prompt":
        lines = inject.prompt_only("s", "hit", "0", "n", "5f", seconds(T0), SHAPE)
        scale = amplitude(5 * FC, SHAPE.prompt_area)
        td1, tau1, td2, tau2 = T0, SHAPE.rise, T0 + SHAPE.width, SHAPE.edge
    elif kind == "messenger":
        lines = inject.messenger("s", "hit", "0", "n", "5f", seconds(T0), SHAPE)
        scale = amplitude(5 * FC, SHAPE.messenger_area)
        td1, tau1, td2, tau2 = T0, SHAPE.messenger_rise, T0, SHAPE.messenger_fall
    else:
        lines = inject.black("s", "hit", "0", "n", "5f", "0f", seconds(T0), SHAPE, "12f", HOLD_LENGTH)
        scale = hold_amplitude(12 * FC)
        td1, tau1, td2, tau2 = T0 + SHAPE.width, SHAPE.edge, T0 + HOLD_LENGTH, SHAPE.hold_fall
    at = td1 + offset * PS
    (charge,) = integrals(tmp_path, f"{kind}_part", lines, [at])
    expected = exp_charge(scale, td1, tau1, td2, tau2, at)
    assert 0 < expected < scale * exp_area(td2 - td1, tau1, tau2) * (1 - 1e-3)
    assert charge == pytest.approx(expected, rel=2e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("charge, qsat, prompt", [(25, 5, 5), (5, 25, 5), (25, None, 25)])
def test_proposed_counts_charge(tmp_path, charge, qsat, prompt):
    lines = inject.proposed("s", "hit", "0", "n", "s__is", f"{charge}f", None if qsat is None else f"{qsat}f",
                            seconds(T0), SHAPE)
    prompt_end = T0 + SHAPE.width + SHAPE.edge
    # 0.2 V on the sense node stands for a 0.2 mA restoring current
    extra = ["Chit hit 0 50f", "Vsense s__is 0 0.2"]
    lowest = ("lowest", f"min v(hit) from=0 to={seconds(END)}")
    early, total, counted, lowest = integrals(tmp_path, "proposed", lines, [prompt_end, END], extra=extra,
                                              measures=[COUNTER, lowest])
    assert counted == pytest.approx(charge, rel=5e-3)
    assert total == pytest.approx(charge * FC, rel=5e-3)
    assert early == pytest.approx(prompt * FC, rel=5e-3)
    assert lowest > 1.0


def test_exp_charge_rise_and_fall_not_swapped():
    rise, fall = 2 * PS, 20 * PS
    at = T0 + 3 * PS
    forward = exp_charge(1.0, T0, rise, T0, fall, at)
    backward = exp_charge(1.0, T0, fall, T0, rise, at)
    assert forward == pytest.approx(20 * PS * (1 - math.exp(-3 / 20)) - 2 * PS * (1 - math.exp(-3 / 2)), rel=1e-12)
    assert backward != pytest.approx(forward, rel=1e-2)


@pytest.mark.ngspice
@pytest.mark.parametrize("reverse_ps, shut", [(40, False), (60, True)])
def test_hold_never_flows_back_and_shuts_after_the_reverse_limit(tmp_path, reverse_ps, shut):
    # 50 uA of sensed current in the collecting direction, then the same against it for reverse_ps, then back
    switch = T0 + SHAPE.width + 100 * PS
    back = switch + reverse_ps * PS
    end = T0 + 800 * PS
    lines = inject.proposed("s", "hit", "0", "n", "s__is", "25f", "5f", seconds(T0), SHAPE)
    wave = (f"PWL(0 0.05 {seconds(switch)} 0.05 {seconds(switch + 0.01 * PS)} -0.05 {seconds(back)} -0.05"
            f" {seconds(back + 0.01 * PS)} 0.05)")
    extra = ["Chit hit 0 50f", f"Vsense s__is 0 {wave}"]
    measures = [("least", f"min i(Vs_inj) from={seconds(T0)} to={seconds(end)}"),
                ("before", f"find v(s__dq) at={seconds(switch)}"), ("after", f"find v(s__dq) at={seconds(back)}"),
                ("last", f"find v(s__dq) at={seconds(end)}")]
    _, least, before, after, last = integrals(tmp_path, "reverse", lines, [end], extra=extra, measures=measures)
    assert least > -1e-9
    assert before == pytest.approx(5 + 0.05e-3 * 100 * PS / FC, rel=5e-3)
    assert after == pytest.approx(before, abs=1e-3)
    if shut:
        assert last == pytest.approx(after, abs=1e-3)
    else:
        assert last == pytest.approx(25.0, rel=5e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("floor_ua, shut", [(1.0, True), (0.8, False)])
def test_reverse_timer_runs_while_the_sensed_sum_stays_below_the_floor(tmp_path, floor_ua, shut):
    # 0.9 uA of sensed current in the collecting direction the whole time: a floor just above it shuts the hold
    # 50 ps after it opens, one just below it leaves the hold open and following the current
    shape = dataclasses.replace(SHAPE, floor=floor_ua * 1e-6)
    end = T0 + 800 * PS
    opened = T0 + shape.width
    lines = inject.proposed("s", "hit", "0", "n", "s__is", "25f", "5f", seconds(T0), shape)
    extra = ["Chit hit 0 50f", "Vsense s__is 0 0.0009"]
    measures = [("rev", f"find v(s__rev) at={seconds(end)}"), ("last", f"find v(s__dq) at={seconds(end)}")]
    _, rev, last = integrals(tmp_path, "floor", lines, [end], extra=extra, measures=measures)
    limit = shape.reverse_limit / inject.REVERSE_UNIT
    if shut:
        # the timer goes on counting once the hold is shut, which changes nothing
        assert rev >= limit * (1 - 1e-3)
        assert last == pytest.approx(5 + 0.9e-6 * shape.reverse_limit / FC, abs=2e-3)
    else:
        assert rev == pytest.approx(0.0, abs=1e-6)
        assert last == pytest.approx(5 + 0.9e-6 * (end - opened) / FC, abs=2e-3)
