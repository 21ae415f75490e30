import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from zirc.dcalc import calculators, sample
from zirc.model.inverter import times
from zirc.nets import moments
from zirc.nets.tree import Tree

# Pin levels that carry the waveform to the sinks. The last piece is carried on to the rail and held there,
# which leaves out at most 2% of the swing from the pin's tail.
SWING = np.array([0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98])
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
SINGLE = 1e-6       # |m2 / m1^2 - 1| at or below this is one pole, as one resistor into one capacitor gives
COINCIDE = 1e-9     # b1^2 - 4 b2 at or below this share of b1^2 leaves no two separate real poles
STEPS = 32          # samples of each piece that bracket a crossing
SETTLE = 40         # time constants of the slowest pole after the pin reaches its rail


class SinkError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    """H(s) as the sum of residue / (1 + s tau) over one or two poles, residues summing to 1; no pole is H = 1."""
    taus: tuple           # s, minus the inverse of each pole
    residues: tuple
    note: str = None      # why a one-pole fallback was taken

    @property
    def poles(self):
        return len(self.taus)


@dataclass(frozen=True)
class SinkTiming:
    """Figures of one sink node, times in s."""
    instance: str
    pin: str
    delay: float          # input 50% to sink 50%
    slew: float           # sink 20% to 80%
    d2m: float            # pin delay plus the D2M wire delay, reported
    peri: float           # PERI slew, reported
    poles: tuple          # poles of the delay response and of the slew response
    note: str = None


# RESPONSE
def _checked(m1, m2, m3):
    values = (m1, m2, m3)
    if not all(isinstance(m, (int, float)) and math.isfinite(m) for m in values):
        raise SinkError(f"transfer moments {values} must be finite numbers")
    if m1 == 0 and m2 == 0 and m3 == 0:
        return values
    if not (m1 < 0 and m2 > 0 and m3 < 0):
        raise SinkError(f"transfer moments m1 {m1:.6g}, m2 {m2:.6g}, m3 {m3:.6g} need m1 < 0, m2 > 0 and m3 < 0")
    return values


def one_pole(m1, note=None):
    """One pole matched to m1, H = 1 / (1 - m1 s)."""
    return Response((-m1,), (1.0,), note)


def fit(m1, m2, m3):
    """Two poles matched to m1, m2 and m3, or one pole matched to m1 with the reason in the note.

    H = (1 + a1 s) / (1 + b1 s + b2 s^2) matches 1 + m1 s + m2 s^2 + m3 s^3 where m2 + b1 m1 + b2 = 0 and
    m3 + b1 m2 + b2 m1 = 0, so b1 = (m1 m2 - m3) / (m2 - m1^2), b2 = (m1 m3 - m2^2) / (m2 - m1^2) and
    a1 = m1 + b1. The time constants are the roots of tau^2 - b1 tau + b2, and the residues r1 = (tau1 - a1) /
    (tau1 - tau2) and r2 = 1 - r1.
    """
    m1, m2, m3 = _checked(m1, m2, m3)
    if m1 == 0:
        return Response((), ())

    # in units of -m1, so that every figure is near 1
    scale = -m1
    u2, u3 = m2 / scale**2, m3 / scale**3
    if abs(u2 - 1) <= SINGLE:
        return one_pole(m1)
    b1 = (-u2 - u3) / (u2 - 1)
    b2 = (-u3 - u2 * u2) / (u2 - 1)
    a1 = b1 - 1
    if not (b1 > 0 and b2 > 0):
        return one_pole(m1, f"one pole matched to m1, because a pole of m1 to m3 is not negative "
                            f"(b1 {b1 * scale:.4g} s, b2 {b2 * scale**2:.4g} s^2)")
    discriminant = b1 * b1 - 4 * b2
    if discriminant <= COINCIDE * b1 * b1:
        return one_pole(m1, f"one pole matched to m1, because the poles of m1 to m3 are complex or coincide "
                            f"(b1^2 - 4 b2 is {discriminant / (b1 * b1):.3g} of b1^2)")
    root = math.sqrt(discriminant)
    slow, fast = (b1 + root) / 2, 2 * b2 / (b1 + root)
    first = (slow - a1) / (slow - fast)
    return Response((slow * scale, fast * scale), (first, 1.0 - first))


# WAVEFORM
def _points(crossings, swing):
    crossings, swing = np.asarray(crossings, float), np.asarray(swing, float)
    if crossings.shape != swing.shape or swing.ndim != 1 or swing.size < 2:
        raise SinkError(f"{crossings.size} crossing times for {swing.size} swing fractions; at least two of each "
                        "are needed")
    if not np.all(np.isfinite(crossings)):
        raise SinkError(f"crossing times {crossings.tolist()} must be finite")
    if not np.all(np.diff(crossings) > 0):
        raise SinkError(f"crossing times {crossings.tolist()} must rise")
    if not (np.all(np.isfinite(swing)) and swing[0] > 0 and swing[-1] < 1 and np.all(np.diff(swing) > 0)):
        raise SinkError(f"swing fractions {swing.tolist()} must rise between 0 and 1")

    # first piece carried back to the rail, last one on to the other rail
    lead = (crossings[1] - crossings[0]) / (swing[1] - swing[0])
    tail = (crossings[-1] - crossings[-2]) / (swing[-1] - swing[-2])
    times_ = np.concatenate([[crossings[0] - swing[0] * lead], crossings, [crossings[-1] + (1 - swing[-1]) * tail]])
    levels = np.concatenate([[0.0], swing, [1.0]])
    return times_, levels


