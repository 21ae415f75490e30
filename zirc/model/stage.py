import dataclasses
from dataclasses import dataclass

import numpy as np

from zirc.cells.equivalent import conducting, connected, rail_of, rail_side, reduce
from zirc.cells import switch
from zirc.cells.netlist import GROUND, SUPPLY, read_cell
from zirc.cells.switch import CONDUCTS
from zirc.model.inverter import Device, Stage

CURVE_LOW, CURVE_HIGH = 0.03, 0.97
MOVES = 0.05   # V, swing below which an internal net is taken as still
STATES = ("s", "d", "os", "od", "si", "di")   # stack node states, in the kernel's order
STACK_STATES = len(STATES)
KIND = {"n": "nmos", "p": "pmos"}
PARTS = ("below", "above", "foot", "top")


class StageError(ValueError):
    pass


def _conductance(fits):
    """Conductance of a conducting device in width units."""

    def conductance(device):
        return float(fits[KIND[device.kind]].width(device.finger_width, device.ng))

    return conductance


def pin_device(cell, arc, kind):
    group = switch.groups(cell).get(arc.output, ())
    gated = [d for d in group if d.kind == kind and d.gate == arc.pin]
    if len(gated) != 1:
        raise StageError(f"{arc.name}: pin {arc.pin} drives {len(gated)} {kind}MOS devices, one is handled")
    return gated[0]


def _ends(cell, arc, kind, values):
    """The pin's device, its source and drain, and the idle input state of its stacks."""
    gated = pin_device(cell, arc, kind)
    idle = {**values, arc.pin: 1 - CONDUCTS[kind]}
    toward_rail = rail_side(cell, kind, idle, arc.output) | {rail_of(kind)}
    source, drain = (gated.source, gated.drain) if gated.source in toward_rail else (gated.drain, gated.source)
    return gated, source, drain, idle


def _chain(cell, kind, idle, start, bottom):
    """The one device that joins `start` to the rest of its stack, and the net beyond it.

    None where `start` meets several devices or the device reaches `bottom`, so
    the stack stays one collapsed device.
    """
    touching = [d for d in connected(conducting(cell, kind, idle), start) if start in (d.drain, d.source)]
    if len(touching) != 1:
        return None, None
    near = touching[0]
    inner = near.source if near.drain == start else near.drain
    return (None, None) if inner == bottom else (near, inner)


def _split(cell, kind, idle, start, bottom, conductance):
    """Parts of the stack from `start` to `bottom`: (width, nets) of the part next to the pin's device, and of
    the rest beyond the inner net with that net, or None where the stack stays whole.

    Widths are in width units (series 1 / sum(1 / W), parallel devices add).
    """
    near, inner = _chain(cell, kind, idle, start, bottom)
    if near is None:
        width, voltage = reduce(cell, kind, idle, start, 1.0, conductance, bottom=bottom)
        return (width, set(voltage) - {bottom}), None
    rest = dataclasses.replace(cell, devices=tuple(d for d in cell.devices if d != near))
    width, voltage = reduce(rest, kind, idle, inner, 1.0, conductance, bottom=bottom)
    return (conductance(near), {start}), (width, set(voltage) - {bottom}, inner)


def side_of(cell, arc, kind, values, fits, split=False):
    """The pin's device, the conducting stacks below and above it, and the nets of each part.

    A stack collapses to one fully-on device, and its body effect follows its
    own source node in the model. With split (the switching side) a series
    chain keeps its inner net next to the pin's device as a state: the device
    that joins it to the pin's node stands alone (below, above), and the rest
    collapses (foot, top).
    """
    params = fits[KIND[kind]]
    gated, source, drain, idle = _ends(cell, arc, kind, values)
    parts = {}
    for name, far, start, bottom in (("below", "foot", source, rail_of(kind)), ("above", "top", drain, arc.output)):
        parts[name], parts[far] = (None, set()), (None, set(), None)
        if start == bottom:
            continue
        if split:
            whole, rest = _split(cell, kind, idle, start, bottom, _conductance(fits))
        else:
            width, voltage = reduce(cell, kind, idle, start, 1.0, _conductance(fits), bottom=bottom)
            whole, rest = (width, set(voltage) - {bottom}), None
        parts[name] = (Device(params, whole[0] + params.dw, 1.0, gated.l), whole[1])
        if rest:
            parts[far] = (Device(params, rest[0] + params.dw, 1.0, gated.l), rest[1], rest[2])
    device = Device(params, gated.finger_width, gated.ng, gated.l)
    return device, parts, source, drain


@dataclass(frozen=True)
class StackNode:
    """A state node of the model next to the pin's device, or inside a switching stack."""
    name: str              # s, d, os, od, si or di
    net: str
    inside: frozenset      # the net and the nets of its collapsed stack
    bottom: str            # far end of the collapsed stack, a rail or the output; None where a state node
    kind: str


