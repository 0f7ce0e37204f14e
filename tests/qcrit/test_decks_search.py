# The expected decks under tests/cases/decks/search were written by the code before the deck templates.
from pathlib import Path
from types import SimpleNamespace

import pytest

from efset import cells
from efset.extract import nodemap
from efset.qcrit import proof, rail, reference
from efset.strike import inject, pulse, strike
from efset.cells import NodeState
from efset.errors import BadInput
from efset.spice import render

FC = 1e-15
CASES = Path(__file__).resolve().parents[1] / "cases"
DECKS = CASES / "decks" / "search"
COMBINATIONAL = CASES / "inputs" / "extracted"
SEQUENTIAL = DECKS / "extracted"
# struck low and high outputs and internal nodes, in one chunk of four
GATES = [NodeState("nand3_1", "Y", "output", False, "A=0 B=1 C=1", "n", 1.8, 1.8, ["A"]),
         NodeState("nand3_1", "a_109_47", "internal", True, "A=1 B=1 C=0", "n", 1.3615, 1.8, ["C"]),
         NodeState("nand3_1", "Y", "output", False, "A=1 B=1 C=1", "p", 0.0, 0.0, ["A", "B", "C"]),
         NodeState("nand3_1", "a_193_47", "internal", True, "A=1 B=0 C=0", "n", 1.4096, 1.8, ["B"])]
QSATS = (4.12 * FC, None, 6.5 * FC, 1.75 * FC)
LATCH = NodeState("dlxtp_1", "a_560_47", "storage", False, "D=0 GATE=0 stored=1", "n", 1.8001, 1.8, ["a_193_47"])
STORAGE = [NodeState("dlxtp_1", "a_560_47", "storage", False, "D=1 GATE=0 stored=0", "p", 0.0, 0.0, ["a_27_47"]),
           NodeState("dlxtp_1", "a_713_21", "storage", False, "D=1 GATE=0 stored=0", "n", 1.8, 0.0, ["a_560_47"])]


class Fixed:
    """cells.toml with the kit's paths fixed, so that the decks are the same on every machine."""
    kit = SimpleNamespace(fet_models=lambda corner: [".param MC_MM_SWITCH=0", f".include /nokit/models_fet_{corner}.spice"],
                          spice="/nokit/cells.spice")

    def __init__(self, real):
        self.real = real

    def __getattr__(self, name):
        return getattr(self.real, name)


@pytest.fixture(scope="module")
def config():
    return Fixed(cells.load())


@pytest.fixture(scope="module")
def shape(config):
    return inject.Shape.from_config(config.pulse)


def same(deck, name):
    assert deck.encode() == (DECKS / f"{name}.sp").read_bytes()


def gates(config):
    copies = strike.copies(config, "nand3_1", GATES, COMBINATIONAL)
    return copies, {copy.prefix: qsat for copy, qsat in zip(copies, QSATS)}


def test_qsat_deck_without_lower_check(config, shape):
    copies, _ = gates(config)
    same(reference.qsat_deck(config, config.cell("nand3_1"), copies, shape), "qsat_nand3_1")


@pytest.mark.parametrize("replay", [False, True])
def test_qcrit_deck_with_lower_check(config, shape, replay):
    copies, qsats = gates(config)
    at = {copy.prefix: charge * FC for copy, charge in zip(copies, (12.5, 100.0, 7.25, 3.05))} if replay else None
    same(reference.qcrit_deck(config, config.cell("nand3_1"), copies, shape, qsats, at),
         "qcrit_at_nand3_1" if replay else "qcrit_nand3_1")


def test_qcrit_deck_of_a_latch_replayed(config, shape):
    copies = strike.copies(config, "dlxtp_1", [LATCH], SEQUENTIAL)
    same(reference.qcrit_deck(config, config.cell("dlxtp_1"), copies, shape, {"c0": 2.5 * FC}, {"c0": 9.75 * FC}),
         "qcrit_at_dlxtp_1")


def test_width_deck(config):
    deck, _ = proof._width_deck(config, "nand3_1", GATES + GATES[:1], 2, [3.5, 7.25, 12.0, 30.5, 60.0], CASES / "inputs",
                                Path("/nokit/proof/models/fo2/nand3_1"))
    same(deck, "width_nand3_1")



def playback(config, short, folder, node_states, charges, kinds):
    cell = config.cell(short)
    header = rail._header(config, cell, 25.0, 4, Path("/nokit/signoff/header.spice"))
    deck, _ = pulse.playback_deck(config, short, (folder / f"{cell.name}.spice").read_text(),
                                   nodemap.load(folder / f"{cell.name}.nodes.json"), node_states, Path(f"/nokit/models/{short}"),
                                   charges, kinds, header, config.pulse["observe_ns"] * 1e-9, fanout=4)
    return deck


def test_rail_decks(config):
    # as rail.run makes them: every model kind at the playback charge, and the proposed model below a latch's flip
    same(playback(config, "nand3_1", COMBINATIONAL, GATES[:2], 25.0, list(rail.KINDS)), "rail_nand3_1")
    below = {node.key: 3.05 + number for number, node in enumerate(STORAGE)}
    same(playback(config, "dlxtp_1", SEQUENTIAL, STORAGE, below, ["proposed"]), "rail_below_dlxtp_1")


@pytest.mark.parametrize("template, fields, missing", [
    ("qsat", dict(cell="x", models="m", temp="25", spice="s", vdd="1.8", copies=[]), "search"),
    ("bisection", dict(cell="x", models="m", temp="25", spice="s", vdd="1.8", copies=[], search="", replay=[]), "figures"),
    ("width", dict(cell="x", fanout=4, models="m", temp="25", spice="s", vdd="1.8", pulse_models=[], copies=[], widths=[]),
     "stop"),
    ("rail", dict(cell="x", charge="25", fanout=4, header="h"), "spice"),
])
def test_missing_field_names_template_and_field(template, fields, missing):
    with pytest.raises(BadInput, match=rf"{template}\.sp: field {missing} has no value"):
        render.render(template, **fields)


def test_missing_field_of_a_copy_names_its_block():
    row = dict(prefix="c0", test="let t_c0 = 1", resolution="0.05f")
    with pytest.raises(BadInput, match=r"bisection\.sp block search block doubling: field qmax has no value"):
        render.block("bisection", "search", bounds=[], lower=[], doublings=1, alter_high=[], tran="op", doubling=[row],
                     halvings=1, middle=[], alter_middle=[], halving=[], confirm=[])
