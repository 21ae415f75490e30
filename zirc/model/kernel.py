import math

import numpy as np
from numba import njit

VD0_FLOOR = 1e-6
NO_DEVICE = np.zeros(11)
SIZE = 7            # output, the four stack nodes and the inner nodes of the switching stacks
PROBE = 1e-5        # V, finite-difference step of the Newton Jacobians
LINK_ROWS = 9       # device rows of a chain link, the side device last
LINK_CAPS = 14      # stack node charges of a link, then the side net's capacitance and its opposing-kind flag

# static solves
STATIC_STEPS = 60   # iterations of a bracketed solve
STATIC_NEWTON = 8   # Newton steps of a level before it takes the bracketed solves
STATIC_TOLERANCE = 1e-12   # V

# moving steps
GROWTH = 2.0        # BDF2 with varying steps is zero-stable below a ratio of 1 + sqrt(2)
PHASE_STEPS = 4000  # steps in a phase
RETRIES = 6         # cuts of one step
SETTLED = 1e-9      # of VDD, Newton update at which a step is settled
CONTRACTION = 0.25  # the Jacobian is kept while each update shrinks by this factor


def prepare():
    """Compile the kernels in this process and integrate nothing, so that forked workers inherit them."""
    none, empty = NO_DEVICE.copy(), np.zeros(0)
    caps, starts, pair = np.zeros(12), np.zeros(6), np.array([0.0, 1.0])
    static_current(none, none, none, none, none, 1.0, 1.0, 0.5)
    static_gates(none, none, none, none, none, none, none, none, 1.0, empty)
    integrate(none, none, none, none, none, none, none, none, 1.0, 0.0, empty, empty.copy(), empty.copy(), empty.copy(),
              empty.copy(), caps, starts, empty, empty, pair, pair, 0.1, 0.9, pair, 1, 1, 1, 0.0, none.copy(), 1.0, 0.0,
              False)
    links = np.zeros((1, LINK_ROWS, 11))
    integrate_chain(links, 1.0, np.zeros(1), np.zeros((1, 2)), np.zeros((1, 6)), np.zeros((1, 1, 2)), np.zeros((0, 1)),
                    empty.copy(), empty.copy(), empty.copy(), empty.copy(), np.zeros((1, LINK_CAPS)),
                    np.zeros((1, SIZE)), empty, empty, np.zeros((1, 2)), np.zeros((1, 2)), np.array([2]),
                    np.array([0.1]), np.array([0.9]), pair, np.zeros((1, 2)), 1, 1, 1, 0.0, False)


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
def _gate(vdd, g, x, curve_x, curve_offset, low, high):
    taper = min(g / low, (vdd - g) / (vdd - high))
    taper = min(max(taper, 0.0), 1.0)
    return g + np.interp(x, curve_x, curve_offset) * taper


# SWITCHING STACK
@njit(cache=True)
def _stack(sw, below, above, foot, top, vdd, gate, x, s, d, s_inner, d_inner):
    """Currents of the pin's device, the devices next to it below and above, and the stacks beyond them.

    A foot (top) device sits between the inner node below (above) and the rail
    (output); without one the device below (above) reaches the rail (output).
    """
    has_s, has_d = below[5] > 0.0, above[5] > 0.0
    source = s if has_s else 0.0
    drain = d if has_d else x
    pin = _law(sw, gate - source, drain - source, source if has_s else sw[3])
    lower = lowest = upper = highest = pin
    if has_s:
        rail = s_inner if foot[5] > 0.0 else 0.0
        lower = _law(below, vdd - rail, s - rail, rail)
        lowest = _law(foot, vdd, s_inner, 0.0) if foot[5] > 0.0 else lower
    if has_d:
        end = d_inner if top[5] > 0.0 else x
        upper = _law(above, vdd - d, end - d, d)
        highest = _law(top, vdd - d_inner, x - d_inner, d_inner) if top[5] > 0.0 else upper
    return pin, lower, upper, lowest, highest


