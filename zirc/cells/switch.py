from dataclasses import dataclass
from itertools import combinations, product

from zirc.cells.netlist import GROUND, SUPPLY, Subckt, read_cell

X = "X"
CONDUCTS = {"n": 1, "p": 0}  # gate value that turns the device on
MAX_INPUTS = 8


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple  # ((name, value), ...) in port order
    sense: str
    chain: tuple

    @property
    def stages(self):
        return len(self.chain)

    @property
    def condition(self):
        return "&".join(name if v else f"!{name}" for name, v in self.side)

    @property
    def sdf_condition(self):
        return " && ".join(f"{name} == 1'b{v}" for name, v in self.side)


def resolve(cell):
    cell = read_cell(cell) if isinstance(cell, str) else cell
    if not isinstance(cell, Subckt):
        raise SwitchError(f"expected a cell name or Subckt, got {type(cell).__name__}")
    check_structure(cell)
    return cell


def check_structure(cell):
    driven = cell.channel_nets | set(cell.inputs) | {SUPPLY, GROUND}
    for device in cell.devices:
        if device.gate not in driven:
            raise SwitchError(f"{cell.name}: gate of {device.name} is net {device.gate}, which nothing drives")
    gates = {d.gate for d in cell.devices}
    for pin in cell.inputs:
        if pin not in gates:
            raise SwitchError(f"{cell.name}: input {pin} connects to no device")
    if len(cell.inputs) > MAX_INPUTS:
        raise SwitchError(f"{cell.name}: {len(cell.inputs)} inputs, at most {MAX_INPUTS} are handled")
    if len(cell.outputs) != 1:
        raise SwitchError(f"{cell.name}: outputs {list(cell.outputs)}, expected exactly one")


# EVALUATION
def reach(start, devices, values, fixed, states):
    seen, stack, sources = {start}, [start], set()
    while stack:
        net = stack.pop()
        for device in devices:
            if values.get(device.gate, X) == X:
                state = "maybe"
            else:
                state = "on" if values[device.gate] == CONDUCTS[device.kind] else "off"
            if state not in states or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other in fixed:
                sources.add(fixed[other])
            elif other not in seen:
                seen.add(other)
                stack.append(other)
    return sources


def settle(devices, fixed):
    nets = {n for d in devices for n in (d.drain, d.source)} - set(fixed)
    values = dict(fixed) | {net: X for net in nets}
    for _ in range(len(nets) + 2):
        update = {}
        for net in nets:
            sure = reach(net, devices, values, fixed, {"on"})
            maybe = reach(net, devices, values, fixed, {"on", "maybe"})
            if len(sure) == 1 and maybe == sure:
                update[net] = sure.pop()
            else:
                update[net] = X  # fight, floating or undecided
        if all(values[net] == update[net] for net in nets):
            return values
        values.update(update)
    raise SwitchError("switch-level evaluation did not settle")


def evaluate(cell, assignment):
    cell = resolve(cell)
    missing = set(cell.inputs) - set(assignment)
    if missing:
        raise SwitchError(f"{cell.name}: no value for inputs {sorted(missing)}")
    fixed = {SUPPLY: 1, GROUND: 0} | {pin: int(assignment[pin]) for pin in cell.inputs}
    return settle(cell.devices, fixed)


def truth_table(cell):
    cell = resolve(cell)
    table = {}
    for vector in product((0, 1), repeat=len(cell.inputs)):
        table[vector] = evaluate(cell, dict(zip(cell.inputs, vector)))[cell.output]
    return table


def known_table(cell):
    table = truth_table(cell)
    for vector, v in table.items():
        if v == X:
            state = dict(zip(cell.inputs, vector))
            raise SwitchError(f"{cell.name}: output {cell.output} is X (fight or floating) at {state}")
    return table


# FUNCTION
def cubes_of(ones, count):
    cubes = []
    for cube in product((0, 1, None), repeat=count):
        covered = product(*[(0, 1) if v is None else (v,) for v in cube])
        if all(vector in ones for vector in covered):
            cubes.append(cube)
    return cubes


def contains(big, small):
    return all(b is None or b == s for b, s in zip(big, small))


def minimum_cover(ones, count):
    cubes = cubes_of(ones, count)
    primes = [c for c in cubes if not any(o != c and contains(o, c) for o in cubes)]

    def literals(cover):
        return sum(v is not None for cube in cover for v in cube)

    for size in range(1, len(primes) + 1):
        covers = [cover for cover in combinations(primes, size)
                  if all(any(contains(c, v) for c in cover) for v in ones)]
        if covers:
            return min(covers, key=literals)
    return ()


