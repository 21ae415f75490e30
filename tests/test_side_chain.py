import dataclasses

import numpy as np
import pytest

from zirc import kit
from zirc.devices.alpha import AlphaParams
from zirc.flow import characterize
from zirc.flow.jobs.chain import chain_jobs
from zirc.flow.jobs.levels import levels_job, link_levels_job
from zirc.flow.jobs.link import link_jobs
from zirc.flow.jobs.side import crossing
from zirc.flow.jobs.waves import spice_job
from zirc.model.arcs import arcs
from zirc.model.chain import Chain
from zirc.model.inverter import SIDE, Device, Stage, evaluate
from zirc.model.stage import link_edge
from zirc.spice.pool import run_jobs

PS, FF = 1e-12, 1e-15
CORNER = "typ_1p20V_25C"
MUX = "sg13g2_mux2_1"
NMOS = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0)
PMOS = AlphaParams(vt0=0.4, alpha=1.3, b=5e-5, k=0.5, m=0.5, lam=0.2, gamma=0.0, dw=0.0, polarity=-1)
TAU = np.array([20.0, 200.0, 2000.0]) * PS
LOAD = np.array([1.0, 20.0, 5.0]) * FF


def plain():
    first = Stage(Device(NMOS, 1e-6, 2), Device(PMOS, 1e-6, 2), vdd=1.2, c_m=1 * FF,
                  curve_x=np.linspace(0.1, 1.1, 30), curve_g=np.linspace(0.7, 0.5, 30))
    second = dataclasses.replace(first, switching=Device(NMOS, 1e-6, 6), opposing=Device(PMOS, 1e-6, 6))
    return Chain([first, second], ["net1"], [3 * FF], [1 * FF])


def sided(params=NMOS, start=1.2, c_side=1.5 * FF, opposing=False):
    chain = plain()
    chain.stages[0] = dataclasses.replace(chain.stages[0], side=Device(params, 0.74e-6), side_opposing=opposing,
                                          c_side=c_side, side0=start)
    return chain


# KERNEL
@pytest.mark.parametrize("fine", [False, True])
def test_side_device_held_off_gives_the_figures_of_the_chain_without_it(fine):
    off = sided(dataclasses.replace(NMOS, vt0=5.0, smooth=0.0))
    for got, want in zip(evaluate(off, TAU, LOAD, fine=fine), evaluate(plain(), TAU, LOAD, fine=fine)):
        assert got.tolist() == want.tolist()
    for got, want in zip(off.inner(TAU, LOAD, fine=fine), plain().inner(TAU, LOAD, fine=fine)):
        assert got.tolist() == want.tolist()


@pytest.mark.parametrize("opposing", [False, True])
def test_charged_side_net_on_the_first_link_slows_its_inner_net(opposing):
    # the net starts where the inner net does and gives its charge up through its device as that net falls
    side = sided(PMOS if opposing else NMOS, opposing=opposing)
    (bare, _), (charged, _) = (c.inner(TAU, LOAD) for c in (plain(), side))
    assert np.all(charged[:, 0] > bare[:, 0])
    assert charged[-1, 0] - bare[-1, 0] > 2 * PS
    # and the output after it
    assert np.all(charged[:, 1] > bare[:, 1])


def test_side_net_crossings_come_after_its_inner_net():
    chain = sided()
    found, _ = chain.crossings(TAU, LOAD, inner=True, side_levels=[[0.6, 0.96, 0.24], [np.nan] * 3])
    assert found.shape == (3, 4, 3)
    assert np.all(found[:, 2] > found[:, 0])
    assert np.isnan(found[:, 3]).all()
    # the outputs' crossings are those without side levels
    assert found[:, :2].tolist() == chain.crossings(TAU, LOAD, inner=True)[0].tolist()


# RECORDS
def test_record_round_trip_keeps_the_side_net():
    chain = sided(PMOS, start=0.4, c_side=1.8 * FF, opposing=True)
    again = Chain.from_dict(chain.as_dict())
    first = again.stages[0]
    assert (first.side, first.side_opposing, first.c_side, first.side0) == (chain.stages[0].side, True, 1.8 * FF, 0.4)
    assert again.stages[1].side is None
    for got, want in zip(evaluate(again, TAU, LOAD), evaluate(chain, TAU, LOAD)):
        assert got.tolist() == want.tolist()


