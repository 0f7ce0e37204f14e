import itertools
import re

import numpy as np
import pytest

from efset.tables.interp import OutOfTable, Table, curve

SMALL = ((-0.4, 1.8, 9), (0.0, 1.8, 11), (-1.0, 1.8, 13))
# fine enough for 1e-4 relative error near the corners, where the end slopes are one-sided
FINE = ((-1.2, 3.0, 33), (0.2, 1.8, 37), (-1.0, 1.8, 41))


def smooth(s, g, d):
    return np.exp(0.3 * s) * np.sin(1.1 * g + 0.2) * (1 + d ** 3 / 5)


def charge(s, g, d):
    return (1.5 + 0.2 * s) * np.log(2 + g + d * d)


def exact(points):
    s, g, d = np.asarray(points, dtype=float).T
    return np.stack([smooth(s, g, d), charge(s, g, d)], axis=1)


def knots(grid):
    return [np.linspace(low, high, count) for low, high, count in grid]


def build(grid, functions, device="sky130_fd_pr__nfet_01v8"):
    axes = knots(grid)
    mesh = np.meshgrid(*axes, indexing="ij")
    values = np.stack([function(*mesh) for function in functions])
    step = [axis[1] - axis[0] for axis in axes]
    return Table.uniform(values, [axis[0] for axis in axes], step, [function.__name__ for function in functions], device)


@pytest.fixture(scope="module")
def small():
    return build(SMALL, (smooth, charge))


@pytest.fixture(scope="module")
def fine():
    return build(FINE, (smooth, charge))


def test_triquadratic_is_reproduced_exactly():
    rng = np.random.default_rng(7)
    coefficients = rng.normal(size=(3, 3, 3))

    def quadratic(s, g, d):
        return sum(coefficients[i, j, k] * s ** i * g ** j * d ** k for i, j, k in itertools.product(range(3), repeat=3))

    def slopes(s, g, d):
        total = np.zeros((len(s), 3))
        for i, j, k in itertools.product(range(3), repeat=3):
            c = coefficients[i, j, k]
            total[:, 0] += c * i * s ** max(i - 1, 0) * g ** j * d ** k
            total[:, 1] += c * j * s ** i * g ** max(j - 1, 0) * d ** k
            total[:, 2] += c * k * s ** i * g ** j * d ** max(k - 1, 0)
        return total

    table = build(SMALL, (quadratic,))
    low = np.array([low for low, _, _ in SMALL])
    high = np.array([high for _, high, _ in SMALL])
    points = rng.uniform(low, high, size=(500, 3))
    values, gradient = table.evaluate(points)
    s, g, d = points.T
    assert values[:, 0] == pytest.approx(quadratic(s, g, d), rel=1e-11, abs=1e-11)
    assert np.allclose(gradient[:, 0], slopes(s, g, d), rtol=1e-10, atol=1e-10)


def test_off_grid_in_one_axis_at_a_time(fine):
    axes = knots(FINE)
    on = [axis[[3, 17, 29]] for axis in axes]
    for axis in range(3):
        middles = (axes[axis][:-1] + axes[axis][1:]) / 2
        for x in middles[::3]:
            points = np.array(list(itertools.product(*on)))
            points[:, axis] = x
            values, _ = fine.evaluate(points)
            assert np.allclose(values, exact(points), rtol=1e-4, atol=0)


def test_off_grid_in_all_axes(fine):
    rng = np.random.default_rng(11)
    low = np.array([low for low, _, _ in FINE])
    high = np.array([high for _, high, _ in FINE])
    points = rng.uniform(low, high, size=(5000, 3))
    values, _ = fine.evaluate(points)
    error = np.abs(values / exact(points) - 1)
    assert error.max() < 1e-4


