import pytest

from efset import cells
from efset.qcrit import critical, rail
from efset.strike import pulse
from efset.cells import NodeState
from efset.spice.runner import SpiceError


def node(kind, net="Y"):
    return NodeState("nand3_1", net, kind, False, "A=0 B=1 C=1", "n", 1.8, 1.8)


def row(kind, node_kind, low, high, delivered=25.0, output_end=1.8):
    return dict(kind=kind, node=node(node_kind), low=low, high=high, delivered=delivered, output_end=output_end)


@pytest.fixture(scope="module")
def config():
    return cells.load()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_low_and_high_in_either_order(config, order):
    rows = [row("proposed", "output", -0.01, 1.80), row("proposed", "output", -0.03, 1.84)][::order]
    found = rail.figures(config, "nand3_1", rows)
    assert found["output_low_v"] == -0.03
    assert found["output_high_v"] == 1.84


def test_classes_and_models_kept_apart(config):
    rows = [row("proposed", "output", -0.01, 1.8), row("proposed", "internal", -0.02, 1.7),
            row("messenger", "output", -0.9, 1.8), row("black", "internal", -0.7, 1.8)]
    found = rail.figures(config, "nand3_1", rows)
    assert found["output_low_v"] == -0.01
    assert found["internal_low_v"] == -0.02
    assert found["messenger_output_low_v"] == -0.9
    assert found["black_internal_low_v"] == -0.7
    assert "storage_low_v" not in found


@pytest.mark.parametrize("order", [1, -1])
def test_charge_error_is_the_worst_of_the_proposed_model(config, order):
    rows = [row("proposed", "output", 0, 1.8, 25.05), row("proposed", "internal", 0, 1.8, 24.8),
            row("messenger", "output", 0, 1.8, 10.0)][::order]
    found = rail.figures(config, "nand3_1", rows)
    assert found["charge_error_pct"] == pytest.approx(0.8)


def test_charge_error_just_past_the_row(config):
    found = rail.figures(config, "nand3_1", [row("proposed", "output", 0, 1.8, 25.0 * 1.00501)])
    assert found["charge_error_pct"] > 0.5


class Copy:
    prefix = "c0"
    pieces = ["c0_y", "c0_y_t1"]
    node = node("output")


def test_playback_with_a_missing_measure_fails():
    text = "lo_c0_0 = -1.0e-02\nhi_c0_0 = 1.8\nlo_c0_1 = -2.0e-02\ndq_c0 = 25\nqe_c0 = 1.8\n"
    with pytest.raises(SpiceError, match="hi_c0_1"):
        pulse.read_playback(text, [("messenger", Copy())], "rail_test")


def test_playback_takes_the_worst_piece():
    text = "lo_c0_0 = -1.0e-02\nhi_c0_0 = 1.8\nlo_c0_1 = -2.0e-02\nhi_c0_1 = 1.81\ndq_c0 = 25\nqe_c0 = 1.8\n"
    found = pulse.read_playback(text, [("messenger", Copy())], "rail_test")[0]
    assert found["low"] == -0.02 and found["high"] == 1.81


def test_proposed_playback_without_its_reverse_timer_fails():
    text = "lo_c0_0 = 0\nhi_c0_0 = 1.8\nlo_c0_1 = 0\nhi_c0_1 = 1.8\ndq_c0 = 25\nqe_c0 = 1.8\n"
    with pytest.raises(SpiceError, match="rv_c0"):
        pulse.read_playback(text, [("proposed", Copy())], "rail_test")


@pytest.mark.parametrize("timer, shut", [(4.99, False), (5.0, True)])
def test_hold_shut_once_the_timer_reaches_the_limit(timer, shut):
    # the timer counts in units of 10 ps, so 5.0 stands for the 50 ps limit
    text = f"lo_c0_0 = 0\nhi_c0_0 = 1.8\nlo_c0_1 = 0\nhi_c0_1 = 1.8\ndq_c0 = 25\nqe_c0 = 1.8\nrv_c0 = {timer}\n"
    found = pulse.read_playback(text, [("proposed", Copy())], "rail_test", reverse_limit=50e-12)[0]
    assert found["shut"] is shut


def latch_row(delivered, output_end):
    found = row("proposed", "storage", 0.0, 1.8, delivered, output_end)
    found["node"] = NodeState("dlxtp_1", "a_560_47", "storage", False, "D=0 GATE=0 stored=1", "n", 1.8, 1.8)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_a_flipped_latch_strike_is_reported_apart(config, order):
    rows = [latch_row(6.0, 0.0), latch_row(24.99, 1.79)][::order]
    found = rail.figures(config, "dlxtp_1", rows)
    assert found["undelivered_fc"] == pytest.approx(19.0)
    assert found["flipped_strikes"] == 1
    assert found["charge_error_pct"] == pytest.approx(0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_below_the_bracket_counts_in_the_charge_row(config, order):
    rows = [latch_row(6.0, 0.0), latch_row(24.99, 1.79)]
    below = [dict(latch_row(8.0 * 1.003, 1.8), charge=8.0), dict(latch_row(6.0 * 0.999, 1.8), charge=6.0)][::order]
    found = rail.figures(config, "dlxtp_1", rows, below)
    assert found["charge_error_pct"] == pytest.approx(0.3)
    assert found["storage_below_error_pct"] == pytest.approx(0.3)
    # the charges below the bracket are not strikes at the playback charge and leave the rail figures alone
    assert found["flipped_strikes"] == 1


def test_charge_below_the_bracket_just_past_the_row(config):
    below = [dict(latch_row(8.0 * 1.00501, 1.8), charge=8.0)]
    found = rail.figures(config, "dlxtp_1", [latch_row(25.0, 1.8)], below)
    assert found["charge_error_pct"] > 0.5


def test_only_flipped_strikes_leave_no_charge_row(config):
    found = rail.figures(config, "dlxtp_1", [latch_row(6.0, 0.0)])
    assert "charge_error_pct" not in found


def test_below_charges_of_flipping_storage_nodes_only(config, tmp_path):
    head = "# test\n" + ",".join(critical.COLUMNS) + "\n"
    rows = []
    for node in config.node_states("dlxtp_1"):
        flips = "yes" if node.net == "a_560_47" else "no"
        rows.append(["dlxtp_1", node.key, node.net, node.kind, "no", node.state, node.diffusion, f"{node.volts:g}", "ngspice", "4", "1",
                     "8.5" if flips == "yes" else "",
                     "8.45" if flips == "yes" else "100", flips, "", "", "", "25"])
    (tmp_path / "dlxtp_1.qcrit.csv").write_text(head + "\n".join(",".join(row) for row in rows) + "\n")
    charges = rail.below_charges(config, "dlxtp_1", tmp_path)
    expected = {node.key for node in config.node_states("dlxtp_1") if node.net == "a_560_47" and node.kind == "storage"}
    assert set(charges) == expected and expected
    assert set(charges.values()) == {8.45}


def test_below_charges_with_a_missing_row_fail(config, tmp_path):
    (tmp_path / "dlxtp_1.qcrit.csv").write_text("# test\n" + ",".join(critical.COLUMNS) + "\n")
    with pytest.raises(rail.RailError, match="no row for a_560_47"):
        rail.below_charges(config, "dlxtp_1", tmp_path)


def test_output_just_short_of_half_the_swing_is_not_a_flip(config):
    found = rail.figures(config, "dlxtp_1", [latch_row(25.0, 1.8 - 0.899)])
    assert "undelivered_fc" not in found
