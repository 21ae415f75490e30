from dataclasses import dataclass

from zirc import kit
from zirc.model.arcs import instance_ports
from zirc.spice import deck

T0 = 20e-12


def fields(arc, header, netlist, input_rises=True, wiring=None):
    return dict(cell=arc.cell, pin=arc.pin, header=header, netlist=netlist,
                ports=wiring.ports if wiring else instance_ports(arc), sides=wiring.sides if wiring else "",
                start="0" if input_rises else "{vdd}", end="{vdd}" if input_rises else "0",
                edge="rise" if input_rises else "fall")


def kit_header(corner):
    return deck.corner_header(corner), str(kit.cell_spice())


# INTERNAL NODES
def internal_nodes(cell):
    text = kit.cell_subckt(cell)
    ports = set(text.splitlines()[0].split()[2:])
    nets = set()
    for line in text.splitlines()[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets.update(words[1:5])
    return sorted(nets - ports - {"VDD", "VSS"})


def probe_subckt(cell, nodes):
    """The kit's subcircuit with its internal nodes brought out as extra ports."""
    lines = kit.cell_subckt(cell).splitlines()
    head = lines[0].split()
    return "\n".join([" ".join([".subckt", "zirc_probe", *head[2:], *nodes]), *lines[1:-1], ".ends"])


@dataclass(frozen=True)
class Wiring:
    """Nodes on the ports and internal nets of the probe instance, and the sources that hold the pins."""
    ports: str
    nodes: str
    sides: str
    nets: tuple     # internal nets on n_<net>, which a deck can hold or drive


def arc_wiring(arc):
    nets = internal_nodes(arc.cell)
    return Wiring(instance_ports(arc), " ".join(f"n_{n}" for n in nets), "", tuple(nets))


# STAGE DECKS
def node_of(arc, net):
    """Deck node of a net of the cell: the pin and output by their instance names, the rest brought out."""
    return "in" if net == arc.pin else "out" if net == arc.output else f"n_{net}"


def _stage_deck(arc, corner, link, sources, header=None, extra=""):
    header = header or kit_header(corner)[0]
    nets = internal_nodes(arc.cell)
    return deck.render("cell_stage.sp", cell=arc.cell, index=link.index, pin=arc.pin, net_in=link.pin,
                       net_out=link.output, header=header, probe=probe_subckt(arc.cell, nets),
                       sources="\n".join(sources), ports=instance_ports(arc),
                       nodes=" ".join(f"n_{n}" for n in nets), extra=extra)


def _pin_held(arc, link, level):
    return [] if link.pin == arc.pin else [f"VPIN in 0 {level:.6g}"]


def rises_into(arc, index, input_rises):
    """Whether the input net of the stage at index rises with the arc's input."""
    return input_rises if index % 2 == 0 else not input_rises
