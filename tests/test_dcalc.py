import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from zirc.dcalc import calculators
from zirc.devices.alpha import AlphaParams
from zirc.model import kernel
from zirc.model.chain import Chain
from zirc.model.inverter import Device, Stage, evaluate, times
from zirc.nets import ladder, moments, pi, spef
from zirc.nets.tree import Pin, Segment, Tree

CASES = Path(__file__).resolve().parent / "cases" / "dcalc"
NETS = Path(__file__).resolve().parent / "cases" / "nets"
DETAILED = sorted(path for path in NETS.glob("*/*.spef") if not path.name.endswith(spef.REDUCED))
FF = 1e-15
PS = 1e-12
NMOS = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0)
PMOS = AlphaParams(vt0=0.4, alpha=1.3, b=5e-5, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0, polarity=-1)


def stubs():
    plain = Stage(Device(NMOS, 1e-6, 2), Device(PMOS, 1e-6, 2), vdd=1.2, c_m=2 * FF)
    stacked = dataclasses.replace(plain, curve_x=np.linspace(0.1, 1.1, 30), curve_g=np.linspace(0.7, 0.5, 30),
                                  below=Device(NMOS, 1e-6, 2), c_s=1 * FF, q_s=0.2 * FF)
    chain = Chain([dataclasses.replace(plain), dataclasses.replace(plain, switching=Device(NMOS, 1e-6, 6),
                                                                   opposing=Device(PMOS, 1e-6, 6))],
                  ["net1"], [3 * FF], [1 * FF])
    return {"plain": plain, "stacked": stacked, "chain": chain}


def _ps(figures):
    return [np.asarray(f) / PS for f in figures[:2]]


# RC TAIL IN THE KERNEL
def test_no_tail_gives_the_figures_of_the_kernel_before_the_tail():
    # lumped_figures.json holds the figures of these stubs from evaluate at the commit it names, before
    # the kernel took an RC tail, so any change to the lumped path shows here
    before = json.loads((CASES / "lumped_figures.json").read_text())
    tau, load = np.array(before["tau_ps"]) * PS, np.array(before["load_ff"]) * FF
    for name, stage in stubs().items():
        for fine in (False, True):
            figures = before["figures"][f"{name}/{'fine' if fine else 'coarse'}"]
            delay, slew, _ = evaluate(stage, tau, load, fine=fine)
            assert delay.tolist() == figures["delay"], name
            assert slew.tolist() == figures["slew"], name
            delay, slew, _ = evaluate(stage, tau, load, fine=fine, r_load=[], c_load=[])
            assert delay.tolist() == figures["delay"], name
            assert slew.tolist() == figures["slew"], name


