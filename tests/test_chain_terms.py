import re

import numpy as np
import pytest

from test_drive import inverter_curve, runs_of
from zirc import kit
from zirc.devices import fit
from zirc.flow.jobs import chain as chain_jobs
from zirc.flow.jobs.probe import internal_nodes
from zirc.model import kernel
from zirc.model.arcs import arcs
from zirc.model.chain import KICK_BINS, NEXT_LEVELS, build_chain
from zirc.model.stage import STACK_STATES, build, link_edge, links

CORNER = "typ_1p20V_25C"
VDD = 1.2
BUFFER = "sg13g2_buf_8"
MUX = "sg13g2_mux2_1"
PS, FF = 1e-12, 1e-15
STEP = 1 * PS           # BDF weight of the step
INNER, NEXT = 0.3, 0.9  # V, inner net and next output in their own stages' coordinates
C_OUT = 2 * FF          # inner net load besides its measured capacitance


def arc_of(cell, name=None):
    found = arcs(cell)
    return found[0] if name is None else next(a for a in found if a.name == f"{cell}/{name}")


# INNER NET BALANCE
def inner_rate(kick=None, back=None, rows=None, next_level=NEXT, moves=None, c_m=0.0, slope=0.0):
    """Rate of the inner net of two stages without devices, each state moved by moves over the step.

    Without devices the inner net's rate holds only its C_M, kick and stack node
    terms, each of which can then be worked out by hand.
    """
    size = kernel.SIZE
    y = np.zeros(2 * size)
    y[0], y[size] = INNER, next_level
    past = y - (np.zeros(2 * size) if moves is None else moves)
    kick = np.zeros(KICK_BINS) if kick is None else kick
    back = np.zeros(STACK_STATES) if back is None else back
    rows = np.full((NEXT_LEVELS, KICK_BINS), 20 * FF) if rows is None else rows
    f = np.zeros(2 * size)
    kernel._chain_rates(np.zeros((2, 8, 11)), VDD, np.array([c_m, 0.0]), np.vstack([kick, np.zeros(KICK_BINS)]),
                        np.vstack([back, np.zeros(STACK_STATES)]), np.stack([rows, np.zeros_like(rows)]),
                        np.array([C_OUT, 1 * FF]), np.zeros((2, 12)), np.array([[0.0, VDD]] * 2), np.zeros((2, 2)),
                        np.array([2, 2]), np.array([0.1, 0.1]), np.array([1.1, 1.1]), 0.0, slope, y, past, STEP, f)
    return f[0]


def test_kick_lifts_the_inner_net_by_its_bin_at_the_next_output_level():
    # the next output falls 12 mV over the step, and its bin at 0.9 V is the eighth
    moves = np.zeros(2 * kernel.SIZE)
    moves[kernel.SIZE] = -12e-3
    rate = inner_rate(kick=np.arange(1.0, 11.0) * FF, moves=moves)
    assert rate == pytest.approx(8 * FF * 12e-3 / STEP / (C_OUT + 20 * FF), rel=1e-9, abs=0)


def test_stack_nodes_of_the_next_stage_give_their_charge_once():
    # the inner net's own stack nodes move as well and must not count
    moves = np.zeros(2 * kernel.SIZE)
    moves[1:kernel.SIZE] = 50e-3
    steps = np.array([1.0, -2.0, 3.0, -4.0, 5.0, -6.0]) * 1e-3
    moves[kernel.SIZE + 1:] = steps
    back = np.arange(1.0, 7.0) * 0.1 * FF
    rate = inner_rate(back=back, moves=moves)
    assert rate == pytest.approx(-(back @ steps) / STEP / (C_OUT + 20 * FF), rel=1e-9, abs=0)
    assert rate > 0


@pytest.mark.parametrize("next_level, net", [(VDD, 30.0), (0.9, 25.0), (0.3, 15.0), (0.0, 10.0)])
def test_inner_capacitance_follows_the_next_output_level(next_level, net):
    # rows at the next output's starting rail, mid rail and final rail
    rows = np.repeat(np.array([30.0, 20.0, 10.0])[:, None], KICK_BINS, axis=1) * FF
    rate = inner_rate(rows=rows, next_level=next_level, c_m=1 * FF, slope=1e10)
    assert rate == pytest.approx(1 * FF * 1e10 / (C_OUT + net * FF), rel=1e-9, abs=0)


