import hashlib
from pathlib import Path

import pytest

from efset import cells, cli
from efset.qcrit import critical, moves
# the command-line tests' fixtures: run from the project root, and restore the interrupt handlers
from tests.test_cli import in_root, own_handlers  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]


def digests(folder):
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(Path(folder).iterdir()) if path.is_file()}


@pytest.mark.ngspice
def test_one_node_state_against_its_rows_of_results(capsys):
    config = cells.load()
    short, key = "inv_8", "Y_A0"
    before = digests("results")
    out = critical.node_table("build", short, key)
    out.unlink(missing_ok=True)

    assert cli.main(["qcrit", short, "--node", key]) == 0
    assert digests("results") == before
    assert f"written to {out}" in capsys.readouterr().out

    found = critical.read_rows(out)
    assert set(found) == {(key, "ngspice", cells.MODEL_LOAD)} | {(key, "solver", fanout) for fanout in config.loads}
    # results/ may still be of the format before the key column, which the reader of efset moves takes
    path = Path("results") / f"{short}.qcrit.csv"
    committed = moves.rows(path.read_text(), str(path))
    steps = {"qsat_fc": config.pulse["qsat_resolution_fc"], "qcrit_fc": config.pulse["qcrit_resolution_fc"],
             "qcrit_low_fc": config.pulse["qcrit_resolution_fc"]}
    for index, row in found.items():
        other = committed[index]
        assert row["flips"] == other["flips"], index
        for column, step in steps.items():
            if not other[column]:
                assert not row[column], (index, column)
                continue
            # both are printed to four places
            assert abs(float(row[column]) - float(other[column])) <= step + 1e-6, (index, column, row[column], other[column])