@njit(cache=True)
def _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, c_m, c_out, caps, gate, slope, y, f):
    """Rates of the output and the stack nodes into f, each side in its own distance from its rail.

    caps holds the capacitances of s, d, os, od, s_inner, d_inner and then their injections.
    """
    pin, lower, upper, lowest, highest = _stack(sw, below, above, foot, top, vdd, gate, y[0], y[1], y[2], y[5], y[6])
    o_pin, o_lower, o_upper, _, _ = _stack(op, op_below, op_above, NO_DEVICE, NO_DEVICE, vdd, vdd - gate,
                                           vdd - y[0], y[3], y[4], 0.0, 0.0)
    out = highest if above[5] > 0.0 else pin
    supply = o_upper if op_above[5] > 0.0 else o_pin
    f[0] = (supply - out + c_m * slope) / c_out
    f[1] = (pin - lower + caps[6] * slope) / caps[0] if below[5] > 0.0 else 0.0
    f[2] = (upper - pin + caps[7] * slope) / caps[1] if above[5] > 0.0 else 0.0
    f[3] = (o_pin - o_lower + caps[8] * slope) / caps[2] if op_below[5] > 0.0 else 0.0
    f[4] = (o_upper - o_pin + caps[9] * slope) / caps[3] if op_above[5] > 0.0 else 0.0
    f[5] = (lower - lowest + caps[10] * slope) / caps[4] if foot[5] > 0.0 and below[5] > 0.0 else 0.0
    f[6] = (highest - upper + caps[11] * slope) / caps[5] if top[5] > 0.0 and above[5] > 0.0 else 0.0



# SIDE NODE
@njit(cache=True)
def _side(side, vdd, opposing, node, out):
    """Current from a side net into the output through its device, in the stage's coordinates.

    The device's gate stands at the rail that turns it on. A device of the
    switching side's kind has its gate at vdd and its body at 0 in these
    coordinates, and one of the opposing kind the other way round.
    """
    high, low = max(node, out), min(node, out)
    if opposing:
        current = _law(side, high, high - low, vdd - high)
    else:
        current = _law(side, vdd - low, high - low, low)
    return current if node >= out else -current


# STATIC SOLVES
@njit(cache=True)
def _narrow(a, b, fa, fb, c, fc, side):
    """Illinois update of the bracket [a, b] by the trial c."""
    if (fc > 0.0) == (fa > 0.0):
        if side == 1:
            fb *= 0.5
        return c, b, fc, fb, 1
    if side == -1:
        fa *= 0.5
    return a, c, fa, fc, -1


@njit(cache=True)
def _pair_node(lower, upper, vdd, low, high):
    """Node between two fully-on devices in series from low to high where both carry the same current."""
    a, b = low, high
    fa = _law(lower, vdd - low, a - low, low) - _law(upper, vdd - a, high - a, a)
    fb = _law(lower, vdd - low, b - low, low) - _law(upper, vdd - b, high - b, b)
    if fa * fb >= 0.0:
        return a if abs(fa) <= abs(fb) else b
    c, side = a, 0
    for _ in range(STATIC_STEPS):
        trial = (a * fb - b * fa) / (fb - fa)
        done = abs(trial - c) < STATIC_TOLERANCE
        c = trial
        fc = _law(lower, vdd - low, c - low, low) - _law(upper, vdd - c, high - c, c)
        if done or fc == 0.0:
            break
        a, b, fa, fb, side = _narrow(a, b, fa, fb, c, fc, side)
    return c


@njit(cache=True)
def _upper_current(above, top, vdd, x, d):
    """DC current of the stack above the pin's device with its drain node at d."""
    if top[5] > 0.0:
        inner = _pair_node(above, top, vdd, d, x)
        return _law(above, vdd - d, inner - d, d)
    return _law(above, vdd - d, x - d, d)


@njit(cache=True)
def _lower_current(below, foot, vdd, s):
    """DC current of the stack below the pin's device with its source node at s."""
    if foot[5] > 0.0:
        return _law(foot, vdd, _pair_node(foot, below, vdd, 0.0, s), 0.0)
    return _law(below, vdd, s, 0.0)


@njit(cache=True)
def _static_upper(sw, above, top, vdd, gate, x, source):
    """Drain node of the pin's device where the stack above it carries the same current."""
    a, b = source, x
    fa = _upper_current(above, top, vdd, x, a) - _law(sw, gate - source, a - source, source)
    fb = _upper_current(above, top, vdd, x, b) - _law(sw, gate - source, b - source, source)
    if fa * fb >= 0.0:
        return a if abs(fa) <= abs(fb) else b
    c, side = a, 0
    for _ in range(STATIC_STEPS):
        trial = (a * fb - b * fa) / (fb - fa)
        done = abs(trial - c) < STATIC_TOLERANCE
        c = trial
        fc = _upper_current(above, top, vdd, x, c) - _law(sw, gate - source, c - source, source)
        if done or fc == 0.0:
            break
        a, b, fa, fb, side = _narrow(a, b, fa, fb, c, fc, side)
    return c