# CHAINS
@dataclass(frozen=True)
class Link:
    """One stage of a chain, seen as a one-stage arc from its input net to its output net."""
    cell: str
    pin: str
    output: str
    sides: tuple     # ((net, 0 or 1), ...), every other net at its level after the edge
    name: str
    index: int
    stages: int = 1

    def input_rises(self, output_edge):
        # every stage of a chain inverts
        return output_edge == "fall"


def other_edge(edge):
    return "rise" if edge == "fall" else "fall"


def link_edge(arc, index, output_edge):
    """Output edge of the stage at index; each stage inverts, so the edges alternate back from the output."""
    return output_edge if (arc.stages - 1 - index) % 2 == 0 else other_edge(output_edge)


def links(arc, output_edge):
    """The stages of an arc's chain at one output edge, the pin's stage first."""
    chain = tuple(arc.chain)
    if arc.stages < 1 or len(chain) != arc.stages or not chain or chain[-1] != arc.output:
        raise StageError(f"{arc.name}: chain {list(chain)} does not lead through {arc.stages} stages "
                         f"to output {arc.output}")
    cell = read_cell(arc.cell)
    group_of = switch.groups(cell)
    nets = (arc.pin, *chain)
    for k, (net_in, net_out) in enumerate(zip(nets, nets[1:])):
        if not any(d.gate == net_in for d in group_of.get(net_out, ())):
            raise StageError(f"{arc.name}: no device of {cell.name} gated by {net_in} is channel-connected to "
                             f"{net_out}, so stage {k} of chain {list(chain)} cannot be traced")
    settled = switch.evaluate(cell, {**dict(arc.sides), arc.pin: int(arc.input_rises(output_edge))})
    out = []
    for k, (net_in, net_out) in enumerate(zip(nets, nets[1:])):
        sides = tuple(sorted((net, value) for net, value in settled.items()
                             if net not in (net_in, SUPPLY, GROUND) and value in (0, 1)))
        out.append(Link(arc.cell, net_in, net_out, sides, f"{arc.name}/{net_out}", k))
    return out


def _one_stage(arc, output_edge):
    """The cell of a one-stage arc and the device kinds that switch and oppose at the output edge."""
    if arc.stages != 1:
        raise StageError(f"{arc.name}: {arc.stages} stages; a chain is built one link at a time")
    switching = "n" if output_edge == "fall" else "p"
    # Only the output's channel-connected group is the stage. The devices of the other stages of a chain
    # meet it at the rails, and a stack collapsed through a rail would take in their nets.
    cell = read_cell(arc.cell)
    cell = dataclasses.replace(cell, devices=switch.groups(cell).get(arc.output, ()))
    return cell, switching, "p" if switching == "n" else "n"


def stack_nodes(arc, output_edge):
    """State nodes of a one-stage arc and output edge, switching side first."""
    cell, switching, opposing = _one_stage(arc, output_edge)
    sides = dict(arc.sides)
    nodes = []
    inner = []
    for kind, names in ((switching, ("s", "d", "si", "di")), (opposing, ("os", "od"))):
        _, source, drain, idle = _ends(cell, arc, kind, {**sides, arc.pin: CONDUCTS[kind]})
        for name, top, bottom in ((names[0], source, rail_of(kind)), (names[1], drain, arc.output)):
            if top == bottom:
                continue
            if kind == opposing:
                _, voltage = reduce(cell, kind, idle, top, 1.0, lambda device: 1.0, bottom=bottom)
                nodes.append(StackNode(name, top, frozenset(voltage) - {bottom}, bottom, kind))
                continue
            whole, rest = _split(cell, kind, idle, top, bottom, lambda device: 1.0)
            nodes.append(StackNode(name, top, frozenset(whole[1]), None if rest else bottom, kind))
            if rest:
                inner.append(StackNode(names[2 + (name == names[1])], rest[2], frozenset(rest[1]), bottom, kind))
    return nodes + inner


def devices(arc, output_edge, fits):
    """Switching and opposing sides of a one-stage arc and output edge, each the pin's device and its stacks."""
    cell, switching, opposing = _one_stage(arc, output_edge)
    sides = dict(arc.sides)
    final = {**sides, arc.pin: CONDUCTS[switching]}
    start = {**sides, arc.pin: CONDUCTS[opposing]}
    return side_of(cell, arc, switching, final, fits, split=True), side_of(cell, arc, opposing, start, fits)


