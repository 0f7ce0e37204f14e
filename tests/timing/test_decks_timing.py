# The expected decks under tests/cases/decks/timing were written by the code before the deck templates.
from pathlib import Path
from types import SimpleNamespace

import pytest

from efset import cells
from efset.errors import BadInput
from efset.extract.netlist import parse_subckt
from efset.solver import circuit, transient
from efset.spice import operating
from efset.tables import tables
from efset.timing import delay, fo4, kitmedian
from efset.spice import render

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "cases" / "decks" / "timing"
EXTRACTED = ROOT / "cases" / "inputs" / "extracted"
NFET = tables.Channel("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = tables.Channel("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
POINT = kitmedian.Point(0, 0, 20e-12, 0.5e-15, 0.3e-9, 0.05e-9)


class NoKit:
    spice = "nokit/cells.spice"

    def fet_models(self, corner="tt"):
        return [".param MC_MM_SWITCH=0", f".include nokit/models_{corner}.spice"]


class Stop(Exception):
    pass


@pytest.fixture(scope="module")
def config():
    found = cells.load(ROOT.parent / "cells.toml")
    return SimpleNamespace(vdd=found.vdd, temp=found.temp, kit=NoKit(), cell=found.cell)


def netlist(config, short, folder=EXTRACTED):
    cell = config.cell(short)
    return cell, parse_subckt((folder / f"{cell.name}.spice").read_text(), cell.name)


def same(deck, name):
    assert deck.encode() == (DECKS / f"{name}.sp").read_bytes()


def circuits(monkeypatch):
    """The texts handed to the solver's netlist reader, which reads none of them."""
    found = []
    monkeypatch.setattr(circuit, "read", lambda text, spice, name="": found.append(text) or
                        SimpleNamespace(geometries=lambda: ([], [])))
    return found


# device tables
TABLES = {
    "channel_pfet": lambda config: tables.channel_deck(config, PFET),
    "overlap_nfet": lambda config: tables.overlap_deck(config, NFET),
    "playback_pfet": lambda config: tables.playback_deck(config, PFET, tables.playback_points(config)[:3]),
    "junction_nfet_drain": lambda config: tables.junction_deck(config, NFET, [(0.08775, 0.92), (0.169, 1.82)], "drain"),
    "junction_pfet_source": lambda config: tables.junction_deck(config, PFET, [(0.135, 1.27)], "source"),
    "table_header": lambda config: "\n".join(tables.header(config, "operating point dump")) + "\n",
}


@pytest.mark.parametrize("name", TABLES)
def test_table_decks(config, name):
    same(TABLES[name](config), name)


def test_geometry_testbench(config, monkeypatch):
    found = circuits(monkeypatch)
    circuit.geometries(config, ["nand3_1"], EXTRACTED)
    same(found[0], "geometry_nand3_1")


# node-state operating points
def test_node_voltages_at_the_operating_point(config):
    same(operating.operating_deck(config, *netlist(config, "inv_8")), "nodes_inv_8")


def test_node_voltages_of_a_latch_after_its_write(config):
    same(operating.operating_deck(config, *netlist(config, "dlxtp_1", DECKS)), "nodes_dlxtp_1")


# delay testbench
def test_fo4_deck_with_load_copies(config):
    (batch,) = delay.batches(config, delay.arcs(config.cell("nand3_1"))[:2], 100e-12, EXTRACTED)
    same(delay.deck(config, "FO4 delay of nand3_1, 2 arcs", batch.benches, delay.TT), "fo4_copies_nand3_1")


def test_deck_with_lumped_load_and_waveforms(config):
    arcs = delay.arcs(config.cell("inv_8"))
    (batch,) = delay.batches(config, arcs, 100e-12, EXTRACTED, loads={"inv_8": 9.204e-15}, stem="lumped")
    same(delay.deck(config, "inv_8 with waveforms", batch.benches, delay.TT, raw="inv_8.raw"), "fo4_lumped_inv_8")


def test_fo4_solver_circuit(config, monkeypatch):
    found = circuits(monkeypatch)

    def refuse(*args):
        raise Stop

    monkeypatch.setattr(transient, "for_circuits", refuse)
    with pytest.raises(Stop):
        fo4.solver_timings(config, "inv_8", delay.arcs(config.cell("inv_8"))[:1], folder=EXTRACTED)
    same(found[0], "fo4_solver_inv_8")


def test_kit_median_latch_clock_and_transparent_arcs(config):
    cell, subckt = netlist(config, "dlxtp_1", DECKS)
    clock = kitmedian.KitArc(delay.Arc("dlxtp_1", "GATE", "Q", "rise", (("D", 1),), "non_unate"), "clock", "rise", [POINT])
    transparent = kitmedian.KitArc(delay.Arc("dlxtp_1", "D", "Q", "fall", (("GATE", 1),), "positive_unate"),
                                   "transparent", "fall", [POINT])
    job = kitmedian.make_job(config, cell, subckt, "nocontacts", 0, [(clock, POINT), (transparent, POINT)], delay.TT)
    same(job.deck, "kitmedian_dlxtp_1")


def test_kit_median_combinational_arc_with_uneven_thresholds(config):
    cell, subckt = netlist(config, "inv_8")
    arc = kitmedian.KitArc(delay.arcs(cell)[0], "combinational", "fall", [POINT])
    thresholds = delay.Thresholds(0.45, 0.55, 0.4, 0.6, 0.1, 0.2, 0.9, 0.7, 0.5)
    same(kitmedian.make_job(config, cell, subckt, "contacts", 1, [(arc, POINT)], thresholds).deck, "kitmedian_inv_8")


# missing fields
@pytest.mark.parametrize("template, part, field", [
    ("table_header", None, "title"), ("table_channel", None, "device"), ("table_overlap", None, "device"),
    ("table_playback", None, "device"), ("table_junction", None, "device"), ("table_testbench", "testbench", "vdd"),
    ("node_voltages", None, "cell"), ("delay", None, "title"), ("delay", "measures", "prefix"),
    ("delay", "ramp_after", "wave")])
def test_missing_field_names_template_and_field(template, part, field):
    with pytest.raises(BadInput, match=rf"{template}\.sp.*: field {field} has no value"):
        if part:
            render.block(template, part)
        else:
            render.render(template)


def test_missing_field_in_a_repeated_block_names_the_block(config):
    with pytest.raises(BadInput, match=r"table_channel\.sp block sources block sweeps: field step has no value"):
        render.render("table_channel", device="d", models="m", temp="25", model="n", width="1", length="1", instance="i",
                      sources=[{"volts": "0", "sweeps": [{"gate_first": "0", "gate_last": "1", "gate_step": "1", "first": "0",
                                                          "last": "1", "device": "d", "index": 0, "part": 0}]}])
