import json

import pytest

from zirc import cli
from zirc.devices import fit as device_fit
from zirc.flow import characterize, exclusions, library

CORNER = "slow_1p08V_125C"


class Console:
    def __init__(self, events):
        self.events = events

    def print(self, *values):
        self.events.append(("print", " ".join(str(v) for v in values)))

    def status(self, text):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


@pytest.fixture
def build(monkeypatch, tmp_path):
    """A build folder of its own, device fits present, and every step that runs ngspice or the model stubbed."""
    events = []
    monkeypatch.setattr(library, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path / "model")
    monkeypatch.setattr(exclusions, "MISSES", tmp_path / "misses.json")
    monkeypatch.setattr(exclusions, "PENDING", tmp_path / "pending")
    monkeypatch.setattr(device_fit, "path_of", lambda name, folder=None: tmp_path / "fits.json")
    (tmp_path / "fits.json").write_text("{}")
    (tmp_path / "pending").write_text("todo:sdf  not built\n")
    monkeypatch.setattr(cli, "console", Console(events))
    monkeypatch.setattr(cli, "Bar", lambda: Console(events))

    def characterize_(corners, cells, workers, progress=None):
        events.append(("characterize", tuple(c.name for c in corners), tuple(cells)))
        return [], {}

    monkeypatch.setattr(characterize, "characterize", characterize_)
    monkeypatch.setattr(characterize, "load", lambda corner_name, cell: {"corner": corner_name, "cell": cell,
                                                                          "arcs": {}})
    monkeypatch.setattr(library, "write", lambda corners, cells, workers=None, scoped=False:
                        events.append(("write", tuple(c.name for c in corners), tuple(cells), scoped)) or {})
    return tmp_path, events


def run(*words):
    return cli.main(["--jobs", "1", "lib", *words])


def stale_files(corner_name):
    files = [library.path_of(corner_name), library.manifest_of(corner_name),
             characterize.path_of(corner_name, "sg13g2_inv_2")]
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier run\n")
    return files


# STALE CORNERS
def test_device_miss_removes_the_corner(build, monkeypatch):
    _, events = build
    files = stale_files(CORNER)
    kept = stale_files("typ_1p20V_25C")
    monkeypatch.setattr(characterize, "characterize", lambda corners, cells, workers, progress=None:
                        ([], {CORNER: "corner slow_1p08V_125C is not characterised"}))
    assert run("--corner", CORNER) == 0
    assert not any(path.exists() for path in files)
    assert all(path.exists() for path in kept)
    assert not [e for e in events if e[0] == "write"]


def test_passing_corner_is_written(build):
    _, events = build
    assert run("--corner", CORNER) == 0
    assert ("write", (CORNER,), cli.ACTIVE_CELLS, False) in events


# PARTIAL RUNS
def test_cell_outside_the_library_is_said_first(build, monkeypatch):
    _, events = build
    monkeypatch.setattr(cli, "ACTIVE_CELLS", ("sg13g2_inv_2",))
    assert run("--corner", CORNER, "--cell", "sg13g2_nand3_1") == 0
    first = events.index(("characterize", (CORNER,), ("sg13g2_nand3_1",)))
    said = [text for kind, text in events[:first] if kind == "print"]
    assert any("sg13g2_nand3_1 is not in the library yet" in text for text in said)
    assert "this run writes no Liberty" in said
    assert not [e for e in events if e[0] == "write"]


def test_library_cell_without_a_model_scopes_its_corner(build, monkeypatch):
    _, events = build
    monkeypatch.setattr(cli, "ACTIVE_CELLS", ("sg13g2_inv_2", "sg13g2_nor2_2"))
    files = stale_files(CORNER)
    assert run("--corner", CORNER, "--corner", "typ_1p20V_25C", "--cell", "sg13g2_inv_2") == 0
    first = [i for i, e in enumerate(events) if e[0] == "characterize"][0]
    said = [text for kind, text in events[:first] if kind == "print"]
    assert sum("full Liberty is left as it is, because sg13g2_nor2_2 has no model" in text for text in said) == 2
    assert all(path.read_text() == "from an earlier run\n" for path in files)
    assert [e for e in events if e[0] == "write"] == [("write", (CORNER, "typ_1p20V_25C"), ("sg13g2_inv_2",), True)]


def test_library_cell_with_an_earlier_model_is_written_beside(build, monkeypatch):
    _, events = build
    monkeypatch.setattr(cli, "ACTIVE_CELLS", ("sg13g2_inv_2", "sg13g2_nor2_2"))
    earlier = characterize.path_of(CORNER, "sg13g2_nor2_2")
    earlier.parent.mkdir(parents=True)
    earlier.write_text("{}")
    assert run("--corner", CORNER, "--cell", "sg13g2_inv_2") == 0
    assert ("write", (CORNER,), ("sg13g2_inv_2", "sg13g2_nor2_2"), False) in events


