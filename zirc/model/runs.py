import numpy as np

from zirc import kit
from zirc.model.arcs import instance_ports
from zirc.spice import deck
from zirc.spice.pool import Job

T0 = 20e-12
COUPLING_TAU = 20e-12
CHARGE_TAU = 160e-12


def fields(arc, header, netlist, input_rises=True):
    return dict(cell=arc.cell, pin=arc.pin, header=header, netlist=netlist,
                ports=instance_ports(arc), sides="",
                start="0" if input_rises else "{vdd}", end="{vdd}" if input_rises else "0",
                edge="rise" if input_rises else "fall")


def kit_header(corner):
    return deck.corner_header(corner), str(kit.cell_spice())


# TRANSFER CURVE
def vtc_job(arc, corner, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_vtc.sp", **fields(arc, header, netlist))
    point = {"params": {}, "analysis": f"dc vin 0 {corner.vdd:g} 1m", "measure": "zirc.model.runs:measure_vtc", "args": {}}
    return Job(f"vtc {arc.name} {corner.name}", text, [point])


def measure_vtc(ng):
    vin = ng.vector("v-sweep")
    vout = ng.vector("out")
    return {"vin": vin.tolist(), "vout": vout.tolist()}


def threshold(vin, vout, vdd):
    """Input at which the output crosses mid rail, and the curve's slope there."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    half = vdd / 2
    side = vout >= half
    flips = np.nonzero(side[:-1] != side[1:])[0]
    if flips.size != 1:
        raise ValueError(f"transfer curve crosses mid rail {flips.size} times")
    i = flips[0]
    v_m = vin[i] + (half - vout[i]) * (vin[i + 1] - vin[i]) / (vout[i + 1] - vout[i])
    window = (vin > v_m - 0.01) & (vin < v_m + 0.01)
    slope = np.polyfit(vin[window], vout[window], 1)[0]
    return float(v_m), float(slope)


# COUPLING CHARGE
def coupling_job(arc, corner, input_rises, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_coupling.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + COUPLING_TAU + 40e-12
    point = {"params": {"tau": COUPLING_TAU, "t0": T0}, "analysis": f"tran 0.05p {tstop:.6g} 0 0.05p",
             "measure": "zirc.model.runs:measure_coupling",
             "args": {"vdd": corner.vdd, "rising": input_rises}}
    return Job(f"coupling {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_coupling(ng, vdd, rising):
    time = ng.vector("time")
    current = ng.vector("i(vout)")
    vin = ng.vector("in")
    ng.command(f"dc vin 0 {vdd:g} 2m")
    out = ng.check("coupling dc")
    sweep = ng.vector("v-sweep")
    static = ng.vector("i(vout)")
    if sweep.size < 10:
        raise RuntimeError(f"coupling dc sweep is short: {out[-3:]}")
    conduction = np.interp(vin, sweep, static)
    charge = np.trapezoid(current - conduction, time)
    # current into the held source is charge leaving the output node
    return {"charge": float(charge)}


# INPUT CHARGE
def charge_job(arc, corner, input_rises, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_charge.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + CHARGE_TAU + 1.5e-9
    point = {"params": {"tau": CHARGE_TAU, "t0": T0, "load": 1e-18}, "analysis": f"tran 0.5p {tstop:.6g} 0 1p",
             "measure": "zirc.model.runs:measure_charge", "args": {}}
    return Job(f"charge {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_charge(ng):
    time = ng.vector("time")
    current = ng.vector("i(vin)")
    return {"charge": float(-np.trapezoid(current, time))}


# TRANSIENTS
def tran_job(arc, corner, output_edge, points, header=None, netlist=None, label=""):
    """points: (slew_20_80, load, predicted_delay, predicted_slew) in seconds and farads."""
    header, netlist = (header, netlist) if header else kit_header(corner)
    rising_in = arc.input_rises(output_edge)
    text = deck.render("cell_tran.sp", **fields(arc, header, netlist, rising_in))
    runs = []
    for slew, load, delay, out_slew in points:
        tau = slew / 0.6
        tstop = T0 + 1.25 * tau + 6 * (max(delay, 0) + out_slew) + 50e-12
        step = max(0.05e-12, out_slew / 60)
        runs.append({"params": {"slew": slew, "load": load, "t0": T0},
                     "analysis": f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
                     "fallbacks": [f"tran {step / 8:.4g} {tstop:.6g} 0 {step / 8:.4g}"],
                     "measure": "zirc.spice.measure:edge",
                     "args": {"vdd": corner.vdd, "t_in50": T0 + tau / 2, "out_rising": output_edge == "rise",
                              "node": "out"}})
    return Job(f"tran {arc.name} {output_edge} {corner.name} {label}", text, runs)


# INTERNAL NODES
PROBE_FREQUENCY = 1e9


def internal_nodes(cell):
    text = kit.cell_subckt(cell)
    ports = set(text.splitlines()[0].split()[2:])
    nets = set()
    for line in text.splitlines()[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets.update(words[1:5])
    return sorted(nets - ports - {"VDD", "VSS"})


def probe_subckt(cell, nodes):
    """The kit's subcircuit with its internal nodes brought out as extra ports."""
    lines = kit.cell_subckt(cell).splitlines()
    head = lines[0].split()
    return "\n".join([" ".join([".subckt", "zirc_probe", *head[2:], *nodes]), *lines[1:-1], ".ends"])


def nodes_job(arc, corner, input_rises, header=None, netlist=None):
    header, _ = (header, netlist) if header else kit_header(corner)
    nodes = internal_nodes(arc.cell)
    fields_ = fields(arc, header, "", input_rises)
    text = deck.render("cell_nodes.sp", cell=arc.cell, pin=arc.pin, header=header,
                       probe=probe_subckt(arc.cell, nodes), ports=fields_["ports"], sides="",
                       nodes=" ".join(f"n_{n}" for n in nodes),
                       amplitudes=" ".join(f"a{i}=0" for i in range(len(nodes))),
                       sources="\n".join(f"I{i} 0 n_{n} dc 0 ac {{a{i}}}" for i, n in enumerate(nodes)))
    start, end = (0.0, corner.vdd) if input_rises else (corner.vdd, 0.0)
    point = {"params": {"vin": start}, "analysis": "op", "measure": "zirc.model.runs:measure_nodes",
             "args": {"nodes": nodes, "start": start, "final": end}}
    return Job(f"nodes {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def _node_capacitances(ng, nodes, vin):
    values = {}
    for i, node in enumerate(nodes):
        for j in range(len(nodes)):
            ng.command(f"alterparam a{j}={1 if j == i else 0}")
        ng.command(f"alterparam vin={vin:.10g}")
        ng.command("reset")
        ng.command(f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
        ng.check(f"nodes ac {node}")
        admittance = 1.0 / ng.complex_vector(f"n_{node.lower()}")[0]
        values[node] = float(admittance.imag / (2 * np.pi * PROBE_FREQUENCY))
    return values


def measure_nodes(ng, nodes, start, final):
    """Swing and capacitance of each internal node between the two input states.

    The capacitance is the smaller of the node's small-signal capacitances in
    the two states. Where every device of a stack is on, their channels more
    than double the figure, and a mean of the two states overstated the charge.
    """
    if not nodes:
        return {"charge": 0.0, "nodes": {}}
    before = {n: float(ng.vector(f"n_{n.lower()}")[0]) for n in nodes}
    ng.command(f"alterparam vin={final:.10g}")
    ng.command("reset")
    ng.command("op")
    ng.check("nodes final")
    after = {n: float(ng.vector(f"n_{n.lower()}")[0]) for n in nodes}
    first = _node_capacitances(ng, nodes, start)
    last = _node_capacitances(ng, nodes, final)
    result = {n: {"before": before[n], "after": after[n], "capacitance": min(first[n], last[n])} for n in nodes}
    charge = sum(abs(r["before"] - r["after"]) * r["capacitance"] for r in result.values())
    return {"charge": float(charge), "nodes": result}
