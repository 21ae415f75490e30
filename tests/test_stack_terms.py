import numpy as np
import pytest

from test_model import EPSILON_0, MODEL_CARDS, overlap, oxide
from zirc import kit
from zirc.cells.netlist import read_cell
from zirc.devices import fit
from zirc.flow.jobs import stack
from zirc.flow.jobs.charge import coupling_job
from zirc.flow.jobs.levels import levels_job
from zirc.model.arcs import arcs
from zirc.model.stage import MOVES, build, stack_nodes
from zirc.spice.pool import run_jobs

CORNER = "typ_1p20V_25C"
NAND = "sg13g2_nand3_1"
FF = 1e-15


def arc_of(cell, pin):
    return next(a for a in arcs(cell) if a.pin == pin)


def run(jobs, tmp_path):
    return [result[0] for result in run_jobs(jobs, workers=2, cache_path=tmp_path / "runs.sqlite")]


def levels_of(arc, rising, tmp_path):
    [levels] = run([levels_job(arc, kit.corner(CORNER), rising)], tmp_path)
    return levels["nodes"]


def plan_of(plans, net):
    return next(p for p in plans if p["net"] == net)


def node_job(arc, plan, swing=None, extra=""):
    return stack.node_job(arc, kit.corner(CORNER), plan["net"], set(plan["inside"]), plan["bottom"],
                          swing or plan["swing"], plan["vin"], plan["vout"], plan["holds"], extra=extra)


# NODE CHARGE
def test_node_capacitance_against_added_capacitor(tmp_path):
    # net2 on A rising is a state beside net3, which is held
    arc = arc_of(NAND, "A")
    levels = levels_of(arc, True, tmp_path)
    plan = plan_of(stack.node_plan(arc, kit.corner(CORNER), True, levels), "net2")
    assert plan["inside"] == ["net2"] and plan["bottom"] is None and list(plan["holds"]) == ["net3"]
    bare, loaded = run([node_job(arc, plan), node_job(arc, plan, extra="CADD n_net2 0 2f")], tmp_path)
    assert 0.9 < (loaded["capacitance"] - bare["capacitance"]) / (2 * FF) < 1.1
    assert 1.5 * FF < bare["capacitance"] < 5 * FF


def test_switching_inner_nets_are_states(tmp_path):
    arc = arc_of(NAND, "C")
    levels = levels_of(arc, True, tmp_path)
    plans = stack.node_plan(arc, kit.corner(CORNER), True, levels)
    assert [(p["net"], p["name"], p["bottom"]) for p in plans] == [("net3", "d", None), ("net2", "di", "Y")]
    assert plan_of(plans, "net2")["swing"] == (levels["net2"]["before"], levels["net2"]["after"])


def test_node_capacitance_counts_its_stack(tmp_path):
    # 2 fF on net3, which moves about 0.43 V per volt of net2, must show up in net2's charge. The switching
    # side keeps net3 as a state, so the plan is the collapsed one that the opposing side takes.
    arc = arc_of(NAND, "A")
    levels = levels_of(arc, True, tmp_path)
    plan = {**plan_of(stack.node_plan(arc, kit.corner(CORNER), True, levels), "net2"),
            "inside": ["net2", "net3"], "bottom": "VSS", "holds": {}}
    bare, loaded = run([node_job(arc, plan), node_job(arc, plan, extra="CADD n_net3 0 2f")], tmp_path)
    follows = levels["net3"]["held_end"] / levels["net2"]["held_end"]
    assert 0.9 < (loaded["capacitance"] - bare["capacitance"]) / (2 * FF * follows) < 1.1


def test_node_capacitance_either_direction(tmp_path):
    arc = arc_of(NAND, "C")
    levels = levels_of(arc, True, tmp_path)
    plan = plan_of(stack.node_plan(arc, kit.corner(CORNER), True, levels), "net3")
    v0, v1 = plan["swing"]
    assert v0 > v1
    down, up = run([node_job(arc, plan), node_job(arc, plan, swing=(v1, v0))], tmp_path)
    assert down["capacitance"] == pytest.approx(up["capacitance"], rel=0.02, abs=0)
    assert down["charge"] * up["charge"] < 0


