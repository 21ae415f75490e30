import dataclasses
import shutil
from pathlib import Path

import pytest

from zirc.nets import generate, hand, pi, spef, verilog
from zirc.sta import opensta

CASES = Path(__file__).resolve().parent / "cases"
GENERATED = sorted((CASES / "nets").glob("**/*.spef"))
HANDMADE = sorted((CASES / "nets_hand").glob("*.spef"))
CORNERS = [path.parent.name for path in opensta.LIBERTY.glob("*/sg13g2_zirc_*.lib")]


def _cases():
    out = []
    for path in GENERATED + HANDMADE:
        cells = opensta.verilog_cells(opensta.case_files(path)[1])
        for corner in sorted(CORNERS):
            # a cell left out of a corner's Liberty is linked as a black box, with a warning
            absent = sorted(cells - opensta.liberty_cells(opensta.LIBERTY / corner / f"sg13g2_zirc_{corner}.lib"))
            reason = f"{', '.join(absent)} not in the {corner} Liberty" if absent else None
            marks = [pytest.mark.xfail(strict=True, raises=opensta.StaError, reason=reason)] if reason else []
            out.append(pytest.param(path, corner, marks=marks, id=f"{path.parent.name}/{path.stem}/{corner}"))
    return out


def test_every_corner_has_a_liberty():
    assert len(CORNERS) == 9, f"Liberty of {len(CORNERS)} corners in {opensta.LIBERTY} (run `make lib`)"


def test_generator_wrote_its_nets():
    assert GENERATED, "no SPEF in tests/cases/nets"

    # a reduced SPEF beside every detailed one whose net has a pi
    detailed = [path for path in GENERATED if not path.name.endswith(spef.REDUCED)]
    reducible = [path for path in detailed if pi.reduce(spef.read(path))[0]]
    assert sorted(map(spef.reduced_path, reducible)) == sorted(set(GENERATED) - set(detailed))


@pytest.mark.parametrize("path, corner", _cases())
def test_opensta_reads_the_net_without_a_warning(path, corner):
    opensta.read_nets(path, [opensta.LIBERTY / corner / f"sg13g2_zirc_{corner}.lib"])


# OpenSTA 3.1 report_parasitic_annotation -report_unannotated on tree_unbalanced_2: its committed SPEF,
# that SPEF with s2:A cut from the net, and a SPEF that holds the side net alone
ANNOTATED = "Found 4 unannotated drivers.\n side\n source\n s1/Y\n s2/Y\nFound 0 partially unannotated drivers.\n"
PARTIAL = ("Found 4 unannotated drivers.\n side\n source\n s1/Y\n s2/Y\nFound 1 partially unannotated drivers.\n"
           " drv/Y\n  s2/A\n")
BARE = "Found 4 unannotated drivers.\n source\n drv/Y\n s1/Y\n s2/Y\nFound 0 partially unannotated drivers.\n"


def test_annotated_net_passes_the_annotation_check():
    opensta.check_annotation(ANNOTATED, ["drv/Y"])


@pytest.mark.parametrize("output, message", [
    (PARTIAL, "1 partially unannotated drivers, each with its unannotated pins:\n drv/Y\n  s2/A"),
    (BARE, "drivers drv/Y not annotated from the SPEF"),
    (ANNOTATED.replace("Found 0 partially unannotated drivers.\n", ""), "printed no count"),
    (ANNOTATED.replace("Found 4 unannotated drivers.\n", ""), "printed no count"),
], ids=["partial", "bare", "no partial count", "no count"])
def test_unannotated_driver_fails_the_annotation_check(output, message):
    with pytest.raises(opensta.StaError) as error:
        opensta.check_annotation(output, ["drv/Y"])
    assert message in str(error.value)


def test_net_with_a_sink_cut_from_its_spef_fails_the_read(tmp_path):
    source = CASES / "nets" / "trees" / "tree_unbalanced_2"
    text = source.with_suffix(".spef").read_text()
    path = tmp_path / "tree_unbalanced_2.spef"
    path.write_text(text.replace("*I s2:A I *L 3.7491 *D sg13g2_nand3_1\n", "").replace("s2:A", "tree_unbalanced_2:23"))
    shutil.copy(source.with_suffix(".v"), tmp_path)
    with pytest.raises(opensta.StaError, match="1 partially unannotated drivers"):
        opensta.read_nets(path, [opensta.LIBERTY / "typ_1p20V_25C" / "sg13g2_zirc_typ_1p20V_25C.lib"])


