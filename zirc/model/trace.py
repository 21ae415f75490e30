import numpy as np
from scipy.integrate import solve_ivp

from zirc.model import kernel
from zirc.model.inverter import input_offsets
from zirc.model.stage import STATES


def model_waves(stage, tau, load, stop, points=2000, max_step=0.02e-12):
    """The stage integrated with fine steps, states in volts from the switching rail, time from the ramp start.

    This is a reference trace beside the kernel's integration, not the kernel,
    so it takes the kernel's rate function and an implicit solver of scipy.
    """
    vdd = stage.vdd
    vectors = stage.vectors(stage.drive, stage.sc)
    x, offset = (np.array(v, float) for v in input_offsets(stage))
    low, high = (float(np.min(stage.curve_g)), float(np.max(stage.curve_g)))
    caps = stage.charges()
    c_out = load + stage.c_p + stage.c_m + stage.c_int
    sw, below, above, foot, top, op, op_below, op_above = vectors
    index = np.zeros(kernel.SIZE, np.int64)
    active = list(index[:kernel._active(below, above, foot, top, op_below, op_above, index)])
    starts = np.concatenate([[vdd], stage.starts()])

    def rates(t, state):
        y = starts.copy()
        y[active] = state
        g = min(vdd * t / tau, vdd)
        gate = kernel._gate(vdd, g, y[0], x, offset, low, high)
        f = np.zeros(kernel.SIZE)
        kernel._rates(*vectors, vdd, stage.c_m, c_out, caps, gate, vdd / tau if t < tau else 0.0, y, f)
        return f[active]

    start = starts[active]
    times, states = [], []
    for first, last in ((0.0, tau), (tau, stop)):
        grid = np.linspace(first, last, points)
        result = solve_ivp(rates, (first, last), start, method="Radau", t_eval=grid, max_step=max_step,
                           rtol=1e-9, atol=1e-9)
        times.append(result.t)
        states.append(result.y)
        start = result.y[:, -1]
    time = np.concatenate(times)
    values = np.concatenate(states, axis=1)
    out = {"time": time, "out": values[0]}
    for row, k in enumerate(active[1:], start=1):
        out[STATES[k - 1]] = values[row]
    return out


def chain_waves(chain, tau, load, swing=None, fine=False):
    """Every stage's output of a chain as the kernel integrates it, time from the ramp start.

    The kernel gives crossings only, so a trace is the time at which each
    output passes each fraction of its swing, in the stage's own coordinates
    (falling from VDD). A list of (time, volts) per stage, in chain order.
    """
    swing = np.linspace(0.01, 0.99, 99) if swing is None else np.asarray(swing, float)
    result, _ = chain.crossings(np.array([tau]), np.array([load]), swing=swing, inner=True, fine=fine)
    vdd = chain.vdd
    return [(result[0, k], (1.0 - swing) * vdd) for k in range(len(chain.stages))]


def stage_waves(stage, tau, load, swing=None, fine=False):
    """The output of a one-stage arc as the kernel integrates it, as chain_waves gives one stage."""
    from zirc.model.inverter import times

    swing = np.linspace(0.01, 0.99, 99) if swing is None else np.asarray(swing, float)
    found = times(stage, np.array([tau]), np.array([load]), swing, fine=fine)
    return [(found[0], (1.0 - swing) * stage.vdd)]


# SIDE NET
def side_state_waves(stage, tau, load, stop, points=4000):
    """Output and side net of a stage with a side state, integrated by scipy with the kernel's rates.

    Both come back in the stage's coordinates, time from the ramp start. The
    kernel gives crossings of the output only, so this is the trace of the
    side net beside ngspice's.
    """
    vdd = stage.vdd
    vectors = stage.vectors(stage.drive, stage.sc)
    side = stage.side_vector()
    x, offset = (np.array(v, float) for v in input_offsets(stage))
    low, high = float(np.min(stage.curve_g)), float(np.max(stage.curve_g))
    caps = stage.charges()
    c_out = load + stage.c_p + stage.c_m + stage.c_int
    index = np.zeros(kernel.SIZE, np.int64)
    active = list(index[:kernel._active(*vectors[1:5], *vectors[6:8], index)])
    starts = np.concatenate([[vdd], stage.starts()])

    def rates(t, state):
        y = starts.copy()
        y[active] = state[:-1]
        g = min(vdd * t / tau, vdd)
        gate = kernel._gate(vdd, g, y[0], x, offset, low, high)
        f = np.zeros(kernel.SIZE)
        kernel._rates(*vectors, vdd, stage.c_m, c_out, caps, gate, vdd / tau if t < tau else 0.0, y, f)
        current = kernel._side(side, vdd, stage.side_opposing, state[-1], y[0])
        f[0] += current / c_out
        return np.concatenate([f[active], [-current / stage.c_side]])

    start = np.concatenate([starts[active], [stage.side0]])
    times, states = [], []
    for first, last in ((0.0, tau), (tau, stop)):
        result = solve_ivp(rates, (first, last), start, method="Radau", t_eval=np.linspace(first, last, points),
                           max_step=min(tau, 200e-12) / 400, rtol=1e-8, atol=1e-9)
        times.append(result.t)
        states.append(result.y)
        start = result.y[:, -1]
    values = np.concatenate(states, axis=1)
    return np.concatenate(times), values[0], values[-1]
