import numpy as np


def integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def crossing(time, values, level, start, falling):
    after = time >= start
    side = values < level if falling else values > level
    hits = np.nonzero(after & side)[0]
    if not len(hits):
        return None
    k = hits[0]
    return float(np.interp(level, [values[k], values[k - 1]], [time[k], time[k - 1]]) if falling
                 else np.interp(level, [values[k - 1], values[k]], [time[k - 1], time[k]]))
