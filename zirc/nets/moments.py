from math import factorial

import numpy as np

ORDER = 3     # moments that the pi takes
LADDER = 5    # and the two-section ladder

# Each expansion below is an array of coefficients of s^0 to s^order, so its length carries the order.


def _product(a, b):
    return np.convolve(a, b)[:a.size]


def _quotient(a, b):
    # b[0] is 1 for every quotient taken here
    out = np.zeros(a.size)
    for k in range(a.size):
        out[k] = (a[k] - np.dot(out[:k], b[k:0:-1])) / b[0]
    return out


def _through(load, a, b, c):
    # input admittance of a two-port with chain matrix [[a, b], [c, a]] before a load admittance
    return _quotient(c + _product(a, load), a + _product(b, load))


def _resistor(load, resistance):
    one, zero = np.eye(load.size)[0], np.zeros(load.size)
    return _through(load, one, resistance * one, zero)


def _line(load, resistance, capacitance):
    # A distributed RC line: with x = s R C, cosh is sum x^k/(2k)!, Z0 sinh is R sum x^k/(2k+1)!
    # and sinh/Z0 is s C sum x^k/(2k+1)!. Open at its end it gives Y = s C tanh(sqrt x)/sqrt x
    # = s C (1 - x/3 + 2x^2/15 - 17x^3/315 + 62x^4/2835 - ...), so y1 = C, y2 = -R C^2/3,
    # y3 = 2 R^2 C^3/15, y4 = -17 R^3 C^4/315 and y5 = 62 R^4 C^5/2835.
    tau = resistance * capacitance
    even = np.array([tau**k / factorial(2 * k) for k in range(load.size)])
    odd = np.array([tau**k / factorial(2 * k + 1) for k in range(load.size)])
    return _through(load, even, resistance * odd, capacitance * np.concatenate([[0], odd[:-1]]))


def _grounded(capacitance, order):
    out = np.zeros(order + 1)
    out[1] = capacitance
    return out


def admittance(tree, pins=False, order=ORDER):
    """Moments y1 to y_order of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... of a tree.

    Segments are taken in reverse order, so each node's admittance is whole before it is carried
    through the segment above it. With pins the sink pin capacitances are loads too.
    """
    return tuple(float(y) for y in _loads(tree, pins, order)[tree.driver.node][1:])


def distributed(pieces, root, order=ORDER):
    """Moments y1 to y_order of a net of distributed pieces, each (start, end, resistance, capacitance).

    A piece of capacitance 0 is a lumped resistor, such as a via stack. Pieces are listed from the
    root outward, as the segments of a tree are.
    """
    load = {root: np.zeros(order + 1)}
    for start, end, _, _ in pieces:
        load.setdefault(end, np.zeros(order + 1))
    for start, end, resistance, capacitance in reversed(pieces):
        above = _line(load[end], resistance, capacitance) if capacitance > 0 else _resistor(load[end], resistance)
        load[start] = load.setdefault(start, np.zeros(order + 1)) + above
    return tuple(float(y) for y in load[root][1:])


def errors(moments, reference):
    return tuple(float(abs(m / r - 1)) for m, r in zip(moments, reference))


def _loads(tree, pins, order):
    """Admittance expansion at every node, of the node and everything beyond it."""
    tree.check()
    load = {node: _grounded(tree.capacitance.get(node, 0.0), order) for node in tree.nodes()}
    if pins:
        for sink in tree.sinks:
            load[sink.node] = load[sink.node] + _grounded(sink.capacitance, order)
    for segment in reversed(tree.segments):
        load[segment.start] = load[segment.start] + _resistor(load[segment.end], segment.resistance)
    return load


def transfer(tree, pins=True, order=ORDER):
    """Moments m1 to m_order of each sink's voltage transfer H(s) = V_sink / V_pin = 1 + m1 s + m2 s^2 + ...,
    in the order of tree.sinks, with the driver pin as an ideal source.

    Each segment divides its end node's voltage from its start node's by 1 + R Y(s), where Y is the admittance
    at the end node and beyond, so m1 is minus the Elmore delay, m2 is positive and m3 negative. With pins the
    sink pin capacitances are loads too.
    """
    load = _loads(tree, pins, order)
    one = np.eye(order + 1)[0]
    gain = {tree.driver.node: one}
    for segment in tree.segments:
        gain[segment.end] = _quotient(gain[segment.start], one + segment.resistance * load[segment.end])
    return [tuple(float(m) for m in gain[sink.node][1:]) for sink in tree.sinks]
