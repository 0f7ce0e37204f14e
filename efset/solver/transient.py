import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

from ..tables.interp import TOLERANCE, _weights
from ..errors import EfsetError

FC = 1e-15
NONE, PROMPT, PROPOSED, MESSENGER, BLACK = range(5)
KINDS = {"prompt": PROMPT, "proposed": PROPOSED, "messenger": MESSENGER, "black": BLACK}
# iteration and step control
ITERATIONS = 30
HALVINGS = 10
LIMIT_V = 0.4
VNTOL = 1e-6
RELTOL = 1e-3
ABSTOL = 1e-12
CHGTOL = 1e-14
TRTOL = 7.0
DQ_TOL = 1e-5
GMIN = 1e-12
# unknowns above which the fixed-order elimination replaces the pivoting dense solve; 0 because efset benchmark
# finds it faster on every cell
CROSSOVER = 0
# volts a device may move and keep the values of its last table lookup
BYPASS = 1e-7


class SolverError(EfsetError, RuntimeError):
    pass


@njit(cache=True, nogil=True)
def _exp(t, td1, tau1, td2, tau2):
    if t <= td1:
        return 0.0
    value = 1.0 - math.exp(-(t - td1) / tau1)
    if t > td2:
        value -= 1.0 - math.exp(-(t - td2) / tau2)
    return value


@njit(cache=True, nogil=True)
def _ramp(t, start, width):
    if t <= start:
        return 0.0
    if t >= start + width:
        return 1.0
    return (t - start) / width


@njit(cache=True, nogil=True)
def _channel(values, table, source, gate, drain, us, ug, ud, out, grad, weight, slope):
    bs = _weights(us, source, weight[0], slope[0])
    bg = _weights(ug, gate, weight[1], slope[1])
    bd = _weights(ud, drain, weight[2], slope[2])
    for q in range(values.shape[1]):
        value = ds = dg = dd = 0.0
        for a in range(4):
            plane = plane_g = plane_d = 0.0
            for b in range(4):
                row = row_d = 0.0
                for c in range(4):
                    v = values[table, q, bs + a, bg + b, bd + c]
                    row += weight[2, c] * v
                    row_d += slope[2, c] * v
                plane += weight[1, b] * row
                plane_g += slope[1, b] * row
                plane_d += weight[1, b] * row_d
            value += weight[0, a] * plane
            ds += slope[0, a] * plane
            dg += weight[0, a] * plane_g
            dd += weight[0, a] * plane_d
        out[q] = value
        grad[q, 0] = ds
        grad[q, 1] = dg
        grad[q, 2] = dd


@njit(cache=True, nogil=True)
def _junction(knots, samples, index, u, weight, slope):
    base = _weights(u, knots, weight, slope)
    current = charge = dcurrent = dcharge = 0.0
    for k in range(4):
        current += weight[k] * samples[index, 0, base + k]
        dcurrent += slope[k] * samples[index, 0, base + k]
        charge += weight[k] * samples[index, 1, base + k]
        dcharge += slope[k] * samples[index, 1, base + k]
    return current, dcurrent, charge, dcharge


@njit(cache=True, nogil=True)
def _devices(v, nodes, signs, tables, drains, sources, overlaps, values, source_knots, gate_knots, drain_knots,
             junction_knots, junctions, current, charge, dcurrent, dcharge, cache, bypass):
    """Terminal currents and charges of every device of one sample with their derivatives on drain, gate, source
    and body; returns the device that left its table, or -1. The operating point takes no bypass, as a stale
    current moves a node that only leakage holds."""
    out = np.empty(values.shape[1])
    grad = np.empty((values.shape[1], 3))
    weight = np.empty((3, 4))
    slope = np.empty((3, 4))
    low = source_knots[0] - TOLERANCE
    for k in range(nodes.shape[0]):
        sign = signs[k]
        vb = v[nodes[k, 3]]
        us = sign * (v[nodes[k, 2]] - vb)
        ug = sign * (v[nodes[k, 1]] - vb)
        ud = sign * (v[nodes[k, 0]] - vb)
        entry = cache[k]
        if not (entry[0] == 1.0 and abs(us - entry[1]) < bypass and abs(ug - entry[2]) < bypass
                and abs(ud - entry[3]) < bypass):
            if not (low <= us <= source_knots[-1] + TOLERANCE and gate_knots[0] - TOLERANCE <= ug <= gate_knots[-1] + TOLERANCE
                    and drain_knots[0] - TOLERANCE <= ud <= drain_knots[-1] + TOLERANCE):
                return k
            _channel(values, tables[k], source_knots, gate_knots, drain_knots, us, ug, ud, out, grad, weight, slope)
            # cache layout: valid, us, ug, ud, then current (4), charge (4), dcurrent (16) and dcharge (16) by
            # terminal drain, gate, source, body
            for n in range(4, 44):
                entry[n] = 0.0
            entry[4 + 0] = out[0]
            entry[4 + 2] = out[1]
            entry[4 + 3] = -(out[0] + out[1])
            # ngspice gives a pfet's BSIM4 charges in the nfet's sense (an on pfet shows a positive gate charge), so
            # they are turned by the sign as the voltages are
            entry[8 + 1] = sign * out[2]
            entry[8 + 0] = sign * out[3]
            entry[8 + 2] = sign * out[4]
            entry[8 + 3] = sign * out[5]
            # axis of each table derivative: s, g, d -> terminal slots 2, 1, 0
            for axis in range(3):
                slot = 2 - axis
                entry[12 + 0 * 4 + slot] += sign * grad[0, axis]
                entry[12 + 2 * 4 + slot] += sign * grad[1, axis]
                entry[12 + 3 * 4 + slot] -= sign * (grad[0, axis] + grad[1, axis])
                entry[28 + 1 * 4 + slot] += grad[2, axis]
                entry[28 + 0 * 4 + slot] += grad[3, axis]
                entry[28 + 2 * 4 + slot] += grad[4, axis]
                entry[28 + 3 * 4 + slot] += grad[5, axis]
            for side in range(2):
                index = drains[k] if side == 0 else sources[k]
                if index < 0:
                    continue
                slot = 0 if side == 0 else 2
                u = ud if side == 0 else us
                if not (junction_knots[0] - TOLERANCE <= u <= junction_knots[-1] + TOLERANCE):
                    return k
                i, di, q, dq = _junction(junction_knots, junctions, index, u, weight[0], slope[0])
                entry[4 + slot] += i
                entry[4 + 3] -= i
                entry[8 + slot] += q
                entry[8 + 3] -= q
                entry[12 + slot * 4 + slot] += sign * di
                entry[12 + 3 * 4 + slot] -= sign * di
                entry[28 + slot * 4 + slot] += sign * dq
                entry[28 + 3 * 4 + slot] -= sign * dq
            entry[0] = 1.0
            entry[1] = us
            entry[2] = ug
            entry[3] = ud
        for slot in range(4):
            current[k, slot] = entry[4 + slot]
            charge[k, slot] = entry[8 + slot]
            for m in range(4):
                dcurrent[k, slot, m] = entry[12 + slot * 4 + m]
                dcharge[k, slot, m] = entry[28 + slot * 4 + m]
        # overlap and fringe charges, which BSIM4 leaves out of its terminal charges, are linear
        for side in range(2):
            slot = 0 if side == 0 else 2
            c = overlaps[k, side]
            q = c * (v[nodes[k, 1]] - v[nodes[k, slot]])
            charge[k, 1] += q
            charge[k, slot] -= q
            dcharge[k, 1, 1] += c
            dcharge[k, 1, slot] -= c
            dcharge[k, slot, 1] -= c
            dcharge[k, slot, slot] += c
        # the body derivative makes every row sum to zero over the four terminals
        for slot in range(4):
            total_i = dcurrent[k, slot, 0] + dcurrent[k, slot, 1] + dcurrent[k, slot, 2]
            total_q = dcharge[k, slot, 0] + dcharge[k, slot, 1] + dcharge[k, slot, 2]
            dcurrent[k, slot, 3] = -total_i
            dcharge[k, slot, 3] = -total_q
    return -1


