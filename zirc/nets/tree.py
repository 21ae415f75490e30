from dataclasses import dataclass, field


class TreeError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """A cell pin on a net: the driver's output or a sink's input."""
    node: str             # tree node that the pin sits on
    instance: str
    cell: str
    pin: str
    capacitance: float = 0.0   # F, the pin's input capacitance; 0 for the driver


@dataclass(frozen=True)
class Segment:
    start: str            # node nearer the driver
    end: str
    resistance: float     # ohm
    layer: str            # LEF layer name, or the cut layers of a via stack
    length: float = 0.0   # m of wire; 0 for a via


@dataclass
class Tree:
    """One RC net as the generator builds it, units SI.

    Every node hangs off the driver's node through exactly one segment, and
    capacitance holds each node's wire capacitance to ground. Pin capacitances
    stay on the pins, so a writer can put them on the sink or leave them out.
    """
    name: str
    family: str           # lines, ladders or trees
    driver: Pin
    segments: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)    # node -> F
    sinks: list = field(default_factory=list)

    def nodes(self):
        out = [self.driver.node]
        out += [s.end for s in self.segments]
        return out

    def check(self):
        """Every node but the driver's reached by one segment from a node already placed."""
        placed = {self.driver.node}
        for segment in self.segments:
            if segment.start not in placed:
                raise TreeError(f"{self.name}: segment {segment.start}-{segment.end} starts on a node not yet reached")
            if segment.end in placed:
                raise TreeError(f"{self.name}: node {segment.end} is reached twice, so the net is not a tree")
            if not segment.resistance > 0:
                raise TreeError(f"{self.name}: segment {segment.start}-{segment.end} has resistance "
                                f"{segment.resistance}")
            placed.add(segment.end)
        floating = sorted(set(self.capacitance) - placed)
        if floating:
            raise TreeError(f"{self.name}: capacitance on nodes {floating}, which no segment reaches")
        for sink in self.sinks:
            if sink.node not in placed:
                raise TreeError(f"{self.name}: sink {sink.instance}/{sink.pin} on node {sink.node}, which no "
                                "segment reaches")
        return self

    @property
    def wire_capacitance(self):
        return sum(self.capacitance.values())

    @property
    def wire_length(self):
        return sum(s.length for s in self.segments)

    @property
    def resistance(self):
        return sum(s.resistance for s in self.segments)
