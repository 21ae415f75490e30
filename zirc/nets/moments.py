from math import factorial

import numpy as np

ORDER = 3


def _product(a, b):
    return np.convolve(a, b)[:ORDER + 1]


def _quotient(a, b):
    # b[0] is 1 for every quotient taken here
    out = np.zeros(ORDER + 1)
    for k in range(ORDER + 1):
        out[k] = (a[k] - np.dot(out[:k], b[k:0:-1])) / b[0]
    return out


def _through(load, a, b, c):
    # input admittance of a two-port with chain matrix [[a, b], [c, a]] before a load admittance
    return _quotient(c + _product(a, load), a + _product(b, load))


def _resistor(load, resistance):
    one, zero = np.eye(ORDER + 1)[0], np.zeros(ORDER + 1)
    return _through(load, one, resistance * one, zero)


def _line(load, resistance, capacitance):
    # A distributed RC line: with x = s R C, cosh is sum x^k/(2k)!, Z0 sinh is R sum x^k/(2k+1)!
    # and sinh/Z0 is s C sum x^k/(2k+1)!. Open at its end it gives Y = s C tanh(sqrt x)/sqrt x
    # = s C (1 - x/3 + 2x^2/15 - ...), so y1 = C, y2 = -R C^2/3 and y3 = 2 R^2 C^3/15.
    tau = resistance * capacitance
    even = np.array([tau**k / factorial(2 * k) for k in range(ORDER + 1)])
    odd = np.array([tau**k / factorial(2 * k + 1) for k in range(ORDER + 1)])
    return _through(load, even, resistance * odd, capacitance * np.concatenate([[0], odd[:-1]]))


def _grounded(capacitance):
    out = np.zeros(ORDER + 1)
    out[1] = capacitance
    return out


def admittance(tree, pins=False):
    """Moments y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... of a tree.

    Segments are taken in reverse order, so each node's admittance is whole before it is carried
    through the segment above it. With pins the sink pin capacitances are loads too.
    """
    tree.check()
    load = {node: _grounded(tree.capacitance.get(node, 0.0)) for node in tree.nodes()}
    if pins:
        for sink in tree.sinks:
            load[sink.node] = load[sink.node] + _grounded(sink.capacitance)
    for segment in reversed(tree.segments):
        load[segment.start] = load[segment.start] + _resistor(load[segment.end], segment.resistance)
    return tuple(float(y) for y in load[tree.driver.node][1:])


def distributed(pieces, root):
    """Moments y1, y2, y3 of a net of distributed pieces, each (start, end, resistance, capacitance).

    A piece of capacitance 0 is a lumped resistor, such as a via stack. Pieces are listed from the
    root outward, as the segments of a tree are.
    """
    load = {root: np.zeros(ORDER + 1)}
    for start, end, _, _ in pieces:
        load.setdefault(end, np.zeros(ORDER + 1))
    for start, end, resistance, capacitance in reversed(pieces):
        above = _line(load[end], resistance, capacitance) if capacitance > 0 else _resistor(load[end], resistance)
        load[start] = load.setdefault(start, np.zeros(ORDER + 1)) + above
    return tuple(float(y) for y in load[root][1:])


def errors(moments, reference):
    return tuple(float(abs(m / r - 1)) for m, r in zip(moments, reference))
