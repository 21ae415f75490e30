import math
from dataclasses import dataclass, field, replace
from functools import cache

import numpy as np
from scipy.interpolate import PchipInterpolator

from zirc import kit
from zirc.cells.netlist import read_cell
from zirc.flow import characterize, library
from zirc.model.arcs import arcs
from zirc.model.inverter import SinkCharge
from zirc.nets import generate
from zirc.nets.tree import Pin, Tree

# Two trees have eight sinks. The unbalanced one is taken, because its sinks are four cells on seven pins
# where the balanced one has eight of the same pin.
NETS = ("line_metal1_2000um", "ladder_via_metal1_metal5_2000um", "tree_unbalanced_8", "line_metal2_50um")
DRIVERS = ("sg13g2_inv_2", "sg13g2_buf_8")
INPUT_EDGES = ("rise", "fall")
SLEW_INDEX = 1      # second slew of the shipped axis
PS = 1e-12
CHARGE_AT = np.linspace(0.0, 1.0, 101)  # fractions of a sink's input swing at which its capacitance is held


class SampleError(kit.KitError):
    pass


@dataclass(frozen=True)
class Point:
    corner: kit.Corner
    tree: Tree          # driver swapped in, sink pins at their whole-swing charge per volt
    arc: object         # the driver's arc, zirc.model.arcs.Arc
    record: dict        # the driver's model record
    input_edge: str
    slew: float         # s, 20-80% at the driver's input
    sinks: tuple = ()   # model record of each sink of the tree, in its order

    @property
    def output_edge(self):
        return "rise" if self.arc.input_rises("rise") == (self.input_edge == "rise") else "fall"

    @property
    def key(self):
        return f"{self.tree.name} {self.arc.cell} input {self.input_edge}"

    def at(self, kind, slew):
        """The tree with each sink pin at its charge per volt of the given kind, for a sink input slew in s."""
        if len(self.sinks) != len(self.tree.sinks):
            raise SampleError(f"{self.key} at {self.corner.name}: {len(self.sinks)} sink records for "
                              f"{len(self.tree.sinks)} sinks")
        pins = [replace(sink, capacitance=pin_capacitance(record, self.corner, sink.pin, self.output_edge, kind, slew))
                for sink, record in zip(self.tree.sinks, self.sinks)]
        tree = self.tree
        return Tree(tree.name, tree.family, tree.driver, list(tree.segments), dict(tree.capacitance), pins)

    def charged(self, slew):
        """The tree with its sinks charged (charged_tree) on the driver's output edge, for a sink input slew in s."""
        if len(self.sinks) != len(self.tree.sinks):
            raise SampleError(f"{self.key} at {self.corner.name}: {len(self.sinks)} sink records for "
                              f"{len(self.tree.sinks)} sinks")
        return charged_tree(self.tree, self.sinks, self.corner, self.output_edge, slew)


@dataclass
class Sample:
    corner: kit.Corner
    points: list = field(default_factory=list)
    left_out: list = field(default_factory=list)    # a line for each cell or net that the corner cannot run


@cache
def _tree(name):
    return generate.find(name)


def nets():
    return [_tree(name) for name in NETS]


def slew_of(cell):
    slews, _ = characterize.grid(cell)
    return float(slews[SLEW_INDEX])


def driven_by(tree, cell):
    output = read_cell(cell).output
    driver = Pin(tree.driver.node, tree.driver.instance, cell, output)
    return Tree(tree.name, tree.family, driver, list(tree.segments), dict(tree.capacitance), list(tree.sinks))


def pin_levels(record, corner, pin, edge):
    """Input slews of a sink pin's charge runs and its charges at 20, 50 and 80% of the input swing at each."""
    where = f"the {corner.name} model record of {record.get('cell', 'a sink')}"
    levels = record.get("pin_levels")
    if not isinstance(levels, dict):
        raise SampleError(f"{where} has no pin_levels (rebuild it with `make lib`)")
    if not isinstance(levels.get(pin), dict) or edge not in levels[pin]:
        raise SampleError(f"{where} has no pin_levels for pin {pin} on its {edge} edge")
    table = levels[pin][edge]
    if not (isinstance(table, dict) and "slews" in table and "levels" in table):
        raise SampleError(f"{where} has pin_levels for pin {pin} on its {edge} edge without the input slews of its "
                          f"charge runs (rebuild it with `make lib`)")

    slews, charges = table["slews"], table["levels"]
    if not (isinstance(slews, list) and slews and all(_number(t) and t > 0 for t in slews)
            and all(a < b for a, b in zip(slews, slews[1:]))):
        raise SampleError(f"{where} gives pin {pin} input slews {slews!r} on its {edge} edge, which are not "
                          f"positive and rising")
    if not (isinstance(charges, list) and len(charges) == len(slews)):
        raise SampleError(f"{where} gives pin {pin} {charges!r} on its {edge} edge where the charges of "
                          f"{len(slews)} runs are wanted")
    for slew, run in zip(slews, charges):
        if not (isinstance(run, list) and len(run) == 3 and all(_number(q) for q in run)):
            raise SampleError(f"{where} gives pin {pin} {run!r} on its {edge} edge at {slew / PS:g} ps "
                              f"where the charges at 20, 50 and 80% are wanted")
        q20, q50, q80 = run
        if not 0 < q20 < q50 < q80:
            raise SampleError(f"{where} gives pin {pin} charges {q20:.4g}, {q50:.4g} and {q80:.4g} C at 20, 50 and "
                              f"80% of its {edge} edge at {slew / PS:g} ps, which do not rise from zero")
    return slews, charges


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def levels_at(slews, charges, slew):
    """Charges at 20, 50 and 80% at an input slew, linear in the log of the slew and held at the ends."""
    if not (_number(slew) and slew > 0):
        raise SampleError(f"sink input slew {slew} s must be positive and finite")
    if slew <= slews[0]:
        return list(charges[0])
    if slew >= slews[-1]:
        return list(charges[-1])
    upper = next(k for k, t in enumerate(slews) if t >= slew)
    share = math.log(slew / slews[upper - 1]) / math.log(slews[upper] / slews[upper - 1])
    return [a + share * (b - a) for a, b in zip(charges[upper - 1], charges[upper])]


