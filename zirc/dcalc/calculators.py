import math
from dataclasses import dataclass

import numpy as np

from zirc.model.inverter import evaluate, times
from zirc.nets import ladder, moments, pi

NAMES = ("lumped", "ceff", "pi", "ladder")
EDGES = ("rise", "fall")
TOLERANCE = 1e-3    # relative move of Ceff that ends its iteration
LIMIT = 30          # iterations of Ceff
SLEW_SPAN = 0.6     # the 20-80% slew over the full ramp
SWING = np.array([0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])   # pin levels that Ceff follows


class CalculatorError(ValueError):
    pass


@dataclass(frozen=True)
class PinTiming:
    """Figures of the driver pin under one calculator; delay and slew are None where Ceff did not converge."""
    calculator: str
    delay: float          # s, input 50% to pin 50%
    slew: float           # s, pin 20% to 80%
    ceff: float = None    # F, matched over the swing to 50%
    ceff_slew: float = None   # F, matched over 20% to 80%
    iterations: int = 0   # the larger count of the two Ceff iterations
    converged: bool = True
    note: str = None


# EFFECTIVE CAPACITANCE
def ramp_capacitance(model, duration, start, stop):
    """Charge per volt that a saturated ramp at the pi's near node puts into the pi between two fractions of its swing.

    The far node follows the ramp through R_pi, so it lags by R_pi C_far and the charge is less
    than that of C_near + C_far together by C_far tau (exp(-a / tau) - exp(-b / tau)) / (b - a).
    """
    lag = model.r_pi * model.c_far
    begin, end = start * duration, stop * duration
    behind = lag * math.exp(-begin / lag) * -math.expm1(-(end - begin) / lag)
    return model.c_near + model.c_far * (1.0 - behind / (end - begin))


def waveform_capacitance(model, crossings, swing, start, stop):
    """Charge per volt that a waveform at the pi's near node puts into the pi between two fractions of its swing.

    The waveform is piecewise linear through the crossing times of the swing
    fractions, and leaves the rail where its first piece, carried back, meets
    it. start may be 0 for that point, and otherwise start and stop must be
    among the fractions. The far node takes the exact response of R_pi C_far
    to each piece, so a single linear piece gives ramp_capacitance.
    """
    crossings, swing = np.asarray(crossings, float), np.asarray(swing, float)
    if crossings.shape != swing.shape or swing.ndim != 1 or swing.size < 2:
        raise CalculatorError(f"{crossings.size} crossing times for {swing.size} swing fractions; "
                              "at least two of each are needed")
    if not (np.all(np.isfinite(crossings)) and np.all(np.diff(crossings) >= 0)):
        raise CalculatorError(f"crossing times {crossings.tolist()} must be finite and in order")
    if not (np.all(swing > 0) and np.all(np.diff(swing) > 0)):
        raise CalculatorError(f"swing fractions {swing.tolist()} must rise from above 0")
    marks = {0.0: 0, **{float(s): k + 1 for k, s in enumerate(swing)}}
    if start not in marks or stop not in marks or not start < stop:
        raise CalculatorError(f"charge from {start} to {stop} of the swing needs two of {sorted(marks)} in order")

    # rail point carried back along the first piece
    lead = (crossings[1] - crossings[0]) / (swing[1] - swing[0])
    points = [(crossings[0] - swing[0] * lead, 0.0), *zip(crossings.tolist(), swing.tolist())]

    # far node behind each piece, as its lag behind the near node
    lag = model.r_pi * model.c_far
    behind, far = 0.0, [0.0]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        span = t1 - t0
        if lag > 0 and span > 0:
            steady = (v1 - v0) / span * lag
            behind += (steady - behind) * -math.expm1(-span / lag)
        elif lag <= 0:
            behind = 0.0
        far.append(v1 - behind)
    moved = far[marks[stop]] - far[marks[start]]
    return model.c_near + model.c_far * moved / (stop - start)


def effective(c_near, c_far, match, tolerance=TOLERANCE, limit=LIMIT):
    """Fixed point of match between c_near and c_near + c_far, as (Ceff, iterations, converged).

    match(c) gives the capacitance that the waveform into c implies. Each trial closes the bracket
    on the side that match points away from, and a match outside the bracket is replaced by its
    midpoint, so every trial stays inside.
    """
    low, high = c_near, c_near + c_far
    trial = high
    for count in range(1, limit + 1):
        proposed = match(trial)
        if not math.isfinite(proposed):
            raise CalculatorError(f"Ceff update from {trial * 1e15:.6g} fF is {proposed}")
        if proposed >= trial:
            low = trial
        if proposed <= trial:
            high = trial
        following = proposed if low <= proposed <= high else 0.5 * (low + high)
        moved = abs(following - trial) / trial if trial > 0 else math.inf
        trial = following
        if moved < tolerance:
            return trial, count, True
    return trial, limit, False


