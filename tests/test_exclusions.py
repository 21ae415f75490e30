import pytest

from zirc import kit
from zirc.flow import exclusions
from zirc.flow.characterize import ArcEdge
from zirc.model.arcs import arcs

CELL = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"
ARC = "sg13g2_inv_2/A"


def arc_edge(edge, worst, corner_name=CORNER, training=0.1):
    item = ArcEdge(kit.corner(corner_name), arcs(CELL)[0], edge)
    item.calibration["decision_worst_ratio"] = worst
    item.calibration["training_worst_ratio"] = training
    return item


def record(*arcs_ratios):
    """A saved model record of one corner; each argument is the (fall, rise) ratios of one arc."""
    arcs_ = {}
    for i, ratios in enumerate(arcs_ratios):
        edges = {edge: {"calibration": {"decision_worst_ratio": r, "training_worst_ratio": 0.1}}
                 for edge, r in zip(("fall", "rise"), ratios)}
        arcs_[f"{CELL}/A{i}"] = {"edges": edges}
    return {"corner": CORNER, "cell": CELL, "arcs": arcs_}


@pytest.fixture
def pending(monkeypatch, tmp_path):
    path = tmp_path / "pending"
    monkeypatch.setattr(exclusions, "PENDING", path)
    monkeypatch.setattr(exclusions, "MISSES", tmp_path / "misses.json")
    return path


# DECISION
def test_exclusion_at_bound():
    assert exclusions.decide([arc_edge("fall", 1.0001), arc_edge("rise", 0.5)]) == {CORNER: {ARC}}
    assert exclusions.decide([arc_edge("rise", 0.5), arc_edge("fall", 1.0001)]) == {CORNER: {ARC}}
    assert exclusions.decide([arc_edge("fall", 0.9999), arc_edge("rise", 0.9999)]) == {}
    assert exclusions.decide([arc_edge("fall", 1.0), arc_edge("rise", 1.0)]) == {}
    split = exclusions.decide([arc_edge("fall", 1.0001, "fast_1p32V_25C"), arc_edge("rise", 0.9999)])
    assert split == {"fast_1p32V_25C": {ARC}}


@pytest.mark.parametrize("decision, training, left_out", [
    (0.5, 1.0001, True), (1.0001, 0.5, True), (0.5, 1.0, False), (1.0, 0.5, False)])
def test_training_points_count_as_well(decision, training, left_out):
    got = exclusions.decide([arc_edge("fall", decision, training=training), arc_edge("rise", 0.2)])
    assert got == ({CORNER: {ARC}} if left_out else {})
    saved = record((0.2, 0.2))
    saved["arcs"][f"{CELL}/A0"]["edges"]["rise"]["calibration"] = {"decision_worst_ratio": decision,
                                                                    "training_worst_ratio": training}
    assert exclusions.record_misses(saved) == ({f"{CELL}/A0": max(decision, training)} if left_out else {})


# SAVED RECORDS
@pytest.mark.parametrize("ratios, expected", [
    ((1.0, 1.0), {}),
    ((1.0001, 0.2), {f"{CELL}/A0": 1.0001}),
    ((0.2, 1.0001), {f"{CELL}/A0": 1.0001}),
    ((1.3, 2.5), {f"{CELL}/A0": 2.5}),
    ((2.5, 1.3), {f"{CELL}/A0": 2.5}),
    ((0.9, 0.3), {}),
    ((0.3, 0.9), {}),
])
def test_record_misses_take_the_worst_edge(ratios, expected):
    assert exclusions.record_misses(record(ratios)) == pytest.approx(expected, rel=1e-6, abs=0)


def test_pending_keys_follow_the_module_path(pending):
    pending.write_text("# open items\n\narc:sg13g2_inv_2/A0/typ_1p20V_25C  2.5 on the decision sample\n")
    assert exclusions.pending_keys() == {"arc:sg13g2_inv_2/A0/typ_1p20V_25C"}


def test_listed_and_unlisted_misses(pending):
    pending.write_text("arc:sg13g2_inv_2/A0/typ_1p20V_25C  2.5 on the decision sample\n")
    rows = exclusions.write_misses([record((2.5, 0.3), (0.4, 1.2), (0.5, 0.5))], {})
    assert {row["key"]: row["listed"] for row in rows} == {
        "arc:sg13g2_inv_2/A0/typ_1p20V_25C": True,
        "arc:sg13g2_inv_2/A1/typ_1p20V_25C": False,
    }
    assert {row["key"]: row["worst_ratio"] for row in rows}["arc:sg13g2_inv_2/A1/typ_1p20V_25C"] == 1.2


def test_missing_pending_list_lists_nothing(pending):
    rows = exclusions.write_misses([record((2.5, 0.3), (0.1, 0.1))], {})
    assert [(row["key"], row["listed"]) for row in rows] == [("arc:sg13g2_inv_2/A0/typ_1p20V_25C", False)]


def test_cell_with_every_arc_missed_needs_its_own_row(pending):
    keys = [row["key"] for row in exclusions.write_misses([record((1.2, 0.1), (0.1, 1.1))], {})]
    assert exclusions.cell_key(CELL, CORNER) in keys
    keys = [row["key"] for row in exclusions.write_misses([record((1.2, 0.1), (0.9, 0.1))], {})]
    assert exclusions.cell_key(CELL, CORNER) not in keys


@pytest.mark.parametrize("ratios", [((1.2, 0.1), (0.1, 1.5)), ((1.5, 0.1), (0.1, 1.2))])
def test_cell_row_takes_the_worst_arc(pending, ratios):
    rows = exclusions.write_misses([record(*ratios)], {})
    worst = {row["key"]: row["worst_ratio"] for row in rows}
    assert worst[exclusions.cell_key(CELL, CORNER)] == 1.5


def test_device_miss_needs_the_corner_row(pending):
    pending.write_text("zirc:liberty:slow_1p08V_m40C/present  nMOS fit 5.3% held out\n")
    rows = exclusions.write_misses([], {"slow_1p08V_m40C": "nMOS 5.3%", "fast_1p32V_25C": "pMOS 6%"})
    assert {row["key"]: row["listed"] for row in rows} == {
        "zirc:liberty:slow_1p08V_m40C/present": True,
        "zirc:liberty:fast_1p32V_25C/present": False,
    }
