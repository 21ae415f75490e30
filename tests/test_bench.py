import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from zirc import kit
from zirc.flow import bench, characterize, exclusions, library, sample
from zirc.flow.characterize import ArcEdge
from zirc.model.arcs import arcs

CELL = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"
ARC = "sg13g2_inv_2/A"
FF, PS = 1e-15, 1e-12


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_no_written_arc_fails(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {}, "excluded": ["sg13g2_inv_2/A"]})
    assert bench.heldout("sg13g2_inv_2", 1) == 1
    assert "nothing can be held out" in capsys.readouterr().err


def test_missing_manifest_fails(signoff_env, monkeypatch, tmp_path):
    monkeypatch.setattr(library, "LIB_DIR", tmp_path / "lib")
    with pytest.raises(FileNotFoundError, match="make lib"):
        bench.heldout("sg13g2_inv_2", 1)


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(kit.KitError, match="SIGNOFF_CORNER"):
        bench.heldout("sg13g2_inv_2", 1)


def test_unknown_cell_fails(signoff_env):
    with pytest.raises(kit.KitError, match="known cells"):
        bench.heldout("nocell", 1)


def test_worst_over_edges_in_both_orders(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {"sg13g2_inv_2": ["sg13g2_inv_2/A"]}})
    edges = [SimpleNamespace(key="sg13g2_inv_2/A/fall"), SimpleNamespace(key="sg13g2_inv_2/A/rise")]
    monkeypatch.setattr(bench, "_items", lambda corner, cell, names: edges)
    for ratios in ((0.4, 0.9), (0.9, 0.4)):
        monkeypatch.setattr(bench, "spice_points", lambda items, *a, **k: [[{}], [{}]])
        values = iter(ratios)
        monkeypatch.setattr(bench, "compare", lambda item, records: next(values))
        assert bench.heldout("sg13g2_inv_2", 1) == 0
        assert capsys.readouterr().out.splitlines()[-1] == "worst_ratio = 0.9000"


def test_only_written_arcs_are_held_out(signoff_env, monkeypatch, capsys):
    written = ["sg13g2_a21oi_1/B1_A10_A20"]
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {"sg13g2_a21oi_1": written}})
    asked = []

    def items(corner, cell, names):
        asked.append(names)
        return [SimpleNamespace(key=f"{written[0]}/fall")]

    monkeypatch.setattr(bench, "_items", items)
    monkeypatch.setattr(bench, "spice_points", lambda items, *a, **k: [[{}]])
    monkeypatch.setattr(bench, "compare", lambda item, records: 0.5)
    assert bench.heldout("sg13g2_a21oi_1", 1) == 0
    assert asked == [set(written)]


# SAMPLES
def test_training_and_samples_are_disjoint():
    training = set(sample.TRAINING_POINTS)
    decision, ci = set(sample.DECISION_SAMPLE), set(sample.CI_SAMPLE)
    assert len(decision) == len(sample.DECISION_SAMPLE) == 8
    assert len(ci) == len(sample.CI_SAMPLE) == 6
    assert not training & decision
    assert not training & ci
    assert not decision & ci


def test_samples_hold_their_corners():
    assert {("grid", 0, 0), ("grid", 6, 5), ("grid", 5, 6), ("grid", 6, 1), ("mid", 5, 0)} <= set(sample.DECISION_SAMPLE)
    assert {("mid", 0, 0), ("mid", 5, 5)} <= set(sample.CI_SAMPLE)
    held = set(sample.held_out_grid()) | set(sample.held_out_mid())
    assert set(sample.DECISION_SAMPLE) <= held
    assert set(sample.CI_SAMPLE) <= held


def spec_max(row):
    config = tomllib.loads((kit.ROOT / "signoff" / "zirc.toml").read_text())
    [spec] = [s for s in config["spec"] if s["name"] == row]
    return spec["max"]