def sum_of_products(cover, names):
    terms = []
    for cube in cover:
        factors = [name if v else f"!{name}" for name, v in zip(names, cube) if v is not None]
        term = "&".join(factors)
        terms.append(f"({term})" if len(factors) > 1 and len(cover) > 1 else term)
    return " | ".join(terms)


def function_string(cell):
    cell = resolve(cell)
    table = known_table(cell)
    ones = {vector for vector, v in table.items() if v == 1}
    zeros = set(table) - ones
    if not zeros:
        return "1"
    if not ones:
        return "0"

    count = len(cell.inputs)
    true_cover = minimum_cover(ones, count)
    false_cover = minimum_cover(zeros, count)
    direct = sum_of_products(true_cover, cell.inputs)
    inverted = f"!({sum_of_products(false_cover, cell.inputs)})"

    def cost(cover, text):
        return sum(v is not None for cube in cover for v in cube), len(text)

    return direct if cost(true_cover, direct) <= cost(false_cover, inverted) else inverted


# ARCS
def groups(cell):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    fixed = {SUPPLY, GROUND, *cell.inputs}
    for device in cell.devices:
        ends = [n for n in (device.drain, device.source) if n not in fixed]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])

    members = {}
    for net in list(parent):
        members.setdefault(find(net), set()).add(net)
    by_net = {}
    for nets in members.values():
        devices = tuple(d for d in cell.devices if d.drain in nets or d.source in nets)
        for net in nets:
            by_net[net] = devices
    return by_net


def check_paths(cell, group_of):
    fanout = {}
    for devices in group_of.values():
        outputs = {n for d in devices for n in (d.drain, d.source)} & set(group_of)
        for device in devices:
            fanout.setdefault(device.gate, set()).update(outputs)
    for pin in cell.inputs:
        seen, stack = {pin}, [pin]
        while stack:
            for net in fanout.get(stack.pop(), ()):
                if net not in seen:
                    seen.add(net)
                    stack.append(net)
        if cell.output not in seen:
            raise SwitchError(f"{cell.name}: input {pin} has no path to output {cell.output}")


def driver_of(net, group_of, before, after, cell):
    devices = group_of[net]
    gates = {d.gate for d in devices}
    toggled = sorted(g for g in gates if before[g] != after[g])
    rails = {SUPPLY: 1, GROUND: 0}
    drivers = []
    for gate in toggled:
        fixed = rails | {g: before[g] for g in gates} | {gate: after[gate]}
        if settle(devices, fixed)[net] == after[net]:
            drivers.append(gate)
    if len(drivers) != 1:
        raise SwitchError(f"{cell.name}: node {net} toggles with {toggled}, "
                          f"but no single one of them switches it alone ({drivers})")
    return drivers[0]


def stage_chain(cell, pin, side, group_of, start):
    before = evaluate(cell, side | {pin: start})
    after = evaluate(cell, side | {pin: 1 - start})
    chain, net = [], cell.output
    while net != pin:
        if net in chain:
            raise SwitchError(f"{cell.name}: loop through node {net} on the path from {pin}")
        chain.append(net)
        net = driver_of(net, group_of, before, after, cell)
    return tuple(reversed(chain))


def check_sense(arc):
    expected = "negative_unate" if arc.stages % 2 else "positive_unate"
    if arc.sense != expected:
        raise SwitchError(f"{arc.pin} to {arc.output} with {arc.condition or 'no side inputs'}: "
                          f"sense {arc.sense} disagrees with {arc.stages} stages {list(arc.chain)}")


def arcs(cell):
    cell = resolve(cell)
    group_of = groups(cell)
    check_paths(cell, group_of)
    table = known_table(cell)
    result = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        found = []
        for values in product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = table[tuple((side | {pin: 0})[p] for p in cell.inputs)]
            high = table[tuple((side | {pin: 1})[p] for p in cell.inputs)]
            if low == high:
                continue
            rising = stage_chain(cell, pin, side, group_of, 0)
            falling = stage_chain(cell, pin, side, group_of, 1)
            if rising != falling:
                raise SwitchError(f"{cell.name}: {pin} with {side} runs through {list(rising)} "
                                  f"when rising but {list(falling)} when falling")
            sense = "positive_unate" if high == 1 else "negative_unate"
            arc = Arc(pin, cell.output, tuple(side.items()), sense, rising)
            check_sense(arc)
            found.append(arc)
        if not found:
            raise SwitchError(f"{cell.name}: no side state lets {pin} switch {cell.output}")
        result.extend(found)
    return result