@njit(cache=True, nogil=True)
def _lu_solve(matrix, rhs, size):
    """Gaussian elimination with partial pivoting, in place; returns False for a singular matrix."""
    for column in range(size):
        pivot = column
        best = abs(matrix[column, column])
        for row in range(column + 1, size):
            if abs(matrix[row, column]) > best:
                best = abs(matrix[row, column])
                pivot = row
        if best == 0.0:
            return False
        if pivot != column:
            for k in range(size):
                held = matrix[column, k]
                matrix[column, k] = matrix[pivot, k]
                matrix[pivot, k] = held
            held = rhs[column]
            rhs[column] = rhs[pivot]
            rhs[pivot] = held
        inverse = 1.0 / matrix[column, column]
        for row in range(column + 1, size):
            factor = matrix[row, column] * inverse
            if factor != 0.0:
                for k in range(column + 1, size):
                    matrix[row, k] -= factor * matrix[column, k]
                rhs[row] -= factor * rhs[column]
    for row in range(size - 1, -1, -1):
        total = rhs[row]
        for k in range(row + 1, size):
            total -= matrix[row, k] * rhs[k]
        rhs[row] = total / matrix[row, row]
    return True


@njit(cache=True, nogil=True)
def _branch(value, low, high):
    return 0 if value <= low else (1 if value < high else 2)


@njit(cache=True, nogil=True)
def _pattern_solve(matrix, rhs, order, lower_start, lower_rows, upper_start, upper_cols):
    """Elimination without pivoting in a fixed order, over the filled pattern alone; returns False where a
    pivot falls under 1e-15 S."""
    size = order.shape[0]
    for k in range(size):
        p = order[k]
        pivot = matrix[p, p]
        if not abs(pivot) > 1e-15:
            return False
        inverse = 1.0 / pivot
        for a in range(lower_start[k], lower_start[k + 1]):
            i = lower_rows[a]
            factor = matrix[i, p] * inverse
            if factor != 0.0:
                for c in range(upper_start[k], upper_start[k + 1]):
                    j = upper_cols[c]
                    matrix[i, j] -= factor * matrix[p, j]
                rhs[i] -= factor * rhs[p]
    for k in range(size - 1, -1, -1):
        p = order[k]
        total = rhs[p]
        for c in range(upper_start[k], upper_start[k + 1]):
            total -= matrix[p, upper_cols[c]] * rhs[upper_cols[c]]
        rhs[p] = total / matrix[p, p]
    return True


def elimination(size, edges):
    """A minimum-degree elimination order of a symmetric pattern given by its edges, and for each pivot in that
    order the later rows (and, the pattern being symmetric, columns) that it reaches after fill, as flat lists."""
    neighbours = [set() for _ in range(size)]
    for a, b in edges:
        if a != b:
            neighbours[a].add(b)
            neighbours[b].add(a)
    left = set(range(size))
    order, later = [], []
    while left:
        pivot = min(left, key=lambda node: (len(neighbours[node]), node))
        reach = neighbours[pivot] & left
        for node in reach:
            neighbours[node] |= reach - {node}
            neighbours[node].discard(pivot)
        left.discard(pivot)
        order.append(pivot)
        later.append(sorted(reach))
    start = np.zeros(size + 1, dtype=np.int64)
    for k, found in enumerate(later):
        start[k + 1] = start[k] + len(found)
    flat = np.array([node for found in later for node in found], dtype=np.int64)
    return np.array(order, dtype=np.int64), start, flat


@njit(cache=True, nogil=True)
def _injection(kind, t, shape, params, sample, v, amplitude, alive, dq, branches):
    """Injected current (positive toward the body rail) and its derivatives on the struck piece, on the sensed
    amplitude and on the delivered charge (fC). shape: width, rise, edge, hold_fall, messenger_rise,
    messenger_fall, margin, prompt_area, messenger_area. params per sample: piece, body, polarity, charge,
    prompt amplitude, t0, black amplitude, black end. branches holds the piece of the rail gate (closed,
    linear, open) and of the hold (none, the sensed amplitude, the cut to the remaining charge) that the
    Newton iterations keep; -1 takes the piece from the present values and writes it back."""
    width, rise, edge, hold_fall = shape[0], shape[1], shape[2], shape[3]
    piece, body = int(params[sample, 0]), int(params[sample, 1])
    polarity, charge, prompt, t0 = params[sample, 2], params[sample, 3], params[sample, 4], params[sample, 5]
    if kind == NONE:
        return 0.0, 0.0, 0.0, 0.0
    if kind == MESSENGER:
        return prompt * _exp(t, t0, shape[4], t0, shape[5]), 0.0, 0.0, 0.0
    pulse = prompt * _exp(t, t0, rise, t0 + width, edge)
    if kind == PROMPT:
        return pulse, 0.0, 0.0, 0.0
    distance = polarity * (v[piece] - v[body]) / shape[6]
    if branches[0] < 0:
        branches[0] = _branch(distance, 0.0, 1.0)
    gate, dgate = 0.0, 0.0
    if branches[0] == 1:
        gate = distance
        dgate = polarity / shape[6]
    elif branches[0] == 2:
        gate = 1.0
    current = pulse * gate
    dpiece = pulse * dgate
    if kind == BLACK:
        current += params[sample, 6] * _exp(t, t0 + width, edge, params[sample, 7], hold_fall)
        return current, dpiece, 0.0, 0.0
    opened = _ramp(t, t0 + width, edge) * alive
    remaining = charge - dq * FC
    if opened == 0.0:
        return current, dpiece, 0.0, 0.0
    cap = max(remaining, 0.0) / hold_fall
    if branches[1] < 0:
        branches[1] = 0 if amplitude <= 0.0 or cap <= 0.0 else (1 if amplitude < cap else 2)
    if branches[1] == 1:
        return current + opened * amplitude, dpiece, opened, 0.0
    if branches[1] == 2:
        return current + opened * remaining / hold_fall, dpiece, 0.0, -opened * FC / hold_fall
    return current, dpiece, 0.0, 0.0


