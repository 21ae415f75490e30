import copy
import math
import re
from dataclasses import replace

import numpy as np
import pytest

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import read_cell
from zirc.dcalc import calculators, reference, sample
from zirc.flow import characterize, library
from zirc.model.arcs import arcs, ports
from zirc.nets import generate, ladder, pi
from zirc.flow.jobs.transient import tran_job
from zirc.nets.tree import Pin, Segment, Tree
from zirc.spice.deck import corner_header
from zirc.spice.measure import MeasureError
from zirc.spice.pool import run_jobs

CORNER = "typ_1p20V_25C"
CASES = kit.ROOT / "tests" / "cases" / "nets"
FF, PS = 1e-15, 1e-12
HEADER = "* corner header"
NETLIST = "/cells.spice"


@pytest.fixture(scope="module")
def points():
    return sample.of_corner(kit.corner(CORNER)).points


def _deck(point):
    return reference.text(point.tree, point.arc, point.input_edge, HEADER, NETLIST)


def _instances(deck):
    """{instance: (cell, {port: node})} of the deck's X lines."""
    out = {}
    for line in deck.splitlines():
        if line.startswith("X"):
            words = line.split()
            cell = words[-1]
            out[words[0][1:]] = (cell, dict(zip(ports(cell), words[1:-1])))
    return out


def _elements(deck, prefix):
    return [line.split() for line in deck.splitlines() if line.startswith(prefix)]


