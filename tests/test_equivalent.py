import pytest

from zirc.cells.equivalent import EquivalentError, rail_side, reduce
from zirc.cells.netlist import read_cell
from zirc.devices.alpha import AlphaParams
from zirc.model.arcs import arcs
from zirc.model.stage import side_of

NMOS = AlphaParams(vt0=0.4, alpha=1.5, b=5e-5, k=0.6, m=0.5, lam=0.3, gamma=0.3, dw=0.1e-6)
PMOS = AlphaParams(vt0=0.4, alpha=1.5, b=2e-5, k=0.6, m=0.5, lam=0.3, gamma=0.3, dw=0.0, polarity=-1)


def finger_width(device):
    return device.w


def test_three_device_stack_by_hand():
    cell = read_cell("sg13g2_nand3_1")
    width, voltage = reduce(cell, "n", {"A": 1, "B": 1, "C": 1}, "Y", 1.0, finger_width)
    # three 0.74 um devices in series: 1 / (3 / 0.74 um)
    assert width == pytest.approx(0.74e-6 / 3, rel=1e-9, abs=0)
    assert voltage["net2"] == pytest.approx(2 / 3, rel=1e-6, abs=0)
    assert voltage["net3"] == pytest.approx(1 / 3, rel=1e-6, abs=0)


def test_parallel_devices_add():
    cell = read_cell("sg13g2_nor2_2")
    width, _ = reduce(cell, "n", {"A": 1, "B": 1}, "Y", 1.0, finger_width)
    assert width == pytest.approx(2 * 1.48e-6, rel=1e-9, abs=0)


def test_open_stack_fails():
    cell = read_cell("sg13g2_nand3_1")
    with pytest.raises(EquivalentError, match="no conducting"):
        reduce(cell, "n", {"A": 1, "B": 0, "C": 1}, "Y", 1.0, finger_width)


def test_rail_side_stops_at_output():
    cell = read_cell("sg13g2_nand3_1")
    assert rail_side(cell, "n", {"A": 1, "B": 1, "C": 0}, "Y") == set()
    assert rail_side(cell, "n", {"A": 1, "B": 1, "C": 1}, "Y") == {"net2", "net3"}


def test_stack_position_of_each_pin():
    fits = {"nmos": NMOS, "pmos": PMOS}
    by_pin = {arc.pin: arc for arc in arcs("sg13g2_nand3_1")}
    effective = 0.74e-6 - NMOS.dw

    _, parts, source, drain = side_of(read_cell("sg13g2_nand3_1"), by_pin["A"], "n",
                                             {"A": 1, "B": 1, "C": 1}, fits)
    assert (source, drain) == ("net2", "Y")
    assert parts["above"][0] is None
    assert parts["below"][0].ng * (parts["below"][0].w_finger - NMOS.dw) == pytest.approx(effective / 2, rel=1e-6, abs=0)

    _, parts, source, drain = side_of(read_cell("sg13g2_nand3_1"), by_pin["C"], "n",
                                             {"A": 1, "B": 1, "C": 1}, fits)
    assert (source, drain) == ("VSS", "net3")
    assert parts["below"][0] is None
    assert parts["above"][0].ng * (parts["above"][0].w_finger - NMOS.dw) == pytest.approx(effective / 2, rel=1e-6, abs=0)
    assert parts["above"][1] == {"net2", "net3"}


def test_switching_stack_keeps_its_inner_net():
    fits = {"nmos": NMOS, "pmos": PMOS}
    by_pin = {arc.pin: arc for arc in arcs("sg13g2_nand3_1")}
    cell = read_cell("sg13g2_nand3_1")
    effective = 0.74e-6 - NMOS.dw
    on = {"A": 1, "B": 1, "C": 1}

    def width(device):
        return device.ng * (device.w_finger - NMOS.dw)

    # C: XN1 joins net3 to net2, and XN0 is left between net2 and the output
    _, parts, _, _ = side_of(cell, by_pin["C"], "n", on, fits, split=True)
    assert width(parts["above"][0]) == pytest.approx(effective, rel=1e-6, abs=0) and parts["above"][1] == {"net3"}
    assert width(parts["top"][0]) == pytest.approx(effective, rel=1e-6, abs=0) and parts["top"][1:] == ({"net2"}, "net2")
    assert parts["foot"][0] is None

    # A: XN1 below the pin, XN2 between net3 and the rail
    _, parts, _, _ = side_of(cell, by_pin["A"], "n", on, fits, split=True)
    assert parts["below"][1] == {"net2"} and parts["foot"][1:] == ({"net3"}, "net3")

    # B: one device on each side, so nothing is left to split
    _, parts, _, _ = side_of(cell, by_pin["B"], "n", on, fits, split=True)
    assert parts["foot"][0] is None and parts["top"][0] is None
