import json

import numpy as np
import pytest

from zirc import kit
from zirc.flow import characterize
from zirc.flow.jobs import charge
from zirc.model.arcs import arcs

CORNER = "typ_1p20V_25C"
FF, PS = 1e-15, 1e-12
T0, TAU, VDD = 20 * PS, 160 * PS, 1.2


class Waveforms:
    """Stand-in for the ngspice session of a charge run, holding time, i(vin) and in."""

    def __init__(self, time, current, vin):
        self.vectors = {"time": np.asarray(time, float), "i(vin)": np.asarray(current, float),
                        "in": np.asarray(vin, float)}

    def vector(self, name):
        return self.vectors[name]


def _ramp(time, rising=True):
    progress = np.clip((np.asarray(time) - T0) / TAU, 0.0, 1.0)
    return VDD * (progress if rising else 1.0 - progress)


def _linear(time, slope):
    """Current drawn by the pin, slope * (t - t0) during the input ramp and zero either side."""
    time = np.asarray(time)
    return np.where((time > T0) & (time < T0 + TAU), slope * (time - T0), 0.0)


# MEASURE
@pytest.mark.parametrize("rising", [True, False])
def test_a_linear_current_gives_its_charge_at_each_level(rising):
    time = np.linspace(0, 400 * PS, 401)
    slope = 1e-6 / TAU      # A/s, 1 uA at the end of the ramp
    drawn = _linear(time, slope)
    # a falling input takes charge back, so the current into the source turns round
    current = -drawn if rising else drawn
    result = charge.measure_charge(Waveforms(time, current, _ramp(time, rising)))
    expected = [slope * (level * TAU) ** 2 / 2 / FF for level in (0.2, 0.5, 0.8)]
    assert [q / FF for q in result["levels"]] == pytest.approx(expected, rel=1e-9, abs=0)
    # the whole-swing charge that the Liberty pin capacitance takes is left as it was
    assert result["charge"] / FF == pytest.approx(-np.trapezoid(current, time) / FF, rel=1e-12, abs=0)


def test_a_crossing_between_samples_takes_the_part_step():
    # 20%, 50% and 80% of the swing (52, 100 and 148 ps) fall inside steps, and the ramp starts on a sample
    time = np.array([0, 20, 45, 90, 130, 170, 180, 250, 400]) * PS
    drawn = _linear(time, 1e-6 / TAU) + 0.5e-6
    levels = charge.charge_at_levels(time, drawn, _ramp(time))
    expected = [0.5e-6 * (T0 + level * TAU) + 1e-6 / TAU * (level * TAU) ** 2 / 2 for level in (0.2, 0.5, 0.8)]
    assert [q / FF for q in levels] == pytest.approx([q / FF for q in expected], rel=1e-9, abs=0)


def test_levels_follow_the_swing_and_not_the_rail():
    # a steady 1 uA with the edge gives 0.052, 0.100 and 0.148 fC by 20, 50 and 80% of either edge
    time = np.linspace(0, 400 * PS, 801)
    for rising in (True, False):
        levels = charge.charge_at_levels(time, np.full(time.size, 1e-6 if rising else -1e-6), _ramp(time, rising))
        assert [q / FF for q in levels] == pytest.approx([0.052, 0.100, 0.148], rel=1e-9, abs=0)


def test_a_nan_in_the_run_fails():
    time = np.linspace(0, 400 * PS, 11)
    vin = _ramp(time)
    vin[5] = np.nan
    with pytest.raises(RuntimeError, match="charge run has a time, current or input that is not finite"):
        charge.charge_at_levels(time, np.zeros(11), vin)


def test_a_flat_input_fails():
    time = np.linspace(0, 400 * PS, 11)
    with pytest.raises(RuntimeError, match="charge run input stays at 1.2 V"):
        charge.charge_at_levels(time, np.zeros(11), np.full(11, VDD))


def test_vectors_of_unequal_length_fail():
    time = np.linspace(0, 400 * PS, 11)
    with pytest.raises(RuntimeError, match="charge run has 11 times, 10 currents and 11 inputs"):
        charge.charge_at_levels(time, np.zeros(10), _ramp(time))


# JOB
def test_the_liberty_point_stays_first_and_the_ramps_carry_the_sink_load():
    corner = kit.corner(CORNER)
    job = charge.charge_job(arcs("sg13g2_inv_2")[0], corner, True, header="* header", netlist="/cells.spice")
    first, *ramps = job.points
    assert first["params"] == {"tau": 160e-12, "t0": 20e-12, "load": 1e-18}
    assert first["analysis"] == "tran 0.5p 1.68e-09 0 1p"
    assert [p["params"]["tau"] / PS for p in ramps] == pytest.approx([50, 500 / 3, 500, 5000 / 3], rel=1e-12, abs=0)
    assert [p["params"]["load"] / FF for p in ramps] == pytest.approx([2.0] * 4, rel=1e-12, abs=0)
    # each run goes 0.5 ns past the end of its ramp
    assert [p["analysis"] for p in ramps] == ["tran 0.5p 5.7e-10 0 1p", "tran 0.5p 6.86667e-10 0 1p",
                                              "tran 0.5p 1.02e-09 0 1p", "tran 0.5p 2.18667e-09 0 1p"]


