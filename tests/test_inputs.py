import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from efset import cells, cli, inputs
from efset.qcrit import critical
from efset.errors import BadInput, MissingInput
from efset.spice.runner import Runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "inputs"
# the critical-charge tables of CASES with the key column
TABLES = ROOT / "tests" / "cases" / "inputs" / "results"


@pytest.fixture(scope="module")
def config():
    return cells.load(ROOT / "cells.toml")


@pytest.fixture
def tree(tmp_path):
    """build/extracted and results/ of inv_8 and nand3_1 under tmp_path, with no device tables and no models."""
    shutil.copytree(CASES / "extracted", tmp_path / "build" / "extracted")
    shutil.copytree(CASES / "results", tmp_path / "results")
    for path in TABLES.glob("*.qcrit.csv"):
        shutil.copy(path, tmp_path / "results" / path.name)
    return tmp_path


@pytest.fixture
def no_runs(monkeypatch):
    """ngspice, Magic and netgen fail the test; git, which stamps a figure with its commit, runs."""
    def simulate(*args, **kwargs):
        raise AssertionError("ngspice ran before the inputs were checked")

    def run(command, *args, **kwargs):
        if command[0] != "git":
            raise AssertionError(f"{command[0]} ran before the inputs were checked")
        return ran(command, *args, **kwargs)

    ran = subprocess.run
    monkeypatch.setattr(Runner, "_simulate", simulate)
    monkeypatch.setattr(subprocess, "run", run)


def fails(error, step, config, shorts, tree, **options):
    with pytest.raises(error) as raised:
        inputs.check(step, config, shorts, tree / "build", tree / "results", **options)
    return str(raised.value)


def replace_line(path, start, column, text):
    """The file with the column of the first row that starts with start set to text."""
    lines = path.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith(start))
    fields = lines[number].split(",")
    fields[critical.COLUMNS.index(column)] = text
    lines[number] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


# each step's check
def test_qcrit_without_device_tables_names_a_table_and_efset_tables(config, tree, no_runs):
    message = fails(MissingInput, "qcrit", config, ["inv_8"], tree)
    assert f"{tree / 'build' / 'tables'}/" in message and ".npz not found" in message and "run efset tables" in message


def test_qcrit_without_the_extracted_netlist_names_efset_extract(config, tree, no_runs):
    (tree / "build" / "extracted" / "sky130_fd_sc_hd__inv_8.nodes.json").unlink()
    message = fails(MissingInput, "qcrit", config, ["inv_8"], tree)
    assert "sky130_fd_sc_hd__inv_8.nodes.json not found; run efset extract inv_8" in message


def test_models_with_a_garbled_row_of_another_load_fails_before_any_run(config, tree, no_runs):
    path = tree / "results" / "nand3_1.qcrit.csv"
    replace_line(path, "nand3_1,Y_A0B0C1,Y,output,no,A=0 B=0 C=1,n,1.8,solver,1,", "qcrit_fc", "1.2.3")
    message = fails(BadInput, "models", config, ["nand3_1"], tree)
    assert str(path) in message and "row Y_A0B0C1 (engine solver, fanout 1)" in message
    assert "qcrit_fc '1.2.3' is not a number" in message and "efset qcrit nand3_1" in message


def test_models_without_a_row_of_a_written_node_state(config, tree, no_runs):
    path = tree / "results" / "inv_8.qcrit.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ",A=1,p,0,ngspice," not in line) + "\n")
    message = fails(BadInput, "models", config, ["inv_8"], tree)
    assert str(path) in message and "no row Y_A1 (engine ngspice, fanout 4)" in message and "efset qcrit inv_8" in message


def test_models_without_results_names_efset_qcrit(config, tree, no_runs):
    (tree / "results" / "inv_8.qcrit.csv").unlink()
    message = fails(MissingInput, "models", config, ["inv_8"], tree)
    assert f"{tree / 'results' / 'inv_8.qcrit.csv'} not found; run efset qcrit inv_8" in message


