import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from zirc.nets import pi
from zirc.nets.tree import Pin, Segment, Tree, TreeError

PROGRAM = "zirc nets"
OHM = 1.0      # R_UNIT written
FF = 1e-15     # C_UNIT written
NS = 1e-9      # T_UNIT written
REDUCED = ".reduced.spef"
REDUCED_TCL = ".reduced.tcl"
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

UNITS = {
    "*T_UNIT": {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15},
    "*C_UNIT": {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER")


class SpefError(ValueError):
    pass


# WRITER

def _number(value):
    return format(value, ".12g")


def node_names(tree):
    """SPEF name of every tree node: instance:pin on a pin, net:k on the wire."""
    for text in [tree.name, tree.driver.instance, tree.driver.pin] + [p for s in tree.sinks for p in (s.instance, s.pin)]:
        if not NAME.match(text):
            raise SpefError(f"{tree.name}: name '{text}' would need escaping in SPEF")
    names = {tree.driver.node: f"{tree.driver.instance}:{tree.driver.pin}"}
    for sink in tree.sinks:
        if sink.node in names:
            raise SpefError(f"{tree.name}: node {sink.node} holds two pins, {names[sink.node]} and "
                            f"{sink.instance}:{sink.pin}")
        names[sink.node] = f"{sink.instance}:{sink.pin}"
    count = 0
    for node in tree.nodes():
        if node not in names:
            count += 1
            names[node] = f"{tree.name}:{count}"
    return names


def _header(tree, pin_capacitance="NONE"):
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{tree.name}"',
        '*DATE ""',
        '*VENDOR "Zirc"',
        f'*PROGRAM "{PROGRAM}"',
        '*VERSION "0.1.0"',
        f'*DESIGN_FLOW "PIN_CAP {pin_capacitance}"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]


def text(tree):
    tree.check()
    names = node_names(tree)
    lines = _header(tree) + [
        f"*D_NET {tree.name} {_number(tree.wire_capacitance / FF)}",
        "",
        "*CONN",
        f"*I {names[tree.driver.node]} O *D {tree.driver.cell}",
    ]
    for sink in tree.sinks:
        load = f" *L {_number(sink.capacitance / FF)}" if sink.capacitance else ""
        lines.append(f"*I {names[sink.node]} I{load} *D {sink.cell}")

    lines += ["", "*CAP"]
    for index, node in enumerate((n for n in tree.nodes() if tree.capacitance.get(n)), start=1):
        lines.append(f"{index} {names[node]} {_number(tree.capacitance[node] / FF)}")

    lines += ["", "*RES"]
    for index, segment in enumerate(tree.segments, start=1):
        lines.append(f"{index} {names[segment.start]} {names[segment.end]} {_number(segment.resistance / OHM)}")
    lines += ["*END", ""]
    return "\n".join(lines)


def write(tree, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(tree))
    return path


def reduced_text(tree):
    """The net as one *R_NET: its pi under *C2_R1_C1 and the Elmore delay to each sink under *LOADS."""
    # The pi carries the sink pins too, because OpenSTA adds no pin capacitance to an *R_NET.
    model = pi.of_tree(tree)
    names = node_names(tree)
    lines = _header(tree, "INPUT_ONLY") + [
        f"*R_NET {tree.name} {_number((model.c_near + model.c_far) / FF)}",
        "",
        f"*DRIVER {names[tree.driver.node]}",
        f"*CELL {tree.driver.cell}",
        f"*C2_R1_C1 {_number(model.c_near / FF)} {_number(model.r_pi / OHM)} {_number(model.c_far / FF)}",
        "*LOADS",
    ]
    for sink, delay in zip(tree.sinks, pi.elmore(tree)):
        lines.append(f"*RC {names[sink.node]} {_number(delay / NS)}")
    lines += ["*END", ""]
    return "\n".join(lines)


def reduced_path(path):
    """NAME.reduced.spef beside NAME.spef."""
    path = Path(path)
    return path.with_name(path.name.removesuffix(".spef") + REDUCED)


def write_reduced(tree, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(reduced_text(tree))
    return path


# OPENSTA TCL
TCL_NOTE = """\
# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.
"""
OTHER_EDGES = "fall max rise min fall min"
TCL_UNSAFE = re.compile(r"[\s{}\[\]$\\\";]")


def tcl_path(path):
    """NAME.reduced.tcl beside NAME.reduced.spef."""
    path = Path(path)
    if not path.name.endswith(REDUCED):
        raise SpefError(f"{path}: a reduced SPEF is named NAME{REDUCED}")
    return path.with_name(path.name.removesuffix(REDUCED) + REDUCED_TCL)


def _tcl_pin(name, where):
    if TCL_UNSAFE.search(name):
        raise SpefError(f"{where}: pin '{name}' cannot be written in Tcl as a bare word")
    instance, _, pin = name.rpartition(":")
    return f"[get_pins {instance}/{pin}]" if instance else f"[get_ports {pin}]"


def tcl_text(path):
    """Tcl that sets the falling edge and min analysis of each *R_NET in a reduced SPEF, as read back."""
    lines = [TCL_NOTE]
    for net in read_reduced(path):
        where = f"{Path(path).name} net {net.name}"
        model = " ".join(_number(value) for value in (net.pi.c_near, net.pi.r_pi, net.pi.c_far))
        lines += [
            f"# {net.name.upper()}",
            f"set driver {_tcl_pin(net.driver, where)}",
            f"foreach {{edge analysis}} {{{OTHER_EDGES}}} {{",
            f"    sta::set_pi_model_cmd $driver $edge $analysis {model}",
        ]
        for load, delay in net.loads.items():
            lines.append(f"    sta::set_elmore_cmd $driver {_tcl_pin(load, where)} $edge $analysis {_number(delay)}")
        lines += ["}", ""]
    return "\n".join(lines)


def write_tcl(path):
    """Write the Tcl of a reduced SPEF beside it."""
    out = tcl_path(path)
    out.write_text(tcl_text(path))
    return out


# READER

def _tokens(path):
    """Tokens of each line with comments removed, as (line number, tokens)."""
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("//", 1)[0].strip()
        if line:
            yield number, line.split()


def _value(token, where):
    try:
        return float(token)
    except ValueError:
        raise SpefError(f"{where}: '{token}' is not a number") from None


def _body(path, scale):
    """Lines after the header and name map as (line number, where, tokens), names mapped.

    Units are put into scale as they are read, so a net can check that they came first.
    """
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    names = {}
    mapping = False
    started = False

    for number, tokens in _tokens(path):
        where = f"{path.name} line {number}"
        key = tokens[0]
        if not started:
            if key != "*SPEF":
                raise SpefError(f"{where}: a SPEF file begins with *SPEF, not '{' '.join(tokens)}'")
            started = True
            continue

        # header and units
        if key in UNITS:
            if len(tokens) != 3:
                raise SpefError(f"{where}: {key} takes a multiplier and a unit")
            unit = tokens[2].upper()
            if unit not in UNITS[key]:
                raise SpefError(f"{where}: unknown unit '{tokens[2]}' in {key}, known: {', '.join(UNITS[key])}")
            scale[key] = _value(tokens[1], where) * UNITS[key][unit]
            continue
        if key in HEADER:
            continue
        if key == "*NAME_MAP":
            mapping = True
            continue
        if mapping and re.match(r"^\*\d+$", key):
            if len(tokens) != 2:
                raise SpefError(f"{where}: a name map entry is an index and a name")
            names[key] = tokens[1]
            continue
        mapping = False
        yield number, where, [_mapped(t, names) for t in tokens]

    if not started:
        raise SpefError(f"{path.name}: empty file")


def read(path):
    """Every *D_NET of a SPEF file as a Tree, units SI."""
    path = Path(path)
    scale = {}
    nets = []
    net = None
    section = None

    for number, where, tokens in _body(path, scale):
        key = tokens[0]
        if key == "*R_NET":
            raise SpefError(f"{where}: *R_NET {tokens[1:2]} is a reduced net, not a detailed one")
        if key == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {tokens[1:2]} begins inside {net['name']}, which has no *END")
            missing = sorted(set(("*C_UNIT", "*R_UNIT")) - set(scale))
            if missing:
                raise SpefError(f"{where}: *D_NET before {' and '.join(missing)}")
            if len(tokens) != 3:
                raise SpefError(f"{where}: *D_NET takes a net name and its total capacitance")
            net = {"name": tokens[1], "total": _value(tokens[2], where) * scale["*C_UNIT"], "line": number,
                   "driver": None, "sinks": [], "capacitance": {}, "resistors": []}
            section = None
            continue
        if key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{where}: {key} outside a *D_NET")
            section = key
            continue
        if key == "*END":
            if net is None:
                raise SpefError(f"{where}: *END outside a *D_NET")
            nets.append(_tree(net, path.name))
            net, section = None, None
            continue
        if net is None:
            raise SpefError(f"{where}: unexpected '{' '.join(tokens)}'")

        if section == "*CONN" and key in ("*I", "*P"):
            _pin(net, tokens, scale, where)
        elif section == "*CAP" and len(tokens) == 3:
            node, value = tokens[1], _value(tokens[2], where)
            if value < 0:
                raise SpefError(f"{where}: negative capacitance {tokens[2]} on {node}")
            # a node listed twice holds the sum, as OpenSTA reads it
            net["capacitance"][node] = net["capacitance"].get(node, 0.0) + value * scale["*C_UNIT"]
        elif section == "*CAP" and len(tokens) == 4:
            raise SpefError(f"{where}: coupling capacitance {tokens[1]}-{tokens[2]} is not supported")
        elif section == "*RES" and len(tokens) == 4:
            value = _value(tokens[3], where)
            if value < 0:
                raise SpefError(f"{where}: negative resistance {tokens[3]} between {tokens[1]} and {tokens[2]}")
            net["resistors"].append((tokens[1], tokens[2], value * scale["*R_UNIT"], where))
        else:
            raise SpefError(f"{where}: cannot read '{' '.join(tokens)}' in {section or 'the net header'}")

    if net is not None:
        raise SpefError(f"{path.name}: net {net['name']} has no *END")
    if not nets:
        raise SpefError(f"{path.name}: no *D_NET")
    return nets


@dataclass
class Reduced:
    """One *R_NET as read back, units SI."""
    name: str
    total: float          # F
    driver: str           # instance:pin
    cell: str
    pi: pi.Pi
    loads: dict = field(default_factory=dict)    # instance:pin -> Elmore delay in s


def read_reduced(path):
    """Every *R_NET of a SPEF file, one driver each."""
    path = Path(path)
    scale = {}
    nets = []
    net = None
    expected = None       # the keyword that must come next in the net

    for number, where, tokens in _body(path, scale):
        key = tokens[0]
        if key == "*D_NET":
            raise SpefError(f"{where}: *D_NET {tokens[1:2]} is a detailed net, not a reduced one")
        if key == "*R_NET":
            if net is not None:
                raise SpefError(f"{where}: *R_NET {tokens[1:2]} begins inside {net.name}, which has no *END")
            missing = sorted(set(("*C_UNIT", "*R_UNIT", "*T_UNIT")) - set(scale))
            if missing:
                raise SpefError(f"{where}: *R_NET before {' and '.join(missing)}")
            if len(tokens) != 3:
                raise SpefError(f"{where}: *R_NET takes a net name and its total capacitance")
            net = Reduced(tokens[1], _value(tokens[2], where) * scale["*C_UNIT"], "", "", None)
            expected = "*DRIVER"
            continue
        if net is None:
            raise SpefError(f"{where}: unexpected '{' '.join(tokens)}' outside an *R_NET")
        if key == "*END" and expected == "*RC":
            nets.append(net)
            net, expected = None, None
            continue
        if key != expected:
            raise SpefError(f"{where}: {expected} expected in *R_NET {net.name}, not '{' '.join(tokens)}'")

        if key in ("*DRIVER", "*CELL"):
            if len(tokens) != 2:
                raise SpefError(f"{where}: {key} takes one name")
            if key == "*DRIVER":
                net.driver, expected = tokens[1], "*CELL"
            else:
                net.cell, expected = tokens[1], "*C2_R1_C1"
        elif key == "*C2_R1_C1":
            if len(tokens) != 4:
                raise SpefError(f"{where}: *C2_R1_C1 takes three values, not {len(tokens) - 1}")
            c2, r1, c1 = (_value(token, where) for token in tokens[1:])
            if min(c2, r1, c1) < 0:
                raise SpefError(f"{where}: *C2_R1_C1 of {net.name} holds a negative element")
            net.pi = pi.Pi(c2 * scale["*C_UNIT"], r1 * scale["*R_UNIT"], c1 * scale["*C_UNIT"])
            expected = "*LOADS"
        elif key == "*LOADS":
            if len(tokens) != 1:
                raise SpefError(f"{where}: *LOADS stands on its own line")
            expected = "*RC"
        else:
            if len(tokens) != 3:
                raise SpefError(f"{where}: *RC takes a pin and its Elmore delay")
            if tokens[1] in net.loads:
                raise SpefError(f"{where}: pin {tokens[1]} is listed twice under *LOADS")
            net.loads[tokens[1]] = _value(tokens[2], where) * scale["*T_UNIT"]

    if net is not None:
        raise SpefError(f"{path.name}: net {net.name} has no *END")
    if not nets:
        raise SpefError(f"{path.name}: no *R_NET")
    return nets


def reduced(path):
    """Whether a SPEF file holds reduced nets."""
    return any(tokens[0] == "*R_NET" for _, tokens in _tokens(path))


def _mapped(token, names):
    if token.startswith("*") and token.split(":")[0] in names:
        head, _, tail = token.partition(":")
        return names[head] + (":" + tail if tail else "")
    return token


def _pin(net, tokens, scale, where):
    if len(tokens) < 3 or tokens[2] not in ("I", "O", "B"):
        raise SpefError(f"{where}: a connection is a pin and its direction I, O or B")
    name = tokens[1]
    instance, _, pin = name.rpartition(":") if tokens[0] == "*I" else ("", "", name)
    if tokens[0] == "*I" and not instance:
        raise SpefError(f"{where}: instance pin '{name}' has no ':'")
    options = dict(zip(tokens[3::2], tokens[4::2]))
    if len(tokens[3:]) % 2:
        raise SpefError(f"{where}: connection '{' '.join(tokens)}' has an option without a value")
    load = _value(options["*L"], where) * scale["*C_UNIT"] if "*L" in options else 0.0
    if load < 0:
        raise SpefError(f"{where}: negative pin capacitance {options['*L']} on {name}")
    # a top-level input port drives the net, like a cell output
    driving = tokens[2] == "O" if tokens[0] == "*I" else tokens[2] == "I"
    pin = Pin(name, instance, options.get("*D", ""), pin, 0.0 if driving else load)
    if driving:
        if net["driver"] is not None:
            raise SpefError(f"{where}: net {net['name']} has a second driver {name}")
        net["driver"] = pin
    else:
        net["sinks"].append(pin)


def _tree(net, filename):
    where = f"{filename} net {net['name']} (line {net['line']})"
    if net["driver"] is None:
        raise SpefError(f"{where}: no driver in *CONN")

    # orient every resistor away from the driver
    touching = defaultdict(list)
    for resistor in net["resistors"]:
        touching[resistor[0]].append(resistor)
        touching[resistor[1]].append(resistor)
    placed = {net["driver"].node}
    used = set()
    segments = []
    frontier = [net["driver"].node]
    while frontier:
        node = frontier.pop(0)
        for resistor in touching[node]:
            if id(resistor) in used:
                continue
            used.add(id(resistor))
            start, end = (resistor[0], resistor[1]) if resistor[0] == node else (resistor[1], resistor[0])
            if end in placed:
                raise SpefError(f"{where}: resistor {resistor[0]}-{resistor[1]} ({resistor[3]}) closes a loop, "
                                "so the net is not a tree")
            placed.add(end)
            segments.append(Segment(start, end, resistor[2], ""))
            frontier.append(end)

    islands = [f"{r[0]}-{r[1]}" for r in net["resistors"] if id(r) not in used]
    if islands:
        raise SpefError(f"{where}: resistors {islands} are not connected to the driver {net['driver'].node}")
    floating = sorted(set(net["capacitance"]) - placed)
    if floating:
        raise SpefError(f"{where}: floating nodes {floating} hold capacitance that no resistor reaches")
    unreached = [p.node for p in net["sinks"] if p.node not in placed]
    if unreached:
        raise SpefError(f"{where}: sinks {unreached} are not connected to the driver {net['driver'].node}")
    total = sum(net["capacitance"].values())
    if abs(total - net["total"]) > 1e-6 * max(total, net["total"]) + 1e-21:
        raise SpefError(f"{where}: total capacitance {net['total'] / FF:.9g} fF differs from the sum of its "
                        f"*CAP, {total / FF:.9g} fF")
    tree = Tree(net["name"], "", net["driver"], segments, dict(net["capacitance"]), list(net["sinks"]))
    try:
        return tree.check()
    except TreeError as error:
        raise SpefError(f"{where}: {error}") from None
