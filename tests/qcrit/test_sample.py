import pytest

from efset import cells
from efset.qcrit import critical, sample
from efset.errors import BadInput


@pytest.mark.parametrize("committed, fresh", [(10.0, 10.1), (10.1, 10.0)])
def test_agreement_up_to_the_allowance_in_either_order(committed, fresh):
    assert sample.within(committed, fresh, 0.1)


@pytest.mark.parametrize("committed, fresh", [(10.0, 10.1001), (10.1001, 10.0)])
def test_disagreement_just_past_the_allowance(committed, fresh):
    assert not sample.within(committed, fresh, 0.1)


@pytest.mark.parametrize("committed, fresh", [(None, 5.0), (5.0, None)])
def test_a_missing_figure_agrees_only_with_a_missing_one(committed, fresh):
    assert not sample.within(committed, fresh, 0.1)
    assert sample.within(None, None, 0.1)


def test_sample_names_node_states_of_cells_toml():
    config = cells.load()
    for short, keys in config.sample.items():
        assert len(keys) == 2
        assert set(keys) <= {node.key for node in config.node_states(short)}


def test_results_with_other_columns_fail(tmp_path):
    path = tmp_path / "nand3_1.qcrit.csv"
    path.write_text("# header\ncell,net,state\nnand3_1,Y,A=0 B=1 C=1\n")
    with pytest.raises(ValueError, match="columns"):
        critical.read_results(path)
    with pytest.raises(FileNotFoundError):
        critical.read_results(tmp_path / "absent.csv")


def test_unknown_sample_key_fails(tmp_path):
    config = cells.load()
    with pytest.raises(KeyError, match="Y_A9"):
        sample.check(config, "inv_8", ["Y_A9"], runner=None)


def committed(tmp_path, flips, qcrit):
    """results/nand3_1.qcrit.csv under tmp_path with an ngspice row of four loads for each sample node-state."""
    config = cells.load()
    keys = config.sample["nand3_1"]
    rows = [",".join(critical.COLUMNS)]
    for node in config.node_states("nand3_1"):
        if node.key in keys:
            rows.append(",".join(["nand3_1", node.key, node.net, node.kind, "yes" if node.stack else "no", node.state, node.diffusion,
                                  f"{node.volts:g}", "ngspice", "4", "20.0000", qcrit, "", flips, "", "", "", ""]))
    (tmp_path / "nand3_1.qcrit.csv").write_text("# test\n" + "\n".join(rows) + "\n")
    return config, keys


@pytest.mark.parametrize("flips, qcrit, upper", [("no", "", 100.0), ("yes", "6.5000", 6.5)])
def test_upper_end_is_the_largest_charge_only_where_the_row_records_no_flip(tmp_path, flips, qcrit, upper):
    config, keys = committed(tmp_path, flips, qcrit)
    path = tmp_path / "nand3_1.qcrit.csv"
    row = critical.read_results(path)[keys[0]]
    assert sample.upper_end(path, keys[0], row, config.pulse["qmax_fc"]) == upper


@pytest.mark.parametrize("flips, qcrit, reason", [("yes", "", "records a flip and no qcrit_fc"),
                                                  ("no", "6.5000", "records no flip and a qcrit_fc of 6.5000"),
                                                  ("maybe", "", "flips 'maybe' is neither yes nor no"),
                                                  ("yes", "six", "qcrit_fc 'six' is not a number")])
def test_a_garbled_committed_upper_end_fails_naming_the_row(tmp_path, flips, qcrit, reason):
    config, keys = committed(tmp_path, flips, qcrit)
    # it fails before any deck is run: there is no runner
    with pytest.raises(BadInput) as raised:
        sample.check(config, "nand3_1", keys, runner=None, results=tmp_path)
    message = str(raised.value)
    assert f"nand3_1.qcrit.csv: row {keys[0]} (engine ngspice, fanout 4)" in message and reason in message


def test_a_committed_table_without_the_key_column_fails_before_any_run(tmp_path):
    config, keys = committed(tmp_path, "yes", "6.5000")
    path = tmp_path / "nand3_1.qcrit.csv"
    lines = path.read_text().splitlines()
    index = critical.COLUMNS.index("key")
    path.write_text("\n".join(line if line.startswith("#") else ",".join(field for k, field in enumerate(line.split(",")) if k != index)
                              for line in lines) + "\n")
    with pytest.raises(BadInput, match=f"{path}, line 2: no key column"):
        sample.check(config, "nand3_1", keys, runner=None, results=tmp_path)
