import numpy as np

from zirc import kit
from zirc.flow.jobs.probe import T0, fields, internal_nodes, kit_header
from zirc.spice import deck
from zirc.spice.pool import Job


# NGSPICE
def tapped_subckt(cell, nets, device, net):
    """The probe subcircuit with the channel end of device on net moved to an extra port, tap."""
    lines = kit.cell_subckt(cell).splitlines()
    head = lines[0].split()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper() == device.upper():
            if words[1] == net:
                words[1] = "tap"
            elif words[3] == net:
                words[3] = "tap"
            else:
                raise ValueError(f"{cell}: {device} does not reach {net}")
            line = " ".join(words)
        body.append(line)
    return "\n".join([" ".join([".subckt", "zirc_probe", *head[2:], *nets, "tap"]), *body, ".ends"])


def side_job(arc, corner, output_edge, slew, load, side, device, step, stop):
    """One transient with every internal net recorded and an ammeter between device and the side net."""
    header, _ = kit_header(corner)
    nets = internal_nodes(arc.cell)
    rising = arc.input_rises(output_edge)
    text = deck.render("cell_tran_probe.sp", **{**fields(arc, header, "", rising), "sides": f"VSIDE n_tap n_{side} 0"},
                       probe=tapped_subckt(arc.cell, nets, device, side),
                       nodes=" ".join([*(f"n_{n}" for n in nets), "n_tap"]))
    point = {"params": {"slew": slew, "load": load, "t0": T0},
             "analysis": f"tran {step:.4g} {T0 + stop:.6g} 0 {step:.4g}",
             "measure": "zirc.flow.jobs.side:measure_side", "args": {"nets": nets}}
    return Job(f"side {arc.name} {output_edge} {corner.name}", text, [point])


def measure_side(ng, nets):
    time = ng.vector("time") - T0
    waves = {"time": time.tolist(), "in": ng.vector("in").tolist(), "out": ng.vector("out").tolist(),
             "i_side": ng.vector("i(vside)").tolist()}
    for net in nets:
        waves[net] = ng.vector(f"n_{net.lower()}").tolist()
    return waves


# FIGURES
def crossing(time, wave, level):
    """First time wave passes level, either way, after it started on the other side."""
    side = wave >= level
    hits = np.flatnonzero(side[:-1] != side[1:])
    if not hits.size:
        return np.nan
    i = hits[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def figures(time, wave, tau, low=None, high=None):
    """Delay from the input's 50% and 20-80% time of a node over its own swing, from low to high."""
    start, end = (wave[0], wave[-1]) if low is None else (low, high)
    at = [crossing(time, wave, start + f * (end - start)) for f in (0.2, 0.5, 0.8)]
    return at[1] - tau / 2, at[2] - at[0], at[1]
