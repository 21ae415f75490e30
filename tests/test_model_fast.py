import dataclasses

import numpy as np
import pytest

from zirc.devices.alpha import AlphaParams
from zirc.model import kernel
from zirc.model.inverter import SWITCHING, Device, Stage, evaluate

FF = 1e-15
PS = 1e-12
NMOS = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0)
PMOS = AlphaParams(vt0=0.4, alpha=1.3, b=5e-5, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0, polarity=-1)


@pytest.fixture
def stage():
    return Stage(Device(NMOS, 1e-6, 2), Device(PMOS, 1e-6, 2), vdd=1.2, c_m=2 * FF)


def test_delay_and_slew_rise_with_load(stage):
    delay, slew, _ = evaluate(stage, 50 * PS, np.array([1, 10, 100, 1000]) * FF)
    assert np.all(np.diff(delay) > 0)
    assert np.all(np.diff(slew) > 0)


def test_double_drive_halves_large_load_delay(stage):
    # fast input into 1 pF, so nearly all of the delay is the discharge itself
    single, single_slew, _ = evaluate(stage, 10 * PS, 1000 * FF, drive=1.0)
    double, double_slew, _ = evaluate(stage, 10 * PS, 1000 * FF, drive=2.0)
    assert double[0] < single[0]
    assert double[0] / single[0] == pytest.approx(0.5, abs=0.015)
    assert double_slew[0] / single_slew[0] == pytest.approx(0.5, abs=0.015)


def test_miller_charge(stage):
    # A step input moves C_M by VDD and the output half swing moves it by VDD / 2, so
    # C_M should cost what 3 C_M of plain load costs, not the C_M that a fixed load would.
    coupled, _, _ = evaluate(stage, 1 * PS, 10 * FF)
    bare = dataclasses.replace(stage, c_m=0.0)
    uncoupled, _, _ = evaluate(bare, 1 * PS, 10 * FF)
    equivalent, _, _ = evaluate(bare, 1 * PS, 16 * FF)
    assert uncoupled[0] < coupled[0]
    assert coupled[0] == pytest.approx(equivalent[0], rel=0.05, abs=0)


def test_output_held_above_mid_rail_raises(stage):
    # a depletion pull-up that stays on with the input at VDD and outdrives the pull-down
    held = dataclasses.replace(stage, switching=Device(NMOS, 1e-6, 1),
                               opposing=Device(dataclasses.replace(PMOS, vt0=-0.5), 1e-6, 4))
    with pytest.raises(RuntimeError, match="did not settle"):
        evaluate(held, 50 * PS, 10 * FF)


# STACKS
def test_stack_below_slows_the_pin(stage):
    # the same pin device over a fully-on device of equal width: its source rises, so it is slower
    stacked = dataclasses.replace(stage, below=Device(NMOS, 1e-6, 2), c_s=1 * FF)
    single, _, _ = evaluate(stage, 50 * PS, 100 * FF)
    over, _, _ = evaluate(stacked, 50 * PS, 100 * FF)
    assert over[0] > 1.2 * single[0]


def test_precharged_node_above_costs_charge(stage):
    # a node between the pin and the output that starts high must be emptied first
    empty = dataclasses.replace(stage, above=Device(NMOS, 1e-6, 2), c_d=3 * FF, d0=0.0)
    full = dataclasses.replace(empty, d0=1.0)
    first, _, _ = evaluate(empty, 20 * PS, 5 * FF)
    second, _, _ = evaluate(full, 20 * PS, 5 * FF)
    assert second[0] > first[0]


@pytest.mark.parametrize("fine", [False, True])
def test_output_waits_for_the_inner_node_above(stage, fine):
    # the device at the output conducts from the inner node, so charge left there holds the output up
    chain = dataclasses.replace(stage, above=Device(NMOS, 1e-6, 2), top=Device(NMOS, 1e-6, 2),
                                c_d=1.5 * FF, d0=1.0, di0=1.0)
    delays = [evaluate(dataclasses.replace(chain, c_di=c * FF), 20 * PS, 1 * FF, fine=fine)[0][0]
              for c in (0.01, 1.0, 2.0)]
    assert delays[0] < delays[1] < delays[2]


def test_inner_node_below_follows_its_rail(stage):
    # an inner node below the pin rises under the stack current and settles back to the rail
    chain = dataclasses.replace(stage, below=Device(NMOS, 1e-6, 2), foot=Device(NMOS, 1e-6, 2),
                                c_s=1 * FF, c_si=1 * FF)
    alone = dataclasses.replace(stage, below=Device(NMOS, 1e-6, 2), c_s=1 * FF)
    assert evaluate(chain, 50 * PS, 100 * FF)[0][0] > evaluate(alone, 50 * PS, 100 * FF)[0][0]
    assert kernel.static_current(*chain.vectors(1.0, 1.0)[:SWITCHING], 1.2, 1.2, 0.6) < \
        kernel.static_current(*alone.vectors(1.0, 1.0)[:SWITCHING], 1.2, 1.2, 0.6)


def test_zero_strength_stack_leaves_the_pin_alone(stage):
    # a stack part of zero strength is no device to the kernel, so the output must not change
    empty = Device(dataclasses.replace(NMOS, b=0.0), 1e-6, 2)
    beside = dataclasses.replace(stage, below=empty, c_s=1 * FF)
    for fine in (False, True):
        alone = evaluate(stage, 60 * PS, 20 * FF, fine=fine)
        assert np.allclose(alone, evaluate(beside, 60 * PS, 20 * FF, fine=fine), rtol=1e-12)


def test_prepare_compiles_what_evaluate_calls(stage):
    # workers forked after prepare must not compile the kernels again, each on its own
    from zirc.model import kernel
    kernel.prepare()
    names = ("integrate", "static_gates", "static_current")
    built = {name: len(getattr(kernel, name).signatures) for name in names}
    curved = dataclasses.replace(stage, curve_x=np.linspace(0.1, 1.1, 30), curve_g=np.linspace(0.7, 0.5, 30),
                                 below=Device(NMOS, 1e-6, 2), c_s=1 * FF)
    chained = dataclasses.replace(curved, foot=Device(NMOS, 1e-6, 2), c_si=1 * FF)
    for case in (stage, curved, chained):
        for fine in (False, True):
            evaluate(case, np.array([20.0, 200.0]) * PS, np.array([5.0, 50.0]) * FF, fine=fine)
    assert {name: len(getattr(kernel, name).signatures) for name in names} == built


# INPUT INJECTION
@pytest.mark.parametrize("fine", [False, True])
def test_injection_into_the_source_node_slows_the_pin(stage, fine):
    # a rising gate that pushes charge into the node below the pin lifts its source, so the pin turns on later
    stacked = dataclasses.replace(stage, below=Device(NMOS, 1e-6, 2), c_s=2 * FF)
    delays = [evaluate(dataclasses.replace(stacked, q_s=q * FF), 40 * PS, 5 * FF, fine=fine)[0][0]
              for q in (-0.5, 0.0, 0.5)]
    assert delays[0] < delays[1] < delays[2]


@pytest.mark.parametrize("fine", [False, True])
def test_injection_into_the_opposing_node_weakens_it(stage, fine):
    # the opposing node counts from its own rail, so a positive figure moves its source away from that rail
    stacked = dataclasses.replace(stage, opposing_below=Device(PMOS, 1e-6, 2), c_os=2 * FF)
    delays = [evaluate(dataclasses.replace(stacked, q_os=q * FF), 300 * PS, 2 * FF, fine=fine)[0][0]
              for q in (-0.5, 0.0, 0.5)]
    assert delays[0] > delays[1] > delays[2]