@pytest.mark.parametrize("name", ["plain", "stacked", "chain"])
@pytest.mark.parametrize("fine", [False, True])
def test_tail_behind_a_tiny_resistance_is_the_summed_load(name, fine):
    stage = stubs()[name]
    tau, load = np.array([20.0, 200.0]) * PS, np.array([5.0, 80.0]) * FF
    lumped = _ps(evaluate(stage, tau, load + 30 * FF, fine=fine))
    for r_load, c_load in (([1e-3], [30 * FF]), ([1e-3, 1e-3], [10 * FF, 20 * FF])):
        tail = _ps(evaluate(stage, tau, load, fine=fine, r_load=r_load, c_load=c_load))
        for got, want in zip(tail, lumped):
            assert got == pytest.approx(want, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", ["plain", "chain"])
def test_tail_behind_a_huge_resistance_leaves_the_output_alone(name):
    stage = stubs()[name]
    tau, load = np.array([20.0, 200.0]) * PS, np.array([10.0, 10.0]) * FF
    alone = _ps(evaluate(stage, tau, load))
    tail = _ps(evaluate(stage, tau, load, r_load=[1e9, 1e3], c_load=[100 * FF, 100 * FF]))
    for got, want in zip(tail, alone):
        assert got == pytest.approx(want, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", ["plain", "chain"])
def test_resistance_between_shields_the_far_capacitance(name):
    # the output node sees less of the far capacitance as the resistance grows, so its delay falls
    stage = stubs()[name]
    delays = [evaluate(stage, 50 * PS, 10 * FF, r_load=[r], c_load=[100 * FF])[0][0] / PS
              for r in (10.0, 300.0, 3000.0, 30000.0)]
    assert all(a > b for a, b in zip(delays, delays[1:]))


@pytest.mark.parametrize("r_load, c_load, message", [
    ([100.0], [], "up to 2 resistances and as many capacitances, got 1 and 0"),
    ([100.0, 100.0, 100.0], [FF, FF, FF], "up to 2 resistances"),
    ([0.0], [FF], "resistances .* must be positive"),
    ([-5.0], [FF], "resistances .* must be positive"),
    ([float("nan")], [FF], "resistances .* must be positive"),
    ([100.0], [0.0], "capacitances .* must be positive"),
    ([100.0], [float("inf")], "capacitances .* must be positive"),
])
def test_bad_tail_fails(r_load, c_load, message):
    for stage in (stubs()["plain"], stubs()["chain"]):
        with pytest.raises(ValueError, match=message):
            evaluate(stage, 50 * PS, 10 * FF, r_load=r_load, c_load=c_load)


def test_tail_compiles_nothing_beyond_prepare():
    kernel.prepare()
    names = ("integrate", "integrate_chain")
    built = {name: len(getattr(kernel, name).signatures) for name in names}
    for stage in stubs().values():
        for r_load, c_load in (([], []), ([100.0], [20 * FF]), ([100.0, 200.0], [20 * FF, 30 * FF])):
            evaluate(stage, 50 * PS, 10 * FF, r_load=r_load, c_load=c_load)
            evaluate(stage, 50 * PS, 10 * FF, r_load=tuple(r_load), c_load=np.array(c_load, np.float32))
    assert {name: len(getattr(kernel, name).signatures) for name in names} == built


# CROSSING TIMES
@pytest.mark.parametrize("name", ["plain", "stacked", "chain"])
@pytest.mark.parametrize("r_load, c_load", [((), ()), ([300.0], [40 * FF])], ids=["lumped", "tail"])
def test_times_give_the_figures_of_evaluate(name, r_load, c_load):
    stage = stubs()[name]
    tau, load = np.array([20.0, 200.0]) * PS, np.array([5.0, 80.0]) * FF
    delay, slew, _ = evaluate(stage, tau, load, r_load=r_load, c_load=c_load)
    swing = [0.02, 0.05, 0.2, 0.5, 0.8]
    found = times(stage, tau, load, swing, r_load=r_load, c_load=c_load)
    assert found.shape == (2, len(swing))
    assert (found[:, 3] - tau / 2).tolist() == delay.tolist()
    assert (found[:, 4] - found[:, 2]) / PS == pytest.approx(slew / PS, rel=1e-9, abs=0)
    assert np.all(np.diff(found, axis=1) > 0)

    # fractions in another order give the same times
    assert times(stage, tau, load, swing[::-1], r_load=r_load, c_load=c_load)[:, ::-1].tolist() == found.tolist()


@pytest.mark.parametrize("swing", [[0.0, 0.5], [0.5, 1.0], [0.5, 1.2], [float("nan")], [[0.2, 0.5]]])
def test_times_refuse_fractions_outside_the_swing(swing):
    for stage in (stubs()["plain"], stubs()["chain"]):
        with pytest.raises(ValueError, match="swing fractions .* must lie between 0 and 1"):
            times(stage, 50 * PS, 10 * FF, swing)


# FIVE MOMENTS AND THE LADDER
def _driver(node="0"):
    return Pin(node, "drv", "sg13g2_inv_2", "Y")


def _one_section(resistance=1687.5, capacitance=137.568 * FF):
    return Tree("rc", "lines", _driver("a"), [Segment("a", "b", resistance, "Metal1")], {"b": capacitance})


@pytest.mark.parametrize("c1, r1, c2, r2, c3", [
    (4 * FF, 120.0, 30 * FF, 500.0, 60 * FF),
    (40 * FF, 20.0, 5 * FF, 900.0, 2 * FF),
    (2 * FF, 1500.0, 60 * FF, 600.0, 40 * FF),
])
def test_ladder_of_known_elements_comes_back_from_its_moments(c1, r1, c2, r2, c3):
    # the sink pin sits on the far node, so the traversal with pins takes it into C3
    pin = 2 * FF
    net = Tree("known", "ladders", _driver(), [Segment("0", "1", r1, "Metal2"), Segment("1", "2", r2, "Metal2")],
               {"0": c1, "1": c2, "2": c3 - pin}, [Pin("2", "s1", "sg13g2_inv_2", "A", pin)])
    found = ladder.of_tree(net)
    assert found.c1 / FF == pytest.approx(c1 / FF, rel=1e-9, abs=0)
    assert found.r1 == pytest.approx(r1, rel=1e-9, abs=0)
    assert found.c2 / FF == pytest.approx(c2 / FF, rel=1e-9, abs=0)
    assert found.r2 == pytest.approx(r2, rel=1e-9, abs=0)
    assert found.c3 / FF == pytest.approx(c3 / FF, rel=1e-9, abs=0)


def test_uniform_line_has_its_five_moments_and_its_ladder_holds_them():
    resistance, capacitance = 1000.0, 100 * FF
    line = moments.distributed([("drv", "s1", resistance, capacitance)], "drv", order=moments.LADDER)
    by_hand = (capacitance, -resistance * capacitance**2 / 3, 2 * resistance**2 * capacitance**3 / 15,
               -17 * resistance**3 * capacitance**4 / 315, 62 * resistance**4 * capacitance**5 / 2835)
    assert max(moments.errors(line, by_hand)) <= 1e-12
    assert max(moments.errors(ladder.from_moments(*line).moments, line)) <= 1e-12


@pytest.mark.parametrize("path", DETAILED, ids=lambda path: path.stem)
def test_every_committed_net_has_a_ladder_that_holds_its_moments(path):
    [tree] = spef.read(path)
    five = moments.admittance(tree, pins=True, order=moments.LADDER)
    assert five[:3] == pytest.approx(moments.admittance(tree, pins=True), rel=1e-15, abs=0)
    model = ladder.of_tree(tree)
    assert min(model.c1, model.r1, model.c2, model.r2, model.c3) > 0
    assert max(moments.errors(model.moments, five)) <= 1e-12


def test_one_section_falls_back_to_its_pi():
    model, reason = ladder.fit(_one_section())
    assert isinstance(model, pi.Pi) and model.c_near == 0.0
    assert model.r_pi == pytest.approx(1687.5, rel=1e-12, abs=0)
    assert reason.startswith("ladder falls back to the pi: rc: the moments are those of a single section")


def _near_single(share):
    # one section's moments, with y4 moved so that y3^2 - y2 y4 is -share of y3^2
    capacitance, time = 100 * FF, 1000.0 * 100 * FF
    y = [capacitance * (-time)**k for k in range(5)]
    y[3] *= 1 + share
    return y


def _flat():
    # y4^2 = y3 y5 puts the s^2 term of the Pade denominator at 0
    y = _near_single(1e-3)
    y[4] = y[3] ** 2 / y[2]
    return y


def test_single_section_limit():
    with pytest.raises(ladder.LadderError, match="those of a single section"):
        ladder.from_moments(*_near_single(0.99 * ladder.SINGLE))
    with pytest.raises(ladder.LadderError) as past:
        ladder.from_moments(*_near_single(1.01 * ladder.SINGLE))
    assert "single section" not in str(past.value)


@pytest.mark.parametrize("y, message", [
    ((1e-13, -1e-23, 1e-33, 1e-43, 1e-53), "need signs that alternate"),
    ((1e-13, -1e-23, 1e-33, -1e-43, 0.0), "need signs that alternate"),
    ((0.0, -1e-23, 1e-33, -1e-43, 1e-53), "need signs that alternate"),
    ((1e-13, 1e-23, 1e-33, -1e-43, 1e-53), "need signs that alternate"),
    (_near_single(1e-3), "C3 would be -0.0124953 fF"),
    (_flat(), "C1 would not be finite"),
])
def test_moments_without_a_ladder_fail(y, message):
    with pytest.raises(ladder.LadderError, match=message):
        ladder.from_moments(*y)


def test_ladder_fall_back_names_the_net():
    bad = _one_section()
    bad.name = "far_only"
    with pytest.raises(ladder.LadderError, match="^far_only: the moments are those of a single section"):
        ladder.of_tree(bad)


# CALCULATORS
CORNER = "typ_1p20V_25C"
SLEW = 96.6 * PS      # second slew of the shipped axis
SAMPLE_NETS = ("lines/line_metal1_2000um", "ladders/ladder_via_metal1_metal5_2000um", "trees/tree_unbalanced_8",
               "lines/line_metal2_50um")


@pytest.fixture(scope="module")
def records():
    from zirc.flow.characterize import load
    return {cell: load(CORNER, cell) for cell in ("sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nor2_2")}


def _pi_net(c_near, r_pi, c_far):
    return Tree("pi", "lines", _driver(), [Segment("0", "1", r_pi, "Metal1")], {"0": c_near, "1": c_far})


def _with_pins(tree, capacitance):
    return dataclasses.replace(tree, sinks=[dataclasses.replace(sink, capacitance=capacitance) for sink in tree.sinks])


def _read(name):
    [tree] = spef.read(NETS / f"{name}.spef")
    return tree


def test_ramp_capacitance_by_hand():
    # charge into the pi between two points of a ramp, from the node voltages there
    model = pi.Pi(10 * FF, 1000.0, 90 * FF)
    duration, lag = 200 * PS, 1000.0 * 90 * FF

    def charge(u):
        far = (u - lag * (1 - np.exp(-u / lag))) / duration
        return model.c_near * u / duration + model.c_far * far

    for start, stop in ((0.0, 0.5), (0.2, 0.8)):
        want = (charge(stop * duration) - charge(start * duration)) / (stop - start)
        got = calculators.ramp_capacitance(model, duration, start, stop)
        assert got / FF == pytest.approx(want / FF, rel=1e-12, abs=0)
    assert calculators.ramp_capacitance(model, duration, 0.0, 0.5) / FF == pytest.approx(45.67, abs=0.01)
    assert calculators.ramp_capacitance(pi.Pi(10 * FF, 1e-6, 90 * FF), duration, 0.0, 0.5) / FF == \
        pytest.approx(100.0, rel=1e-6, abs=0)
    assert calculators.ramp_capacitance(pi.Pi(10 * FF, 1e12, 90 * FF), duration, 0.2, 0.8) / FF == \
        pytest.approx(10.0, rel=1e-6, abs=0)


WAVE_SWING = calculators.SWING


@pytest.mark.parametrize("start, stop", [(0.0, 0.5), (0.2, 0.8), (0.1, 0.3)])
@pytest.mark.parametrize("lag", [1.0, 100.0, 10000.0])
def test_linear_waveform_gives_the_ramp_capacitance(start, stop, lag):
    model = pi.Pi(10 * FF, lag * PS / (90 * FF), 90 * FF)
    duration = 200 * PS
    want = calculators.ramp_capacitance(model, duration, start, stop)
    for shift in (0.0, 350 * PS):
        got = calculators.waveform_capacitance(model, shift + WAVE_SWING * duration, WAVE_SWING, start, stop)
        assert got / FF == pytest.approx(want / FF, rel=1e-9, abs=0)


def test_waveform_capacitance_by_hand():
    # one piece from the rail at 0 to 50% at 100 ps through R_pi C_far of 50 ps, then flat up to 80% at 200 ps
    model = pi.Pi(10 * FF, 500.0, 100 * FF)
    lag = 50 * PS
    far_at_half = 0.5 - 0.5 / (100 * PS) * lag * (1 - np.exp(-100 * PS / lag))
    got = calculators.waveform_capacitance(model, np.array([20.0, 100.0, 200.0]) * PS, [0.1, 0.5, 0.8], 0.0, 0.5)
    assert got / FF == pytest.approx((10 + 100 * far_at_half / 0.5), rel=1e-12, abs=0)
    assert far_at_half / 0.5 == pytest.approx(0.5677, abs=1e-4)


def _bent(t50, full, foot):
    """Crossing times of a waveform with the 20-80% slope of a ramp of full duration through t50, and a foot.

    Below 20% the waveform takes foot times as long as the ramp would.
    """
    ramp = t50 + (WAVE_SWING - 0.5) * full
    t20 = t50 - 0.3 * full
    return np.where(WAVE_SWING < 0.2, t20 - (0.2 - WAVE_SWING) * full * foot, ramp)


@pytest.mark.parametrize("start, stop, sign", [(0.0, 0.5, 1), (0.2, 0.8, -1)])
def test_slow_start_moves_the_charge_into_the_far_capacitance(start, stop, sign):
    # a slow foot gives C_far longer to charge before 50%, and leaves less of it to charge from 20% to 80%
    model = pi.Pi(10 * FF, 1000.0, 90 * FF)
    full = 200 * PS
    ramp = calculators.ramp_capacitance(model, full, start, stop)
    slow = calculators.waveform_capacitance(model, _bent(400 * PS, full, 3.0), WAVE_SWING, start, stop)
    fast = calculators.waveform_capacitance(model, _bent(400 * PS, full, 0.3), WAVE_SWING, start, stop)
    assert calculators.waveform_capacitance(model, _bent(400 * PS, full, 1.0), WAVE_SWING, start, stop) / FF == \
        pytest.approx(ramp / FF, rel=1e-9, abs=0)
    assert sign * (slow - ramp) / FF > 0.1
    assert sign * (ramp - fast) / FF > 0.1
    for ceff in (slow, fast):
        assert model.c_near <= ceff <= model.c_near + model.c_far


def test_waveform_capacitance_at_the_ends_of_r_pi():
    crossings = 300 * PS + WAVE_SWING * 200 * PS
    tight = calculators.waveform_capacitance(pi.Pi(10 * FF, 1e-6, 90 * FF), crossings, WAVE_SWING, 0.0, 0.5)
    assert tight / FF == pytest.approx(100.0, rel=1e-6, abs=0)
    open_far = calculators.waveform_capacitance(pi.Pi(10 * FF, 1e12, 90 * FF), crossings, WAVE_SWING, 0.2, 0.8)
    assert open_far / FF == pytest.approx(10.0, rel=1e-6, abs=0)
    no_far = calculators.waveform_capacitance(pi.Pi(10 * FF, 1000.0, 0.0), crossings, WAVE_SWING, 0.0, 0.5)
    assert no_far / FF == pytest.approx(10.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("crossings, swing, start, stop, message", [
    ([1e-10, 2e-10], [0.2, 0.5, 0.8], 0.0, 0.5, "2 crossing times for 3 swing fractions"),
    ([1e-10], [0.5], 0.0, 0.5, "at least two of each"),
    ([1e-10, float("nan"), 3e-10], [0.2, 0.5, 0.8], 0.0, 0.5, "must be finite and in order"),
    ([1e-10, 3e-10, 2e-10], [0.2, 0.5, 0.8], 0.0, 0.5, "must be finite and in order"),
    ([1e-10, 2e-10, 3e-10], [0.2, 0.2, 0.8], 0.0, 0.5, "must rise from above 0"),
    ([1e-10, 2e-10, 3e-10], [0.0, 0.5, 0.8], 0.0, 0.5, "must rise from above 0"),
    ([1e-10, 2e-10, 3e-10], [0.2, 0.5, 0.8], 0.0, 0.6, "from 0.0 to 0.6 of the swing needs two of"),
    ([1e-10, 2e-10, 3e-10], [0.2, 0.5, 0.8], 0.5, 0.2, "from 0.5 to 0.2 of the swing"),
    ([1e-10, 2e-10, 3e-10], [0.2, 0.5, 0.8], 0.5, 0.5, "from 0.5 to 0.5 of the swing"),
])
def test_bad_waveform_fails(crossings, swing, start, stop, message):
    with pytest.raises(calculators.CalculatorError, match=message):
        calculators.waveform_capacitance(pi.Pi(10 * FF, 1000.0, 90 * FF), crossings, swing, start, stop)


@pytest.mark.parametrize("c_near, c_far", [(100 * FF, 20 * FF), (5 * FF, 100 * FF)], ids=["near_larger", "far_larger"])
@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ceff_lies_between_near_and_total(records, c_near, c_far, cell, edge):
    timing = calculators.pin("ceff", _pi_net(c_near, 800.0, c_far), records[cell], SLEW, edge)
    assert timing.converged and timing.note is None
    for ceff in (timing.ceff, timing.ceff_slew):
        assert c_near <= ceff <= c_near + c_far
    # the slew span starts later on the ramp, so more of C_far has joined by then
    assert timing.ceff < timing.ceff_slew


@pytest.mark.parametrize("c_near, c_far", [(100 * FF, 20 * FF), (5 * FF, 100 * FF)], ids=["near_larger", "far_larger"])
def test_ceff_update_just_outside_the_bracket_stays_inside(c_near, c_far):
    above, count, converged = calculators.effective(c_near, c_far, lambda c: (c_near + c_far) * (1 + 1e-9))
    assert converged and count == 1 and above == c_near + c_far

    below, count, converged = calculators.effective(c_near, c_far, lambda c: c_near * (1 - 1e-9))
    assert converged and c_near <= below <= c_near * (1 + 2 * calculators.TOLERANCE) + c_far * 1e-9
    trials = []

    def recorded(c):
        trials.append(c)
        return c_near * (1 - 1e-9)

    calculators.effective(c_near, c_far, recorded)
    assert all(c_near <= c <= c_near + c_far for c in trials)


def test_ceff_iteration_limit():
    # bisection from the top of the bracket to its bottom takes a known count of trials
    def match(c):
        return 1e-9 * FF

    _, needed, converged = calculators.effective(10 * FF, 100 * FF, match)
    assert converged and 3 < needed < calculators.LIMIT
    assert calculators.effective(10 * FF, 100 * FF, match, limit=needed)[2]
    assert not calculators.effective(10 * FF, 100 * FF, match, limit=needed - 1)[2]
    with pytest.raises(calculators.CalculatorError, match="Ceff update from 110 fF is nan"):
        calculators.effective(10 * FF, 100 * FF, lambda c: float("nan"))


def test_ceff_that_does_not_converge_gives_no_figures(records, monkeypatch):
    # the shielded match settles on the second trial, so a limit of one stops on the count
    monkeypatch.setattr(calculators, "LIMIT", 1)
    timing = calculators.pin("ceff", _read("lines/line_metal1_2000um"), records["sg13g2_inv_2"], SLEW, "rise")
    assert not timing.converged and timing.delay is None and timing.slew is None
    assert timing.note == "Ceff of the delay and slew not converged after 1 iterations"


@pytest.mark.parametrize("calculator", calculators.NAMES)
@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_pin_delay_rises_with_the_far_capacitance_of_a_pi(records, calculator, cell):
    delays = [calculators.pin(calculator, _pi_net(10 * FF, 800.0, c * FF), records[cell], SLEW, "rise").delay / PS
              for c in (5, 20, 60, 150)]
    assert all(a < b for a, b in zip(delays, delays[1:])), delays


@pytest.mark.parametrize("calculator", calculators.NAMES)
@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_pin_delay_falls_as_r_pi_shields_the_far_capacitance(records, calculator, cell):
    # The far capacitance stays, so the lumped figure stays. The pin sees less of it through a larger
    # R_pi, and its delay falls towards that of C_near alone.
    delays = [calculators.pin(calculator, _pi_net(10 * FF, r, 100 * FF), records[cell], SLEW, "rise").delay / PS
              for r in (30.0, 300.0, 3000.0, 30000.0)]
    if calculator == "lumped":
        assert delays == [delays[0]] * 4
        return
    near = calculators.pin("lumped", _pi_net(10 * FF, 1.0, 1e-6 * FF), records[cell], SLEW, "rise").delay / PS
    lumped = calculators.pin("lumped", _pi_net(10 * FF, 1.0, 100 * FF), records[cell], SLEW, "rise").delay / PS
    assert lumped > delays[0] and all(a > b for a, b in zip(delays, delays[1:])) and delays[-1] > near, delays


# listed in signoff/pending as todo:dcalc/pin-monotonic
NOT_MONOTONIC = {("line_metal1_2000um", "ladder"), ("ladder_via_metal1_metal5_2000um", "pi"),
                 ("ladder_via_metal1_metal5_2000um", "ladder")}


def _sink_sweep_cases():
    for net in SAMPLE_NETS:
        for calculator in calculators.NAMES:
            marks = [pytest.mark.xfail(strict=True, reason="the reduction keeps moments, not the response")] \
                if (net.split("/")[1], calculator) in NOT_MONOTONIC else []
            yield pytest.param(calculator, net, marks=marks, id=f"{net.split('/')[1]}-{calculator}")


@pytest.mark.parametrize("calculator, net", list(_sink_sweep_cases()))
def test_pin_delay_rises_with_the_sink_pins_of_the_sample_nets(records, calculator, net):
    # A linear solve of the whole tree behind a resistive driver gives a rising pin delay on these nets.
    # The pi and the ladder keep moments, not the response, and their pin delay falls by up to 0.6% on
    # line_metal1_2000um (ladder) and ladder_via_metal1_metal5_2000um (pi and ladder), so those cases
    # are expected to fail.
    tree = _read(net)
    for cell in ("sg13g2_inv_2", "sg13g2_buf_8"):
        for edge in ("rise", "fall"):
            delays = [calculators.pin(calculator, _with_pins(tree, c * FF), records[cell], SLEW, edge).delay / PS
                      for c in (2, 7, 20, 60, 150)]
            assert all(a < b for a, b in zip(delays, delays[1:])), (cell, edge, delays)


@pytest.mark.parametrize("calculator", calculators.NAMES)
def test_rise_and_fall_are_kept_apart(records, calculator):
    # input falling raises the pin through the two pull-ups in series, so that edge is the slower
    tree = _read("lines/line_metal1_2000um")
    record, arc = records["sg13g2_nor2_2"], "sg13g2_nor2_2/A_B0"
    rising = calculators.pin(calculator, tree, record, SLEW, "rise", arc)
    falling = calculators.pin(calculator, tree, record, SLEW, "fall", arc)
    assert falling.delay / PS > 1.5 * rising.delay / PS
    assert falling.slew / PS > 1.5 * rising.slew / PS


@pytest.mark.parametrize("calculator", calculators.NAMES)
@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_net_without_near_capacitance_works(records, calculator, cell):
    tree = _one_section()
    assert pi.of_tree(tree).c_near == 0.0
    timing = calculators.pin(calculator, tree, records[cell], SLEW, "fall")
    assert timing.converged and 0 < timing.delay / PS < 1000 and 0 < timing.slew / PS < 2000
    if calculator == "ladder":
        assert "ladder falls back to the pi" in timing.note
    if calculator == "ceff":
        assert 0.0 <= timing.ceff <= 137.568 * FF


@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_ladder_and_pi_integrate_a_net_of_their_own_shape(records, cell):
    # a net that is a two-section ladder, or a pi, is its own reduction
    c1, r1, c2, r2, c3 = 4 * FF, 300.0, 30 * FF, 600.0, 60 * FF
    two = Tree("two", "ladders", _driver(), [Segment("0", "1", r1, "Metal1"), Segment("1", "2", r2, "Metal1")],
               {"0": c1, "1": c2, "2": c3})
    stage = records[cell]["arcs"][f"{cell}/A"]["edges"]["fall"]["stage"]
    tau = SLEW / calculators.SLEW_SPAN
    for calculator, net, tail in (("ladder", two, (c1, [r1, r2], [c2, c3])),
                                  ("pi", _pi_net(c1, r1, c2), (c1, [r1], [c2]))):
        timing = calculators.pin(calculator, net, records[cell], SLEW, "rise" if cell == "sg13g2_inv_2" else "fall")
        assert timing.note is None
        delay, slew, _ = evaluate(stage, tau, tail[0], r_load=tail[1], c_load=tail[2])
        assert timing.delay / PS == pytest.approx(delay[0] / PS, rel=1e-6, abs=0)
        assert timing.slew / PS == pytest.approx(slew[0] / PS, rel=1e-6, abs=0)


def test_ladder_and_pi_agree_where_the_ladder_falls_back(records):
    tree = _one_section()
    for edge in ("rise", "fall"):
        fallback = calculators.pin("ladder", tree, records["sg13g2_inv_2"], SLEW, edge)
        model = calculators.pin("pi", tree, records["sg13g2_inv_2"], SLEW, edge)
        assert (fallback.delay, fallback.slew) == (model.delay, model.slew)


@pytest.mark.parametrize("args, message", [
    (("elmore", "rise", SLEW, None), "no calculator elmore; the calculators are lumped, ceff, pi, ladder"),
    (("ladder", "up", SLEW, None), "input edge up is neither rise nor fall"),
    (("ladder", "rise", 0.0, None), "input slew 0.0 s must be positive and finite"),
    (("ladder", "rise", float("nan"), None), "input slew nan s must be positive and finite"),
    (("ladder", "rise", SLEW, "sg13g2_nor2_2/C_A0"), "sg13g2_nor2_2 has no arc sg13g2_nor2_2/C_A0; its arcs are"),
    (("ladder", "rise", SLEW, None), "sg13g2_nor2_2 has the arcs sg13g2_nor2_2/A_B0, sg13g2_nor2_2/B_A0; name one"),
])
def test_bad_calculator_input_fails(records, args, message):
    calculator, edge, slew, arc = args
    with pytest.raises(calculators.CalculatorError, match="^" + message.replace("(", r"\(")):
        calculators.pin(calculator, _read("lines/line_metal1_2000um"), records["sg13g2_nor2_2"], slew, edge, arc)


# ZIRC DCALC
LINE = NETS / "lines" / "line_metal1_2000um.spef"


def _dcalc(*extra, spef_path=LINE, driver="sg13g2_buf_8"):
    from zirc import cli
    return cli.main(["dcalc", str(spef_path), "--driver", driver, "--corner", CORNER, "--slew", "0.0966", *extra])


@pytest.mark.parametrize("calculator", calculators.NAMES)
def test_dcalc_prints_each_input_edge(records, calculator, capsys):
    assert _dcalc("--calculator", calculator) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("  sink ")]
    assert len(lines) == 2
    tree = _read("lines/line_metal1_2000um")
    for line, edge in zip(lines, ("rise", "fall")):
        timing = calculators.pin(calculator, tree, records["sg13g2_buf_8"], SLEW, edge)
        head = f"line_metal1_2000um sg13g2_buf_8/A input {edge} (pin {edge}) {calculator}: "
        assert line.startswith(head + f"delay {timing.delay / PS:.2f} ps, slew {timing.slew / PS:.2f} ps")
        assert ("Ceff" in line) == (calculator == "ceff")
        if calculator == "ceff":
            assert f"Ceff {timing.ceff / FF:.2f} fF, slew Ceff {timing.ceff_slew / FF:.2f} fF" in line


def test_dcalc_takes_one_edge_and_the_named_arc(capsys):
    assert _dcalc("--calculator", "pi", "--edge", "fall", "--arc", "sg13g2_nor2_2/B_A0", driver="sg13g2_nor2_2") == 0
    [line] = capsys.readouterr().out.splitlines()
    assert line.startswith("line_metal1_2000um sg13g2_nor2_2/B_A0 input fall (pin rise) pi: delay ")


def test_dcalc_prints_the_ladder_fall_back(tmp_path, capsys):
    path = spef.write(_one_section(), tmp_path / "rc.spef")
    assert _dcalc("--calculator", "ladder", "--edge", "rise", spef_path=path) == 0
    [line] = capsys.readouterr().out.splitlines()
    assert "ladder: delay " in line and line.endswith("(ladder falls back to the pi: rc: the moments are those of "
                                                      "a single section (y3^2 - y2 y4 is 0 of y3^2), whose pi holds them)")


def test_dcalc_without_convergence_fails_and_gives_no_figures(monkeypatch, capsys):
    monkeypatch.setattr(calculators, "LIMIT", 1)
    assert _dcalc("--calculator", "ceff", "--edge", "rise") == 1
    [line] = capsys.readouterr().out.splitlines()
    assert "ceff: not converged, Ceff " in line and " ps" not in line and "after 1 iterations" in line


def test_dcalc_refuses_an_unknown_calculator(capsys):
    with pytest.raises(SystemExit) as stop:
        _dcalc("--calculator", "elmore")
    assert stop.value.code == 2
    assert "'elmore' is no calculator, which is one of lumped, ceff, pi, ladder" in capsys.readouterr().err


@pytest.mark.parametrize("extra, kwargs, message", [
    ((), {"driver": "sg13g2_nor2_2"}, "sg13g2_nor2_2 has the arcs sg13g2_nor2_2/A_B0, sg13g2_nor2_2/B_A0; name one"),
    (("--arc", "sg13g2_inv_2/B"), {"driver": "sg13g2_inv_2"}, "sg13g2_inv_2 has no arc sg13g2_inv_2/B"),
    ((), {"driver": "sg13g2_nand2_1"}, "sg13g2_nand2_1 is not characterised"),
    ((), {"spef_path": NETS / "lines" / "line_metal1_2000um.reduced.spef"}, "is a reduced net, not a detailed one"),
    ((), {"spef_path": CASES.parent / "spef" / "garbled.spef"}, "garbled.spef line 16: 'one' is not a number"),
    ((), {"spef_path": CASES / "missing.spef"}, "missing.spef: no such SPEF file"),
])
def test_dcalc_refuses_bad_input(extra, kwargs, message, capsys):
    assert _dcalc("--calculator", "ladder", *extra, **kwargs) == 2
    assert message in " ".join(capsys.readouterr().err.split())


def test_dcalc_help_names_the_cells_corners_and_calculators(capsys):
    from zirc import cli, kit
    with pytest.raises(SystemExit) as stop:
        cli.main(["dcalc", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for name in [*cli.CHARACTERISED_CELLS, *(corner.name for corner in kit.corners()), *calculators.NAMES]:
        assert name in text


# CHARGED SINKS
SHORT = NETS / "lines" / "line_metal2_50um.spef"


@pytest.mark.parametrize("calculator", ["ladder", "pi"])
def test_dcalc_with_charged_sinks_gives_the_bench_figures(records, calculator, capsys):
    from zirc import kit
    from zirc.dcalc import bench, sample
    assert _dcalc("--calculator", calculator, "--sinks", "charged", spef_path=SHORT, driver="sg13g2_inv_2") == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("  sink ")]
    [tree] = spef.read(SHORT)
    corner = kit.corner(CORNER)
    sinks = sample.sink_records(tree, corner)
    for line, edge in zip(lines, ("rise", "fall")):
        timing, taken, count = bench.charged_pin(calculator, tree, records["sg13g2_inv_2"], sinks, corner, SLEW, edge,
                                                 "sg13g2_inv_2/A")
        assert line.endswith(f"delay {timing.delay / PS:.2f} ps, slew {timing.slew / PS:.2f} ps, "
                             f"sinks charged at {taken / PS:.2f} ps after {count} passes")
        # the sink's Miller charge comes late in the pin's edge, where its whole-swing pin holds it evenly
        plain = calculators.pin(calculator, tree, records["sg13g2_inv_2"], SLEW, edge)
        assert timing.delay / PS < plain.delay / PS - 1.0


def test_dcalc_with_charged_sinks_refuses_the_lumped_calculators(capsys):
    assert _dcalc("--calculator", "ceff", "--sinks", "charged", spef_path=SHORT, driver="sg13g2_inv_2") == 2
    assert "the ceff calculator takes no charged sinks; ladder and pi do" in capsys.readouterr().err


def test_charged_sinks_whose_slew_keeps_moving_fail(records, monkeypatch):
    from zirc import kit
    from zirc.dcalc import bench, sample
    [tree] = spef.read(SHORT)
    corner = kit.corner(CORNER)
    real = calculators.pin
    growth = iter([1.0, 1.2, 1.2 * 1.2])

    def moving(*args, **named):
        timing = real(*args, **named)
        return dataclasses.replace(timing, slew=40 * PS * next(growth))

    monkeypatch.setattr(calculators, "pin", moving)
    with pytest.raises(calculators.CalculatorError, match=r"line_metal2_50um: the pin slew did not settle within 5% "
                                                          r"in 3 passes \(40.00, 48.00, 57.60 ps\)"):
        bench.charged_pin("ladder", tree, records["sg13g2_inv_2"], sample.sink_records(tree, corner), corner, SLEW,
                          "rise", "sg13g2_inv_2/A")


def test_charged_sinks_without_their_pin_levels_fail(records, monkeypatch, capsys):
    from zirc.flow import characterize
    real = characterize.load

    def bare(corner_name, cell):
        record = real(corner_name, cell)
        record.pop("pin_levels")
        return record

    monkeypatch.setattr(characterize, "load", bare)
    assert _dcalc("--calculator", "ladder", "--sinks", "charged", spef_path=SHORT, driver="sg13g2_inv_2") == 2
    assert "model record of sg13g2_inv_2 has no pin_levels" in " ".join(capsys.readouterr().err.split())


TREE = NETS / "trees" / "tree_unbalanced_8.spef"


def test_dcalc_prints_every_sink_under_the_ladder(records, capsys):
    from zirc.dcalc import sinks
    assert _dcalc("--calculator", "ladder", "--edge", "fall", spef_path=TREE) == 0
    lines = capsys.readouterr().out.splitlines()
    [tree] = spef.read(TREE)
    timed = sinks.at_sinks(tree, records["sg13g2_buf_8"], SLEW, "fall")
    assert len(lines) == 1 + len(tree.sinks) == 9
    for line, sink in zip(lines[1:], timed):
        assert line == (f"  sink {sink.instance}/{sink.pin}: delay {sink.delay / PS:.2f} ps, slew "
                        f"{sink.slew / PS:.2f} ps, D2M delay {sink.d2m / PS:.2f} ps, PERI slew {sink.peri / PS:.2f} ps")
    # a sink further out is later
    delays = {sink.instance: sink.delay for sink in timed}
    assert max(delays.values()) / PS > float(lines[0].split("delay ")[1].split(" ps")[0])


def test_dcalc_prints_no_sink_under_the_other_calculators(capsys):
    assert _dcalc("--calculator", "pi", "--edge", "fall", spef_path=TREE) == 0
    assert [line for line in capsys.readouterr().out.splitlines() if "sink" in line] == []


def test_dcalc_with_charged_sinks_prints_the_benchs_sink_figures(records, capsys):
    from zirc import kit
    from zirc.dcalc import bench, sample, sinks
    assert _dcalc("--calculator", "ladder", "--sinks", "charged", "--edge", "rise", spef_path=SHORT,
                  driver="sg13g2_inv_2") == 0
    lines = capsys.readouterr().out.splitlines()
    [tree] = spef.read(SHORT)
    corner = kit.corner(CORNER)
    records_ = sample.sink_records(tree, corner)
    record = records["sg13g2_inv_2"]
    _, settled, _ = bench.charged_pin("ladder", tree, record, records_, corner, SLEW, "rise", "sg13g2_inv_2/A")
    charged, charge = sample.charged_tree(tree, records_, corner, "fall", settled)
    whole = sample.with_pins(tree, corner, "fall")[0]
    [sink] = sinks.at_own_slews(charged, record, SLEW, "rise", "sg13g2_inv_2/A", charge, whole, records_, corner,
                                settled)
    assert lines[1].startswith(f"  sink s1/A: delay {sink.delay / PS:.2f} ps, slew {sink.slew / PS:.2f} ps")
