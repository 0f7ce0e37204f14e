# The expected decks under tests/cases/decks/strike were written by the code before the deck templates;
# model_nand3_1_output.sp and model_nand3_1_stack.sp were written again by their CASES functions when the model
# header came to name the kit's models file and section, which changed their header lines only.
from pathlib import Path

import pytest

from efset import cells
from efset.extract.nodes import sequential_states
from efset.spice import bench
from efset.strike import inject, pulse, strike, waves
from efset.cells import NodeState
from efset.errors import BadInput
from efset.spice import render

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "cases" / "decks" / "strike"
EXTRACTED = ROOT / "cases" / "inputs" / "extracted"
OUTPUT = NodeState("nand3_1", "Y", "output", False, "A=0 B=1 C=1", "n", 1.8, 1.8, ["A"])
STACK = NodeState("nand3_1", "a_109_47", "internal", True, "A=1 B=1 C=0", "n", 1.3615, 1.8, ["C"])
HIGH = NodeState("nand3_1", "Y", "output", False, "A=1 B=1 C=1", "p", 0.0, 0.0, ["A", "B", "C"])
MODELS = Path("/nokit/models/nand3_1")


class NoKit:
    spice = "/nokit/cells.spice"
    root = Path("/nokit/sky130A")
    models = root / "libs.tech" / "combined" / "sky130.lib.spice"

    def fet_models(self, corner="tt"):
        return [".param MC_MM_SWITCH=0", f".include /nokit/models_fet_{corner}.spice"]


class Config:
    """cells.toml with the kit's paths fixed, so that the decks are the same on every machine."""
    kit = NoKit()

    def __init__(self, real):
        self.real = real

    def __getattr__(self, name):
        return getattr(self.real, name)


def lines(found):
    return "\n".join(found) + "\n"


def netlist(config):
    return strike.extracted(config.cell("nand3_1"), EXTRACTED)


def shape(config):
    return inject.Shape.from_config(config.pulse)


def copies(config):
    found = strike.copies(config, "nand3_1", [OUTPUT, STACK, HIGH], EXTRACTED, fanout=2)
    return lines([line for copy in found for line in copy.lines])


def sequential(config):
    found = []
    for short in ("dlxtp_1", "dfxtp_1"):
        cell = config.cell(short)
        for inputs, stored in sequential_states(cell):
            found += bench.sources("c1", cell, inputs, config.vdd, stored)[0]
    return lines(found)


def injection(polarity, body, qsat, amplitude):
    def make(config):
        t0 = inject.seconds(1.25e-9)
        site = inject.Site("s", "hit", polarity, ["Vs_st", "Vs_s0"])
        return lines(site.sense_lines() + inject.Site("e", "hit", polarity).sense_lines()
                     + inject.prompt_only("s", "hit", body, polarity, "5.25f", t0, shape(config))
                     + inject.proposed("s", "hit", body, polarity, site.isense, "25f", qsat, t0, shape(config), amplitude)
                     + inject.messenger("s", "hit", body, polarity, "5f", t0, shape(config))
                     + inject.black("s", "hit", body, polarity, "5f", qsat, t0, shape(config), "1.23457e-14", 87.5e-12))
    return make


def model_output(config):
    return pulse.model_text(config, "nand3_1", OUTPUT, 4.125e-15, shape(config), netlist(config), (1.2345678e-14, 87.654e-12),
                             3.5e-15)


def model_stack(config):
    return pulse.model_text(config, "nand3_1", STACK, None, shape(config), netlist(config), fanout=2, writer="efset prove")


def playback(config):
    text, nodes = netlist(config)
    deck, _ = pulse.playback_deck(config, "nand3_1", text, nodes, [OUTPUT, STACK], MODELS, 25.0, ["proposed", "messenger", "black"],
                                   bench.header(config, "playback of nand3_1"), 2e-9)
    return deck


def playback_saved(config):
    text, nodes = netlist(config)
    deck, _ = pulse.playback_deck(config, "nand3_1", text, nodes, [STACK, HIGH], MODELS, {STACK.key: 12.5, HIGH.key: 7.25},
                                   ["proposed"], bench.header(config, "waveforms of nand3_1"), 2e-9,
                                   save=lambda placed: [name for _, copy in placed for name in waves.vectors(copy)], fanout=1)
    return deck


CASES = {
    "header": lambda config: lines(bench.header(config, "strikes of nand3_1")),
    "copies_nand3_1": copies,
    "sources_sequential": sequential,
    "inject_n": injection("n", "0", "3.125f", None),
    "inject_p": injection("p", "vdd", None, "2e-4"),
    "model_nand3_1_output": model_output,
    "model_nand3_1_stack": model_stack,
    "playback_nand3_1": playback,
    "playback_saved_nand3_1": playback_saved,
}


@pytest.fixture(scope="module")
def config():
    return Config(cells.load(ROOT.parent / "cells.toml"))


@pytest.mark.parametrize("name", sorted(CASES))
def test_deck_as_before(config, name):
    assert CASES[name](config).encode() == (DECKS / f"{name}.sp").read_bytes()


def test_model_header_names_a_section_of_the_kit_models():
    real = cells.load(ROOT.parent / "cells.toml")
    text = pulse.model_text(real, "nand3_1", OUTPUT, 4.125e-15, shape(real), netlist(real))
    line = text.splitlines()[1]
    assert line.startswith(f"* made with the FET parts of the tt section of the kit's models, at {real.vdd:g} V and {real.temp:g} C;")
    models, corner = line.split(" include .lib ")[1].split()
    kit = real.kit
    assert models.startswith("$PDK_ROOT/") and corner == pulse.CORNER == "tt"
    path = kit.root.parent / models.removeprefix("$PDK_ROOT/")
    assert path == kit.models
    sections = [line.split()[1] for line in path.read_text().splitlines() if line.startswith(".lib ")]
    assert corner in sections
    # the decks include the FET parts of that very section
    assert any(line.endswith(f"parameters_fet_{corner}.spice") for line in kit.fet_models(corner))


@pytest.mark.parametrize("template, part, fields, missing", [
    ("testbench", None, dict(title="t", models="", temp="25", vdd="1.8"), "spice"),
    ("testbench", "load", dict(prefix="c0", index=0, pins="a b"), "cell"),
    ("inject", "proposed", dict(shape="", port="", counter="", tag="s", a="x", b="0", charge="1f", prompt="1f", area="1",
                                amplitude="1", remaining="1", fall="1", limit="5", rate="1"), "gate"),
    ("dropin", None, dict(subckt="c", ports="A Y", inside="Y__in", output="Y", senses=[], devices=[], elements=[], sign=1,
                          total="0", pulse="xpulse", struck="Y__in", body="VNB", junction="X3"), "model"),
    ("pulse_model", "black", dict(charge="1", end="2", model="m"), "lines"),
    ("playback", None, dict(header="* t", includes=[], copies="", write=[], measures=[]), "stop"),
])
def test_missing_field_names_template_and_field(template, part, fields, missing):
    with pytest.raises(BadInput, match=rf"{template}\.sp.*: field {missing} has no value"):
        if part is None:
            render.render(template, **fields)
        else:
            render.block(template, part, **fields)


def test_missing_measure_field_names_its_block():
    measure = dict(prefix="c0", counter="v(q)", output="c0_Y", end="1n", pieces=[dict(prefix="c0", number=0, piece="p", end="1n")],
                   reverse=[])
    with pytest.raises(BadInput, match=r"playback\.sp block measures block pieces: field start has no value"):
        render.render("playback", header="* t", includes=[], copies="", stop="1n", write=[], measures=[measure])