def test_a_warning_fails_the_run():
    with pytest.raises(opensta.StaError, match="Warning: planted"):
        opensta.run('puts "Warning: planted"', "planted_warning")


def test_a_net_without_its_verilog_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="no Verilog"):
        opensta.read_nets(spef.write(hand.metal2_line(), tmp_path / "line.spef"))


def test_reduced_net_on_a_pin_that_is_not_there_fails(tmp_path):
    line = hand.metal2_line()
    verilog.write(line, tmp_path / f"{line.name}.v")
    path = spef.write_reduced(line, tmp_path / f"{line.name}.reduced.spef")
    path.write_text(path.read_text().replace("*DRIVER drv:Y", "*DRIVER drv:Q"))
    spef.write_tcl(path)
    with pytest.raises(opensta.StaError, match="pin drv:Q not found"):
        opensta.read_nets(path, [opensta.LIBERTY / "typ_1p20V_25C" / "sg13g2_zirc_typ_1p20V_25C.lib"])


def test_generated_metal2_line_reads_515_ohm_and_93_ff():
    # the generator's own line, so the tech LEF reading and the writer are held to the hand value too
    check = opensta.hand_check(CASES / "nets" / "lines" / "line_metal2_1000um.spef", 515.0, 93e-15)
    assert check.passed, check


def test_hand_check_reads_515_ohm_and_93_ff():
    check = opensta.hand_check(CASES / "nets_hand" / "metal2_1000um.spef", 515.0, 93e-15)
    assert check.passed, check


def test_hand_check_misses_a_line_in_kilohms(tmp_path):
    line = hand.metal2_line()
    line.segments = [dataclasses.replace(s, resistance=s.resistance / 1000) for s in line.segments]
    path = spef.write(line, tmp_path / f"{line.name}.spef")
    verilog.write(line, path.with_suffix(".v"))
    check = opensta.hand_check(path, 515.0, 93e-15)
    assert not check.passed
    assert check.resistance == pytest.approx(0.515, rel=1e-3, abs=0)


