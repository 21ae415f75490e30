import json

import pytest

from zirc.flow import characterize
from zirc.nets import generate, moments
from zirc.nets.generate import Piece
from zirc.nets.tree import Pin, Segment, Tree

UM, FF = 1e-6, 1e-15
METAL2 = (0.103 / 0.20, (1.81e-5 * 0.20 + 2 * 4.47e-5) * 1e3)     # ohm/um and fF/um from the tech LEF
METAL5 = (0.103 / 0.20, (7.13e-6 * 0.20 + 2 * 4.37e-5) * 1e3)


@pytest.fixture(scope="module")
def nets():
    return {tree.name: tree for tree in generate.families()}


def test_count_per_family(nets):
    counts = {family: sum(t.family == family for t in nets.values()) for family in generate.FAMILIES}
    assert counts == {"lines": 15, "ladders": 7, "trees": 10}


def test_same_nets_every_time(nets):
    assert generate.families() == list(nets.values())


def test_every_net_is_a_tree_of_known_pins(nets):
    for tree in nets.values():
        tree.check()
        assert (tree.driver.instance, tree.driver.cell, tree.driver.pin) == generate.DRIVER
        assert all((s.cell, s.pin) in generate.INPUTS and s.capacitance > 0 for s in tree.sinks)
    cells = {s.cell for tree in nets.values() for s in tree.sinks}
    assert cells == {cell for cell, _ in generate.INPUTS}


def test_line_by_hand(nets):
    line = nets["line_metal2_1000um"]
    assert [(s.instance, s.cell, s.pin) for s in line.sinks] == [("s1", "sg13g2_inv_2", "A")]
    assert line.wire_length == pytest.approx(1000 * UM, rel=1e-6, abs=0)
    assert line.resistance == pytest.approx(1000 * METAL2[0], rel=1e-6, abs=0)
    assert line.wire_capacitance / FF == pytest.approx(1000 * METAL2[1], rel=1e-6, abs=0)
    assert nets["line_metal1_2000um"].resistance == pytest.approx(2000 * 0.135 / 0.16, rel=1e-6, abs=0)


def test_ladders_by_hand(nets):
    taper = nets["ladder_taper_metal2_1000um"]
    widths = (1.0, 0.8, 0.6, 0.4, 0.2)
    assert len(taper.sinks) == 1 and taper.wire_length == pytest.approx(1000 * UM, rel=1e-6, abs=0)
    assert taper.resistance == pytest.approx(sum(200 * 0.103 / w for w in widths), rel=1e-6, abs=0)
    assert taper.wire_capacitance / FF == pytest.approx(sum(200 * (1.81e-5 * w + 2 * 4.47e-5) * 1e3 for w in widths), rel=1e-6, abs=0)

    # five runs on each layer and nine stacks of Via2, Via3 and Via4 at 20 ohm a cut
    stacked = nets["ladder_via_metal2_metal5_1000um"]
    assert stacked.resistance == pytest.approx(500 * METAL2[0] + 500 * METAL5[0] + 9 * 60, rel=1e-6, abs=0)
    assert stacked.wire_capacitance / FF == pytest.approx(500 * METAL2[1] + 500 * METAL5[1], rel=1e-6, abs=0)
    assert sum(s.layer == "Via2+Via3+Via4" for s in stacked.segments) == 9


def test_trees_by_hand(nets):
    trees = [t for t in nets.values() if t.family == "trees"]
    assert sorted(len(t.sinks) for t in trees) == [2, 2, 3, 4, 4, 5, 6, 7, 8, 8]
    assert max(t.wire_length for t in trees) <= 1500 * UM * (1 + 1e-12)

    # 300 um of trunk, two branches of 200 um and four of 150 um, on Metal2 from the seed
    balanced = nets["tree_balanced_4"]
    assert {s.layer for s in balanced.segments} == {"Metal2"}
    assert balanced.wire_length == pytest.approx(1300 * UM, rel=1e-6, abs=0)
    assert balanced.wire_capacitance / FF == pytest.approx(1300 * METAL2[1], rel=1e-6, abs=0)
    assert sum(s.capacitance for s in balanced.sinks) == pytest.approx(4 * balanced.sinks[0].capacitance, rel=1e-6, abs=0)


