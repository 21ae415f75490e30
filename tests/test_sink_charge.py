import dataclasses

import numpy as np
import pytest

from zirc import kit
from zirc.dcalc import sample
from zirc.devices.alpha import AlphaParams
from zirc.model.chain import Chain
from zirc.model.inverter import Device, SinkCharge, Stage, evaluate, times
from zirc.nets.tree import Pin, Segment, Tree

CORNER = "typ_1p20V_25C"
FF, PS = 1e-15, 1e-12
NMOS = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0)
PMOS = AlphaParams(vt0=0.4, alpha=1.3, b=5e-5, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0, polarity=-1)
TAU = np.array([20.0, 200.0]) * PS
LOAD = np.array([5.0, 30.0]) * FF
TAIL = {"r_load": [200.0], "c_load": [20 * FF]}


def stubs():
    plain = Stage(Device(NMOS, 1e-6, 2), Device(PMOS, 1e-6, 2), vdd=1.2, c_m=2 * FF)
    chain = Chain([dataclasses.replace(plain), dataclasses.replace(plain, switching=Device(NMOS, 1e-6, 6),
                                                                   opposing=Device(PMOS, 1e-6, 6))],
                  ["net1"], [3 * FF], [1 * FF])
    return {"plain": plain, "chain": chain}


def _ps(figures):
    return [np.asarray(f) / PS for f in figures[:2]]


# SINK CHARGE IN THE KERNEL
@pytest.mark.parametrize("name", ["plain", "chain"])
def test_a_sink_charge_of_zero_gives_the_tail_alone(name):
    stage = stubs()[name]
    alone = _ps(evaluate(stage, TAU, LOAD, **TAIL))
    zero = _ps(evaluate(stage, TAU, LOAD, **TAIL, sink=SinkCharge((0.0, 0.5, 1.0), (0.0, 0.0, 0.0))))
    for got, want in zip(zero, alone):
        assert got.tolist() == want.tolist()


@pytest.mark.parametrize("name", ["plain", "chain"])
def test_a_flat_sink_charge_is_that_capacitance_on_the_last_node(name):
    stage = stubs()[name]
    tail = {"r_load": [100.0, 300.0], "c_load": [10 * FF, 10 * FF]}
    summed = _ps(evaluate(stage, TAU, LOAD, r_load=[100.0, 300.0], c_load=[10 * FF, 25 * FF]))
    flat = _ps(evaluate(stage, TAU, LOAD, **tail, sink=SinkCharge((0.0, 1.0), (15 * FF, 15 * FF))))
    for got, want in zip(flat, summed):
        assert got == pytest.approx(want, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["plain", "chain"])
def test_a_sink_charge_that_comes_late_slows_only_the_late_part_of_the_edge(name):
    # no extra capacitance until the last node is 60% through its swing and 40 fF after it, behind 10 ohm
    stage = stubs()[name]
    swing, tail = [0.2, 0.4, 0.8], {"r_load": [10.0], "c_load": [20 * FF]}
    alone = times(stage, TAU, LOAD, swing, **tail) / PS
    late = times(stage, TAU, LOAD, swing, **tail, sink=SinkCharge((0.0, 0.6, 0.61, 1.0), (0, 0, 40 * FF, 40 * FF))) / PS
    assert late[:, :2] == pytest.approx(alone[:, :2], rel=1e-3, abs=0)
    assert np.all(late[:, 2] - late[:, 1] > 1.3 * (alone[:, 2] - alone[:, 1]))

    # the same charge early in the swing moves the 20% and 40% times instead
    early = times(stage, TAU, LOAD, swing, **tail, sink=SinkCharge((0.0, 0.4, 0.41, 1.0), (40 * FF, 40 * FF, 0, 0))) / PS
    assert np.all(early[:, 0] > alone[:, 0] + 1.0)
    assert np.all(early[:, 2] - early[:, 1] < late[:, 2] - late[:, 1])


@pytest.mark.parametrize("sink, tail, message", [
    (SinkCharge((0.0, 1.0), (1 * FF, 1 * FF)), {}, "needs an RC tail"),
    (SinkCharge((0.0,), (1 * FF,)), TAIL, "two or more fractions"),
    (SinkCharge((0.0, 0.5, 1.0), (1 * FF, 1 * FF)), TAIL, "two or more fractions and as many"),
    (SinkCharge((0.0, 0.5, 0.5, 1.0), (0, 0, 0, 0)), TAIL, "must rise from 0 to 1"),
    (SinkCharge((-0.1, 1.0), (0, 0)), TAIL, "must rise from 0 to 1"),
    (SinkCharge((0.0, 1.1), (0, 0)), TAIL, "must rise from 0 to 1"),
    (SinkCharge((0.0, 1.0), (0, -1 * FF)), TAIL, "finite and not negative"),
    (SinkCharge((0.0, 1.0), (0, float("nan"))), TAIL, "finite and not negative"),
])
def test_a_bad_sink_charge_is_refused(sink, tail, message):
    for stage in stubs().values():
        with pytest.raises(ValueError, match=message):
            evaluate(stage, TAU, LOAD, **tail, sink=sink)


# SINK PINS FROM THE CHARGE RUNS
SLEWS = [30 * PS, 100 * PS, 300 * PS, 1000 * PS]


def _record(rise, fall, cell="sg13g2_inv_2"):
    table = {edge: {"slews": list(SLEWS), "levels": [list(levels)] * len(SLEWS)}
             for edge, levels in (("rise", rise), ("fall", fall))}
    return {"cell": cell, "pins": {"A": {"rise": 5 * FF, "fall": 5 * FF}}, "pin_levels": {"A": table}}


