import re
from dataclasses import dataclass
from math import log

import numpy as np

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import read_cell
from zirc.flow import library
from zirc.flow.jobs.probe import T0
from zirc.liberty import interp, read
from zirc.model.arcs import ports
from zirc.nets import pi
from zirc.spice import deck
from zirc.spice.measure import MeasureError, crossing
from zirc.spice.pool import Job

SINK_LOAD = 2e-15       # F on every sink's output
NS, PF = 1e-9, 1e-12


class NetDeckError(kit.KitError):
    pass


# NODES AND LEVELS
def node_names(tree):
    """Deck node of every tree node: root at the driver, n_ and the name with its punctuation as _ elsewhere."""
    names = {tree.driver.node: "root"}
    for node in tree.nodes()[1:]:
        names[node] = "n_" + re.sub(r"\W", "_", node)
    clashes = len(names) - len({name.lower() for name in names.values()})
    if clashes:
        raise NetDeckError(f"{tree.name}: {clashes} tree nodes share a deck node once sanitised")
    return names


def held_levels(cell, pin):
    """Side inputs under which pin switches the output, from the cell's first arc from that pin.

    The model record measures the pin's charge per volt in this same state.
    """
    for arc in switch.arcs(cell):
        if arc.pin == pin:
            return dict(arc.side)
    raise NetDeckError(f"{cell} has no arc from pin {pin}")


def instance(name, cell, wiring):
    nodes = []
    for port in ports(cell):
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in wiring:
            nodes.append(wiring[port])
        else:
            raise NetDeckError(f"X{name}: port {port} of {cell} is left unconnected")
    return f"X{name} {' '.join(nodes)} {cell}"


def rail(value):
    return "vdd" if value else "vss"


# DECK
def driver_line(tree, arc):
    if (arc.cell, arc.output) != (tree.driver.cell, tree.driver.pin):
        raise NetDeckError(f"{tree.name}: the arc {arc.name} does not drive {tree.driver.cell}/{tree.driver.pin}")
    wiring = {port: rail(value) for port, value in arc.sides} | {arc.pin: "in", arc.output: "pin"}
    return instance(tree.driver.instance, arc.cell, wiring)


def wire_lines(tree, names):
    lines = [f"RW{index} {names[s.start]} {names[s.end]} {s.resistance:.12g}"
             for index, s in enumerate(tree.segments, 1)]
    lines += [f"CW{index} {names[node]} 0 {value:.12g}"
              for index, (node, value) in enumerate(tree.capacitance.items(), 1)]
    return lines


def sink_lines(tree, names):
    lines = []
    for sink in tree.sinks:
        cell = read_cell(sink.cell)
        if sink.pin not in cell.inputs:
            raise NetDeckError(f"{tree.name}: sink pin {sink.pin} is not an input of {sink.cell}")
        output = f"{sink.instance}_{cell.output}"
        wiring = {port: rail(value) for port, value in held_levels(sink.cell, sink.pin).items()}
        wiring |= {sink.pin: names[sink.node], cell.output: output}
        lines += [instance(sink.instance, sink.cell, wiring), f"C{sink.instance} {output} 0 {SINK_LOAD:g}"]
    return lines


def text(tree, arc, input_edge, header, netlist):
    """Deck of the driver's transistors, the tree as it is held in memory, and each sink's own cell."""
    tree.check()
    names = node_names(tree)
    rising = input_edge == "rise"
    return deck.render("net_tran.sp", net=tree.name, driver=arc.cell, pin=arc.pin, edge=input_edge,
                       header=header, netlist=netlist, start="0" if rising else "{vdd}",
                       end="{vdd}" if rising else "0", driver_line=driver_line(tree, arc),
                       wire="\n".join(wire_lines(tree, names)), sinks="\n".join(sink_lines(tree, names)))


# RUN LENGTH
@dataclass(frozen=True)
class Span:
    resistance: float   # ohm, rough driver resistance from the Liberty's delay against load
    intrinsic: float    # s, Liberty delay at the least load
    tau: float          # s, driver resistance into the whole net plus the slowest sink's Elmore delay
    stop: float
    step: float