def test_plot_without_models_names_the_model_and_efset_models(config, tree, no_runs):
    message = fails(MissingInput, "plot", config, ["nand3_1"], tree, key="a_109_47_A1B1C0", out=tree / "strike.png")
    assert f"{tree / 'build' / 'models' / 'nand3_1' / 'a_109_47_A1B1C0.spice'} not found; run efset models nand3_1" in message


def test_plot_of_a_model_file_without_black(config, tree, no_runs):
    path = tree / "build" / "models" / "nand3_1" / "a_109_47_A1B1C0.spice"
    path.parent.mkdir(parents=True)
    names = [f"efset_nand3_1_a_109_47_A1B1C0{kind}" for kind in ("", "_messenger")]
    path.write_text("".join(f".subckt {name} piece body isense\n.ends\n.subckt {name}_cell A B C\n.ends\n" for name in names))
    message = fails(BadInput, "plot", config, ["nand3_1"], tree, key="a_109_47_A1B1C0", out=tree / "strike.png")
    assert str(path) in message and "efset_nand3_1_a_109_47_A1B1C0_black" in message and "efset models nand3_1" in message


@pytest.mark.parametrize("charge", [0.0, -5.0, float("nan"), float("inf"), 100.01])
def test_plot_charge_outside_its_range(config, tree, no_runs, charge):
    message = fails(BadInput, "plot", config, ["nand3_1"], tree, key="a_109_47_A1B1C0", out=tree / "strike.png", charge=charge)
    assert message.startswith("--charge") and "(0, 100]" in message


def test_prove_without_device_tables(config, tree, no_runs):
    message = fails(MissingInput, "prove", config, ["nand3_1"], tree)
    assert f"{tree / 'build' / 'tables'}/" in message and "run efset tables" in message


def test_prove_with_a_garbled_committed_table(config, tree, no_runs):
    path = tree / "results" / "nand3_1.qcrit.csv"
    replace_line(path, "nand3_1,Y_A0B0C0,Y,output,no,A=0 B=0 C=0,n,1.8,ngspice,4,", "delivered_fc", "inf")
    message = fails(BadInput, "prove", config, ["nand3_1"], tree, sample=True)
    assert "row Y_A0B0C0 (engine ngspice, fanout 4)" in message and "delivered_fc 'inf' is not finite" in message


def test_sample_without_a_row_of_the_sample(config, tree, no_runs):
    key = config.sample["inv_8"][0]
    path = tree / "results" / "inv_8.qcrit.csv"
    state = next(node.state for node in config.node_states("inv_8") if node.key == key)
    net = next(node.net for node in config.node_states("inv_8") if node.key == key)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if f",{net},output,no,{state}," not in line) + "\n")
    message = fails(BadInput, "sample", config, ["inv_8"], tree)
    assert f"no row {key}" in message and "efset qcrit inv_8" in message


def test_report_without_widths_names_efset_prove(config, tree, no_runs):
    (tree / "results" / "inv_8.pw.csv").unlink()
    message = fails(MissingInput, "report", config, ["inv_8"], tree, out=tree / "report")
    assert "inv_8.pw.csv not found; run efset prove inv_8" in message


def test_report_of_a_cell_without_solver_rows(config, tree, no_runs):
    path = tree / "results" / "inv_8.qcrit.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ",solver,2," not in line) + "\n")
    message = fails(BadInput, "report", config, ["inv_8"], tree, out=tree / "report")
    assert str(path) in message and "no solver rows with 2 loads" in message


def test_report_out_under_a_file(config, tree, no_runs):
    (tree / "taken").write_text("")
    message = fails(BadInput, "report", config, ["inv_8"], tree, out=tree / "taken" / "report")
    assert message.startswith(f"--out {tree / 'taken' / 'report'}") and f"{tree / 'taken'} is a file" in message


def test_report_out_that_cannot_be_written(config, tree, no_runs):
    # sysfs takes no new file, even from root, whom os.access lets write anywhere
    message = fails(BadInput, "report", config, ["inv_8"], tree, out=Path("/sys/efset_report"))
    assert message.startswith("--out /sys/efset_report") and "cannot be written" in message


