import math
from pathlib import Path

import numpy as np
from numba import njit

TOLERANCE = 1e-9
AXES = ("s", "g", "d")
KEYS = ("values", "origin", "step", "names", "device")


class OutOfTable(ValueError):
    pass


@njit(cache=False, nogil=True)
def _tangent(knot, count, base, factor, out):
    # adds factor * step * slope at knot; one-sided second-order differences at the end knots
    if knot == 0:
        out[-base] -= 1.5 * factor
        out[1 - base] += 2.0 * factor
        out[2 - base] -= 0.5 * factor
    elif knot == count - 1:
        out[knot - base] += 1.5 * factor
        out[knot - 1 - base] -= 2.0 * factor
        out[knot - 2 - base] += 0.5 * factor
    else:
        out[knot + 1 - base] += 0.5 * factor
        out[knot - 1 - base] -= 0.5 * factor


@njit(cache=False, nogil=True)
def _weights(x, origin, step, count, weight, slope):
    u = (x - origin) / step
    i = min(max(int(math.floor(u)), 0), count - 2)
    t = u - i
    base = min(max(i - 1, 0), count - 4)
    weight[:] = 0.0
    slope[:] = 0.0
    weight[i - base] += (2.0 * t - 3.0) * t * t + 1.0
    weight[i + 1 - base] += (3.0 - 2.0 * t) * t * t
    _tangent(i, count, base, ((t - 2.0) * t + 1.0) * t, weight)
    _tangent(i + 1, count, base, (t - 1.0) * t * t, weight)
    slope[i - base] += 6.0 * (t - 1.0) * t / step
    slope[i + 1 - base] += 6.0 * (1.0 - t) * t / step
    _tangent(i, count, base, ((3.0 * t - 4.0) * t + 1.0) / step, slope)
    _tangent(i + 1, count, base, (3.0 * t - 2.0) * t / step, slope)
    return base


@njit(cache=False, nogil=True)
def _evaluate(values, origin, step, points, out, gradient):
    quantities = values.shape[0]
    counts = values.shape[1:]
    weight = np.empty((3, 4))
    slope = np.empty((3, 4))
    base = np.empty(3, np.int64)
    for n in range(points.shape[0]):
        for axis in range(3):
            x = points[n, axis]
            last = origin[axis] + (counts[axis] - 1) * step[axis]
            # written so that NaN fails too
            if not (origin[axis] - TOLERANCE <= x <= last + TOLERANCE):
                return n
            base[axis] = _weights(x, origin[axis], step[axis], counts[axis], weight[axis], slope[axis])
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


class Table:
    def __init__(self, values, origin, step, names, device=""):
        self.device = str(device)
        label = self.device or "table"
        values = np.asarray(values, dtype=np.float64)
        origin = np.asarray(origin, dtype=np.float64)
        step = np.asarray(step, dtype=np.float64)
        names = tuple(str(name) for name in names)
        if values.ndim != 4:
            raise ValueError(f"{label}: values have shape {values.shape}, expected (quantities, source, gate, drain)")
        if min(values.shape[1:]) < 4:
            raise ValueError(f"{label}: {values.shape[1:]} points per axis, at least 4 on each")
        if not names or len(names) != values.shape[0] or len(set(names)) != len(names):
            raise ValueError(f"{label}: names {names} do not match {values.shape[0]} quantities")
        if origin.shape != (3,) or step.shape != (3,):
            raise ValueError(f"{label}: origin and step need 3 entries each")
        if not (np.all(np.isfinite(origin)) and np.all(np.isfinite(step)) and np.all(step > 0)):
            raise ValueError(f"{label}: origin {origin.tolist()} and step {step.tolist()} must be finite, steps positive")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{label}: {np.count_nonzero(~np.isfinite(values))} values are not finite")
        self.values = np.ascontiguousarray(values)
        self.origin = origin
        self.step = step
        self.names = names

    @property
    def last(self):
        return self.origin + (np.array(self.values.shape[1:]) - 1) * self.step

    def quantity(self, name):
        try:
            return self.names.index(name)
        except ValueError:
            raise KeyError(f"{self.device or 'table'}: no quantity {name!r}, only {', '.join(self.names)}") from None

    def evaluate(self, points):
        points = np.ascontiguousarray(points, dtype=np.float64)
        if points.ndim != 2 or points.shape[1] != 3:
            raise ValueError(f"{self.device or 'table'}: points have shape {points.shape}, expected (N, 3)")
        out = np.empty((len(points), len(self.names)))
        gradient = np.empty((len(points), len(self.names), 3))
        outside = _evaluate(self.values, self.origin, self.step, points, out, gradient)
        if outside >= 0:
            volts = ", ".join(f"{x:.9g}" for x in points[outside])
            span = ", ".join(f"{axis} [{low:.6g}, {high:.6g}]" for axis, low, high in zip(AXES, self.origin, self.last))
            raise OutOfTable(f"{self.device or 'table'}: (s, g, d) = ({volts}) V lies outside the table, {span} V")
        return out, gradient

    def save(self, path):
        # through a handle, as np.savez would append .npz to a bare path
        with open(path, "wb") as handle:
            np.savez(handle, values=self.values, origin=self.origin, step=self.step,
                     names=np.array(self.names), device=np.array(self.device))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"device table {path} not found")
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in KEYS if key not in data.files]
            if missing:
                raise ValueError(f"{path}: device table lacks {', '.join(missing)}")
            return cls(data["values"], data["origin"], data["step"], data["names"].tolist(), data["device"].item())
