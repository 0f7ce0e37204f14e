import re
from pathlib import Path

import numpy as np
import pytest

from efset import cells
from efset.solver import circuit
from efset.tables import tables
from efset.spice.runner import Runner

TABLES = Path("build/tables")


@pytest.fixture(scope="module")
def config():
    return cells.load()


def test_eight_channel_geometries_from_the_netlist_reader(config):
    channels, junctions = circuit.geometries(config, config.default)
    assert len(channels) == 8
    assert {channel.model for channel in channels} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                                                       "sky130_fd_pr__pfet_01v8_hvt"}
    assert all(junction.channel in channels for junction in junctions)


def test_knots_span_the_axes_and_are_closer_under_forward_bias(config):
    source, gate, drain = tables.knots(config)
    assert source[0] == pytest.approx(-1.2) and source[-1] == pytest.approx(config.vdd + 1.2)
    assert gate[0] == pytest.approx(-1.2) and gate[-1] == pytest.approx(config.vdd + 1.2)
    assert np.diff(source).min() == pytest.approx(tables.FORWARD_STEP)
    assert np.diff(gate).max() == pytest.approx(tables.STEP)
    assert np.array_equal(source, drain)


def test_playback_points_lie_between_knots_and_in_every_last_interval(config):
    points = tables.playback_points(config)
    axes = tables.knots(config)
    for dimension, axis in enumerate(axes):
        middles = (axis[1:] + axis[:-1]) / 2
        assert np.all(np.min(np.abs(points[:, dimension, None] - middles[None, :]), axis=1) < 1e-9)
        assert np.any(np.isclose(points[:, dimension], middles[-1]))
    assert np.array_equal(points, tables.playback_points(config))


def test_failures_just_past_the_limit():
    limit = tables.LIMIT
    channel = {"nfet": {"id": (limit * 0.999, []), "qg": (limit * 1.001, [])}}
    junction = {"nfet_a1": (limit * 0.5, limit)}
    failed = tables.failures(channel, junction)
    assert len(failed) == 2
    assert any("nfet qg" in line for line in failed) and any("nfet_a1 charge" in line for line in failed)
    assert tables.failures({"nfet": {"id": (limit * 0.999, [])}}, {"j": (0.0, 0.0)}) == []
    assert tables.failures({"nfet": {"load": (float("inf"), "missing")}}, {}) != []


def test_a_missing_table_fails_to_load(config, tmp_path):
    channel = tables.Channel("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    with pytest.raises(tables.TableError, match="no channel table"):
        tables.load(channel, tmp_path)


@pytest.mark.ngspice
def test_a_grid_point_against_the_operating_point_dump(config, tmp_path):
    # one knot of the nfet table against the values ngspice lists in 'show all' at the same bias, to their 6 digits
    channel = tables.Channel("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    table = tables.load(channel, TABLES)
    source, gate, drain = 0.0, config.vdd, 1.0
    deck = "\n".join(tables.header(config, "operating point dump") + [
        f"vd d 0 {drain}", f"vg g 0 {gate}", f"vs s 0 {source}", "vb b 0 0",
        f"x1 d g s b {channel.model} w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0",
        ".control", "op", "show all", ".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("dump", deck).text
    dump = {}
    for name in ("qg", "qd", "qs", "qb", "id"):
        match = re.search(rf"^\s+{name}\s+(\S+)\s*$", text, re.M)
        assert match, f"{name} missing from the dump"
        dump[name] = float(match[1])
    found, _ = table.evaluate(np.array([[source, gate, drain]]))
    for name in ("qg", "qd", "qs", "qb"):
        assert found[0, table.quantity(name)] == pytest.approx(dump[name], rel=1e-5)
    # the dump lists the drain current; with the gate and body currents this small the source takes the rest
    assert found[0, table.quantity("id")] == pytest.approx(dump["id"], rel=1e-5)
    assert found[0, table.quantity("is")] == pytest.approx(-dump["id"], rel=1e-4)


@pytest.mark.ngspice
def test_pfet_axes_point_toward_the_body(config):
    channel = tables.Channel("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
    table = tables.load(channel, TABLES)
    found, _ = table.evaluate(np.array([[0.0, config.vdd, config.vdd], [0.0, 0.0, config.vdd]]))
    on, off = found[:, table.quantity("id")]
    # gate and drain 1.8 V below the body: the pfet conducts out of its drain
    assert on < -100e-6
    assert abs(off) < 1e-3 * abs(on)


# the last line of efset tables
def reports(*errors):
    """A channel report of one table with the given worst errors, and a junction report of one junction."""
    channel = {"nfet_01v8_w1_l0.15": {quantity: (error, [0.0, 1.8, 1.8]) for quantity, error in zip(tables.QUANTITIES, errors)}}
    return channel, {"nfet_01v8_w1_l0.15_a1_p4": (0.01, 0.02)}


def test_last_line_with_every_figure_under_the_limit():
    line, status = tables.summary(*reports(0.1, 0.19, 0.0, 0.05, 0.05, 0.05))
    assert status == 0
    assert line == ("playback passed: 8 figures under 0.2%, none at or over it, none left out (6 figures of 1 channel tables,"
                    " 2 of 1 junction tables)")


@pytest.mark.parametrize("errors", [(0.2, 0.1, 0.0, 0.0, 0.0, 0.0), (0.1, 0.0, 0.0, 0.0, 0.0, 0.21)])
def test_last_line_with_a_figure_at_or_over_the_limit(errors):
    line, status = tables.summary(*reports(*errors))
    assert status == 1
    assert line.startswith("playback failed: 1 figures at or over 0.2% of the on-current or on-state charge, 7 under it,"
                           " none left out")


def test_last_line_with_a_table_that_did_not_load():
    channel, junction = reports(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    channel["pfet_01v8_hvt_w1_l0.15"] = {"load": (float("inf"), "no channel table")}
    line, status = tables.summary(channel, junction)
    assert status == 1 and line.startswith("playback failed: 1 figures at or over 0.2%")


def test_last_line_with_nothing_played_back():
    assert tables.summary({}, {}) == ("playback failed: no table was played back", 1)
