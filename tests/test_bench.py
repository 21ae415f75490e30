from types import SimpleNamespace

import pytest

from zirc import kit
from zirc.model import bench, library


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