def test_arc_passing_decision_and_missing_ci_fails(signoff_env, monkeypatch, capsys):
    # the model sits 4% off ngspice on the decision sample and 8% off on one CI point
    model_delay, model_slew = 300 * PS, 200 * PS
    monkeypatch.setattr(characterize, "evaluate",
                        lambda stage, tau, load: (np.full(len(tau), model_delay), np.full(len(tau), model_slew), None))
    item = ArcEdge(kit.corner(CORNER), arcs(CELL)[0], "fall")

    def records(points, off):
        return [{"point": list(p), "slew": 100 * PS, "load": 10 * FF,
                 "spice_delay": model_delay / (1 + off), "spice_slew": model_slew} for p in points]

    item.calibration["decision_worst_ratio"] = characterize.compare(item, records(sample.DECISION_SAMPLE, 0.04))
    item.calibration["training_worst_ratio"] = characterize.compare(item, records(sample.TRAINING_POINTS, 0.04))
    assert exclusions.decide([item]) == {}

    ci = records(sample.CI_SAMPLE, 0.04)
    ci[3]["spice_delay"] = model_delay / 1.08
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [ARC]}})
    monkeypatch.setattr(bench, "_items", lambda corner, cell, names: [item])
    monkeypatch.setattr(bench, "spice_points", lambda items, *a, **k: [ci])
    assert bench.heldout(CELL, 1) == 0
    figure = float(capsys.readouterr().out.splitlines()[-1].split("=")[1])
    assert figure == pytest.approx(1.6, rel=1e-3, abs=0)
    assert figure > spec_max("heldout_sg13g2_inv_2")


# NOTHING COMPARED
@pytest.fixture
def saved(monkeypatch):
    stage = object()
    record = {"arcs": {ARC: {"edges": {"fall": {"stage": stage}, "rise": {"stage": stage}}}}}
    monkeypatch.setattr(characterize, "load", lambda corner_name, cell: record)
    return record


def test_manifest_arc_missing_from_record_fails(signoff_env, monkeypatch, saved):
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [f"{CELL}/Z"]}})
    with pytest.raises(bench.BenchError, match=f"{CELL}/Z"):
        bench.heldout(CELL, 1)


def test_record_without_edges_fails(signoff_env, monkeypatch, saved):
    saved["arcs"][ARC]["edges"] = {}
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [ARC]}})
    with pytest.raises(bench.BenchError, match="holds edges"):
        bench.heldout(CELL, 1)


def test_record_with_one_edge_fails(signoff_env, monkeypatch, saved):
    del saved["arcs"][ARC]["edges"]["rise"]
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [ARC]}})
    with pytest.raises(bench.BenchError, match="holds edges"):
        bench.heldout(CELL, 1)


def test_no_point_compared_fails(signoff_env, monkeypatch, saved):
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [ARC]}})
    monkeypatch.setattr(bench, "spice_points", lambda items, *a, **k: [[] for _ in items])
    with pytest.raises(bench.BenchError, match="no point was compared"):
        bench.heldout(CELL, 1)


def test_short_results_fail(signoff_env, monkeypatch, saved):
    monkeypatch.setattr(library, "written", lambda corner: {"cells": {CELL: [ARC]}})
    monkeypatch.setattr(bench, "spice_points", lambda items, *a, **k: [[{}]])
    with pytest.raises(bench.BenchError, match="1 results for 2 arc-edges"):
        bench.heldout(CELL, 1)


# ARC CLASSES
def _row(stages, worst, written=(0.5, 0.5)):
    return ("typ_1p20V_25C", "cell/arc/rise", stages, 74, 0.1, 0.2, 0.1, 0.2, worst, written)


@pytest.mark.parametrize("order", [1, -1])
def test_stage_classes_split_by_stage_count(order):
    rows = [_row(1, 0.4), _row(2, 1.2, None), _row(1, 1.01), _row(2, 0.3), _row(3, 0.9)][::order]
    lines = bench.stage_classes(rows)
    assert lines[2:] == ["| 1 | 2 | 2 | 0.71 | 1.01 | 1 |", "| 2 | 2 | 1 | 0.75 | 1.20 | 1 |",
                         "| 3 | 1 | 1 | 0.90 | 0.90 | 0 |"]


def test_stage_classes_count_one_just_past_the_bound():
    assert bench.stage_classes([_row(2, 1.0)])[2].endswith("| 0 |")
    assert bench.stage_classes([_row(2, 1.0001)])[2].endswith("| 1 |")