def curve(vin, vout, vdd, output_edge):
    """Measured transfer curve in the stage's coordinates, ascending in x."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    gate, out = (vin, vout) if output_edge == "fall" else (vdd - vin, vdd - vout)
    keep = (out > CURVE_LOW * vdd) & (out < CURVE_HIGH * vdd)
    if keep.sum() < 5:
        raise StageError("transfer curve has too few points between the rails")
    order = np.argsort(out[keep])
    return out[keep][order], gate[keep][order]


def build(arc, output_edge, fits, vdd, c_m, vin, vout, nodes=None):
    """Stage of one arc and output edge.

    nodes maps each internal net to its DC levels and, where the model carries
    it, its large-signal capacitance and input injection.
    """
    switching, opposing = devices(arc, output_edge, fits)
    x, g = curve(vin, vout, vdd, output_edge)
    nodes = nodes or {}
    stacked = set().union(*(side[1][part][1] for side in (switching, opposing) for part in PARTS))
    missing = stacked - set(nodes)
    if missing:
        raise StageError(f"{arc.name}: no measurement of nets {sorted(missing)}")

    def level(net, pulls_down):
        value = nodes[net]["before"]
        return value if pulls_down else vdd - value

    def capacitance(net):
        if "capacitance" not in nodes[net]:
            raise StageError(f"{arc.name}: net {net} has no measured charge")
        return nodes[net]["capacitance"]

    def injection(net):
        if "injection" not in nodes[net]:
            raise StageError(f"{arc.name}: net {net} has no measured injection")
        return nodes[net]["injection"]

    stage = Stage(switching[0], opposing[0], vdd, c_m, curve_x=x, curve_g=g,
                  below=switching[1]["below"][0], above=switching[1]["above"][0],
                  foot=switching[1]["foot"][0], top=switching[1]["top"][0],
                  opposing_below=opposing[1]["below"][0], opposing_above=opposing[1]["above"][0])

    # state nodes, their collapsed stacks inside the measured charge
    falling = output_edge == "fall"
    placed = set()
    # The stage's gate and its switching nodes are both measured from the switching rail, and the
    # opposing nodes from the other rail, so the injection keeps its sign on the switching side only.
    for side, pulls_down, names, sign in ((switching, falling, ("s", "d"), 1.0),
                                          (opposing, not falling, ("os", "od"), -1.0)):
        inner = (side[1]["foot"][2], side[1]["top"][2])
        for part, net, name in (("below", side[2], names[0]), ("above", side[3], names[1]),
                                ("foot", inner[0], "si"), ("top", inner[1], "di")):
            if side[1][part][0] is None:
                continue
            setattr(stage, f"c_{name}", capacitance(net))
            setattr(stage, f"{name}0", level(net, pulls_down))
            setattr(stage, f"q_{name}", sign * injection(net))
            placed |= side[1][part][1]

    # nets charged through the output
    moving = [n for n in set(nodes) - placed if abs(nodes[n]["before"] - nodes[n]["after"]) > MOVES]
    stage.c_int = sum(abs(nodes[n]["before"] - nodes[n]["after"]) * capacitance(n) for n in moving) / vdd
    return stage


# SIDE NETS
def side_nets(arc, output_edge):
    """Nets that hang on the output through one device held on by a side pin, every other device on them held off.

    Each comes as (net, device). Such a net joins the output part way through
    its swing and lags it, so it can be a state of its own (with_side) in
    place of charge through the output.
    """
    cell, _, _ = _one_stage(arc, output_edge)
    sides = dict(arc.sides)

    def held(device, on):
        return device.gate in sides and (sides[device.gate] == CONDUCTS[device.kind]) == on

    found = []
    for device in cell.devices:
        if not held(device, True) or arc.output not in (device.drain, device.source):
            continue
        net = device.source if device.drain == arc.output else device.drain
        if net in (SUPPLY, GROUND, arc.output):
            continue
        others = [d for d in cell.devices if d is not device and net in (d.drain, d.source)]
        if all(held(d, False) for d in others):
            found.append((net, device))
    return found


def with_side(stage, arc, output_edge, nodes):
    """The stage with its side net as a state, its charge taken out of c_int; the stage itself where it has none.

    nodes holds the side net's DC levels and large-signal capacitance, as build takes them.
    """
    found = side_nets(arc, output_edge)
    if not found:
        return stage
    if len(found) > 1:
        raise StageError(f"{arc.name}: side nets {[net for net, _ in found]}, one is handled")
    [(net, device)] = found
    if "capacitance" not in nodes.get(net, {}):
        raise StageError(f"{arc.name}: side net {net} has no measured charge")
    falling = output_edge == "fall"
    opposing = (device.kind == "n") != falling
    params = (stage.opposing if opposing else stage.switching).params
    level = nodes[net]
    vdd = stage.vdd
    out = dataclasses.replace(stage, side=Device(params, device.finger_width, device.ng, device.l),
                              side_opposing=opposing, c_side=level["capacitance"],
                              side0=level["before"] if falling else vdd - level["before"])
    out.c_int = max(stage.c_int - abs(level["before"] - level["after"]) * level["capacitance"] / vdd, 0.0)
    return out
