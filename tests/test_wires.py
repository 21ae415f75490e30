from pathlib import Path

import pytest

from zirc.nets import wires

CASES = Path(__file__).parent / "cases" / "lef"


def per_um(layer):
    return layer.resistance() * 1e-6, layer.capacitance() * 1e-6 * 1e15


def test_metal1_and_metal2_from_the_tech_lef():
    # RPERSQ, WIDTH, CPERSQDIST and EDGECAPACITANCE as the kit's tech LEF gives them (ohm, um, pF)
    metal1 = (0.135 / 0.16, (3.49e-5 * 0.16 + 2 * 3.16e-5) * 1e3)
    metal2 = (0.103 / 0.20, (1.81e-5 * 0.20 + 2 * 4.47e-5) * 1e3)
    assert per_um(wires.layer("Metal1")) == pytest.approx(metal1, rel=1e-12, abs=0)
    assert per_um(wires.layer("Metal2")) == pytest.approx(metal2, rel=1e-12, abs=0)
    assert [round(v, 3) for v in metal1] == [0.844, 0.069]
    assert [round(v, 3) for v in metal2] == [0.515, 0.093]


def test_wider_wire():
    metal2 = wires.layer("Metal2")
    assert metal2.resistance(0.6e-6) * 1e-6 == pytest.approx(0.103 / 0.6, rel=1e-6, abs=0)
    assert metal2.capacitance(0.6e-6) * 1e6 == pytest.approx(1.81e-5 * 0.6 + 2 * 4.47e-5, rel=1e-6, abs=0)
    with pytest.raises(wires.WireError, match="below its minimum"):
        metal2.resistance(0.1e-6)


def test_via_stacks():
    # Via1 to Via4 are 20 ohm a cut and TopVia1 4 ohm; the commented 0.68 ohm on Via3 is not read
    assert wires.via_resistance("Metal3", "Metal4") == 20
    assert wires.via_resistance("Metal5", "Metal1") == 80
    assert wires.via_resistance("Metal2", "TopMetal1") == 64
    assert wires.cuts_between("Metal5", "Metal2") == ("Via2", "Via3", "Via4")


def test_every_layer_is_read():
    assert list(wires.layers()) == list(wires.ROUTING)


@pytest.mark.parametrize("case, message", [
    ("garbled_rpersq.lef", "Metal1 .* garbled RESISTANCE RPERSQ: 0.1.35"),
    ("no_edgecapacitance.lef", "Metal1 .* no EDGECAPACITANCE"),
])
def test_bad_lef_fails(case, message):
    with pytest.raises(wires.WireError, match=message):
        wires.layers(CASES / case)


def test_missing_layer_fails(tmp_path):
    lef = tmp_path / "only_metal1.lef"
    lef.write_text((CASES / "no_edgecapacitance.lef").read_text().replace(
        "END Metal1", "  EDGECAPACITANCE 3.16E-05 ;\nEND Metal1"))
    with pytest.raises(wires.WireError, match="no LAYER Metal2"):
        wires.layers(lef)