@njit(cache=True)
def _source_balance(sw, below, above, foot, top, vdd, gate, x, s):
    d = _static_upper(sw, above, top, vdd, gate, x, s) if above[5] > 0.0 else x
    return _law(sw, gate - s, d - s, s) - _lower_current(below, foot, vdd, s)


@njit(cache=True)
def _static_source(sw, below, above, foot, top, vdd, gate, x):
    """Source node of the pin's device where the stack below it carries the same current."""
    a, b = 0.0, x
    fa = _source_balance(sw, below, above, foot, top, vdd, gate, x, a)
    fb = _source_balance(sw, below, above, foot, top, vdd, gate, x, b)
    if fa * fb >= 0.0:
        return a if abs(fa) <= abs(fb) else b
    c, side = a, 0
    for _ in range(STATIC_STEPS):
        trial = (a * fb - b * fa) / (fb - fa)
        done = abs(trial - c) < STATIC_TOLERANCE
        c = trial
        fc = _source_balance(sw, below, above, foot, top, vdd, gate, x, c)
        if done or fc == 0.0:
            break
        a, b, fa, fb, side = _narrow(a, b, fa, fb, c, fc, side)
    return c


@njit(cache=True)
def static_current(sw, below, above, foot, top, vdd, gate, x):
    """DC current of the switching stack at a gate drive and output level."""
    if below[5] <= 0.0:
        d = _static_upper(sw, above, top, vdd, gate, x, 0.0) if above[5] > 0.0 else x
        return _law(sw, gate, d, sw[3])
    return _lower_current(below, foot, vdd, _static_source(sw, below, above, foot, top, vdd, gate, x))


@njit(cache=True)
def _net_current(sw, below, above, foot, top, op, op_below, op_above, vdd, g, x):
    return static_current(sw, below, above, foot, top, vdd, g, x) - \
        static_current(op, op_below, op_above, NO_DEVICE, NO_DEVICE, vdd, vdd - g, vdd - x)


@njit(cache=True)
def _static_gate(sw, below, above, foot, top, op, op_below, op_above, vdd, x):
    a, b = 0.0, vdd
    fa = _net_current(sw, below, above, foot, top, op, op_below, op_above, vdd, a, x)
    fb = _net_current(sw, below, above, foot, top, op, op_below, op_above, vdd, b, x)
    if fa * fb >= 0.0:
        return a if abs(fa) <= abs(fb) else b
    c, side = a, 0
    for _ in range(STATIC_STEPS):
        trial = (a * fb - b * fa) / (fb - fa)
        done = abs(trial - c) < STATIC_TOLERANCE
        c = trial
        fc = _net_current(sw, below, above, foot, top, op, op_below, op_above, vdd, c, x)
        if done or fc == 0.0:
            break
        a, b, fa, fb, side = _narrow(a, b, fa, fb, c, fc, side)
    return c


@njit(cache=True)
def _side_nodes(sw, below, above, foot, top, vdd, gate, x):
    """Source, drain and inner nodes of one side at DC."""
    s = _static_source(sw, below, above, foot, top, vdd, gate, x) if below[5] > 0.0 else 0.0
    d = _static_upper(sw, above, top, vdd, gate, x, s) if above[5] > 0.0 else x
    s_inner = _pair_node(foot, below, vdd, 0.0, s) if foot[5] > 0.0 and below[5] > 0.0 else 0.0
    d_inner = _pair_node(above, top, vdd, d, x) if top[5] > 0.0 and above[5] > 0.0 else x
    return s, d, s_inner, d_inner


@njit(cache=True)
def _active(below, above, foot, top, op_below, op_above, active):
    """Indices of the states that move, the output first; returns their count."""
    n = 1
    present = (below[5] > 0.0, above[5] > 0.0, op_below[5] > 0.0, op_above[5] > 0.0,
               foot[5] > 0.0 and below[5] > 0.0, top[5] > 0.0 and above[5] > 0.0)
    for k in range(6):
        if present[k]:
            active[n] = k + 1
            n += 1
    return n