# RECORD
def _measured(cell, corner):
    """Charge runs of every arc, each arc's own whole charge and levels so that the pin's first arc can be told."""
    out = {}
    for index, arc in enumerate(arcs(cell), 1):
        for edge, sign in (("rise", 1.0), ("fall", -1.0)):
            base = index * (2.0 if edge == "rise" else 3.0) * FF
            ramps = [{"charge": sign * 2 * base, "levels": [0.2 * base * k, 0.6 * base * k, 1.4 * base * k]}
                     for k in (1, 2, 3, 4)]
            out[(corner.name, arc.name, f"charge_{edge}")] = {"charge": sign * 2 * base,
                                                               "levels": [0.2 * base, 0.6 * base, 1.4 * base],
                                                               "ramps": ramps}
    return out


def test_the_record_keeps_the_whole_swing_and_adds_the_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    corner = kit.corner(CORNER)
    cell = "sg13g2_a21oi_1"
    characterize.save(corner, [], _measured(cell, corner), [cell])
    record = json.loads(characterize.path_of(CORNER, cell).read_text())
    first = {}
    for index, arc in enumerate(arcs(cell), 1):
        first.setdefault(arc.pin, index)
    assert sorted(record["pins"]) == sorted(record["pin_levels"]) == sorted(first)
    for pin, index in first.items():
        for edge, scale in (("rise", 2.0), ("fall", 3.0)):
            base = index * scale
            assert record["pins"][pin][edge] / FF == pytest.approx(2 * base / corner.vdd, rel=1e-12, abs=0)
            table = record["pin_levels"][pin][edge]
            assert [t / PS for t in table["slews"]] == pytest.approx([30, 100, 300, 1000], rel=1e-12, abs=0)
            for k, levels in enumerate(table["levels"], 1):
                assert [q / FF for q in levels] == pytest.approx([0.2 * base * k, 0.6 * base * k, 1.4 * base * k],
                                                                 rel=1e-12, abs=0)


def test_a_charge_run_short_of_its_ramps_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    corner = kit.corner(CORNER)
    cell = "sg13g2_inv_2"
    measured = _measured(cell, corner)
    measured[(CORNER, arcs(cell)[0].name, "charge_fall")]["ramps"].pop()
    with pytest.raises(RuntimeError, match="sg13g2_inv_2/A fall at typ_1p20V_25C: charge run has 3 ramps where 4 "
                                           "are wanted"):
        characterize.save(corner, [], measured, [cell])


# FIRST ARC OF EACH PIN
def test_only_the_first_arc_of_each_pin_runs_the_ramps():
    assert characterize.first_arcs("sg13g2_a21oi_1") == {"sg13g2_a21oi_1/A1_A21_B10", "sg13g2_a21oi_1/A2_A11_B10",
                                                         "sg13g2_a21oi_1/B1_A10_A20"}
    assert characterize.first_arcs("sg13g2_mux2_1") == {"sg13g2_mux2_1/A0_A10_S0", "sg13g2_mux2_1/A1_A00_S1",
                                                        "sg13g2_mux2_1/S_A00_A11"}
    job = charge.charge_job(arcs("sg13g2_a21oi_1")[3], kit.corner(CORNER), True, header="* header",
                            netlist="/cells.spice", ramps=False)
    assert [p["params"]["tau"] / PS for p in job.points] == pytest.approx([160.0], rel=1e-12, abs=0)


def test_the_first_arc_of_each_pin_is_the_one_whose_state_the_reference_holds():
    from zirc.dcalc import reference
    for cell in ("sg13g2_inv_2", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_buf_8",
                 "sg13g2_mux2_1"):
        for arc in arcs(cell):
            if arc.name in characterize.first_arcs(cell):
                assert dict(arc.sides) == reference.held_levels(cell, arc.pin), arc.name


def test_the_record_takes_no_ramps_from_the_later_arcs_of_a_pin(monkeypatch, tmp_path):
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    corner = kit.corner(CORNER)
    cell = "sg13g2_mux2_1"
    measured = _measured(cell, corner)
    for arc in arcs(cell):
        if arc.name not in characterize.first_arcs(cell):
            for edge in ("rise", "fall"):
                measured[(CORNER, arc.name, f"charge_{edge}")]["ramps"] = []
    characterize.save(corner, [], measured, [cell])
    record = json.loads(characterize.path_of(CORNER, cell).read_text())
    # A0 and A1 from their first arcs, the first and third of the cell, and S from its first, the fifth
    for pin, index in (("A0", 1), ("A1", 3), ("S", 5)):
        assert record["pins"][pin]["rise"] / FF == pytest.approx(4 * index / corner.vdd, rel=1e-12, abs=0)
        assert record["pin_levels"][pin]["rise"]["levels"][0][0] / FF == pytest.approx(0.4 * index, rel=1e-12,
                                                                                       abs=0)
