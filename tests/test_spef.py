import dataclasses
from pathlib import Path

import pytest

from zirc.nets import hand, pi, spef, verilog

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


# REDUCED
def test_reduced_round_trip_keeps_the_pi_and_the_elmore_delays(tmp_path):
    tree = hand.branched()
    [read] = spef.read_reduced(spef.write_reduced(tree, tmp_path / "net.reduced.spef"))
    model = pi.of_tree(tree)
    assert (read.name, read.driver, read.cell) == (tree.name, "drv:Y", "sg13g2_inv_2")
    assert (read.pi.c_near, read.pi.r_pi, read.pi.c_far) == pytest.approx((model.c_near, model.r_pi, model.c_far),
                                                                           rel=1e-11)
    assert read.total == pytest.approx(model.c_near + model.c_far, rel=1e-11)
    assert list(read.loads) == [f"{s.instance}:{s.pin}" for s in tree.sinks]
    assert list(read.loads.values()) == pytest.approx(pi.elmore(tree), rel=1e-9)


def test_near_capacitance_is_written_first():
    tree = hand.branched()
    model = pi.of_tree(tree)
    [line] = [line for line in spef.reduced_text(tree).splitlines() if line.startswith("*C2_R1_C1")]
    assert [float(value) for value in line.split()[1:]] == pytest.approx(
        [model.c_near / 1e-15, model.r_pi, model.c_far / 1e-15], rel=1e-11)
    assert model.c_near < model.c_far


def _reduced_copy(tmp_path, old, new):
    text = spef.reduced_text(hand.branched())
    assert old in text
    path = tmp_path / "net.reduced.spef"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("*C2_R1_C1 ", "*C2_R1_C1 1.5.", "is not a number"),
    ("*C2_R1_C1 ", "*C2_R1_C1 -", "holds a negative element"),
    ("*C2_R1_C1 ", "*C2_R1_C1 7 ", "takes three values, not 4"),
    ("*LOADS\n", "", "*LOADS expected"),
    ("*CELL sg13g2_inv_2\n", "", "*CELL expected"),
    ("*RC s1:B ", "*RC s1:B 2 ", "*RC takes a pin and its Elmore delay"),
    ("*END\n", "", "has no *END"),
    ("*T_UNIT 1 NS\n", "", "*R_NET before *T_UNIT"),
    ("*R_NET", "*D_NET", "is a detailed net, not a reduced one"),
])
def test_bad_reduced_spef_fails(tmp_path, old, new, message):
    with pytest.raises(spef.SpefError) as error:
        spef.read_reduced(_reduced_copy(tmp_path, old, new))
    assert message in str(error.value)


def test_reduced_file_is_not_read_as_detailed(tmp_path):
    with pytest.raises(spef.SpefError, match="is a reduced net, not a detailed one"):
        spef.read(spef.write_reduced(hand.branched(), tmp_path / "net.reduced.spef"))
