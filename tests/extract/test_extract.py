import json
import random
from pathlib import Path

import pytest

from efset import cells
from efset.extract import capacitance, layout, nodemap
from efset.extract.layout import ExtractError, extract_all, extract_cell, in_port_order, join_rails, lvs_verdict, run_lvs
from efset.extract.netlist import SUPPLIES, NetlistError, net_name, parse_subckt
from efset.kit import Kit, KitError

CASES = Path(__file__).parents[1] / "cases" / "extract"
CELLS = ("nand3_1", "a211oi_2", "mux2_1", "inv_8", "dlxtp_1", "dfxtp_1")
CONFIG = cells.load(Path(__file__).resolve().parents[2] / "cells.toml")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("extracted")
    extract_all(Kit(), CELLS, out_dir)
    return out_dir


def node_map(out_dir, short):
    return nodemap.load(out_dir / f"{Kit().cell(short)}.nodes.json")


@pytest.mark.magic
@pytest.mark.parametrize("short", CELLS)
def test_cell_matches_kit(extracted, short):
    kit = Kit()
    cell = kit.cell(short)
    ports = parse_subckt(kit.spice.read_text(), cell).ports

    report = (extracted / f"{cell}.lvs.log").read_text()
    assert lvs_verdict(report) == "Circuits match uniquely."
    for name in (f"{cell}.lvs.spice", f"{cell}.spice"):
        assert parse_subckt((extracted / name).read_text(), cell).ports == ports
    assert node_map(extracted, short).ports == ports


@pytest.mark.magic
def test_strike_on_nand3_output_hits_nfet_gated_by_a(extracted):
    nodes = node_map(extracted, "nand3_1")
    gated_by_a = [name for name, device in nodes.devices.items()
                  if device["polarity"] == "n" and net_name(device["gate"]) == "A"]
    assert len(gated_by_a) == 1

    device, terminal, piece = nodes.strike_site("Y", "n")
    assert device == gated_by_a[0]
    assert nodes.device(device)[terminal] == piece
    assert piece in nodes.pieces("Y")


@pytest.mark.magic
def test_inv8_output_has_n_drains_and_sources(extracted):
    diffusions = node_map(extracted, "inv_8").diffusions("Y")
    assert {terminal.terminal for terminal in diffusions if terminal.polarity == "n"} == {"drain", "source"}


@pytest.mark.magic
def test_equal_areas_go_to_device_listed_first(extracted):
    nodes = node_map(extracted, "nand3_1")
    candidates = [terminal for terminal in nodes.diffusions("a_109_47") if terminal.polarity == "n"]
    assert len(candidates) == 2
    assert [nodes.area(terminal) for terminal in candidates] == [0.08775, 0.08775]

    first = min(candidates, key=lambda terminal: nodes.device_order.index(terminal.device))
    assert nodes.strike_site("a_109_47", "n") == (first.device, first.terminal, first.piece)


@pytest.mark.magic
def test_nand3_stack_node_struck_on_off_c_nfet(extracted):
    nodes = node_map(extracted, "nand3_1")
    [row] = [node for node in CONFIG.node_states("nand3_1") if node.net == "a_109_47" and node.state == "A=1 B=1 C=0"]

    device, terminal, piece = nodes.strike_site("a_109_47", row.diffusion, row.off)
    assert net_name(nodes.device(device)["gate"]) == "C"
    assert terminal in ("drain", "source")
    assert nodes.device(device)[terminal] == piece
    assert piece in nodes.pieces("a_109_47")


def stack_map(order, a_area, b_area):
    """Net N with an n drain gated by A, an n source gated by B and a large p drain gated by C."""
    def device(polarity, gate, drain, source, drain_area, source_area):
        model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8_hvt"
        return {"model": model, "w": 0.65, "l": 0.15, "ad": drain_area, "as": source_area, "pd": 0.92, "ps": 0.92,
                "drain": drain, "gate": gate, "source": source, "body": "VNB" if polarity == "n" else "VPB",
                "polarity": polarity}

    return nodemap.NodeMap.from_dict({
        "cell": "stack", "ports": ["A", "B", "C", "N", "VGND", "VNB", "VPB", "VPWR"],
        "nets": {"N": ["N.t0", "N.t1", "N.t2"], "A": ["A.t0"], "B": ["B.t0"], "C": ["C.t0"], "VGND": ["VGND"],
                 "VNB": ["VNB"], "VPB": ["VPB"], "VPWR": ["VPWR"]},
        "devices": {"M1": device("n", "A.t0", "N.t0", "VGND", a_area, 0.17),
                    "M2": device("n", "B.t0", "VGND", "N.t1", 0.17, b_area),
                    "M3": device("p", "C.t0", "N.t2", "VPWR", 0.5, 0.26)},
        "device_order": order,
    })


