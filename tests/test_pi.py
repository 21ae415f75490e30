from pathlib import Path

import pytest

from zirc import cli
from zirc.nets import generate, hand, moments, pi, spef
from zirc.nets.tree import Pin, Segment, Tree

NETS = Path(__file__).resolve().parent / "cases" / "nets"
DETAILED = sorted(path for path in NETS.glob("*/*.spef") if not path.name.endswith(spef.REDUCED))
FF = 1e-15


def _driver(node="0"):
    return Pin(node, "drv", "sg13g2_inv_2", "Y")


def _forked(order):
    """Trunk of 100 ohm into a long branch (two sections) and a short one, listed in the given order."""
    trunk = [Segment("0", "t", 100.0, "Metal2")]
    long = [Segment("t", "a1", 400.0, "Metal2"), Segment("a1", "a2", 400.0, "Metal2")]
    short = [Segment("t", "b1", 50.0, "Metal2")]
    capacitance = {"0": 2 * FF, "t": 9 * FF, "a1": 20 * FF, "a2": 10 * FF, "b1": 3 * FF}
    sinks = [Pin("a2", "s1", "sg13g2_inv_2", "A", 6.7 * FF), Pin("b1", "s2", "sg13g2_nand3_1", "B", 3.1 * FF)]
    branches = long + short if order == "long first" else short + long
    return Tree("forked", "trees", _driver(), trunk + branches, capacitance, sinks).check()


# MOMENTS
@pytest.mark.parametrize("path", DETAILED, ids=lambda path: path.stem)
def test_pi_holds_the_moments_of_every_committed_net(path):
    [tree] = spef.read(path)
    net = moments.admittance(tree, pins=True)
    assert max(moments.errors(pi.of_tree(tree).moments, net)) <= 1e-12

    # the written file carries 12 digits
    [written] = spef.read_reduced(spef.reduced_path(path))
    assert max(moments.errors(written.pi.moments, net)) <= 1e-9


def test_uniform_line_by_hand():
    resistance, capacitance = 1000.0, 100 * FF
    model = pi.from_moments(*moments.distributed([("drv", "s1", resistance, capacitance)], "drv"))
    assert model.c_near == pytest.approx(16.6666666667 * FF, rel=1e-9, abs=0)      # C/6
    assert model.c_far == pytest.approx(83.3333333333 * FF, rel=1e-9, abs=0)       # 5C/6
    assert model.r_pi == pytest.approx(480.0, rel=1e-9, abs=0)                     # 12R/25


def test_line_of_16_sections_is_close_to_the_distributed_pi():
    # The ladder's errors depend on the section count alone: C_near 0.98% high, C_far 0.20% low
    # and R_pi 0.29% high at 16 sections.
    line = generate.find("line_metal1_2000um")
    resistance, capacitance = line.resistance, line.wire_capacitance
    model = pi.from_moments(*moments.admittance(line))
    assert model.c_near == pytest.approx(capacitance / 6, rel=0.01, abs=0)
    assert model.c_far == pytest.approx(5 * capacitance / 6, rel=0.003, abs=0)
    assert model.r_pi == pytest.approx(12 * resistance / 25, rel=0.003, abs=0)
    assert model.c_near / (capacitance / 6) - 1 > 0.009


def test_branch_order_does_not_matter():
    first, second = _forked("long first"), _forked("short first")
    assert moments.admittance(second, pins=True) == pytest.approx(moments.admittance(first, pins=True), rel=1e-12, abs=0)
    assert pi.elmore(second) == pytest.approx(pi.elmore(first), rel=1e-12, abs=0)
    assert pi.of_tree(second).c_near > 0


# ELMORE
def test_elmore_of_a_line_of_pi_sections_by_hand():
    line = generate.find("line_metal1_2000um")
    [delay] = pi.elmore(line)
    assert delay == pytest.approx(line.resistance * (line.wire_capacitance / 2 + line.sinks[0].capacitance), rel=1e-12, abs=0)