@njit(cache=True, nogil=True)
def _wanted(kind, t, shape, params, sample, v, amplitude, alive, dq, branches, wanted):
    """The pieces of the gate and the hold that the converged values call for, into wanted; a piece that plays
    no part keeps the one used."""
    wanted[0] = branches[0]
    wanted[1] = branches[1]
    if kind != PROPOSED and kind != BLACK:
        return
    piece, body, polarity = int(params[sample, 0]), int(params[sample, 1]), params[sample, 2]
    if t > params[sample, 5]:
        wanted[0] = _branch(polarity * (v[piece] - v[body]) / shape[6], 0.0, 1.0)
    if kind == BLACK or _ramp(t, params[sample, 5] + shape[0], shape[2]) * alive == 0.0:
        return
    cap = max(params[sample, 3] - dq * FC, 0.0) / shape[3]
    wanted[1] = 0 if amplitude <= 0.0 or cap <= 0.0 else (1 if amplitude < cap else 2)


@njit(cache=True, nogil=True)
def _assemble(sample, v, y, unknowns, time, alpha, beta, h_charge, gmin, nodes, signs, tables, drains, sources, overlaps, values,
              source_knots, gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a, cap_b, cap_c,
              charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params, alive, sense_dev,
              sense_slot, sense_count, current, charge, dcurrent, dcharge, residual, jacobian, branches, cache):
    """Residual and Jacobian of one sample at iterate (v, y). Returns (device out of table or -1, injected
    current, sensed amplitude)."""
    size = unknowns + 1
    for row in range(size):
        residual[row] = 0.0
        for col in range(size):
            jacobian[row, col] = 0.0
    for row in range(unknowns):
        residual[row] += gmin * v[row]
        jacobian[row, row] += gmin

    for k in range(res_a.shape[0]):
        a, b, g = res_a[k], res_b[k], res_g[k]
        i = g * (v[a] - v[b])
        if a < unknowns:
            residual[a] += i
            jacobian[a, a] += g
            if b < unknowns:
                jacobian[a, b] -= g
        if b < unknowns:
            residual[b] -= i
            jacobian[b, b] += g
            if a < unknowns:
                jacobian[b, a] -= g
    for k in range(cap_a.shape[0]):
        a, b, c = cap_a[k], cap_b[k], cap_c[k]
        q = c * (v[a] - v[b])
        i = alpha * (q - cap_prev[sample, k]) - beta * capiq_prev[sample, k]
        if a < unknowns:
            residual[a] += i
            jacobian[a, a] += alpha * c
            if b < unknowns:
                jacobian[a, b] -= alpha * c
        if b < unknowns:
            residual[b] -= i
            jacobian[b, b] += alpha * c
            if a < unknowns:
                jacobian[b, a] -= alpha * c

    outside = _devices(v, nodes, signs, tables, drains, sources, overlaps, values, source_knots, gate_knots, drain_knots,
                       junction_knots, junctions, current, charge, dcurrent, dcharge, cache,
                       BYPASS if alpha > 0.0 else 0.0)
    if outside >= 0:
        return outside, 0.0, 0.0
    for k in range(nodes.shape[0]):
        for slot in range(4):
            # terminal current: DC part and the integrated charge
            total = current[k, slot] + alpha * (charge[k, slot] - charge_prev[sample, k, slot]) - beta * iq_prev[sample, k, slot]
            current[k, slot] = total
            for m in range(4):
                dcurrent[k, slot, m] += alpha * dcharge[k, slot, m]
            row = nodes[k, slot]
            if row < unknowns:
                residual[row] += total
                for m in range(4):
                    col = nodes[k, m]
                    if col < unknowns:
                        jacobian[row, col] += dcurrent[k, slot, m]

    kind = kinds[sample]
    amplitude = 0.0
    if kind == PROPOSED:
        polarity = params[sample, 2]
        for n in range(sense_count[sample]):
            amplitude -= polarity * current[sense_dev[sample, n], sense_slot[sample, n]]
    injected, dpiece, damp, ddq = _injection(kind, time, shape, params, sample, v, amplitude, alive, y, branches)
    if kind != NONE:
        piece = int(params[sample, 0])
        polarity = params[sample, 2]
        residual[piece] += polarity * injected
        jacobian[piece, piece] += polarity * dpiece
        # the dq row: y - dq_prev - h_charge * (injected + beta * inj_prev) / FC
        residual[unknowns] = y - dq_prev[sample] - h_charge * (injected + beta * inj_prev[sample]) / FC
        jacobian[unknowns, unknowns] = 1.0 - h_charge * ddq / FC
        jacobian[piece, unknowns] += polarity * ddq
        jacobian[unknowns, piece] -= h_charge * dpiece / FC
        if damp != 0.0:
            for n in range(sense_count[sample]):
                k, slot = sense_dev[sample, n], sense_slot[sample, n]
                for m in range(4):
                    col = nodes[k, m]
                    if col < unknowns:
                        derivative = -polarity * damp * dcurrent[k, slot, m]
                        jacobian[piece, col] += polarity * derivative
                        jacobian[unknowns, col] -= h_charge * derivative / FC
    else:
        residual[unknowns] = y
        jacobian[unknowns, unknowns] = 1.0
    return -1, injected, amplitude


@njit(cache=True, nogil=True)
def _moved(change, value):
    """Whether a Newton update of a node voltage is past the voltage tolerance."""
    return abs(change) > VNTOL + RELTOL * abs(value) * 0.1


