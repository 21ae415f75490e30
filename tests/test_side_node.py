import dataclasses

import numpy as np
import pytest

from zirc import kit
from zirc.devices.alpha import AlphaParams
from zirc.flow import characterize, sample
from zirc.flow.jobs import side as side_runs
from zirc.model import integration, kernel, trace
from zirc.model.arcs import arcs
from zirc.model.calibrate import ratio
from zirc.model.inverter import Device, Stage, evaluate
from zirc.spice.pool import run_jobs
from zirc.model.stage import StageError, side_nets, with_side

FF = 1e-15
PS = 1e-12
NMOS = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0)
PMOS = AlphaParams(vt0=0.4, alpha=1.3, b=5e-5, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0, polarity=-1)
TAU = np.array([20.0, 200.0, 2000.0]) * PS
LOAD = np.array([1.0, 20.0, 5.0]) * FF


def plain():
    return Stage(Device(NMOS, 1e-6, 2), Device(PMOS, 1e-6, 2), vdd=1.2, c_m=1 * FF, c_int=1 * FF)


def sided(params=NMOS, start=1.0, c_side=1.5 * FF, opposing=False):
    return dataclasses.replace(plain(), side=Device(params, 0.74e-6), side_opposing=opposing, c_side=c_side,
                               side0=start)


A21OI_B1 = "sg13g2_a21oi_1/B1_A11_A20"
CORNER = "typ_1p20V_25C"


def _arc(name):
    return next(a for a in arcs(name.split("/")[0]) if a.name == name)


# KERNEL
@pytest.mark.parametrize("fine", [False, True])
def test_side_device_held_off_gives_the_figures_without_it(fine):
    off = sided(dataclasses.replace(NMOS, vt0=5.0, smooth=0.0))
    for got, want in zip(evaluate(off, TAU, LOAD, fine=fine), evaluate(plain(), TAU, LOAD, fine=fine)):
        assert got.tolist() == want.tolist()


def test_charged_side_net_slows_a_falling_output():
    # the net starts where the output does and gives its charge up through its device as the output falls
    bare, bare_slew, _ = evaluate(plain(), TAU, LOAD)
    charged, charged_slew, _ = evaluate(sided(start=1.2), TAU, LOAD)
    assert np.all(charged > bare)
    assert np.all(charged_slew > bare_slew)
    assert charged[-1] - bare[-1] > 5 * PS


@pytest.mark.parametrize("opposing", [False, True])
def test_side_current_flows_from_the_higher_end(opposing):
    device = kernel.device_vector(Device(PMOS if opposing else NMOS, 0.74e-6), 1.0)
    for node, out in ((0.9, 0.3), (0.3, 0.9), (1.1, 0.2), (0.2, 1.1)):
        forward = kernel._side(device, 1.2, opposing, node, out)
        assert forward == -kernel._side(device, 1.2, opposing, out, node)
        assert (forward > 0) == (node > out)
    assert kernel._side(device, 1.2, opposing, 0.6, 0.6) == 0.0


def test_side_net_takes_charge_only_once_its_device_turns_on():
    # switching kind: gate at VDD and the body at 0, so it conducts while the lower end is below VDD - VT
    device = kernel.device_vector(Device(dataclasses.replace(NMOS, smooth=0.0), 0.74e-6), 1.0)
    assert kernel._side(device, 1.2, False, 0.85, 0.81) == 0.0
    assert kernel._side(device, 1.2, False, 0.85, 0.79) > 0.0


# RECORDS
def test_stage_record_round_trips_with_its_side_net():
    stage = sided(start=0.7)
    again = Stage.from_dict(stage.as_dict())
    assert again.side == stage.side
    assert (again.c_side, again.side0, again.side_opposing) == (stage.c_side, stage.side0, stage.side_opposing)


def test_stage_record_from_before_the_side_net_loads_without_one():
    data = plain().as_dict()
    for name in ("side", "side_opposing", "c_side", "side0"):
        del data[name]
    stage = Stage.from_dict(data)
    assert stage.side is None and stage.c_side == 0.0
    del data["c_int"]
    with pytest.raises(KeyError, match="lacks c_int"):
        Stage.from_dict(data)


# SIDE NETS OF THE KIT'S CELLS
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_a21oi_b1_with_a1_high_has_net1_behind_xn1(edge):
    [(net, device)] = side_nets(_arc("sg13g2_a21oi_1/B1_A11_A20"), edge)
    assert (net, device.name) == ("net1", "XN1")