# INJECTION
@pytest.mark.parametrize("rising", [True, False])
def test_injection_against_added_capacitor(tmp_path, rising):
    arc = arc_of(NAND, "A")
    corner = kit.corner(CORNER)
    levels = levels_of(arc, rising, tmp_path)
    before = {n: v["before"] for n, v in levels.items()}
    output = corner.vdd if rising else 0.0
    bare, loaded = run([stack.injection_job(arc, corner, rising, before, output),
                        stack.injection_job(arc, corner, rising, before, output, extra="CADD in n_net2 1f")],
                       tmp_path)
    added = loaded["nodes"]["net2"]["injection"] - bare["nodes"]["net2"]["injection"]
    assert 0.9 < added / FF < 1.1
    # the pin's gate-source charge pushes into net2 on a rising input and pulls out on a falling one
    assert bare["nodes"]["net2"]["injection"] > 0.2 * FF
    assert bare["nodes"]["net2"]["charge"] * (1 if rising else -1) > 0
    assert abs(bare["nodes"]["net3"]["injection"]) < 0.01 * FF


# COUPLING
def test_coupling_against_added_capacitor(tmp_path):
    arc = arc_of(NAND, "C")
    corner = kit.corner(CORNER)
    start = {n: v["held_start"] for n, v in levels_of(arc, False, tmp_path).items()}
    bare, loaded = run([stack.stack_coupling_job(arc, corner, False, start),
                        stack.stack_coupling_job(arc, corner, False, start, extra="CADD in out 1f")], tmp_path)
    assert 0.9 < (loaded["c_m"] - bare["c_m"]) / FF < 1.1


@pytest.mark.parametrize("rising", [True, False])
def test_coupling_against_overlap(tmp_path, rising):
    # C's nMOS drains onto net3, so only its pMOS couples to the output
    arc = arc_of(NAND, "C")
    corner = kit.corner(CORNER)
    hand = 0.0
    for device in read_cell(NAND).devices:
        if device.gate == "C" and "Y" in (device.drain, device.source):
            length, thickness = overlap(MODEL_CARDS[device.model])
            _, permittivity = oxide(MODEL_CARDS[device.model])
            hand += permittivity * EPSILON_0 / thickness * length * device.w
    start = {n: v["held_start"] for n, v in levels_of(arc, rising, tmp_path).items()}
    [coupling] = run([stack.stack_coupling_job(arc, corner, rising, start)], tmp_path)
    assert 0.8 < coupling["c_m"] / hand < 1.6, (coupling["c_m"], hand)


def test_inverter_coupling_unchanged(tmp_path):
    # no internal nets, so holding them must leave C_M where the output-only hold put it
    arc = arcs("sg13g2_inv_2")[0]
    cases = [(corner, rising) for corner in kit.corners() for rising in (True, False)]
    jobs = []
    for corner, rising in cases:
        jobs += [coupling_job(arc, corner, rising), stack.stack_coupling_job(arc, corner, rising, {})]
    results = run(jobs, tmp_path)
    for (corner, rising), old, new in zip(cases, results[::2], results[1::2]):
        assert new["c_m"] == pytest.approx(abs(old["charge"]) / corner.vdd, rel=0.02, abs=0), (corner.name, rising)


# PLAN AND LIMITS
def nand_levels(net2, net3):
    return {"net2": {"before": 0.0, "after": net2, "held_start": 0.0, "held_end": 0.25},
            "net3": {"before": 0.0, "after": net3, "held_start": 0.0, "held_end": 0.1}}


@pytest.mark.parametrize("after, end", [(MOVES * 1.02, MOVES * 1.02), (MOVES * 0.98, 0.25)])
def test_still_net_driven_to_its_loaded_level(after, end):
    plans = stack.node_plan(arc_of(NAND, "A"), kit.corner(CORNER), True, nand_levels(after, 0.0))
    assert [p["net"] for p in plans] == ["net2", "net3"]
    assert plans[0]["swing"] == (0.0, end) and plans[1]["swing"] == (0.0, 0.1)


def test_opposing_still_net_driven_past_its_rail():
    [plan] = stack.node_plan(arc_of(NAND, "A"), kit.corner(CORNER), False, nand_levels(0.0, 0.0))
    assert plan["name"] == "os" and plan["swing"] == (0.0, -stack.STILL_SWING) and plan["vin"] == 0.0
    levels = {"net1": {"before": 1.2, "after": 1.2, "held_start": 1.0, "held_end": 1.0}}
    [plan] = stack.node_plan(arc_of("sg13g2_nor2_2", "B"), kit.corner(CORNER), True, levels)
    assert plan["name"] == "os" and plan["swing"] == (1.2, 1.2 + stack.STILL_SWING)