def _verilog(tree):
    """{instance: (cell, {port: net})} of the net's committed Verilog."""
    text = (CASES / tree.family / f"{tree.name}.v").read_text()
    out = {}
    for cell, name, wiring in re.findall(r"^\s+(sg13g2_\w+) (\w+) \((.*)\);$", text, re.M):
        out[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", wiring)))
    return out


# DECK
@pytest.mark.parametrize("name", sample.NETS)
def test_deck_sinks_follow_the_verilog(points, name):
    point = next(p for p in points if p.tree.name == name)
    deck = _deck(point)
    names = reference.node_names(point.tree)
    instances = _instances(deck)
    verilog = _verilog(point.tree)
    capacitors = {words[1]: words for words in _elements(deck, "C") if not words[0].startswith("CW")}
    sinks = {sink.instance: sink for sink in point.tree.sinks}

    assert set(instances) - {"drv"} == set(verilog) - {"drv"} == set(sinks)
    for instance, (cell, wiring) in verilog.items():
        if instance == "drv":
            continue
        deck_cell, nodes = instances[instance]
        assert deck_cell == cell
        output = read_cell(cell).output
        [pin] = [port for port, net in wiring.items() if net == point.tree.name]
        assert pin == sinks[instance].pin
        assert nodes[pin] == names[sinks[instance].node]

        # every other input held at a rail, under which the pin switches the output
        held = {port: {"vdd": 1, "vss": 0}[nodes[port]] for port, net in wiring.items() if net == "side"}
        assert set(held) == set(read_cell(cell).inputs) - {pin}
        low = switch.evaluate(cell, held | {pin: 0})[output]
        high = switch.evaluate(cell, held | {pin: 1})[output]
        assert {low, high} == {0, 1}

        assert nodes[output] != "0" and wiring[output] == nodes[output]
        assert capacitors.pop(nodes[output])[2:] == ["0", "2e-15"]
        assert (nodes["VDD"], nodes["VSS"]) == ("vdd", "vss")
    assert capacitors == {}


@pytest.mark.parametrize("name", sample.NETS)
def test_deck_wire_totals_are_the_generators(points, name):
    point = next(p for p in points if p.tree.name == name)
    generated = generate.find(name)
    deck = _deck(point)
    resistors = _elements(deck, "RW")
    capacitors = _elements(deck, "CW")
    assert len(resistors) == len(generated.segments)
    assert sum(float(words[3]) for words in resistors) == pytest.approx(generated.resistance, rel=1e-9, abs=0)
    total = sum(float(words[3]) for words in capacitors) / FF
    assert total == pytest.approx(generated.wire_capacitance / FF, rel=1e-9, abs=0)
    assert all(words[2] == "0" for words in capacitors)
    nodes = {words[i] for words in resistors for i in (1, 2)}
    assert {words[1] for words in capacitors} <= nodes
    assert len(nodes) == len(generated.nodes())


def test_driver_sits_on_the_root_through_the_zero_volt_source(points):
    for point in points:
        deck = _deck(point)
        cell, nodes = _instances(deck)["drv"]
        assert cell == point.arc.cell
        assert (nodes[point.arc.pin], nodes[point.arc.output]) == ("in", "pin")
        assert "VNET pin root 0" in deck.splitlines()
        assert _elements(deck, "RW")[0][1] == "root"
        ramp = "pwl(0 0 {t0} 0 {t0+slew/0.6} {vdd})" if point.input_edge == "rise" else \
            "pwl(0 {vdd} {t0} {vdd} {t0+slew/0.6} 0)"
        assert f"VIN in 0 {ramp}" in deck.splitlines()
        assert deck.startswith(f"* zirc net reference of {point.tree.name} driven by {point.arc.cell}")


def test_run_takes_the_slew_and_the_pin_edge(points):
    for point in points:
        [run] = reference.job(point, HEADER, NETLIST).points
        assert run["params"]["slew"] / PS == pytest.approx(96.6, rel=1e-9, abs=0)
        assert run["args"]["t_in50"] / PS == pytest.approx(20 + 96.6 / 0.6 / 2, rel=1e-9, abs=0)
        assert run["args"]["out_rising"] == (point.output_edge == "rise")
        assert run["measure"] == "zirc.dcalc.reference:pin_edge"


def test_run_length_follows_the_net(points):
    by_net = {}
    for point in points:
        if point.arc.cell == "sg13g2_inv_2" and point.input_edge == "rise":
            by_net[point.tree.name] = reference.span(point.tree, point.arc, point.output_edge, point.slew, CORNER)
    short, long = by_net["line_metal2_50um"], by_net["line_metal1_2000um"]
    assert short.resistance == long.resistance
    assert long.tau > 10 * short.tau
    assert long.stop > short.stop + 6 * (long.tau - short.tau) * 0.99
    assert long.step > short.step


def test_a_load_free_liberty_gives_no_run_length(points, monkeypatch):
    point = points[0]
    flat = ([0.01, 0.1], [0.001, 0.1], np.full((2, 2), 0.05))
    monkeypatch.setattr(reference.read, "timing_tables", lambda *args: {kind: flat for kind in
                                                                          ("cell_rise", "cell_fall")})
    with pytest.raises(reference.NetDeckError, match="no driver resistance"):
        reference.span(point.tree, point.arc, point.output_edge, point.slew, CORNER)


def test_nodes_that_clash_once_sanitised_fail():
    driver = Pin("d:Y", "d", "sg13g2_inv_2", "Y")
    segments = [Segment("d:Y", "n:1", 1.0, "Metal1"), Segment("n:1", "n_1", 1.0, "Metal1")]
    tree = Tree("clash", "lines", driver, segments, {"n:1": 1e-15}, [Pin("n_1", "s1", "sg13g2_inv_2", "A")])
    with pytest.raises(reference.NetDeckError, match="share a deck node"):
        reference.node_names(tree)


def test_unconnected_port_fails():
    with pytest.raises(reference.NetDeckError, match="port A of sg13g2_inv_2"):
        reference.instance("s1", "sg13g2_inv_2", {"Y": "out"})


# MEASURE
class Waves:
    """Stand-in for ngspice: an RC charge of the pin and the current that makes it."""

    def __init__(self, rising, vdd=1.2, tau=100 * PS, capacitance=50 * FF, stop=1000 * PS):
        self.vdd, self.rising = vdd, rising
        self.time = np.linspace(0, stop, 20001)
        shape = 1 - np.exp(-self.time / tau)
        self.pin = vdd * shape if rising else vdd * (1 - shape)
        self.current = (1 if rising else -1) * capacitance * vdd / tau * np.exp(-self.time / tau)

    def vector(self, name):
        # two sink nodes: one behind a further 100 ps, one 200 ps behind, with their own shapes
        later = {"n_a": 200 * PS, "n_b": 300 * PS}
        if name in later:
            shape = 1 - np.exp(-self.time / later[name])
            return self.vdd * shape if self.rising else self.vdd * (1 - shape)
        return {"time": self.time, "pin": self.pin, "i(vnet)": self.current}[name]


@pytest.mark.parametrize("rising", [True, False])
def test_measure_of_an_rc_pin(rising):
    result = reference.pin_edge(Waves(rising), 1.2, 10 * PS, rising)
    assert result["delay"] / PS == pytest.approx(100 * np.log(2) - 10, rel=1e-5, abs=0)
    assert result["slew"] / PS == pytest.approx(100 * np.log(4), rel=1e-5, abs=0)
    # up to the 50% point the source has moved half the capacitor's charge
    assert result["charge"] / 1e-15 == pytest.approx((1 if rising else -1) * 50 * 0.6, rel=1e-5, abs=0)
    assert result["sinks"] == []


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", [("n_a", "n_b"), ("n_b", "n_a")])
def test_measure_of_each_sink_in_its_order(rising, order):
    result = reference.pin_edge(Waves(rising, stop=3000 * PS), 1.2, 10 * PS, rising, sinks=list(order))
    taus = {"n_a": 200.0, "n_b": 300.0}
    assert [s["delay"] / PS for s in result["sinks"]] == pytest.approx([taus[n] * np.log(2) - 10 for n in order],
                                                                       rel=1e-5, abs=0)
    assert [s["slew"] / PS for s in result["sinks"]] == pytest.approx([taus[n] * np.log(4) for n in order],
                                                                      rel=1e-5, abs=0)


def test_a_sink_short_of_its_far_threshold_fails():
    # the run stops where the pin is past 80% but the slower sink is not
    with pytest.raises(MeasureError, match="net x: sink node n_b no rising crossing"):
        reference.pin_edge(Waves(True, stop=400 * PS), 1.2, 10 * PS, True, label="net x", sinks=["n_a", "n_b"])


@pytest.mark.parametrize("rising", [True, False])
def test_a_pin_short_of_its_far_threshold_fails(rising):
    # the run stops where the pin has moved 70%, short of 80%
    waves = Waves(rising, stop=100 * PS * np.log(1 / 0.3))
    with pytest.raises(MeasureError, match="net x: driver pin no"):
        reference.pin_edge(waves, 1.2, 10 * PS, rising, label="net x")


def test_charge_stops_at_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([1.0, 1.0, 3.0, 3.0])
    assert reference.charge_until(time, current, 1.5) == pytest.approx(1.0 + 0.5 * (1.0 + 2.0) / 2, rel=1e-12, abs=0)
    assert reference.charge_until(time, current, 3.0) == pytest.approx(6.0, rel=1e-12, abs=0)


# NGSPICE
def test_a_lumped_load_gives_what_the_characterisation_deck_gives():
    # one milliohm into 11.37 fF, the load of 50 um of Metal2 and an inv_2 pin
    corner = kit.corner(CORNER)
    arc = arcs("sg13g2_inv_2")[0]
    load = 11.37 * FF
    tree = Tree("lumped", "lines", Pin("drv:Y", "drv", arc.cell, "Y"), [Segment("drv:Y", "n:1", 1e-3, "Metal1")],
                {"n:1": load}, [])
    points = [sample.Point(corner, tree, arc, {}, edge, 96.6 * PS) for edge in sample.INPUT_EDGES]
    jobs = [reference.job(p, corner_header(corner), str(kit.cell_spice())) for p in points]
    jobs += [tran_job(arc, corner, p.output_edge, [(96.6 * PS, load, 60 * PS, 40 * PS)]) for p in points]
    results = [result[0] for result in run_jobs(jobs, 2)]
    for point, net, cell in zip(points, results[:2], results[2:]):
        assert net["delay"] / PS == pytest.approx(cell["delay"] / PS, rel=0, abs=0.1)
        assert net["slew"] / PS == pytest.approx(cell["slew"] / PS, rel=0, abs=0.1)
        sign = 1 if point.output_edge == "rise" else -1
        assert sign * net["charge"] / (corner.vdd / 2) / FF == pytest.approx(load / FF, rel=0.005, abs=0)


def test_ceff_holds_the_charge_to_the_pin_50_percent(points):
    from zirc.dcalc import bench

    corner = kit.corner(CORNER)
    chosen = [p for p in points if (p.tree.name, p.arc.cell) == ("line_metal1_2000um", "sg13g2_inv_2")]
    runs = run_jobs([reference.job(p, corner_header(corner), str(kit.cell_spice())) for p in chosen], 2)
    charged, ceff = {}, {}
    for point, [spice] in zip(chosen, runs):
        sign = 1 if point.output_edge == "rise" else -1
        assert sign * spice["charge"] > 0, f"the net gives charge back on the pin's {point.output_edge} edge"
        charged[point.output_edge] = sign * spice["charge"] / (corner.vdd / 2) / FF
        # Ceff of the delay as the bench takes it, on the sink pins at their settled input slew
        ceff[point.output_edge] = bench._calculate(point)[0]["ceff"]["delay"].ceff / FF
    assert sorted(charged) == ["fall", "rise"]
    figures = ", ".join(f"pin {edge} Ceff {ceff[edge]:.2f} fF against {charged[edge]:.2f} fF" for edge in charged)
    # a swapped edge turns the order round
    assert (ceff["rise"] > ceff["fall"]) == (charged["rise"] > charged["fall"]), figures
    assert all(abs(ceff[edge] / charged[edge] - 1) <= 0.15 for edge in charged), figures


# SAMPLE
def test_sample_nets_are_the_named_kinds():
    plans = {plan.name: plan for plan in generate.plans()}
    line, ladder, tree, short = (plans[name] for name in sample.NETS)
    assert [(p.layer, p.length / generate.UM) for p in line.pieces] == [("Metal1", pytest.approx(2000, abs=1e-9))]
    assert [(p.layer, p.length / generate.UM) for p in short.pieces] == [("Metal2", pytest.approx(50, abs=1e-9))]

    vias = [plan.name for plan in plans.values() if plan.family == "ladders"
            and {(p.layer, p.via_to) for p in plan.pieces if p.via_to} == {("Metal1", "Metal5"), ("Metal5", "Metal1")}]
    assert vias == [ladder.name]

    trees = [t for t in generate.families() if t.family == "trees"]
    most = max(len(t.sinks) for t in trees)
    crowded = [t for t in trees if len(t.sinks) == most]
    assert tree.name in {t.name for t in crowded}
    assert max(crowded, key=lambda t: len({(s.cell, s.pin) for s in t.sinks})).name == tree.name


def test_sample_points_at_a_corner(points):
    assert len(points) == len(sample.NETS) * len(sample.DRIVERS) * len(sample.INPUT_EDGES)
    keys = {(p.tree.name, p.arc.cell, p.input_edge) for p in points}
    assert len(keys) == len(points)
    for point in points:
        assert point.tree.driver.cell == point.arc.cell
        assert point.slew / PS == pytest.approx(96.6, rel=1e-9, abs=0)
    edges = {(p.arc.cell, p.input_edge): p.output_edge for p in points}
    assert edges == {("sg13g2_inv_2", "rise"): "fall", ("sg13g2_inv_2", "fall"): "rise",
                     ("sg13g2_buf_8", "rise"): "rise", ("sg13g2_buf_8", "fall"): "fall"}


def _written(cells):
    return lambda corner: {"cells": {cell: [arc.name for arc in arcs(cell)] for cell in cells}}


def test_a_corner_without_buf_8_keeps_inv_2_and_says_so(monkeypatch):
    monkeypatch.setattr(library, "written", _written([c for c in kit.CELLS if c != "sg13g2_buf_8"]))
    plan = sample.of_corner(kit.corner(CORNER))
    assert {p.arc.cell for p in plan.points} == {"sg13g2_inv_2"}
    assert any("sg13g2_buf_8 is not in the typ_1p20V_25C Liberty" in line for line in plan.left_out)
    # the ladder's sink is a buf_8, so that net goes too
    assert any(line.startswith("ladder_via_metal1_metal5_2000um is left out") for line in plan.left_out)
    assert "ladder_via_metal1_metal5_2000um" not in {p.tree.name for p in plan.points}
    assert len(plan.points) == 3 * len(sample.INPUT_EDGES)


def test_a_corner_without_inv_2_keeps_buf_8(monkeypatch):
    monkeypatch.setattr(library, "written", _written([c for c in kit.CELLS if c != "sg13g2_inv_2"]))
    plan = sample.of_corner(kit.corner(CORNER))
    assert {p.arc.cell for p in plan.points} == {"sg13g2_buf_8"}
    # every net but the ladder has an inv_2 sink
    assert {p.tree.name for p in plan.points} == {"ladder_via_metal1_metal5_2000um"}


def test_a_corner_with_neither_driver_fails(monkeypatch):
    monkeypatch.setattr(library, "written", _written(["sg13g2_nand3_1", "sg13g2_a21oi_1"]))
    with pytest.raises(sample.SampleError, match="neither driver"):
        sample.of_corner(kit.corner(CORNER))


def test_a_missing_manifest_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "LIB_DIR", tmp_path / "lib")
    with pytest.raises(FileNotFoundError, match="make lib"):
        sample.of_corner(kit.corner(CORNER))


