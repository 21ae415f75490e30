from zirc.flow.jobs.probe import internal_nodes, kit_header, probe_subckt
from zirc.model.arcs import EDGES, instance_ports
from zirc.model.stage import links
from zirc.spice import deck
from zirc.spice.pool import Job


def _ports(arc, output="out"):
    return " ".join(output if word == "out" else word for word in instance_ports(arc).split())


def levels_job(arc, corner, input_rises, header=None, netlist=None):
    header, _ = (header, netlist) if header else kit_header(corner)
    nets = internal_nodes(arc.cell)
    text = deck.render("cell_levels.sp", cell=arc.cell, pin=arc.pin, header=header,
                       probe=probe_subckt(arc.cell, nets), sides="",
                       free=" ".join([_ports(arc), *(f"n_{n}" for n in nets)]),
                       held=" ".join([_ports(arc, "mid"), *(f"m_{n}" for n in nets)]))
    start, end = (0.0, corner.vdd) if input_rises else (corner.vdd, 0.0)
    point = {"params": {"vin": start}, "analysis": "op", "measure": "zirc.flow.jobs.levels:measure_levels",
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
    point = {"params": {"vin": start}, "analysis": "op", "measure": "zirc.flow.jobs.levels:measure_levels",
             "args": {"nets": [n for n in nets if n not in (link.pin, link.output)], "final": end}}
    return Job(f"link levels {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])