@pytest.mark.parametrize("scale, passed", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_hand_check_limit_is_one_percent(scale, passed):
    assert opensta.HandCheck(515.0 * scale, 93e-15, 515.0, 93e-15).passed is passed
    assert opensta.HandCheck(515.0, 93e-15 * scale, 515.0, 93e-15).passed is passed


def test_hand_check_refuses_a_line_of_l_sections(tmp_path):
    line = hand.metal2_line()
    piece = line.capacitance["1"]
    line.capacitance = {node: (0.0 if node == "0" else piece) for node in line.capacitance}
    path = spef.write(line, tmp_path / f"{line.name}.spef")
    verilog.write(line, path.with_suffix(".v"))
    with pytest.raises(opensta.StaError, match="uniform line of equal pi sections"):
        opensta.hand_check(path, 515.0, 93e-15)


# DRIVER PI IN REPORT_DCALC
READBACK = ["lines/line_metal1_2000um", "trees/tree_unbalanced_6"]
UNITS = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"


@pytest.mark.parametrize("name", READBACK)
def test_opensta_uses_the_generators_pi_on_the_rising_driver(name):
    # held to the tree in memory, so a writer that swaps the capacitances fails here
    model = pi.of_tree(generate.find(Path(name).name))
    path = CASES / "nets" / f"{name}{spef.REDUCED}"
    edges = opensta.dcalc_pi(path)
    for edge in ("rise", "fall"):
        assert not opensta.misplaced(edges[edge], model), f"OpenSTA reads the pi misplaced: {edges[edge]}"

    # OpenSTA 3.1 keeps the pi of an *R_NET under the rising edge alone, so the Tcl is needed
    bare = opensta.dcalc_pi(path, tcl=False)
    assert bare["fall"] is None
    assert not opensta.misplaced(bare["rise"], model), f"OpenSTA reads the pi misplaced: {bare['rise']}"


@pytest.mark.parametrize("name", READBACK)
def test_opensta_uses_the_pi_of_a_freshly_written_reduced_net(name, tmp_path):
    # the committed files lag the writer until `zirc nets` runs again
    tree = generate.find(Path(name).name)
    path = spef.write_reduced(tree, tmp_path / f"{tree.name}{spef.REDUCED}")
    spef.write_tcl(path)
    verilog.write(tree, tmp_path / f"{tree.name}.v")
    edges = opensta.dcalc_pi(path)
    for edge in ("rise", "fall"):
        assert not opensta.misplaced(edges[edge], pi.of_tree(tree)), f"OpenSTA reads the pi misplaced: {edges[edge]}"


@pytest.mark.parametrize("name", READBACK)
def test_opensta_reduces_the_detailed_net_to_the_same_pi(name):
    path = CASES / "nets" / f"{name}.spef"
    [tree] = spef.read(path)
    edges = opensta.dcalc_pi(path)
    assert set(edges) == {"rise", "fall"}
    for read in edges.values():
        assert not opensta.misplaced(read, pi.of_tree(tree)), read


@pytest.mark.parametrize("scale, flagged", [(1.0009, []), (1.0011, ["c_near"]), (0.9989, ["c_near"])])
def test_readback_limit_is_a_tenth_of_a_percent(scale, flagged):
    written = pi.Pi(24e-15, 850.0, 120e-15)
    assert opensta.misplaced(dataclasses.replace(written, c_near=24e-15 * scale), written) == flagged


def test_swapped_capacitances_are_misplaced():
    written = pi.Pi(24e-15, 850.0, 120e-15)
    assert opensta.misplaced(pi.Pi(120e-15, 850.0, 24e-15), written) == ["c_near", "c_far"]


def test_dcalc_pi_in_user_units():
    edges = opensta.parse_dcalc(UNITS + "A v -> Y ^\nPi model C2=0.023152 Rpi=0.812376 C1=0.114416, Ceff=0.09\n"
                                "A ^ -> Y v\nDelay = 0.02\n")
    assert edges["fall"] is None
    assert (edges["rise"].c_near, edges["rise"].r_pi, edges["rise"].c_far) == pytest.approx(
        (23.152e-15, 812.376, 114.416e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("output, message", [
    (UNITS + "A v -> Y ^\nDelay = 0.14\n", "printed no pi model"),
    (UNITS + "A v -> Y ^\nPi model C2=0.02x Rpi=0.81 C1=0.11, Ceff=0.09\n", "cannot read the pi"),
    (UNITS + "A v -> Y ^\nPi model C2=0.02 C1=0.11, Ceff=0.09\n", "cannot read the pi"),
    (" time 1ns\n resistance 1kohm\nA v -> Y ^\nPi model C2=0.02 Rpi=0.81 C1=0.11, Ceff=0.09\n",
     "no capacitance unit"),
])
def test_missing_or_garbled_pi_fails(output, message):
    with pytest.raises(opensta.StaError, match=message):
        opensta.parse_dcalc(output)


# FALLING EDGE AND MIN ANALYSIS OF A REDUCED NET
LINE = CASES / "nets" / "lines" / "line_metal1_2000um"
PS = 1e-12
SLOW = "slow_1p08V_125C"


def _case(tmp_path, tree, old=None, new=None, tcl_from=None):
    """A reduced SPEF of the tree with its Verilog and Tcl in tmp_path, the SPEF edited after the Tcl is written
    when tcl_from is "written", or before it when tcl_from is "edited"."""
    path = spef.write_reduced(tree, tmp_path / f"{tree.name}{spef.REDUCED}")
    verilog.write(tree, tmp_path / f"{tree.name}.v")
    if tcl_from == "written":
        spef.write_tcl(path)
    if old is not None:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    if tcl_from == "edited":
        spef.write_tcl(path)
    return path


def _pi_line(tree):
    model = pi.of_tree(tree)
    return f"*C2_R1_C1 {format(model.c_near / 1e-15, '.12g')} {format(model.r_pi, '.12g')} " \
           f"{format(model.c_far / 1e-15, '.12g')}"


def _swapped(tree):
    model = pi.of_tree(tree)
    return f"*C2_R1_C1 {format(model.c_far / 1e-15, '.12g')} {format(model.r_pi, '.12g')} " \
           f"{format(model.c_near / 1e-15, '.12g')}"


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_falling_output_sees_the_wire_once_the_tcl_is_sourced(analysis):
    # sg13g2_inv_2 on 2000 um of Metal1 at typ_1p20V_25C, 20 ps input: 103.27 ps falling from either file
    detailed = opensta.dcalc_delay(LINE.with_suffix(".spef"), analysis=analysis)
    reduced = opensta.dcalc_delay(Path(f"{LINE}{spef.REDUCED}"), analysis=analysis)
    bare = opensta.dcalc_delay(Path(f"{LINE}{spef.REDUCED}"), analysis=analysis, tcl=False)
    for edge in ("rise", "fall"):
        assert reduced[edge] / PS == pytest.approx(detailed[edge] / PS, abs=0.1)
    assert detailed["fall"] / PS > 90

    # without the Tcl OpenSTA 3.1 sees the pin alone, so a change in OpenSTA shows up here
    assert bare["fall"] / PS < 30
    if analysis == "max":
        assert bare["rise"] / PS == pytest.approx(detailed["rise"] / PS, abs=0.1)
    else:
        assert bare["rise"] / PS < 30


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_tcl_gives_both_edges_the_pi_of_the_spef(analysis):
    model = pi.of_tree(generate.find("line_metal1_2000um"))
    edges = opensta.dcalc_pi(Path(f"{LINE}{spef.REDUCED}"), analysis=analysis)
    for edge in ("rise", "fall"):
        assert not opensta.misplaced(edges[edge], model), f"{edge}: {edges[edge]}"
    if analysis == "max":
        bare = opensta.dcalc_pi(Path(f"{LINE}{spef.REDUCED}"), tcl=False)
        assert bare["fall"] is None and not opensta.misplaced(bare["rise"], model)
    else:
        with pytest.raises(opensta.StaError, match="printed no pi model"):
            opensta.dcalc_pi(Path(f"{LINE}{spef.REDUCED}"), analysis="min", tcl=False)


def test_rising_edge_of_max_shows_a_pi_swapped_in_the_spef(tmp_path):
    # the Tcl of the good file leaves the rising edge of max analysis to the swapped SPEF
    tree = generate.find("line_metal1_2000um")
    model = pi.of_tree(tree)
    path = _case(tmp_path, tree, _pi_line(tree), _swapped(tree), tcl_from="written")
    edges = opensta.dcalc_pi(path)
    assert opensta.misplaced(edges["rise"], model) == ["c_near", "c_far"]
    assert not opensta.misplaced(edges["fall"], model)
    minimum = opensta.dcalc_pi(path, analysis="min")
    assert not opensta.misplaced(minimum["rise"], model) and not opensta.misplaced(minimum["fall"], model)


def test_tcl_of_a_swapped_spef_swaps_every_edge(tmp_path):
    tree = generate.find("line_metal1_2000um")
    model = pi.of_tree(tree)
    edges = opensta.dcalc_pi(_case(tmp_path, tree, _pi_line(tree), _swapped(tree), tcl_from="edited"))
    assert opensta.misplaced(edges["rise"], model) == ["c_near", "c_far"]
    assert opensta.misplaced(edges["fall"], model) == ["c_near", "c_far"]


def test_net_with_no_near_capacitance(tmp_path):
    tree = generate.find("line_metal1_2000um")
    model = pi.of_tree(tree)
    path = _case(tmp_path, tree, _pi_line(tree), _pi_line(tree).replace(format(model.c_near / 1e-15, ".12g"), "0", 1),
                 tcl_from="edited")
    path.write_text(path.read_text().replace(format((model.c_near + model.c_far) / 1e-15, ".12g"),
                                             format(model.c_far / 1e-15, ".12g"), 1))
    for analysis in ("max", "min"):
        edges = opensta.dcalc_pi(path, analysis=analysis)
        for edge in ("rise", "fall"):
            assert edges[edge].c_near == 0.0
            assert edges[edge].c_far / 1e-15 == pytest.approx(model.c_far / 1e-15, rel=1e-6, abs=0)
        assert set(opensta.dcalc_delay(path, analysis=analysis)) == {"rise", "fall"}
    opensta.read_nets(path, [opensta.LIBERTY / "typ_1p20V_25C" / "sg13g2_zirc_typ_1p20V_25C.lib"])


def test_reduced_spef_of_the_slow_corner_carries_its_pins_into_opensta(tmp_path):
    tree = generate.find("tree_unbalanced_4")
    path = generate.write_corner(tree, SLOW, tmp_path, tmp_path)
    edges = opensta.dcalc_pi(path, corner=SLOW)
    slow, typical = pi.of_tree(generate.at_corner(tree, SLOW)), pi.of_tree(tree)
    for edge in ("rise", "fall"):
        assert not opensta.misplaced(edges[edge], slow), f"{edge}: {edges[edge]}"
        assert opensta.misplaced(edges[edge], typical)


def test_reduced_spef_without_its_tcl_fails(tmp_path):
    tree = generate.find("line_metal1_2000um")
    path = _case(tmp_path, tree)
    for run in (lambda: opensta.dcalc_pi(path), lambda: opensta.read_nets(path)):
        with pytest.raises(opensta.StaError, match=r"has no Tcl beside it \(line_metal1_2000um\.reduced\.tcl\)"):
            run()


def test_garbled_or_missing_reduced_spef_fails(tmp_path):
    tree = generate.find("line_metal1_2000um")
    path = _case(tmp_path, tree, "*C2_R1_C1 24.", "*C2_R1_C1 2x4.", tcl_from="written")
    with pytest.raises(spef.SpefError, match="line 20: '2x4.2576773696' is not a number"):
        opensta.dcalc_pi(path)
    with pytest.raises(opensta.StaError, match="no SPEF file"):
        opensta.dcalc_pi(tmp_path / f"absent{spef.REDUCED}")


def test_bare_report_without_a_delay_fails():
    with pytest.raises(opensta.StaError, match="printed no delay"):
        opensta.parse_delays(UNITS + "A v -> Y ^\nSlew = 0.14\n")
    with pytest.raises(opensta.StaError, match="cannot read the delay"):
        opensta.parse_delays(UNITS + "A v -> Y ^\nDelay = 0.1x4\n")
    assert opensta.parse_delays(UNITS + "A v -> Y ^\nDelay = 0.14845\n")["rise"] / PS == pytest.approx(148.45, abs=1e-9)


def test_tcl_gives_every_edge_the_elmore_delays_of_the_spef():
    path = CASES / "nets" / "trees" / f"tree_unbalanced_3{spef.REDUCED}"
    [net] = spef.read_reduced(path)
    want = {load.replace(":", "/"): delay / PS for load, delay in net.loads.items()}
    held = opensta.elmore(path)
    assert {key[0] for key in held} == set(want)
    for (load, edge, analysis), delay in held.items():
        assert delay / PS == pytest.approx(want[load], rel=1e-6, abs=0), (load, edge, analysis)

    # OpenSTA 3.1 alone holds them under the rising edge of max analysis
    for (load, edge, analysis), delay in opensta.elmore(path, tcl=False).items():
        expected = want[load] if (edge, analysis) == ("rise", "max") else 0.0
        assert delay / PS == pytest.approx(expected, rel=1e-6, abs=0), (load, edge, analysis)


def test_rising_edge_of_max_shows_an_elmore_delay_changed_in_the_spef(tmp_path):
    tree = generate.find("line_metal1_2000um")
    [delay] = pi.elmore(tree)
    written = format(delay / 1e-9, ".12g")
    path = _case(tmp_path, tree, f"*RC s1:A {written}", f"*RC s1:A {format(2 * delay / 1e-9, '.12g')}",
                 tcl_from="written")
    for (_, edge, analysis), held in opensta.elmore(path).items():
        factor = 2 if (edge, analysis) == ("rise", "max") else 1
        assert held / PS == pytest.approx(factor * delay / PS, rel=1e-6, abs=0), (edge, analysis)
