from dataclasses import dataclass

from zirc.nets import moments

# A C_near this far below zero, relative to y1, is taken as rounding and written as 0. One resistor
# into one capacitor has C_near of exactly 0, and its moments land a few ulps either side.
ROUNDING = 1e-12


class PiError(ValueError):
    pass


@dataclass(frozen=True)
class Pi:
    """O'Brien and Savarino pi: C_near at the driver, R_pi, then C_far. Units SI."""
    c_near: float
    r_pi: float
    c_far: float

    @property
    def moments(self):
        return (self.c_near + self.c_far, -self.r_pi * self.c_far**2, self.r_pi**2 * self.c_far**3)


def from_moments(y1, y2, y3):
    """The pi with the same y1, y2 and y3; PiError when one of its elements would be negative."""
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise PiError(f"moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} need y1 > 0, y2 < 0 and y3 > 0")
    c_far = y2**2 / y3
    c_near = y1 - c_far
    r_pi = -y3**2 / y2**3
    if c_near < -ROUNDING * y1:
        raise PiError(f"C_near would be {c_near * 1e15:.6g} fF (C_far {c_far * 1e15:.6g} fF is more than "
                      f"y1 {y1 * 1e15:.6g} fF)")
    return Pi(max(c_near, 0.0), r_pi, c_far)


def of_tree(tree):
    """Pi of the net as OpenSTA takes it from *C2_R1_C1: the wire and every sink pin."""
    try:
        return from_moments(*moments.admittance(tree, pins=True))
    except PiError as error:
        raise PiError(f"{tree.name}: {error}") from None


def elmore(tree):
    """Elmore delay in s from the driver to each sink, pin capacitances included, in the order of tree.sinks."""
    tree.check()
    below = dict.fromkeys(tree.nodes(), 0.0)
    for node, capacitance in tree.capacitance.items():
        below[node] += capacitance
    for sink in tree.sinks:
        below[sink.node] += sink.capacitance
    for segment in reversed(tree.segments):
        below[segment.start] += below[segment.end]

    delay = {tree.driver.node: 0.0}
    for segment in tree.segments:
        delay[segment.end] = delay[segment.start] + segment.resistance * below[segment.end]
    return [delay[sink.node] for sink in tree.sinks]


def reduce(trees):
    """Split the nets into those with a pi, as (tree, pi), and those kept detailed, as (tree, reason)."""
    reduced, kept = [], []
    for tree in trees:
        try:
            reduced.append((tree, of_tree(tree)))
        except PiError as error:
            kept.append((tree, str(error)))
    return reduced, kept