@pytest.mark.parametrize("name", ["sg13g2_a21oi_1/B1_A10_A21", "sg13g2_a21oi_1/A1_A21_B10", "sg13g2_nand3_1/A_B1_C1"])
def test_arcs_whose_nets_are_stack_nodes_or_still_have_no_side_net(name):
    assert side_nets(_arc(name), "fall") == []


def _nodes(before=1.03, after=0.0, capacitance=1.5 * FF):
    return {"net1": {"before": before, "after": after, "capacitance": capacitance}, "net2": {"before": 0.0}}


@pytest.mark.parametrize("edge, start, opposing", [("fall", 1.03, False), ("rise", 1.2 - 1.03, True)])
def test_with_side_sets_the_state_and_takes_its_share_out_of_c_int(edge, start, opposing):
    stage = dataclasses.replace(plain(), c_int=2 * FF)
    out = with_side(stage, _arc("sg13g2_a21oi_1/B1_A11_A20"), edge, _nodes())
    assert out.side.w_finger == 0.74e-6 and out.side.params == (stage.opposing if opposing else stage.switching).params
    assert out.side_opposing is opposing
    assert out.side0 == pytest.approx(start, abs=1e-12)
    assert out.c_int / FF == pytest.approx(2 - 1.03 * 1.5 / 1.2, abs=1e-9)
    assert stage.side is None and stage.c_int == 2 * FF


def test_with_side_never_leaves_c_int_below_zero():
    stage = dataclasses.replace(plain(), c_int=1.2 * FF)
    out = with_side(stage, _arc("sg13g2_a21oi_1/B1_A11_A20"), "fall", _nodes(capacitance=1.2001 * FF, before=1.2))
    assert out.c_int == 0.0
    out = with_side(stage, _arc("sg13g2_a21oi_1/B1_A11_A20"), "fall", _nodes(capacitance=1.1999 * FF, before=1.2))
    assert 0.0 < out.c_int / FF < 1e-3


def test_with_side_needs_the_side_net_measured():
    nodes = _nodes()
    del nodes["net1"]["capacitance"]
    with pytest.raises(StageError, match="side net net1 has no measured charge"):
        with_side(plain(), _arc("sg13g2_a21oi_1/B1_A11_A20"), "fall", nodes)


def test_with_side_leaves_a_stage_without_side_net_alone():
    stage = plain()
    assert with_side(stage, _arc("sg13g2_a21oi_1/B1_A10_A21"), "fall", {}) is stage


@pytest.mark.parametrize("edge, input_edge", [("fall", "rise"), ("rise", "fall")])
def test_flow_takes_the_side_net_from_the_stack_run_of_the_input_edge(edge, input_edge):
    corner = kit.corner(CORNER)
    measured = {(CORNER, A21OI_B1, f"stack_{input_edge}"): {"nodes": _nodes()}}
    stage = characterize.side_net_of(corner, _arc(A21OI_B1), edge, plain(), measured)
    assert stage.side is not None and stage.c_side == 1.5 * FF
    with pytest.raises(KeyError):
        characterize.side_net_of(corner, _arc(A21OI_B1), edge, plain(), {})


def test_flow_leaves_chains_and_stages_without_a_side_net_alone():
    corner = kit.corner(CORNER)
    stage = plain()
    measured = {(CORNER, "sg13g2_a21oi_1/B1_A10_A21", "stack_rise"): {"nodes": {}}}
    assert characterize.side_net_of(corner, _arc("sg13g2_a21oi_1/B1_A10_A21"), "fall", stage, measured) is stage
    assert characterize.side_net_of(corner, _arc("sg13g2_mux2_1/A0_A10_S0"), "fall", stage, {}) is stage


