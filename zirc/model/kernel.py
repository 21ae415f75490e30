import math

import numpy as np
from numba import njit

VD0_FLOOR = 1e-6
DEBT_RAMP = 0.2     # last share of the internal charge over which the output takes over the current


def device_vector(device, scale):
    """Alpha-power constants of a device as a flat array for the kernel."""
    p = device.params
    width = device.ng * (device.w_finger - p.dw)
    return np.array([p.vt0, p.gamma, p.phi, device.vsb, p.alpha, scale * p.b * width / device.length,
                     p.k, p.m, p.lam, p.smooth, p.eta], dtype=np.float64)


@njit(cache=True)
def _current(d, vgs, vds):
    reverse = vds < 0.0
    gate = vgs - vds if reverse else vgs
    body = d[3] + vds if reverse else d[3]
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
def _gate(vdd, g, x, curve_x, curve_offset, low, high):
    taper = min(g / low, (vdd - g) / (vdd - high))
    taper = min(max(taper, 0.0), 1.0)
    return g + np.interp(x, curve_x, curve_offset) * taper


@njit(cache=True)
def _rate(sw, op, vdd, c_m, c_total, g, slope, x, curve_x, curve_offset, low, high, share):
    geff = _gate(vdd, g, x, curve_x, curve_offset, low, high)
    return (_current(op, vdd - geff, vdd - x) - share * _current(sw, geff, x) + c_m * slope) / c_total


@njit(cache=True)
def _share(paid, debt):
    """Part of the switching current that reaches the output once the internal nodes are paid for."""
    if debt <= 0.0:
        return 1.0
    return min(max((paid - (1.0 - DEBT_RAMP) * debt) / (DEBT_RAMP * debt), 0.0), 1.0)


@njit(cache=True)
def _crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@njit(cache=True)
def integrate(sw, op, vdd, c_m, c_total, debt, tau, t_end, curve_x, curve_offset, low, high,
              levels, ramp_steps, tail_steps, newton):
    """Falling crossings of each level per point (NaN where none), BDF2 in two phases."""
    n = tau.size
    out = np.full((n, levels.size), np.nan)
    for j in range(n):
        t, x, x_prev, have_prev, paid = 0.0, vdd, vdd, False, 0.0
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
                share = _share(paid, debt)
                for _ in range(newton):
                    f = _rate(sw, op, vdd, c_m, c_total[j], g, slope, y, curve_x, curve_offset, low, high, share)
                    df = (_rate(sw, op, vdd, c_m, c_total[j], g, slope, y + 1e-5, curve_x, curve_offset,
                                low, high, share) - f) / 1e-5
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
                if share < 1.0:
                    paid += h * _current(sw, _gate(vdd, g, y, curve_x, curve_offset, low, high), y)
                x_prev, x, t, have_prev = x, y, t_new, True
    return out
