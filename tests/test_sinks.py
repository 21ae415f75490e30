import math

import numpy as np
import pytest

from zirc.dcalc import calculators, sinks
from zirc.nets import moments, pi
from zirc.nets.hand import branched
from zirc.nets.tree import Pin, Segment, Tree

FF = 1e-15
PS = 1e-12


def _line(count, resistance, capacitance, pin, ends=0.5):
    """Uniform line of equal sections, ends of each section's capacitance at either end of it."""
    segments = [Segment(str(k), str(k + 1), resistance / count, "Metal2") for k in range(count)]
    share = capacitance / count
    nodes = {str(k): 0.0 for k in range(count + 1)}
    for k in range(count):
        nodes[str(k)] += share * (1 - ends)
        nodes[str(k + 1)] += share * ends
    sink = Pin(str(count), "s1", "sg13g2_inv_2", "A", pin)
    return Tree("line", "lines", Pin("0", "drv", "sg13g2_inv_2", "Y"), segments, nodes, [sink]).check()


def _series(numerator, denominator, order=3):
    """Coefficients of s^0 to s^order of numerator / denominator."""
    numerator = np.pad(np.asarray(numerator, float), (0, order + 1))[:order + 1]
    denominator = np.pad(np.asarray(denominator, float), (0, order + 1))[:order + 1]
    out = np.zeros(order + 1)
    for k in range(order + 1):
        out[k] = (numerator[k] - np.dot(out[:k], denominator[k:0:-1])) / denominator[0]
    return out


def _moments_of(taus, residues):
    return tuple(sum(r * (-t) ** j for t, r in zip(taus, residues)) for j in (1, 2, 3))


# TRANSFER MOMENTS
@pytest.mark.parametrize("count", [1, 3, 16])
def test_m1_of_a_uniform_line_is_the_elmore_value(count):
    # pi sections hold the distributed Elmore delay R (C / 2 + C_pin) at any count
    r, c, c_pin = 515.0, 93 * FF, 4 * FF
    [(m1, m2, m3)] = moments.transfer(_line(count, r, c, c_pin))
    assert m1 / PS == pytest.approx(-r * (c / 2 + c_pin) / PS, rel=1e-12, abs=0)
    assert m2 > 0 > m3


@pytest.mark.parametrize("count", [1, 2, 5])
def test_m1_of_a_line_of_l_sections_is_the_discrete_sum(count):
    # every section's capacitance at its far end: sum over k of (R / n) (C_pin + (n - k + 1) C / n)
    r, c, c_pin = 515.0, 93 * FF, 4 * FF
    want = sum(r / count * (c_pin + (count - k + 1) * c / count) for k in range(1, count + 1))
    [(m1, _, _)] = moments.transfer(_line(count, r, c, c_pin, ends=1.0))
    assert m1 / PS == pytest.approx(-want / PS, rel=1e-12, abs=0)
    assert want / PS == pytest.approx(r * (c * (count + 1) / (2 * count) + c_pin) / PS, rel=1e-12, abs=0)


def test_moments_of_a_fine_line_tend_to_the_distributed_line():
    # an open distributed line has H = 1 / cosh(sqrt(s R C)) = 1 - x/2 + 5x^2/24 - 61x^3/720 with x = s R C
    r, c = 844.0, 138 * FF
    [(m1, m2, m3)] = moments.transfer(_line(200, r, c, 0.0))
    tau = r * c
    assert m1 / tau == pytest.approx(-0.5, rel=1e-12, abs=0)
    assert m2 / tau**2 == pytest.approx(5 / 24, rel=1e-4, abs=0)
    assert m3 / tau**3 == pytest.approx(-61 / 720, rel=1e-4, abs=0)


def test_m1_is_minus_the_elmore_delay_at_every_sink_of_a_tree():
    tree = branched()
    pins = Tree(tree.name, tree.family, tree.driver, tree.segments, tree.capacitance,
                [Pin(s.node, s.instance, s.cell, s.pin, (2 + k) * FF) for k, s in enumerate(tree.sinks)])
    for (m1, _, _), elmore in zip(moments.transfer(pins), pi.elmore(pins), strict=True):
        assert m1 / PS == pytest.approx(-elmore / PS, rel=1e-12, abs=0)


