import dataclasses
from pathlib import Path

import pytest

from zirc.nets import hand, spef, verilog

CASES = Path(__file__).resolve().parent / "cases" / "spef"


def _loaded(tree):
    # sg13g2_inv_2 A in the typ_1p20V_25C Liberty, 0.00671964 pF
    sink = dataclasses.replace(tree.sinks[0], capacitance=6.71964e-15)
    return dataclasses.replace(tree, sinks=[sink] + tree.sinks[1:])


@pytest.mark.parametrize("tree", [_loaded(hand.metal2_line()), hand.branched()], ids=lambda tree: tree.name)
def test_round_trip_keeps_r_and_c_of_every_node(tree, tmp_path):
    names = spef.node_names(tree)
    [read] = spef.read(spef.write(tree, tmp_path / "net.spef"))
    assert read.name == tree.name
    assert read.capacitance == pytest.approx({names[n]: c for n, c in tree.capacitance.items()}, rel=1e-9)
    written = {(names[s.start], names[s.end]): s.resistance for s in tree.segments}
    assert {(s.start, s.end): s.resistance for s in read.segments} == pytest.approx(written, rel=1e-9)
    assert [(p.node, p.cell) for p in read.sinks] == [(names[p.node], p.cell) for p in tree.sinks]
    assert [p.capacitance for p in read.sinks] == pytest.approx([p.capacitance for p in tree.sinks], rel=1e-9)
    assert read.driver.node == names[tree.driver.node]


def test_metal2_line_holds_its_hand_values():
    line = hand.metal2_line()
    assert line.resistance == pytest.approx(515.0)
    assert line.wire_capacitance == pytest.approx(93.02e-15)


@pytest.mark.parametrize("name, message", [
    ("garbled", "'one' is not a number"),
    ("furlong", "unknown unit 'FURLONG'"),
    ("floating_node", "floating nodes ['bad:2']"),
    ("island", "not connected to the driver"),
    ("no_net", "no *D_NET"),
    ("missing", "no such SPEF file"),
])
def test_bad_spef_fails(name, message):
    with pytest.raises(spef.SpefError) as error:
        spef.read(CASES / f"{name}.spef")
    assert message in str(error.value)


def test_two_pins_on_one_node_fail():
    tree = hand.branched()
    tree.sinks.append(dataclasses.replace(tree.sinks[0], instance="s4"))
    with pytest.raises(spef.SpefError, match="holds two pins"):
        spef.text(tree)


def test_verilog_ties_other_inputs_to_the_side_input():
    text = verilog.text(hand.branched())
    assert "sg13g2_nand3_1 s1 (.A(side), .B(branched_3), .C(side), .Y(s1_Y));" in text
    assert "sg13g2_inv_2 drv (.A(source), .Y(branched_3));" in text
