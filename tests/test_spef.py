import dataclasses
import re
from pathlib import Path

import pytest

from zirc.flow import library
from zirc.nets import generate, hand, pi, spef, verilog

CASES = Path(__file__).resolve().parent / "cases" / "spef"
NET = Path(__file__).resolve().parent / "cases" / "nets" / "trees" / "tree_unbalanced_2.spef"
FF = 1e-15


def _loaded(tree):
    # sg13g2_inv_2 A in the typ_1p20V_25C Liberty, 0.00671964 pF
    sink = dataclasses.replace(tree.sinks[0], capacitance=6.71964e-15)
    return dataclasses.replace(tree, sinks=[sink] + tree.sinks[1:])


@pytest.mark.parametrize("tree", [_loaded(hand.metal2_line()), hand.branched()], ids=lambda tree: tree.name)
def test_round_trip_keeps_r_and_c_of_every_node(tree, tmp_path):
    names = spef.node_names(tree)
    [read] = spef.read(spef.write(tree, tmp_path / "net.spef"))
    assert read.name == tree.name
    assert read.capacitance == pytest.approx({names[n]: c for n, c in tree.capacitance.items()}, rel=1e-9, abs=0)
    written = {(names[s.start], names[s.end]): s.resistance for s in tree.segments}
    assert {(s.start, s.end): s.resistance for s in read.segments} == pytest.approx(written, rel=1e-9, abs=0)
    assert [(p.node, p.cell) for p in read.sinks] == [(names[p.node], p.cell) for p in tree.sinks]
    assert [p.capacitance for p in read.sinks] == pytest.approx([p.capacitance for p in tree.sinks], rel=1e-9, abs=0)
    assert read.driver.node == names[tree.driver.node]


def test_metal2_line_holds_its_hand_values():
    line = hand.metal2_line()
    assert line.resistance == pytest.approx(515.0, rel=1e-12, abs=0)
    assert line.wire_capacitance / FF == pytest.approx(93.02, rel=1e-12, abs=0)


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


# UNITS
def _in_units(path, key, unit, size, out):
    """The committed file with one unit changed and every value in that unit divided by its size."""
    quantity = {"*C_UNIT": "C", "*R_UNIT": "R", "*T_UNIT": "T"}[key]
    lines, section = [], None
    for line in path.read_text().splitlines():
        tokens = line.split()
        head = tokens[0] if tokens else ""
        section = head if head in ("*CONN", "*CAP", "*RES", "*END") else section
        kinds = {"*D_NET": {2: "C"}, "*R_NET": {2: "C"}, "*C2_R1_C1": {1: "C", 2: "R", 3: "C"}, "*RC": {2: "T"}}
        kinds = kinds.get(head, {})
        if head == "*I" and "*L" in tokens:
            kinds = {tokens.index("*L") + 1: "C"}
        if head.isdigit():
            kinds = {2: "C"} if section == "*CAP" else {3: "R"}
        if head == key:
            tokens[1:] = unit.split()
        for index, kind in kinds.items():
            if kind == quantity:
                tokens[index] = repr(float(tokens[index]) / size)
        lines.append(" ".join(tokens))
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("key, unit, size", [
    ("*C_UNIT", "1 PF", 1e3),
    ("*C_UNIT", "10 FF", 10.0),
    ("*R_UNIT", "1 KOHM", 1e3),
    ("*T_UNIT", "1 PS", 1e-3),
], ids=["pf", "10ff", "kohm", "ps"])
def test_net_in_other_units_reads_the_same(tmp_path, key, unit, size):
    # the committed file is in FF, OHM and NS, so size is the new unit in those
    [want] = spef.read(NET)
    [read] = spef.read(_in_units(NET, key, unit, size, tmp_path / "net.spef"))
    assert read.capacitance == pytest.approx(want.capacitance, rel=1e-12, abs=0)
    resistances = [s.resistance for s in want.segments]
    assert [s.resistance for s in read.segments] == pytest.approx(resistances, rel=1e-12, abs=0)
    assert [p.capacitance for p in read.sinks] == pytest.approx([p.capacitance for p in want.sinks], rel=1e-12, abs=0)
    assert min(p.capacitance for p in read.sinks) > 3 * FF

    [want] = spef.read_reduced(spef.reduced_path(NET))
    [read] = spef.read_reduced(_in_units(spef.reduced_path(NET), key, unit, size, tmp_path / "net.reduced.spef"))
    assert read.total == pytest.approx(want.total, rel=1e-12, abs=0)
    assert (read.pi.c_near, read.pi.r_pi, read.pi.c_far) == pytest.approx(
        (want.pi.c_near, want.pi.r_pi, want.pi.c_far), rel=1e-12, abs=0)
    assert read.loads == pytest.approx(want.loads, rel=1e-12, abs=0)