def test_transfer_moments_of_a_two_section_ladder_by_hand():
    # H = 1 / ((1 + s R2 C3)(1 + s R1 C2) + s R1 C3) = 1 / (1 + b1 s + b2 s^2)
    r1, c1, c2, r2, c3 = 300.0, 7 * FF, 11 * FF, 500.0, 13 * FF
    tree = Tree("ladder", "ladders", Pin("0", "drv", "", ""), [Segment("0", "1", r1, ""), Segment("1", "2", r2, "")],
                {"0": c1, "1": c2, "2": c3}, [Pin("1", "s1", "", "A"), Pin("2", "s2", "", "A")])
    b1, b2 = r1 * c2 + r1 * c3 + r2 * c3, r1 * r2 * c2 * c3
    near, far = moments.transfer(tree)
    assert np.array(far) / np.array([PS, PS**2, PS**3]) == pytest.approx(
        np.array([-b1, b1 * b1 - b2, 2 * b1 * b2 - b1**3]) / np.array([PS, PS**2, PS**3]), rel=1e-12, abs=0)

    # the near node: 1 / (1 + R1 (s C2 + s C3 / (1 + s R2 C3)))
    want = _series([1, r2 * c3], [1, r1 * c2 + r1 * c3 + r2 * c3, r1 * r2 * c2 * c3])[1:]
    assert np.array(near) / np.array([PS, PS**2, PS**3]) == pytest.approx(
        want / np.array([PS, PS**2, PS**3]), rel=1e-12, abs=0)


def test_transfer_leaves_pins_out_when_asked():
    tree = _line(4, 500.0, 50 * FF, 10 * FF)
    [(with_pins, _, _)], [(without, _, _)] = moments.transfer(tree), moments.transfer(tree, pins=False)
    assert with_pins / PS == pytest.approx(-500.0 * 35 * FF / PS, rel=1e-12, abs=0)
    assert without / PS == pytest.approx(-500.0 * 25 * FF / PS, rel=1e-12, abs=0)


# TWO-POLE FIT
@pytest.mark.parametrize("taus, residues", [((90 * PS, 12 * PS), (1.08, -0.08)), ((12 * PS, 90 * PS), (-0.08, 1.08)),
                                            ((40 * PS, 25 * PS), (0.7, 0.3))])
def test_fit_recovers_known_poles_in_either_order(taus, residues):
    response = sinks.fit(*_moments_of(taus, residues))
    assert response.note is None
    slow = int(np.argmax(taus))
    order = (slow, 1 - slow)
    assert np.array(response.taus) / PS == pytest.approx(np.array(taus)[list(order)] / PS, rel=1e-9, abs=0)
    assert response.residues == pytest.approx(np.array(residues)[list(order)], rel=1e-9, abs=0)


def test_fit_of_a_two_section_ladder_gives_its_poles():
    r1, c2, r2, c3 = 300.0, 11 * FF, 500.0, 13 * FF
    b1, b2 = r1 * c2 + r1 * c3 + r2 * c3, r1 * r2 * c2 * c3
    response = sinks.fit(-b1, b1 * b1 - b2, 2 * b1 * b2 - b1**3)
    assert sum(response.taus) / PS == pytest.approx(b1 / PS, rel=1e-10, abs=0)
    assert response.taus[0] * response.taus[1] / PS**2 == pytest.approx(b2 / PS**2, rel=1e-10, abs=0)
    # no zero, so the step response leaves with zero slope
    assert sum(r / t for r, t in zip(response.residues, response.taus)) * PS == pytest.approx(0.0, abs=1e-12)


def test_fit_falls_back_to_one_pole_where_the_poles_are_complex():
    # 1 / (1 + s + 0.4 s^2) in units of 100 ps
    unit = 100 * PS
    m1, m2, m3 = _series([1], [1, 1, 0.4])[1:] * np.array([unit, unit**2, unit**3])
    assert m1 < 0 < m2 and m3 < 0
    response = sinks.fit(m1, m2, m3)
    assert response.poles == 1
    assert response.taus[0] / PS == pytest.approx(-m1 / PS, rel=1e-12, abs=0)
    assert "complex" in response.note and "matched to m1" in response.note


def test_fit_falls_back_to_one_pole_where_a_pole_is_not_negative():
    # (1 - 0.5 s) / (1 + 0.2 s - 0.3 s^2): b2 < 0 puts one pole in the right half plane
    unit = 100 * PS
    m1, m2, m3 = _series([1, -0.5], [1, 0.2, -0.3])[1:] * np.array([unit, unit**2, unit**3])
    assert m1 < 0 < m2 and m3 < 0
    response = sinks.fit(m1, m2, m3)
    assert response.poles == 1 and "not negative" in response.note