# MISSES
def test_misses_read_the_pending_list_as_it_is_now(build, capsys, monkeypatch):
    tmp_path, _ = build
    monkeypatch.setattr(cli, "heldout_corner_mismatches", lambda: [])
    (tmp_path / "misses.json").write_text(json.dumps([
        {"key": "arc:sg13g2_nor2_2/A_B0/typ_1p20V_25C", "worst_ratio": 1.3, "listed": True},
        {"key": "arc:sg13g2_a21oi_1/A1_A21_B10/typ_1p20V_25C", "worst_ratio": 1.5, "listed": False}]))
    (tmp_path / "pending").write_text("arc:sg13g2_a21oi_1/A1_A21_B10/typ_1p20V_25C  left out\n")
    assert cli.main(["misses", "--rows"]) == 1
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("arc:")]
    assert len(rows) == 1 and rows[0].startswith("arc:sg13g2_nor2_2/A_B0/typ_1p20V_25C ")
    assert "worst ratio at its training and decision points 1.30" in rows[0]

    (tmp_path / "pending").write_text("arc:sg13g2_a21oi_1/A1_A21_B10/typ_1p20V_25C  left out\n" + rows[0] + "\n")
    assert cli.main(["misses"]) == 0


def test_misses_fail_on_a_row_of_a_written_arc(build, monkeypatch):
    tmp_path, events = build
    monkeypatch.setattr(cli, "heldout_corner_mismatches", lambda: [])
    listed = "arc:sg13g2_nor2_2/A_B0/typ_1p20V_25C"
    (tmp_path / "misses.json").write_text(json.dumps([{"key": listed, "worst_ratio": 1.3}]))
    for stale in ("arc:sg13g2_nor2_2/B_A0/typ_1p20V_25C", "zirc:liberty:sg13g2_buf_8/typ_1p20V_25C/present",
                  "zirc:liberty:slow_1p08V_125C/present"):
        (tmp_path / "pending").write_text(f"{listed}  left out\n{stale}  left out\ntodo:sdf  not built\n")
        events.clear()
        assert cli.main(["misses"]) == 1
        assert any(stale in text for kind, text, *_ in events if kind == "print")
    (tmp_path / "pending").write_text(f"{listed}  left out\ntodo:sdf  not built\n")
    assert cli.main(["misses"]) == 0


def test_missing_misses_file_fails(build):
    assert cli.main(["misses"]) == 2


def test_misses_fail_on_a_heldout_row_off_its_corners(build, monkeypatch):
    tmp_path, events = build
    (tmp_path / "misses.json").write_text("[]")
    monkeypatch.setattr(cli, "heldout_corner_mismatches", lambda: [])
    assert cli.main(["misses"]) == 0
    monkeypatch.setattr(cli, "heldout_corner_mismatches", lambda: ["heldout_sg13g2_buf_8 judges ..."])
    assert cli.main(["misses"]) == 1
    assert ("print", "[red]heldout_sg13g2_buf_8 judges ...") in events


# HELD-OUT ROWS AND THE CORNERS THAT HOLD THE CELL
def heldout_config(tmp_path, corners=None):
    text = ('[[bench]]\nname = "heldout_buf_8"\ncell = "sg13g2_buf_8"\ncommand = "true"\n\n'
            '[[spec]]\nname = "heldout_sg13g2_buf_8"\nfigure = "heldout_buf_8.worst_ratio"\nmax = 1.0\n')
    if corners is not None:
        text += f"corners = {json.dumps(corners)}\n"
    path = tmp_path / "zirc.toml"
    path.write_text(text)
    return path


@pytest.fixture
def holding(monkeypatch):
    """The cell in every corner's Liberty but typ_1p20V_25C."""
    def written(corner_name):
        return {"cells": {} if corner_name == "typ_1p20V_25C" else {"sg13g2_buf_8": ["sg13g2_buf_8/A"]}}
    monkeypatch.setattr(library, "written", written)
    return [c.name for c in cli.kit.corners() if c.name != "typ_1p20V_25C"]


def test_heldout_row_on_the_corners_that_hold_the_cell(tmp_path, holding):
    assert cli.heldout_corner_mismatches(heldout_config(tmp_path, holding)) == []
    assert cli.heldout_corner_mismatches(heldout_config(tmp_path, holding[::-1])) == []


def test_heldout_row_on_a_corner_without_the_cell_fails(tmp_path, holding):
    [text] = cli.heldout_corner_mismatches(heldout_config(tmp_path))
    assert "heldout_sg13g2_buf_8 judges" in text


def test_heldout_row_missing_a_corner_that_holds_the_cell_fails(tmp_path, holding):
    assert cli.heldout_corner_mismatches(heldout_config(tmp_path, holding[1:]))


def test_heldout_rows_of_a_garbled_configuration_fail(tmp_path, holding):
    path = tmp_path / "zirc.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(Exception, match="(?i)expected|invalid"):
        cli.heldout_corner_mismatches(path)
