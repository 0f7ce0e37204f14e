from pathlib import Path

import numpy as np
from numba import njit
from ..errors import BadInput, EfsetError, MissingInput, UnknownName
from ..files import replacing

TOLERANCE = 1e-9
AXES = ("s", "g", "d")
KEYS = ("values", "source", "gate", "drain", "names", "device")


class OutOfTable(EfsetError, ValueError):
    pass


@njit(cache=False, nogil=True)
def _tangent(knots, knot, base, factor, out):
    # adds factor times the stencil of the slope at knot: the derivative of the parabola through three knots,
    # one-sided at the ends, so that quadratics come out exactly on any spacing
    count = knots.shape[0]
    if knot == 0:
        first, second = knots[1] - knots[0], knots[2] - knots[1]
        out[-base] -= factor * (2.0 * first + second) / (first * (first + second))
        out[1 - base] += factor * (first + second) / (first * second)
        out[2 - base] -= factor * first / (second * (first + second))
    elif knot == count - 1:
        first, second = knots[knot] - knots[knot - 1], knots[knot - 1] - knots[knot - 2]
        out[knot - base] += factor * (2.0 * first + second) / (first * (first + second))
        out[knot - 1 - base] -= factor * (first + second) / (first * second)
        out[knot - 2 - base] += factor * first / (second * (first + second))
    else:
        before, after = knots[knot] - knots[knot - 1], knots[knot + 1] - knots[knot]
        out[knot - 1 - base] -= factor * after / (before * (before + after))
        out[knot - base] += factor * (after - before) / (before * after)
        out[knot + 1 - base] += factor * before / (after * (before + after))


@njit(cache=False, nogil=True)
def _weights(x, knots, weight, slope):
    count = knots.shape[0]
    i = min(max(np.searchsorted(knots, x, side="right") - 1, 0), count - 2)
    width = knots[i + 1] - knots[i]
    t = (x - knots[i]) / width
    base = min(max(i - 1, 0), count - 4)
    weight[:] = 0.0
    slope[:] = 0.0
    weight[i - base] += (2.0 * t - 3.0) * t * t + 1.0
    weight[i + 1 - base] += (3.0 - 2.0 * t) * t * t
    _tangent(knots, i, base, ((t - 2.0) * t + 1.0) * t * width, weight)
    _tangent(knots, i + 1, base, (t - 1.0) * t * t * width, weight)
    slope[i - base] += 6.0 * (t - 1.0) * t / width
    slope[i + 1 - base] += 6.0 * (1.0 - t) * t / width
    _tangent(knots, i, base, (3.0 * t - 4.0) * t + 1.0, slope)
    _tangent(knots, i + 1, base, (3.0 * t - 2.0) * t, slope)
    return base


@njit(cache=False, nogil=True)
def _evaluate(values, source, gate, drain, points, out, gradient):
    quantities = values.shape[0]
    weight = np.empty((3, 4))
    slope = np.empty((3, 4))
    base = np.empty(3, np.int64)
    for n in range(points.shape[0]):
        for axis in range(3):
            knots = source if axis == 0 else gate if axis == 1 else drain
            x = points[n, axis]
            # written so that NaN fails too
            if not (knots[0] - TOLERANCE <= x <= knots[-1] + TOLERANCE):
                return n
            base[axis] = _weights(x, knots, weight[axis], slope[axis])
        for q in range(quantities):
            value = ds = dg = dd = 0.0
            for a in range(4):
                plane = plane_g = plane_d = 0.0
                for b in range(4):
                    row = row_d = 0.0
                    for c in range(4):
                        v = values[q, base[0] + a, base[1] + b, base[2] + c]
                        row += weight[2, c] * v
                        row_d += slope[2, c] * v
                    plane += weight[1, b] * row
                    plane_g += slope[1, b] * row
                    plane_d += weight[1, b] * row_d
                value += weight[0, a] * plane
                ds += slope[0, a] * plane
                dg += weight[0, a] * plane_g
                dd += weight[0, a] * plane_d
            out[n, q] = value
            gradient[n, q, 0] = ds
            gradient[n, q, 1] = dg
            gradient[n, q, 2] = dd
    return -1


@njit(cache=False, nogil=True)
def _curve(knots, samples, points, out, slopes):
    weight = np.empty(4)
    slope = np.empty(4)
    for n in range(points.shape[0]):
        x = points[n]
        if not (knots[0] - TOLERANCE <= x <= knots[-1] + TOLERANCE):
            return n
        base = _weights(x, knots, weight, slope)
        out[n] = slopes[n] = 0.0
        for k in range(4):
            out[n] += weight[k] * samples[base + k]
            slopes[n] += slope[k] * samples[base + k]
    return -1


