from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from efset import cells
from efset.qcrit import critical
from efset.spice import bench
from efset.strike import measures, waves
from efset.spice.runner import Runner, values

pytestmark = pytest.mark.ngspice

BUILD = Path("build")
FC = 1e-15


@pytest.fixture(scope="module")
def config():
    return cells.load()


def table(short):
    """The ngspice bisection's rows of the committed table, with the load of the written models."""
    return critical.read_results(Path("results") / f"{short}.qcrit.csv", "ngspice", cells.MODEL_LOAD)


def played(config, tmp_path, short, key, charges, kinds=("proposed",)):
    """The written model of one node-state played back at each charge, each in its own ngspice run."""
    def one(pair):
        number, charge = pair
        return waves.strike_waves(config, short, [key], list(kinds), charge, BUILD, tmp_path / f"run{number}")

    with ThreadPoolExecutor(len(charges)) as pool:
        return [found[("proposed", key)] for found in pool.map(one, enumerate(charges))]


def struck_low(found):
    copy, traces = found["copy"], found["traces"]
    return traces[waves.vectors(copy)[0]][traces["time"] >= copy.t0].min()


def output(found):
    copy, traces = found["copy"], found["traces"]
    return traces["time"], traces[f"v({copy.output})".lower()], copy


def test_qsat_reaches_the_rail_only_from_its_value(config, tmp_path):
    # Q_sat from the bisection deck, checked on the written subcircuit in a second deck
    qsat = float(table("nand3_1")["a_109_47_A1B1C0"]["qsat_fc"])
    at, below = played(config, tmp_path, "nand3_1", "a_109_47_A1B1C0", [qsat, qsat - 0.05])
    margin = config.pulse["rail_margin_mv"] * 1e-3
    assert struck_low(at) <= margin + 1e-3
    assert struck_low(below) > margin


def test_qcrit_flips_at_its_upper_end_only(config, tmp_path):
    row = table("nand3_1")["Y_A0B1C1"]
    upper, lower = played(config, tmp_path, "nand3_1", "Y_A0B1C1", [float(row["qcrit_fc"]), float(row["qcrit_low_fc"])])
    half = config.vdd / 2
    time, volts, copy = output(upper)
    assert volts[time >= copy.t0].min() < half
    time, volts, copy = output(lower)
    assert volts[time >= copy.t0].min() > half


def test_second_definition_and_crossing_against_the_waveform(config, tmp_path):
    row = table("nand3_1")["Y_A0B1C1"]
    found, = played(config, tmp_path, "nand3_1", "Y_A0B1C1", [float(row["qcrit_fc"])])
    time, volts, copy = output(found)
    traces = found["traces"]
    crossing = measures.crossing(time, volts, config.vdd / 2, copy.t0, falling=True)
    assert crossing is not None
    assert (crossing - copy.t0) / 1e-12 == pytest.approx(float(row["crossing_ps"]), abs=0.2)

    injected = traces[copy.injected.lower()]
    # n diffusion pulled down: the restoring current enters the node, against the sense sources' direction
    sensing = copy.sensing
    restoring = -sum(traces[copy.branch(name)] for name in sensing.restoring)
    assert measures.integral(time, restoring, copy.t0, crossing) / FC == pytest.approx(float(row["second_fc"]), rel=0.02)
    assert measures.integral(time, injected, copy.t0, crossing) / FC == pytest.approx(float(row["collected_fc"]), rel=0.02)
    delivered = measures.integral(time, injected, copy.t0, copy.t0 + config.pulse["observe_ns"] * 1e-9) / FC
    assert delivered == pytest.approx(float(row["delivered_fc"]), rel=0.005)


def test_second_definition_within_a_factor_of_two_of_the_critical_charge():
    row = table("nand3_1")["a_109_47_A1B1C0"]
    assert row["flips"] == "yes"
    assert 0.5 < float(row["second_fc"]) / float(row["qcrit_fc"]) < 2.0


def test_mirror_nodes_of_mux2_1_share_the_second_definition():
    rows = table("mux2_1")
    first, second = rows["a_218_47_A00A11S0"], rows["a_439_47_A01A10S1"]
    assert first["flips"] == second["flips"] == "yes"
    assert abs(float(first["qcrit_fc"]) - float(second["qcrit_fc"])) <= 0.3
    assert abs(float(first["second_fc"]) - float(second["second_fc"])) <= 0.3


def test_no_negative_delivered_charge_in_the_results():
    for short in ("nand3_1", "inv_8", "a211oi_2", "mux2_1", "dlxtp_1", "dfxtp_1"):
        for key, row in critical.read_rows(Path("results") / f"{short}.qcrit.csv").items():
            assert float(row["delivered_fc"]) >= 0, f"{short} {key}"


def test_strike_that_does_not_flip_delivers_qcoll(config, tmp_path):
    # inv_8 Y low, struck p diffusion: no flip up to 100 fC
    assert table("inv_8")["Y_A1"]["flips"] == "no"
    found, = played(config, tmp_path, "inv_8", "Y_A1", [25.0])
    time, traces, copy = found["traces"]["time"], found["traces"], found["copy"]
    delivered = measures.integral(time, traces[copy.injected.lower()], copy.t0,
                               copy.t0 + config.pulse["observe_ns"] * 1e-9) / FC
    assert delivered == pytest.approx(25.0, rel=0.005)


def test_node_voltage_against_a_hierarchical_deck(config, tmp_path):
    # cells.toml volts come from flattened copies; the kit subcircuit instantiated as it is must agree
    row = next(node for node in config.node_states("nand3_1") if node.key == "a_109_47_A1B1C0")
    deck = "\n".join(bench.header(config, "a_109_47 of the kit nand3_1") + [
        "va a 0 1.8", "vb b 0 1.8", "vc c 0 0",
        "x1 a b c 0 0 vdd vdd y sky130_fd_sc_hd__nand3_1",
        *(f"xl{k} y vdd vdd 0 0 vdd vdd o{k} sky130_fd_sc_hd__nand3_1" for k in range(4)),
        ".control", "op", "let n1 = v(x1.a_109_47#)", "print n1", ".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("hierarchical", deck).text
    assert values(text)["n1"] == pytest.approx(row.volts, abs=2e-3)