def test_report_out_that_is_writable(config, tree, no_runs):
    inputs.check("report", config, ["inv_8"], tree / "build", tree / "results", out=tree / "report" / "new")


def test_rail_without_its_header_or_netlist(config, tree, no_runs):
    netlist = tree / "build" / "extracted" / "sky130_fd_sc_hd__inv_8.spice"
    message = fails(MissingInput, "rail", config, ["inv_8"], tree, header=tree / "absent.spice", netlist=netlist)
    assert f"{tree / 'absent.spice'}" in message and "--header" in message
    message = fails(MissingInput, "rail", config, ["inv_8"], tree, header=netlist, netlist=tree / "absent.spice")
    assert f"{tree / 'absent.spice'}" in message and "--netlist" in message


def test_rail_without_models(config, tree, no_runs):
    netlist = tree / "build" / "extracted" / "sky130_fd_sc_hd__inv_8.spice"
    message = fails(MissingInput, "rail", config, ["inv_8"], tree, header=netlist, netlist=netlist)
    assert "models/inv_8/Y_A0.spice not found; run efset models inv_8" in message


def test_fo4_reread_without_its_file(config, tree, no_runs):
    message = fails(Exception, "fo4", config, ["inv_8"], tree, reread=True)
    assert "fo4.csv not found; efset fo4 writes it" in message


def test_unknown_step():
    with pytest.raises(KeyError, match="efset draw"):
        inputs.check("draw", None, [])


def test_every_subcommand_has_a_check(capsys):
    with pytest.raises(SystemExit):
        cli.main(["nocommand"])
    named = capsys.readouterr().err.split("choose from ")[1].split(")")[0]
    assert set(inputs.STEPS) == {name.strip(" '") for name in named.split(",")}


def test_nodes_without_its_section_markers(config, tree, no_runs):
    text = (ROOT / "cells.toml").read_text()
    path = tree / "cells.toml"
    path.write_text(text.replace("# end nodes\n", "", 1))
    message = fails(BadInput, "nodes", cells.load(path), ["inv_8"], tree)
    assert str(path) in message and "# end nodes" in message


# the critical-charge table
def test_every_committed_table_reads():
    for path in sorted((ROOT / "results").glob("*.qcrit.csv")):
        assert critical.read_rows(path), path


@pytest.mark.parametrize("column, text, reason", [("qcrit_fc", "1.2.3", "qcrit_fc '1.2.3' is not a number"),
                                                  ("volts", "", "volts '' is not a number"),
                                                  ("crossing_ps", "nan", "crossing_ps 'nan' is not finite"),
                                                  ("flips", "maybe", "flips 'maybe' is neither yes nor no"),
                                                  ("fanout", "0", "fanout '0' is not a whole number"),
                                                  ("engine", "spice", "engine 'spice' is neither solver nor ngspice"),
                                                  ("cell", "inv_4", "cell 'inv_4' is not inv_8")])
def test_a_garbled_row_of_any_engine_and_load_fails(tmp_path, column, text, reason):
    path = tmp_path / "inv_8.qcrit.csv"
    shutil.copy(TABLES / "inv_8.qcrit.csv", path)
    replace_line(path, "inv_8,Y_A0,Y,output,no,A=0,n,1.8,solver,2,", column, text)
    with pytest.raises(BadInput) as raised:
        critical.read_results(path, "ngspice", 4)
    message = str(raised.value)
    engine, fanout = {"engine": ("spice", "2"), "fanout": ("solver", "0")}.get(column, ("solver", "2"))
    assert message.startswith(f"{path}: row Y_A0 (engine {engine}, fanout {fanout})") and reason in message
    assert message.endswith(", line 8; efset qcrit inv_8 writes it")


