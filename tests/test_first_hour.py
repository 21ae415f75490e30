import io
from types import SimpleNamespace

import numpy as np
import pytest
from rich.console import Console

from zirc import cli, kit
from zirc.devices import fit, playback, report, sweep
from zirc.devices.alpha import AlphaParams
from zirc.flow import bench, characterize, exclusions, library
from zirc.spice import cache as run_cache
from zirc.spice import pool

CELL = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"
LIBRARY_CORNER = kit.corner(CORNER)


def point(slew, load):
    # with "=", because argparse takes a word such as -1e-9 for an option
    return cli.main(["--jobs", "1", "point", CELL, "--corner", CORNER, f"--slew={slew}", f"--load={load}"])


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


@pytest.fixture
def jobs(monkeypatch):
    """Every call that would start the point runs, recorded instead of run."""
    calls = []
    monkeypatch.setattr(bench, "point", lambda *args: calls.append(args) or 0)
    monkeypatch.setattr(bench, "run_jobs", lambda *args, **kwargs: calls.append(args) or [])
    return calls


# POINT ARGUMENTS
@pytest.mark.parametrize("slew", ["0", "-0", "-0.0186", "nan", "inf", "-inf", "1e400", "fast", ""])
def test_slew_that_cannot_run_is_refused(jobs, capsys, slew):
    with pytest.raises(SystemExit) as stop:
        point(slew, "0.001")
    assert stop.value.code == 2
    streams = capsys.readouterr()
    line = one_line(streams.err)
    assert line.startswith("zirc point: error: argument --slew:") and f"{slew}" in line
    assert "Traceback" not in streams.err and not streams.out
    assert jobs == []


@pytest.mark.parametrize("load", ["-1e-9", "-0.001", "nan", "inf", "-inf", "1e400", "heavy", ""])
def test_load_that_cannot_run_is_refused(jobs, capsys, load):
    with pytest.raises(SystemExit) as stop:
        point("0.0186", load)
    assert stop.value.code == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith("zirc point: error: argument --load:") and f"{load}" in line
    assert jobs == []


@pytest.mark.parametrize("slew, load", [("1e-6", "0.001"), ("0.0186", "0"), ("0.0186", "-0"), ("0.0186", "1e-9")])
def test_point_just_inside_the_limits_runs(jobs, slew, load):
    assert point(slew, load) == 0
    [(cell, corner, slew_s, load_f, workers)] = jobs
    assert (cell, corner.name, workers) == (CELL, CORNER, 1)
    assert slew_s / 1e-12 == pytest.approx(float(slew) * 1e3, rel=1e-12, abs=0)
    assert load_f / 1e-15 == pytest.approx(float(load) * 1e3, rel=1e-12, abs=0)


# POINT CELLS
def test_unknown_cell_names_the_characterised_cells(jobs, capsys):
    assert cli.main(["point", "sg13g2_inv_1", "--corner", CORNER, "--slew", "0.0186", "--load", "0.001"]) == 2
    line = one_line(capsys.readouterr().err)
    assert "sg13g2_inv_1" in line and "make lib" in line
    for cell in cli.CHARACTERISED_CELLS:
        assert cell in line
    assert jobs == []


def test_cell_without_a_model_names_the_command_that_builds_it(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path / "model")
    monkeypatch.setattr(bench, "run_jobs", lambda *args, **kwargs: pytest.fail("a run started"))
    assert cli.main(["point", "sg13g2_nand3_1", "--corner", CORNER, "--slew", "0.0186", "--load", "0.001"]) == 2
    line = one_line(capsys.readouterr().err)
    assert f"`zirc lib --corner {CORNER} --cell sg13g2_nand3_1` builds it" in line


# SIMULATOR LIBRARY
@pytest.fixture
def engine(monkeypatch, tmp_path):
    """A fresh engine digest, the run cache under tmp_path and no pool allowed to start."""
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setattr(run_cache, "DEFAULT", tmp_path / "runs.sqlite")
    monkeypatch.setattr(pool, "ProcessPoolExecutor", lambda *args, **kwargs: pytest.fail("the pool started"))
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path / "model")
    record = characterize.path_of(CORNER, CELL)
    record.parent.mkdir(parents=True)
    record.write_text("{}")
    monkeypatch.setattr(bench, "_items", lambda corner, cell: [])
    return tmp_path


