import math

import numpy as np
from numba import njit

VD0_FLOOR = 1e-6
NO_DEVICE = np.zeros(11)
PROBE = 1e-5        # V, finite-difference step of the Newton Jacobian
STATIC_STEPS = 40   # bisection steps of the static solves


def device_vector(device, scale):
    """Alpha-power constants of a device as a flat array for the kernel."""
    if device is None:
        return NO_DEVICE.copy()
    p = device.params
    width = device.ng * (device.w_finger - p.dw)
    return np.array([p.vt0, p.gamma, p.phi, device.vsb, p.alpha, scale * p.b * width / device.length,
                     p.k, p.m, p.lam, p.smooth, p.eta], dtype=np.float64)


@njit(cache=True)
def _law(d, vgs, vds, vsb):
    reverse = vds < 0.0
    gate = vgs - vds if reverse else vgs
    body = vsb + vds if reverse else vsb
    span = abs(vds)
    vt = d[0] + d[1] * (math.sqrt(max(d[2] + body, 0.0)) - math.sqrt(d[2])) - d[10] * span
    excess = gate - vt
    if d[9] > 0.0:
        z = excess / d[9]
        overdrive = d[9] * (z + math.log1p(math.exp(-z)) if z > 0.0 else math.log1p(math.exp(z)))
    else:
        overdrive = max(excess, 0.0)
    if overdrive <= 0.0:
        return 0.0
    id0 = d[5] * overdrive ** d[4] * (1.0 + d[8] * span)
    vd0 = max(d[6] * overdrive ** d[7], VD0_FLOOR)
    ratio = min(span / vd0, 1.0)
    current = id0 * (2.0 - ratio) * ratio
    return -current if reverse else current


@njit(cache=True)
def _current(d, vgs, vds):
    return _law(d, vgs, vds, d[3])


@njit(cache=True)
def _gate(vdd, g, x, curve_x, curve_offset, low, high):
    taper = min(g / low, (vdd - g) / (vdd - high))
    taper = min(max(taper, 0.0), 1.0)
    return g + np.interp(x, curve_x, curve_offset) * taper


# SWITCHING STACK
@njit(cache=True)
def _stack(sw, below, above, vdd, gate, x, s, d):
    """Currents of the pin's device, the stack below it and the stack above it."""
    has_s, has_d = below[5] > 0.0, above[5] > 0.0
    source = s if has_s else 0.0
    drain = d if has_d else x
    pin = _law(sw, gate - source, drain - source, source)
    lower = _law(below, vdd, s, 0.0) if has_s else pin
    upper = _law(above, vdd - d, x - d, d) if has_d else pin
    return pin, lower, upper


@njit(cache=True)
def _rates(sw, below, above, op, op_below, op_above, vdd, c_m, c_out, caps, gate, slope, y):
    """Rates of the output and the four stack nodes, each side in its own distance from its rail."""
    pin, lower, upper = _stack(sw, below, above, vdd, gate, y[0], y[1], y[2])
    o_pin, o_lower, o_upper = _stack(op, op_below, op_above, vdd, vdd - gate, vdd - y[0], y[3], y[4])
    out = upper if above[5] > 0.0 else pin
    supply = o_upper if op_above[5] > 0.0 else o_pin
    f = np.zeros(5)
    f[0] = (supply - out + c_m * slope) / c_out
    if below[5] > 0.0:
        f[1] = (pin - lower) / caps[0]
    if above[5] > 0.0:
        f[2] = (upper - pin) / caps[1]
    if op_below[5] > 0.0:
        f[3] = (o_pin - o_lower) / caps[2]
    if op_above[5] > 0.0:
        f[4] = (o_upper - o_pin) / caps[3]
    return f


@njit(cache=True)
def _static_upper(sw, above, vdd, gate, x, source):
    """Drain node of the pin's device where the stack above it carries the same current."""
    low, high = source, x
    for _ in range(STATIC_STEPS):
        d = 0.5 * (low + high)
        pin = _law(sw, gate - source, d - source, source)
        upper = _law(above, vdd - d, x - d, d)
        if upper > pin:
            low = d
        else:
            high = d
    return 0.5 * (low + high)


@njit(cache=True)
def static_current(sw, below, above, vdd, gate, x):
    """DC current of the switching stack at a gate drive and output level."""
    has_s, has_d = below[5] > 0.0, above[5] > 0.0
    if not has_s:
        d = _static_upper(sw, above, vdd, gate, x, 0.0) if has_d else x
        return _law(sw, gate, d, 0.0)
    low, high = 0.0, x
    for _ in range(STATIC_STEPS):
        s = 0.5 * (low + high)
        d = _static_upper(sw, above, vdd, gate, x, s) if has_d else x
        pin = _law(sw, gate - s, d - s, s)
        if pin > _law(below, vdd, s, 0.0):
            low = s
        else:
            high = s
    s = 0.5 * (low + high)
    return _law(below, vdd, s, 0.0)


