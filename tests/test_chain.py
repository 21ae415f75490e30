import copy
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import parse_subckt
from zirc.devices import fit
from zirc.flow import characterize, library
from zirc.flow.jobs.chain import (NET_TAU, back_jobs, back_terms, chain_jobs, chain_terms, kick_job, next_levels,
                                  stage_coupling_job)
from zirc.flow.jobs.levels import levels_job, link_levels_job
from zirc.flow.jobs.link import link_jobs, link_wiring, stacked_links
from zirc.flow.jobs.probe import internal_nodes
from zirc.flow.jobs.stack import StackError, injection_job, node_job, stack_coupling_job
from zirc.flow.jobs.waves import spice_job
from zirc.liberty.header import shipped_header
from zirc.liberty.writer import write_library
from zirc.model import integration, inverter, kernel
from zirc.model.arcs import Arc, arcs
from zirc.model.chain import KICK_BINS, NEXT_LEVELS, Chain, ChainError, build_chain
from zirc.model.inverter import Device, Stage, evaluate, static_drive
from zirc.model.stage import STACK_STATES, StageError, devices, link_edge, links, stack_nodes
from zirc.spice.pool import run_jobs

CORNER = "typ_1p20V_25C"
BUFFER = "sg13g2_buf_8"
MUX = "sg13g2_mux2_1"
CASES = Path(__file__).parent / "cases"
PS, FF = 1e-12, 1e-15


def arc_of(cell, name=None):
    found = arcs(cell)
    return found[0] if name is None else next(a for a in found if a.name == f"{cell}/{name}")