SLEWS = [30 * PS, 100 * PS, 300 * PS, 1000 * PS]


def _table(*charges):
    """pin_levels of one pin and edge, the same charges at every slew unless one list per slew is given."""
    if not isinstance(charges[0], list):
        charges = [list(charges)] * len(SLEWS)
    return {"slews": list(SLEWS), "levels": [list(q) for q in charges]}


def _levels(monkeypatch, levels):
    """Every sink record with pin_levels from levels(cell, pin, edge), or without them where it gives None."""
    real = characterize.load

    def load(corner_name, cell):
        record = copy.deepcopy(real(corner_name, cell))
        for pin in record["pins"]:
            for edge in ("rise", "fall"):
                value = levels(cell, pin, edge)
                if value is None:
                    del record["pin_levels"][pin][edge]
                else:
                    record["pin_levels"][pin][edge] = value
        return record

    monkeypatch.setattr(characterize, "load", load)


def _record(rise, fall):
    return {"cell": "sg13g2_inv_2", "pins": {"A": {"rise": 5 * FF, "fall": 5 * FF}},
            "pin_levels": {"A": {"rise": rise, "fall": fall}}}


def _capacitance(record, edge, kind, slew):
    return sample.pin_capacitance(record, kit.corner(CORNER), "A", edge, kind, slew) / FF