# THE FLOW'S RECORD OF SG13G2_A21OI_1
@pytest.fixture(scope="module")
def a21oi():
    try:
        return characterize.load(CORNER, "sg13g2_a21oi_1")
    except FileNotFoundError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_record_carries_net1_as_a_state_in_place_of_c_int(a21oi, edge):
    stage = a21oi["arcs"][A21OI_B1]["edges"][edge]["stage"]
    assert stage.side is not None and stage.side.w_finger == 0.74e-6
    assert stage.side_opposing is (edge == "rise")
    assert 1.0 < stage.c_side / FF < 2.5
    assert stage.c_int / FF == pytest.approx(0.0, abs=1e-6)
    for name, entry in a21oi["arcs"].items():
        if name != A21OI_B1:
            assert entry["edges"][edge]["stage"].side is None, name


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_record_with_its_side_device_held_off_gives_the_figures_without_it(a21oi, edge):
    stage = a21oi["arcs"][A21OI_B1]["edges"][edge]["stage"]
    off = dataclasses.replace(stage.side, params=dataclasses.replace(stage.side.params, vt0=5.0, smooth=0.0))
    slews, loads = characterize.grid("sg13g2_a21oi_1")
    tau, load = (m.ravel() for m in np.meshgrid(slews[::3] / 0.6, loads[::3], indexing="ij"))
    for fine in (False, True):
        held = evaluate(dataclasses.replace(stage, side=off), tau, load, fine=fine)
        bare = evaluate(dataclasses.replace(stage, side=None), tau, load, fine=fine)
        for got, want in zip(held, bare):
            assert got.tolist() == want.tolist()


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_integration_check_holds_with_the_side_state(a21oi, edge):
    stage = a21oi["arcs"][A21OI_B1]["edges"][edge]["stage"]
    worst = integration.check(f"{A21OI_B1}/{edge}", stage, characterize.points_of("sg13g2_a21oi_1", sample.CI_SAMPLE))
    assert 0.0 <= worst < integration.LIMIT


# AGAINST NGSPICE
@pytest.fixture(scope="module")
def fast_point(a21oi):
    """ngspice and the model at 18.6 ps into 1 fF, where net1 holds a quarter of the charge at Y, per edge."""
    arc, corner = _arc(A21OI_B1), kit.corner(CORNER)
    slews, loads = characterize.grid(arc.cell)
    slew, load = slews[0], loads[0]
    tau, vdd = slew / 0.6, corner.vdd
    step, stop = max(0.05 * PS, tau / 3000), 1.3 * tau + 400 * PS
    jobs = [side_runs.side_job(arc, corner, edge, slew, load, "net1", "XN1", step, stop)
            for edge in ("fall", "rise")]
    out = {}
    for edge, [spice] in zip(("fall", "rise"), run_jobs(jobs, 2)):
        stage = a21oi["arcs"][A21OI_B1]["edges"][edge]["stage"]
        time = np.asarray(spice["time"])
        output, side = np.asarray(spice["out"]), np.asarray(spice["net1"])
        rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        ends = (side[0], side[-1])
        delay, slew_out, _ = evaluate(stage, np.array([tau]), np.array([load]))
        t, y, z = trace.side_state_waves(stage, tau, load, float(time[-1]))
        if edge == "rise":
            y, z = vdd - y, vdd - z
        out[edge] = {"Y": (side_runs.figures(time, output, tau, *rail)[:2], (delay[0], slew_out[0])),
                     "net1": (side_runs.figures(time, side, tau, *ends)[:2], side_runs.figures(t, z, tau, *ends)[:2]),
                     "traced": side_runs.figures(t, y, tau, *rail)[:2], "ends": ends}
    return out


RISING_NET1 = pytest.mark.xfail(strict=True, reason="listed in signoff/pending as todo:model/side-net-rise: the "
                                                  "model's net1 rises to 0.80 V against ngspice's 0.76 V, 20-80% "
                                                  "ratio 1.65")


@pytest.mark.parametrize("edge, node", [("fall", "Y"), ("fall", "net1"), ("rise", "Y"),
                                        pytest.param("rise", "net1", marks=RISING_NET1)])
def test_side_net_and_output_follow_ngspice(fast_point, edge, node):
    # net1 against its own swing in ngspice, which falls from 1.03 V or rises to 0.76 V by the end of the run
    spice, model = fast_point[edge][node]
    assert abs(fast_point[edge]["ends"][1] - fast_point[edge]["ends"][0]) > 0.5
    for figure, got, want in zip(("delay", "20-80"), model, spice):
        assert ratio(got, want) <= 1.0, (figure, got / PS, want / PS)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_side_state_trace_of_the_output_matches_the_kernel(fast_point, edge):
    _, kernel_figures = fast_point[edge]["Y"]
    assert np.abs(np.subtract(fast_point[edge]["traced"], kernel_figures)).max() / PS < 0.5