@njit(cache=True, nogil=True)
def _newton(v, y, unknowns, time, alpha, beta, h_charge, gmin, iterations, limit, nodes, signs, tables, drains, sources,
            overlaps, values, source_knots, gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a, cap_b,
            cap_c, charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params, alive, sense_dev,
            sense_slot, sense_count, cache, order, starts, reached, done, report, frozen):
    """Newton iterations on every sample at one time point, a frozen one left as it is. done[b] is set where the
    sample converged; report
    holds, per sample, the iterations used, the node of the largest update and that update, a device out of its
    table (or -1) and the largest residual current."""
    samples = v.shape[0]
    size = unknowns + 1
    devices = nodes.shape[0]
    current = np.empty((devices, 4))
    charge = np.empty((devices, 4))
    dcurrent = np.empty((devices, 4, 4))
    dcharge = np.empty((devices, 4, 4))
    residual = np.empty(size)
    jacobian = np.empty((size, size))
    last = np.empty(size)
    branches = np.empty(2, np.int64)
    wanted = np.empty(2, np.int64)
    tried = np.zeros(2, np.int64)
    before = np.empty(size)
    # the dq row counts in fC; over h_charge it weighs like a current
    weight = FC / h_charge if h_charge > 0.0 else 1e-15
    for b in range(samples):
        report[b, 0] = 0.0
        report[b, 3] = -1.0
        if frozen[b]:
            done[b] = True
            continue
        done[b] = False
        previous = np.inf
        backtracks = 0
        switches = 0
        branches[0] = -1
        branches[1] = -1
        tried[0] = 0
        tried[1] = 0
        compared = False
        for iteration in range(iterations):
            outside, injected, amplitude = _assemble(
                b, v[b], y[b], unknowns, time, alpha, beta, h_charge, gmin, nodes, signs, tables, drains, sources, overlaps, values,
                source_knots, gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a, cap_b, cap_c,
                charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params, alive[b], sense_dev,
                sense_slot, sense_count, current, charge, dcurrent, dcharge, residual, jacobian, branches, cache[b])
            report[b, 0] = iteration + 1
            if outside >= 0 and iteration == 0:
                report[b, 3] = outside
                break
            norm = abs(residual[unknowns]) * weight
            for row in range(unknowns):
                norm = max(norm, abs(residual[row]))
            report[b, 4] = norm
            # backtrack along the last update while the residual grows, or while a device is off its table
            if iteration > 0 and (outside >= 0 or norm > previous) and backtracks < 8:
                for row in range(unknowns):
                    last[row] *= 0.5
                    v[b, row] -= last[row]
                last[unknowns] *= 0.5
                y[b] -= last[unknowns]
                backtracks += 1
                continue
            if outside >= 0:
                report[b, 3] = outside
                break
            backtracks = 0
            previous = norm
            for row in range(size):
                residual[row] = -residual[row]
            # the fixed-order elimination serves the transient, where the charge terms make the diagonal
            # dominant; the operating point and a vanishing pivot take the pivoting solve
            if alpha > 0.0 and order.shape[0] == size:
                solved = _pattern_solve(jacobian, residual, order, starts, reached, starts, reached)
                if not solved:
                    _assemble(b, v[b], y[b], unknowns, time, alpha, beta, h_charge, gmin, nodes, signs, tables, drains,
                              sources, overlaps, values, source_knots, gate_knots, drain_knots, junction_knots, junctions,
                              res_a, res_b, res_g, cap_a, cap_b, cap_c, charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev,
                              dq_prev, kinds, shape, params, alive[b], sense_dev, sense_slot, sense_count, current, charge,
                              dcurrent, dcharge, residual, jacobian, branches, cache[b])
                    for row in range(size):
                        residual[row] = -residual[row]
                    solved = _lu_solve(jacobian, residual, size)
            else:
                solved = _lu_solve(jacobian, residual, size)
            if not solved:
                report[b, 1] = -1.0
                break
            worst, node = 0.0, 0
            settled = True
            for row in range(unknowns):
                step = residual[row]
                if step > limit:
                    step = limit
                elif step < -limit:
                    step = -limit
                if abs(step) > worst:
                    worst = abs(step)
                    node = row
                if _moved(step, v[b, row]):
                    settled = False
                v[b, row] += step
                last[row] = step
            y[b] += residual[unknowns]
            last[unknowns] = residual[unknowns]
            if abs(residual[unknowns]) > DQ_TOL:
                settled = False
            report[b, 1] = node
            report[b, 2] = worst
            report[b, 5] = switches
            report[b, 6] = branches[0]
            report[b, 7] = branches[1]
            if settled and iteration > 0:
                # the pieces were held through the iterations; iterate again where the result calls for others
                outside, injected, amplitude = _assemble(
                    b, v[b], y[b], unknowns, time, alpha, beta, h_charge, gmin, nodes, signs, tables, drains, sources,
                    overlaps, values, source_knots, gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a,
                    cap_b, cap_c, charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params,
                    alive[b], sense_dev, sense_slot, sense_count, current, charge, dcurrent, dcharge, residual, jacobian,
                    branches, cache[b])
                _wanted(kinds[b], time, shape, params, b, v[b], amplitude, alive[b], y[b], branches, wanted)
                if wanted[0] == branches[0] and wanted[1] == branches[1]:
                    done[b] = True
                    break
                # at a corner the solutions of the pieces on either side can each call for the other one; where
                # they are the same within the tolerances, the step has converged on the corner
                if compared:
                    same = abs(y[b] - before[unknowns]) <= DQ_TOL
                    for row in range(unknowns):
                        if _moved(v[b, row] - before[row], v[b, row]):
                            same = False
                    if same:
                        done[b] = True
                        break
                for row in range(unknowns):
                    before[row] = v[b, row]
                before[unknowns] = y[b]
                compared = True
                # a piece that swings between its two outer ones has its solution on the middle one
                for part in range(2):
                    tried[part] |= 1 << branches[part]
                    if wanted[part] != 1 and (tried[part] & 5) == 5:
                        wanted[part] = 1
                    branches[part] = wanted[part]
                switches += 1
                if switches > 6:
                    break
                previous = np.inf


@njit(cache=True, nogil=True)
def _state(v, y, unknowns, time, alpha, beta, h_charge, nodes, signs, tables, drains, sources, overlaps, values, source_knots,
           gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a, cap_b, cap_c, charge_prev,
           iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params, alive, sense_dev, sense_slot,
           sense_count, cache, rest_dev, rest_slot, rest_count, charge_now, iq_now, cap_now, capiq_now, inj_now, amp_now,
           restoring_now, node_charge):
    """The charges and charge currents at a converged time point, the injected current, the sensed amplitude, the
    restoring current of the struck net and the charge on every unknown node."""
    samples = v.shape[0]
    size = unknowns + 1
    devices = nodes.shape[0]
    current = np.empty((devices, 4))
    charge = np.empty((devices, 4))
    dcurrent = np.empty((devices, 4, 4))
    dcharge = np.empty((devices, 4, 4))
    residual = np.empty(size)
    jacobian = np.empty((size, size))
    branches = np.empty(2, np.int64)
    for b in range(samples):
        branches[0] = -1
        branches[1] = -1
        outside, injected, amplitude = _assemble(
            b, v[b], y[b], unknowns, time, alpha, beta, h_charge, 0.0, nodes, signs, tables, drains, sources, overlaps, values,
            source_knots, gate_knots, drain_knots, junction_knots, junctions, res_a, res_b, res_g, cap_a, cap_b, cap_c,
            charge_prev, iq_prev, cap_prev, capiq_prev, inj_prev, dq_prev, kinds, shape, params, alive[b], sense_dev,
            sense_slot, sense_count, current, charge, dcurrent, dcharge, residual, jacobian, branches, cache[b])
        for row in range(unknowns):
            node_charge[b, row] = 0.0
        for k in range(devices):
            for slot in range(4):
                charge_now[b, k, slot] = charge[k, slot]
                iq_now[b, k, slot] = alpha * (charge[k, slot] - charge_prev[b, k, slot]) - beta * iq_prev[b, k, slot]
                row = nodes[k, slot]
                if row < unknowns:
                    node_charge[b, row] += charge[k, slot]
        for k in range(cap_a.shape[0]):
            a, c = cap_a[k], cap_c[k]
            q = c * (v[b, a] - v[b, cap_b[k]])
            cap_now[b, k] = q
            capiq_now[b, k] = alpha * (q - cap_prev[b, k]) - beta * capiq_prev[b, k]
            if a < unknowns:
                node_charge[b, a] += q
            if cap_b[k] < unknowns:
                node_charge[b, cap_b[k]] -= q
        inj_now[b] = injected
        amp_now[b] = amplitude
        total = 0.0
        polarity = params[b, 2]
        for n in range(rest_count[b]):
            total -= polarity * current[rest_dev[b, n], rest_slot[b, n]]
        restoring_now[b] = total