def pin_capacitance(record, corner, pin, edge, kind, slew):
    """Charge per volt of a sink pin on its input edge at a 20-80% input slew in s, to 50% of the swing for a
    delay, from 20 to 80% for a slew.

    Neither is the whole-swing charge per volt of the Liberty pin, because a gate input draws its Miller charge
    while its own output switches, and how far through the input swing that happens depends on the input slew.
    """
    q20, q50, q80 = levels_at(*pin_levels(record, corner, pin, edge), slew)
    if kind == "delay":
        return q50 / (corner.vdd * 0.5)
    if kind == "slew":
        return (q80 - q20) / (corner.vdd * 0.6)
    raise ValueError(f"pin charge kind {kind!r} is neither delay nor slew")


def pin_charge(record, corner, pin, edge, slew):
    """Capacitance of a sink pin per fraction of its input swing (CHARGE_AT), at a 20-80% input slew in s.

    The charge drawn through the swing is a monotone cubic through zero and the charges at 20, 50 and 80%,
    carried on past 80% at the slope from 50 to 80%, and the capacitance is its slope per volt. The sink's
    Miller charge comes while its own output switches, so the capacitance rises through the swing.
    """
    q20, q50, q80 = levels_at(*pin_levels(record, corner, pin, edge), slew)
    swing = np.array([0.0, 0.2, 0.5, 0.8, 1.0])
    drawn = np.array([0.0, q20, q50, q80, q80 + (q80 - q50) * 0.2 / 0.3])
    return PchipInterpolator(swing, drawn).derivative()(CHARGE_AT) / corner.vdd


def charged_tree(tree, records, corner, edge, slew):
    """The tree with each sink pin at the least of its capacitance through the swing, and the rest of every
    sink's capacitance as a SinkCharge for the far node, for the sinks' input edge and slew in s.

    records holds each sink's model record in the tree's order.
    """
    pins, extra = [], np.zeros(CHARGE_AT.size)
    for sink, record in zip(tree.sinks, records, strict=True):
        held = pin_charge(record, corner, sink.pin, edge, slew)
        pins.append(replace(sink, capacitance=float(held.min())))
        extra += held - held.min()
    pinned = Tree(tree.name, tree.family, tree.driver, list(tree.segments), dict(tree.capacitance), pins)
    return pinned, SinkCharge(tuple(CHARGE_AT.tolist()), tuple(extra.tolist()))


def sink_records(tree, corner):
    """Model record of each sink cell of the tree at the corner, in the tree's order."""
    records = []
    for sink in tree.sinks:
        record = characterize.load(corner.name, sink.cell)
        if sink.pin not in record["pins"]:
            raise SampleError(f"the {corner.name} model record of {sink.cell} has no pin {sink.pin}")
        records.append(record)
    return records


def with_pins(tree, corner, edge):
    """The tree with each sink pin at its whole-swing charge per volt on the given sink input edge, and the
    sinks' model records, each checked for pin levels on that edge."""
    sinks, records = [], []
    for sink in tree.sinks:
        record = characterize.load(corner.name, sink.cell)
        if sink.pin not in record["pins"]:
            raise SampleError(f"the {corner.name} model record of {sink.cell} has no pin {sink.pin}")
        value = record["pins"][sink.pin][edge]
        if not value > 0:
            raise SampleError(f"the {corner.name} model record of {sink.cell} gives pin {sink.pin} "
                              f"{value} F/V on its {edge} edge")
        pin_levels(record, corner, sink.pin, edge)
        sinks.append(replace(sink, capacitance=value))
        records.append(record)
    pinned = Tree(tree.name, tree.family, tree.driver, list(tree.segments), dict(tree.capacitance), sinks)
    return pinned, tuple(records)


def driver_arc(cell, written):
    held = [arc for arc in arcs(cell) if arc.name in written]
    if not held:
        raise SampleError(f"none of the arcs {', '.join(written)} of the manifest is an arc of {cell}")
    return held[0]


def of_corner(corner):
    """Points of the CI sample that the corner's Liberty can time, and a line for each cell it lacks."""
    written = library.written(corner.name)["cells"]
    sample = Sample(corner)
    drivers = [cell for cell in DRIVERS if written.get(cell)]
    for cell in DRIVERS:
        if cell not in drivers:
            sample.left_out.append(f"{cell} is not in the {corner.name} Liberty, so it drives no net")
    if not drivers:
        raise SampleError(f"neither driver of the nets ({', '.join(DRIVERS)}) is in the {corner.name} Liberty")

    for tree in nets():
        lacking = sorted({sink.cell for sink in tree.sinks if not written.get(sink.cell)})
        if lacking:
            sample.left_out.append(f"{tree.name} is left out, because its sinks {', '.join(lacking)} are not in "
                                   f"the {corner.name} Liberty")
            continue
        for cell in drivers:
            arc = driver_arc(cell, written[cell])
            record = characterize.load(corner.name, cell)
            for edge in INPUT_EDGES:
                point = Point(corner, driven_by(tree, cell), arc, record, edge, slew_of(cell))
                pins, sinks = with_pins(point.tree, corner, point.output_edge)
                sample.points.append(replace(point, tree=pins, sinks=sinks))
    if not sample.points:
        raise SampleError(f"no net of the CI sample can be timed at {corner.name}")
    return sample