def test_record_from_before_the_side_net_loads_without_one():
    data = sided().as_dict()
    for stage in data["chain"]:
        for name in SIDE:
            del stage[name]
    old = Chain.from_dict(data)
    assert [stage.side for stage in old.stages] == [None, None]
    for got, want in zip(evaluate(old, TAU, LOAD), evaluate(plain(), TAU, LOAD)):
        assert got.tolist() == want.tolist()


def test_side_net_with_a_garbled_device_fails_with_its_field():
    data = sided().as_dict()
    del data["chain"][0]["side"]["w_finger"]
    with pytest.raises(KeyError, match="w_finger"):
        Chain.from_dict(data)


# FLOW
@pytest.mark.parametrize("rising", [True, False])
def test_data_arc_runs_measure_the_side_net_and_hold_it_in_the_net6_runs(rising):
    arc, corner = _arc("A0_A10_S0"), kit.corner(CORNER)
    [[levels], [own]] = run_jobs([levels_job(arc, corner, rising), link_levels_job(arc, corner, 0, rising)], 1)
    nodes = levels["nodes"]
    runs = [job for job in chain_jobs(arc, corner, rising, nodes) if job.label.startswith("node")]
    assert len(runs) == 3
    for job in runs:
        assert f"VH_net5 n_net5 0 {nodes['net5']['after']:.6g}" in job.deck
    [(index, plans, _)], _ = link_jobs(arc, corner, rising, {0: own["nodes"]})
    assert index == 0 and [p["net"] for p in plans if p["name"] == "int"] == ["net5"]

    # with net5 held, net6 takes its charge evenly over its swing
    curve = np.array(run_jobs([runs[1]], 1)[0][0]["curve"]) / FF
    assert curve.max() < 1.1 * curve.min(), curve


def _arc(name):
    return next(a for a in arcs(MUX) if a.name == f"{MUX}/{name}")


# AGAINST NGSPICE
@pytest.mark.parametrize("edge", [pytest.param("rise", marks=pytest.mark.xfail(
    strict=True, reason="listed in signoff/pending as todo:model/side-node: net5's own 20-80% time, on the edge "
                        "where it stops short of its DC level, misses by 2.65 ps against a bound of 2.48 ps")),
    "fall"])
def test_side_net_of_the_mux_data_arc_against_ngspice(edge):
    # A0 at 18.6 ps into 1 fF with A1 = 0 and S = 0: net5 joins net6 through XP4
    corner, slew, load = kit.corner(CORNER), 18.6 * PS, 1 * FF
    tau, vdd = slew / 0.6, corner.vdd
    arc = _arc("A0_A10_S0")
    chain = characterize.load(CORNER, MUX)["arcs"][arc.name]["edges"][edge]["stage"]
    assert chain.stages[0].side is not None, "the model record has no side net; run zirc lib"
    [[waves]] = run_jobs([spice_job(arc, corner, edge, slew, load, step=0.05 * PS, stop=400 * PS)], 1)
    time = np.asarray(waves["time"])
    traces = {name: np.asarray(waves[name]) for name in ("net5", "net6")}
    traces["X"] = np.asarray(waves["out"])

    # each node over its own swing, 50% and then 20% and 80% of the way
    fractions = np.array([0.5, 0.2, 0.8])
    spice = {}
    for name, wave in traces.items():
        start, end = (wave[0], wave[-1]) if name == "net5" else ((vdd, 0.0) if wave[-1] < wave[0] else (0.0, vdd))
        times = [crossing(time, wave, start + f * (end - start)) for f in fractions]
        spice[name] = (times[0] - tau / 2, times[2] - times[1], start + fractions * (end - start))

    # the side net's levels in its stage's coordinates, where it falls
    levels = spice["net5"][2]
    own = levels if link_edge(arc, 0, edge) == "fall" else vdd - levels
    found, _ = chain.crossings(np.array([tau]), np.array([load]), inner=True,
                               side_levels=[own, [np.nan] * 3])
    model = {name: (found[0, row, 0] - tau / 2, found[0, row, 2] - found[0, row, 1])
             for name, row in (("net6", 0), ("X", 1), ("net5", 2))}
    misses = []
    for name in ("net5", "net6", "X"):
        for figure, got, want in zip(("delay", "slew"), model[name], spice[name][:2]):
            if not abs(got - want) <= max(0.05 * abs(want), 2 * PS):
                misses.append(f"{name} {figure} {got / PS:.2f} ps against {want / PS:.2f} ps")
    assert not misses, misses