def test_pin_capacitance():
    assert generate.pin_capacitance("sg13g2_inv_2", "A") == pytest.approx(6.72 * FF, rel=1e-2, abs=0)

    # the Liberty's figure is the model record's mean, rounded by the writer
    charges = json.loads(characterize.path_of(generate.PIN_CORNER, "sg13g2_buf_8").read_text())["pins"]["A"]
    assert generate.pin_capacitance("sg13g2_buf_8", "A") == pytest.approx(0.5 * (charges["rise"] + charges["fall"]),
                                                                          rel=1e-5, abs=0)


def test_pin_capacitance_of_a_cell_without_liberty(tmp_path, monkeypatch):
    from zirc.flow import library

    monkeypatch.setattr(library, "path_of", lambda corner: tmp_path / "absent.lib")
    generate.pin_capacitance.cache_clear()
    charges = json.loads(characterize.path_of(generate.PIN_CORNER, "sg13g2_buf_8").read_text())["pins"]["A"]
    assert generate.pin_capacitance("sg13g2_buf_8", "A") == 0.5 * (charges["rise"] + charges["fall"])
    with pytest.raises(generate.NetError, match="no pin B"):
        generate.pin_capacitance("sg13g2_buf_8", "B")
    generate.pin_capacitance.cache_clear()


def test_lumped_moments():
    # Y = sC / (1 + sRC) behind one resistor
    tree = Tree("rc", "lines", Pin("a", "drv", "sg13g2_inv_2", "Y"), [Segment("a", "b", 100.0, "Metal2")], {"b": FF})
    assert moments.admittance(tree) == pytest.approx((FF, -100.0 * FF**2, 100.0**2 * FF**3), rel=1e-12, abs=0)


def test_uniform_line_moments():
    # Y(s) = sqrt(sC/R) tanh(sqrt(sRC)) of an open line, and tanh x = x - x^3/3 + 2x^5/15 - ...
    resistance, capacitance = 1000.0, 100 * FF
    line = moments.distributed([("drv", "s1", resistance, capacitance)], "drv")
    hand = (capacitance, -resistance * capacitance**2 / 3, 2 * resistance**2 * capacitance**3 / 15)
    assert line == pytest.approx(hand, rel=1e-12, abs=0)


def test_line_sections_just_past_the_bound():
    pieces = [Piece("drv", "s1", "Metal2", 1000 * UM)]
    resistance, capacitance = 1000 * METAL2[0], 1000 * METAL2[1] * FF
    hand = (capacitance, -resistance * capacitance**2 / 3, 2 * resistance**2 * capacitance**3 / 15)
    count = generate.sections_needed(pieces)

    def errors(sections):
        tree = generate.lay("probe", "lines", pieces, {}, sections)
        return moments.errors(moments.admittance(tree), hand)

    # pi sections hold y1 exactly and make y2 short by 1/(4 N^2)
    assert count == 16
    assert errors(count)[1] == pytest.approx(1 / (4 * count**2), rel=1e-6, abs=0) and max(errors(count)) <= 1e-3
    assert errors(count - 1)[1] == pytest.approx(1 / (4 * (count - 1)**2), rel=1e-6, abs=0) and max(errors(count - 1)) > 1e-3


def test_tree_sections_just_past_the_bound():
    plan = next(p for p in generate.plans() if p.name == "tree_unbalanced_5")
    count = generate.sections_needed(plan.pieces)
    assert max(generate.moment_errors(plan.pieces, count)) <= 1e-3
    assert max(generate.moment_errors(plan.pieces, count - 1)) > 1e-3
    assert len(plan.tree().segments) == count * len(plan.pieces)