# DETAILED READER CHECKS
def _detailed_copy(tmp_path, old, new):
    text = NET.read_text()
    assert old in text
    path = tmp_path / "net.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_node_listed_twice_under_cap_holds_the_sum(tmp_path):
    [want] = spef.read(NET)
    [read] = spef.read(_detailed_copy(tmp_path, "1 drv:Y 0.9064065\n", "1 drv:Y 0.5\n26 drv:Y 0.4064065\n"))
    assert read.capacitance["drv:Y"] / FF == pytest.approx(0.9064065, rel=1e-12, abs=0)
    assert read.capacitance == pytest.approx(want.capacitance, rel=1e-12, abs=0)


def test_negative_capacitance_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="line 40: negative capacitance -1.09571925 on s1:C"):
        spef.read(_detailed_copy(tmp_path, "17 s1:C 1.09571925", "17 s1:C -1.09571925"))


@pytest.mark.parametrize("old, new, message", [
    ("1 drv:Y tree_unbalanced_2:1 10.17125", "1 drv:Y tree_unbalanced_2:1 -10.17125",
     "line 51: negative resistance -10.17125 between drv:Y and tree_unbalanced_2:1"),
    ("*I s1:C I *L 3.64301", "*I s1:C I *L -3.64301", "line 20: negative pin capacitance -3.64301 on s1:C"),
], ids=["res", "pin"])
def test_negative_resistance_or_pin_capacitance_fails(tmp_path, old, new, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.read(_detailed_copy(tmp_path, old, new))


@pytest.mark.parametrize("offset, passed", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_total_capacitance_limit_is_a_millionth_of_the_cap_sum(tmp_path, offset, passed):
    total = format(64.618752 * (1 + offset), ".12g")
    path = _detailed_copy(tmp_path, "*D_NET tree_unbalanced_2 64.618752\n", f"*D_NET tree_unbalanced_2 {total}\n")
    if passed:
        spef.read(path)
    else:
        with pytest.raises(spef.SpefError) as error:
            spef.read(path)
        message = f"total capacitance {float(total):.9g} fF differs from the sum of its *CAP, 64.618752 fF"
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
                                                                           rel=1e-11, abs=0)
    assert read.total == pytest.approx(model.c_near + model.c_far, rel=1e-11, abs=0)
    assert list(read.loads) == [f"{s.instance}:{s.pin}" for s in tree.sinks]
    assert list(read.loads.values()) == pytest.approx(pi.elmore(tree), rel=1e-9, abs=0)


def test_design_flow_names_the_pin_capacitance_of_each_file():
    # only the pi of the reduced file holds the sink pins
    tree = hand.branched()
    assert '*DESIGN_FLOW "PIN_CAP NONE"' in spef.text(tree).splitlines()
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in spef.reduced_text(tree).splitlines()


def test_near_capacitance_is_written_first():
    tree = hand.branched()
    model = pi.of_tree(tree)
    [line] = [line for line in spef.reduced_text(tree).splitlines() if line.startswith("*C2_R1_C1")]
    assert [float(value) for value in line.split()[1:]] == pytest.approx(
        [model.c_near / 1e-15, model.r_pi, model.c_far / 1e-15], rel=1e-11, abs=0)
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


@pytest.mark.parametrize("index", [1, 2], ids=["r1", "c1"])
def test_negative_resistance_or_far_capacitance_of_the_pi_fails(tmp_path, index):
    [line] = [line for line in spef.reduced_text(hand.branched()).splitlines() if line.startswith("*C2_R1_C1")]
    tokens = line.split()
    tokens[index + 1] = "-" + tokens[index + 1]
    with pytest.raises(spef.SpefError, match="holds a negative element"):
        spef.read_reduced(_reduced_copy(tmp_path, line, " ".join(tokens)))


def test_reduced_file_is_not_read_as_detailed(tmp_path):
    with pytest.raises(spef.SpefError, match="is a reduced net, not a detailed one"):
        spef.read(spef.write_reduced(hand.branched(), tmp_path / "net.reduced.spef"))


# PER CORNER
NETS = Path(__file__).resolve().parent / "cases" / "nets"
SLOW = "slow_1p08V_125C"


def _liberty_pin_ff(corner, cell, pin):
    """The capacitance of an input pin as the corner's Liberty file states it, in fF."""
    text = library.path_of(corner).read_text()
    block = text.split(f"cell ({cell})", 1)[1].split("\n  cell (", 1)[0]
    found = re.search(rf"pin \({pin}\) \{{\s*direction : input;\s*capacitance : (\S+);", block)
    assert found, f"no capacitance of {cell}/{pin} in {library.path_of(corner)}"
    return float(found.group(1)) * 1e3


def test_committed_nets_are_what_zirc_nets_writes(tmp_path):
    # the committed files follow build/lib, so a rebuilt Liberty with other pins fails here
    generate.write_all(generate.families(), [generate.PIN_CORNER], tmp_path / "cases", tmp_path / "built")
    written = {path.relative_to(tmp_path / "cases"): path for path in (tmp_path / "cases").rglob("*") if path.is_file()}
    committed = {path.relative_to(NETS): path for path in NETS.rglob("*") if path.is_file()}
    assert sorted(map(str, written)) == sorted(map(str, committed))
    assert sum(name.name.endswith(spef.REDUCED_TCL) for name in written) == 32
    stale = [str(name) for name in sorted(written) if written[name].read_text() != committed[name].read_text()]
    assert not stale, f"run `zirc nets` and commit: these differ from what it writes now: {stale}"


def test_each_corner_reduces_with_its_own_liberty_pins(tmp_path):
    tree = generate.find("tree_unbalanced_4")
    typical = generate.at_corner(tree, generate.PIN_CORNER)
    slow = generate.at_corner(tree, SLOW)
    for corner, pins in ((generate.PIN_CORNER, typical), (SLOW, slow)):
        want = [_liberty_pin_ff(corner, s.cell, s.pin) for s in tree.sinks]
        assert [s.capacitance / FF for s in pins.sinks] == pytest.approx(want, rel=1e-9, abs=0)
    assert all(abs(a.capacitance - b.capacitance) > 0.05 * FF for a, b in zip(typical.sinks, slow.sinks))

    # the tree in memory keeps the typical pins, as the detailed SPEF does
    assert [s.capacitance for s in tree.sinks] == [s.capacitance for s in typical.sinks]

    # each file's pi holds the wire and that corner's pins
    paths = {corner: generate.write_corner(tree, corner, tmp_path / "cases", tmp_path / "built")
             for corner in (generate.PIN_CORNER, SLOW)}
    assert paths[generate.PIN_CORNER] == tmp_path / "cases" / "trees" / f"tree_unbalanced_4{spef.REDUCED}"
    assert paths[SLOW] == tmp_path / "built" / SLOW / "trees" / f"tree_unbalanced_4{spef.REDUCED}"
    for corner, pins in ((generate.PIN_CORNER, typical), (SLOW, slow)):
        [read] = spef.read_reduced(paths[corner])
        total = tree.wire_capacitance + sum(s.capacitance for s in pins.sinks)
        assert read.total / FF == pytest.approx(total / FF, rel=1e-9, abs=0)
        assert list(read.loads.values()) == pytest.approx(pi.elmore(pins), rel=1e-9, abs=0)
        assert spef.tcl_path(paths[corner]).is_file()
        assert paths[corner].with_name("tree_unbalanced_4.v").is_file()


def test_reduced_file_of_each_corner():
    tree = generate.find("line_metal1_2000um")
    assert generate.reduced_file(tree, generate.PIN_CORNER) == NETS / "lines" / f"line_metal1_2000um{spef.REDUCED}"
    built = generate.reduced_file(tree, SLOW)
    assert built == generate.kit.ROOT / "build" / "nets" / SLOW / "lines" / f"line_metal1_2000um{spef.REDUCED}"


def _without_liberty(monkeypatch, tmp_path, corner):
    real = library.path_of
    monkeypatch.setattr(library, "path_of", lambda name: tmp_path / "absent.lib" if name == corner else real(name))


def test_zirc_nets_writes_nothing_without_a_corners_liberty(tmp_path, monkeypatch):
    _without_liberty(monkeypatch, tmp_path, SLOW)
    with pytest.raises(generate.NetError) as error:
        generate.write_all([generate.find("line_metal2_50um")], [generate.PIN_CORNER, SLOW], tmp_path / "cases",
                           tmp_path / "built")
    assert f"no Liberty at {tmp_path / 'absent.lib'}" in str(error.value)
    assert "run `make lib`" in str(error.value)
    assert not (tmp_path / "cases").exists() and not (tmp_path / "built").exists()

    with pytest.raises(generate.NetError, match=f"no Liberty for {SLOW}"):
        generate.at_corner(generate.find("line_metal2_50um"), SLOW)


def test_zirc_nets_command_fails_without_a_corners_liberty(tmp_path, monkeypatch):
    from zirc import cli
    _without_liberty(monkeypatch, tmp_path, SLOW)
    assert cli.main(["nets", "--out", str(tmp_path / "cases"), "--built", str(tmp_path / "built")]) == 2
    assert not (tmp_path / "cases").exists()


# TCL OF A REDUCED NET
def _tcl(tmp_path, tree=None, old=None, new=None):
    path = spef.write_reduced(tree or hand.branched(), tmp_path / f"net{spef.REDUCED}")
    if old is not None:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return path, spef.tcl_text(path)


def _numbers(line):
    return [float(token) for token in line.split()[-3:]]


def test_tcl_sets_every_edge_but_the_rising_edge_of_max(tmp_path):
    tree = hand.branched()
    path, text = _tcl(tmp_path, tree)
    [loop] = [line for line in text.splitlines() if line.startswith("foreach")]
    pairs = loop.split("{")[2].split("}")[0].split()
    assert list(zip(pairs[::2], pairs[1::2])) == [("fall", "max"), ("rise", "min"), ("fall", "min")]
    code = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    assert code.count("$edge $analysis") == 1 + len(tree.sinks)
    assert "rise max" not in code and "min_max" not in code

    model = pi.of_tree(tree)
    [pi_line] = [line for line in text.splitlines() if "set_pi_model_cmd" in line]
    assert _numbers(pi_line) == pytest.approx([model.c_near, model.r_pi, model.c_far], rel=1e-11, abs=0)
    elmore = {line.split()[3].strip("]"): float(line.split()[-1]) for line in text.splitlines()
              if "set_elmore_cmd" in line}
    want = {f"{s.instance}/{s.pin}": delay for s, delay in zip(tree.sinks, pi.elmore(tree))}
    assert elmore == pytest.approx(want, rel=1e-9, abs=0)
    assert "set driver [get_pins drv/Y]" in text
    assert spef.write_tcl(path) == tmp_path / "net.reduced.tcl"
    assert spef.tcl_path(path).read_text() == text


def test_tcl_follows_the_reduced_spef_as_read_back(tmp_path):
    # a pi swapped in the file is swapped in the Tcl too, so both carry one mapping of C_near and C_far
    model = pi.of_tree(hand.branched())
    near, far = _number_text(model.c_near), _number_text(model.c_far)
    _, text = _tcl(tmp_path, old=f"*C2_R1_C1 {near} ", new=f"*C2_R1_C1 {far} ")
    [pi_line] = [line for line in text.splitlines() if "set_pi_model_cmd" in line]
    assert _numbers(pi_line)[0] == pytest.approx(model.c_far, rel=1e-11, abs=0)


def _number_text(farads):
    return format(farads / FF, ".12g")


def test_tcl_of_a_net_with_no_near_capacitance(tmp_path):
    model = pi.of_tree(hand.branched())
    _, text = _tcl(tmp_path, old=f"*C2_R1_C1 {_number_text(model.c_near)} ", new="*C2_R1_C1 0 ")
    [pi_line] = [line for line in text.splitlines() if "set_pi_model_cmd" in line]
    assert _numbers(pi_line) == pytest.approx([0.0, model.r_pi, model.c_far], rel=1e-11, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("*C2_R1_C1 ", "*C2_R1_C1 1.5.", "is not a number"),
    ("*LOADS\n", "", "*LOADS expected"),
    ("*R_NET", "*D_NET", "is a detailed net, not a reduced one"),
    ("*DRIVER drv:Y", "*DRIVER drv:Y[0]", "pin 'drv:Y[0]' cannot be written in Tcl"),
    ("*RC s1:B ", "*RC s1:B$ ", "pin 's1:B$' cannot be written in Tcl"),
], ids=["number", "loads", "detailed", "driver", "load"])
def test_tcl_of_a_garbled_reduced_spef_fails(tmp_path, old, new, message):
    with pytest.raises(spef.SpefError) as error:
        _tcl(tmp_path, old=old, new=new)
    assert message in str(error.value)


def test_tcl_of_a_missing_or_misnamed_reduced_spef_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no such SPEF file"):
        spef.tcl_text(tmp_path / f"absent{spef.REDUCED}")
    with pytest.raises(spef.SpefError, match=r"a reduced SPEF is named NAME\.reduced\.spef"):
        spef.tcl_path(NET)