def crossing(time, wave, level, rising):
    above = wave >= level
    hits = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    assert hits.size, f"no crossing of {level} V"
    i = hits[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


# CHAINS AND LINKS
CHAINS = {
    "sg13g2_buf_8/A": ("net1", "X"),
    "sg13g2_mux2_1/A0_A10_S0": ("net6", "X"),
    "sg13g2_mux2_1/A0_A11_S0": ("net6", "X"),
    "sg13g2_mux2_1/A1_A00_S1": ("net6", "X"),
    "sg13g2_mux2_1/A1_A01_S1": ("net6", "X"),
    "sg13g2_mux2_1/S_A00_A11": ("net6", "X"),
    "sg13g2_mux2_1/S_A01_A10": ("Sb", "net6", "X"),
}


def test_every_side_state_has_its_chain():
    assert sorted(a.name for cell in (BUFFER, MUX) for a in arcs(cell)) == sorted(CHAINS)


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_chain_length_and_sense(name):
    cell = name.split("/")[0]
    arc = next(a for a in arcs(cell) if a.name == name)
    assert arc.chain == CHAINS[name] and arc.stages == len(CHAINS[name])
    # the sense from the cell's function at both levels of the pin, against the parity of the chain
    levels = [switch.evaluate(cell, {**dict(arc.sides), arc.pin: v})[arc.output] for v in (0, 1)]
    assert levels in ([0, 1], [1, 0])
    assert arc.sense == ("positive_unate" if levels == [0, 1] else "negative_unate")
    assert arc.sense == ("negative_unate" if arc.stages % 2 else "positive_unate")


def test_pin_with_no_path_to_the_output_fails():
    cell = parse_subckt((CASES / "dead_end_buffer.sp").read_text())
    with pytest.raises(switch.SwitchError, match="input B has no path to output X"):
        switch.arcs(cell)


@pytest.mark.parametrize("edge, kinds", [("rise", ("fall", "rise")), ("fall", ("rise", "fall"))])
def test_buffer_links_alternate(edge, kinds):
    arc = arc_of(BUFFER)
    chain = links(arc, edge)
    assert [(link.pin, link.output) for link in chain] == [("A", "net1"), ("net1", "X")]
    assert tuple(link_edge(arc, link.index, edge) for link in chain) == kinds


def test_select_links_alternate():
    arc = arc_of(MUX, "S_A01_A10")
    chain = links(arc, "fall")
    assert [(link.pin, link.output) for link in chain] == [("S", "Sb"), ("Sb", "net6"), ("net6", "X")]
    assert [link_edge(arc, link.index, "fall") for link in chain] == ["fall", "rise", "fall"]


def test_link_devices_are_their_stage():
    fits = fit.load(CORNER)
    arc = arc_of(BUFFER)
    first, last = (devices(link, link_edge(arc, link.index, "rise"), fits) for link in links(arc, "rise"))
    # A rising: XN0 pulls net1 down against XP0, then XP1 pulls X up against XN1
    assert (first[0][0].ng, first[1][0].ng) == (3, 3)
    assert (last[0][0].ng, last[1][0].ng) == (8, 8)
    assert first[0][0].params.vt0 == last[1][0].params.vt0 != last[0][0].params.vt0


def test_chain_through_a_net_that_is_not_driven_fails():
    arc = Arc(BUFFER, "A", "X", sense="positive_unate", stages=2, chain=("net9", "X"))
    with pytest.raises(StageError, match="stage 0 of chain .* cannot be traced"):
        links(arc, "rise")


def test_chain_from_a_pin_with_no_path_fails():
    arc = Arc(BUFFER, "B", "X", sense="positive_unate", stages=2, chain=("net1", "X"))
    with pytest.raises(StageError, match="no device of sg13g2_buf_8 gated by B"):
        links(arc, "rise")


@pytest.mark.parametrize("stages, chain", [(2, ("X",)), (2, ("net1", "net2", "X")), (2, ("X", "net1")), (0, ())])
def test_chain_of_wrong_length_or_end_fails(stages, chain):
    arc = Arc(BUFFER, "A", "X", sense="positive_unate", stages=stages, chain=chain)
    with pytest.raises(StageError, match="does not lead through"):
        links(arc, "rise")


def test_stacked_link_without_stack_terms_fails():
    arc = arc_of(MUX, "A0_A10_S0")
    vin = np.linspace(0, 1.2, 121)
    curve = {"vin": vin, "vout": 1.2 / (1 + np.exp((vin - 0.6) / 0.02))}
    terms = {"c_m": [1 * FF, 1 * FF], "nets": ["net6"], "capacitance": [7 * FF], "kick": [1 * FF]}
    with pytest.raises(ChainError, match="stage 0 \\(A0 to net6\\) has stack nodes but no stack terms"):
        build_chain(arc, "rise", fit.load(CORNER), 1.2, terms, [curve, curve])


def test_links_see_only_their_own_stage():
    # XP1 joins net4 to VDD, where the inverters of Sb and X also meet the rail
    link = links(arc_of(MUX, "A0_A10_S0"), "rise")[0]
    assert [(n.name, n.net, sorted(n.inside), n.bottom) for n in stack_nodes(link, "fall")] == \
        [("s", "net1", ["net1"], "VSS"), ("os", "net4", ["net4"], "VDD")]


# MEASURED TERMS
def test_stage_coupling_against_added_capacitor(tmp_path):
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    jobs = [stage_coupling_job(arc, corner, 1, True), stage_coupling_job(arc, corner, 1, True,
                                                                         extra="CADD n_net1 out 2f")]
    bare, added = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert 0.9 < (added["c_m"] - bare["c_m"]) / (2 * FF) < 1.1


def test_kick_against_added_capacitor(tmp_path):
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    jobs = [kick_job(arc, corner, 0, True), kick_job(arc, corner, 0, True, extra="CADD n_net1 out 2f")]
    bare, added = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert 0.9 < (added["kick"] - bare["kick"]) / (2 * FF) < 1.1
    # a linear capacitor adds the same at every level
    steps = (np.array(added["curve"]) - np.array(bare["curve"])) / (2 * FF)
    assert len(steps) == 10 and np.all((0.9 < steps) & (steps < 1.1)), steps


def test_kick_is_not_the_next_stage_coupling(tmp_path):
    # X moving shifts less charge onto net1 than net1 moving shifts onto X
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    jobs = [kick_job(arc, corner, 0, True), stage_coupling_job(arc, corner, 1, True)]
    kick, coupling = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert kick["kick"] < 0.9 * coupling["c_m"]


def test_inner_net_capacitance_against_added_capacitor(tmp_path):
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    [[levels]] = run_jobs([levels_job(arc, corner, True)], 1, cache_path=tmp_path / "runs.sqlite")
    level = levels["nodes"]["net1"]
    jobs = [node_job(arc, corner, "net1", {"net1"}, None, (level["before"], level["after"]), corner.vdd,
                     corner.vdd / 2, {}, extra=extra, binned=True, tau=NET_TAU)
            for extra in ("", "CADD n_net1 0 5f")]
    bare, added = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert 0.9 < (added["capacitance"] - bare["capacitance"]) / (5 * FF) < 1.1
    assert bare["capacitance"] > 10 * FF
    # a linear capacitor adds the same at every level
    steps = (np.array(added["curve"]) - np.array(bare["curve"])) / (5 * FF)
    assert len(steps) == 10 and np.all((0.9 < steps) & (steps < 1.1)), steps


@pytest.mark.parametrize("edge, levels", [("fall", (1.2, 0.6, 0.0)), ("rise", (0.0, 0.6, 1.2))])
def test_next_levels_run_from_the_starting_rail(edge, levels):
    arc = arc_of(BUFFER)
    following = links(arc, edge)[1]
    assert next_levels(arc, following, edge, 1.2) == pytest.approx(levels, rel=1e-6, abs=0)


def test_inner_net_takes_more_charge_with_the_next_output_at_its_starting_rail(tmp_path):
    # A falling: net1 climbs to the second stage's switching point while X still stands at VDD
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    [[levels]] = run_jobs([levels_job(arc, corner, False)], 1, cache_path=tmp_path / "runs.sqlite")
    nodes = [job for job in chain_jobs(arc, corner, False, levels["nodes"]) if job.label.startswith("node")]
    start, middle, _ = (np.array(r[0]["curve"]) for r in run_jobs(nodes, 3, cache_path=tmp_path / "runs.sqlite"))
    # bins of net1 from 0.24 V to 0.72 V, in its stage's coordinates
    assert np.all(start[4:8] > middle[4:8] + 0.5 * FF), (start - middle) / FF


@pytest.mark.parametrize("net, state, sign", [("net1", 1, 1.0), ("net5", 3, -1.0)])
def test_stack_node_charge_against_added_capacitor(tmp_path, net, state, sign):
    # S falling with A0=1, A1=0: net1 is the d node and net5 the od node of the Sb stage
    arc, corner = arc_of(MUX, "S_A01_A10"), kit.corner(CORNER)
    cache = tmp_path / "runs.sqlite"
    [[levels]] = run_jobs([levels_job(arc, corner, False)], 1, cache_path=cache)
    terms = []
    for extra in ("", f"CADD n_Sb n_{net} 1f"):
        plans, jobs = back_jobs(arc, corner, False, levels["nodes"], extra=extra)
        assert plans == [(0, "d"), (0, "od")]
        terms.append(np.array(back_terms(arc, plans, [r[0] for r in run_jobs(jobs, 2, cache_path=cache)])))
    bare, added = terms
    # the opposing node is kept from its own rail, so its charge turns sign
    assert 0.95 < sign * (added[0, state] - bare[0, state]) / FF < 1.05
    assert bare[0, 1] > 0.2 * FF and bare[0, 3] < -0.2 * FF and not bare[1].any()


@pytest.mark.parametrize("results, message", [([{"back": 1e-16}], "1 stack node charge results for 2 nodes"),
                                              ([{"back": 1e-16}, {"back": float("nan")}], "gave charge nan")])
def test_stack_node_charges_missing_or_garbled_fail(results, message):
    with pytest.raises(StackError, match=message):
        back_terms(arc_of(MUX, "S_A01_A10"), [(0, "d"), (0, "od")], results)


def test_chain_terms_with_a_missing_run_fail():
    arc = arc_of(BUFFER)
    coupling, node, kick = {"c_m": 3 * FF, "charge": 3.6 * FF}, {"curve": [20 * FF] * 10}, {"curve": [6 * FF] * 10}
    terms = chain_terms(arc, [coupling, coupling, node, node, node, kick], False)
    assert np.array(terms["capacitance"]).shape == (1, NEXT_LEVELS, KICK_BINS)
    with pytest.raises(StackError, match="5 chain results"):
        chain_terms(arc, [coupling, coupling, node, node, kick], False)


@pytest.mark.parametrize("input_rises", [True, False])
def test_stacked_links_get_no_coupling_run(input_rises):
    # their C_M comes from the stack terms, so a coupling run would be thrown away
    arc = arc_of(MUX, "S_A01_A10")
    stacked = {link.index for link in stacked_links(arc, input_rises)}
    assert stacked and len(stacked) < arc.stages
    levels = {net: {"before": 0.1, "after": 1.1} for net in internal_nodes(arc.cell)}
    corner = kit.corner(CORNER)
    jobs = chain_jobs(arc, corner, input_rises, levels)
    couplings = [job for job in jobs if job.label.startswith("stage coupling")]
    assert len(couplings) == arc.stages - len(stacked)

    coupling, node, kick = {"c_m": 3 * FF, "charge": 3.6 * FF}, {"curve": [20 * FF] * 10}, {"curve": [6 * FF] * 10}
    inner = arc.stages - 1
    results = [coupling] * len(couplings) + [node] * (inner * NEXT_LEVELS) + [kick] * inner
    terms = chain_terms(arc, results, input_rises)
    assert [c is None for c in terms["c_m"]] == [index in stacked for index in range(arc.stages)]


# STACKED LINKS
def link_plans(arc, rising, cache):
    corner = kit.corner(CORNER)
    [link] = stacked_links(arc, rising)
    [[levels]] = run_jobs([link_levels_job(arc, corner, link.index, rising)], 1, cache_path=cache)
    [(_, plans, _)], _ = link_jobs(arc, corner, rising, {link.index: levels["nodes"]})
    return link, levels["nodes"], plans, link_wiring(arc, corner, link, rising)


def test_stacked_link_node_against_added_capacitor(tmp_path):
    # S falling: Sb rises and its nMOS pulls net6 down through net1, the stack node of the second stage
    arc, corner = arc_of(MUX, "S_A01_A10"), kit.corner(CORNER)
    link, _, plans, wiring = link_plans(arc, False, tmp_path / "runs.sqlite")
    plan = next(p for p in plans if p["net"] == "net1")
    assert (link.pin, link.output, plan["name"]) == ("Sb", "net6", "d")
    jobs = [node_job(link, corner, "net1", set(plan["inside"]), plan["bottom"], plan["swing"], plan["vin"],
                     plan["vout"], plan["holds"], extra=extra, wiring=wiring)
            for extra in ("", "CADD n_net1 0 1f")]
    bare, added = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert 0.9 < (added["capacitance"] - bare["capacitance"]) / FF < 1.1


def test_stacked_link_injection_and_coupling_against_added_capacitors(tmp_path):
    # A0 rising with A1 = 0: the first stage's nMOS stands on net1 above XN2
    arc, corner = arc_of(MUX, "A0_A10_S0"), kit.corner(CORNER)
    link, levels, _, wiring = link_plans(arc, True, tmp_path / "runs.sqlite")
    before = {n: v["before"] for n, v in levels.items()}
    start = {n: v["held_start"] for n, v in levels.items()}
    jobs = [injection_job(link, corner, True, before, corner.vdd, extra=extra, wiring=wiring)
            for extra in ("", "CADD in n_net1 1f")]
    jobs += [stack_coupling_job(link, corner, True, start, extra=extra, wiring=wiring)
             for extra in ("", "CADD in out 1f")]
    bare, injected, coupled, added = (r[0] for r in run_jobs(jobs, 2, cache_path=tmp_path / "runs.sqlite"))
    assert 0.9 < (injected["nodes"]["net1"]["injection"] - bare["nodes"]["net1"]["injection"]) / FF < 1.1
    assert 0.9 < (added["c_m"] - coupled["c_m"]) / FF < 1.1
    assert "net6" not in bare["nodes"] and "Sb" in bare["nodes"]


# SYNTHETIC CHAIN
def inverter_stage(fits, c_m, n_fingers, vdd):
    stage = Stage(Device(fits["nmos"], 0.74e-6, n_fingers), Device(fits["pmos"], 1.12e-6, n_fingers), vdd, c_m)
    # its own static curve stands in for a measured one
    stage.curve_x = np.linspace(0.05, 0.95, 19) * vdd
    stage.curve_g = static_drive(stage, stage.curve_x)
    return stage


def synthetic(next_c_m, capacitance=20 * FF, kick=None):
    fits = fit.load(CORNER)
    vdd = kit.corner(CORNER).vdd
    return Chain([inverter_stage(fits, 2 * FF, 3, vdd), inverter_stage(fits, next_c_m, 8, vdd)], ["net1"],
                 [capacitance], [0.8 * next_c_m if kick is None else kick])   # near the buffer's own ratio


def test_kick_back_slows_the_inner_net():
    # the inner net's own capacitance and the next stage's C_M are held, so only the kick changes
    slews = [synthetic(4 * FF, kick=kick * FF).inner(18.6 * PS / 0.6, 1 * FF)[1][0, 0]
             for kick in (0.0, 2.0, 4.0, 8.0)]
    assert all(b > a for a, b in zip(slews, slews[1:])), slews


def test_inner_net_without_kick_ignores_the_next_stage():
    def net1(kick, drive):
        chain = synthetic(4 * FF, kick=kick)
        chain.drive = drive
        return chain.inner(18.6 * PS / 0.6, 1 * FF)[0][0, 0]

    assert net1(0.0, 0.5) == pytest.approx(net1(0.0, 2.0), rel=1e-9, abs=0)
    assert net1(4 * FF, 0.5) != pytest.approx(net1(4 * FF, 2.0), rel=1e-3, abs=0)


def test_heavier_inner_net_is_slower():
    light, heavy = (synthetic(4 * FF, c).inner(18.6 * PS / 0.6, 1 * FF)[0][0, 0] for c in (15 * FF, 25 * FF))
    assert heavy > light


def test_evaluate_dispatches_to_the_chain():
    chain = synthetic(4 * FF)
    tau, load = np.array([31 * PS, 300 * PS]), np.array([1 * FF, 100 * FF])
    for got, want in zip(evaluate(chain, tau, load), chain.evaluate(tau, load)):
        assert np.array_equal(got, want)
    delay, slew, full = evaluate(chain, tau, load)
    assert np.all(delay > 0) and np.all(slew > 0) and np.allclose(full, slew / 0.6)


def test_calibration_moves_only_the_last_stage():
    chain = synthetic(4 * FF)
    before = chain.inner(31 * PS, 1 * FF)[0][0]
    chain.drive = 1.5
    after = chain.inner(31 * PS, 1 * FF)[0][0]
    assert chain.settings()[0] == (1.0, 1.0, 0.0) and chain.settings()[1] == (1.5, 1.0, 0.0)
    assert after[1] < before[1]
    # the inner net moves only through the kick of the faster last stage
    assert abs(after[0] - before[0]) < 0.05 * before[0]


def test_inner_capacitance_is_taken_at_its_own_level():
    # the same charge over the swing, placed late or early in the inner net's fall
    def inner(bins):
        return synthetic(4 * FF, capacitance=np.asarray(bins) * FF).inner(18.6 * PS / 0.6, 1 * FF)[0][0, 0]

    late, early = [30.0] * 5 + [10.0] * 5, [10.0] * 5 + [30.0] * 5
    flat = [20.0] * 10
    # the 50% crossing sees the charge above mid rail, which the late placement lacks
    assert inner(late) < inner(flat) < inner(early)


def test_kick_is_taken_at_the_next_output_level():
    # a slow edge into a light load spends the next output's 20-80% time in the middle bins
    def slew(bins):
        return synthetic(4 * FF, kick=np.asarray(bins) * FF).evaluate(2000 * PS / 0.6, 1 * FF)[1][0]

    middle = [6.0] * 10
    rails = [8.0, 7.0] + [6.0] * 6 + [7.0, 8.0]
    average = [float(np.mean(rails))] * 10
    assert abs(slew(rails) - slew(middle)) < 0.5 * abs(slew(average) - slew(middle))
    assert slew(average) > slew(middle)


def test_inner_capacitance_follows_the_next_output():
    # a slow edge: the inner net nears the switching point with the next output still at its starting rail
    def delay(rows):
        chain = synthetic(4 * FF, capacitance=np.repeat(np.asarray(rows)[:, None], 10, axis=1) * FF)
        return chain.inner(2000 * PS / 0.6, 1 * FF)[0][0, 0]

    flat = delay([20.0, 20.0, 20.0])
    assert delay([24.0, 20.0, 20.0]) > flat
    assert abs(delay([20.0, 20.0, 24.0]) - flat) < 0.2 * (delay([24.0, 20.0, 20.0]) - flat)


def test_inner_capacitance_rows_clamp_at_the_rails():
    rows = np.array([np.full(10, 3.0), np.full(10, 2.0), np.full(10, 1.0)])
    vdd = 1.2
    assert kernel._net_capacitance(rows, 0.6, vdd, vdd) == pytest.approx(3.0, rel=1e-6, abs=0)
    assert kernel._net_capacitance(rows, 0.6, vdd + 0.01, vdd) == pytest.approx(3.0, rel=1e-6, abs=0)
    assert kernel._net_capacitance(rows, 0.6, vdd / 2, vdd) == pytest.approx(2.0, rel=1e-6, abs=0)
    assert kernel._net_capacitance(rows, 0.6, 0.3, vdd) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert kernel._net_capacitance(rows, 0.6, -0.01, vdd) == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("shape", [(2, 10), (4, 10), (3, 9), (3, 11), (9,)])
def test_inner_capacitance_of_another_shape_fails(shape):
    with pytest.raises(ChainError, match="inner net capacitances need 10 bins"):
        synthetic(4 * FF, capacitance=np.full(shape, 20 * FF))


def test_single_row_of_inner_capacitance_is_taken_at_every_level():
    chain = synthetic(4 * FF, capacitance=np.linspace(15, 25, 10) * FF)
    assert chain.capacitance[0].shape == (NEXT_LEVELS, KICK_BINS)
    assert np.array_equal(chain.capacitance[0][0], chain.capacitance[0][2])


@pytest.mark.parametrize("bins", [9, 11])
def test_kick_with_other_bins_fails(bins):
    with pytest.raises(ChainError, match="10 bins"):
        synthetic(4 * FF, kick=np.full(bins, 3 * FF))


# RECORDS
def test_chain_record_round_trip():
    chain = synthetic(4 * FF)
    chain.drive, chain.c_p, chain.sc = 0.9, 2 * FF, 0.5
    chain.kick[0] = np.linspace(2, 4, 10) * FF
    chain.capacitance[0] = np.linspace(15, 25, 30).reshape(3, 10) * FF
    chain.back[0] = np.array([0.0, 0.5, 0.0, -0.5, 0.0, 0.0]) * FF
    back = Chain.from_dict(chain.as_dict())
    assert back.drive == 0.9 and back.stages[0].drive == 1.0
    assert np.array_equal(back.kick[0], chain.kick[0])
    assert np.array_equal(back.capacitance[0], chain.capacitance[0])
    assert np.array_equal(back.back[0], chain.back[0])
    assert characterize.model_from_dict(chain.as_dict()).nets == ["net1"]
    tau, load = np.array([31 * PS]), np.array([10 * FF])
    assert np.array_equal(back.evaluate(tau, load)[0], chain.evaluate(tau, load)[0])


@pytest.mark.parametrize("key", ["chain", "nets", "capacitance", "kick", "back"])
def test_chain_record_missing_a_key_fails(key):
    data = synthetic(4 * FF).as_dict()
    del data[key]
    with pytest.raises(KeyError, match=f"lacks {key}"):
        Chain.from_dict(data)


def test_chain_record_with_a_garbled_stage_fails():
    data = synthetic(4 * FF).as_dict()
    del data["chain"][1]["c_m"]
    with pytest.raises(KeyError, match="stage record lacks c_m"):
        Chain.from_dict(data)


@pytest.mark.parametrize("capacitance, fails", [(0.0, True), (-1 * FF, True), (float("nan"), True),
                                                (1e-20, False)])
def test_inner_capacitance_must_be_positive(capacitance, fails):
    if fails:
        with pytest.raises(ChainError, match="must be positive"):
            synthetic(4 * FF, capacitance)
    else:
        synthetic(4 * FF, capacitance)


@pytest.mark.parametrize("kick, fails", [(-1 * FF, True), (float("nan"), True), (0.0, False)])
def test_kick_must_not_be_negative(kick, fails):
    if fails:
        with pytest.raises(ChainError, match="must be finite and not negative"):
            synthetic(4 * FF, kick=kick)
    else:
        synthetic(4 * FF, kick=kick)


@pytest.mark.parametrize("back, message", [(np.zeros(5), "6 stack node charges"),
                                            (np.full(6, float("nan")), "must be finite")])
def test_stack_node_charge_of_another_shape_or_not_finite_fails(back, message):
    chain = synthetic(4 * FF)
    with pytest.raises(ChainError, match=message):
        Chain(chain.stages, chain.nets, chain.capacitance, chain.kick, [back])


def test_chain_needs_one_net_fewer_than_stages():
    chain = synthetic(4 * FF)
    with pytest.raises(ChainError, match="need 1 inner nets"):
        Chain(chain.stages, ["net1", "net2"], [20 * FF, 20 * FF], [3 * FF, 3 * FF])
    with pytest.raises(ChainError, match="need 1 inner nets"):
        Chain(chain.stages, ["net1"], [20 * FF], [])
    with pytest.raises(ChainError, match="at least two stages"):
        Chain(chain.stages[:1], [], [], [])


# INTEGRATION CHECK
def test_integration_check_covers_chains():
    chain = synthetic(4 * FF)
    points = [(18.6 * PS, 1 * FF), (2507.4 * PS, 2400 * FF), (329.4 * PS, 187 * FF)]
    assert 0.0 <= integration.check("synthetic", chain, points) < integration.LIMIT


def test_integration_check_catches_a_coarse_chain(monkeypatch):
    monkeypatch.setattr(inverter, "COARSE", inverter.Integration(3, 3, 1, 0.3))
    with pytest.raises(integration.IntegrationError, match="synthetic"):
        integration.check("synthetic", synthetic(4 * FF), [(18.6 * PS, 1 * FF), (640.8 * PS, 10 * FF)])


# AGAINST NGSPICE
@pytest.fixture(scope="module")
def buffer_model(tmp_path_factory):
    """sg13g2_buf_8 characterised at the typical corner into a scratch model folder."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterize, "MODEL_DIR", tmp_path_factory.mktemp("model"))
        items, misses = characterize.characterize([kit.corner(CORNER)], [BUFFER], workers=2)
    assert not misses
    return {item.edge: item for item in items}


def test_buffer_calibrates_three_parameters(buffer_model):
    for item in buffer_model.values():
        assert isinstance(item.stage, Chain)
        assert {"drive", "c_p", "sc"} <= set(item.calibration) and "lead" not in item.calibration
        # the first stage keeps its drive and takes its measured short-circuit weight
        drive, sc, c_p = item.stage.settings()[0]
        assert (drive, c_p) == (1.0, 0.0) and 0.9 < sc < 1.2


@pytest.mark.parametrize("load", [1 * FF, 187 * FF])
def test_inner_net_against_ngspice(buffer_model, load):
    # A rising at 18.6 ps, so net1 falls and X rises
    corner, slew, edge = kit.corner(CORNER), 18.6 * PS, "rise"
    tau = slew / 0.6
    arc = arc_of(BUFFER)
    [[waves]] = run_jobs([spice_job(arc, corner, edge, slew, load, step=0.05 * PS, stop=400 * PS)], 1)
    time, net1 = np.asarray(waves["time"]), np.asarray(waves["net1"])
    vdd = corner.vdd
    spice_delay = crossing(time, net1, 0.5 * vdd, False) - tau / 2
    spice_slew = crossing(time, net1, 0.2 * vdd, False) - crossing(time, net1, 0.8 * vdd, False)
    delay, slew_model = (v[0, 0] for v in buffer_model[edge].stage.inner(tau, load))
    for model, spice in ((delay, spice_delay), (slew_model, spice_slew)):
        assert abs(model - spice) <= max(0.05 * abs(spice), 2 * PS), (model / PS, spice / PS)


@pytest.fixture(scope="module")
def mux_model(tmp_path_factory):
    """sg13g2_mux2_1 characterised at the typical corner into a scratch model folder, and its record."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterize, "MODEL_DIR", tmp_path_factory.mktemp("model"))
        items, misses = characterize.characterize([kit.corner(CORNER)], [MUX], workers=2)
        record = characterize.load(CORNER, MUX)
    assert not misses
    return {(item.arc.name.split("/")[1], item.edge): item for item in items}, record


def test_stacked_links_carry_their_stack_terms(mux_model):
    items, _ = mux_model
    select = items[("S_A01_A10", "fall")].stage.stages
    assert [stage.stacked for stage in select] == [False, True, False]
    # Sb's devices stand at the rails, so all their coupling into net6 goes through net1 and net5
    assert select[1].c_m < 0.01 * FF
    assert select[1].c_d > FF and select[1].c_od > FF and select[1].q_d > 0.1 * FF
    data = items[("A0_A10_S0", "rise")].stage.stages
    assert data[0].c_s > FF and data[0].c_os > FF and data[0].c_m > 0.5 * FF and not data[1].stacked


def test_select_and_data_arcs_in_the_liberty(mux_model, tmp_path):
    _, record = mux_model
    corner = kit.corner(CORNER)
    groups = library.cell_groups([(corner, {MUX: (record, list(record["arcs"]))})], workers=2)
    path = write_library(tmp_path / "mux.lib", corner, groups[CORNER], shipped_header(), "zirc test library")
    output = parse_liberty(path.read_text()).get_group("cell", MUX).get_group("pin", "X")
    found = sorted((t["related_pin"].value, t["timing_sense"], t["when"].value if "when" in t else "")
                   for t in output.get_groups("timing"))
    assert found == [("A0", "positive_unate", ""), ("A0", "positive_unate", "!A1&!S"),
                     ("A0", "positive_unate", "A1&!S"), ("A1", "positive_unate", ""),
                     ("A1", "positive_unate", "!A0&S"), ("A1", "positive_unate", "A0&S"),
                     ("S", "negative_unate", "A0&!A1"), ("S", "positive_unate", "!A0&A1")]


def test_stack_nodes_of_the_next_stage_slow_the_inner_net(mux_model):
    # S rising at 2507 ps into 1 fF: net1 and net5 of the Sb stage follow Sb and take charge from it
    items, _ = mux_model
    chain = items[("S_A01_A10", "fall")].stage
    without = copy.deepcopy(chain)
    without.back = [np.zeros(STACK_STATES) for _ in chain.nets]
    tau, load = 2507.4 * PS / 0.6, 1 * FF
    (delay, _), (plain, _) = (c.inner(tau, load) for c in (chain, without))
    assert delay[0, 0] > plain[0, 0] + 3 * PS, (delay / PS, plain / PS)


def test_select_inner_net_against_ngspice(mux_model):
    # S rising at 18.6 ps into 1 fF, so Sb falls, net6 rises and X falls
    items, _ = mux_model
    corner, slew, load, edge = kit.corner(CORNER), 18.6 * PS, 1 * FF, "fall"
    tau = slew / 0.6
    [[waves]] = run_jobs([spice_job(arc_of(MUX, "S_A01_A10"), corner, edge, slew, load, step=0.05 * PS,
                                          stop=400 * PS)], 1)
    time, sb = np.asarray(waves["time"]), np.asarray(waves["Sb"])
    vdd = corner.vdd
    spice_delay = crossing(time, sb, 0.5 * vdd, False) - tau / 2
    spice_slew = crossing(time, sb, 0.2 * vdd, False) - crossing(time, sb, 0.8 * vdd, False)
    delay, slew_model = (v[0, 0] for v in items[("S_A01_A10", edge)].stage.inner(tau, load))
    for model, spice in ((delay, spice_delay), (slew_model, spice_slew)):
        assert abs(model - spice) <= max(0.05 * abs(spice), 2 * PS), (model / PS, spice / PS)
