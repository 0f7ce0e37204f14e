import dataclasses
from pathlib import Path

import pytest

from efset import cells
from efset.qcrit import critical
from efset.spice import bench
from efset.strike import inject, pulse, strike
from efset.spice.runner import Runner, require

pytestmark = pytest.mark.ngspice

BUILD = Path("build")
PS = 1e-12
NS = 1e-9


@pytest.fixture(scope="module")
def config():
    return cells.load()


def model_file(config, short, key):
    path = BUILD / "models" / short / f"{key}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; efset models {short} writes it")
    return path.resolve()


def kit_deck(config, title, lines, measures, stop):
    return "\n".join(bench.header(config, title) + lines + [".control", f"tran 1p {stop:.6g} 0 1p", *measures, ".endc",
                                                            ".end"]) + "\n"


def test_one_drop_in_cell_in_a_kit_deck_delivers_qcoll(config, tmp_path):
    short, key = "nand3_1", "Y_A0B1C1"
    cell = config.cell(short)
    node = next(node for node in config.node_states(short) if node.key == key)
    kit_line = f"x1 a b c 0 0 vdd vdd y {cell.name}"
    lines = ["va a 0 0", "vb b 0 1.8", "vc c 0 1.8", kit_line,
             *(f"xl{k} y vdd vdd 0 0 vdd vdd o{k} {cell.name}" for k in range(4))]
    # the user's change: one instance line, and the file of the drop-in cell
    placed = f"x1 a b c 0 0 vdd vdd y {pulse.model_name(short, node)}_cell qcoll=25 tstrike=100p"
    lines = [f".include {model_file(config, short, key)}"] + [placed if line == kit_line else line for line in lines]
    _, nodes = strike.extracted(cell, BUILD / "extracted")
    pieces = [name.replace(".", "_") for name in nodes.pieces(node.net)]
    pieces = [f"{cell.output}__in" if name == cell.output else name for name in pieces]
    end = 100 * PS + config.pulse["observe_ns"] * NS
    measures = [f"meas tran dq find v(x1.xpulse.m__dq) at={end:.6g}"]
    for number, piece in enumerate(pieces):
        measures += [f"meas tran lo{number} min v(x1.{piece})", f"meas tran hi{number} max v(x1.{piece})"]
    deck = kit_deck(config, "one drop-in cell in a deck of kit cells", lines, measures, end + 10 * PS)
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("kit_deck", deck).text
    names = ["dq"] + [f"{side}{number}" for number in range(len(pieces)) for side in ("lo", "hi")]
    found = require(text, names, "kit_deck")
    assert found["dq"] == pytest.approx(25.0, rel=5e-3)
    assert min(found[f"lo{number}"] for number in range(len(pieces))) >= -0.05
    assert max(found[f"hi{number}"] for number in range(len(pieces))) <= config.vdd + 0.05


def test_drop_in_cell_beside_the_models_its_header_names(config, tmp_path):
    # the user's deck: the .lib line of the model file's header in place of the FET parts that the decks include
    short, key = "nand3_1", "Y_A0B1C1"
    cell = config.cell(short)
    node = next(node for node in config.node_states(short) if node.key == key)
    netlist = strike.extracted(cell, BUILD / "extracted")
    path = tmp_path / f"{key}.spice"
    path.write_text(pulse.model_text(config, short, node, None, inject.Shape.from_config(config.pulse), netlist))
    advice = path.read_text().splitlines()[1].split(" include ")[1]
    assert advice == f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {pulse.CORNER}"
    kit = config.kit
    models = advice.replace("$PDK_ROOT", str(kit.root.parent))
    lines = [f".include {path}", "va a 0 0", "vb b 0 1.8", "vc c 0 1.8",
             f"x1 a b c 0 0 vdd vdd y {pulse.model_name(short, node)}_cell qcoll=25 tstrike=100p",
             *(f"xl{k} y vdd vdd 0 0 vdd vdd o{k} {cell.name}" for k in range(4))]
    end = 100 * PS + config.pulse["observe_ns"] * NS
    measures = [f"meas tran dq find v(x1.xpulse.m__dq) at={end:.6g}", "meas tran lo min v(y)", f"meas tran back find v(y) at={end:.6g}"]
    ours = kit_deck(config, "drop-in cell with the FET parts of the kit's models", lines, measures, end + 10 * PS)
    header = ["* drop-in cell beside the section its header names", models, f".temp {config.temp:g}", f".include {kit.spice}",
              f"vdd vdd 0 {config.vdd:g}"]
    theirs = "\n".join(header + lines + [".control", f"tran 1p {end + 10 * PS:.6g} 0 1p", *measures, ".endc", ".end"]) + "\n"
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=2)
    found = [require(runner.run(name, deck).text, ["dq", "lo", "back"], name) for name, deck in (("ours", ours), ("theirs", theirs))]
    assert found[0]["dq"] == pytest.approx(25.0, rel=5e-3)
    for name in ("dq", "lo", "back"):
        assert found[1][name] == pytest.approx(found[0][name], rel=1e-6, abs=1e-9), name