@njit(cache=True)
def static_gates(sw, below, above, foot, top, op, op_below, op_above, vdd, xs):
    """Gate drive at which the switching and opposing stacks balance, per output level.

    A level starts from the two before it and takes Newton steps on the gate and
    the stack nodes together, which costs a few rate evaluations where the nested
    bracketed solves cost thousands. A level where Newton does not settle inside
    the rails takes the bracketed solves.
    """
    out = np.empty(xs.size)
    active = np.zeros(SIZE, np.int64)
    n = _active(below, above, foot, top, op_below, op_above, active)
    caps = np.zeros(12)
    caps[:6] = 1.0
    y, f, probe, step = np.zeros(SIZE), np.zeros(SIZE), np.zeros(SIZE), np.zeros(SIZE)
    previous, earlier = np.zeros(SIZE), np.zeros(SIZE)   # gate and nodes of the two levels before
    jacobian, work = np.zeros((SIZE, SIZE)), np.zeros((SIZE, SIZE))
    for i in range(xs.size):
        y[0] = xs[i]
        settled = False
        if i > 0:
            share = (xs[i] - xs[i - 1]) / (xs[i - 1] - xs[i - 2]) if i > 1 and xs[i - 1] != xs[i - 2] else 0.0
            g = previous[0] + share * (previous[0] - earlier[0])
            for p in range(1, n):
                k = active[p]
                y[k] = previous[k] + share * (previous[k] - earlier[k])
            fresh, size = True, math.inf
            for _ in range(STATIC_NEWTON):
                _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, 0.0, 1.0, caps, g, 0.0, y, f)
                if fresh:
                    _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, 0.0, 1.0, caps, g + PROBE, 0.0,
                           y, probe)
                    for q in range(n):
                        jacobian[q, 0] = (probe[active[q]] - f[active[q]]) / PROBE
                    for p in range(1, n):
                        k = active[p]
                        y[k] += PROBE
                        _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, 0.0, 1.0, caps, g, 0.0,
                               y, probe)
                        y[k] -= PROBE
                        for q in range(n):
                            jacobian[q, p] = (probe[active[q]] - f[active[q]]) / PROBE
                for q in range(n):
                    step[q] = f[active[q]]
                    for p in range(n):
                        work[q, p] = jacobian[q, p]
                _solve(work, step, n)
                g -= step[0]
                largest = abs(step[0])
                inside = 0.0 <= g <= vdd
                for p in range(1, n):
                    k = active[p]
                    y[k] -= step[p]
                    largest = max(largest, abs(step[p]))
                    inside = inside and 0.0 <= y[k] <= vdd
                if not inside or not math.isfinite(largest):
                    break
                if largest < STATIC_TOLERANCE:
                    settled = True
                    break
                fresh = largest > CONTRACTION * size
                size = largest
        if not settled:
            g = _static_gate(sw, below, above, foot, top, op, op_below, op_above, vdd, xs[i])
            y[1], y[2], y[5], y[6] = _side_nodes(sw, below, above, foot, top, vdd, g, xs[i])
            y[3], y[4], _, _ = _side_nodes(op, op_below, op_above, NO_DEVICE, NO_DEVICE, vdd, vdd - g, vdd - xs[i])
        out[i] = g
        earlier[:] = previous
        previous[0] = g
        previous[1:] = y[1:]
    return out


# RC LOAD
@njit(cache=True)
def _tail(y, node, first, r_load, c_load, c_node, sink_at, sink_c, vdd, f):
    """Rates of the RC tail behind the output node into f, and its current out of that node.

    The tail is r_load[0] from the output node to the first of its nodes,
    which carries c_load[0], then r_load[1] to the next with c_load[1]. Its
    nodes sit from first on, in the output's coordinates. The last node also
    carries sink_c, linear in how far it has moved through its swing between
    the fractions sink_at and held beyond them, where sink_at is not empty.
    """
    count = r_load.size
    upstream = node
    for i in range(count):
        here = first + i
        inflow = (y[upstream] - y[here]) / r_load[i]
        outflow = (y[here] - y[here + 1]) / r_load[i + 1] if i + 1 < count else 0.0
        cap = c_load[i]
        if i + 1 == count and sink_at.size:
            cap += np.interp(1.0 - y[here] / vdd, sink_at, sink_c)
        f[here] = (inflow - outflow) / cap
        upstream = here
    f[node] -= (y[node] - y[first]) / r_load[0] / c_node


# INTEGRATION
@njit(cache=True)
def _crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@njit(cache=True)
def _solve(a, b, n):
    """b <- a^-1 b for the leading n rows and columns, partial pivoting; a is overwritten."""
    for p in range(n):
        best = p
        for q in range(p + 1, n):
            if abs(a[q, p]) > abs(a[best, p]):
                best = q
        if best != p:
            for c in range(n):
                a[p, c], a[best, c] = a[best, c], a[p, c]
            b[p], b[best] = b[best], b[p]
        for q in range(p + 1, n):
            factor = a[q, p] / a[p, p]
            for c in range(p, n):
                a[q, c] -= factor * a[p, c]
            b[q] -= factor * b[p]
    for p in range(n - 1, -1, -1):
        total = b[p]
        for c in range(p + 1, n):
            total -= a[p, c] * b[c]
        b[p] = total / a[p, p]


