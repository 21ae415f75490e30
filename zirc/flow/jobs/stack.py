from dataclasses import dataclass

import numpy as np

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import read_cell
from zirc.model.arcs import EDGES, instance_ports
from zirc.model.stage import MOVES, link_edge, links, stack_nodes
from zirc.spice import deck
from zirc.spice.pool import Job

T0 = 20e-12
COUPLING_TAU = 20e-12
CHARGE_TAU = 160e-12


def fields(arc, header, netlist, input_rises=True, wiring=None):
    return dict(cell=arc.cell, pin=arc.pin, header=header, netlist=netlist,
                ports=wiring.ports if wiring else instance_ports(arc), sides=wiring.sides if wiring else "",
                start="0" if input_rises else "{vdd}", end="{vdd}" if input_rises else "0",
                edge="rise" if input_rises else "fall")


def kit_header(corner):
    return deck.corner_header(corner), str(kit.cell_spice())


# TRANSFER CURVE
def vtc_job(arc, corner, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_vtc.sp", **fields(arc, header, netlist))
    point = {"params": {}, "analysis": f"dc vin 0 {corner.vdd:g} 1m", "measure": "zirc.flow.jobs.stack:measure_vtc", "args": {}}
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
    """Whole charge into the held output with the internal nets free, the reference for stack_coupling_job."""
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_coupling.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + COUPLING_TAU + 40e-12
    point = {"params": {"tau": COUPLING_TAU, "t0": T0}, "analysis": f"tran 0.05p {tstop:.6g} 0 0.05p",
             "measure": "zirc.flow.jobs.stack:measure_coupling",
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
             "measure": "zirc.flow.jobs.stack:measure_charge", "args": {}}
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
        # 18 steps over the output's 20% to 80% time. Against a sixtieth of it, delays moved by under 0.9 ps
        # and slews by under 0.11% on 28 points of four cells at typ_1p20V_25C, for about half the CPU.
        step = max(0.05e-12, out_slew / 30)
        runs.append({"params": {"slew": slew, "load": load, "t0": T0},
                     "analysis": f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
                     "fallbacks": [f"tran {step / 8:.4g} {tstop:.6g} 0 {step / 8:.4g}"],
                     "measure": "zirc.spice.measure:edge",
                     "args": {"vdd": corner.vdd, "t_in50": T0 + tau / 2, "out_rising": output_edge == "rise",
                              "node": "out"}})
    return Job(f"tran {arc.name} {output_edge} {corner.name} {label}", text, runs)


# INTERNAL NODES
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


# STACK TERMS
STACK_T0 = 10e-12
STACK_TAU = 20e-12
STACK_SETTLE = 30e-12
STACK_STEP = 0.2e-12
SWEEP_POINTS = 120
MIN_SWING = 1e-3   # V
KICK_BINS = 10
NET_TAU = 400e-12
NEXT_LEVELS = 3   # next stage's output at its starting rail, mid rail and final rail
STATES = ("s", "d", "os", "od", "si", "di")   # stack node states, in the kernel's order
STACK_STATES = len(STATES)
STILL_SWING = 0.1  # V, past the rail; 18.6 ps into 1 fF at typ moved net2 of sg13g2_nand3_1 by 72 mV
TOP_LEVEL = {"VDD": "vdd", "VSS": "vss"}


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """Nodes on the ports and internal nets of the probe instance, and the sources that hold the pins."""
    ports: str
    nodes: str
    sides: str
    nets: tuple     # internal nets on n_<net>, which a deck can hold or drive


def arc_wiring(arc):
    nets = internal_nodes(arc.cell)
    return Wiring(instance_ports(arc), " ".join(f"n_{n}" for n in nets), "", tuple(nets))


def _checked_nets(cell, nets, wiring=None):
    known = set(internal_nodes(cell))
    unknown = sorted(set(nets) - known)
    if unknown:
        raise StackError(f"{cell} has no internal nets {unknown}; its internal nets are {sorted(known)}")
    if wiring:
        taken = sorted(set(nets) - set(wiring.nets))
        if taken:
            raise StackError(f"{cell}: nets {taken} are the input or output of the stage, not held or driven")


def stack_subckt(cell, nodes, inside, bottom):
    """The probe subcircuit with the channel ends that join `inside` to `bottom` moved onto an extra port, far."""
    lines = kit.cell_subckt(cell).splitlines()
    head = lines[0].split()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            drain, source = words[1], words[3]
            if drain == bottom and source in inside:
                words[1] = "far"
            elif source == bottom and drain in inside:
                words[3] = "far"
            line = " ".join(words)
        body.append(line)
    return "\n".join([" ".join([".subckt", "zirc_probe", *head[2:], *nodes, "far"]), *body, ".ends"])


def _ports(arc, output="out"):
    return " ".join(output if word == "out" else word for word in instance_ports(arc).split())


def _holds(levels):
    return "\n".join(f"VH_{net} n_{net} 0 {value:.6g}" for net, value in sorted(levels.items()))


def _stack_analysis(tau=None):
    return f"tran {STACK_STEP:.3g} {STACK_T0 + (tau or STACK_TAU) + STACK_SETTLE:.6g} 0 {STACK_STEP:.3g}"


def _integrate(ng, currents, sweep_source, lo, hi, label):
    """Charge of each current beyond its DC value at the same source voltage, over the run."""
    time = ng.vector("time")
    driven = ng.vector(sweep_source[1])
    waves = {name: sum(ng.vector(f"i({s})") for s in sources) for name, sources in currents.items()}
    step = (hi - lo) / SWEEP_POINTS
    # ngspice can stop a sweep one step short of its end, and a clamped end point
    # is then integrated over the whole settled tail, so the sweep overshoots both ends
    ng.command(f"dc {sweep_source[0]} {lo - 2 * step:.10g} {hi + 2 * step:.10g} {step:.6g}")
    out = ng.check(f"{label} dc")
    sweep = ng.vector("v-sweep")
    if sweep.size < SWEEP_POINTS:
        raise RuntimeError(f"{label} dc sweep is short: {out[-3:]}")
    charges = {}
    for name, sources in currents.items():
        static = sum(ng.vector(f"i({s})") for s in sources)
        charges[name] = float(np.trapezoid(waves[name] - np.interp(driven, sweep, static), time))
    return charges


# internal net levels
def levels_job(arc, corner, input_rises, header=None, netlist=None):
    header, _ = (header, netlist) if header else kit_header(corner)
    nets = internal_nodes(arc.cell)
    text = deck.render("cell_levels.sp", cell=arc.cell, pin=arc.pin, header=header,
                       probe=probe_subckt(arc.cell, nets), sides="",
                       free=" ".join([_ports(arc), *(f"n_{n}" for n in nets)]),
                       held=" ".join([_ports(arc, "mid"), *(f"m_{n}" for n in nets)]))
    start, end = (0.0, corner.vdd) if input_rises else (corner.vdd, 0.0)
    point = {"params": {"vin": start}, "analysis": "op", "measure": "zirc.flow.jobs.stack:measure_levels",
             "args": {"nets": nets, "final": end}}
    return Job(f"levels {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_levels(ng, nets, final):
    """DC level of each internal net at both input states, with the output free and held at mid rail."""
    first = {n: (float(ng.vector(f"n_{n.lower()}")[0]), float(ng.vector(f"m_{n.lower()}")[0])) for n in nets}
    ng.command(f"alterparam vin={final:.10g}")
    ng.command("reset")
    ng.command("op")
    ng.check("levels final")
    last = {n: (float(ng.vector(f"n_{n.lower()}")[0]), float(ng.vector(f"m_{n.lower()}")[0])) for n in nets}
    return {"nodes": {n: {"before": first[n][0], "after": last[n][0], "held_start": first[n][1],
                          "held_end": last[n][1]} for n in nets}}


# node charge
def node_job(arc, corner, net, inside, bottom, swing, vin, vout, holds, header=None, extra="", wiring=None,
             binned=False, tau=None):
    """Charge that `net` and the nets of its collapsed stack take from `swing[0]` to `swing[1]`."""
    header = header or kit_header(corner)[0]
    nets = internal_nodes(arc.cell)
    wiring = wiring or arc_wiring(arc)
    _checked_nets(arc.cell, {net, *inside, *holds}, wiring)
    if net not in inside:
        raise StackError(f"{arc.name}: driven net {net} is not among the nets it carries {sorted(inside)}")
    if bottom is not None and bottom not in (*TOP_LEVEL, arc.output):
        raise StackError(f"{arc.name}: stack of {net} ends on {bottom}, not a rail or the output {arc.output}")
    v0, v1 = swing
    checked_swing(net, v0, v1)
    text = deck.render("cell_stack_node.sp", cell=arc.cell, pin=arc.pin, header=header, net=net,
                       probe=stack_subckt(arc.cell, nets, inside, bottom), sides=wiring.sides,
                       vin=f"{vin:.6g}", vout=f"{vout:.6g}", v0=f"{v0:.6g}", v1=f"{v1:.6g}",
                       far=TOP_LEVEL.get(bottom, "out") if bottom else "vss",
                       holds=_holds({n: v for n, v in holds.items() if n != net}),
                       ports=wiring.ports, nodes=wiring.nodes, extra=extra)
    point = {"params": {"t0": STACK_T0, "tau": tau or STACK_TAU}, "analysis": _stack_analysis(tau),
             "measure": "zirc.flow.jobs.stack:measure_node", "args": {"net": net, "v0": v0, "v1": v1}}
    if binned:
        point["args"]["vdd"] = corner.vdd
    return Job(f"node {net} {arc.name} {corner.name}", text, [point])


def checked_swing(net, v0, v1):
    if not abs(v1 - v0) >= MIN_SWING:
        raise StackError(f"net {net} is driven over {abs(v1 - v0) * 1e3:.2f} mV, less than the "
                         f"{MIN_SWING * 1e3:g} mV that a charge is measured over")
    return v1 - v0


def measure_node(ng, net, v0, v1, vdd=None):
    """Charge into the driven net and out through the far end of its stack, per volt of its swing.

    With vdd, also per bin of the net's level in its own stage's coordinates
    (output falling from VDD), as the kick is taken.
    """
    checked_swing(net, v0, v1)
    time, driven = ng.vector("time"), ng.vector(f"n_{net.lower()}")
    current = ng.vector("i(vnode)") + ng.vector("i(vfar)")
    charges = _integrate(ng, {"node": ("vnode", "vfar")}, ("vnode", f"n_{net.lower()}"),
                         min(v0, v1), max(v0, v1), f"node {net}")
    # current into a source's positive end leaves the net
    charge = -charges["node"]
    out = {"charge": charge, "capacitance": charge / (v1 - v0)}
    if vdd is not None:
        static = ng.vector("i(vnode)") + ng.vector("i(vfar)")
        excess = -(current - np.interp(driven, ng.vector("v-sweep"), static))
        out["curve"] = _bins(time, driven, excess, v0, v1, vdd, abs(charge))
    return out


def _bins(time, driven, excess, v0, v1, vdd, whole):
    """Charge per volt in KICK_BINS bins of the level in stage coordinates, from a ramp of the driven source.

    Bins outside the swing take the nearest bin inside it, and the bins are
    scaled so that the swing holds the whole charge with its settling tail.
    """
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))])
    low, high = min(v0, v1), max(v0, v1)
    ramp = np.flatnonzero((driven > low) & (driven < high))
    if ramp.size < 2 * KICK_BINS:
        raise StackError(f"{ramp.size} samples on the ramp, too few for {KICK_BINS} bins")
    rising = v1 > v0
    level = vdd - driven[ramp] if rising else driven[ramp]
    order = np.argsort(level)
    edges = np.linspace(0.0, vdd, KICK_BINS + 1)
    lo, hi = (vdd - high, vdd - low) if rising else (low, high)
    clipped = np.clip(edges, lo, hi)
    widths = np.diff(clipped)
    at_edges = np.interp(clipped, level[order], charge[ramp][order])
    inside = widths > 0.2 * vdd / KICK_BINS
    centres = 0.5 * (edges[1:] + edges[:-1])
    bins = np.abs(np.diff(at_edges)[inside]) / widths[inside]
    bins = np.interp(centres, centres[inside], bins)
    return (bins * whole / max(float(bins @ widths), 1e-30)).tolist()