def test_elmore_of_a_branched_net_by_hand():
    tree = _forked("long first")
    wire_and_pins = 2 + 9 + 20 + 10 + 3 + 6.7 + 3.1 - 2
    trunk = 100.0 * wire_and_pins * FF
    far = trunk + 400.0 * (20 + 10 + 6.7) * FF + 400.0 * (10 + 6.7) * FF
    near = trunk + 50.0 * (3 + 3.1) * FF
    assert pi.elmore(tree) == pytest.approx([far, near], rel=1e-12, abs=0)


# NEGATIVE ELEMENTS
def test_one_resistor_into_one_capacitor_has_no_near_capacitance():
    tree = Tree("rc", "lines", _driver("a"), [Segment("a", "b", 1687.5, "Metal1")], {"b": 137.568 * FF})
    model = pi.from_moments(*moments.admittance(tree))
    assert model.c_near == pytest.approx(0.0, abs=1e-12 * 137.568 * FF)
    assert model.c_near >= 0
    assert model.c_far == pytest.approx(137.568 * FF, rel=1e-12, abs=0)
    assert model.r_pi == pytest.approx(1687.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("tree", [
    Tree("heavy_driver", "lines", _driver(), [Segment("0", "1", 0.01, "Metal1")], {"0": 1e-12, "1": 1e-18}),
    Tree("far_heavy", "lines", _driver(), [Segment("0", "1", 1e5, "Metal1")], {"0": 1e-18, "1": 1e-12}),
    hand.metal2_line(count=1),
    hand.branched(),
], ids=lambda tree: tree.name)
def test_rc_trees_of_odd_shapes_give_no_negative_element(tree):
    # For positive R and C the moments are sums over positive residues, and Cauchy-Schwarz gives
    # y2^2 <= y1 y3, so no physical RC tree can reach the guard.
    model = pi.of_tree(tree)
    assert model.c_near >= 0 and model.r_pi > 0 and model.c_far > 0


@pytest.mark.parametrize("y1, y2, y3, message", [
    (1e-13, -1e-23, 0.0, "need y1 > 0, y2 < 0 and y3 > 0"),
    (1e-13, -1e-23, -1e-33, "need y1 > 0, y2 < 0 and y3 > 0"),
    (1e-13, 1e-23, 1e-33, "need y1 > 0, y2 < 0 and y3 > 0"),
    (0.0, 0.0, 0.0, "need y1 > 0, y2 < 0 and y3 > 0"),
    (1e-13 * (1 - 2e-12), -1e-23, 1e-33, "C_near would be"),
])
def test_moments_that_give_a_negative_element_fail(y1, y2, y3, message):
    with pytest.raises(pi.PiError, match=message):
        pi.from_moments(y1, y2, y3)


def test_near_capacitance_just_inside_rounding_is_zero():
    # y2^2 / y3 is 1e-13 exactly, so y1 sets C_near
    assert pi.from_moments(1e-13 * (1 - 0.5e-12), -1e-23, 1e-33).c_near == 0.0


def _negative():
    # a negative capacitance at the driver, as a garbled extraction could give
    line = hand.metal2_line()
    line.capacitance["0"] = -50 * FF
    line.name = "negative_near"
    return line


def test_net_with_a_negative_element_is_kept_detailed():
    reduced, kept = pi.reduce([hand.metal2_line(), _negative()])
    assert [tree.name for tree, _ in reduced] == ["metal2_1000um"]
    [(tree, reason)] = kept
    assert tree.name == "negative_near" and "C_near would be" in reason


def test_nets_command_reports_the_net_and_writes_it_detailed_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(generate, "families", lambda: [hand.metal2_line(), _negative()])
    assert cli.main(["nets", "--out", str(tmp_path)]) == 0
    printed = " ".join(capsys.readouterr().err.split())
    assert "lines/negative_near kept detailed: negative_near: C_near would be" in printed
    assert "1 reduced and 1 kept detailed" in printed
    assert (tmp_path / "lines" / "negative_near.spef").is_file()
    assert not (tmp_path / "lines" / "negative_near.reduced.spef").exists()
    assert (tmp_path / "lines" / "metal2_1000um.reduced.spef").is_file()
    assert "kept detailed" in (tmp_path / "README.md").read_text()
