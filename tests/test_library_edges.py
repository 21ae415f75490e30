import json

import numpy as np
import pytest
from liberty.parser import parse_liberty

from zirc import kit
from zirc.flow import characterize, library

NS, PF = 1e-9, 1e-12
CORNER = kit.corner("typ_1p20V_25C")
INV = "sg13g2_inv_2"
NOR = "sg13g2_nor2_2"
NOR_ARCS = ((f"{NOR}/A_B0", "A", [["B", 0]]), (f"{NOR}/B_A0", "B", [["A", 0]]))


class Ramp:
    """Stand-in stage whose delay and slew grow with the full input ramp it is given."""

    def __init__(self, delay_ps, slew_ps):
        self.delay = delay_ps * 1e-12
        self.slew = slew_ps * 1e-12
        self.ramps = []

    def evaluate(self, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False, r_load=(),
                 c_load=(), sink=None):
        tau, load = np.broadcast_arrays(np.asarray(tau, float), np.asarray(load, float))
        self.ramps += list(tau.ravel())
        return self.delay + 0.5 * tau, self.slew + 0.25 * tau, tau


def edge(stage, ratio=0.5):
    return {"stage": stage, "calibration": {"decision_worst_ratio": ratio, "training_worst_ratio": 0.1}}


def arc_entry(pin, sides, rise, fall):
    return {"pin": pin, "output": "Y", "sides": sides, "sense": "negative_unate",
            "edges": {"rise": rise, "fall": fall}}


def inv_record(rise_charge=2.0e-15, fall_charge=3.0e-15):
    arc = arc_entry("A", [], edge(Ramp(30.0, 50.0)), edge(Ramp(20.0, 40.0)))
    return {"corner": CORNER.name, "cell": INV, "pins": {"A": {"rise": rise_charge, "fall": fall_charge}},
            "arcs": {f"{INV}/A": arc}}


def inv_groups(record):
    [cell] = library.cell_groups([(CORNER, {INV: (record, [f"{INV}/A"])})], workers=1)[CORNER.name]
    return cell


# EDGE TABLES
def test_each_table_takes_its_own_edge():
    [timing] = inv_groups(inv_record())["pins"][-1]["timing"]
    expected = {"cell_rise": 30.0, "rise_transition": 50.0, "cell_fall": 20.0, "fall_transition": 40.0}
    for kind, base_ps in expected.items():
        lut = timing[kind]
        slope = 0.5 if kind.startswith("cell") else 0.25
        # A Liberty slew is the 20-80% time, and the model is given the full ramp of slew / 0.6.
        want = [[base_ps + slope * slew * 1e3 / 0.6] * len(lut["index_2"]) for slew in lut["index_1"]]
        assert np.array(lut["values"]) * 1e3 == pytest.approx(np.array(want), rel=1e-9, abs=0), kind


