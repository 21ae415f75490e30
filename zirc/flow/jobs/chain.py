import numpy as np

from zirc.flow.jobs.link import stacked_links
from zirc.flow.jobs.probe import _pin_held, _stage_deck, node_of, rises_into
from zirc.flow.jobs.stack import (STACK_T0, STACK_TAU, StackError, _bins, _holds, _integrate, _stack_analysis,
                                  node_job)
from zirc.model.arcs import EDGES
from zirc.model.chain import NEXT_LEVELS
from zirc.model.stage import MOVES, STACK_STATES, STATES, link_edge, links, side_nets, stack_nodes
from zirc.spice.pool import Job

NET_TAU = 400e-12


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
             "measure": "zirc.flow.jobs.chain:measure_stage_coupling",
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
             "measure": "zirc.flow.jobs.chain:measure_kick",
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
    The stack nodes and side nets of both stages are held at their levels
    after the edge, because the model charges them itself. A stack node left
    free follows a net through a conducting device, and 1.2 fF of net3 and net4
    went into net6 of sg13g2_mux2_1 from S at typ_1p20V_25C.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    chain = links(arc, output_edge)
    states = [{node.net for node in stack_nodes(link, link_edge(arc, link.index, output_edge))}
              | {net for net, _ in side_nets(link, link_edge(arc, link.index, output_edge))} for link in chain]
    missing = sorted(({link.output for link in chain[:-1]} | set().union(*states)) - set(levels))
    if missing:
        raise StackError(f"{arc.name}: no DC levels of inner nets {missing}")
    # a stacked link takes its C_M from its own stack terms (link_jobs)
    stacked = {link.index for link in stacked_links(arc, input_rises)}
    jobs = [stage_coupling_job(arc, corner, link.index, input_rises, header) for link in chain
            if link.index not in stacked]
    vin = corner.vdd if input_rises else 0.0
    # The long ramp spreads the charge of a side net over the levels where it joins. A side net that is a
    # state is held, and the net's bins then agree at both ramps to 0.3 fF, so its runs take the short one.
    sided = any(side_nets(link, link_edge(arc, link.index, output_edge)) for link in chain)
    for link, following in zip(chain, chain[1:]):
        level = levels[link.output]
        held = {net: levels[net]["after"] for net in states[link.index] | states[following.index]}
        for next_level in next_levels(arc, following, output_edge, corner.vdd):
            if following.output == arc.output:
                holds, vout = held, next_level
            else:
                holds, vout = held | {following.output: next_level}, corner.vdd / 2
            jobs.append(node_job(arc, corner, link.output, {link.output}, None, (level["before"], level["after"]),
                                 vin, vout, holds, header, binned=True, tau=None if sided else NET_TAU))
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
                     "measure": "zirc.flow.jobs.chain:measure_back",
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