class Waveform:
    """Exact response of a Response to the piecewise-linear waveform through the crossing times of the swing
    fractions, from 0 before the first piece to 1 after the last.

    Each pole's node follows x through its own time constant, y' = (x - y) / tau, and over a piece of slope a
    it is x - a tau + (y0 - x0 + a tau) exp(-(t - t0) / tau); the sink is the residues' sum of those nodes.
    """

    def __init__(self, response, crossings, swing):
        self.response = response
        self.times, self.levels = _points(crossings, swing)
        self.slopes = np.append(np.diff(self.levels) / np.diff(self.times), 0.0)
        spans = np.diff(self.times)
        self.states = []
        for tau in response.taus:
            state = [0.0]
            for level, slope, span in zip(self.levels, self.slopes, spans):
                state.append(self._node(tau, state[-1], level, slope, span))
            self.states.append(np.array(state))

    @staticmethod
    def _node(tau, start, level, slope, elapsed):
        return level + slope * elapsed - slope * tau + (start - level + slope * tau) * np.exp(-elapsed / tau)

    def pin(self, t):
        return np.interp(t, self.times, self.levels)

    def __call__(self, t):
        t = np.atleast_1d(np.asarray(t, float))
        if not self.response.taus:
            return self.pin(t)
        piece = np.clip(np.searchsorted(self.times, t, side="right") - 1, 0, self.times.size - 1)
        elapsed = np.maximum(t - self.times[piece], 0.0)
        level, slope = self.levels[piece], self.slopes[piece]
        out = np.zeros(t.size)
        for tau, residue, state in zip(self.response.taus, self.response.residues, self.states):
            out += residue * self._node(tau, state[piece], level, slope, elapsed)
        return np.where(t < self.times[0], 0.0, out)

    def crossing(self, fraction):
        """First time at which the sink reaches a fraction of its swing."""
        slowest = max(self.response.taus, default=0.0)
        grid = [np.linspace(a, b, STEPS, endpoint=False) for a, b in zip(self.times, self.times[1:])]
        grid.append(self.times[-1] + slowest * np.geomspace(1e-4, SETTLE, 8 * STEPS) if slowest else self.times[-1:])
        grid = np.concatenate([self.times[:1], *grid])
        above = np.flatnonzero(self(grid) >= fraction)
        if above.size == 0:
            raise SinkError(f"the sink does not reach {fraction:.0%} of its swing within {SETTLE} time constants "
                            "of the pin's end")
        k = int(above[0])
        if k == 0:
            return float(grid[0])
        return float(brentq(lambda t: float(self(t)[0]) - fraction, grid[k - 1], grid[k], xtol=1e-18, rtol=1e-12))


# CLOSED FORMS
def _first_two(m1, m2):
    if not all(isinstance(m, (int, float)) and math.isfinite(m) for m in (m1, m2)):
        raise SinkError(f"transfer moments {(m1, m2)} must be finite numbers")
    if not ((m1 < 0 and m2 > 0) or m1 == m2 == 0):
        raise SinkError(f"transfer moments m1 {m1:.6g} and m2 {m2:.6g} need m1 < 0 and m2 > 0")
    return m1, m2


def d2m(m1, m2):
    """D2M wire delay ln 2 m1^2 / sqrt(m2) in s, exact for one pole."""
    m1, m2 = _first_two(m1, m2)
    return math.log(2) * m1 * m1 / math.sqrt(m2) if m1 else 0.0


def step_slew(m1, m2):
    """20-80% slew of the step response in s: ln 4 times the impulse response's spread sqrt(2 m2 - m1^2), exact for
    one pole."""
    m1, m2 = _first_two(m1, m2)
    spread = 2 * m2 - m1 * m1
    if spread < 0:
        raise SinkError(f"2 m2 - m1^2 is {spread:.6g} s^2, so the impulse response has no spread")
    return math.log(4) * math.sqrt(spread)


def peri(slew_in, m1, m2):
    """PERI sink slew sqrt(slew_in^2 + slew_step^2) in s for a 20-80% input slew."""
    if not (math.isfinite(slew_in) and slew_in > 0):
        raise SinkError(f"input slew {slew_in} s must be positive and finite")
    return math.hypot(slew_in, step_slew(m1, m2))