def test_last_interval_of_each_axis(fine):
    axes = knots(FINE)
    inside = np.array([axis[len(axis) // 2] + 0.37 * (axis[1] - axis[0]) for axis in axes])
    for axis in range(3):
        for fraction in (0.1, 0.5, 0.93):
            point = inside.copy()
            point[axis] = axes[axis][-2] + fraction * (axes[axis][-1] - axes[axis][-2])
            values, _ = fine.evaluate(point[None])
            assert np.allclose(values, exact(point[None]), rtol=1e-4, atol=0)
    corner = np.array([axis[-2] + 0.6 * (axis[-1] - axis[-2]) for axis in axes])
    values, _ = fine.evaluate(corner[None])
    assert np.allclose(values, exact(corner[None]), rtol=1e-4, atol=0)


def test_first_and_last_knots_give_the_table_values(small):
    axes = knots(SMALL)
    for i, j, k in itertools.product((0, 1, -2, -1), repeat=3):
        point = np.array([[axes[0][i], axes[1][j], axes[2][k]]])
        values, _ = small.evaluate(point)
        assert values[0] == pytest.approx(small.values[:, i, j, k], rel=1e-12, abs=1e-13)


@pytest.mark.parametrize("point", [(0.31, 0.77, 0.52), (1.73, 0.05, -0.91), (-0.33, 1.76, 1.71), (1.79, 1.79, 1.79)])
def test_derivatives_match_finite_differences(small, point):
    point = np.array(point)
    _, gradient = small.evaluate(point[None])
    delta = 1e-6
    for axis in range(3):
        shift = np.zeros(3)
        shift[axis] = delta
        above, _ = small.evaluate((point + shift)[None])
        below, _ = small.evaluate((point - shift)[None])
        assert gradient[0, :, axis] == pytest.approx((above[0] - below[0]) / (2 * delta), rel=1e-6, abs=1e-7)


def test_values_and_slopes_are_continuous_across_cell_faces(small):
    axes = knots(SMALL)
    base = np.array([0.43, 0.95, 0.21])
    for axis in range(3):
        for face in axes[axis][1:-1]:
            sides = np.array([base, base])
            sides[:, axis] = face + np.array([-1e-12, 1e-12])
            values, gradient = small.evaluate(sides)
            assert values[0] == pytest.approx(values[1], rel=1e-10)
            assert gradient[0] == pytest.approx(gradient[1], rel=1e-8, abs=1e-9)


@pytest.mark.parametrize("axis", range(3))
@pytest.mark.parametrize("end", ["first", "last"])
def test_point_just_outside_raises(small, axis, end):
    axes = knots(SMALL)
    point = np.array([0.5, 0.5, 0.5])
    point[axis] = axes[axis][0] - 1e-6 if end == "first" else axes[axis][-1] + 1e-6
    points = np.array([[0.1, 0.2, 0.3], point, [0.2, 0.3, 0.4]])
    with pytest.raises(OutOfTable) as raised:
        small.evaluate(points)
    message = str(raised.value)
    assert "sky130_fd_pr__nfet_01v8" in message
    assert "(" + ", ".join(f"{x:.9g}" for x in point) + ") V" in message
    assert re.search(rf"outside the table on {'sgd'[axis]};", message)
    assert "range s [-0.4, 1.8], g [0, 1.8], d [-1, 1.8] V" in message


def test_points_within_the_tolerance_of_the_ends_are_accepted(small):
    axes = knots(SMALL)
    values, _ = small.evaluate(np.array([[axis[-1] + 1e-10 for axis in axes], [axis[0] - 1e-10 for axis in axes]]))
    assert values[0] == pytest.approx(small.values[:, -1, -1, -1], rel=1e-9)
    assert values[1] == pytest.approx(small.values[:, 0, 0, 0], rel=1e-9)


def test_nan_point_raises(small):
    with pytest.raises(OutOfTable, match="nan"):
        small.evaluate(np.array([[0.5, np.nan, 0.5]]))


def test_quantity_index(small):
    assert small.quantity("charge") == 1
    with pytest.raises(KeyError, match="current"):
        small.quantity("current")


def test_save_and_load_round_trip(small, tmp_path):
    path = tmp_path / "nfet.table"
    small.save(path)
    loaded = Table.load(path)
    assert np.array_equal(loaded.values, small.values)
    for got, expected in zip(loaded.knots, small.knots):
        assert np.array_equal(got, expected)
    assert loaded.names == small.names
    assert loaded.device == small.device
    points = np.array([[0.3, 1.1, -0.2], [1.7, 0.4, 1.75]])
    for got, expected in zip(loaded.evaluate(points), small.evaluate(points)):
        assert np.array_equal(got, expected)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.npz"):
        Table.load(tmp_path / "absent.npz")


def test_load_of_a_file_without_drain_knots_fails(small, tmp_path):
    path = tmp_path / "partial.npz"
    np.savez(path, values=small.values, source=small.knots[0], gate=small.knots[1], names=np.array(small.names),
             device=np.array("nfet"))
    with pytest.raises(ValueError, match="lacks drain"):
        Table.load(path)


def test_constructor_rejects_a_bad_table(small):
    values, origin, names = small.values, small.origin, small.names
    step = [axis[1] - axis[0] for axis in small.knots]
    with pytest.raises(ValueError, match="at least 4"):
        Table.uniform(values[:, :, :3, :], origin, step, names, "nfet")
    broken = values.copy()
    broken[1, 4, 5, 6] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        Table.uniform(broken, origin, step, names, "nfet")
    broken[1, 4, 5, 6] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        Table.uniform(broken, origin, step, names, "nfet")
    with pytest.raises(ValueError, match="finite and positive"):
        Table.uniform(values, origin, [step[0], 0.0, step[2]], names, "nfet")
    with pytest.raises(ValueError, match="finite and positive"):
        Table.uniform(values, origin, [step[0], step[1], -step[2]], names, "nfet")
    with pytest.raises(ValueError, match="quantities"):
        Table.uniform(values, origin, step, names[:1], "nfet")
    with pytest.raises(ValueError, match="expected|3 entries"):
        Table.uniform(values[0], origin, step, names[:1], "nfet")


def test_uneven_knots_keep_quadratics_exact():
    knots = (np.concatenate((np.arange(-1.2, -0.5, 0.02), np.arange(-0.5, 1.01, 0.1))),
             np.array([0.0, 0.3, 0.4, 0.9, 1.0, 1.6]), np.array([-0.2, 0.1, 0.15, 0.5, 1.3]))
    s, g, d = np.meshgrid(*knots, indexing="ij")
    quadratic = lambda s, g, d: 1.0 + 0.5 * s - 0.3 * g * g + 0.7 * s * d + 0.2 * d * d * s * s - g * d
    table = Table([quadratic(s, g, d)], knots, ["q"], "nfet")
    random = np.random.default_rng(3)
    points = np.column_stack([random.uniform(axis[0], axis[-1], 200) for axis in knots])
    found, gradient = table.evaluate(points)
    assert np.allclose(found[:, 0], quadratic(*points.T), rtol=0, atol=1e-12)
    step = 1e-6
    for axis in range(3):
        shift = np.zeros(3)
        shift[axis] = step
        inner = np.clip(points, [k[0] + step for k in knots], [k[-1] - step for k in knots])
        slope = (table.evaluate(inner + shift)[0] - table.evaluate(inner - shift)[0]) / (2 * step)
        assert np.allclose(table.evaluate(inner)[1][:, 0, axis], slope[:, 0], atol=1e-5)


def test_falling_knots_are_rejected():
    with pytest.raises(ValueError, match="rising"):
        Table(np.zeros((1, 4, 4, 4)), (np.arange(4.0), np.array([0.0, 2.0, 1.0, 3.0]), np.arange(4.0)), ["q"], "nfet")


def test_junction_curve_off_the_knots_and_in_the_last_interval():
    knots = np.concatenate((np.arange(-1.2, -0.5, 0.02), np.arange(-0.5, 3.0001, 0.05)))
    quadratic = lambda v: 0.3 - 1.7 * v + 0.45 * v * v
    points = np.array([-1.19, -0.51, 0.0125, 1.337, knots[-1] - 0.01, knots[-1]])
    values, slopes = curve(knots, quadratic(knots), points, "junction")
    assert np.allclose(values, quadratic(points), atol=1e-12)
    assert np.allclose(slopes, -1.7 + 0.9 * points, atol=1e-9)
    smooth = np.exp(knots / 0.4)
    values, _ = curve(knots, smooth, points[:5], "junction")
    assert np.allclose(values, np.exp(points[:5] / 0.4), rtol=2e-4)
    with pytest.raises(OutOfTable, match="junction"):
        curve(knots, smooth, [knots[-1] + 1e-6], "junction")
    with pytest.raises(OutOfTable):
        curve(knots, smooth, [np.nan], "junction")
    with pytest.raises(ValueError, match="rising"):
        curve(knots[::-1], smooth, [0.0], "junction")