def test_model_is_given_the_full_ramp():
    record = inv_record()
    inv_groups(record)
    slews_ns = characterize.grid(INV)[0] / NS
    for edge_name in ("rise", "fall"):
        ramps = record["arcs"][f"{INV}/A"]["edges"][edge_name]["stage"].ramps
        assert ramps
        given = {round(tau * 0.6 / NS, 9) for tau in ramps}
        assert given >= {round(s, 9) for s in slews_ns}
        assert min(ramps) * 0.6 == pytest.approx(slews_ns[0] * NS, rel=1e-9, abs=0)
        assert max(ramps) * 0.6 == pytest.approx(slews_ns[-1] * NS, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise_ff, fall_ff", [(2.0, 3.0), (3.0, 2.0)])
def test_pin_capacitance_of_each_edge(rise_ff, fall_ff):
    [pin] = [p for p in inv_groups(inv_record(rise_ff * 1e-15, fall_ff * 1e-15))["pins"] if p["name"] == "A"]
    assert pin["rise_capacitance"] * 1e3 == pytest.approx(rise_ff, rel=1e-9, abs=0)
    assert pin["fall_capacitance"] * 1e3 == pytest.approx(fall_ff, rel=1e-9, abs=0)
    assert pin["capacitance"] * 1e3 == pytest.approx(2.5, rel=1e-9, abs=0)


# ARCS LEFT OUT
@pytest.fixture
def nor_build(monkeypatch, tmp_path):
    """Liberty and manifest written under tmp_path from a stand-in nor2_2 record."""
    monkeypatch.setattr(library, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(library, "COMMITTED", tmp_path / "committed")

    def write(ratios):
        arcs = {}
        for (name, pin, side), (rise, fall) in zip(NOR_ARCS, ratios):
            arcs[name] = arc_entry(pin, side, edge(Ramp(30.0, 50.0), rise), edge(Ramp(20.0, 40.0), fall))
        record = {"corner": CORNER.name, "cell": NOR, "arcs": arcs,
                  "pins": {"A": {"rise": 2.0e-15, "fall": 3.0e-15}, "B": {"rise": 2.0e-15, "fall": 3.0e-15}}}
        monkeypatch.setattr(characterize, "load", lambda corner_name, cell: record)
        paths = library.write([CORNER], [NOR], workers=1)
        return paths[CORNER.name], library.written(CORNER.name)

    return write


def related_pins(path):
    cell = parse_liberty(path.read_text()).get_group("cell", NOR)
    return [group["related_pin"].value for group in cell.get_group("pin", "Y").get_groups("timing")]


@pytest.mark.parametrize("ratios, kept, left_out", [
    (((1.4, 0.9), (0.9, 0.3)), "B_A0", "A_B0"),
    (((0.9, 0.3), (1.4, 0.9)), "A_B0", "B_A0"),
    (((0.3, 1.4), (0.9, 0.9)), "B_A0", "A_B0"),
    (((0.9, 0.9), (0.3, 1.4)), "A_B0", "B_A0"),
])
def test_missed_arc_is_not_written(nor_build, ratios, kept, left_out):
    path, manifest = nor_build(ratios)
    assert manifest["cells"] == {NOR: [f"{NOR}/{kept}"]}
    assert manifest["excluded"] == [f"{NOR}/{left_out}"]
    assert related_pins(path) == [kept[0]]


def test_cell_with_every_arc_missed_is_not_written(nor_build):
    path, manifest = nor_build(((1.4, 0.3), (0.3, 1.2)))
    assert path is None and not library.path_of(CORNER.name).exists()
    assert manifest["cells"] == {}
    assert manifest["excluded"] == [f"{NOR}/A_B0", f"{NOR}/B_A0"]


# DEFAULT GROUP OVER SIDE STATES
class Curved:
    """Stand-in stage whose delay grows with the square root of the load and whose slew with the load."""

    def __init__(self, delay_ps, per_root_ff_ps, slew_ps):
        self.delay, self.per_root, self.slew = delay_ps * 1e-12, per_root_ff_ps * 1e-12, slew_ps * 1e-12

    def evaluate(self, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False, r_load=(),
                 c_load=(), sink=None):
        tau, load = np.broadcast_arrays(np.asarray(tau, float), np.asarray(load, float))
        root = np.sqrt(load / 1e-15)
        return self.delay + self.per_root * root + 0.3 * tau, self.slew + 2e-12 * load / 1e-15 + 0.2 * tau, tau


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_group_refines_on_each_state_alone(order):
    # the two states cross near 4 fF, where the slowest of them has a kink
    states = [Curved(40.0, 5.0, 10.0), Curved(20.0, 15.0, 30.0)]
    states = [states[k] for k in order]
    slews, loads = (list(axis / unit) for axis, unit in zip(characterize.grid(INV), (NS, PF)))
    own = [library.edge_tables([stage], slews, loads)[:2] for stage in states]
    index_1, index_2, delay, slew = library.edge_tables(states, slews, loads)
    for axes in own:
        assert set(axes[0]) <= set(index_1) and set(axes[1]) <= set(index_2)

    # off the grid in both axes, and in the last interval of both, the default is within 1% of the larger state
    from zirc.liberty import interp
    # and at 2 fF, below the crossing, where the state with the larger delay has the smaller slew
    for slew_ns, load_pf in ((0.05, 0.0123), (0.05, 0.002),
                             (0.9 * slews[-1] + 0.1 * slews[-2], 0.9 * loads[-1] + 0.1 * loads[-2])):
        got = interp.lookup(index_1, index_2, np.asarray(delay), slew_ns, load_pf)
        want = max(float(s.evaluate(slew_ns * NS / 0.6, load_pf * PF)[0]) for s in states) / NS
        assert got == pytest.approx(want, rel=0.01, abs=0)

        # the slew is the larger state's on either side of the crossing of the delays
        got = interp.lookup(index_1, index_2, np.asarray(slew), slew_ns, load_pf)
        want = max(float(s.evaluate(slew_ns * NS / 0.6, load_pf * PF)[1]) for s in states) / NS
        assert got == pytest.approx(want, rel=0.01, abs=0)
