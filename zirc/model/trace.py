import numpy as np
from scipy.integrate import solve_ivp

from zirc.flow.jobs.probe import T0, fields, internal_nodes, kit_header, probe_subckt
from zirc.model import kernel
from zirc.model.inverter import input_offsets
from zirc.model.stage import STATES
from zirc.spice import deck
from zirc.spice.pool import Job


# NGSPICE
def spice_job(arc, corner, output_edge, slew, load, step=0.05e-12, stop=300e-12):
    """One transient with the output and every internal net recorded."""
    header, _ = kit_header(corner)
    nets = internal_nodes(arc.cell)
    rising = arc.input_rises(output_edge)
    text = deck.render("cell_tran_probe.sp", **fields(arc, header, "", rising),
                       probe=probe_subckt(arc.cell, nets), nodes=" ".join(f"n_{n}" for n in nets))
    point = {"params": {"slew": slew, "load": load, "t0": T0},
             "analysis": f"tran {step:.4g} {T0 + stop:.6g} 0 {step:.4g}",
             "measure": "zirc.model.trace:measure_waves", "args": {"nets": nets}}
    return Job(f"waves {arc.name} {output_edge} {corner.name}", text, [point])


def measure_waves(ng, nets):
    time = ng.vector("time") - T0
    waves = {"time": time.tolist(), "in": ng.vector("in").tolist(), "out": ng.vector("out").tolist()}
    for net in nets:
        waves[net] = ng.vector(f"n_{net.lower()}").tolist()
    return waves


# MODEL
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
