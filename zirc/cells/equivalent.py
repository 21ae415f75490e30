import numpy as np

from zirc.cells.netlist import GROUND, SUPPLY
from zirc.cells.switch import CONDUCTS


class EquivalentError(ValueError):
    pass


def rail_of(kind):
    return GROUND if kind == "n" else SUPPLY


def conducting(cell, kind, values):
    """Devices of one kind whose gate, at the given input values, turns them on."""
    out = []
    for device in cell.devices:
        if device.kind != kind:
            continue
        if device.gate not in values:
            raise EquivalentError(f"{cell.name}: gate of {device.name} ({device.gate}) is not an input of this stage")
        if values[device.gate] == CONDUCTS[kind]:
            out.append(device)
    return out


def node_voltages(devices, conductance, top, rail, swing):
    """Resistive solve of the conducting network with `top` at `swing` and `rail` at 0."""
    nets = sorted({n for d in devices for n in (d.drain, d.source)} - {top, rail})
    index = {net: i for i, net in enumerate(nets)}
    voltage = {top: swing, rail: 0.0}
    matrix = np.zeros((len(nets), len(nets)))
    right = np.zeros(len(nets))
    for device in devices:
        g = conductance(device)
        ends = (device.drain, device.source)
        for a, b in (ends, ends[::-1]):
            if a in index:
                matrix[index[a], index[a]] += g
                if b in index:
                    matrix[index[a], index[b]] -= g
                else:
                    right[index[a]] += g * voltage[b]
    if nets:
        floating = [net for net in nets if matrix[index[net], index[net]] == 0]
        if floating:
            raise EquivalentError(f"nets {floating} conduct to nothing")
        for net, value in zip(nets, np.linalg.solve(matrix, right)):
            voltage[net] = float(value)
    return voltage


def connected(devices, start):
    reached, grown = {start}, True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True
    return [d for d in devices if d.drain in reached]


def reduce(cell, kind, values, top, swing, conductance, bottom=None):
    """Conductance between `top` and `bottom` (the rail of `kind`), and the node voltages at `swing` across it."""
    rail = bottom or rail_of(kind)
    devices = connected(conducting(cell, kind, values), top)
    if not any(rail in (d.drain, d.source) for d in devices):
        raise EquivalentError(f"{cell.name}: no conducting {kind}MOS path joins {top} to {rail}")
    g = {d.name: conductance(d) for d in devices}
    voltage = node_voltages(devices, lambda d: g[d.name], top, rail, swing)
    current = sum(g[d.name] * abs(voltage[d.drain] - voltage[d.source]) for d in devices if top in (d.drain, d.source))
    return current / swing, voltage


def rail_side(cell, kind, values, output):
    """Nets that the conducting network of `kind` joins to its rail without passing through the output."""
    devices = conducting(cell, kind, values)
    reached, grown = {rail_of(kind)}, True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if ends & reached and not ends <= reached and output not in (ends - reached):
                reached |= ends
                grown = True
    return reached - {rail_of(kind)}