def test_one_resistor_into_one_capacitor_is_one_pole_without_a_note():
    tree = Tree("rc", "lines", Pin("0", "drv", "", ""), [Segment("0", "1", 1000.0, "")], {"1": 20 * FF},
                [Pin("1", "s1", "", "A", 5 * FF)])
    [found] = moments.transfer(tree)
    response = sinks.fit(*found)
    assert response.poles == 1 and response.note is None
    assert response.taus[0] / PS == pytest.approx(25.0, rel=1e-12, abs=0)


def test_one_pole_limit_on_either_side():
    # m2 / m1^2 = 1 + e with m3 chosen so that b1 = 1.5 in units of -m1
    def moments_at(excess):
        u2 = 1 + excess
        return -1.0 * PS, u2 * PS**2, (-u2 - 1.5 * excess) * PS**3
    assert sinks.fit(*moments_at(0.9 * sinks.SINGLE)).poles == 1
    beyond = sinks.fit(*moments_at(1.1 * sinks.SINGLE))
    assert beyond.poles == 2 and beyond.note is None
    assert beyond.taus[0] / PS == pytest.approx(1.0, rel=1e-5, abs=0)


def test_coincident_poles_fall_back():
    # (1 + a1 s) / (1 + s)^2 has b1^2 - 4 b2 = 0
    m1, m2, m3 = _series([1, 0.3], [1, 2, 1])[1:] * np.array([PS, PS**2, PS**3])
    response = sinks.fit(m1, m2, m3)
    assert response.poles == 1 and "coincide" in response.note


@pytest.mark.parametrize("values, message", [((math.nan, 1e-24, -1e-36), "finite"),
                                             ((-1e-12, -1e-24, -1e-36), "m2 > 0"),
                                             ((1e-12, 1e-24, -1e-36), "m1 < 0")])
def test_fit_refuses_garbled_moments(values, message):
    with pytest.raises(sinks.SinkError, match=message):
        sinks.fit(*values)


# WAVEFORMS
def test_ramp_into_one_pole_against_its_closed_form():
    duration, tau = 200 * PS, 30 * PS
    wave = sinks.Waveform(sinks.one_pole(-tau), [0.25 * duration, 0.75 * duration], [0.25, 0.75])
    t = np.linspace(0.0, 3 * duration, 61)
    inside = (t - tau * (1 - np.exp(-t / tau))) / duration
    after = 1 - tau / duration * (np.exp(-(t - duration) / tau) - np.exp(-t / tau))
    want = np.where(t <= duration, inside, after)
    assert wave(t) == pytest.approx(want, rel=0, abs=1e-12)

    # the 50% point lies inside the ramp, at T/2 + tau (1 - exp(-t / tau))
    half = wave.crossing(0.5)
    assert half / PS == pytest.approx((duration / 2 + tau * (1 - math.exp(-half / tau))) / PS, rel=0, abs=1e-6)


def test_piecewise_linear_input_against_superposed_ramps():
    # pieces of differing slope, and two poles of which one has a negative residue
    crossings = np.array([10.0, 14.0, 30.0, 33.0, 80.0]) * PS
    swing = np.array([0.05, 0.1, 0.5, 0.6, 0.95])
    response = sinks.Response((40 * PS, 7 * PS), (1.2, -0.2))
    wave = sinks.Waveform(response, crossings, swing)

    # the rail points carried along the first and last pieces, and the slope that changes at each point
    start = crossings[0] - swing[0] * (crossings[1] - crossings[0]) / (swing[1] - swing[0])
    end = crossings[-1] + (1 - swing[-1]) * (crossings[-1] - crossings[-2]) / (swing[-1] - swing[-2])
    points = np.concatenate([[start], crossings, [end]])
    slopes = np.diff(np.concatenate([[0.0], swing, [1.0]])) / np.diff(points)
    changes = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    # the pieces carried to the rails keep the slopes of their neighbours
    assert len(set(np.round(slopes[1:-1] / slopes[0], 9))) == slopes.size - 2

    def ramp(u, tau):
        u = np.maximum(u, 0.0)
        return u - tau * (1 - np.exp(-u / tau))

    t = np.linspace(0.0, 400 * PS, 401)
    want = sum(r * sum(d * ramp(t - p, tau) for p, d in zip(points, changes))
               for tau, r in zip(response.taus, response.residues))
    assert wave(t) == pytest.approx(want, rel=0, abs=1e-9)
    assert wave.pin(points) == pytest.approx(np.concatenate([[0.0], swing, [1.0]]), rel=0, abs=1e-12)


