import re
from dataclasses import dataclass

from zirc import kit


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sides: tuple = ()                 # ((pin, 0 or 1), ...)
    sense: str = "negative_unate"
    stages: int = 1

    @property
    def name(self):
        state = "".join(f"_{pin}{value}" for pin, value in self.sides)
        return f"{self.cell}/{self.pin}{state}"

    def input_rises(self, output_edge):
        rising_out = output_edge == "rise"
        return rising_out if self.sense == "positive_unate" else not rising_out


EDGES = ("fall", "rise")


def ports(cell):
    header = kit.cell_subckt(cell).splitlines()[0].split()
    return header[2:]


def instance_ports(arc):
    """Port list of the instance: pin under test on 'in', output on 'out', side pins on their rails."""
    names = []
    sides = dict(arc.sides)
    for port in ports(arc.cell):
        if port == arc.pin:
            names.append("in")
        elif port == arc.output:
            names.append("out")
        elif port in ("VDD", "VSS"):
            names.append(port.lower())
        elif port in sides:
            names.append("vdd" if sides[port] else "vss")
        else:
            raise kit.KitError(f"{arc.cell}: pin {port} has no side state in arc {arc.name}")
    return " ".join(names)


def arcs(cell):
    kit.check_cell(cell)
    if cell == "sg13g2_inv_2":
        return [Arc(cell, "A", "Y")]
    raise NotImplementedError(f"{cell}: arcs come from the switch-level analysis, not built yet")


def safe(name):
    return re.sub(r"[^A-Za-z0-9_]+", "_", name)