# MEASURED TERMS
def test_stack_node_charges_turn_sign_on_the_opposing_side():
    plans = [(0, "d"), (0, "od"), (1, "os")]
    terms = chain_jobs.back_terms(arc_of(MUX, "S_A01_A10"), plans, [{"back": 0.5 * FF}, {"back": 0.4 * FF},
                                                              {"back": 0.3 * FF}])
    assert np.array(terms) / FF == pytest.approx(np.array([[0.0, 0.5, 0.0, -0.4, 0.0, 0.0],
                                                           [0.0, 0.0, -0.3, 0.0, 0.0, 0.0]]), abs=1e-9)


def test_inner_net_rows_keep_the_order_of_their_runs():
    coupling, kick = {"c_m": 3 * FF, "charge": 3.6 * FF}, {"curve": [6 * FF] * KICK_BINS}
    nodes = [{"curve": [c * FF] * KICK_BINS} for c in (22.0, 20.0, 19.0)]
    terms = chain_jobs.chain_terms(arc_of(BUFFER), [coupling, coupling, *nodes, kick], False)
    assert np.array(terms["capacitance"])[0, :, 0] / FF == pytest.approx([22.0, 20.0, 19.0], abs=1e-9)


def held_levels(jobs):
    """Output and held inner net levels of each inner net run, in the order of the jobs."""
    found = []
    for job in jobs:
        if job.label.startswith("node"):
            vout = float(re.search(r"^VOUT out 0 (\S+)$", job.deck, re.M).group(1))
            holds = dict(re.findall(r"^VH_(\S+) \S+ 0 (\S+)$", job.deck, re.M))
            found.append((vout, float(holds["net6"]) if "net6" in holds else None))
    return found


@pytest.mark.parametrize("input_rises, order", [(False, (1.2, 0.6, 0.0)), (True, (0.0, 0.6, 1.2))])
def test_inner_net_runs_hold_the_next_output_at_each_level(input_rises, order):
    arc, corner = arc_of(BUFFER), kit.corner(CORNER)
    levels = {"net1": {"before": 0.1, "after": 1.1}}
    assert held_levels(chain_jobs.chain_jobs(arc, corner, input_rises, levels)) == [(v, None) for v in order]


def test_inner_net_runs_hold_an_inner_next_output_at_each_level():
    # S falling: the Sb runs hold net6 and leave X at mid rail
    arc, corner = arc_of(MUX, "S_A01_A10"), kit.corner(CORNER)
    levels = {net: {"before": 0.1, "after": 1.1} for net in internal_nodes(arc.cell)}
    found = held_levels(chain_jobs.chain_jobs(arc, corner, False, levels))
    assert found == [(0.6, 1.2), (0.6, 0.6), (0.6, 0.0), (0.0, None), (0.6, None), (1.2, None)]


# BUILT CHAIN
def test_chain_keeps_its_measured_weight_and_stack_node_charges():
    arc, fits = arc_of(BUFFER), fit.load(CORNER)
    curve = inverter_curve(0.6)
    first = build(links(arc, "rise")[0], link_edge(arc, 0, "rise"), fits, VDD, 3 * FF, curve["vin"], curve["vout"])
    back = np.array([0.0, 0.5, 0.0, -0.4, 0.0, 0.0]) * FF
    terms = {"c_m": [3 * FF, 8 * FF], "nets": ["net1"], "capacitance": [20 * FF], "kick": [6 * FF],
             "drive": [runs_of(first, 1.5)], "back": [back]}
    chain = build_chain(arc, "rise", fits, VDD, terms, [curve, curve])
    assert chain.stages[0].sc == pytest.approx(1.5, rel=2e-3, abs=0)
    assert chain.stages[1].sc == 1.0
    assert np.array_equal(chain.back[0], back)