@pytest.mark.parametrize("swing, fails", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_swing_limit(swing, fails):
    if fails:
        with pytest.raises(stack.StackError, match="net2 is driven over"):
            stack.checked_swing("net2", 0.3, 0.3 + swing)
    else:
        assert stack.checked_swing("net2", 0.3, 0.3 + swing) == pytest.approx(swing, rel=1e-6, abs=0)


def test_far_end_moved_onto_ammeter():
    text = stack.stack_subckt(NAND, ["net2", "net3"], {"net2", "net3"}, "VSS")
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert lines["XN2"][1:5] == ["net3", "C", "far", "VSS"]
    assert lines["XN0"][1:5] == ["Y", "A", "net2", "VSS"]
    assert text.splitlines()[0].split()[-1] == "far"


def test_unknown_net_fails():
    arc = arc_of(NAND, "A")
    with pytest.raises(stack.StackError, match=r"no internal nets \['net9'\].*\['net2', 'net3'\]"):
        stack.node_job(arc, kit.corner(CORNER), "net9", {"net9"}, "VSS", (0.0, 0.2), 1.2, 0.6, {})


def test_garbled_stack_end_fails():
    arc = arc_of(NAND, "A")
    with pytest.raises(stack.StackError, match="ends on VXX"):
        stack.node_job(arc, kit.corner(CORNER), "net2", {"net2", "net3"}, "VXX", (0.0, 0.2), 1.2, 0.6, {})


def test_missing_level_fails():
    arc = arc_of(NAND, "A")
    with pytest.raises(stack.StackError, match=r"no level to hold nets \['net3'\]"):
        stack.injection_job(arc, kit.corner(CORNER), True, {"net2": 0.0}, 1.2)
    with pytest.raises(stack.StackError, match=r"no DC levels of nets \['net3'\]"):
        stack.node_plan(arc, kit.corner(CORNER), True, {"net2": nand_levels(0, 0)["net2"]})


# STAGE
VIN = np.linspace(0, 1.2, 121)
CURVE = (VIN, 1.2 / (1 + np.exp((VIN - 0.6) / 0.02)))    # a made-up transfer curve of the stage


@pytest.fixture(scope="module")
def fits():
    try:
        return fit.load(CORNER)
    except FileNotFoundError as error:
        pytest.fail(str(error))


def test_stage_takes_measured_capacitance(fits):
    arc = arc_of(NAND, "C")
    nodes = {"net3": {"before": 1.0, "after": 0.0, "capacitance": 2.7 * FF, "injection": 0.55 * FF},
             "net2": {"before": 1.03, "after": 0.0, "capacitance": 1.8 * FF, "injection": 0.0}}
    vin, vout = CURVE
    stage = build(arc, "fall", fits, 1.2, 0.66 * FF, vin, vout, nodes)
    assert [(n.name, n.net) for n in stack_nodes(arc, "fall")] == [("d", "net3"), ("di", "net2")]
    # net2 is the inner state of the stack above, so it is not charged through the output
    assert (stage.c_d, stage.c_di, stage.c_int) == (2.7 * FF, 1.8 * FF, 0.0)
    assert (stage.d0, stage.di0) == (1.0, 1.03)
    del nodes["net3"]["capacitance"]
    with pytest.raises(ValueError, match="net3 has no measured charge"):
        build(arc, "fall", fits, 1.2, 0.66 * FF, vin, vout, nodes)


def test_stage_injection_sign_by_side(fits):
    # net3 sits above the pin's nMOS: a switching node for the falling output, an opposing one for the rising
    arc = arc_of(NAND, "C")
    nodes = {"net3": {"before": 1.0, "after": 0.0, "capacitance": 2.7 * FF, "injection": 0.55 * FF},
             "net2": {"before": 1.03, "after": 0.0, "capacitance": 1.8 * FF, "injection": 0.2 * FF}}
    vin, vout = CURVE
    falling = build(arc, "fall", fits, 1.2, 0.66 * FF, vin, vout, nodes)
    rising = build(arc, "rise", fits, 1.2, 0.66 * FF, vin, vout, nodes)
    assert (falling.q_d, falling.q_di, falling.q_od) == (0.55 * FF, 0.2 * FF, 0.0)
    assert (rising.q_d, rising.q_od) == (0.0, -0.55 * FF)
    del nodes["net3"]["injection"]
    with pytest.raises(ValueError, match="net3 has no measured injection"):
        build(arc, "fall", fits, 1.2, 0.66 * FF, vin, vout, nodes)