def test_a_repeated_row_fails_naming_both_lines(tmp_path):
    path = tmp_path / "inv_8.qcrit.csv"
    lines = (TABLES / "inv_8.qcrit.csv").read_text().splitlines()
    row = next(line for line in lines if ",solver,4," in line)
    path.write_text("\n".join(lines + [row.replace(",yes,", ",yes,", 1)]) + "\n")
    with pytest.raises(BadInput, match=r"\(engine solver, fanout 4\) repeats the row of line 10, line 13;"):
        critical.read_results(path, "ngspice", 4)


@pytest.mark.parametrize("extra", [",", ""])
def test_a_row_with_a_field_too_many_or_too_few(tmp_path, extra):
    path = tmp_path / "inv_8.qcrit.csv"
    lines = (TABLES / "inv_8.qcrit.csv").read_text().splitlines()
    lines[4] = lines[4] + extra if extra else lines[4].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    count = len(critical.COLUMNS) + (1 if extra else -1)
    with pytest.raises(BadInput, match=f"line 5: {count} fields for {len(critical.COLUMNS)} columns"):
        critical.read_results(path)


@pytest.mark.parametrize("flips, qcrit, reason", [("yes", "", "records a flip and no qcrit_fc"),
                                                  ("no", "6.5000", "records no flip and a qcrit_fc of 6.5000")])
def test_a_row_at_odds_with_itself(tmp_path, flips, qcrit, reason):
    path = tmp_path / "inv_8.qcrit.csv"
    shutil.copy(TABLES / "inv_8.qcrit.csv", path)
    replace_line(path, "inv_8,Y_A0,Y,output,no,A=0,n,1.8,ngspice,4,", "flips", flips)
    replace_line(path, "inv_8,Y_A0,Y,output,no,A=0,n,1.8,ngspice,4,", "qcrit_fc", qcrit)
    with pytest.raises(BadInput, match=reason):
        critical.read_results(path, "solver", 1)


def test_written_table_ends_lines_in_line_feeds_and_reads_back(tmp_path, config):
    node = config.node_states("inv_8")[0]
    bisected = SimpleNamespace(qcrit=6.5e-15, lo=6.45e-15, flips=True, second=3e-15, collected=6.4e-15, crossing=2e-11,
                               delivered=6.5e-15)
    solved = SimpleNamespace(qcrit=float("nan"), low=100e-15, flips=False, second=float("nan"), collected=float("nan"),
                             crossing=float("nan"), delivered=25e-15)
    path = tmp_path / "inv_8.qcrit.csv"
    critical.write_qcrit(path, config, "inv_8", [(node, "ngspice", 4, 20e-15, bisected), (node, "solver", 1, None, solved)], "efset qcrit")
    assert b"\r" not in path.read_bytes()
    rows = critical.read_rows(path)
    assert rows[(node.key, "ngspice", 4)]["qcrit_fc"] == "6.5000" and rows[(node.key, "solver", 1)]["flips"] == "no"


# the same through the command line, once cli.py checks its inputs
@pytest.fixture
def in_tree(tree, monkeypatch, no_runs):
    monkeypatch.chdir(tree)
    return tree


def one_line(capsys, argv):
    assert cli.main(["--config", str(ROOT / "cells.toml"), *argv]) == 1
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and err.startswith("efset: ") and "Traceback" not in err, err
    return err.strip()


def test_command_qcrit_without_device_tables(capsys, in_tree):
    line = one_line(capsys, ["qcrit", "inv_8"])
    assert "build/tables/" in line and "run efset tables" in line


def test_command_plot_without_models(capsys, in_tree):
    line = one_line(capsys, ["plot", "nand3_1", "a_109_47_A1B1C0", "--out", "strike.png"])
    assert "build/models/nand3_1/a_109_47_A1B1C0.spice not found; run efset models nand3_1" in line


def test_command_report_out_under_a_file(capsys, in_tree):
    (in_tree / "taken").write_text("")
    line = one_line(capsys, ["report", "inv_8", "--out", "taken/report"])
    assert "--out taken/report" in line and "taken is a file" in line


