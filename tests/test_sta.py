import dataclasses
from pathlib import Path

import pytest

from zirc.nets import hand, pi, spef, verilog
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
    assert check.resistance == pytest.approx(0.515, rel=1e-3)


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