# PIN LEVELS
def test_the_first_pass_takes_the_whole_swing_pin_on_the_drivers_output_edge(points):
    for point in points:
        for sink in point.tree.sinks:
            whole = characterize.load(CORNER, sink.cell)["pins"][sink.pin][point.output_edge]
            assert sink.capacitance / FF == pytest.approx(whole / FF, rel=1e-12, abs=0)
        assert [r["cell"] for r in point.sinks] == [s.cell for s in point.tree.sinks]


def test_sink_pins_take_the_drivers_output_edge(monkeypatch):
    # rise q20, q50, q80 of 0.6, 1.8, 4.2 fC, fall of 1.2, 3.0, 4.8 fC
    charges = {"rise": _table(0.6 * FF, 1.8 * FF, 4.2 * FF), "fall": _table(1.2 * FF, 3.0 * FF, 4.8 * FF)}
    _levels(monkeypatch, lambda cell, pin, edge: charges[edge])
    vdd = kit.corner(CORNER).vdd
    delay = {"rise": 1.8 / (vdd / 2), "fall": 3.0 / (vdd / 2)}
    slew = {"rise": 3.6 / (0.6 * vdd), "fall": 3.6 / (0.6 * vdd)}
    plan = sample.of_corner(kit.corner(CORNER))
    for point in plan.points:
        count = len(point.tree.sinks)
        delay_tree, slew_tree = point.at("delay", 50 * PS), point.at("slew", 50 * PS)
        assert [s.capacitance / FF for s in delay_tree.sinks] == pytest.approx([delay[point.output_edge]] * count,
                                                                                 rel=1e-12, abs=0)
        assert [s.capacitance / FF for s in slew_tree.sinks] == pytest.approx([slew[point.output_edge]] * count,
                                                                                rel=1e-12, abs=0)
        assert slew_tree.segments == point.tree.segments and slew_tree.driver == point.tree.driver
    assert {(p.arc.cell, p.input_edge, p.at("delay", 50 * PS).sinks[0].capacitance / FF) for p in plan.points
            if p.tree.name == "line_metal1_2000um"} == {("sg13g2_inv_2", "rise", delay["fall"]),
                                                         ("sg13g2_inv_2", "fall", delay["rise"]),
                                                         ("sg13g2_buf_8", "rise", delay["rise"]),
                                                         ("sg13g2_buf_8", "fall", delay["fall"])}