def test_rewritten_latch_gets_no_charge_after_a_flip(config, tmp_path):
    # a_560_47 of dlxtp_1 (D=1 GATE=0 stored=0) flips at 25 fC; 0.5 ns later the latch is written back to 0
    short, key = "dlxtp_1", "a_560_47_D1GATE0S0"
    cell = config.cell(short)
    node = next(node for node in config.node_states(short) if node.key == key)
    table = critical.read_results(Path("results") / f"{short}.qcrit.csv")
    assert float(table[key]["qcrit_fc"]) < 25.0

    shape = inject.Shape.from_config(config.pulse)
    netlist = strike.extracted(cell, BUILD / "extracted")
    qsat = critical.stored_qsat(table[key])
    kept = tmp_path / "kept.spice"
    kept.write_text(pulse.model_text(config, short, node, qsat, shape, netlist))
    # the same model with a reverse limit that is never reached, so its hold opens again after the rewrite
    unlatched = tmp_path / "unlatched.spice"
    loose = dataclasses.replace(shape, reverse_limit=1e-6)
    unlatched.write_text(pulse.model_text(config, short, node, qsat, loose, netlist).replace(pulse.model_name(short, node),
                                                                                              "loose"))
    waves, strike_ns = bench.write_sequence(cell, node.inputs(), node.stored, config.vdd)
    t0 = strike_ns * NS
    rewrite = t0 + 0.5 * NS
    edge = bench.EDGE_PS * PS

    # the write sequence of the state, then D back to 0 and one GATE pulse
    data = waves["D"][:-1] + f" {rewrite:.6g} {config.vdd:g} {rewrite + edge:.6g} 0)"
    opens, shuts = rewrite + 0.05 * NS, rewrite + 0.35 * NS
    gate = waves["GATE"][:-1] + f" {opens:.6g} 0 {opens + edge:.6g} {config.vdd:g} {shuts:.6g} {config.vdd:g} {shuts + edge:.6g} 0)"
    end = t0 + config.pulse["observe_ns"] * NS
    lines = [f".include {kept}", f".include {unlatched}"]
    measures = []
    for name, model in (("kept", pulse.model_name(short, node)), ("loose", "loose")):
        lines += [f"vd_{name} d_{name} 0 {data}", f"vg_{name} g_{name} 0 {gate}",
                  f"x_{name} d_{name} g_{name} 0 0 vdd vdd q_{name} {model}_cell qcoll=25 tstrike={t0:.6g}",
                  *(f"xl{k}_{name} q_{name} vdd 0 0 vdd vdd o{k}_{name} {cell.name}" for k in range(4))]
        counter = f"v(x_{name}.xpulse.m__dq)"
        measures += [f"meas tran at_{name} find {counter} at={rewrite:.6g}", f"meas tran end_{name} find {counter} at={end:.6g}",
                     f"meas tran flip_{name} find v(q_{name}) at={rewrite - 10 * PS:.6g}",
                     f"meas tran back_{name} find v(q_{name}) at={end:.6g}"]
    deck = kit_deck(config, "latch written back after a flip", lines, measures, end + 10 * PS)
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("rewrite", deck).text
    found = require(text, [f"{kind}_{name}" for name in ("kept", "loose") for kind in ("at", "end", "flip", "back")], "rewrite")
    for name in ("kept", "loose"):
        # the strike flipped the stored 0 and the rewrite restored it
        assert found[f"flip_{name}"] > config.vdd / 2
        assert found[f"back_{name}"] < config.vdd / 2
        assert found[f"at_{name}"] < 25.0 - 1.0
    assert found["end_kept"] == pytest.approx(found["at_kept"], abs=0.01)
    # without the reverse limit the hold pins the node again after the rewrite
    assert found["end_loose"] > found["at_loose"] + 1.0
