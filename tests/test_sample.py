import pytest

from efset import cells, models, sample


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
        models.read_results(path)
    with pytest.raises(FileNotFoundError):
        models.read_results(tmp_path / "absent.csv")


def test_unknown_sample_key_fails(tmp_path):
    config = cells.load()
    with pytest.raises(KeyError, match="Y_A9"):
        sample.check(config, "inv_8", ["Y_A9"], runner=None)