def test_slew_pins_take_the_charge_between_20_and_80_percent():
    # equal q50 and unequal q80 - q20 in both orders of the edges
    vdd = kit.corner(CORNER).vdd
    for rise, fall in (([1.0 * FF, 2.0 * FF, 2.5 * FF], [0.5 * FF, 2.0 * FF, 4.0 * FF]),
                       ([0.5 * FF, 2.0 * FF, 4.0 * FF], [1.0 * FF, 2.0 * FF, 2.5 * FF])):
        record = _record(_table(*rise), _table(*fall))
        for edge, (q20, q50, q80) in (("rise", rise), ("fall", fall)):
            assert _capacitance(record, edge, "delay", 96 * PS) == pytest.approx(q50 / FF / (vdd / 2), rel=1e-12, abs=0)
            assert _capacitance(record, edge, "slew", 96 * PS) == pytest.approx((q80 - q20) / FF / (0.6 * vdd),
                                                                                rel=1e-12, abs=0)


RISING_Q50 = [[0.5 * FF, q * FF, 10 * FF] for q in (1.0, 2.0, 4.0, 8.0)]


@pytest.mark.parametrize("slew, rise, fall", [
    (30 * PS, 1.0, 8.0),                                  # on the first run
    (math.sqrt(30 * 100) * PS, 1.5, 6.0),                 # halfway in log slew between the first two
    (200 * PS, 2.0 + 2.0 * math.log(2) / math.log(3), 4.0 - 2.0 * math.log(2) / math.log(3)),
    (math.sqrt(300 * 1000) * PS, 6.0, 1.5),               # in the last interval
    (1000 * PS, 8.0, 1.0),
    (10 * PS, 1.0, 8.0),                                  # held below the first
    (5000 * PS, 8.0, 1.0),                                # and above the last
])
def test_pin_levels_are_linear_in_log_slew_and_held_at_the_ends(slew, rise, fall):
    # q50 of 1, 2, 4 and 8 fC from 30 to 1000 ps on the rise edge, and the other way round on the fall edge
    record = _record(_table(*RISING_Q50), _table(*RISING_Q50[::-1]))
    vdd = kit.corner(CORNER).vdd
    assert _capacitance(record, "rise", "delay", slew) == pytest.approx(rise / (vdd / 2), rel=1e-9, abs=0)
    assert _capacitance(record, "fall", "delay", slew) == pytest.approx(fall / (vdd / 2), rel=1e-9, abs=0)
    # q20 and q80 are the same at every run, so the slew pin stays where it is
    assert _capacitance(record, "rise", "slew", slew) == pytest.approx(9.5 / (0.6 * vdd), rel=1e-9, abs=0)


