"""What a user meets on a bad command line or a bad input: one line naming the cell, node, file or setting at
fault, exit status 1, no traceback."""
import os
import signal
from pathlib import Path

import pytest

from efset import cli

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(autouse=True)
def own_handlers():
    # cli.main installs the interrupt handlers of a step, which must not outlive the test
    kept = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}
    yield
    for number, handler in kept.items():
        signal.signal(number, handler)


def fails(capsys, argv, *words):
    assert cli.main(argv) == 1
    err = capsys.readouterr().err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("efset: ") and "Traceback" not in err
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


@pytest.mark.parametrize("command", ["extract", "qcrit", "models", "tables", "sample", "prove", "fo4", "list"])
def test_cell_not_in_cells_toml(capsys, command):
    line = fails(capsys, [command, "nokit_cell"], "nokit_cell", "cells.toml")
    assert "efset nodes" not in line


def test_names_checked_before_any_work(capsys, monkeypatch):
    def no_work(*args, **kwargs):
        raise AssertionError("work started before every name was checked")

    monkeypatch.setattr(cli.stop, "process_pool", no_work)
    monkeypatch.setattr(cli, "ThreadPoolExecutor", no_work)
    for command in ("models", "qcrit"):
        fails(capsys, [command, "nand3_1", "nokit_cell"], "nokit_cell")


def test_unknown_node_state(capsys, tmp_path):
    fails(capsys, ["plot", "nand3_1", "nonode_A0", "--out", str(tmp_path / "x.png")], "nonode_A0", "nand3_1")
    fails(capsys, ["prove", "nand3_1", "--node", "nonode_A0"], "nonode_A0")
    assert not (tmp_path / "x.png").exists()


def test_garbled_and_missing_configuration(capsys, tmp_path):
    text = (ROOT / "cells.toml").read_text()
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("[pulse]", "[pulse", 1))
    fails(capsys, ["--config", str(garbled), "extract"], str(garbled))

    wrong = tmp_path / "wrong.toml"
    wrong.write_text(text.replace("vdd = 1.8", 'vdd = "high"', 1))
    line = fails(capsys, ["--config", str(wrong), "extract"], str(wrong), "vdd", "high")
    assert line.count(str(wrong)) == 1

    fails(capsys, ["--config", str(tmp_path / "absent.toml"), "extract"], "absent.toml", "not found")


