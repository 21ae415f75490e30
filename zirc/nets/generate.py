import dataclasses
import json
from dataclasses import dataclass
from functools import cache

import numpy as np

from zirc import kit
from zirc.nets import moments, pi, spef, verilog, wires
from zirc.nets.tree import Pin, Segment, Tree

SEED = 20120
TOLERANCE = 1e-3        # relative error of each of the first three moments
MOST_SECTIONS = 200
PIN_CORNER = "typ_1p20V_25C"
UM = 1e-6

DRIVER = ("drv", "sg13g2_inv_2", "Y")
RECEIVER = ("sg13g2_inv_2", "A")
INPUTS = (
    ("sg13g2_inv_2", "A"),
    ("sg13g2_nand3_1", "A"), ("sg13g2_nand3_1", "B"), ("sg13g2_nand3_1", "C"),
    ("sg13g2_nor2_2", "A"), ("sg13g2_nor2_2", "B"),
    ("sg13g2_a21oi_1", "A1"), ("sg13g2_a21oi_1", "A2"), ("sg13g2_a21oi_1", "B1"),
    ("sg13g2_buf_8", "A"),
    ("sg13g2_mux2_1", "A0"), ("sg13g2_mux2_1", "A1"), ("sg13g2_mux2_1", "S"),
)
FAMILIES = ("lines", "ladders", "trees")
CASES = kit.ROOT / "tests" / "cases" / "nets"
BUILT = kit.ROOT / "build" / "nets"      # reduced SPEF of every corner but PIN_CORNER


class NetError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    """A uniform run of wire between two named points, or a via stack from layer to via_to."""
    start: str
    end: str
    layer: str
    length: float = 0.0         # m
    width: float | None = None  # m, the layer's minimum when None
    via_to: str | None = None

    @property
    def resistance(self):
        if self.via_to:
            return wires.via_resistance(self.layer, self.via_to)
        return wires.layer(self.layer).resistance(self.width) * self.length

    @property
    def capacitance(self):
        return 0.0 if self.via_to else wires.layer(self.layer).capacitance(self.width) * self.length

    @property
    def label(self):
        return "+".join(wires.cuts_between(self.layer, self.via_to)) if self.via_to else self.layer


# PIN CAPACITANCE
@cache
def pin_capacitance(cell, pin, corner=PIN_CORNER):
    """F at an input pin: the Zirc Liberty of the corner where it holds the cell, else the model record."""
    from zirc.flow import characterize, library
    from zirc.liberty.header import text
    from zirc.liberty.read import library as read_library

    liberty = library.path_of(corner)
    if liberty.is_file():
        for group in read_library(liberty).get_groups("cell", cell):
            for pin_group in group.get_groups("pin"):
                if pin_group.args and text(pin_group.args[0]) == pin:
                    value = pin_group.get("capacitance")
                    if not isinstance(value, float) or not value > 0:
                        raise NetError(f"{liberty}: {cell}/{pin} has capacitance {value}")
                    return value * 1e-12

    record = characterize.path_of(corner, cell)
    if not record.is_file():
        raise NetError(f"no capacitance for {cell}/{pin}: {liberty} does not hold the cell and {record} is missing "
                       "(run `make lib`)")
    charges = json.loads(record.read_text())["pins"]
    if pin not in charges:
        raise NetError(f"{record} has no pin {pin}: it has {', '.join(charges)}")
    # the Liberty writer's figure, the mean of the rising and falling charge per volt
    return 0.5 * (charges[pin]["rise"] + charges[pin]["fall"])


def missing_liberty(corners):
    """Liberty files of the corners that are not built, as text, or an empty string."""
    from zirc.flow import library
    return ", ".join(str(library.path_of(corner)) for corner in corners if not library.path_of(corner).is_file())


def at_corner(tree, corner):
    """The tree with the sink pins of the corner's Zirc Liberty, for the reduced SPEF of that corner."""
    missing = missing_liberty([corner])
    if missing:
        raise NetError(f"no Liberty for {corner} ({missing}): its reduced SPEF takes the sink pins from it "
                       f"(run `make lib` or `zirc lib --corner {corner}`)")
    sinks = [dataclasses.replace(sink, capacitance=pin_capacitance(sink.cell, sink.pin, corner))
             for sink in tree.sinks]
    return dataclasses.replace(tree, sinks=sinks)


