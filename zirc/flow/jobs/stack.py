import numpy as np

from zirc import kit
from zirc.flow.jobs.probe import arc_wiring, fields, internal_nodes, kit_header, probe_subckt
from zirc.model.arcs import EDGES
from zirc.model.chain import KICK_BINS
from zirc.model.stage import MOVES, stack_nodes
from zirc.spice import deck
from zirc.spice.pool import Job

STACK_T0 = 10e-12
STACK_TAU = 20e-12
STACK_SETTLE = 30e-12
STACK_STEP = 0.2e-12
SWEEP_POINTS = 120
MIN_SWING = 1e-3   # V
STILL_SWING = 0.1  # V, past the rail; 18.6 ps into 1 fF at typ moved net2 of sg13g2_nand3_1 by 72 mV
TOP_LEVEL = {"VDD": "vdd", "VSS": "vss"}


class StackError(ValueError):
    pass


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