def test_sink_delay_behind_one_resistor_into_one_capacitor_by_hand():
    # a 200 ps ramp at the pin through R C = 25 ps: the sink's 50% is at t = T/2 + tau (1 - exp(-t / tau)),
    # so its delay from the input's 50% is the pin's T/2 less the input's plus tau (1 - exp(-t / tau))
    tree = Tree("rc", "lines", Pin("0", "drv", "", ""), [Segment("0", "1", 1000.0, "")], {"1": 20 * FF},
                [Pin("1", "s1", "", "A", 5 * FF)])
    [found] = moments.transfer(tree)
    duration, lag, tau = 200 * PS, 15 * PS, 25 * PS
    swing = np.array([0.1, 0.5, 0.9])
    crossings = lag + swing * duration
    half_input = 60 * PS
    delay, slew, d2m, peri, poles, note = sinks.figures(crossings, swing, half_input, found, found)

    def inside(fraction):
        t = fraction * duration + tau
        for _ in range(60):
            t = fraction * duration + tau * (1 - math.exp(-t / tau))
        return t

    assert delay / PS == pytest.approx((lag + inside(0.5) - half_input) / PS, rel=0, abs=1e-6)
    assert poles == (1, 1) and note is None

    # the 20% and 80% points lie inside the ramp too
    assert slew / PS == pytest.approx((inside(0.8) - inside(0.2)) / PS, rel=0, abs=1e-6)
    pin_delay = lag + duration / 2 - half_input
    assert d2m / PS == pytest.approx((pin_delay + math.log(2) * tau) / PS, rel=1e-9, abs=0)
    assert peri / PS == pytest.approx(math.hypot(0.6 * duration, math.log(4) * tau) / PS, rel=1e-9, abs=0)


def test_d2m_and_peri_at_one_point_by_hand():
    m1, m2 = -10 * PS, 150 * PS**2
    # ln 2 * 100 / sqrt(150) ps, ln 4 * sqrt(300 - 100) ps and its root sum of squares with 30 ps
    assert sinks.d2m(m1, m2) / PS == pytest.approx(5.659523, rel=1e-6, abs=0)
    assert sinks.step_slew(m1, m2) / PS == pytest.approx(19.605163, rel=1e-6, abs=0)
    assert sinks.peri(30 * PS, m1, m2) / PS == pytest.approx(35.838002, rel=1e-6, abs=0)


def test_step_slew_refuses_a_response_without_spread():
    with pytest.raises(sinks.SinkError, match="no spread"):
        sinks.step_slew(-10 * PS, 40 * PS**2)


@pytest.mark.parametrize("crossings, swing, message", [
    ([10 * PS, math.nan, 30 * PS], [0.2, 0.5, 0.8], "must be finite"),
    ([10 * PS, 30 * PS, 20 * PS], [0.2, 0.5, 0.8], "must rise"),
    ([10 * PS, 10 * PS, 20 * PS], [0.2, 0.5, 0.8], "must rise"),
    ([10 * PS], [0.5], "at least two"),
    ([10 * PS, 20 * PS], [0.2, 0.5, 0.8], "at least two"),
    ([10 * PS, 20 * PS, 30 * PS], [0.2, 0.8, 0.5], "swing fractions"),
])
def test_garbled_pin_waveforms_fail(crossings, swing, message):
    with pytest.raises(sinks.SinkError, match=message):
        sinks.Waveform(sinks.one_pole(-10 * PS), crossings, swing)


def test_figures_refuse_moments_of_the_wrong_length():
    with pytest.raises(sinks.SinkError, match="m1, m2 and m3"):
        sinks.figures([10 * PS, 20 * PS], [0.2, 0.8], 5 * PS, (-1 * PS, 1 * PS**2), (-1 * PS, 1 * PS**2, -1 * PS**3))