@njit(cache=True, nogil=True)
def _driven(time, times, volts, counts, out):
    for b in range(times.shape[0]):
        for n in range(times.shape[1]):
            count = counts[b, n]
            if count == 1 or time <= times[b, n, 0]:
                out[b, n] = volts[b, n, 0]
                continue
            out[b, n] = volts[b, n, count - 1]
            for k in range(1, count):
                if time <= times[b, n, k]:
                    span = times[b, n, k] - times[b, n, k - 1]
                    share = (time - times[b, n, k - 1]) / span if span > 0.0 else 1.0
                    out[b, n] = volts[b, n, k - 1] + share * (volts[b, n, k] - volts[b, n, k - 1])
                    break


@dataclass
class Strike:
    """The injection of one sample: the model kind, the struck node and its body rail (node names), the
    polarity of the struck diffusion, Qcoll and Q_sat in coulombs (Q_sat None where the rail is not reached), the
    strike time, the ammeters whose terminals form the sensed sum and those of the restoring current, and Black's
    hold (charge in C, window length in s)."""
    kind: str
    piece: str
    body: str
    polarity: str
    charge: float
    t0: float
    qsat: float = None
    senses: list = field(default_factory=list)
    restoring: list = field(default_factory=list)
    black: tuple = (0.0, 0.0)


@dataclass
class Shape:
    width: float
    rise: float
    edge: float
    hold_fall: float
    messenger_rise: float
    messenger_fall: float
    margin: float
    reverse_limit: float
    floor: float

    @classmethod
    def of(cls, shape):
        return cls(shape.width, shape.rise, shape.edge, shape.hold_fall, shape.messenger_rise, shape.messenger_fall,
                   shape.margin, shape.reverse_limit, shape.floor)

    def array(self):
        prompt_area = self.width - self.rise + self.edge
        messenger_area = self.messenger_fall - self.messenger_rise
        return np.array([self.width, self.rise, self.edge, self.hold_fall, self.messenger_rise, self.messenger_fall,
                         self.margin, prompt_area, messenger_area])


@dataclass
class Run:
    """Waveforms of a batch at every accepted time point: probe voltages (samples, probes, times), injected
    current, delivered charge in fC, restoring current of the struck net and the sensed amplitude (samples, times)."""
    time: np.ndarray
    volts: np.ndarray
    injected: np.ndarray
    delivered: np.ndarray
    restoring: np.ndarray
    amplitude: np.ndarray
    steps: int
    rejected: int
    snapshot: object = None


@dataclass
class Snapshot:
    """The whole state of a batch at one time point: node voltages, delivered charge, the charges and charge
    currents of the last step, the table cache and the hold's timers."""
    time: float
    v: np.ndarray
    y: np.ndarray
    state: dict
    alive: np.ndarray
    reverse: np.ndarray
    rate: np.ndarray
    node_charge: np.ndarray

    def copy(self):
        return self.take(np.arange(self.v.shape[0]))

    def take(self, samples):
        """The snapshot of a batch made of the given samples of this one, in that order."""
        samples = np.asarray(samples, dtype=np.int64)
        return Snapshot(self.time, self.v[samples].copy(), self.y[samples].copy(),
                        {key: np.array(value[samples]) for key, value in self.state.items()}, self.alive[samples].copy(),
                        self.reverse[samples].copy(), self.rate[samples].copy(), self.node_charge[samples].copy())