# the key column
def test_a_table_without_the_key_column_fails_naming_its_header(tmp_path):
    path = tmp_path / "inv_8.qcrit.csv"
    shutil.copy(ROOT / "tests" / "cases" / "qcrit" / "older" / "inv_8.qcrit.csv", path)
    with pytest.raises(BadInput) as raised:
        critical.read_rows(path)
    message = str(raised.value)
    assert message.startswith(f"{path}, line 3: no key column") and message.endswith("efset qcrit inv_8 writes it")
    assert "\n" not in message


@pytest.mark.parametrize("start, key, reason", [
    ("inv_8,Y_A0,Y,output,no,A=0,n,1.8,solver,2,", "Y_A1", "key 'Y_A1' is not Y_A0, the key of net Y and state A=0"),
    ("inv_8,Y_A1,Y,output,no,A=1,p,0,ngspice,4,", "Y_A0", "key 'Y_A0' is not Y_A1, the key of net Y and state A=1"),
    ("inv_8,Y_A0,Y,output,no,A=0,n,1.8,ngspice,4,", "", "key '' is not Y_A0"),
    ("inv_8,Y_A0,Y,output,no,A=0,n,1.8,ngspice,4,", "Y_A=0", "key 'Y_A=0' is not Y_A0")])
def test_a_key_at_odds_with_its_net_and_state_fails_naming_the_row(tmp_path, start, key, reason):
    path = tmp_path / "inv_8.qcrit.csv"
    shutil.copy(TABLES / "inv_8.qcrit.csv", path)
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(start))
    replace_line(path, start, "key", key)
    with pytest.raises(BadInput) as raised:
        critical.read_rows(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: row ") and reason in message and f"line {number};" in message


def test_written_table_carries_the_key_of_efset_list(tmp_path, config):
    node = next(node for node in config.node_states("nand3_1") if node.key == "a_109_47_A1B1C0")
    bisected = SimpleNamespace(qcrit=6.5e-15, lo=6.45e-15, flips=True, second=3e-15, collected=6.4e-15, crossing=2e-11,
                               delivered=6.5e-15)
    path = tmp_path / "nand3_1.qcrit.csv"
    critical.write_qcrit(path, config, "nand3_1", [(node, "ngspice", 4, 20e-15, bisected)], "efset qcrit")
    row = critical.read_results(path)["a_109_47_A1B1C0"]
    assert row["key"] == "a_109_47_A1B1C0" and row["net"] == "a_109_47" and row["state"] == "A=1 B=1 C=0"


def test_a_table_of_one_node_state_reads_and_names_its_step(tmp_path, config):
    node = next(node for node in config.node_states("inv_8") if node.key == "Y_A0")
    bisected = SimpleNamespace(qcrit=6.5e-15, lo=6.45e-15, flips=True, second=3e-15, collected=6.4e-15, crossing=2e-11,
                               delivered=6.5e-15)
    path = critical.node_table(tmp_path, "inv_8", "Y_A0")
    assert path == tmp_path / "qcrit" / "inv_8.Y_A0.qcrit.csv"
    critical.write_qcrit(path, config, "inv_8", [(node, "ngspice", 4, 20e-15, bisected)], "efset qcrit inv_8 --node Y_A0")
    assert list(critical.read_rows(path)) == [("Y_A0", "ngspice", 4)]
    replace_line(path, "inv_8,Y_A0,", "cell", "inv_4")
    with pytest.raises(BadInput, match="cell 'inv_4' is not inv_8, line 4; efset qcrit inv_8 --node Y_A0 writes it"):
        critical.read_rows(path)


def test_qcrit_of_an_unknown_node_state_fails_before_any_run(config, tree, no_runs):
    message = fails(KeyError, "qcrit", config, ["inv_8"], tree, node="Y_A9")
    assert message == f"{config.path} has no node-state Y_A9 of inv_8"


def test_qcrit_of_one_node_state_where_build_qcrit_is_a_file(config, tree, no_runs):
    (tree / "build" / "qcrit").write_text("")
    message = fails(BadInput, "qcrit", config, ["inv_8"], tree, node="Y_A0")
    assert f"{tree / 'build' / 'qcrit'} is a file" in message
