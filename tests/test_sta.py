import dataclasses
from pathlib import Path

import pytest

from zirc.nets import hand, spef, verilog
from zirc.sta import opensta

CASES = Path(__file__).resolve().parent / "cases"
GENERATED = sorted((CASES / "nets").glob("**/*.spef"))
HANDMADE = sorted((CASES / "nets_hand").glob("*.spef"))
CORNERS = [path.parent.name for path in opensta.LIBERTY.glob("*/sg13g2_zirc_*.lib")]


def _cases():
    out = []
    for path in GENERATED + HANDMADE:
        trees = spef.read(path)
        cells = {tree.driver.cell for tree in trees} | {sink.cell for tree in trees for sink in tree.sinks}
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


@pytest.mark.parametrize("path, corner", _cases())
def test_opensta_reads_the_net_without_a_warning(path, corner):
    opensta.read_nets(path, [opensta.LIBERTY / corner / f"sg13g2_zirc_{corner}.lib"])


def test_a_warning_fails_the_run():
    with pytest.raises(opensta.StaError, match="Warning: planted"):
        opensta.run('puts "Warning: planted"', "planted_warning")


def test_a_net_without_its_verilog_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="no Verilog"):
        opensta.read_nets(spef.write(hand.metal2_line(), tmp_path / "line.spef"))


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
