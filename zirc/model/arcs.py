from dataclasses import dataclass

from zirc import kit
from zirc.cells import switch


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sides: tuple = ()                 # ((pin, 0 or 1), ...)
    sense: str = "negative_unate"
    stages: int = 1
    chain: tuple = ()                 # nets from the pin's stage to the output, one per stage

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
    """Arcs of a cell from its switch-level analysis, one per input pin and sensitising side state."""
    kit.check_cell(cell)
    return [Arc(cell, a.pin, a.output, tuple(a.side), a.sense, a.stages, a.chain) for a in switch.arcs(cell)]