def test_pin_levels_just_either_side_of_a_run():
    record = _record(_table(*RISING_Q50), _table(*RISING_Q50))
    below, above = (_capacitance(record, "rise", "delay", t) for t in (99.9 * PS, 100.1 * PS))
    middle = _capacitance(record, "rise", "delay", 100 * PS)
    assert below < middle < above
    assert middle == pytest.approx(2.0 / (kit.corner(CORNER).vdd / 2), rel=1e-12, abs=0)


@pytest.mark.parametrize("slew", [0.0, -30 * PS, float("nan"), float("inf")])
def test_a_bad_sink_slew_fails(slew):
    record = _record(_table(*RISING_Q50), _table(*RISING_Q50))
    with pytest.raises(sample.SampleError, match=f"sink input slew {slew} s must be positive and finite"):
        _capacitance(record, "rise", "delay", slew)


def test_a_record_of_one_slew_fails_naming_cell_pin_and_edge(monkeypatch):
    # a record made before the charge runs at several slews has the three charges and no slews
    garbled = ("sg13g2_nor2_2", "B", "fall")
    _levels(monkeypatch, lambda *where: [1.0 * FF, 2.0 * FF, 3.0 * FF] if where == garbled
            else _table(1.0 * FF, 2.0 * FF, 3.0 * FF))
    with pytest.raises(sample.SampleError, match=r"the typ_1p20V_25C model record of sg13g2_nor2_2 has pin_levels for "
                                                 r"pin B on its fall edge without the input slews of its charge runs "
                                                 r"\(rebuild it with `make lib`\)"):
        sample.of_corner(kit.corner(CORNER))


def test_the_records_pin_levels_lie_inside_the_whole_swing():
    # a pin draws charge all through its input edge, so the levels rise and stay short of the whole swing
    corner = kit.corner(CORNER)
    for cell in {s.cell for tree in sample.nets() for s in tree.sinks}:
        record = characterize.load(CORNER, cell)
        for pin, edges in record["pins"].items():
            for edge, whole in edges.items():
                table = record["pin_levels"][pin][edge]
                assert [t / PS for t in table["slews"]] == pytest.approx([30, 100, 300, 1000], rel=1e-12, abs=0)
                for slew, (q20, q50, q80) in zip(table["slews"], table["levels"]):
                    assert 0 < q20 < q50 < q80 < whole * corner.vdd, f"{cell} pin {pin} {edge} at {slew}"