def test_missing_library_names_the_variable(engine, monkeypatch, capsys):
    named = engine / "absent" / "libngspice.so"
    monkeypatch.setenv("ZIRC_LIBNGSPICE", str(named))
    assert point("0.0186", "0.001") == 2
    line = one_line(capsys.readouterr().err)
    assert f"ZIRC_LIBNGSPICE names {named}" in line and "does not exist" in line


@pytest.mark.parametrize("content", [b"not a library\n", b"\x7fELF\x02\x01\x01" + bytes(9)])
def test_file_that_is_no_library_names_the_variable(engine, monkeypatch, capsys, content):
    named = engine / "libngspice.so"
    named.write_bytes(content)
    monkeypatch.setenv("ZIRC_LIBNGSPICE", str(named))
    assert point("0.0186", "0.001") == 2
    line = one_line(capsys.readouterr().err)
    assert f"ZIRC_LIBNGSPICE names {named}, which is no ngspice shared library" in line


def test_folder_is_no_library(engine, monkeypatch, capsys):
    monkeypatch.setenv("ZIRC_LIBNGSPICE", str(engine))
    assert point("0.0186", "0.001") == 2
    assert f"ZIRC_LIBNGSPICE names {engine}, which is no ngspice shared library" in capsys.readouterr().err