ORDERS = [["M1", "M2", "M3"], ["M3", "M2", "M1"]]


@pytest.mark.parametrize("order", ORDERS)
def test_off_device_beats_larger_on_device(order):
    assert stack_map(order, 0.06, 0.09).strike_site("N", "n", ["A"]) == ("M1", "drain", "N.t0")
    assert stack_map(order, 0.11, 0.09).strike_site("N", "n", ["B"]) == ("M2", "source", "N.t1")


@pytest.mark.parametrize("order", ORDERS)
def test_larger_area_wins_among_off_devices(order):
    assert stack_map(order, 0.06, 0.09).strike_site("N", "n", ["A", "B"]) == ("M2", "source", "N.t1")
    assert stack_map(order, 0.11, 0.09).strike_site("N", "n", ["A", "B"]) == ("M1", "drain", "N.t0")


@pytest.mark.parametrize("off", [[], ["A", "B"]])
def test_equal_off_areas_go_to_device_listed_first(off):
    assert stack_map(ORDERS[0], 0.08, 0.08).strike_site("N", "n", off).device == "M1"
    assert stack_map(ORDERS[1], 0.08, 0.08).strike_site("N", "n", off).device == "M2"


@pytest.mark.parametrize("order", ORDERS)
def test_off_gate_of_no_candidate_changes_nothing(order):
    nodes = stack_map(order, 0.06, 0.09)
    assert nodes.strike_site("N", "n", ["C", "S"]) == nodes.strike_site("N", "n") == ("M2", "source", "N.t1")
    assert nodes.strike_site("N", "p", ["A"]) == ("M3", "drain", "N.t2")


@pytest.mark.parametrize("order", ORDERS)
def test_junction_is_every_off_device_of_the_struck_type(order):
    # M1 and M2 both off: both are the junction, and only the p drain of M3 stays in the sensed sum
    nodes = stack_map(order, 0.06, 0.09)
    site = nodes.strike_site("N", "n", ["A", "B"])
    assert sorted(nodes.junction("N", "n", ["A", "B"], site.device)) == ["M1", "M2"]
    assert [terminal.device for terminal in nodes.sensed_terminals("N", ["M1", "M2"])] == ["M3"]
    # one off: the junction is that one, whichever device is struck
    assert nodes.junction("N", "n", ["B"], nodes.strike_site("N", "n", ["B"]).device) == ["M2"]
    # an off gate of the other type holds no device of the struck type off
    assert nodes.junction("N", "n", ["C"], "M2") == ["M2"]


@pytest.mark.parametrize("order", ORDERS)
def test_junction_is_the_struck_device_where_none_is_off(order):
    nodes = stack_map(order, 0.06, 0.09)
    site = nodes.strike_site("N", "n", [])
    assert nodes.junction("N", "n", [], site.device) == [site.device] == ["M2"]
    assert [terminal.device for terminal in nodes.sensed_terminals("N", ["M2"])] == [
        name for name in order if name != "M2"]


def test_junction_of_a_device_not_in_the_map_or_as_a_string_fails():
    nodes = stack_map(ORDERS[0], 0.06, 0.09)
    with pytest.raises(nodemap.NodeMapError, match="no device M9"):
        nodes.junction("N", "n", [], "M9")
    with pytest.raises(nodemap.NodeMapError, match="list of devices, not 'M2'"):
        nodes.sensed_terminals("N", "M2")


@pytest.mark.parametrize("order", [["M1", "M2"], ["M2", "M1"]])
def test_larger_area_wins_in_either_order(order):
    devices = {
        "M1": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "ad": 0.06, "as": 0.11,
               "pd": 0.7, "ps": 1.36, "drain": "N.t0", "gate": "A", "source": "VGND", "body": "VNB",
               "polarity": "n"},
        "M2": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.65, "l": 0.15, "ad": 0.17, "as": 0.09,
               "pd": 1.82, "ps": 0.92, "drain": "VGND", "gate": "B", "source": "N.t1", "body": "VNB",
               "polarity": "n"},
    }
    nodes = nodemap.NodeMap.from_dict({
        "cell": "pair", "ports": ["A", "B", "N", "VGND", "VNB"],
        "nets": {"N": ["N.t0", "N.t1"], "A": ["A"], "B": ["B"], "VGND": ["VGND"], "VNB": ["VNB"]},
        "devices": devices, "device_order": order,
    })
    assert nodes.strike_site("N", "n") == ("M2", "source", "N.t1")
    assert [terminal.device for terminal in nodes.sensed_terminals("N", ["M2"])] == ["M1"]
    with pytest.raises(nodemap.NodeMapError, match="p-type diffusion on net N"):
        nodes.strike_site("N", "p")


