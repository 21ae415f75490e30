import numpy as np

from zirc.cells.equivalent import rail_side, reduce
from zirc.cells.netlist import read_cell
from zirc.cells.switch import CONDUCTS
from zirc.model.inverter import Device, Stage

CURVE_LOW, CURVE_HIGH = 0.03, 0.97
KIND = {"n": "nmos", "p": "pmos"}


class StageError(ValueError):
    pass


def _conductance(fits):
    """Conductance of a conducting device in width units."""

    def conductance(device, source):
        return float(fits[KIND[device.kind]].width(device.finger_width, device.ng))

    return conductance


def equivalent_device(cell, arc, kind, values, fits, vdd):
    """One device for the conducting network of `kind` from the output to its rail.

    Series devices collapse to 1 / sum(1 / W) and parallel ones add, by a
    resistive solve at half swing; the device takes the body effect of the
    pin's device at that device's source voltage in the solve.
    """
    params = fits[KIND[kind]]
    width, voltage = reduce(cell, kind, values, arc.output, vdd / 2, _conductance(fits))
    gated = [d for d in cell.devices if d.kind == kind and d.gate == arc.pin]
    lengths = {d.l for d in gated}
    if len(lengths) != 1:
        raise StageError(f"{arc.name}: {kind}MOS devices of pin {arc.pin} differ in length")
    source = min(min(voltage.get(d.drain, 0.0), voltage.get(d.source, 0.0)) for d in gated)
    return Device(params, width + params.dw, 1.0, lengths.pop(), source)


def devices(arc, output_edge, fits, vdd):
    """Switching and opposing equivalent devices of a one-stage arc and output edge."""
    cell = read_cell(arc.cell)
    if arc.stages != 1:
        raise StageError(f"{arc.name}: {arc.stages} stages; stage chains are not built yet")
    switching = "n" if output_edge == "fall" else "p"
    opposing = "p" if switching == "n" else "n"
    sides = dict(arc.sides)
    final = {**sides, arc.pin: CONDUCTS[switching]}
    start = {**sides, arc.pin: CONDUCTS[opposing]}
    return (equivalent_device(cell, arc, switching, final, fits, vdd),
            equivalent_device(cell, arc, opposing, start, fits, vdd))


def curve(vin, vout, vdd, output_edge):
    """Measured transfer curve in the stage's coordinates, ascending in x."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    gate, out = (vin, vout) if output_edge == "fall" else (vdd - vin, vdd - vout)
    keep = (out > CURVE_LOW * vdd) & (out < CURVE_HIGH * vdd)
    if keep.sum() < 5:
        raise StageError("transfer curve has too few points between the rails")
    order = np.argsort(out[keep])
    return out[keep][order], gate[keep][order]


def internal_charge(arc, output_edge, nodes):
    """Internal charge split into what the switching device removes first and what moves with the output.

    nodes maps each internal net to its measured swing and capacitance. A net
    that the switching network joins to its rail without the output is paid
    for by the switching device before the output moves; any other is charged
    through the output, so it adds to the load.
    """
    cell = read_cell(arc.cell)
    switching = "n" if output_edge == "fall" else "p"
    final = {**dict(arc.sides), arc.pin: CONDUCTS[switching]}
    first = rail_side(cell, switching, final, arc.output)
    debt = load = 0.0
    for net, node in nodes.items():
        charge = abs(node["before"] - node["after"]) * node["capacitance"]
        if net in first:
            debt += charge
        else:
            load += charge
    return debt, load


def build(arc, output_edge, fits, vdd, c_m, vin, vout, nodes=None):
    switching, opposing = devices(arc, output_edge, fits, vdd)
    x, g = curve(vin, vout, vdd, output_edge)
    debt, load = internal_charge(arc, output_edge, nodes or {})
    return Stage(switching, opposing, vdd, c_m, curve_x=x, curve_g=g, c_int=load / vdd, q_int=debt)