def test_kit_root_unset_or_empty(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(capsys, ["extract", "nand3_1"], "PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(capsys, ["extract", "nand3_1"], str(tmp_path))


def test_wrong_kit_named_in_configuration(capsys, tmp_path):
    text = (ROOT / "cells.toml").read_text()
    other = tmp_path / "other.toml"
    other.write_text(text.replace('library = "sky130_fd_sc_hd"', 'library = "nokit"', 1))
    fails(capsys, ["--config", str(other), "extract"], "nokit")


def test_rail_without_its_inputs(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    fails(capsys, ["rail", "nand3_1"], "SIGNOFF_HEADER", "--header")


@pytest.mark.parametrize("workers", ["0", "-3"])
def test_workers_below_one_refused_before_any_work(capsys, monkeypatch, workers):
    def no_work(*args, **kwargs):
        raise AssertionError("work started with a worker count below one")

    monkeypatch.setattr(cli.layout, "extract_all", no_work)
    fails(capsys, ["--workers", workers, "extract"], "--workers", workers)


def test_list_spells_out_a_key(capsys):
    assert cli.main(["list", "inv_8"]) == 0
    out = capsys.readouterr().out
    assert "Y_A1" in out and "A=1" in out


def test_list_into_a_closed_pipe_prints_no_traceback():
    import subprocess
    import sys
    # the reading end is closed before efset starts, so its first write meets a broken pipe
    reading, writing = os.pipe()
    os.close(reading)
    try:
        done = subprocess.run([sys.executable, "-m", "efset", "list"], cwd=ROOT, stdout=writing, stderr=subprocess.PIPE, timeout=120)
    finally:
        os.close(writing)
    assert done.returncode == 141
    assert b"Traceback" not in done.stderr and b"Exception ignored" not in done.stderr


# efset qcrit --node
def test_qcrit_of_an_unknown_node_state(capsys, monkeypatch):
    def no_work(*args, **kwargs):
        raise AssertionError("work started for an unknown node-state")

    monkeypatch.setattr(cli.critical, "build", no_work)
    line = fails(capsys, ["qcrit", "inv_8", "--node", "Y_A9"], "cells.toml", "inv_8", "Y_A9")
    assert line == "efset: cells.toml has no node-state Y_A9 of inv_8"


@pytest.mark.parametrize("names", [[], ["inv_8", "nand3_1"]])
def test_qcrit_of_one_node_state_takes_one_cell(capsys, names):
    fails(capsys, ["qcrit", *names, "--node", "Y_A0"], "--node Y_A0", "one cell")


# the last line of each step
def proof_line(written=True, ok=True, key="Y_A0", fanout=1):
    from efset.qcrit import proof
    # a miss is 2 fC off a 10 fC critical charge, past the larger of 5% and the floor
    return proof.Line("inv_8", key, fanout, "qcrit_fc", float("nan"), 10.0 if ok else 12.0, 10.0, written)


def test_proof_line_with_no_miss():
    line, status = cli.proof_summary([proof_line(), proof_line(fanout=2)], "build/proof/proof.csv")
    assert status == 0
    assert line == "proof passed: 2 figures within their bounds, none past them, none left out (build/proof/proof.csv)"


def test_proof_line_with_a_left_out_miss_names_it():
    lines = [proof_line(), proof_line(written=False, ok=False, fanout=2), proof_line(written=False, fanout=4)]
    assert [item.ok for item in lines] == [True, False, True]
    line, status = cli.proof_summary(lines, "build/proof/proof.csv")
    assert status == 0
    assert line.startswith("proof passed: 1 figures within their bounds, none past them, 2 left out (1 of them past their bounds)")


def test_proof_line_with_a_written_miss_fails():
    lines = [proof_line(), proof_line(ok=False, key="Y_A1", fanout=2), proof_line(written=False, ok=False, fanout=4)]
    line, status = cli.proof_summary(lines, "build/proof/proof.csv")
    assert status == 1
    assert line.startswith("proof failed: 1 figures past their bounds, 1 within them, 1 left out (1 of them past their bounds);"
                           " the first inv_8 Y_A1 with 2 loads")


def test_proof_line_of_nothing_proved_fails():
    assert cli.proof_summary([], "build/proof/proof.csv") == ("proof failed: no node-state was proved", 1)


def sample_rows(*oks):
    return [("Y_A0" if k % 2 else "Y_A1", "qcrit_fc", 10.0, 10.0, 0.1, ok) for k, ok in enumerate(oks)]


def test_sample_line_with_no_miss():
    line, status = cli.sample_summary([sample_rows(True, True, True), sample_rows(True)])
    assert status == 0
    assert line == "sample passed: 4 figures of 3 node-states agree with results/, none differ by more than allowed, none left out"


@pytest.mark.parametrize("oks", [(False, True, True), (True, True, False)])
def test_sample_line_with_a_miss_fails(oks):
    line, status = cli.sample_summary([sample_rows(*oks)])
    assert status == 1
    assert line == ("sample failed: 1 of 3 figures of 2 node-states differ from results/ by more than allowed, 2 agree, none"
                    " left out; rerun make run")


def test_sample_line_of_nothing_compared_fails():
    assert cli.sample_summary([[], []])[1] == 1


SUBCOMMANDS = ("extract", "nodes", "qcrit", "models", "list", "sample", "delivered", "tables", "plot", "prove", "benchmark",
               "report", "rail", "fo4", "kitmedian", "moves")


@pytest.mark.parametrize("name", SUBCOMMANDS)
def test_every_subcommand_help_opens_with_its_description(capsys, name):
    with pytest.raises(SystemExit) as done:
        cli.main([name, "--help"])
    assert done.value.code == 0
    text = capsys.readouterr().out
    description = text.split("\n\n")[1]
    assert description.strip().endswith(".") and len(description.split()) >= 4, text
    # every option but --help says what it does, and a default where it has one
    for line in text.split("options:")[1].splitlines():
        if line.strip().startswith("--") and len(line.split()) < 3:
            raise AssertionError(f"{name}: option without help: {line}")