# INTERRUPT
def test_interrupt_is_one_line(monkeypatch, capsys):
    def interrupted(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(bench, "point", interrupted)
    try:
        code = point("0.0186", "0.001")
    except KeyboardInterrupt:
        pytest.fail("the interrupt left zirc as a traceback")
    assert code == 130
    line = one_line(capsys.readouterr().err)
    assert "interrupted" in line and "build/cache/runs.sqlite" in line


# SCOPED LIBERTY
class Ramp:
    """Stand-in stage whose delay and slew grow with the input ramp."""

    def evaluate(self, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False, r_load=(),
                 c_load=(), sink=None):
        tau, load = np.broadcast_arrays(np.asarray(tau, float), np.asarray(load, float))
        return 20e-12 + 0.5 * tau + 1e3 * load, 30e-12 + 0.25 * tau + 2e3 * load, tau


def inv_record(ratio=0.5):
    edge = {"stage": Ramp(), "calibration": {"decision_worst_ratio": ratio, "training_worst_ratio": 0.1}}
    arc = {"pin": "A", "output": "Y", "sides": [], "sense": "negative_unate", "edges": {"rise": edge, "fall": edge}}
    return {"corner": CORNER, "cell": CELL, "pins": {"A": {"rise": 2e-15, "fall": 3e-15}}, "arcs": {f"{CELL}/A": arc}}


@pytest.fixture
def lib_dir(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(library, "COMMITTED", tmp_path / "committed")
    monkeypatch.setattr(characterize, "load", lambda corner_name, cell: inv_record())
    full = library.path_of(CORNER)
    full.parent.mkdir(parents=True)
    full.write_text("full library\n")
    library.manifest_of(CORNER).write_text("{}\n")
    return tmp_path


def test_scoped_liberty_says_which_cells_it_holds(lib_dir):
    paths = library.write([LIBRARY_CORNER], [CELL], workers=1, scoped=True)
    path = paths[CORNER]
    assert path == lib_dir / "lib" / CORNER / "scoped" / f"sg13g2_zirc_{CORNER}_{CELL}.lib"
    text = path.read_text()
    assert text.startswith(f"library (sg13g2_zirc_{CORNER}_{CELL}) {{\n")
    assert f"cell ({CELL})" in text


def test_scoped_liberty_leaves_the_full_library_alone(lib_dir):
    library.write([LIBRARY_CORNER], [CELL], workers=1, scoped=True)
    assert library.path_of(CORNER).read_text() == "full library\n"
    assert library.manifest_of(CORNER).read_text() == "{}\n"
    assert list((lib_dir / "lib" / CORNER).glob("*.lib")) == [library.path_of(CORNER)]
    assert not (lib_dir / "committed").exists()


def test_full_library_is_still_written_and_committed(lib_dir):
    paths = library.write([LIBRARY_CORNER], [CELL], workers=1)
    assert paths[CORNER] == library.path_of(CORNER)
    assert paths[CORNER].read_text().startswith(f"library (sg13g2_zirc_{CORNER}) {{\n")
    assert (lib_dir / "committed" / paths[CORNER].name).read_text() == paths[CORNER].read_text()


def test_scoped_liberty_of_only_missed_arcs_is_not_written(lib_dir, monkeypatch):
    monkeypatch.setattr(characterize, "load", lambda corner_name, cell: inv_record(ratio=1.01))
    assert library.write([LIBRARY_CORNER], [CELL], workers=1, scoped=True) == {CORNER: None}
    assert not (lib_dir / "lib" / CORNER / "scoped").exists()


@pytest.fixture
def lib_run(monkeypatch, tmp_path, lib_dir):
    """zirc lib with its models in tmp_path, ngspice and the model stubbed, and its output as text."""
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path / "model")
    monkeypatch.setattr(exclusions, "MISSES", tmp_path / "misses.json")
    monkeypatch.setattr(exclusions, "PENDING", tmp_path / "pending")
    monkeypatch.setattr(fit, "path_of", lambda name, folder=None: tmp_path / "fits.json")
    (tmp_path / "fits.json").write_text("{}")
    monkeypatch.setattr(cli, "ACTIVE_CELLS", (CELL, "sg13g2_nor2_2"))
    out = io.StringIO()
    monkeypatch.setattr(cli, "console", Console(file=out, width=250))

    def characterize_(corners, cells, workers, progress=None):
        items = []
        for corner in corners:
            for cell in cells:
                characterize.path_of(corner.name, cell).parent.mkdir(parents=True, exist_ok=True)
                characterize.path_of(corner.name, cell).write_text("{}")
                for edge, ratio in (("rise", 0.5), ("fall", 1.2 if cell == "sg13g2_nor2_2" else 0.5)):
                    arc = SimpleNamespace(cell=cell, name=f"{cell}/A", stages=1)
                    calibration = {"drive": 1.0, "c_p": 1e-15, "sc": 0.1, "training_worst_ratio": 0.1,
                                   "decision_worst_ratio": ratio}
                    items.append(SimpleNamespace(corner=corner, arc=arc, edge=edge, calibration=calibration))
        return items, {}

    monkeypatch.setattr(characterize, "characterize", characterize_)
    monkeypatch.setattr(characterize, "load", lambda corner_name, cell: {"corner": corner_name, "cell": cell,
                                                                          "arcs": {}})

    def write(corners, cells, workers=None, scoped=False):
        return {c.name: library.scoped_path(c.name, cells) if scoped else library.path_of(c.name) for c in corners}

    monkeypatch.setattr(library, "write", write)

    def run(*words):
        assert cli.main(["--jobs", "1", "lib", "--corner", CORNER, *words]) == 0
        return out.getvalue()

    return run


def table_rows(text):
    """Liberty column of the driver model table by arc and edge."""
    rows = [[cell.strip() for cell in line.split("│")[1:-1]] for line in text.splitlines() if CORNER in line]
    return {(row[1], row[3]): row[-1] for row in rows if len(row) == 10}


def test_scoped_run_prints_every_file_it_wrote(lib_run, tmp_path):
    text = lib_run("--cell", CELL)
    wrote = [line.split(" ", 1)[1] for line in text.splitlines() if line.startswith("wrote ")]
    assert wrote == [str(tmp_path / "model" / CORNER / f"{CELL}.json"),
                     str(library.scoped_path(CORNER, [CELL])), str(tmp_path / "misses.json")]
    assert table_rows(text) == {(f"{CELL}/A", "rise"): "scoped", (f"{CELL}/A", "fall"): "scoped"}


def test_run_with_every_model_writes_the_full_library(lib_run, tmp_path):
    earlier = characterize.path_of(CORNER, "sg13g2_nor2_2")
    earlier.parent.mkdir(parents=True)
    earlier.write_text("{}")
    text = lib_run("--cell", CELL)
    wrote = [line.split(" ", 1)[1] for line in text.splitlines() if line.startswith("wrote ")]
    assert wrote == [str(tmp_path / "model" / CORNER / f"{CELL}.json"), str(library.path_of(CORNER)),
                     str(library.manifest_of(CORNER)), str(tmp_path / "committed" / library.path_of(CORNER).name),
                     str(tmp_path / "misses.json")]
    assert set(table_rows(text).values()) == {"full"}


def test_table_says_an_arc_past_its_bound_is_not_written(lib_run):
    rows = table_rows(lib_run("--cell", CELL, "--cell", "sg13g2_nor2_2"))
    assert rows[("sg13g2_nor2_2/A", "rise")] == rows[("sg13g2_nor2_2/A", "fall")] == "no"
    assert rows[(f"{CELL}/A", "rise")] == rows[(f"{CELL}/A", "fall")] == "full"


# COMMITTED DEVICE REPORT
@pytest.fixture
def device_build(monkeypatch, tmp_path):
    """Device fits saved under tmp_path, the sweeps and fits stubbed, and the committed report in tmp_path."""
    monkeypatch.setattr(fit, "BUILD", tmp_path / "devices")
    monkeypatch.setattr(playback, "FOLDER", tmp_path / "playback")
    monkeypatch.setattr(report, "REPORT", tmp_path / "devices.md")
    (tmp_path / "devices.md").write_text("committed report\n")
    monkeypatch.setattr(sweep, "run", lambda corners, workers=None: {c.name: c for c in corners})
    params = AlphaParams(vt0=0.4, alpha=1.5, b=5e-5, k=0.6, m=0.5, lam=0.2, gamma=0.25, dw=0.05e-6)

    def fits(corners, workers=None):
        return [fit.DeviceFit(device=name, model=device.model, corner=corner.name, params=params,
                              heldout_error=0.03, fit_error=0.02, rms_error=0.01,
                              worst={"w_finger": 1.5e-6, "vsb": 0.0, "vgs": 1.2, "vds": 1.2},
                              on_current=[1e-4] * len(device.widths), widths=list(device.widths), evaluations=1)
                for corner in corners for name, device in sweep.DEVICES.items()]

    monkeypatch.setattr(fit, "fit_sweeps", fits)
    return tmp_path


@pytest.mark.parametrize("count", [1, len(kit.corners()) - 1])
def test_scoped_device_fit_leaves_the_report_alone(device_build, count):
    fit.fit_all(kit.corners()[:count], workers=1)
    assert (device_build / "devices.md").read_text() == "committed report\n"
    assert len(list((device_build / "devices").glob("*.json"))) == count


def test_device_fit_of_every_corner_writes_the_report(device_build):
    fit.fit_all(workers=1)
    text = (device_build / "devices.md").read_text()
    for corner in kit.corners():
        assert f"| {corner.name} | 3.00 | 3.00 | pass |" in text
    assert "not fitted" not in text


def test_playback_after_a_scoped_fit_leaves_the_report_alone(device_build, monkeypatch):
    monkeypatch.setattr(playback, "compare", lambda corner, params, workers=None: [])
    fit.fit_all([fit.PLAYBACK_CORNER], workers=1)
    assert fit.run_playback(workers=1) is None
    assert (device_build / "devices.md").read_text() == "committed report\n"


@pytest.mark.parametrize("scope", [["--corner", "typ_1p20V_25C"], ["--cell", CELL]], ids=["corner", "cell"])
def test_scoped_accuracy_leaves_the_report_alone(monkeypatch, scope):
    calls = []
    monkeypatch.setattr(bench, "accuracy", lambda corners, cells, workers, report=True: calls.append(report) or 0)
    assert cli.main(["accuracy", *scope]) == 0
    assert calls == [False]
    assert cli.main(["accuracy"]) == 0
    assert calls == [False, True]


# PROGRESS IN A LOG
def test_log_gets_one_line_a_phase(monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(cli, "console", Console(file=out, width=120))
    with cli.Bar() as bar:
        bar.phase("training transients").start(1782)
        bar.advance(1000)
        bar.advance(782)
        bar.stop()
        bar.lap("training transients")
    assert out.getvalue().splitlines() == ["training transients: 1782 runs in 0 s", "training transients: 0 s"]


def test_terminal_gets_the_bars(monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(cli, "console", Console(file=out, width=120, force_terminal=True))
    with cli.Bar() as bar:
        bar.phase("training transients").start(10)
        bar.advance(10)
        bar.stop()
    assert "10/10" in out.getvalue() and "runs in" not in out.getvalue()