class Solver:
    """The transient solver on one set of device tables: channel tables keyed on (model, W, L) and junction
    tables keyed on (model, W, L, area, perimeter), all on the same knots."""

    def __init__(self, channels, junctions, overlaps, vdd, hmax=1e-12, first=0.01e-12):
        self.vdd = vdd
        self.overlaps = dict(overlaps)
        self.hmax = hmax
        self.first = first
        self.channel_keys = sorted(channels)
        if not self.channel_keys:
            raise SolverError("no channel tables given")
        tables = [channels[key] for key in self.channel_keys]
        knots = tables[0].knots
        for key, table in zip(self.channel_keys, tables):
            if any(axis.shape != reference.shape or not np.array_equal(axis, reference) for axis, reference in zip(table.knots, knots)):
                raise SolverError(f"channel table {table.device} is not on the knots of {tables[0].device}")
            if table.names[:6] != ("id", "is", "qg", "qd", "qs", "qb"):
                raise SolverError(f"channel table {table.device} holds {table.names}, not id is qg qd qs qb")
        self.values = np.ascontiguousarray(np.stack([table.values[:6] for table in tables]))
        self.source_knots, self.gate_knots, self.drain_knots = (np.ascontiguousarray(axis) for axis in knots)
        self.junction_keys = sorted(junctions)
        self.junction_knots = self.source_knots
        if self.junction_keys:
            for key in self.junction_keys:
                found, samples = junctions[key]
                if not np.array_equal(found, self.junction_knots):
                    raise SolverError(f"junction table {key} is not on the source knots of the channel tables")
            self.junctions = np.ascontiguousarray(np.stack([junctions[key][1] for key in self.junction_keys]))
        else:
            self.junctions = np.zeros((1, 2, self.junction_knots.size))

    def _device_arrays(self, circuit):
        channel_index = {key: number for number, key in enumerate(self.channel_keys)}
        junction_index = {key: number for number, key in enumerate(self.junction_keys)}
        nodes = np.array([device.terminals for device in circuit.devices], dtype=np.int64).reshape(-1, 4)
        signs = np.array([device.sign for device in circuit.devices], dtype=np.float64)
        tables, drains, sources = [], [], []
        for device in circuit.devices:
            key = (device.model, device.width, device.length)
            if key not in channel_index:
                raise SolverError(f"no channel table for {device.name} ({device.model} W={device.width:g} L={device.length:g}); run efset tables")
            tables.append(channel_index[key])
            for side, found in (("drain", drains), ("source", sources)):
                area, perimeter = device.junction(side)
                junction = key + (area, perimeter)
                if junction not in junction_index:
                    raise SolverError(f"no junction table for the {side} of {device.name} (area {area:g}, perimeter {perimeter:g}); run efset tables")
                found.append(junction_index[junction])
        overlaps = []
        for device in circuit.devices:
            key = (device.model, device.width, device.length)
            if key not in self.overlaps:
                raise SolverError(f"no overlap capacitance for {device.name} ({device.model} W={device.width:g} L={device.length:g}); run efset tables")
            overlaps.append(self.overlaps[key])
        return (nodes, signs, np.array(tables, dtype=np.int64), np.array(drains, dtype=np.int64),
                np.array(sources, dtype=np.int64), np.array(overlaps, dtype=np.float64).reshape(-1, 2))

    def run(self, circuits, strikes, stop, probes, shape, breakpoints=(), gmin_steps=(1e-3, 1e-5, 1e-7, 1e-9, 1e-11),
            start=None, snapshot=None, until=None):
        """Simulate circuits of one topology with one Strike (or None) and probe names per sample; returns a Run.
        snapshot (a time) keeps the state there for a later run to start from. until(time, probes, volts, rest,
        ended) gives per sample whether its answer is decided (rest: the node voltages where the run began; ended:
        whether its injection is over); a decided sample is frozen, and the run ends once every sample is."""
        base = circuits[0]
        for circuit in circuits[1:]:
            if circuit.names != base.names or circuit.unknowns != base.unknowns or len(circuit.devices) != len(base.devices):
                raise SolverError("the circuits of a batch differ in their nodes or devices")
        samples, unknowns = len(circuits), base.unknowns
        if unknowns == 0:
            raise SolverError("the circuit has no node to solve for: every node is driven by a source")
        nodes, signs, tables, drains, sources, overlaps = self._device_arrays(base)
        res_a = np.array([a for a, _, _ in base.resistors], dtype=np.int64)
        res_b = np.array([b for _, b, _ in base.resistors], dtype=np.int64)
        res_g = np.array([1.0 / value for _, _, value in base.resistors])
        capacitors = list(base.capacitors)
        cap_a = np.array([a for a, _, _ in capacitors], dtype=np.int64)
        cap_b = np.array([b for _, b, _ in capacitors], dtype=np.int64)
        cap_c = np.array([value for _, _, value in capacitors])
        shape_array = shape.array()

        kinds = np.zeros(samples, dtype=np.int64)
        params = np.zeros((samples, 8))
        sense_lists, rest_lists, marks = [], [], set()
        for b, (circuit, strike) in enumerate(zip(circuits, strikes)):
            if strike is None:
                sense_lists.append([])
                rest_lists.append([])
                continue
            kinds[b] = KINDS[strike.kind]
            piece = circuit.index(strike.piece)
            if piece >= unknowns:
                raise SolverError(f"struck node {strike.piece} is driven by a source")
            polarity = 1.0 if strike.polarity == "n" else -1.0
            prompt_charge = strike.charge if strike.qsat is None or strike.kind == "prompt" else min(strike.charge, strike.qsat)
            area = shape_array[8] if strike.kind == "messenger" else shape_array[7]
            black_charge, black_length = strike.black
            black_area = black_length - shape.width - shape.edge + shape.hold_fall
            params[b] = (piece, circuit.index(strike.body), polarity, strike.charge, prompt_charge / area, strike.t0,
                         black_charge / black_area if black_charge > 0 else 0.0, strike.t0 + black_length)
            for names, found in ((strike.senses, sense_lists), (strike.restoring, rest_lists)):
                terminals = []
                for name in names:
                    if name.lower() not in circuit.ammeters:
                        raise SolverError(f"no ammeter {name} in the circuit of sample {b}")
                    terminals += circuit.ammeters[name.lower()]
                found.append(terminals)
            marks.update({strike.t0, strike.t0 + shape.width, strike.t0 + shape.width + shape.edge})
            if strike.kind == "black":
                marks.add(strike.t0 + black_length)

        def padded(lists):
            width = max(1, max(len(found) for found in lists))
            devices = np.zeros((samples, width), dtype=np.int64)
            slots = np.zeros((samples, width), dtype=np.int64)
            counts = np.array([len(found) for found in lists], dtype=np.int64)
            for b, found in enumerate(lists):
                for n, (device, slot) in enumerate(found):
                    devices[b, n], slots[b, n] = device, slot
            return devices, slots, counts

        sense_dev, sense_slot, sense_count = padded(sense_lists)
        rest_dev, rest_slot, rest_count = padded(rest_lists)
        probe_index = np.array([[circuit.index(name) for name in names] for circuit, names in zip(circuits, probes)],
                               dtype=np.int64).reshape(samples, -1)
        for circuit in circuits:
            for wave in circuit.waves:
                marks.update(wave.corners)
        marks.update(breakpoints)
        if snapshot is not None:
            marks.add(snapshot)
        begin = 0.0 if start is None else start.time
        marks = sorted(mark for mark in marks if begin < mark < stop)

        corners = max(wave.times.size for circuit in circuits for wave in circuit.waves)
        wave_times = np.full((samples, len(base.waves), corners), np.inf)
        wave_volts = np.zeros((samples, len(base.waves), corners))
        wave_counts = np.zeros((samples, len(base.waves)), dtype=np.int64)
        for b, circuit in enumerate(circuits):
            for n, wave in enumerate(circuit.waves):
                wave_times[b, n, :wave.times.size] = wave.times
                wave_volts[b, n, :wave.volts.size] = wave.volts
                wave_counts[b, n] = wave.times.size

        def driven(time):
            fixed = np.empty((samples, len(base.waves)))
            _driven(time, wave_times, wave_volts, wave_counts, fixed)
            return fixed

        devices = len(base.devices)
        v = np.full((samples, len(base.names)), self.vdd / 2)
        v[:, unknowns:] = driven(0.0)
        y = np.zeros(samples)
        state = dict(charge=np.zeros((samples, devices, 4)), iq=np.zeros((samples, devices, 4)),
                     cap=np.zeros((samples, len(cap_c))), capiq=np.zeros((samples, len(cap_c))),
                     inj=np.zeros(samples), dq=np.zeros(samples))
        alive = np.ones(samples)
        arrays = (nodes, signs, tables, drains, sources, overlaps, self.values, self.source_knots, self.gate_knots,
                  self.drain_knots, self.junction_knots, self.junctions, res_a, res_b, res_g, cap_a, cap_b, cap_c)
        done = np.zeros(samples, dtype=np.bool_)
        # a sample whose answer is decided is frozen: it leaves the Newton solve, the predictor and the step control
        frozen = np.zeros(samples, dtype=np.bool_)
        report = np.zeros((samples, 8))
        cache = np.zeros((samples, devices, 44))

        # the pattern of the Jacobian over every sample, for the elimination order
        edges = [(a, b) for a, b in zip(np.concatenate((res_a, cap_a)), np.concatenate((res_b, cap_b)))]
        edges += [(a, b) for row in nodes for a in row for b in row]
        for b in range(samples):
            if kinds[b] == NONE:
                continue
            touched = {int(params[b, 0]), unknowns}
            for n in range(sense_count[b]):
                touched.update(int(node) for node in nodes[sense_dev[b, n]])
            edges += [(int(params[b, 0]), node) for node in touched] + [(unknowns, node) for node in touched]
        edges = [(int(a), int(b)) for a, b in edges if a <= unknowns and b <= unknowns]
        if unknowns + 1 > CROSSOVER:
            order, starts, reached = elimination(unknowns + 1, edges)
        else:
            order = starts = reached = np.zeros(0, dtype=np.int64)

        def newton(time, alpha, beta, h_charge, gmin, iterations):
            _newton(v, y, unknowns, time, alpha, beta, h_charge, gmin, iterations, LIMIT_V, *arrays, state["charge"],
                    state["iq"], state["cap"], state["capiq"], state["inj"], state["dq"], kinds, shape_array, params,
                    alive, sense_dev, sense_slot, sense_count, cache, order, starts, reached, done, report, frozen)
            return bool(np.all(done))

        def failure(time):
            b = int(np.argmin(done))
            if report[b, 3] >= 0:
                device = base.devices[int(report[b, 3])]
                return (f"{device.name} left its table at {time:.6g} s (sample {b}): its terminals are outside -1.2 V "
                        f"to VDD + 1.2 V from its body")
            if report[b, 1] < 0:
                return f"sample {b}: singular Jacobian, residual {report[b, 4]:.3g} A"
            return (f"sample {b}, node {base.names[int(report[b, 1])]}, last update {report[b, 2]:.3g} V, "
                    f"residual {report[b, 4]:.3g} A, {int(report[b, 5])} switches of the pieces, gate piece"
                    f" {int(report[b, 6])}, hold piece {int(report[b, 7])}")

        if start is not None:
            if start.v.shape != v.shape:
                raise SolverError("the snapshot belongs to another batch")
            if any(strike is not None and strike.t0 <= start.time for strike in strikes):
                raise SolverError(f"a strike begins before the snapshot at {start.time:.6g} s")
            return self._go(start.copy(), circuits, stop, probes, shape, marks, snapshot, locals())
        # operating point by gmin stepping; where that fails (a latch from mid-rail sits near its unstable point),
        # a pseudo transient from ground with the sources at their 0 s values settles the loops first
        ok = False
        for gmin in (*gmin_steps, GMIN):
            ok = newton(0.0, 0.0, 0.0, 0.0, gmin, 200)
        if not ok:
            v[:, :unknowns] = 0.0
            y[:] = 0.0
            settle = self._state(v, y, unknowns, 0.0, 0.0, 0.0, 0.0, arrays, state, kinds, shape_array, params, alive,
                                 sense_dev, sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count)
            state["charge"], state["cap"] = settle["charge"], settle["cap"]
            h = 1e-12
            for _ in range(400):
                kept = v.copy()
                if not newton(0.0, 1.0 / h, 0.0, h, GMIN, 50):
                    v[:] = kept
                    h /= 4.0
                    if h < 1e-16:
                        break
                    continue
                settle = self._state(v, y, unknowns, 0.0, 0.0, 0.0, 0.0, arrays, state, kinds, shape_array, params,
                                     alive, sense_dev, sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count)
                state["charge"], state["cap"] = settle["charge"], settle["cap"]
                # a node that only leakage holds settles over microseconds, so the steps grow far past the run
                if h >= 1e-6 and np.max(np.abs(v - kept)) < 1e-9:
                    break
                h = min(1e-3, h * 1.5)
            ok = newton(0.0, 0.0, 0.0, 0.0, GMIN, 200)
        if not ok:
            raise SolverError(f"no operating point at 0 s: {failure(0.0)}")
        now = self._state(v, y, unknowns, 0.0, 0.0, 0.0, 0.0, arrays, state, kinds, shape_array, params, alive,
                          sense_dev, sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count)
        for key in ("charge", "cap"):
            state[key] = now[key]
        state["iq"][:] = 0.0
        state["capiq"][:] = 0.0
        state["inj"][:] = 0.0

        state["cache"] = cache
        begun = Snapshot(0.0, v, y, state, alive, np.zeros(samples), np.zeros(samples), now["node_charge"])
        return self._go(begun, circuits, stop, probes, shape, marks, snapshot, locals())

    def _go(self, begun, circuits, stop, probes, shape, marks, snapshot, scope):
        (base, samples, unknowns, arrays, kinds, shape_array, params, sense_dev, sense_slot, sense_count, rest_dev,
         rest_slot, rest_count, probe_index, driven, done, report, newton, failure, frozen) = (
            scope[name] for name in ("base", "samples", "unknowns", "arrays", "kinds", "shape_array", "params",
                                     "sense_dev", "sense_slot", "sense_count", "rest_dev", "rest_slot", "rest_count",
                                     "probe_index", "driven", "done", "report", "newton", "failure", "frozen"))
        frozen[:] = False
        until = scope["until"]
        v, y, state, alive, reverse, reverse_rate = begun.v, begun.y, begun.state, begun.alive, begun.reverse, begun.rate
        cache = state["cache"]
        # the newton closure works on the arrays of the operating point; point it at these
        scope["v"][:] = v
        scope["y"][:] = y
        scope["cache"][:] = cache
        scope["alive"][:] = alive
        for key in ("charge", "iq", "cap", "capiq", "inj", "dq"):
            scope["state"][key][:] = state[key]
        v, y, cache, alive, state = scope["v"], scope["y"], scope["cache"], scope["alive"], scope["state"]
        rest = v.copy()
        now = self._state(v, y, unknowns, begun.time, 0.0, 0.0, 0.0, arrays, state, kinds, shape_array, params, alive,
                          sense_dev, sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count)
        times, volts, injected, delivered, restoring, amplitude = [begun.time], [v[np.arange(samples)[:, None], probe_index].copy()], \
            [state["inj"].copy()], [y.copy()], [now["restoring"].copy()], [now["amp"].copy()]
        history = [(begun.time, begun.node_charge.copy())]
        limit = shape.reverse_limit
        t, h, first = begun.time, self.first, True
        previous = None
        saved = None
        steps = rejected = 0
        mark = 0
        while t < stop * (1 - 1e-12):
            while mark < len(marks) and marks[mark] <= t * (1 + 1e-12) + 1e-18:
                mark += 1
            target = marks[mark] if mark < len(marks) else stop
            h = min(h, self.hmax, target - t)
            if not t + h > t:
                raise SolverError(f"time step underflow at {t:.9g} s")
            saved_v, saved_y = v.copy(), y.copy()
            halvings = 0
            while True:
                t_new = t + h
                # linear predictor from the last two points
                if not first and previous is not None:
                    slope = h / (t - previous[0])
                    v[:, :unknowns] = saved_v[:, :unknowns] + slope * (saved_v[:, :unknowns] - previous[1])
                    y[:] = saved_y + slope * (saved_y - previous[2])
                    v[frozen], y[frozen] = saved_v[frozen], saved_y[frozen]
                else:
                    v[:], y[:] = saved_v, saved_y
                v[:, unknowns:] = driven(t_new)
                alpha, beta, h_charge = (1.0 / h, 0.0, h) if first else (2.0 / h, 1.0, h / 2.0)
                if newton(t_new, alpha, beta, h_charge, 0.0, ITERATIONS):
                    break
                halvings += 1
                if halvings > HALVINGS:
                    raise SolverError(f"no convergence at {t_new:.6g} s after {HALVINGS} halvings: {failure(t_new)}")
                v[:], y[:] = saved_v, saved_y
                h /= 2.0
                rejected += 1
                # retry with backward Euler, as ngspice does: halving alone does not stop trapezoidal ringing on a
                # node at rest, as a trapezoidal step carries the last charge currents on
                first = True
            now = self._state(v, y, unknowns, t_new, alpha, beta, h_charge, arrays, state, kinds, shape_array, params,
                              alive, sense_dev, sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count)
            # charge-based truncation error on every unknown node, from the third divided difference
            grow = 2.0
            if not first and len(history) >= 3:
                (t1, q1), (t2, q2), (t3, q3) = history[-1], history[-2], history[-3]
                q0 = now["node_charge"]
                d01, d12, d23 = (q0 - q1) / (t_new - t1), (q1 - q2) / (t1 - t2), (q2 - q3) / (t2 - t3)
                dd012, dd123 = (d01 - d12) / (t_new - t2), (d12 - d23) / (t1 - t3)
                dd3 = (dd012 - dd123) / (t_new - t3)
                current = np.maximum(np.abs(d01), np.abs(d12))
                tolerance = np.maximum(RELTOL * current + ABSTOL, RELTOL * np.maximum(np.maximum(np.abs(q0), np.abs(q1)), CHGTOL) / h)
                error = np.abs(dd3) * h ** 3 / 2.0
                ratio = float(np.max((error / (TRTOL * tolerance * h))[~frozen])) if not np.all(frozen) else 0.0
                if not math.isfinite(ratio):
                    raise SolverError(f"truncation error not finite at {t_new:.6g} s")
                if ratio > 1.0 and h > self.first * 1.01:
                    v[:], y[:] = saved_v, saved_y
                    h = max(self.first, h * max(0.25, 0.9 * ratio ** (-1.0 / 3.0)))
                    rejected += 1
                    continue
                grow = min(2.0, max(0.25, 0.9 * ratio ** (-1.0 / 3.0))) if ratio > 0 else 2.0
            # reverse timer of the hold, one step behind the hold it shuts
            opened = np.clip((t_new - params[:, 5] - shape.width) / shape.edge, 0.0, 1.0)
            owed = (params[:, 3] - y * FC) > 1e-3 * params[:, 3]
            # it runs while the sensed sum points away from collection or stays below the floor
            rate = opened * owed * (now["amp"] < shape.floor)
            reverse += (h / 2.0) * (reverse_rate + rate)
            reverse_rate = rate
            alive = np.where(reverse >= limit * (1 - 1e-9), 0.0, 1.0)
            for key in ("charge", "iq", "cap", "capiq"):
                state[key] = now[key]
            state["inj"] = now["inj"].copy()
            state["dq"] = y.copy()
            steps += 1
            previous = (t, saved_v[:, :unknowns].copy(), saved_y.copy())
            t = t_new
            times.append(t)
            volts.append(v[np.arange(samples)[:, None], probe_index].copy())
            injected.append(now["inj"].copy())
            delivered.append(y.copy())
            restoring.append(now["restoring"].copy())
            amplitude.append(now["amp"].copy())
            at_mark = mark < len(marks) and abs(t - marks[mark]) <= 1e-18 + 1e-12 * t
            if at_mark and snapshot is not None and abs(t - snapshot) <= 1e-18 + 1e-12 * t:
                state["cache"] = cache
                saved = Snapshot(t, v, y, state, alive, reverse, reverse_rate, now["node_charge"]).copy()
            if until is not None and (snapshot is None or saved is not None):
                prompt_over = t >= params[:, 5] + shape.width + shape.edge
                ended = (kinds == NONE) | (prompt_over & ((alive == 0.0) | ~owed))
                decided = np.asarray(until(t, volts[-1], v, rest, ended), dtype=np.bool_)
                if np.all(decided):
                    break
                frozen |= decided
            if at_mark:
                first, h = True, self.first
                history = [(t, now["node_charge"].copy())]
            else:
                first = False
                history.append((t, now["node_charge"].copy()))
                history = history[-3:]
                h = max(self.first, h * grow)
        return Run(np.array(times), np.stack(volts, axis=-1), np.stack(injected, axis=-1), np.stack(delivered, axis=-1),
                   np.stack(restoring, axis=-1), np.stack(amplitude, axis=-1), steps, rejected, saved)

    @staticmethod
    def _state(v, y, unknowns, time, alpha, beta, h_charge, arrays, state, kinds, shape_array, params, alive, sense_dev,
               sense_slot, sense_count, cache, rest_dev, rest_slot, rest_count):
        samples = v.shape[0]
        devices = arrays[0].shape[0]
        now = dict(charge=np.empty((samples, devices, 4)), iq=np.empty((samples, devices, 4)),
                   cap=np.empty((samples, arrays[-1].shape[0])), capiq=np.empty((samples, arrays[-1].shape[0])),
                   inj=np.empty(samples), amp=np.empty(samples), restoring=np.empty(samples),
                   node_charge=np.empty((samples, unknowns)))
        _state(v, y, unknowns, time, alpha, beta, h_charge, *arrays, state["charge"], state["iq"], state["cap"],
               state["capiq"], state["inj"], state["dq"], kinds, shape_array, params, alive, sense_dev, sense_slot,
               sense_count, cache, rest_dev, rest_slot, rest_count, now["charge"], now["iq"], now["cap"], now["capiq"], now["inj"],
               now["amp"], now["restoring"], now["node_charge"])
        return now


def for_circuits(circuits, vdd, folder="build/tables"):
    """A solver with the channel, junction and overlap tables that the circuits' devices need, from the table
    step's folder."""
    from ..tables import tables

    channels, junctions = set(), set()
    for circuit in circuits:
        found_channels, found_junctions = circuit.geometries()
        channels.update(found_channels)
        junctions.update(found_junctions)
    loaded, overlaps, curves = {}, {}, {}
    for key in sorted(channels):
        channel = tables.Channel(*key)
        loaded[key] = tables.load(channel, folder)
        overlaps[key] = tables.load_overlap(channel, folder)
    for key in sorted(junctions):
        curves[key] = tables.load_junction(tables.Junction(tables.Channel(*key[:3]), key[3], key[4]), folder)
    return Solver(loaded, curves, overlaps, vdd)
