import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from zirc import kit

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")    # CUTS[i] joins ROUTING[i] and ROUTING[i + 1]

UM = 1e-6
PF = 1e-12


class WireError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    width: float                # m, minimum
    sheet_resistance: float     # ohm per square
    area_capacitance: float     # F/m^2
    edge_capacitance: float     # F/m, each edge

    def _width(self, width):
        width = self.width if width is None else width
        if width < self.width * (1 - 1e-9):
            raise WireError(f"{self.name} is {width / UM:g} um wide, below its minimum of {self.width / UM:g} um")
        return width

    def resistance(self, width=None):
        """Ohm per m at the given width, the minimum by default."""
        return self.sheet_resistance / self._width(width)

    def capacitance(self, width=None):
        """F per m to ground at the given width, both edges counted."""
        return self.area_capacitance * self._width(width) + 2 * self.edge_capacitance


# LEF READER
def _blocks(text):
    text = re.sub(r"#[^\n]*", "", text)
    found = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        statements = [s.split() for s in match.group(2).split(";")]
        found[match.group(1)] = [s for s in statements if s]
    return found


def _value(statements, keywords, layer, path):
    # the statement is the keywords followed by exactly one number, so WIDTH in a SPACINGTABLE is not taken
    hits = [s for s in statements if s[:len(keywords)] == list(keywords) and len(s) == len(keywords) + 1]
    words = " ".join(keywords)
    if not hits:
        raise WireError(f"layer {layer} in {path} has no {words}")
    if len(hits) > 1:
        raise WireError(f"layer {layer} in {path} has {len(hits)} {words} statements")
    try:
        value = float(hits[0][-1])
    except ValueError:
        raise WireError(f"layer {layer} in {path} has a garbled {words}: {hits[0][-1]}") from None
    if not value > 0:
        raise WireError(f"layer {layer} in {path} has {words} {value}, which is not positive")
    return value


def _layer(blocks, name, path):
    if name not in blocks:
        raise WireError(f"{path} has no LAYER {name}")
    return blocks[name]


@lru_cache(maxsize=4)
def _read(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"tech LEF {path} does not exist")
    blocks = _blocks(path.read_text())

    layers = {}
    for name in ROUTING:
        statements = _layer(blocks, name, path)
        # LEF units: um, ohm per square, pF per um^2 and pF per um
        layers[name] = Layer(name,
                             _value(statements, ("WIDTH",), name, path) * UM,
                             _value(statements, ("RESISTANCE", "RPERSQ"), name, path),
                             _value(statements, ("CAPACITANCE", "CPERSQDIST"), name, path) * PF / UM**2,
                             _value(statements, ("EDGECAPACITANCE",), name, path) * PF / UM)
    cuts = {name: _value(_layer(blocks, name, path), ("RESISTANCE",), name, path) for name in CUTS}
    return layers, cuts


def layers(path=None):
    """Routing layers Metal1 to TopMetal1 of the tech LEF, by name."""
    return dict(_read(str(path or kit.tech_lef()))[0])


def layer(name, path=None):
    table = layers(path)
    if name not in table:
        raise WireError(f"unknown routing layer '{name}': known layers are {', '.join(ROUTING)}")
    return table[name]


def cuts_between(lower, upper):
    """Cut layers that a via stack from one routing layer to another passes, in order."""
    for name in (lower, upper):
        if name not in ROUTING:
            raise WireError(f"unknown routing layer '{name}': known layers are {', '.join(ROUTING)}")
    low, high = sorted((ROUTING.index(lower), ROUTING.index(upper)))
    if low == high:
        raise WireError(f"a via stack needs two layers, got {lower} twice")
    return CUTS[low:high]


def via_resistance(lower, upper, path=None):
    """Ohm of a single-cut via stack between two routing layers, the sum of its cut layers' RESISTANCE."""
    cuts = _read(str(path or kit.tech_lef()))[1]
    return sum(cuts[name] for name in cuts_between(lower, upper))
