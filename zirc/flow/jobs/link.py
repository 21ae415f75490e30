from zirc.cells import switch
from zirc.cells.netlist import read_cell
from zirc.flow.jobs.probe import Wiring, internal_nodes, rises_into
from zirc.flow.jobs.stack import StackError, stack_jobs, stack_terms
from zirc.model.arcs import EDGES, instance_ports
from zirc.model.stage import link_edge, links, side_nets, stack_nodes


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


def link_jobs(arc, corner, input_rises, levels, header=None):
    """Coupling, injection and node charges of every stacked link of a chain arc at one input edge.

    Each link is measured as stack_jobs measures a one-stage arc, from its own
    levels (link_levels_job, by link index). A link before the last charges its
    other moving nets through its output net, whose measured capacitance holds
    them, so only the last link measures them, and only those of its own group.
    A side net of a link before the last is a state of its own, so that link
    measures it.
    """
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    plans, jobs = [], []
    for link in stacked_links(arc, input_rises):
        if link.index not in levels:
            raise StackError(f"{arc.name}: no levels of stage {link.index} ({link.pin} to {link.output})")
        rising = rises_into(arc, link.index, input_rises)
        group = {n for d in switch.groups(read_cell(arc.cell))[link.output] for n in (d.drain, d.source)}
        sides = {net for net, _ in side_nets(link, link_edge(arc, link.index, output_edge))}
        charged = group if link.index == arc.stages - 1 else sides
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