@njit(cache=True)
def integrate(sw, below, above, foot, top, op, op_below, op_above, vdd, c_m, c_out, r_load, c_load, sink_at, sink_c,
              caps, starts, tau, t_end, curve_x, curve_offset, low, high, levels, ramp_steps, tail_steps, newton, move,
              side, side_c, side_start, side_opposing):
    """Falling crossings of each level per point (NaN where none), BDF2 in two phases.

    The state is the output, the nodes below and above the pin's device on
    each side and the inner nodes of the switching stacks; a node with no device
    on its far side stays where it started.
    With move 0 the steps are fixed, ramp_steps over the ramp and tail_steps over
    the tail, and every step takes newton iterations, each with a fresh Jacobian.
    With move above 0 a step is as long as the fixed one at most, and is cut so
    that no node moves by more than move volts at its extrapolated rate; Newton
    keeps its Jacobian while it contracts and stops once it has settled, and a
    step whose Newton does not settle within newton iterations is retried at a
    quarter of its length. A point stops once its output has crossed every level.
    c_out is the capacitance at the output node. An RC tail (r_load, c_load,
    sink_at, sink_c, see _tail) adds its nodes as states after the others; with
    none the load is c_out alone.
    A side net (side, a device vector with a width) hangs on the output
    through that device and is one more state after the stack nodes, with
    capacitance side_c and start side_start (see _side). With NO_DEVICE it is
    absent and the states are those above.
    """
    out = np.full((tau.size, levels.size), np.nan)
    tail = r_load.size
    sides = 1 if side[5] > 0.0 else 0
    first = SIZE + sides
    total = first + tail
    active = np.zeros(total, np.int64)
    n = _active(below, above, foot, top, op_below, op_above, active)
    for i in range(sides + tail):
        active[n] = SIZE + i
        n += 1
    moving = move > 0.0
    y, now, before, past = np.zeros(total), np.zeros(total), np.zeros(total), np.zeros(total)
    f, probe, step = np.zeros(total), np.zeros(total), np.zeros(total)
    rate, rate_before = np.zeros(total), np.zeros(total)
    jacobian, work = np.zeros((total, total)), np.zeros((total, total))

    for j in range(tau.size):
        now[0] = vdd
        now[1:SIZE] = starts
        now[SIZE:] = vdd
        if sides:
            now[SIZE] = side_start
        before[:] = now
        t, h_prev, found, failed = 0.0, 0.0, 0, False
        gate = _gate(vdd, 0.0, now[0], curve_x, curve_offset, low, high)
        _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, c_m, c_out[j], caps, gate, vdd / tau[j],
               now, rate)
        if sides:
            current = _side(side, vdd, side_opposing, now[SIZE], now[0])
            rate[0] += current / c_out[j]
            rate[SIZE] = -current / side_c
        if tail:
            _tail(now, 0, first, r_load, c_load, c_out[j], sink_at, sink_c, vdd, rate)
        rate_before[:] = rate

        for phase in range(2):
            if found == levels.size or failed:
                break
            start = 0.0 if phase == 0 else tau[j]
            stop = tau[j] if phase == 0 else t_end[j]
            steps = ramp_steps if phase == 0 else tail_steps
            fixed = (stop - start) / steps
            slope = vdd / tau[j] if phase == 0 else 0.0
            have_prev, i, last, retry = False, 0, False, 0
            while not last and found < levels.size:
                # step
                if not moving:
                    i += 1
                    h = fixed
                    t_new = start + i * h
                    last = i == steps
                else:
                    if retry == 0:
                        i += 1
                        fastest = 0.0
                        for p in range(n):
                            k = active[p]
                            ahead = 2.0 * rate[k] - rate_before[k] if have_prev else rate[k]
                            fastest = max(fastest, abs(rate[k]), abs(ahead))
                        h = fixed
                        if fastest * h > move:
                            h = move / fastest
                        if have_prev:
                            h = min(h, GROWTH * h_prev)
                    else:
                        h *= 0.25
                    if i > PHASE_STEPS or retry > RETRIES:
                        failed = True
                        break
                    t_new = t + h
                    last = t_new >= stop
                    if last:
                        t_new, h = stop, stop - t

                # BDF2 on the step ratio, backward Euler at the start of a phase
                if have_prev:
                    ratio = h / h_prev
                    weight = h * (1.0 + ratio) / (1.0 + 2.0 * ratio)
                    for k in range(total):
                        y[k] = now[k] + ratio * (now[k] - before[k])
                        past[k] = ((1.0 + ratio) ** 2 * now[k] - ratio ** 2 * before[k]) / (1.0 + 2.0 * ratio)
                else:
                    weight = h
                    y[:] = now
                    past[:] = now

                # Newton
                g = min(vdd * t_new / tau[j], vdd)
                settled, fresh, size = not moving, True, math.inf
                for _ in range(newton):
                    gate = _gate(vdd, g, y[0], curve_x, curve_offset, low, high)
                    _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, c_m, c_out[j], caps, gate,
                           slope, y, f)
                    if sides:
                        current = _side(side, vdd, side_opposing, y[SIZE], y[0])
                        f[0] += current / c_out[j]
                        f[SIZE] = -current / side_c
                    if tail:
                        _tail(y, 0, first, r_load, c_load, c_out[j], sink_at, sink_c, vdd, f)
                    if fresh:
                        for p in range(n):
                            k = active[p]
                            y[k] += PROBE
                            gate = _gate(vdd, g, y[0], curve_x, curve_offset, low, high)
                            _rates(sw, below, above, foot, top, op, op_below, op_above, vdd, c_m, c_out[j], caps,
                                   gate, slope, y, probe)
                            if sides:
                                current = _side(side, vdd, side_opposing, y[SIZE], y[0])
                                probe[0] += current / c_out[j]
                                probe[SIZE] = -current / side_c
                            if tail:
                                _tail(y, 0, first, r_load, c_load, c_out[j], sink_at, sink_c, vdd, probe)
                            y[k] -= PROBE
                            for q in range(n):
                                m = active[q]
                                jacobian[q, p] = (1.0 if q == p else 0.0) - weight * (probe[m] - f[m]) / PROBE
                    for q in range(n):
                        m = active[q]
                        step[q] = y[m] - past[m] - weight * f[m]
                        for p in range(n):
                            work[q, p] = jacobian[q, p]
                    _solve(work, step, n)
                    largest = 0.0
                    for q in range(n):
                        y[active[q]] -= step[q]
                        largest = max(largest, abs(step[q]))
                    if moving:
                        if not largest < vdd:
                            break
                        if largest <= SETTLED * vdd:
                            settled = True
                            break
                        fresh = largest > CONTRACTION * size
                        size = largest
                if not settled:
                    retry += 1
                    last = False
                    continue
                retry = 0

                # rates at the new state, from the BDF2 relation
                for q in range(n):
                    m = active[q]
                    rate_before[m] = rate[m]
                    rate[m] = (y[m] - past[m]) / weight

                for k in range(levels.size):
                    if math.isnan(out[j, k]) and now[0] >= levels[k] and y[0] < levels[k]:
                        out[j, k] = _crossing(t, t_new, now[0], y[0], levels[k])
                        found += 1
                before[:] = now
                now[:] = y
                t, h_prev, have_prev = t_new, h, True
    return out