def test_trees_of_the_transfer_moments_must_hold_the_same_sinks():
    tree = _line(2, 500.0, 50 * FF, 5 * FF)
    other = _line(3, 500.0, 50 * FF, 5 * FF)
    with pytest.raises(sinks.SinkError, match="must hold the sinks of the tree"):
        sinks.at_sinks(tree, None, 96.6 * PS, "rise", delay_pins=other)


@pytest.mark.parametrize("slew, edge, message", [(96.6 * PS, "up", "neither rise nor fall"),
                                                 (math.nan, "rise", "positive and finite"),
                                                 (-1 * PS, "rise", "positive and finite")])
def test_pin_waveform_refuses_garbled_inputs(slew, edge, message):
    with pytest.raises(sinks.SinkError, match=message):
        sinks.pin_crossings(_line(2, 500.0, 50 * FF, 5 * FF), None, slew, edge)


# WITH THE MODEL
@pytest.fixture(scope="module")
def record():
    from zirc.flow.characterize import load
    return load("typ_1p20V_25C", "sg13g2_inv_2")


def test_sinks_follow_the_ladder_pin(record):
    # a sink on the driver's node sees the pin itself, and one at the far end comes later and slower
    tree = _line(8, 1688.0, 138 * FF, 4 * FF)
    tree = Tree(tree.name, tree.family, tree.driver, tree.segments, tree.capacitance,
                [Pin("0", "s0", "sg13g2_inv_2", "A", 4 * FF)] + tree.sinks)
    slew = 96.6 * PS
    near, far = sinks.at_sinks(tree, record, slew, "rise")
    timing = calculators.pin("ladder", tree, record, slew, "rise")
    assert near.delay / PS == pytest.approx(timing.delay / PS, rel=0, abs=0.5)
    assert near.slew / PS == pytest.approx(timing.slew / PS, rel=0, abs=1.0)
    assert near.poles == (0, 0) and near.note is None
    assert far.delay > near.delay + 50 * PS and far.slew > near.slew
    assert far.poles == (2, 2)


def test_own_pins_give_each_sink_the_charge_at_its_own_slew(record):
    from zirc import kit
    from zirc.dcalc import sample

    corner = next(c for c in kit.corners() if c.name == "typ_1p20V_25C")
    line = _line(4, 844.0, 69 * FF, 4 * FF)
    tree = Tree(line.name, line.family, line.driver, line.segments, line.capacitance,
                [Pin("2", "s0", "sg13g2_inv_2", "A")] + line.sinks)
    for slews in ((40 * PS, 300 * PS), (300 * PS, 40 * PS)):
        delay_pins, slew_pins = sinks.own_pins(tree, [record, record], corner, "rise", slews)
        for pins, kind in ((delay_pins, "delay"), (slew_pins, "slew")):
            want = [sample.pin_capacitance(record, corner, "A", "rise", kind, own) for own in slews]
            assert [pin.capacitance / FF for pin in pins.sinks] == pytest.approx(np.array(want) / FF, rel=1e-12,
                                                                                 abs=0)
        assert delay_pins.sinks[0].capacitance != delay_pins.sinks[1].capacitance
    with pytest.raises(sinks.SinkError, match="1 sink records and 2 sink slews for 2 sinks"):
        sinks.own_pins(tree, [record], corner, "rise", slews)


def test_delay_and_slew_take_their_own_moments():
    # one pole of 10 ps for the delay and of 40 ps for the slew, each against the response of its own pole
    swing = np.array([0.1, 0.5, 0.9])
    crossings = swing * 200 * PS
    fast, slow = sinks.one_pole(-10 * PS), sinks.one_pole(-40 * PS)
    delay, slew, *_ = sinks.figures(crossings, swing, 0.0, (-10 * PS, 100 * PS**2, -1000 * PS**3),
                                    (-40 * PS, 1600 * PS**2, -64000 * PS**3))
    assert delay / PS == pytest.approx(sinks.Waveform(fast, crossings, swing).crossing(0.5) / PS, rel=0, abs=1e-9)
    slewing = sinks.Waveform(slow, crossings, swing)
    assert slew / PS == pytest.approx((slewing.crossing(0.8) - slewing.crossing(0.2)) / PS, rel=0, abs=1e-9)
    swapped = sinks.figures(crossings, swing, 0.0, (-40 * PS, 1600 * PS**2, -64000 * PS**3),
                            (-10 * PS, 100 * PS**2, -1000 * PS**3))
    assert swapped[0] > delay and swapped[1] < slew