# CALCULATORS
def arc_of(record, arc=None):
    """Name of the arc: the one given, or the cell's only arc."""
    names = list(record["arcs"])
    if arc is None:
        if len(names) != 1:
            raise CalculatorError(f"{record['cell']} has the arcs {', '.join(names)}; name one")
        return names[0]
    if arc not in record["arcs"]:
        raise CalculatorError(f"{record['cell']} has no arc {arc}; its arcs are {', '.join(names)}")
    return arc


def output_edge(entry, input_edge):
    sense = entry["sense"]
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise CalculatorError(f"arc sense {sense} gives no output edge")


def _figures(stage, tau, load, r_load=(), c_load=(), sink=None):
    delay, slew, _ = evaluate(stage, tau, load, r_load=r_load, c_load=c_load, sink=sink)
    return float(delay[0]), float(slew[0])


def ladder_load(tree):
    """Output capacitance and RC tail of the net's ladder, or of its pi where the ladder falls back, and the note."""
    model, note = ladder.fit(tree)
    if note:
        return model.c_near, [model.r_pi], [model.c_far], note
    return model.c1, [model.r1, model.r2], [model.c2, model.c3], None


def _ceff(stage, tau, tree):
    # The charge is matched to the model's pin waveform with the net's ladder as its load (its pi where
    # the ladder falls back). A waveform into a lumped trial Ceff speeds up into its 50% point where the
    # real pin slows down behind the wire, and its fixed point sat 10 to 20 fF low on 2000 um of Metal1
    # behind sg13g2_inv_2; the pi's own waveform left Ceff 2 to 8 ps early on the Metal1 to Metal5 via
    # ladder. The match therefore does not depend on the trial, and the iteration settles on its second
    # trial; its bracket and count stay.
    model = pi.of_tree(tree)
    known = {}
    middle, lower, upper = (int(np.flatnonzero(SWING == level)[0]) for level in (0.5, 0.2, 0.8))
    load, r_load, c_load, _ = ladder_load(tree)
    shielded = times(stage, tau, load, SWING, r_load=r_load, c_load=c_load)[0]

    def crossings(c):
        if c not in known:
            known[c] = times(stage, tau, c, SWING)[0]
        return known[c]

    def delay_match(c):
        return waveform_capacitance(model, shielded, SWING, 0.0, 0.5)

    def slew_match(c):
        return waveform_capacitance(model, shielded, SWING, 0.2, 0.8)

    c_delay, count_delay, settled_delay = effective(model.c_near, model.c_far, delay_match, TOLERANCE, LIMIT)
    c_slew, count_slew, settled_slew = effective(model.c_near, model.c_far, slew_match, TOLERANCE, LIMIT)
    iterations = max(count_delay, count_slew)
    if not (settled_delay and settled_slew):
        which = " and ".join(name for name, settled in (("delay", settled_delay), ("slew", settled_slew))
                             if not settled)
        return PinTiming("ceff", None, None, c_delay, c_slew, iterations, False,
                         f"Ceff of the {which} not converged after {LIMIT} iterations")
    delay = float(crossings(c_delay)[middle]) - tau / 2
    slew = float(crossings(c_slew)[upper] - crossings(c_slew)[lower])
    return PinTiming("ceff", delay, slew, c_delay, c_slew, iterations)


def pin(calculator, tree, record, slew, input_edge, arc=None, sink=None):
    """Delay and slew at the driver pin of the tree, driven by the record's model at an input slew and edge.

    slew is the 20-80% input slew in s. The tree's sink pin capacitances are taken as they stand.
    arc may be left out where the cell has one arc. sink, a SinkCharge, puts the sinks' charge that
    depends on their input voltage on the far node of the pi or the ladder; the lumped and ceff
    calculators take none.
    """
    if calculator not in NAMES:
        raise CalculatorError(f"no calculator {calculator}; the calculators are {', '.join(NAMES)}")
    if input_edge not in EDGES:
        raise CalculatorError(f"input edge {input_edge} is neither rise nor fall")
    if not (math.isfinite(slew) and slew > 0):
        raise CalculatorError(f"input slew {slew} s must be positive and finite")
    entry = record["arcs"][arc_of(record, arc)]
    stage = entry["edges"][output_edge(entry, input_edge)]["stage"]
    tau = slew / SLEW_SPAN

    if sink is not None and calculator in ("lumped", "ceff"):
        raise CalculatorError(f"the {calculator} calculator has no far node for a sink charge")
    if calculator == "lumped":
        total = moments.admittance(tree, pins=True)[0]
        return PinTiming(calculator, *_figures(stage, tau, total))
    if calculator == "ceff":
        return _ceff(stage, tau, tree)
    if calculator == "pi":
        model = pi.of_tree(tree)
        return PinTiming(calculator, *_figures(stage, tau, model.c_near, [model.r_pi], [model.c_far], sink))
    load, r_load, c_load, note = ladder_load(tree)
    return PinTiming(calculator, *_figures(stage, tau, load, r_load, c_load, sink), note=note)