# TREE FROM PIECES
def lay(name, family, pieces, sinks, sections):
    """Tree of the pieces with each wire cut into equal pi sections.

    Pieces run from the driver outward. Sinks map each end point to its (cell, pin), and the
    instances are named s1, s2, ... in the order given. Nodes are named as SPEF names them: a pin
    as instance:pin and every other node as net:index, numbered outward from the driver.
    """
    names = {DRIVER[0]: f"{DRIVER[0]}:{DRIVER[2]}"}
    names.update({point: f"{point}:{pin}" for point, (_, pin) in sinks.items()})
    count = 0

    def fresh():
        nonlocal count
        count += 1
        return f"{name}:{count}"

    segments, capacitance = [], {}
    for piece in pieces:
        if piece.start not in names:
            raise NetError(f"{name}: piece {piece.start}-{piece.end} starts on a point not yet reached")
        inner = [] if piece.via_to else [fresh() for _ in range(sections - 1)]
        if piece.end not in names:
            names[piece.end] = fresh()
        if piece.via_to:
            segments.append(Segment(names[piece.start], names[piece.end], piece.resistance, piece.label))
            continue
        points = [names[piece.start]] + inner + [names[piece.end]]
        resistance, charge = piece.resistance / sections, piece.capacitance / sections
        for near, far in zip(points, points[1:]):
            segments.append(Segment(near, far, resistance, piece.layer, piece.length / sections))
            for point in (near, far):
                capacitance[point] = capacitance.get(point, 0.0) + charge / 2

    driver = Pin(names[DRIVER[0]], DRIVER[0], DRIVER[1], DRIVER[2])
    loads = [Pin(names[point], point, cell, pin, pin_capacitance(cell, pin)) for point, (cell, pin) in sinks.items()]
    return Tree(name, family, driver, segments, capacitance, loads).check()


def distributed_moments(pieces):
    return moments.distributed([(p.start, p.end, p.resistance, p.capacitance) for p in pieces], DRIVER[0])


def moment_errors(pieces, sections):
    """Relative error of y1, y2, y3 of the cut net, open at its sinks, against the distributed net."""
    tree = lay("probe", "probe", pieces, {}, sections)
    return moments.errors(moments.admittance(tree), distributed_moments(pieces))


def sections_needed(pieces):
    """The fewest pi sections per wire that keep the first three moments within TOLERANCE."""
    for sections in range(1, MOST_SECTIONS + 1):
        if max(moment_errors(pieces, sections)) <= TOLERANCE:
            return sections
    raise NetError(f"no count of sections up to {MOST_SECTIONS} keeps the moments within {TOLERANCE:.1%}")


@dataclass(frozen=True)
class Plan:
    """A net before it is cut into sections: its pieces and its sinks by end point."""
    name: str
    family: str
    pieces: tuple
    sinks: dict

    def tree(self):
        return lay(self.name, self.family, self.pieces, self.sinks, sections_needed(self.pieces))


def _sinks(cells_and_pins):
    return {f"s{index}": pair for index, pair in enumerate(cells_and_pins, 1)}


def _draw_pin(rng):
    return INPUTS[rng.integers(len(INPUTS))]


# LINES
def lines(rng):
    out = []
    for layer in ("Metal1", "Metal2", "Metal5"):
        for length in (50, 200, 500, 1000, 2000):
            pieces = [Piece("drv", "s1", layer, length * UM)]
            out.append(Plan(f"line_{layer.lower()}_{length}um", "lines", tuple(pieces), _sinks([RECEIVER])))
    return out


# LADDERS
def _run(widths, layer, length):
    """Equal pieces of one layer, each at its multiple of the minimum width, from drv to s1."""
    minimum = wires.layer(layer).width
    points = ["drv"] + [f"w{index}" for index in range(1, len(widths))] + ["s1"]
    step = length / len(widths)
    return [Piece(a, b, layer, step * UM, factor * minimum) for a, b, factor in zip(points, points[1:], widths)]