@pytest.mark.parametrize("levels, message", [
    (None, "has no pin_levels for pin A on its rise edge"),
    (_table([1.0 * FF, 2.0 * FF, 3.0 * FF], [1.0 * FF, 2.0 * FF], [1.0 * FF, 2.0 * FF, 3.0 * FF],
            [1.0 * FF, 2.0 * FF, 3.0 * FF]),
     r"gives pin A \[1e-15, 2e-15\] on its rise edge at 100 ps where the charges at 20, 50 and 80%"),
    (_table(1.0 * FF, float("nan"), 4.0 * FF), r"gives pin A \[1e-15, nan, 4e-15\] on its rise edge at 30 ps"),
    ({"slews": list(SLEWS), "levels": ["1e-15 2e-15 3e-15"] * 4}, "gives pin A '1e-15 2e-15 3e-15' on its rise edge "
                                                                  "at 30 ps"),
    (_table(2.0 * FF, 1.0 * FF, 3.0 * FF), "gives pin A charges 2e-15, 1e-15 and 3e-15 C at 20, 50 and 80% of its "
                                           "rise edge at 30 ps, which do not rise from zero"),
    (_table(1.0 * FF, 3.0 * FF, 2.0 * FF), "gives pin A charges 1e-15, 3e-15 and 2e-15 C at 20, 50 and 80%"),
    (_table(0.0, 1.0 * FF, 2.0 * FF), "gives pin A charges 0, 1e-15 and 2e-15 C"),
    ({"slews": [30 * PS, 100 * PS], "levels": [[1.0 * FF, 2.0 * FF, 3.0 * FF]]},
     "gives pin A .* on its rise edge where the charges of 2 runs are wanted"),
    ({"slews": [100 * PS, 30 * PS], "levels": [[1.0 * FF, 2.0 * FF, 3.0 * FF]] * 2},
     "gives pin A input slews .* on its rise edge, which are not positive and rising"),
    ({"slews": [], "levels": []}, r"gives pin A input slews \[\] on its rise edge"),
    ({"slews": [30 * PS], "charges": [[1.0 * FF, 2.0 * FF, 3.0 * FF]]},
     "has pin_levels for pin A on its rise edge without the input slews of its charge runs"),
])
def test_a_garbled_pin_level_fails(monkeypatch, levels, message):
    garbled = ("sg13g2_inv_2", "A", "rise")
    _levels(monkeypatch, lambda *where: levels if where == garbled else _table(1.0 * FF, 2.0 * FF, 3.0 * FF))
    with pytest.raises(sample.SampleError, match=f"the typ_1p20V_25C model record of sg13g2_inv_2 {message}"):
        sample.of_corner(kit.corner(CORNER))


def test_a_record_without_pin_levels_fails(monkeypatch):
    real = characterize.load

    def load(corner_name, cell):
        record = copy.deepcopy(real(corner_name, cell))
        if cell == "sg13g2_nor2_2":
            del record["pin_levels"]
        return record

    monkeypatch.setattr(characterize, "load", load)
    with pytest.raises(sample.SampleError, match=r"model record of sg13g2_nor2_2 has no pin_levels \(rebuild it"):
        sample.of_corner(kit.corner(CORNER))


def test_a_record_without_the_sink_pin_fails(monkeypatch):
    real = characterize.load

    def load(corner_name, cell):
        record = copy.deepcopy(real(corner_name, cell))
        if cell == "sg13g2_nor2_2":
            del record["pins"]["B"]
        return record

    monkeypatch.setattr(characterize, "load", load)
    with pytest.raises(sample.SampleError, match="sg13g2_nor2_2 has no pin B"):
        sample.of_corner(kit.corner(CORNER))


def test_the_generators_tree_is_left_as_it_is(points):
    generated = generate.find("line_metal1_2000um")
    kept = sample.nets()[0]
    assert kept.driver == generated.driver
    assert [s.capacitance for s in kept.sinks] == [s.capacitance for s in generated.sinks]