def curve(knots, samples, points, device=""):
    """The same cubic on one axis (junction tables): values and slopes at points."""
    knots = np.ascontiguousarray(knots, dtype=np.float64)
    samples = np.ascontiguousarray(samples, dtype=np.float64)
    points = np.ascontiguousarray(points, dtype=np.float64).ravel()
    if knots.size < 4 or samples.shape != knots.shape or not np.all(np.diff(knots) > 0):
        raise BadInput(f"{device or 'curve'}: {samples.size} samples on {knots.size} knots, at least 4 rising knots needed")
    out, slopes = np.empty(points.size), np.empty(points.size)
    outside = _curve(knots, samples, points, out, slopes)
    if outside >= 0:
        raise OutOfTable(f"{device or 'curve'}: {points[outside]:.9g} V is outside {knots[0]:.6g} to {knots[-1]:.6g} V")
    return out, slopes


class Table:
    def __init__(self, values, knots, names, device=""):
        """values (quantities, source, gate, drain) on three ascending knot arrays, which need not be evenly spaced."""
        self.device = str(device)
        label = self.label
        values = np.array(values, dtype=np.float64)
        names = tuple(str(name) for name in names)
        if len(knots) != 3:
            raise BadInput(f"{label}: knots for 3 axes needed, got {len(knots)}")
        knots = tuple(np.array(axis, dtype=np.float64) for axis in knots)
        if values.ndim != 4:
            raise BadInput(f"{label}: values have shape {values.shape}, expected (quantities, source, gate, drain)")
        if min(values.shape[1:]) < 4:
            raise BadInput(f"{label}: {values.shape[1:]} points per axis, at least 4 on each")
        if not names or len(names) != values.shape[0] or len(set(names)) != len(names):
            raise BadInput(f"{label}: names {names} do not match {values.shape[0]} quantities")
        for name, axis, count in zip(AXES, knots, values.shape[1:]):
            if axis.ndim != 1 or axis.size != count:
                raise BadInput(f"{label}: {axis.size} knots on {name} for {count} values")
            if not (np.all(np.isfinite(axis)) and np.all(np.diff(axis) > 0)):
                raise BadInput(f"{label}: knots on {name} must be finite and rising")
        if not np.all(np.isfinite(values)):
            raise BadInput(f"{label}: {np.count_nonzero(~np.isfinite(values))} values are not finite")
        self.values = values
        self.knots = knots
        self.names = names

    @classmethod
    def uniform(cls, values, origin, step, names, device=""):
        counts = np.shape(values)[1:]
        if len(origin) != 3 or len(step) != 3 or len(counts) != 3:
            raise BadInput(f"{device or 'table'}: origin and step need 3 entries each")
        if not all(np.isfinite(value) and value > 0 for value in step):
            raise BadInput(f"{device or 'table'}: steps {list(step)} must be finite and positive")
        return cls(values, [start + width * np.arange(count) for start, width, count in zip(origin, step, counts)], names, device)

    @property
    def origin(self):
        return np.array([axis[0] for axis in self.knots])

    @property
    def label(self):
        return self.device or "table"

    @property
    def last(self):
        return np.array([axis[-1] for axis in self.knots])

    def quantity(self, name):
        try:
            return self.names.index(name)
        except ValueError:
            raise UnknownName(f"{self.label}: no quantity {name!r}, only {', '.join(self.names)}") from None

    def evaluate(self, points):
        points = np.ascontiguousarray(points, dtype=np.float64)
        if points.ndim != 2 or points.shape[1] != 3:
            raise BadInput(f"{self.label}: points have shape {points.shape}, expected (N, 3)")
        out = np.empty((len(points), len(self.names)))
        gradient = np.empty((len(points), len(self.names), 3))
        outside = _evaluate(self.values, *self.knots, points, out, gradient)
        if outside >= 0:
            point = points[outside]
            volts = ", ".join(f"{x:.9g}" for x in point)
            inside = (point >= self.origin - TOLERANCE) & (point <= self.last + TOLERANCE)
            axes = ", ".join(axis for axis, good in zip(AXES, inside) if not good)
            span = ", ".join(f"{axis} [{low:.6g}, {high:.6g}]" for axis, low, high in zip(AXES, self.origin, self.last))
            raise OutOfTable(f"{self.label}: (s, g, d) = ({volts}) V is outside the table on {axes}; range {span} V")
        return out, gradient

    def save(self, path):
        # through a handle, as np.savez would append .npz to a bare path
        with replacing(path, "wb") as handle:
            np.savez(handle, values=self.values, source=self.knots[0], gate=self.knots[1], drain=self.knots[2],
                     names=np.array(self.names), device=np.array(self.device))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MissingInput(f"device table {path} not found")
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in KEYS if key not in data.files]
            if missing:
                raise BadInput(f"{path}: device table lacks {', '.join(missing)}")
            return cls(data["values"], (data["source"], data["gate"], data["drain"]), data["names"].tolist(), data["device"].item())
