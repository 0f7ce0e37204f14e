import pytest

from efset import cells
from efset.qcrit import reference
from efset.spice import bench
from efset.strike import inject, strike
from efset.kit import Kit, KitError
from efset.spice.runner import Runner, require


@pytest.fixture(scope="module")
def config():
    return cells.load()


def test_no_pdk_root_is_a_one_line_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set") as caught:
        Kit("sky130_fd_sc_hd")
    assert "\n" not in str(caught.value)


def test_a_kit_folder_without_the_kit_fails(tmp_path):
    with pytest.raises(KitError, match="sky130A not found"):
        Kit("sky130_fd_sc_hd", tmp_path)


def test_an_unknown_library_fails():
    with pytest.raises(KitError, match="unknown cell library 'nokit'"):
        Kit("nokit")


@pytest.mark.ngspice
def test_the_fet_models_alone_give_what_the_whole_corner_gives(config, tmp_path):
    # a latch strike in ngspice twice: once with the combined library's tt section, once with its FET part alone
    node = next(node for node in config.node_states("dlxtp_1") if node.key == "a_560_47_D0GATE0S1")
    copy = strike.copies(config, "dlxtp_1", [node])[0]
    shape = inject.Shape.from_config(config.pulse)
    end = copy.t0 + 2e-9
    control = [".control", f"tran 1p {end + 10e-12:.6g} 0 1p", f"meas tran lo min v({copy.piece}) from={copy.t0:.6g} to={end:.6g}",
               f"meas tran qe find v({copy.output}) at={end:.6g}", f"meas tran dq find v({copy.prefix}__dq) at={end:.6g}",
               ".endc", ".end"]
    lines = copy.lines + reference.proposed_lines(copy, shape, "7f", 6.88e-15)
    fets = "\n".join(bench.header(config, "fet models alone") + lines + control) + "\n"
    whole = fets.replace("\n".join(config.kit.fet_models("tt")), f".lib {config.kit.models} tt")
    assert whole != fets
    found = {}
    for name, deck in (("fets", fets), ("whole", whole)):
        text = Runner(folder=tmp_path / name, cache=None, workers=1).run(name, deck).text
        found[name] = require(text, ["lo", "qe", "dq"], name)
    for key in ("lo", "qe", "dq"):
        assert found["fets"][key] == pytest.approx(found["whole"][key], rel=1e-9, abs=1e-12)
