from types import SimpleNamespace

import pytest

from efset.qcrit import reference
from efset.spice.runner import Runner, require

FC = 1e-15


def trial(tmp_path, thresholds, starts, lower_check, qmax=100 * FC, resolution=0.05 * FC):
    """Bisection of the control loop on plain sources, where copy k flips at thresholds[k]."""
    copies = [SimpleNamespace(prefix=f"c{k}") for k in range(len(thresholds))]
    lines = ["* bisection on sources"] + [f"V{copy.prefix}_q {copy.prefix}_q 0 0\nR{copy.prefix} {copy.prefix}_q 0 1k" for copy in copies]

    def test(copy):
        limit = thresholds[int(copy.prefix[1:])]
        return [f"let t_{copy.prefix} = v({copy.prefix}_q) ge {limit:.6g}"]

    control = reference.search(copies, "op", test, {copy.prefix: start for copy, start in zip(copies, starts)}, qmax,
                               resolution, lower_check)
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("search", deck).text
    names = [f"{kind}_{copy.prefix}" for copy in copies for kind in ("lo", "hi", "t")]
    return require(text, names, "search")


@pytest.mark.ngspice
@pytest.mark.parametrize("thresholds", [(7.3 * FC, 61.2 * FC, 0.4 * FC), (0.4 * FC, 61.2 * FC, 7.3 * FC)])
def test_bisection_brackets_each_copy(tmp_path, thresholds):
    found = trial(tmp_path, thresholds, [2 * FC] * 3, True)
    for k, limit in enumerate(thresholds):
        lo, hi = found[f"lo_c{k}"], found[f"hi_c{k}"]
        assert lo < limit <= hi
        assert hi - lo <= 0.05 * FC
        assert found[f"t_c{k}"] == 1


@pytest.mark.ngspice
def test_copy_that_never_flips_stays_at_the_top(tmp_path):
    found = trial(tmp_path, (150 * FC, 3.0 * FC), [2 * FC] * 2, True)
    assert found["t_c0"] == 0
    assert found["lo_c0"] == found["hi_c0"] == pytest.approx(100 * FC)
    assert found["lo_c1"] < 3.0 * FC <= found["hi_c1"]


@pytest.mark.ngspice
def test_threshold_just_past_the_top(tmp_path):
    found = trial(tmp_path, (100.01 * FC,), [2 * FC], False)
    assert found["t_c0"] == 0


@pytest.mark.ngspice
def test_threshold_at_the_top_is_found(tmp_path):
    found = trial(tmp_path, (99.99 * FC,), [2 * FC], False)
    assert found["t_c0"] == 1
    assert found["hi_c0"] - found["lo_c0"] <= 0.05 * FC
