import pytest

from zirc import kit

# SIZE w BY h of each macro in the kit LEF
AREAS = {
    "sg13g2_inv_2": 1.92 * 3.78,
    "sg13g2_buf_8": 6.24 * 3.78,
    "sg13g2_nand3_1": 2.40 * 3.78,
    "sg13g2_nor2_2": 2.88 * 3.78,
    "sg13g2_a21oi_1": 2.40 * 3.78,
    "sg13g2_mux2_1": 4.80 * 3.78,
}

LEF = """\
MACRO sg13g2_inv_2
  CLASS CORE ;
  {size}
  PIN Y
  END Y
END sg13g2_inv_2
"""


@pytest.mark.parametrize("cell", kit.CELLS)
def test_cell_area(cell):
    assert kit.cell_area(cell) == pytest.approx(AREAS[cell], abs=1e-9)


def test_inverter_area_by_hand():
    assert kit.cell_area("sg13g2_inv_2") == pytest.approx(7.2576, abs=1e-9)


def test_unknown_cell_names_known_cells():
    with pytest.raises(kit.KitError) as error:
        kit.cell_area("sg13g2_inv_9")
    for cell in kit.CELLS:
        assert cell in str(error.value)


def test_unknown_kit_names_known_kit():
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.check_kit("nokit")
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.kit_dir("nokit")


def test_area_without_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.format(size="ORIGIN 0 0 ;"))
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.cell_area("sg13g2_inv_2", lef)


def test_area_with_garbled_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.format(size="SIZE 1.92x BY 3.78 ;"))
    with pytest.raises(kit.KitError, match="garbled"):
        kit.cell_area("sg13g2_inv_2", lef)


def test_area_of_missing_macro(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.format(size="SIZE 1.92 BY 3.78 ;"))
    assert kit.cell_area("sg13g2_inv_2", lef) == pytest.approx(7.2576, rel=1e-6, abs=0)
    with pytest.raises(kit.KitError, match="no MACRO"):
        kit.cell_area("sg13g2_buf_8", lef)


def test_area_of_missing_lef(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.cell_area("sg13g2_inv_2", tmp_path / "none.lef")
