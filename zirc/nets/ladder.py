import math
from dataclasses import dataclass

import numpy as np

from zirc.nets import moments, pi
from zirc.nets.tree import Pin, Segment, Tree

# Moments this close to those of a single section, by the Hankel determinant y3^2 - y2 y4 against its
# larger term, leave the second section to rounding. A ladder of known elements with the determinant at
# 1.4e-7 of y3^2 came back 0.9% off. One resistor into one capacitor gives 0 give or take rounding, and
# the committed nets lie between 7.7e-4 and 0.04.
SINGLE = 1e-6

ELEMENTS = ("C1", "R1", "C2", "R2", "C3")
UNITS = {"C": (1e15, "fF"), "R": (1.0, "ohm")}


class LadderError(ValueError):
    pass


@dataclass(frozen=True)
class Ladder:
    """Two-section RC ladder: C1 at the driver, R1, C2, R2, then C3. Units SI."""
    c1: float
    r1: float
    c2: float
    r2: float
    c3: float

    def tree(self, name="ladder"):
        driver = Pin("0", "drv", "", "")
        return Tree(name, "ladders", driver, [Segment("0", "1", self.r1, ""), Segment("1", "2", self.r2, "")],
                    {"0": self.c1, "1": self.c2, "2": self.c3})

    @property
    def moments(self):
        """y1 to y5 of its driving-point admittance, by the traversal that the nets take."""
        return moments.admittance(self.tree(), order=moments.LADDER)


def from_moments(y1, y2, y3, y4, y5):
    """The ladder with the same y1 to y5; LadderError when an element would not be positive.

    Y(s) / s is matched by the [2/2] Pade approximant (n0 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2),
    which is then expanded as a continued fraction about s = infinity (Cauer): the shunt capacitance
    is the limit of Y / s, the series resistance the limit of the impedance that remains, and so on.
    """
    signs = (y1 > 0, y2 < 0, y3 > 0, y4 < 0, y5 > 0)
    if not all(signs):
        raise LadderError(f"moments {', '.join(f'y{k + 1} {y:.6g}' for k, y in enumerate((y1, y2, y3, y4, y5)))} "
                          "need signs that alternate from y1 > 0")
    determinant = y3 * y3 - y2 * y4
    if abs(determinant) <= SINGLE * max(y3 * y3, y2 * y4):
        raise LadderError(f"the moments are those of a single section (y3^2 - y2 y4 is "
                          f"{determinant / (y3 * y3):.3g} of y3^2), whose pi holds them")

    # a zero divisor gives an infinite or undefined element, which the checks below name
    with np.errstate(all="ignore"):
        y1, y2, y3, y4, y5 = (np.float64(y) for y in (y1, y2, y3, y4, y5))

        # Pade denominator from y4 + d1 y3 + d2 y2 = 0 and y5 + d1 y4 + d2 y3 = 0
        d1 = (y2 * y5 - y3 * y4) / determinant
        d2 = (y4 * y4 - y3 * y5) / determinant
        n0, n1, n2 = y1, y2 + d1 * y1, y3 + d1 * y2 + d2 * y1

        # continued fraction
        c1 = n2 / d2
        p0, p1 = n0 - c1, n1 - c1 * d1
        r1 = d2 / p1
        q1 = d1 - r1 * p0
        c2 = p1 / q1
        c3 = p0 - c2
        r2 = q1 / c3

    for name, value in zip(ELEMENTS, (c1, r1, c2, r2, c3)):
        if not math.isfinite(value):
            raise LadderError(f"{name} would not be finite")
        if not value > 0:
            scale, unit = UNITS[name[0]]
            raise LadderError(f"{name} would be {value * scale:.6g} {unit}")
    return Ladder(*(float(value) for value in (c1, r1, c2, r2, c3)))


def of_tree(tree):
    """Ladder of the net with every sink pin, from the traversal that gives its pi."""
    try:
        return from_moments(*moments.admittance(tree, pins=True, order=moments.LADDER))
    except LadderError as error:
        raise LadderError(f"{tree.name}: {error}") from None


def fit(tree):
    """The net's ladder and None, or its pi and the reason that it has no ladder."""
    try:
        return of_tree(tree), None
    except LadderError as error:
        return pi.of_tree(tree), f"ladder falls back to the pi: {error}"
