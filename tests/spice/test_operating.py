from pathlib import Path
from types import SimpleNamespace

import pytest

from efset import cells
from efset.spice import operating
from efset.spice.runner import SpiceError

CONFIG = cells.load(Path(__file__).resolve().parents[2] / "cells.toml")


def test_a_voltage_missing_from_the_operating_point_names_the_net_and_state():
    # the output and the input of state 0 printed, nothing of state 1
    printed = SimpleNamespace(run=lambda name, deck: SimpleNamespace(text="c0__y = 1.8\nc0__a = 0\n"))
    with pytest.raises(SpiceError, match=r"^deck nodes_inv_8: no voltage printed for Y in state 1$"):
        operating.derive(CONFIG, "inv_8", printed)