def test_missing_kit_or_cell_fails(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nand99_7"):
        extract_cell(Kit(), "nand99_7", tmp_path)
    with pytest.raises(nodemap.NodeMapError, match="not found"):
        nodemap.load(tmp_path / "absent.nodes.json")

    (tmp_path / "short.nodes.json").write_text(json.dumps({"cell": "x", "ports": []}))
    with pytest.raises(nodemap.NodeMapError, match="missing key nets"):
        nodemap.load(tmp_path / "short.nodes.json")

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__nand3_1: magic not found"):
        extract_cell(Kit(), "nand3_1", tmp_path)


@pytest.mark.magic
@pytest.mark.parametrize("case, verdict", [("nand3_1_miswired.spice", "failed pin matching"),
                                           ("nand3_1_widened.spice", "Property errors were found")])
def test_netgen_mismatch_raises_with_report(extracted, tmp_path, case, verdict):
    cell = Kit().cell("nand3_1")
    with pytest.raises(ExtractError, match=verdict) as error:
        run_lvs(cell, extracted / f"{cell}.lvs.spice", CASES / case, Kit().netgen_setup,
                tmp_path / "lvs.log", tmp_path)
    assert "Final result:" in error.value.report


def test_garbled_rc_line_fails_to_read():
    with pytest.raises(NetlistError, match="R5 Y.n0 26.5955"):
        parse_subckt((CASES / "nand3_1_garbled_rc.spice").read_text(), "sky130_fd_sc_hd__nand3_1")


def test_header_follows_kit_port_order():
    text = ".subckt cell B A\n+ VGND\nX0 A B VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert parse_subckt(in_port_order(text, "cell", ["A", "B", "VGND"]), "cell").ports == ["A", "B", "VGND"]
    with pytest.raises(ExtractError, match="differ"):
        in_port_order(text, "cell", ["A", "B", "VPWR"])


@pytest.mark.magic
def test_rails_joined_signal_resistors_kept(extracted):
    cell = Kit().cell("nand3_1")
    rc = parse_subckt((extracted / f"{cell}.spice").read_text(), cell)
    nodes = [node for device in rc.devices for node in (device.drain, device.gate, device.source, device.body)]
    nodes += [node for element in rc.resistors + rc.capacitors for node in element.nodes]

    assert all(node in SUPPLIES for node in nodes if net_name(node) in SUPPLIES)
    rail_ends = [resistor for resistor in rc.resistors if {net_name(node) for node in resistor.nodes} & set(SUPPLIES)]
    assert not rail_ends
    assert [resistor for resistor in rc.resistors if {net_name(node) for node in resistor.nodes} == {"Y"}]
    assert all(capacitor.nodes[0] != capacitor.nodes[1] for capacitor in rc.capacitors)


@pytest.mark.magic
def test_failed_extraction_keeps_earlier_outputs(tmp_path):
    """An LVS failure must leave the outputs of the last good extraction in place."""
    class MiswiredKit(Kit):
        @property
        def spice(self):
            return CASES / "nand3_1_miswired.spice"

    cell = Kit().cell("nand3_1")
    earlier = {suffix: f"earlier {suffix}\n" for suffix in (".lvs.spice", ".c.spice", ".spice", ".lvs.log", ".nodes.json")}
    for suffix, text in earlier.items():
        (tmp_path / f"{cell}{suffix}").write_text(text)
    with pytest.raises(ExtractError, match="failed pin matching"):
        extract_cell(MiswiredKit(), "nand3_1", tmp_path)
    for suffix, text in earlier.items():
        assert (tmp_path / f"{cell}{suffix}").read_text() == text


def test_capacitors_in_a_fixed_order_whatever_magic_gives():
    ports = ".subckt cell A Y VGND VPWR\n"
    devices = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR0 Y Y.n0 2.5\n"
    one = ports + devices + "C0 VPWR A 0.15f\nC1 Y VGND 0.57f\nC2 Y A 0.82f\n.ends\n"
    two = ports + devices + "C0 Y A 0.82f\nC1 VPWR A 0.15f\nC2 Y VGND 0.57f\n.ends\n"
    joined = join_rails(one, "cell")
    assert joined == join_rails(two, "cell")
    lines = joined.splitlines()
    assert lines[3:6] == ["C0 VPWR A 0.15f", "C1 Y A 0.82f", "C2 Y VGND 0.57f"]
    assert lines[1:3] == ["X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "R0 Y Y.n0 2.5"]


# capacitance of the RC netlist against the C-only extraction
@pytest.mark.magic
@pytest.mark.parametrize("short", CELLS)
def test_rc_netlist_carries_c_only_capacitance(extracted, short):
    cell = Kit().cell(short)
    repaired = (extracted / f"{cell}.spice").read_text()
    c_only = (extracted / f"{cell}.c.spice").read_text()
    found, reference = capacitance.totals(repaired, cell), capacitance.totals(c_only, cell)
    assert capacitance.differences(found, reference) == []
    assert not found.negative
    assert all(capacitor.value >= 0 for capacitor in parse_subckt(repaired, cell).capacitors)


@pytest.mark.magic
def test_nand3_output_capacitance_counted_once(extracted):
    cell = Kit().cell("nand3_1")
    found = capacitance.totals((extracted / f"{cell}.spice").read_text(), cell)
    # 0.93 fF in the C-only extraction; extresist's doubling gave 1.76 fF
    assert found.nets["Y"] == pytest.approx(0.931e-15, abs=0.002e-15)
    assert found.nets["A"] == pytest.approx(0.348e-15, abs=0.002e-15)


@pytest.mark.magic
def test_extraction_gives_the_same_bytes_twice(extracted, tmp_path):
    extract_all(Kit(), CELLS, tmp_path)
    for short in CELLS:
        cell = Kit().cell(short)
        for suffix in (".spice", ".c.spice", ".lvs.spice", ".nodes.json"):
            assert (tmp_path / f"{cell}{suffix}").read_bytes() == (extracted / f"{cell}{suffix}").read_bytes(), suffix


@pytest.mark.magic
def test_extraction_with_other_addresses_gives_the_same_netlists(extracted, tmp_path, monkeypatch):
    # a longer folder path and an empty HOME move Magic's addresses, which reordered mux2_1's C-only capacitors
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    out_dir = tmp_path / ("second_extraction_in_a_folder_with_a_longer_path" * 2)
    extract_all(Kit(), CELLS, out_dir)
    for short in CELLS:
        cell = Kit().cell(short)
        for suffix in (".c.spice", ".lvs.spice", ".nodes.json"):
            assert (out_dir / f"{cell}{suffix}").read_bytes() == (extracted / f"{cell}{suffix}").read_bytes(), f"{short} {suffix}"
        c_only = (extracted / f"{cell}.c.spice").read_text()
        assert capacitance.in_order(c_only, cell) == c_only
        # extresist sums its piece capacitance (.res.ext rnode) in an order that follows the addresses and writes it to
        # six figures, so the spread capacitors of the RC netlist may differ in their last printed digits
        first, second = ((folder / f"{cell}.spice").read_text().splitlines() for folder in (extracted, out_dir))
        assert len(first) == len(second)
        for one, two in zip(first, second):
            if one == two:
                continue
            assert one.startswith("C") and one.split()[:3] == two.split()[:3], f"{short}: {one} against {two}"
            # in units of the last printed place, 1e-8 fF
            units = [round(float(line.split()[3].removesuffix("f")) * 1e8) for line in (one, two)]
            assert abs(units[0] - units[1]) <= 1e-4 * max(units) + 1, f"{short}: {one} against {two}"


def shuffled(text, seed):
    """A netlist with its capacitor lines in another order, the ends of every other one swapped."""
    lines = text.splitlines()
    where = [number for number, line in enumerate(lines) if line.startswith("C")]
    capacitors = [lines[number] for number in where]
    random.Random(seed).shuffle(capacitors)
    for number, line in enumerate(capacitors):
        if number % 2:
            name, a, b, value = line.split()
            capacitors[number] = f"{name} {b} {a} {value}"
    for number, line in zip(where, capacitors):
        lines[number] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_c_only_netlist_in_a_fixed_order_whatever_magic_gives(seed):
    cell = Kit().cell("nand3_1")
    text = (CASES / "nand3_1_c_only.spice").read_text()
    ordered = capacitance.in_order(text, cell)
    assert capacitance.in_order(shuffled(text, seed), cell) == ordered
    assert capacitance.in_order(ordered, cell) == ordered
    lines = ordered.splitlines()
    assert [line for line in lines if not line.startswith("C")] == [line for line in text.splitlines() if not line.startswith("C")]
    found = parse_subckt(ordered, cell).capacitors
    assert [capacitor.name for capacitor in found] == [f"C{number}" for number in range(len(found))]
    assert [capacitor.nodes for capacitor in found] == sorted(tuple(sorted(capacitor.nodes)) for capacitor in found)
    # the same capacitors, each with its value as Magic wrote it
    def kept(netlist):
        return sorted((*sorted(line.split()[1:3]), line.split()[3]) for line in netlist.splitlines() if line.startswith("C"))

    assert kept(ordered) == kept(text)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_c_only_capacitors_sorted_by_their_ends_in_either_order(order):
    given = ["C0 Y A 0.82f", "C1 VPWR A 0.15f"]
    text = ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    text += "\n".join(given[k] for k in order) + "\n.ends\n"
    assert capacitance.in_order(text, "cell").splitlines()[2:4] == ["C0 A VPWR 0.15f", "C1 A Y 0.82f"]


def test_garbled_c_only_netlist_fails_to_order():
    with pytest.raises(capacitance.CapacitanceError, match="sky130_fd_sc_hd__nand3_1: cannot read line"):
        capacitance.in_order((CASES / "nand3_1_garbled_rc.spice").read_text(), "sky130_fd_sc_hd__nand3_1")


def test_planted_doubled_coupling_fails():
    cell = Kit().cell("nand3_1")
    c_only = (CASES / "nand3_1_c_only.spice").read_text()
    capacitance.check((CASES / "nand3_1_repaired.spice").read_text(), c_only, cell)
    with pytest.raises(capacitance.CapacitanceError, match="net VPWR: .* against"):
        capacitance.check((CASES / "nand3_1_doubled.spice").read_text(), c_only, cell)


@pytest.mark.parametrize("shift, passes", [(0.09e-18, True), (-0.09e-18, True), (0.11e-18, False), (-0.11e-18, False)])
def test_capacitance_tolerance_edge(shift, passes):
    cell = Kit().cell("nand3_1")
    text = (CASES / "nand3_1_repaired.spice").read_text()
    shifted = text.replace("C41 Y VNB 0.02120791f", f"C41 Y VNB {capacitance.farads(0.02120791e-15 + shift)}")
    assert shifted != text
    lines = capacitance.differences(capacitance.totals(shifted, cell),
                                    capacitance.totals((CASES / "nand3_1_c_only.spice").read_text(), cell))
    assert (lines == []) == passes
    if not passes:
        assert lines[0].startswith("net VNB") or lines[0].startswith("net Y")


def test_negative_capacitor_fails_though_totals_agree():
    cell = Kit().cell("nand3_1")
    text = (CASES / "nand3_1_repaired.spice").read_text()
    # a piece pair moved apart in sign: the totals of Y and VNB stay as they were
    swung = text.replace("C48 Y.t0 VNB 0.00263393f", "C48 Y.t0 VNB -0.00263393f")
    swung = swung.replace("C51 Y.t3 VNB 0.00263393f", "C51 Y.t3 VNB 0.00790179f")
    with pytest.raises(capacitance.CapacitanceError, match="C48 is negative"):
        capacitance.check(swung, (CASES / "nand3_1_c_only.spice").read_text(), cell)


# the repair on a small netlist
RC = """.subckt cell A Y VGND VNB VPWR
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VNB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 N.t0 A.t0 N.t1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y Y.t0 10
R1 Y Y.t1 10
R2 A A.t0 10
R3 A A.t1 10
C0 Y VNB 0.5f
C1 Y.t0 VNB 0.3f
C2 Y A 0.2f
.ends
"""
C_ONLY = """.subckt cell A Y VGND VNB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VNB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 N# A N# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y A 0.2f
C1 Y VNB 0.1f
C2 A VNB 0.04f
C3 N# Y 0.03f
C4 N# VNB 0
.ends
"""
EXT = 'substrate "VNB" 0 0 30 -17 pw 0 0\n'
RES_EXT = """rnode "Y.t0" 0 30 0 0 0
rnode "Y.t1" 0 10 0 0 0
rnode "Y" 0 -5 0 0 0
rnode "N.t0" 0 3 0 0 0
rnode "N.t1" 0 1 0 0 0
"""


def placed(text):
    return {tuple(capacitor.nodes): capacitor.value for capacitor in parse_subckt(text, "cell").capacitors}


def test_substrate_spread_by_extresist_weights_and_coupling_kept_once():
    caps = placed(capacitance.repair(RC, C_ONLY, RES_EXT, EXT, "cell"))
    # Y's 0.1 fF to the substrate goes 3:1 to Y.t0 and Y.t1; the piece named Y has a negative weight and gets none
    assert caps[("Y.t0", "VNB")] == pytest.approx(0.075e-15)
    assert caps[("Y.t1", "VNB")] == pytest.approx(0.025e-15)
    assert ("Y", "VNB") not in caps
    assert caps[("A", "Y")] == pytest.approx(0.2e-15)
    # A has no rnode lines: its substrate capacitance stays on the piece that keeps its name
    assert caps[("A", "VNB")] == pytest.approx(0.04e-15)
    # N has no piece of its own name, so its coupling to Y is spread 3:1 like its substrate part would be
    assert caps[("N.t0", "Y")] == pytest.approx(0.0225e-15)
    assert caps[("N.t1", "Y")] == pytest.approx(0.0075e-15)
    assert len(caps) == 6
    capacitance.check(capacitance.repair(RC, C_ONLY, RES_EXT, EXT, "cell"), C_ONLY, "cell")


def test_repair_needs_its_inputs():
    with pytest.raises(capacitance.CapacitanceError, match="0 substrate lines"):
        capacitance.repair(RC, C_ONLY, RES_EXT, "", "cell")
    with pytest.raises(capacitance.CapacitanceError, match="rnode Y.t0: capacitance 'x3'"):
        capacitance.repair(RC, C_ONLY, RES_EXT.replace("0 30 0", "0 x3 0"), EXT, "cell")
    with pytest.raises(capacitance.CapacitanceError, match="net M of the C-only extraction is not in the RC netlist"):
        capacitance.repair(RC, C_ONLY.replace("C3 N# Y", "C3 M Y"), RES_EXT, EXT, "cell")
    with pytest.raises(capacitance.CapacitanceError, match="C1 of the C-only extraction is negative"):
        capacitance.repair(RC, C_ONLY.replace("C1 Y VNB 0.1f", "C1 Y VNB -0.1f"), RES_EXT, EXT, "cell")
    with pytest.raises(capacitance.CapacitanceError, match="cannot read line"):
        capacitance.repair(RC, C_ONLY.replace("C2 A VNB 0.04f", "C2 A 0.04f"), RES_EXT, EXT, "cell")


def test_contact_resistance_set_near_zero_in_a_tech_copy(tmp_path):
    kit = Kit()
    magicrc = layout._without_contacts(kit, tmp_path)
    assert f"tech load {tmp_path / 'sky130A.tech'}" in magicrc.read_text()
    kit_lines = (kit.magicrc.with_name("sky130A.tech")).read_text().splitlines()
    copy_lines = (tmp_path / "sky130A.tech").read_text().splitlines()
    changed = [(a, b) for a, b in zip(kit_lines, copy_lines) if a != b]
    assert len(kit_lines) == len(copy_lines)
    assert any("ndc,nsc" in a and a.split()[-1] == "185000" and b.split()[-1] == "1" for a, b in changed)
    assert any("pdc,psc" in a and a.split()[-1] == "585000" and b.split()[-1] == "1" for a, b in changed)
    assert all(b.split()[1][:3] in ("ndc", "ndi", "pdc", "pdi", "mvn", "mvp", "nnd") for _, b in changed)


@pytest.mark.magic
@pytest.mark.parametrize("short", CELLS)
def test_every_signal_piece_keeps_some_capacitance(extracted, short):
    # the sensed hold leaves out only the wiring capacitance, so a piece without any would make its loop singular
    cell = Kit().cell(short)
    rc = parse_subckt((extracted / f"{cell}.spice").read_text(), cell)
    nodes = {node for device in rc.devices for node in (device.drain, device.gate, device.source, device.body)}
    nodes |= {node for resistor in rc.resistors for node in resistor.nodes}
    capped = {node for capacitor in rc.capacitors for node in capacitor.nodes}
    assert sorted(node for node in nodes - capped if net_name(node) not in SUPPLIES) == []
