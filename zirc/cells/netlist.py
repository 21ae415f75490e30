import re
from dataclasses import dataclass

from zirc import kit

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLY = "VDD"
GROUND = "VSS"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: float

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger_width(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    @property
    def channel_nets(self):
        return {net for d in self.devices for net in (d.drain, d.source)}

    @property
    def inputs(self):
        return tuple(p for p in self.ports if p not in (SUPPLY, GROUND) and p not in self.channel_nets)

    @property
    def outputs(self):
        return tuple(p for p in self.ports if p not in (SUPPLY, GROUND) and p in self.channel_nets)

    @property
    def output(self):
        if len(self.outputs) != 1:
            raise NetlistError(f"{self.name} has outputs {list(self.outputs)}, expected exactly one")
        return self.outputs[0]


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read number '{text}'")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    fields = line.split()
    where = f"line {number} ({fields[0]})"
    if fields[0][0].upper() not in "XM":
        raise NetlistError(f"{where}: only MOS devices are expected in a cell, got '{line}'")
    nodes = [f for f in fields[1:] if "=" not in f]
    params = [f for f in fields[1:] if "=" in f]
    if len(nodes) != 5 or fields[1:6] != nodes:
        raise NetlistError(f"{where}: expected drain gate source bulk model, then key=value, got '{line}'")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise NetlistError(f"{where}: device {fields[0]} has model {model}, known models are {', '.join(MODELS)}")

    values = {}
    for param in params:
        key, _, text = param.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: garbled parameter '{param}'")
        values[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: device {fields[0]} has no {key}")
    if values.get("m", 1.0) != 1.0:
        raise NetlistError(f"{where}: device {fields[0]} has m={values['m']:g}, only m=1 is handled")
    ng = values.get("ng", 1.0)  # the PSP default
    if values["w"] <= 0 or values["l"] <= 0 or ng < 1 or ng != int(ng):
        raise NetlistError(f"{where}: device {fields[0]} has a bad size w={values['w']:g} l={values['l']:g} ng={ng:g}")

    return Device(fields[0], drain, gate, source, bulk, model, values["w"], values["l"], ng)


def parse_subckt(text):
    lines = logical_lines(text)
    if not lines:
        raise NetlistError("empty subcircuit text")
    number, head = lines[0]
    fields = head.split()
    if fields[0].lower() != ".subckt" or len(fields) < 3:
        raise NetlistError(f"line {number}: expected '.subckt NAME PORTS', got '{head}'")
    if any("=" in f for f in fields[2:]):
        raise NetlistError(f"line {number}: subcircuit parameters are not handled: '{head}'")
    name, ports = fields[1], tuple(fields[2:])
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{name}: repeated port in '{head}'")
    for rail in (SUPPLY, GROUND):
        if rail not in ports:
            raise NetlistError(f"{name}: no {rail} port")

    number, tail = lines[-1]
    if tail.split()[0].lower() != ".ends" or len(lines) < 2:
        raise NetlistError(f"{name}: subcircuit does not end with .ends")

    devices = []
    for number, line in lines[1:-1]:
        if line.startswith("."):
            raise NetlistError(f"line {number}: unexpected control line '{line}' inside {name}")
        devices.append(parse_device(number, line))
    if not devices:
        raise NetlistError(f"{name}: no devices")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{name}: repeated device name")

    return Subckt(name, ports, tuple(devices))


def read_cell(name):
    cell = parse_subckt(kit.cell_subckt(name))
    if cell.name != name:
        raise NetlistError(f"asked for {name}, the kit netlist gave {cell.name}")
    return cell