# REDUCTIONS UNDER THE TRANSISTOR DRIVER
def _pins_as_wire(tree):
    """The tree with each sink pin moved into the wire capacitance of its node, and no sink cells."""
    capacitance = dict(tree.capacitance)
    for sink in tree.sinks:
        capacitance[sink.node] = capacitance.get(sink.node, 0.0) + sink.capacitance
    return Tree(tree.name, tree.family, tree.driver, list(tree.segments), capacitance, [])


def _sections(name, driver, elements):
    """A net of lumped sections: C at the driver, then R and C in turn."""
    caps, resistances = elements[0::2], elements[1::2]
    nodes = [driver.node] + [f"{name}:{k}" for k in range(1, len(caps))]
    segments = [Segment(a, b, r, "Metal1") for a, b, r in zip(nodes, nodes[1:], resistances)]
    return Tree(name, "ladders", driver, segments, dict(zip(nodes, caps)), [])


def test_buf_8_sees_the_same_pin_slew_from_the_ladder_as_from_the_via_ladder_tree(points):
    # ngspice of the transistor driver on the whole tree, its two-section ladder and its pi (R18)
    corner = kit.corner(CORNER)
    chosen = [p for p in points if (p.tree.name, p.arc.cell) == ("ladder_via_metal1_metal5_2000um", "sg13g2_buf_8")]
    assert len(chosen) == 2
    jobs, shapes = [], []
    for point in chosen:
        whole = _pins_as_wire(point.tree)
        model = ladder.of_tree(point.tree)
        reduced = pi.of_tree(point.tree)
        for net in (whole, _sections("ladder", whole.driver, [model.c1, model.r1, model.c2, model.r2, model.c3]),
                    _sections("pi", whole.driver, [reduced.c_near, reduced.r_pi, reduced.c_far])):
            jobs.append(reference.job(replace(point, tree=net), corner_header(corner), str(kit.cell_spice())))
            shapes.append((point.output_edge, net.name))
    slews = {shape: result[0]["slew"] / PS for shape, result in zip(shapes, run_jobs(jobs, 2))}
    for edge in ("rise", "fall"):
        whole = slews[(edge, "ladder_via_metal1_metal5_2000um")]
        figures = (f"pin {edge}: tree {whole:.2f} ps, ladder {slews[(edge, 'ladder')]:.2f} ps, "
                   f"pi {slews[(edge, 'pi')]:.2f} ps")
        assert slews[(edge, "ladder")] == pytest.approx(whole, rel=0.05, abs=0), figures
        assert abs(slews[(edge, "ladder")] - whole) < abs(slews[(edge, "pi")] - whole), figures


def test_nor2_2_rise_and_fall_each_match_their_own_ngspice_run():
    # the pull-ups of sg13g2_nor2_2 are in series, so its rising pin is the slower, on 2000 um of Metal1
    corner = kit.corner(CORNER)
    tree = sample.driven_by(sample._tree("line_metal1_2000um"), "sg13g2_nor2_2")
    arc = sample.driver_arc("sg13g2_nor2_2", library.written(CORNER)["cells"]["sg13g2_nor2_2"])
    record = characterize.load(CORNER, "sg13g2_nor2_2")
    points = []
    for edge in sample.INPUT_EDGES:
        point = sample.Point(corner, tree, arc, record, edge, sample.slew_of("sg13g2_nor2_2"))
        pinned, sinks = sample.with_pins(tree, corner, point.output_edge)
        points.append(replace(point, tree=pinned, sinks=sinks))
    runs = run_jobs([reference.job(p, corner_header(corner), str(kit.cell_spice())) for p in points], 2)
    figures = {}
    for point, [spice] in zip(points, runs):
        pinned, sink = point.charged(spice["slew"])
        model = calculators.pin("ladder", pinned, record, point.slew, point.input_edge, arc.name, sink=sink)
        figures[point.output_edge] = (spice["delay"] / PS, spice["slew"] / PS, model.delay / PS, model.slew / PS)
    said = "; ".join(f"pin {edge}: ngspice {d:.2f} ps and {s:.2f} ps, ladder {md:.2f} ps and {ms:.2f} ps"
                     for edge, (d, s, md, ms) in figures.items())
    assert figures["rise"][1] > 1.5 * figures["fall"][1], said
    for spice_delay, spice_slew, delay, slew in figures.values():
        assert abs(delay - spice_delay) <= max(0.05 * spice_delay, 2.0), said
        assert abs(slew - spice_slew) <= max(0.05 * spice_slew, 2.0), said
