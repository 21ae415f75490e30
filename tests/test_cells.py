from itertools import product

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import NetlistError, parse_subckt, read_cell

# output for each input vector, inputs in port order
TRUTH = {
    "sg13g2_inv_2": {(0,): 1, (1,): 0},
    "sg13g2_buf_8": {(0,): 0, (1,): 1},
    "sg13g2_nand3_1": {v: 0 if v == (1, 1, 1) else 1 for v in product((0, 1), repeat=3)},
    "sg13g2_nor2_2": {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0},
    "sg13g2_a21oi_1": {  # A1 A2 B1
        (0, 0, 0): 1, (0, 0, 1): 0, (0, 1, 0): 1, (0, 1, 1): 0,
        (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 0, (1, 1, 1): 0,
    },
    "sg13g2_mux2_1": {  # A0 A1 S
        (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
    },
}

INPUTS = {
    "sg13g2_inv_2": ("A",),
    "sg13g2_buf_8": ("A",),
    "sg13g2_nand3_1": ("A", "B", "C"),
    "sg13g2_nor2_2": ("A", "B"),
    "sg13g2_a21oi_1": ("A1", "A2", "B1"),
    "sg13g2_mux2_1": ("A0", "A1", "S"),
}

# pin, side state, sense, stage chain
ARCS = {
    "sg13g2_inv_2": [
        ("A", {}, "negative_unate", ("Y",)),
    ],
    "sg13g2_buf_8": [
        ("A", {}, "positive_unate", ("net1", "X")),
    ],
    "sg13g2_nand3_1": [
        ("A", {"B": 1, "C": 1}, "negative_unate", ("Y",)),
        ("B", {"A": 1, "C": 1}, "negative_unate", ("Y",)),
        ("C", {"A": 1, "B": 1}, "negative_unate", ("Y",)),
    ],
    "sg13g2_nor2_2": [
        ("A", {"B": 0}, "negative_unate", ("Y",)),
        ("B", {"A": 0}, "negative_unate", ("Y",)),
    ],
    "sg13g2_a21oi_1": [
        ("A1", {"A2": 1, "B1": 0}, "negative_unate", ("Y",)),
        ("A2", {"A1": 1, "B1": 0}, "negative_unate", ("Y",)),
        ("B1", {"A1": 0, "A2": 0}, "negative_unate", ("Y",)),
        ("B1", {"A1": 0, "A2": 1}, "negative_unate", ("Y",)),
        ("B1", {"A1": 1, "A2": 0}, "negative_unate", ("Y",)),
    ],
    "sg13g2_mux2_1": [
        ("A0", {"A1": 0, "S": 0}, "positive_unate", ("net6", "X")),
        ("A0", {"A1": 1, "S": 0}, "positive_unate", ("net6", "X")),
        ("A1", {"A0": 0, "S": 1}, "positive_unate", ("net6", "X")),
        ("A1", {"A0": 1, "S": 1}, "positive_unate", ("net6", "X")),
        ("S", {"A0": 0, "A1": 1}, "positive_unate", ("net6", "X")),
        ("S", {"A0": 1, "A1": 0}, "negative_unate", ("Sb", "net6", "X")),
    ],
}

INVERTER = """\
.subckt tinv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
.ends
"""


def with_line(old, new):
    return INVERTER.replace(old, new)


# NETLIST
def test_inverter_netlist():
    cell = read_cell("sg13g2_inv_2")
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    assert cell.inputs == ("A",)
    assert cell.output == "Y"
    devices = {d.name: d for d in cell.devices}
    assert set(devices) == {"XN0", "XP0"}
    n = devices["XN0"]
    assert (n.drain, n.gate, n.source, n.bulk, n.model) == ("Y", "A", "VSS", "VSS", "sg13_lv_nmos")
    assert n.w == pytest.approx(1.48e-6, rel=1e-6, abs=0)
    assert n.l == pytest.approx(130e-9, rel=1e-6, abs=0)
    assert n.ng == 2
    assert n.finger_width == pytest.approx(0.74e-6, rel=1e-6, abs=0)
    assert devices["XP0"].w == pytest.approx(2.24e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", kit.CELLS)
def test_every_cell_reads(name):
    cell = read_cell(name)
    assert cell.inputs == INPUTS[name]
    assert {d.model for d in cell.devices} <= {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all(1e-7 < d.l < 2e-7 and 1e-7 < d.w < 1e-5 for d in cell.devices)


def test_continuation_line():
    text = with_line("w=2.24u l=130.00n ng=2", "w=2.24u\n+ l=130.00n ng=2")
    assert parse_subckt(text).devices[1].l == pytest.approx(130e-9, rel=1e-6, abs=0)


def test_unknown_model_names_device_and_model():
    with pytest.raises(NetlistError, match="XP0.*sg13_hv_pmos"):
        parse_subckt(with_line("sg13_lv_pmos", "sg13_hv_pmos"))


@pytest.mark.parametrize("old, new, message", [
    ("XN0 Y A VSS VSS sg13_lv_nmos", "XN0 Y A VSS sg13_lv_nmos", "drain gate source bulk"),
    ("w=1.48u", "w=1.48q", "cannot read number"),
    ("w=1.48u", "w=", "garbled parameter"),
    ("w=1.48u", "", "has no w"),
    ("ng=2\nXP0", "ng=2 m=2\nXP0", "m=2"),
    ("XP0 Y", "R1 Y A 10\nXP0 Y", "only MOS devices"),
    (".ends", "", "does not end with .ends"),
    (".subckt tinv Y A VDD VSS", ".subckt tinv Y A VDD", "no VSS port"),
])
def test_garbled_netlist_fails(old, new, message):
    text = with_line(old, new)
    assert text != INVERTER
    with pytest.raises(NetlistError, match=message):
        parse_subckt(text)


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        parse_subckt("* nothing here\n")


# SWITCH LEVEL
@pytest.mark.parametrize("name", kit.CELLS)
def test_truth_table(name):
    assert switch.truth_table(name) == TRUTH[name]


@pytest.mark.parametrize("name", kit.CELLS)
def test_function_matches_truth_table(name):
    text = switch.function_string(name)
    expression = parse_boolean_function(text)
    symbols = {pin: sympy.Symbol(pin) for pin in INPUTS[name]}
    assert expression.free_symbols == set(symbols.values())
    for vector, expected in TRUTH[name].items():
        state = {symbols[pin]: bool(v) for pin, v in zip(INPUTS[name], vector)}
        assert bool(expression.subs(state)) == bool(expected), (text, vector)


def test_inverter_function():
    assert switch.function_string("sg13g2_inv_2") in ("!A", "!(A)")


@pytest.mark.parametrize("name", kit.CELLS)
def test_arcs(name):
    found = [(a.pin, dict(a.side), a.sense, a.chain) for a in switch.arcs(name)]
    assert found == ARCS[name]


def test_arc_count_and_stages():
    arcs = {name: switch.arcs(name) for name in kit.CELLS}
    assert sum(len(a) for a in arcs.values()) == 18
    stages = sorted(a.stages for a in arcs["sg13g2_mux2_1"] if a.pin == "S")
    assert stages == [2, 3]


def test_mux_select_conditions():
    select = [a for a in switch.arcs("sg13g2_mux2_1") if a.pin == "S"]
    assert [a.condition for a in select] == ["!A0&A1", "A0&!A1"]
    assert select[1].sdf_condition == "A0 == 1'b1 && A1 == 1'b0"


def test_sense_against_parity():
    arc = switch.Arc("A", "Y", (), "positive_unate", ("Y",))
    with pytest.raises(switch.SwitchError, match="disagrees with 1 stages"):
        switch.check_sense(arc)
    switch.check_sense(switch.Arc("A", "X", (), "positive_unate", ("n1", "X")))


def test_undriven_gate_fails():
    cell = parse_subckt(with_line("XP0 Y A VDD", "XP0 Y nx VDD"))
    with pytest.raises(switch.SwitchError, match="XP0 is net nx, which nothing drives"):
        switch.truth_table(cell)


def test_pin_without_path_fails():
    text = INVERTER.replace(".subckt tinv Y A VDD VSS", ".subckt tinv Y A B VDD VSS").replace(
        ".ends", "XN1 n2 B VSS VSS sg13_lv_nmos w=1u l=130n\nXP1 n2 B VDD VDD sg13_lv_pmos w=1u l=130n\n.ends")
    with pytest.raises(switch.SwitchError, match="input B has no path to output Y"):
        switch.arcs(parse_subckt(text))


def test_unused_pin_fails():
    text = INVERTER.replace(".subckt tinv Y A VDD VSS", ".subckt tinv Y A B VDD VSS")
    with pytest.raises(switch.SwitchError, match="input B connects to no device"):
        switch.arcs(parse_subckt(text))


def test_fight_and_float_give_x():
    fight = parse_subckt(with_line("XP0 Y A VDD", "XP0 Y VSS VDD"))
    assert switch.truth_table(fight) == {(0,): 1, (1,): "X"}
    with pytest.raises(switch.SwitchError, match="X"):
        switch.function_string(fight)

    floating = parse_subckt(with_line("XP0 Y A VDD", "XP0 Y VDD VDD"))
    assert switch.truth_table(floating) == {(0,): "X", (1,): 0}
    with pytest.raises(switch.SwitchError, match="X"):
        switch.arcs(floating)