# SINKS OF A NET
def figures(crossings, swing, half, delay_moments, slew_moments):
    """Sink delay and slew from the pin's crossing times, half the input ramp (the input's 50%) and the transfer
    moments of the delay and of the slew, as (delay, slew, d2m, peri, poles, note)."""
    for moment in (delay_moments, slew_moments):
        if len(moment) != 3:
            raise SinkError(f"transfer moments {moment} must be m1, m2 and m3")
    timed = Waveform(Response((), ()), crossings, swing)
    pin_delay = timed.crossing(MIDDLE) - half
    pin_slew = timed.crossing(UPPER) - timed.crossing(LOWER)

    for_delay, for_slew = fit(*delay_moments), fit(*slew_moments)
    delay = Waveform(for_delay, crossings, swing).crossing(MIDDLE) - half
    slewing = Waveform(for_slew, crossings, swing)
    slew = slewing.crossing(UPPER) - slewing.crossing(LOWER)
    notes = [f"{kind}: {response.note}" for kind, response in (("delay", for_delay), ("slew", for_slew))
             if response.note]
    return (delay, slew, pin_delay + d2m(*delay_moments[:2]), peri(pin_slew, *slew_moments[:2]),
            (for_delay.poles, for_slew.poles), "; ".join(notes) or None)


def pin_crossings(tree, record, slew, input_edge, arc=None, sink=None):
    """Crossing times of SWING at the driver pin from the start of the input ramp under the ladder calculator,
    and the input ramp's full duration."""
    if input_edge not in calculators.EDGES:
        raise SinkError(f"input edge {input_edge} is neither rise nor fall")
    if not (math.isfinite(slew) and slew > 0):
        raise SinkError(f"input slew {slew} s must be positive and finite")
    entry = record["arcs"][calculators.arc_of(record, arc)]
    stage = entry["edges"][calculators.output_edge(entry, input_edge)]["stage"]
    duration = slew / calculators.SLEW_SPAN
    load, r_load, c_load, _ = calculators.ladder_load(tree)
    return times(stage, duration, load, SWING, r_load=r_load, c_load=c_load, sink=sink)[0], duration


def at_sinks(tree, record, slew, input_edge, arc=None, sink=None, delay_pins=None, slew_pins=None):
    """Delay from the input's 50% and 20-80% slew at every sink of the tree, in its order, as SinkTiming.

    tree, record, slew, input_edge, arc and sink are those of calculators.pin for the ladder, whose pin waveform
    drives every sink. The transfer moments of the delay take the sink pins of the tree delay_pins and those of
    the slew the pins of slew_pins, each the same wire as tree; either left out takes the pins of tree itself.
    """
    delay_pins, slew_pins = delay_pins or tree, slew_pins or tree
    _same_sinks(tree, delay_pins, slew_pins)
    crossings, duration = pin_crossings(tree, record, slew, input_edge, arc, sink)
    return _timed(tree, crossings, duration, delay_pins, slew_pins)


def _same_sinks(tree, *others):
    for other in others:
        if [(s.instance, s.pin, s.node) for s in other.sinks] != [(s.instance, s.pin, s.node) for s in tree.sinks]:
            raise SinkError(f"{tree.name}: the trees of the transfer moments must hold the sinks of the tree")


def _timed(tree, crossings, duration, delay_pins, slew_pins):
    _same_sinks(tree, delay_pins, slew_pins)
    out = []
    for pin, of_delay, of_slew in zip(tree.sinks, moments.transfer(delay_pins), moments.transfer(slew_pins)):
        try:
            values = figures(crossings, SWING, duration / 2, of_delay, of_slew)
        except SinkError as error:
            raise SinkError(f"{tree.name} sink {pin.instance}/{pin.pin}: {error}") from None
        out.append(SinkTiming(pin.instance, pin.pin, *values))
    return out


def own_pins(tree, records, corner, edge, slews):
    """The tree with each sink pin at its q50 charge per volt, and again at its q20-q80, each at the sink's own
    20-80% input slew in s, for the transfer moments of the delay and of the slew.

    records holds each sink's model record in the tree's order, and edge is the sinks' input edge.
    """
    if not (len(records) == len(slews) == len(tree.sinks)):
        raise SinkError(f"{tree.name}: {len(records)} sink records and {len(slews)} sink slews for "
                        f"{len(tree.sinks)} sinks")
    trees = []
    for kind in ("delay", "slew"):
        pins = [replace(pin, capacitance=sample.pin_capacitance(record, corner, pin.pin, edge, kind, own))
                for pin, record, own in zip(tree.sinks, records, slews)]
        trees.append(Tree(tree.name, tree.family, tree.driver, list(tree.segments), dict(tree.capacitance), pins))
    return tuple(trees)


def at_own_slews(tree, record, slew, input_edge, arc, sink, whole, records, corner, pin_slew):
    """at_sinks with every sink pin at its own input slew, for the bench.

    tree and sink are the charged tree and SinkCharge of the ladder, and whole the tree with whole-swing pins
    (Point.tree). A first pass takes each sink's pins at the pin slew, and a second at the sink slew that the
    first gives.
    """
    entry = record["arcs"][calculators.arc_of(record, arc)]
    edge = calculators.output_edge(entry, input_edge)
    crossings, duration = pin_crossings(tree, record, slew, input_edge, arc, sink)
    first = _timed(tree, crossings, duration, *own_pins(whole, records, corner, edge, [pin_slew] * len(whole.sinks)))
    return _timed(tree, crossings, duration, *own_pins(whole, records, corner, edge, [timing.slew for timing in first]))