# CHAINS
@njit(cache=True)
def _binned(bins, level, vdd):
    """Linear between the centres of equal bins over 0 to vdd, flat beyond the outer centres."""
    count = bins.size
    at = min(max(level / vdd * count - 0.5, 0.0), count - 1.0)
    below = min(int(at), count - 2)
    share = at - below
    return (1.0 - share) * bins[below] + share * bins[below + 1]


@njit(cache=True)
def _net_capacitance(rows, level, following, vdd):
    """Inner net capacitance at its own level, between the rows taken at the next output's levels.

    The rows stand at the next output's starting rail, mid rail and final
    rail, which in its stage's coordinates are vdd, vdd / 2 and 0.
    """
    count = rows.shape[0]
    at = min(max((vdd - following) / vdd * (count - 1), 0.0), count - 1.0)
    below = min(int(at), count - 2)
    share = at - below
    return (1.0 - share) * _binned(rows[below], level, vdd) + share * _binned(rows[below + 1], level, vdd)


@njit(cache=True)
def _chain_rates(links, vdd, c_m, kick, back, nets, c_out, caps, curve_x, curve_offset, lengths, low, high, g0, slope0,
                 y, past, weight, f):
    """Rates of every stage of a chain into f, one block of SIZE states a stage.

    Each stage's gate is the previous stage's output flipped into its own
    coordinates. An inner net's capacitance follows its own level and the
    next stage's output through nets.
    A link with a side device (a ninth row of links) has its side net after
    every stage's block, at count * SIZE + k, and the net's capacitance and
    opposing-kind flag at caps[k, 12:14].
    The slope of that gate, the next stage's output kicking back through
    kick and its stack nodes giving charge back through back, come from the
    BDF relation (y - past) / weight, so the Newton solve holds them
    implicitly. With weight 0 the later stages see no slope and no kick.
    """
    count = links.shape[0]
    for k in range(count):
        base = k * SIZE
        if k == 0:
            raw, slope = g0, slope0
        else:
            raw = vdd - y[base - SIZE]
            slope = -(y[base - SIZE] - past[base - SIZE]) / weight if weight > 0.0 else 0.0
        n = lengths[k]
        gate = _gate(vdd, raw, y[base], curve_x[k, :n], curve_offset[k, :n], low[k], high[k])
        d = links[k]
        c_here = c_out[k] + (_net_capacitance(nets[k], y[base], y[base + SIZE], vdd) if k + 1 < count else 0.0)
        _rates(d[0], d[1], d[2], d[3], d[4], d[5], d[6], d[7], vdd, c_m[k], c_here, caps[k], gate, slope,
               y[base:base + SIZE], f[base:base + SIZE])
        if links.shape[1] > 8 and d[8, 5] > 0.0:
            node = count * SIZE + k
            current = _side(d[8], vdd, caps[k, 13] > 0.0, y[node], y[base])
            f[base] += current / c_here
            f[node] = -current / caps[k, 12]
        if k + 1 < count and weight > 0.0:
            f[base] -= _binned(kick[k], y[base + SIZE], vdd) * (y[base + SIZE] - past[base + SIZE]) / weight / c_here
            for i in range(back.shape[1]):
                node = base + SIZE + 1 + i
                f[base] -= back[k, i] * (y[node] - past[node]) / weight / c_here