# input injection
def _held_nets(arc, levels, wiring):
    """Internal nets of the instance, each of which must have a level to be held at."""
    nets = list(wiring.nets)
    _checked_nets(arc.cell, levels, wiring)
    missing = sorted(set(nets) - set(levels))
    if missing:
        raise StackError(f"{arc.name}: no level to hold nets {missing} at")
    return nets


def injection_job(arc, corner, input_rises, levels, vout, header=None, extra="", wiring=None):
    """Charge that the input ramp pushes into every internal net, each held at its level."""
    header = header or kit_header(corner)[0]
    wiring = wiring or arc_wiring(arc)
    nets = _held_nets(arc, levels, wiring)
    text = deck.render("cell_stack_injection.sp", **fields(arc, header, "", input_rises, wiring),
                       probe=probe_subckt(arc.cell, internal_nodes(arc.cell)), vout=f"{vout:.6g}",
                       holds=_holds(levels), nodes=wiring.nodes, extra=extra)
    point = {"params": {"t0": STACK_T0, "tau": STACK_TAU}, "analysis": _stack_analysis(),
             "measure": "zirc.flow.jobs.stack:measure_injection",
             "args": {"nets": nets, "vdd": corner.vdd, "rising": input_rises}}
    return Job(f"injection {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_injection(ng, nets, vdd, rising):
    """Charge pushed into each held net per volt of input, positive where a rising input pushes charge in."""
    if not nets:
        return {"nodes": {}}
    charges = _integrate(ng, {n: (f"vh_{n.lower()}",) for n in nets}, ("vin", "in"), 0.0, vdd, "injection")
    swing = vdd if rising else -vdd
    return {"nodes": {n: {"charge": charges[n], "injection": charges[n] / swing} for n in nets}}


# gate-drain coupling
def stack_coupling_job(arc, corner, input_rises, levels, header=None, extra="", wiring=None):
    """Coupling charge into the held output with every internal net held at its level."""
    header = header or kit_header(corner)[0]
    wiring = wiring or arc_wiring(arc)
    _held_nets(arc, levels, wiring)
    text = deck.render("cell_stack_coupling.sp", **fields(arc, header, "", input_rises, wiring),
                       probe=probe_subckt(arc.cell, internal_nodes(arc.cell)), holds=_holds(levels),
                       nodes=wiring.nodes, extra=extra)
    point = {"params": {"t0": STACK_T0, "tau": STACK_TAU}, "analysis": _stack_analysis(),
             "measure": "zirc.flow.jobs.stack:measure_stack_coupling", "args": {"vdd": corner.vdd}}
    return Job(f"stack coupling {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_stack_coupling(ng, vdd):
    charges = _integrate(ng, {"out": ("vout",)}, ("vin", "in"), 0.0, vdd, "stack coupling")
    return {"charge": charges["out"], "c_m": abs(charges["out"]) / vdd}


# PLAN OF AN ARC EDGE
def node_plan(arc, corner, input_rises, levels, charged=None):
    """Swing, input and output levels and holds of every internal net that the model carries.

    A net is driven with the input at its final level and the output held at mid
    rail. The injection is taken with the nets held where they start, so the two
    legs together join the state before the edge to the state after it. A net
    that sits still in DC is driven to where it goes during the edge: on the
    switching side to its level with the pin device on and the output at mid
    rail, on the opposing side past its rail, where the input's injection
    pushes it while the pin device turns off. Of the other nets, those among
    charged (every net where None) that move are charged through the output.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    stack = stack_nodes(arc, output_edge)
    missing = sorted({n for node in stack for n in node.inside} - set(levels))
    if missing:
        raise StackError(f"{arc.name}: no DC levels of nets {missing}")
    vin = corner.vdd if input_rises else 0.0
    state = {node.net for node in stack}
    carried = {n for node in stack for n in node.inside}
    plans = []
    for node in stack:
        level = levels[node.net]
        switching = node.name in ("s", "d", "si", "di")
        end = level["after"]
        if abs(end - level["before"]) <= MOVES:
            past = -STILL_SWING if node.kind == "n" else STILL_SWING
            end = level["held_end"] if switching else level["before"] + past
        holds = {n: levels[n]["held_end"] for n in state - node.inside}
        plans.append({"net": node.net, "name": node.name, "inside": sorted(node.inside), "bottom": node.bottom,
                      "swing": (level["before"], end), "vin": vin, "vout": corner.vdd / 2, "holds": holds})
    for net in sorted(set(levels if charged is None else set(levels) & set(charged)) - carried):
        level = levels[net]
        if abs(level["after"] - level["before"]) > MOVES:
            plans.append({"net": net, "name": "int", "inside": [net], "bottom": None,
                          "swing": (level["before"], level["after"]), "vin": vin, "vout": corner.vdd / 2,
                          "holds": {n: levels[n]["held_end"] for n in state}})
    return plans


def stack_jobs(arc, corner, input_rises, levels, header=None, wiring=None, charged=None):
    """Coupling, injection and node charge jobs of one arc and input edge, given the levels of its nets."""
    before = {n: v["before"] for n, v in levels.items()}
    start = {n: v["held_start"] for n, v in levels.items()}
    output_start = 0.0 if arc.input_rises("rise") == input_rises else corner.vdd
    plans = node_plan(arc, corner, input_rises, levels, charged)
    jobs = [stack_coupling_job(arc, corner, input_rises, start, header, wiring=wiring),
            injection_job(arc, corner, input_rises, before, output_start, header, wiring=wiring)]
    for plan in plans:
        jobs.append(node_job(arc, corner, plan["net"], set(plan["inside"]), plan["bottom"], plan["swing"],
                             plan["vin"], plan["vout"], plan["holds"], header, wiring=wiring))
    return plans, jobs


def stack_terms(plans, levels, results):
    """C_M and per net levels, capacitance and injection, from the results of stack_jobs."""
    coupling, injection, *charges = results
    nodes = {n: dict(v) for n, v in levels.items()}
    for net, values in injection["nodes"].items():
        nodes[net]["injection"] = values["injection"]
    for plan, charge in zip(plans, charges):
        nodes[plan["net"]].update(name=plan["name"], swing=list(plan["swing"]), capacitance=charge["capacitance"])
    return {"c_m": coupling["c_m"], "coupling_charge": coupling["charge"], "nodes": nodes}


# CHAIN STAGES
def node_of(arc, net):
    """Deck node of a net of the cell: the pin and output by their instance names, the rest brought out."""
    return "in" if net == arc.pin else "out" if net == arc.output else f"n_{net}"


def _stage_deck(arc, corner, link, sources, header=None, extra=""):
    header = header or kit_header(corner)[0]
    nets = internal_nodes(arc.cell)
    return deck.render("cell_stage.sp", cell=arc.cell, index=link.index, pin=arc.pin, net_in=link.pin,
                       net_out=link.output, header=header, probe=probe_subckt(arc.cell, nets),
                       sources="\n".join(sources), ports=instance_ports(arc),
                       nodes=" ".join(f"n_{n}" for n in nets), extra=extra)


def _pin_held(arc, link, level):
    return [] if link.pin == arc.pin else [f"VPIN in 0 {level:.6g}"]


def rises_into(arc, index, input_rises):
    """Whether the input net of the stage at index rises with the arc's input."""
    return input_rises if index % 2 == 0 else not input_rises


def stage_vtc_job(arc, corner, index, header=None):
    """Transfer curve of one stage, swept from its own input net with the pin held where that net settles high.

    The model drives each stage with the previous stage's own waveform, so each
    curve maps the stage's input net to its output net alone.
    """
    link = links(arc, "rise")[index]
    level = corner.vdd if rises_into(arc, index, True) else 0.0
    sources = [f"VIN {node_of(arc, link.pin)} 0 0", *_pin_held(arc, link, level)]
    text = _stage_deck(arc, corner, link, sources, header)
    point = {"params": {}, "analysis": f"dc vin 0 {corner.vdd:g} 1m", "measure": "zirc.flow.jobs.stack:measure_stage_vtc",
             "args": {"node": node_of(arc, link.output)}}
    return Job(f"stage vtc {index} {arc.name} {corner.name}", text, [point])


def measure_stage_vtc(ng, node):
    return {"vin": ng.vector("v-sweep").tolist(), "vout": ng.vector(node.lower()).tolist()}


def stage_coupling_job(arc, corner, index, input_rises, header=None, extra=""):
    """Coupling charge from one stage's input net into its output net held at mid rail, the pin at its final level."""
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    link = links(arc, output_edge)[index]
    rising = rises_into(arc, index, input_rises)
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    sources = [f"VIN {node_of(arc, link.pin)} 0 pwl(0 {start} {{t0}} {start} {{t0+tau}} {end})",
               f"VHOLD {node_of(arc, link.output)} 0 {corner.vdd / 2:.6g}",
               *_pin_held(arc, link, corner.vdd if input_rises else 0.0)]
    text = _stage_deck(arc, corner, link, sources, header, extra)
    point = {"params": {"t0": STACK_T0, "tau": STACK_TAU}, "analysis": _stack_analysis(),
             "measure": "zirc.flow.jobs.stack:measure_stage_coupling",
             "args": {"vdd": corner.vdd, "node": node_of(arc, link.pin)}}
    return Job(f"stage coupling {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_stage_coupling(ng, vdd, node):
    charges = _integrate(ng, {"out": ("vhold",)}, ("vin", node.lower()), 0.0, vdd, "stage coupling")
    return {"charge": charges["out"], "c_m": abs(charges["out"]) / vdd}


def kick_job(arc, corner, index, input_rises, header=None, extra=""):
    """Kick back into the output net of the stage at index from the next stage's output, per volt.

    The net is held at mid rail and the pin at its final level, and the next
    stage's output is driven over its swing.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    link, following = links(arc, output_edge)[index:index + 2]
    rising = link_edge(arc, following.index, output_edge) == "rise"
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    sources = [f"VIN {node_of(arc, link.output)} 0 {corner.vdd / 2:.6g}",
               f"VHOLD {node_of(arc, following.output)} 0 pwl(0 {start} {{t0}} {start} {{t0+tau}} {end})",
               f"VPIN in 0 {corner.vdd if input_rises else 0.0:.6g}"]
    text = _stage_deck(arc, corner, following, sources, header, extra)
    point = {"params": {"t0": STACK_T0, "tau": STACK_TAU}, "analysis": _stack_analysis(),
             "measure": "zirc.flow.jobs.stack:measure_kick",
             "args": {"vdd": corner.vdd, "node": node_of(arc, following.output), "rising": rising}}
    return Job(f"kick {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_kick(ng, vdd, node, rising):
    """Kick over the whole swing, and per bin of the driving output in its own stage's coordinates.

    The device charges are far from linear near the rails, so the kick at mid
    swing, where a slow edge spends its 20% to 80% time, is below its average.
    The bins come from the charge during the ramp against the driven level,
    scaled to the whole charge with the settling tail.
    """
    time, driven, current = ng.vector("time"), ng.vector(node.lower()), ng.vector("i(vin)")
    charges = _integrate(ng, {"net": ("vin",)}, ("vhold", node.lower()), 0.0, vdd, "kick")
    excess = current - np.interp(driven, ng.vector("v-sweep"), ng.vector("i(vin)"))
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    return {"charge": charges["net"], "kick": abs(charges["net"]) / vdd,
            "curve": _bins(time, driven, excess, start, end, vdd, abs(charges["net"]))}


def chain_jobs(arc, corner, input_rises, levels, header=None):
    """Coupling of every stage, and capacitance and kick back of every inner net, of a chain arc at one input edge.

    An inner net is driven over its swing with the pin at its final level and
    the next stage's output held, once at each of next_levels. The kick is
    measured apart, so the net's charge holds the next stage's gate-drain share
    at a held output only.
    The stack nodes of both stages are held at their levels after the edge,
    because the model charges them itself. A stack node left free follows a
    net through a conducting device, and 1.2 fF of net3 and net4 went into net6 of
    sg13g2_mux2_1 from S at typ_1p20V_25C.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    chain = links(arc, output_edge)
    states = [{node.net for node in stack_nodes(link, link_edge(arc, link.index, output_edge))} for link in chain]
    missing = sorted(({link.output for link in chain[:-1]} | set().union(*states)) - set(levels))
    if missing:
        raise StackError(f"{arc.name}: no DC levels of inner nets {missing}")
    # a stacked link takes its C_M from its own stack terms (link_jobs)
    stacked = {link.index for link in stacked_links(arc, input_rises)}
    jobs = [stage_coupling_job(arc, corner, link.index, input_rises, header) for link in chain
            if link.index not in stacked]
    vin = corner.vdd if input_rises else 0.0
    for link, following in zip(chain, chain[1:]):
        level = levels[link.output]
        held = {net: levels[net]["after"] for net in states[link.index] | states[following.index]}
        for next_level in next_levels(arc, following, output_edge, corner.vdd):
            if following.output == arc.output:
                holds, vout = held, next_level
            else:
                holds, vout = held | {following.output: next_level}, corner.vdd / 2
            jobs.append(node_job(arc, corner, link.output, {link.output}, None, (level["before"], level["after"]),
                                 vin, vout, holds, header, binned=True, tau=NET_TAU))
    jobs.extend(kick_job(arc, corner, link.index, input_rises, header) for link in chain[:-1])
    return jobs


def back_jobs(arc, corner, input_rises, levels, header=None, extra=""):
    """Charge into each inner net per volt of each stack node of the stage that it drives.

    The net and the next stage's output are held at mid rail, the pin at its
    final level, and the other stack nodes of both stages where they settle.
    A node that stays still in DC is driven from rail to rail.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    chain = links(arc, output_edge)
    states = [stack_nodes(link, link_edge(arc, link.index, output_edge)) for link in chain]
    missing = sorted({node.net for nodes in states for node in nodes} - set(levels))
    if missing:
        raise StackError(f"{arc.name}: no DC levels of stack nodes {missing}")
    plans, jobs = [], []
    for link, following in zip(chain, chain[1:]):
        for node in states[following.index]:
            level = levels[node.net]
            swing = (level["before"], level["after"])
            if abs(swing[1] - swing[0]) <= MOVES:
                swing = (0.0, corner.vdd) if swing[0] < corner.vdd / 2 else (corner.vdd, 0.0)
            holds = {other.net: levels[other.net]["after"] for other in states[link.index] + states[following.index]
                     if other.net != node.net}
            sources = [f"VIN {node_of(arc, link.output)} 0 {corner.vdd / 2:.6g}",
                       f"VHOLD n_{node.net} 0 pwl(0 {swing[0]:.6g} {{t0}} {swing[0]:.6g} {{t0+tau}} {swing[1]:.6g})",
                       f"VOUT {node_of(arc, following.output)} 0 {corner.vdd / 2:.6g}",
                       f"VPIN in 0 {corner.vdd if input_rises else 0.0:.6g}", _holds(holds)]
            text = _stage_deck(arc, corner, following, sources, header, extra)
            point = {"params": {"t0": STACK_T0, "tau": STACK_TAU}, "analysis": _stack_analysis(),
                     "measure": "zirc.flow.jobs.stack:measure_back",
                     "args": {"node": f"n_{node.net}", "v0": swing[0], "v1": swing[1]}}
            plans.append((link.index, node.name))
            jobs.append(Job(f"back {node.net} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text,
                            [point]))
    return plans, jobs


def measure_back(ng, node, v0, v1):
    charges = _integrate(ng, {"net": ("vin",)}, ("vhold", node.lower()), min(v0, v1), max(v0, v1), "back")
    return {"back": charges["net"] / (v1 - v0)}


def back_terms(arc, plans, results):
    """Charge per volt of every stack node of the next stage, per inner net in the kernel's order of states.

    The kernel keeps an opposing node as its distance from its own rail, so its
    charge changes sign there.
    """
    if len(plans) != len(results):
        raise StackError(f"{arc.name}: {len(results)} stack node charge results for {len(plans)} nodes")
    terms = [np.zeros(STACK_STATES) for _ in range(arc.stages - 1)]
    for (index, name), result in zip(plans, results):
        back = result["back"]
        if not np.isfinite(back):
            raise StackError(f"{arc.name}: stack node {name} of stage {index + 1} gave charge {back}")
        terms[index][STATES.index(name)] = back if name in ("s", "d", "si", "di") else -back
    return [t.tolist() for t in terms]


def next_levels(arc, following, output_edge, vdd):
    """Levels of the next stage's output at which an inner net is measured, from its starting rail to its final one.

    The gate charge of the next stage depends on where its output stands. At a
    slow input the output rests at its starting rail while the inner net climbs
    to the switching point, and there the net of sg13g2_buf_8 takes about 1 fF
    more than with the output at mid rail.
    """
    rising = link_edge(arc, following.index, output_edge) == "rise"
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    return [start, vdd / 2, end]


def chain_terms(arc, results, input_rises):
    """C_M of each stage, and capacitance and kick back of each inner net, from the results of chain_jobs.

    A stacked link has no coupling run, and its C_M and coupling charge are
    None here. The capacitance of an inner net has one row of bins per level
    of the next stage's output (next_levels).
    """
    inner = arc.stages - 1
    stacked = {link.index for link in stacked_links(arc, input_rises)}
    coupled = [index for index in range(arc.stages) if index not in stacked]
    if len(results) != len(coupled) + inner * NEXT_LEVELS + inner:
        raise StackError(f"{arc.name}: {len(results)} chain results, want {len(coupled)} couplings, "
                         f"{inner * NEXT_LEVELS} inner net runs and {inner} kicks")
    found = dict(zip(coupled, results[:len(coupled)]))
    couplings = [found.get(index) for index in range(arc.stages)]
    nodes, kicks = results[len(coupled):-inner], results[-inner:]
    rows = [[n["curve"] for n in nodes[k * NEXT_LEVELS:(k + 1) * NEXT_LEVELS]] for k in range(inner)]
    return {"c_m": [c and c["c_m"] for c in couplings], "coupling_charge": [c and c["charge"] for c in couplings],
            "nets": list(arc.chain[:-1]), "capacitance": rows, "kick": [k["curve"] for k in kicks]}


# STACKED LINKS
def stacked_links(arc, input_rises):
    """Links of a chain arc at one input edge that have stack nodes."""
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    return [link for link in links(arc, output_edge) if stack_nodes(link, link_edge(arc, link.index, output_edge))]


def link_wiring(arc, corner, link, input_rises):
    """Probe instance of one link, its input net on in and its output net on out as a one-stage arc has them.

    The arc's pin, where it is not the link's input, is held at its final level
    on pin, and the arc's output, where it is not the link's output, is left
    free on x.
    """
    ports = {"in": "in" if link.pin == arc.pin else "pin", "out": "out" if link.output == arc.output else "x"}
    ends = {link.pin: "in", link.output: "out"}
    nets = internal_nodes(arc.cell)
    level = corner.vdd if input_rises else 0.0
    return Wiring(" ".join(ports.get(word, word) for word in instance_ports(arc).split()),
                  " ".join(ends.get(n, f"n_{n}") for n in nets),
                  "" if link.pin == arc.pin else f"VPIN pin 0 {level:.6g}",
                  tuple(n for n in nets if n not in ends))


def link_levels_job(arc, corner, index, input_rises, header=None):
    """DC levels of the nets of the link at index, held with the link's output at mid rail.

    The levels before and after the edge are the arc's own. The held levels
    take the link's output net in place of the arc's output, so that they are
    the levels that the link's stack decks start and end from.
    """
    header = header or kit_header(corner)[0]
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    link = links(arc, output_edge)[index]
    nets = internal_nodes(arc.cell)
    output = "mid" if link.output == arc.output else "m_port_out"
    held = [output if word == "out" else word for word in instance_ports(arc).split()]
    held += ["mid" if n == link.output else f"m_{n}" for n in nets]
    text = deck.render("cell_levels.sp", cell=arc.cell, pin=arc.pin, header=header,
                       probe=probe_subckt(arc.cell, nets), sides="",
                       free=" ".join([_ports(arc), *(f"n_{n}" for n in nets)]), held=" ".join(held))
    start, end = (0.0, corner.vdd) if input_rises else (corner.vdd, 0.0)
    point = {"params": {"vin": start}, "analysis": "op", "measure": "zirc.flow.jobs.stack:measure_levels",
             "args": {"nets": [n for n in nets if n not in (link.pin, link.output)], "final": end}}
    return Job(f"link levels {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def link_jobs(arc, corner, input_rises, levels, header=None):
    """Coupling, injection and node charges of every stacked link of a chain arc at one input edge.

    Each link is measured as stack_jobs measures a one-stage arc, from its own
    levels (link_levels_job, by link index). A link before the last charges its
    other moving nets through its output net, whose measured capacitance holds
    them, so only the last link measures them, and only those of its own group.
    """
    plans, jobs = [], []
    for link in stacked_links(arc, input_rises):
        if link.index not in levels:
            raise StackError(f"{arc.name}: no levels of stage {link.index} ({link.pin} to {link.output})")
        rising = rises_into(arc, link.index, input_rises)
        group = {n for d in switch.groups(read_cell(arc.cell))[link.output] for n in (d.drain, d.source)}
        charged = group if link.index == arc.stages - 1 else set()
        plan, stack = stack_jobs(link, corner, rising, levels[link.index], header,
                                 link_wiring(arc, corner, link, input_rises), charged)
        plans.append((link.index, plan, len(stack)))
        jobs.extend(stack)
    return plans, jobs


def link_terms(arc, plans, levels, results):
    """Stack terms of each link from the results of link_jobs, None for a link without stack nodes.

    Only the nets that a link's plan measured are kept, because the stage
    charges every other net that it is given through its output.
    """
    terms, first = [None] * arc.stages, 0
    for index, plan, count in plans:
        found = stack_terms(plan, levels[index], results[first:first + count])
        measured = {p["net"] for p in plan}
        found["nodes"] = {n: v for n, v in found["nodes"].items() if n in measured}
        terms[index] = found
        first += count
    if first != len(results):
        raise StackError(f"{arc.name}: {len(results)} link results for {first} link jobs")
    return terms