def _stacked(lower, upper, length, every=100):
    """A line that starts on the lower layer and changes layer through a via stack after each run."""
    pieces, point, runs = [], "drv", int(length // every)
    for index in range(runs):
        layer = lower if index % 2 == 0 else upper
        end = "s1" if index == runs - 1 else f"r{index + 1}"
        pieces.append(Piece(point, end, layer, every * UM))
        if end != "s1":
            landing = f"v{index + 1}"
            pieces.append(Piece(end, landing, layer, via_to=upper if layer == lower else lower))
            point = landing
    return pieces


def ladders(rng):
    cases = [
        ("ladder_taper_metal2_1000um", _run((5, 4, 3, 2, 1), "Metal2", 1000)),
        ("ladder_taper_metal1_500um", _run((4, 3, 2, 1), "Metal1", 500)),
        ("ladder_step_metal2_1000um", _run((1, 3), "Metal2", 1000)),
        ("ladder_step_metal5_2000um", _run((4, 1), "Metal5", 2000)),
        ("ladder_via_metal2_metal5_1000um", _stacked("Metal2", "Metal5", 1000)),
        ("ladder_via_metal1_metal5_2000um", _stacked("Metal1", "Metal5", 2000)),
        ("ladder_via_metal2_topmetal1_1000um", _stacked("Metal2", "TopMetal1", 1000)),
    ]
    return [Plan(name, "ladders", tuple(pieces), _sinks([_draw_pin(rng)])) for name, pieces in cases]


# TREES
BALANCED = {2: (400, 400), 4: (300, 200, 150), 8: (200, 150, 100, 75)}     # um per level, trunk first
TREE_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
MOST_WIRE = 1500    # um in a tree


def _outward(edges):
    """(parent, child, um) of a tree held as child -> (parent, um), parents first."""
    children = {}
    for child, (parent, _) in sorted(edges.items()):
        children.setdefault(parent, []).append(child)
    out, queue = [], ["drv"]
    while queue:
        parent = queue.pop(0)
        for child in children.get(parent, []):
            out.append((parent, child, edges[child][1]))
            queue.append(child)
    return out


def _balanced(levels):
    edges, frontier, junctions, leaves = {}, ["drv"], 0, 0
    for depth, length in enumerate(levels):
        last = depth == len(levels) - 1
        following = []
        for parent in frontier:
            for _ in range(1 if depth == 0 else 2):
                if last:
                    leaves += 1
                    child = f"s{leaves}"
                else:
                    junctions += 1
                    child = f"j{junctions}"
                edges[child] = (parent, length)
                following.append(child)
        frontier = following
    return edges


def _unbalanced(rng, count):
    # Each new sink splits a wire already placed at a random point, so the branches come out uneven.
    edges = {"s1": ("drv", int(rng.integers(300, 801)))}
    for index in range(2, count + 1):
        splittable = sorted(child for child, (_, length) in edges.items() if length >= 20)
        child = splittable[rng.integers(len(splittable))]
        parent, length = edges[child]
        cut = int(round(length * rng.uniform(0.2, 0.8)))
        junction = f"j{index - 1}"
        edges[junction] = (parent, cut)
        edges[child] = (junction, length - cut)
        edges[f"s{index}"] = (junction, int(rng.integers(50, 401)))

    total = sum(length for _, length in edges.values())
    if total > MOST_WIRE:
        edges = {child: (parent, max(1, int(length * MOST_WIRE / total))) for child, (parent, length) in edges.items()}
    return edges


def _tree(name, edges, layer, pins):
    pieces = tuple(Piece(parent, child, layer, length * UM) for parent, child, length in _outward(edges))
    return Plan(name, "trees", pieces, _sinks(pins))


def trees(rng):
    out = []
    for count, levels in BALANCED.items():
        layer = TREE_LAYERS[rng.integers(len(TREE_LAYERS))]
        out.append(_tree(f"tree_balanced_{count}", _balanced(levels), layer, [_draw_pin(rng)] * count))
    for count in range(2, 9):
        layer = TREE_LAYERS[rng.integers(len(TREE_LAYERS))]
        edges = _unbalanced(rng, count)
        out.append(_tree(f"tree_unbalanced_{count}", edges, layer, [_draw_pin(rng) for _ in range(count)]))
    return out


def plans():
    rng = np.random.default_rng(SEED)
    return lines(rng) + ladders(rng) + trees(rng)


def families():
    """Every net of the three families, built afresh from the fixed seed."""
    return [plan.tree() for plan in plans()]


def find(name):
    for plan in plans():
        if plan.name == name:
            return plan.tree()
    raise NetError(f"no generated net is named {name}")


# CASE NOTE
def readme(trees):
    """The note that `zirc nets` writes beside the nets, with one row a net."""
    counts = {family: sum(t.family == family for t in trees) for family in FAMILIES}
    lines_out = [
        "# Generated nets",
        "",
        f"Generated by `zirc nets` (zirc.nets.generate, seed {SEED}); do not edit. A rerun writes the same files.",
        "",
        "Each net has its detailed SPEF (`NAME.spef`), its reduced SPEF (`NAME.reduced.spef`) with the OpenSTA Tcl "
        "that sets its falling edge and min analysis (`NAME.reduced.tcl`), and a Verilog netlist (`NAME.v`) in the "
        "folder of its family. "
        f"The driver is `{DRIVER[1]}` output `{DRIVER[2]}` as instance `{DRIVER[0]}`, and the sinks are `s1`, `s2` and "
        "so on. Wire R and C per length come from the kit's tech LEF, at minimum width unless a ladder widens the "
        "wire, and a via stack has the RESISTANCE of each cut layer that it passes. Every wire is cut into equal pi "
        f"sections, as few as keep the first three moments of the driving-point admittance within {TOLERANCE:.1%} of "
        f"the distributed net's. Sink pin capacitances are those of the Zirc Liberty at {PIN_CORNER}, or of the model "
        "record where that Liberty does not hold the cell. The reduced SPEF holds the O'Brien and Savarino pi of the "
        "wire and the sink pins, and the Elmore delay to each sink. The reduced SPEF and Tcl here are those of "
        f"{PIN_CORNER}, and those of the other corners, with each corner's own sink pins, are built in "
        "`build/nets/CORNER/`. A net whose pi would have a negative element has "
        "no reduced SPEF, and the table says why.",
        "",
        "| family | nets | what |",
        "|---|---|---|",
        f"| lines | {counts['lines']} | uniform Metal1, Metal2 and Metal5, 50 um to 2000 um, one `sg13g2_inv_2` sink |",
        f"| ladders | {counts['ladders']} | widths that taper or step, and layer changes through a via stack every 100 um |",
        f"| trees | {counts['trees']} | 2 to 8 sinks, balanced and unbalanced, up to {MOST_WIRE} um of wire |",
        "",
        "| net | sinks | wire um | wire R ohm | wire C fF | pin C fF | segments | C_near fF | R_pi ohm | C_far fF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for tree in trees:
        pins = sum(s.capacitance for s in tree.sinks)
        try:
            model = pi.of_tree(tree)
            reduction = f"{model.c_near * 1e15:.2f} | {model.r_pi:.1f} | {model.c_far * 1e15:.2f}"
        except pi.PiError as error:
            reduction = f"kept detailed: {error} | | "
        lines_out.append(f"| `{tree.family}/{tree.name}` | {len(tree.sinks)} | {tree.wire_length / UM:.0f} | "
                         f"{tree.resistance:.1f} | {tree.wire_capacitance * 1e15:.2f} | {pins * 1e15:.2f} | "
                         f"{len(tree.segments)} | {reduction} |")
    return "\n".join(lines_out) + "\n"


# FILES
def reduced_file(tree, corner, cases=CASES, built=BUILT):
    """The reduced SPEF of a net at a corner: beside the detailed file for PIN_CORNER, else under built."""
    if corner == PIN_CORNER:
        return cases / tree.family / f"{tree.name}{spef.REDUCED}"
    return built / corner / tree.family / f"{tree.name}{spef.REDUCED}"


def write_corner(tree, corner, cases=CASES, built=BUILT):
    """Reduced SPEF, its Tcl and, away from the cases, the Verilog of one net at one corner.

    Returns the reduced SPEF's path, or raises pi.PiError where the net has no pi.
    """
    path = reduced_file(tree, corner, cases, built)
    spef.write_reduced(at_corner(tree, corner), path)
    spef.write_tcl(path)
    verilog.write(tree, path.with_name(f"{tree.name}.v"))
    return path


def write_all(trees, corners, cases=CASES, built=BUILT):
    """Every file of `zirc nets`: detailed SPEF, Verilog and note in cases, reduced SPEF per corner.

    Returns the nets kept detailed, as (tree, reason). Nothing is written when a corner's Liberty is missing.
    """
    missing = missing_liberty(corners)
    if missing:
        raise NetError(f"no Liberty at {missing}: the reduced SPEF of each corner takes its sink pins from it "
                       "(run `make lib`)")

    # a net that the generator no longer makes must not linger
    folders = [cases / family for family in FAMILIES]
    folders += [built / corner / family for corner in corners if corner != PIN_CORNER for family in FAMILIES]
    for folder in folders:
        for stale in [*folder.glob("*.spef"), *folder.glob("*.v"), *folder.glob("*.tcl")]:
            stale.unlink()
        folder.mkdir(parents=True, exist_ok=True)

    for tree in trees:
        spef.write(tree, cases / tree.family / f"{tree.name}.spef")
        verilog.write(tree, cases / tree.family / f"{tree.name}.v")
    kept = {}
    for corner in corners:
        for tree in trees:
            try:
                write_corner(tree, corner, cases, built)
            except pi.PiError as error:
                kept.setdefault(tree.name, (tree, f"{error} at {corner}"))
    (cases / "README.md").write_text(readme(trees))
    return list(kept.values())