@njit(cache=True)
def integrate_chain(links, vdd, c_m, kick, back, nets, c_out, r_load, c_load, sink_at, sink_c, caps, starts, tau,
                    t_end, curve_x, curve_offset, lengths, low, high, levels, side_levels, ramp_steps, tail_steps, newton,
                    move, inner):
    """Falling crossings of each level by each stage's output per point, the stages integrated as one system.

    links holds the eight device vectors of each stage, c_out the capacitance
    of each stage's output per point, and caps and starts the stack nodes of
    each stage, all in the stage's own coordinates. Steps and Newton follow
    integrate. A point stops once the last output has crossed every level, or
    with inner once every output has. The RC tail hangs on the last output,
    as in integrate.
    A link's side net (see _chain_rates) starts at starts[k, SIZE - 1]. Its
    falling crossings of side_levels[k] follow the outputs' in the result,
    at count + k, and with inner a point also waits for each finite one.
    """
    count = links.shape[0]
    tail = r_load.size
    last_node = (count - 1) * SIZE
    first = count * (SIZE + 1)
    total = first + tail
    out = np.full((tau.size, 2 * count, levels.size), np.nan)
    active = np.zeros(total, np.int64)
    local = np.zeros(SIZE, np.int64)
    n = 0
    for k in range(count):
        d = links[k]
        m = _active(d[1], d[2], d[3], d[4], d[6], d[7], local)
        for p in range(m):
            active[n] = k * SIZE + local[p]
            n += 1
    sided = 0
    for k in range(count):
        if links[k, 8, 5] > 0.0:
            active[n] = count * SIZE + k
            n += 1
            for c in range(levels.size):
                sided += 1 if math.isfinite(side_levels[k, c]) else 0
    for i in range(tail):
        active[n] = first + i
        n += 1
    wanted = count * levels.size + sided if inner else levels.size
    moving = move > 0.0
    y, now, before, past = np.zeros(total), np.zeros(total), np.zeros(total), np.zeros(total)
    f, probe, step = np.zeros(total), np.zeros(total), np.zeros(total)
    rate, rate_before = np.zeros(total), np.zeros(total)
    jacobian, work = np.zeros((total, total)), np.zeros((total, total))

    for j in range(tau.size):
        for k in range(count):
            now[k * SIZE] = vdd
            now[k * SIZE + 1:(k + 1) * SIZE] = starts[k, :SIZE - 1]
        now[count * SIZE:] = vdd
        for k in range(count):
            if links[k, 8, 5] > 0.0:
                now[count * SIZE + k] = starts[k, SIZE - 1]
        before[:] = now
        t, h_prev, failed = 0.0, 0.0, False
        found = np.zeros(2 * count, np.int64)
        _chain_rates(links, vdd, c_m, kick, back, nets, c_out[j], caps, curve_x, curve_offset, lengths, low, high, 0.0,
                     vdd / tau[j], now, now, 0.0, rate)
        if tail:
            _tail(now, last_node, first, r_load, c_load, c_out[j, count - 1], sink_at, sink_c, vdd, rate)
        rate_before[:] = rate

        for phase in range(2):
            done = found[count - 1] if not inner else found.sum()
            if done == wanted or failed:
                break
            start = 0.0 if phase == 0 else tau[j]
            stop = tau[j] if phase == 0 else t_end[j]
            steps = ramp_steps if phase == 0 else tail_steps
            fixed = (stop - start) / steps
            slope = vdd / tau[j] if phase == 0 else 0.0
            have_prev, i, last, retry = False, 0, False, 0
            while not last and done < wanted:
                # step
                if not moving:
                    i += 1
                    h = fixed
                    t_new = start + i * h
                    last = i == steps
                else:
                    if retry == 0:
                        i += 1
                        fastest = 0.0
                        for p in range(n):
                            k = active[p]
                            ahead = 2.0 * rate[k] - rate_before[k] if have_prev else rate[k]
                            fastest = max(fastest, abs(rate[k]), abs(ahead))
                        h = fixed
                        if fastest * h > move:
                            h = move / fastest
                        if have_prev:
                            h = min(h, GROWTH * h_prev)
                    else:
                        h *= 0.25
                    if i > PHASE_STEPS or retry > RETRIES:
                        failed = True
                        break
                    t_new = t + h
                    last = t_new >= stop
                    if last:
                        t_new, h = stop, stop - t

                # BDF2 on the step ratio, backward Euler at the start of a phase
                if have_prev:
                    ratio = h / h_prev
                    weight = h * (1.0 + ratio) / (1.0 + 2.0 * ratio)
                    for k in range(total):
                        y[k] = now[k] + ratio * (now[k] - before[k])
                        past[k] = ((1.0 + ratio) ** 2 * now[k] - ratio ** 2 * before[k]) / (1.0 + 2.0 * ratio)
                else:
                    weight = h
                    y[:] = now
                    past[:] = now

                # Newton
                g = min(vdd * t_new / tau[j], vdd)
                settled, fresh, size = not moving, True, math.inf
                for _ in range(newton):
                    _chain_rates(links, vdd, c_m, kick, back, nets, c_out[j], caps, curve_x, curve_offset, lengths, low,
                                 high, g, slope, y, past, weight, f)
                    if tail:
                        _tail(y, last_node, first, r_load, c_load, c_out[j, count - 1], sink_at, sink_c, vdd, f)
                    if fresh:
                        for p in range(n):
                            k = active[p]
                            y[k] += PROBE
                            _chain_rates(links, vdd, c_m, kick, back, nets, c_out[j], caps, curve_x, curve_offset,
                                         lengths, low, high, g, slope, y, past, weight, probe)
                            if tail:
                                _tail(y, last_node, first, r_load, c_load, c_out[j, count - 1], sink_at, sink_c,
                                      vdd, probe)
                            y[k] -= PROBE
                            for q in range(n):
                                m = active[q]
                                jacobian[q, p] = (1.0 if q == p else 0.0) - weight * (probe[m] - f[m]) / PROBE
                    for q in range(n):
                        m = active[q]
                        step[q] = y[m] - past[m] - weight * f[m]
                        for p in range(n):
                            work[q, p] = jacobian[q, p]
                    _solve(work, step, n)
                    largest = 0.0
                    for q in range(n):
                        y[active[q]] -= step[q]
                        largest = max(largest, abs(step[q]))
                    if moving:
                        if not largest < vdd:
                            break
                        if largest <= SETTLED * vdd:
                            settled = True
                            break
                        fresh = largest > CONTRACTION * size
                        size = largest
                if not settled:
                    retry += 1
                    last = False
                    continue
                retry = 0

                for q in range(n):
                    m = active[q]
                    rate_before[m] = rate[m]
                    rate[m] = (y[m] - past[m]) / weight

                for k in range(count):
                    node = k * SIZE
                    for c in range(levels.size):
                        if math.isnan(out[j, k, c]) and now[node] >= levels[c] and y[node] < levels[c]:
                            out[j, k, c] = _crossing(t, t_new, now[node], y[node], levels[c])
                            found[k] += 1
                    if sided and links[k, 8, 5] > 0.0:
                        node = count * SIZE + k
                        for c in range(levels.size):
                            level = side_levels[k, c]
                            if math.isnan(out[j, count + k, c]) and now[node] >= level and y[node] < level:
                                out[j, count + k, c] = _crossing(t, t_new, now[node], y[node], level)
                                found[count + k] += 1
                done = found[count - 1] if not inner else found.sum()
                before[:] = now
                now[:] = y
                t, h_prev, have_prev = t_new, h, True
    return out