@njit(cache=True)
def static_gates(sw, below, above, op, op_below, op_above, vdd, xs):
    """Gate drive at which the switching and opposing stacks balance, per output level."""
    out = np.empty(xs.size)
    for i in range(xs.size):
        low, high = 0.0, vdd
        for _ in range(50):
            g = 0.5 * (low + high)
            net = static_current(sw, below, above, vdd, g, xs[i]) \
                - static_current(op, op_below, op_above, vdd, vdd - g, vdd - xs[i])
            if net < 0.0:
                low = g
            else:
                high = g
        out[i] = 0.5 * (low + high)
    return out


@njit(cache=True)
def _crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@njit(cache=True)
def _output_rate(sw, op, vdd, c_m, c_out, g, slope, x, curve_x, curve_offset, low, high):
    gate = _gate(vdd, g, x, curve_x, curve_offset, low, high)
    return (_current(op, vdd - gate, vdd - x) - _current(sw, gate, x) + c_m * slope) / c_out


@njit(cache=True)
def integrate_single(sw, op, vdd, c_m, c_out, tau, t_end, curve_x, curve_offset, low, high,
                     levels, ramp_steps, tail_steps, newton):
    """As integrate, for a pin's device with no stack: the output is the only node."""
    n = tau.size
    out = np.full((n, levels.size), np.nan)
    for j in range(n):
        t, x, x_prev, have_prev = 0.0, vdd, vdd, False
        for phase in range(2):
            start = 0.0 if phase == 0 else tau[j]
            stop = tau[j] if phase == 0 else t_end[j]
            steps = ramp_steps if phase == 0 else tail_steps
            slope = vdd / tau[j] if phase == 0 else 0.0
            h = (stop - start) / steps
            have_prev = False
            for i in range(1, steps + 1):
                t_new = start + i * h
                g = min(vdd * t_new / tau[j], vdd)
                y = 2.0 * x - x_prev if have_prev else x
                for _ in range(newton):
                    f = _output_rate(sw, op, vdd, c_m, c_out[j], g, slope, y, curve_x, curve_offset, low, high)
                    df = (_output_rate(sw, op, vdd, c_m, c_out[j], g, slope, y + PROBE, curve_x, curve_offset,
                                       low, high) - f) / PROBE
                    if have_prev:
                        residual = y - (4.0 * x - x_prev) / 3.0 - (2.0 / 3.0) * h * f
                        jacobian = 1.0 - (2.0 / 3.0) * h * df
                    else:
                        residual = y - x - h * f
                        jacobian = 1.0 - h * df
                    y = y - residual / jacobian
                for k in range(levels.size):
                    if math.isnan(out[j, k]) and x >= levels[k] and y < levels[k]:
                        out[j, k] = _crossing(t, t_new, x, y, levels[k])
                x_prev, x, t, have_prev = x, y, t_new, True
    return out


@njit(cache=True)
def integrate(sw, below, above, op, op_below, op_above, vdd, c_m, c_out, caps, starts, tau, t_end,
              curve_x, curve_offset, low, high, levels, ramp_steps, tail_steps, newton):
    """Falling crossings of each level per point (NaN where none), BDF2 in two phases.

    The state is the output and the nodes below and above the pin's device on
    each side; a node with no device on its far side stays where it started.
    """
    n = tau.size
    out = np.full((n, levels.size), np.nan)
    size = 5
    y = np.zeros(size)
    now = np.zeros(size)
    before = np.zeros(size)
    residual = np.zeros(size)
    jacobian = np.zeros((size, size))
    for j in range(n):
        now[0] = vdd
        now[1:] = starts
        before[:] = now
        t, have_prev = 0.0, False
        for phase in range(2):
            start = 0.0 if phase == 0 else tau[j]
            stop = tau[j] if phase == 0 else t_end[j]
            steps = ramp_steps if phase == 0 else tail_steps
            slope = vdd / tau[j] if phase == 0 else 0.0
            h = (stop - start) / steps
            have_prev = False
            for i in range(1, steps + 1):
                t_new = start + i * h
                g = min(vdd * t_new / tau[j], vdd)
                for k in range(size):
                    y[k] = 2.0 * now[k] - before[k] if have_prev else now[k]
                weight = (2.0 / 3.0) * h if have_prev else h
                for _ in range(newton):
                    gate = _gate(vdd, g, y[0], curve_x, curve_offset, low, high)
                    f = _rates(sw, below, above, op, op_below, op_above, vdd, c_m, c_out[j], caps, gate, slope, y)
                    for k in range(size):
                        y[k] += PROBE
                        gate_k = _gate(vdd, g, y[0], curve_x, curve_offset, low, high)
                        fk = _rates(sw, below, above, op, op_below, op_above, vdd, c_m, c_out[j], caps, gate_k,
                                    slope, y)
                        y[k] -= PROBE
                        for m in range(size):
                            jacobian[m, k] = (1.0 if m == k else 0.0) - weight * (fk[m] - f[m]) / PROBE
                    for m in range(size):
                        past = (4.0 * now[m] - before[m]) / 3.0 if have_prev else now[m]
                        residual[m] = y[m] - past - weight * f[m]
                    y -= np.linalg.solve(jacobian, residual)
                for k in range(levels.size):
                    if math.isnan(out[j, k]) and now[0] >= levels[k] and y[0] < levels[k]:
                        out[j, k] = _crossing(t, t_new, now[0], y[0], levels[k])
                before[:] = now
                now[:] = y
                t, have_prev = t_new, True
    return out