def span(tree, arc, output_edge, slew, corner_name):
    """Stop time and step of the run, which follow the net's expected response at the driver pin."""
    conditions = {(a.pin, tuple(a.side)): a.condition for a in switch.arcs(arc.cell)}
    tables = read.timing_tables(library.path_of(corner_name), arc.cell, arc.pin, conditions[(arc.pin, arc.sides)])
    slews, loads, delays = tables[library.TABLE[output_edge][0]]
    light = interp.lookup(slews, loads, delays, slew / NS, loads[0]) * NS
    heavy = interp.lookup(slews, loads, delays, slew / NS, loads[-1]) * NS
    resistance = (heavy - light) / (log(2) * (loads[-1] - loads[0]) * PF)
    if not resistance > 0:
        raise NetDeckError(f"{arc.name} at {corner_name}: the Liberty delay does not grow with load, "
                           f"so it gives no driver resistance")
    load = tree.wire_capacitance + sum(s.capacitance for s in tree.sinks)
    tau = resistance * load + max(pi.elmore(tree), default=0.0)
    stop = T0 + 1.25 * slew / 0.6 + 6 * (max(light, 0.0) + tau) + 50e-12
    return Span(resistance, light, tau, stop, max(0.05e-12, min(tau, slew) / 40))


def job(point, header, netlist):
    """One ngspice run of a point of the sample, point having tree, arc, input_edge, output_edge, slew, corner."""
    length = span(point.tree, point.arc, point.output_edge, point.slew, point.corner.name)
    label = f"net {point.tree.name} {point.arc.cell} {point.input_edge} {point.corner.name}"
    run = {"params": {"slew": point.slew, "t0": T0},
           "analysis": f"tran {length.step:.4g} {length.stop:.4g} 0 {length.step:.4g}",
           "fallbacks": [f"tran {length.step / 8:.4g} {length.stop:.4g} 0 {length.step / 8:.4g}"],
           "measure": "zirc.dcalc.reference:pin_edge",
           "args": {"vdd": point.corner.vdd, "t_in50": T0 + point.slew / 0.6 / 2,
                    "out_rising": point.output_edge == "rise", "label": label,
                    "sinks": [node_names(point.tree)[sink.node] for sink in point.tree.sinks]}}
    return Job(label, text(point.tree, point.arc, point.input_edge, header, netlist), [run])


# MEASURE
def charge_until(time, current, end):
    """Integral of current from the start of the run to end, by the trapezoid rule."""
    inside = time < end
    t = np.append(time[inside], end)
    i = np.append(current[inside], np.interp(end, time, current))
    return float(np.trapezoid(i, t))


def _edge(time, wave, vdd, t_in50, rising, lower, upper, where):
    first, last = (lower, upper) if rising else (upper, lower)
    try:
        t50 = crossing(time, wave, 0.5 * vdd, rising)
        t_first = crossing(time, wave, first * vdd, rising)
        t_last = crossing(time, wave, last * vdd, rising, after=t_first)
    except MeasureError as error:
        raise MeasureError(f"{where} {error}, up to {time[-1]:g} s") from None
    return t50, {"delay": t50 - t_in50, "slew": t_last - t_first}


def pin_edge(ng, vdd, t_in50, out_rising, label="", node="pin", source="vnet", lower=0.2, upper=0.8, sinks=()):
    """Driver pin delay from the input's 50%, its 20-80% time and the charge into the net up to its 50%, and
    the same delay and slew at each sink node named in sinks."""
    time = ng.vector("time")
    t50, figures = _edge(time, ng.vector(node), vdd, t_in50, out_rising, lower, upper, f"{label}: driver pin")
    # current into the + node of the source is current from the driver into the net
    figures["charge"] = charge_until(time, ng.vector(f"i({source})"), t50)
    figures["sinks"] = [_edge(time, ng.vector(sink), vdd, t_in50, out_rising, lower, upper,
                              f"{label}: sink node {sink}")[1] for sink in sinks]
    return figures