def _window(held, vdd, start, stop):
    # the kernel holds the capacitance linear between the points of CHARGE_AT, so a window's charge is a trapezoid
    inside = (sample.CHARGE_AT >= start - 1e-12) & (sample.CHARGE_AT <= stop + 1e-12)
    return np.trapezoid(held[inside], sample.CHARGE_AT[inside]) * vdd


@pytest.mark.parametrize("levels", [(1.0, 2.8, 5.2), (0.4, 3.0, 3.6), (1.2, 1.5, 6.0)])
def test_the_charge_through_each_part_of_the_swing_is_the_runs(levels):
    corner = kit.corner(CORNER)
    q20, q50, q80 = (q * FF for q in levels)
    held = sample.pin_charge(_record((q20, q50, q80), (q20, q50, q80)), corner, "A", "rise", 96 * PS)
    assert held.shape == sample.CHARGE_AT.shape and np.all(held >= 0)
    charges = [_window(held, corner.vdd, a, b) / FF for a, b in ((0.0, 0.2), (0.2, 0.5), (0.5, 0.8))]
    assert charges == pytest.approx([q20 / FF, (q50 - q20) / FF, (q80 - q50) / FF], rel=1e-3, abs=0)
    # past 80% at the slope from 50 to 80%
    assert _window(held, corner.vdd, 0.8, 1.0) / FF == pytest.approx((q80 - q50) / FF * 2 / 3, rel=1e-3, abs=0)


def test_the_sink_charge_takes_the_pins_edge():
    corner = kit.corner(CORNER)
    record = _record((1.0 * FF, 2.8 * FF, 5.2 * FF), (1.0 * FF, 3.4 * FF, 4.0 * FF))
    rise = sample.pin_charge(record, corner, "A", "rise", 96 * PS)
    fall = sample.pin_charge(record, corner, "A", "fall", 96 * PS)
    assert _window(rise, corner.vdd, 0.5, 0.8) / FF == pytest.approx(2.4, rel=1e-3, abs=0)
    assert _window(fall, corner.vdd, 0.5, 0.8) / FF == pytest.approx(0.6, rel=1e-3, abs=0)


class _Arc:
    cell, name = "sg13g2_inv_2", "sg13g2_inv_2/A"

    @staticmethod
    def input_rises(output_edge):
        return output_edge == "fall"


def _point(records, input_edge="fall"):
    """Two sinks on a short line behind an inverting driver, whose output rises with its input falling."""
    sinks = [Pin(f"n{k}", f"s{k}", record["cell"], "A", 5 * FF) for k, record in enumerate(records, 1)]
    segments = [Segment("root", "n1", 10.0, "Metal2", 1e-6), Segment("n1", "n2", 10.0, "Metal2", 1e-6)]
    tree = Tree("two_sinks", "lines", Pin("root", "drv", "sg13g2_inv_2", "Y"), segments,
                {"root": 1 * FF, "n1": 2 * FF, "n2": 2 * FF}, sinks)
    return sample.Point(kit.corner(CORNER), tree, _Arc(), {}, input_edge, 96 * PS, tuple(records))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_charged_tree_holds_each_pins_least_capacitance_and_the_rest_on_the_far_node(order):
    corner = kit.corner(CORNER)
    # unequal sinks: a late Miller charge and an even one, in both orders
    late, even = (1.0 * FF, 2.8 * FF, 6.4 * FF), (1.4 * FF, 3.5 * FF, 5.6 * FF)
    records = [_record(late, late), _record(even, even, cell="sg13g2_nor2_2")]
    records = [records[k] for k in order]
    point = _point(records)
    tree, sink = point.charged(96 * PS)

    # the sinks take the driver's output edge, which rises
    assert point.output_edge == "rise"
    held = [sample.pin_charge(record, corner, "A", "rise", 96 * PS) for record in records]
    assert [pin.capacitance / FF for pin in tree.sinks] == pytest.approx([h.min() / FF for h in held], rel=1e-12,
                                                                         abs=0)
    assert [pin.capacitance for pin in tree.sinks] != [pin.capacitance for pin in point.tree.sinks]
    assert np.array(sink.at).tolist() == sample.CHARGE_AT.tolist()
    assert np.array(sink.extra) / FF == pytest.approx(sum(h - h.min() for h in held) / FF, rel=1e-12, abs=0)
    assert min(sink.extra) >= 0
    assert tree.segments == point.tree.segments and tree.capacitance == point.tree.capacitance


def test_charged_tree_with_a_sink_record_short_fails():
    point = dataclasses.replace(_point([_record((1 * FF, 2 * FF, 3 * FF), (1 * FF, 2 * FF, 3 * FF))] * 2),
                                sinks=(_record((1 * FF, 2 * FF, 3 * FF), (1 * FF, 2 * FF, 3 * FF)),))
    with pytest.raises(sample.SampleError, match="1 sink records for 2 sinks"):
        point.charged(96 * PS)


def test_charged_tree_with_garbled_levels_fails():
    # garbled on the fall edge only, which the driver's output takes with its input rising
    record = _record((1 * FF, 2 * FF, 3 * FF), (2 * FF, 1 * FF, 3 * FF), cell="sg13g2_nor2_2")
    point = _point([record, record])
    point.charged(96 * PS)
    with pytest.raises(sample.SampleError, match="sg13g2_nor2_2 gives pin A charges .* which do not rise from zero"):
        _point([record, record], input_edge="rise").charged(96 * PS)
