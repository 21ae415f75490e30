import json
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from zirc import kit
from zirc.dcalc import sta_bench
from zirc.dcalc.sta_bench import BenchError, Path as StaPath, Row, Run
from zirc.sta import opensta

PS = 1e-12
CORNER = "typ_1p20V_25C"
CASES = Path(__file__).resolve().parent / "cases" / "sta"
STEM = "line_metal1_2000um_sg13g2_buf_8"
EDGES = {"rise": "rise", "fall": "fall"}     # input edge to output edge behind sg13g2_buf_8


def _canned(kind):
    return {calculator: (CASES / f"{STEM}_{kind}_{calculator}.out").read_text()
            for calculator in sta_bench.CALCULATORS}


def _joined(kind, change=None):
    texts = _canned(kind)
    if change:
        texts = change(texts)
    return "\n".join(texts[calculator] for calculator in sta_bench.CALCULATORS)


def _parse(text, edges=EDGES):
    return sta_bench.parse(text, "source", "drv/X", ("s1/A",), edges, "canned")


# PARSER
def test_parse_reads_the_detailed_runs_in_ps():
    runs = _parse(_joined("detailed"))
    gated = runs["dmp_ceff_elmore"]
    assert gated.delays["rise"] / PS == pytest.approx(97.670, abs=1e-6)
    assert gated.delays["fall"] / PS == pytest.approx(103.675, abs=1e-6)
    [path] = gated.paths["rise"]
    assert path.start / PS == pytest.approx(0.0, abs=0)
    assert path.sink_delay / PS == pytest.approx(204.366, abs=1e-6)
    assert path.sink_slew / PS == pytest.approx(218.501, abs=1e-6)
    assert runs["dmp_ceff_two_pole"].paths["rise"][0].sink_slew / PS == pytest.approx(146.333, abs=1e-6)
    assert runs["arnoldi"].paths["fall"][0].pin_slew / PS == pytest.approx(57.882, abs=1e-6)


def test_pin_figures_under_arnoldi_come_from_the_path():
    # report_dcalc under arnoldi prints the table at the net's whole capacitance, which the path does not use
    runs = _parse(_joined("detailed"))
    assert runs["arnoldi"].delays["rise"] / PS == pytest.approx(133.291, abs=1e-6)
    assert runs["arnoldi"].paths["rise"][0].pin_delay / PS == pytest.approx(97.066, abs=1e-6)


def test_parse_takes_only_the_edges_asked_for():
    runs = _parse(_joined("reduced"), {"rise": "rise"})
    assert set(runs["dmp_ceff_elmore"].paths) == {"rise"}


def _drop_sink_line(texts):
    return {name: re.sub(r"^.* s1/A \(sg13g2_inv_2\)\n", "", text, flags=re.M) for name, text in texts.items()}


def _no_paths(texts):
    return {name: re.sub(r"(zirc path fall s1/A\n)(?s:.*)", r"\1No paths found.\n", text)
            for name, text in texts.items()}


@pytest.mark.parametrize("change, message", [
    (_drop_sink_line, "report_checks printed no line for s1/A"),
    (_no_paths, "input fall through s1/A: report_checks printed no line for source"),
    (lambda texts: {n: re.sub(r"zirc path fall s1/A\n(?s:.*)", "", t) for n, t in texts.items()},
     "input fall through s1/A: no report_checks output"),
    (lambda texts: {n: t.replace("zirc path fall s1/A", "") for n, t in texts.items()},
     "input rise through s1/A: report_checks printed 2 lines for source"),
    (lambda texts: {n: t.replace("Delay = 0.103675", "") for n, t in texts.items()},
     "report_dcalc printed no delay for the fall output"),
    (lambda texts: texts | {"arnoldi": ""}, "OpenSTA printed nothing under arnoldi"),
    (lambda texts: {n: t.replace(" time 1ns\n", "") for n, t in texts.items()}, "report_units gave no time unit"),
], ids=["sink line", "no paths", "no block", "merged blocks", "dcalc delay", "calculator", "time unit"])
def test_a_missing_line_fails(change, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        _parse(_joined("detailed", change))


@pytest.mark.parametrize("old, new, message", [
    ("0.204366 ^ s1/A", "0.2o4366 ^ s1/A", "cannot read the number '0.2o4366'"),
    ("0.218501    0.106696", "nan    0.106696", "OpenSTA printed nan"),
    ("Delay = 0.097670", "Delay = 0.0976.70", "cannot read the number '0.0976.70'"),
    ("0.097670    0.097670 ^ drv/X", "0.097670 ^ drv/X", "cannot read the report_checks line"),
    ("0.204366 ^ s1/A", "0.204366 v s1/A", "report_checks gives s1/A v where ^ (rise) is wanted"),
])
def test_a_garbled_number_fails(old, new, message):
    text = _joined("detailed", lambda texts: texts | {"dmp_ceff_elmore": texts["dmp_ceff_elmore"].replace(old, new)})
    assert new in text
    with pytest.raises(BenchError, match=re.escape(message)):
        _parse(text)


# RATIOS AND THE WORST
def test_ratio_just_past_the_ten_percent_bound():
    assert sta_bench.ratio(110.01 * PS, 100 * PS) == pytest.approx(1.001, abs=1e-9)
    assert sta_bench.ratio(89.99 * PS, 100 * PS) == pytest.approx(1.001, abs=1e-9)


def test_ratio_just_past_the_four_ps_floor():
    assert sta_bench.ratio(24.01 * PS, 20 * PS) == pytest.approx(1.0025, abs=1e-9)
    assert sta_bench.ratio(15.99 * PS, 20 * PS) == pytest.approx(1.0025, abs=1e-9)


def _row(name, pin, sinks, kind="detailed"):
    """A row whose ngspice figures are 100 ps at the pin and 200 ps at each sink, and OpenSTA's given in ps."""
    point = SimpleNamespace(key=f"{name} sg13g2_inv_2 input rise", input_edge="rise", output_edge="fall",
                            tree=SimpleNamespace(name=name), arc=SimpleNamespace(cell="sg13g2_inv_2"))
    spice = {"delay": 100 * PS, "slew": 50 * PS, "sinks": [{"delay": 200 * PS, "slew": 150 * PS} for _ in sinks]}
    paths = [StaPath(0.0, pin * PS, 40 * PS, delay * PS, 160 * PS) for delay in sinks]
    runs = {calculator: Run({"fall": pin * PS}, {"rise": paths}) for calculator in sta_bench.CALCULATORS}
    return Row(point, kind, spice, runs, tuple(f"s{index}/A" for index in range(1, len(sinks) + 1)))


@pytest.mark.parametrize("sinks, worst", [((204.0, 230.0), (1, 1.5)), ((230.0, 204.0), (0, 1.5))])
def test_worst_sink_in_both_orders(sinks, worst):
    index, value = _row("net_a", 100.0, sinks).worst_sink
    assert (index, value) == (worst[0], pytest.approx(worst[1], abs=1e-9))


@pytest.mark.parametrize("first, second", [(104.0, 109.0), (109.0, 104.0)])
def test_worst_pin_over_rows_in_both_orders(first, second):
    rows = [_row("net_a", first, (200.0,)), _row("net_b", second, (200.0,))]
    assert sta_bench.worst_of(rows, "detailed", "pin") == pytest.approx(0.9, abs=1e-9)
    assert sta_bench.misses(rows) == []


@pytest.mark.parametrize("first, second", [(210.0, 225.0), (225.0, 210.0)])
def test_worst_sink_over_rows_in_both_orders(first, second):
    rows = [_row("net_a", 100.0, (first,)), _row("net_b", 100.0, (second,))]
    assert sta_bench.worst_of(rows, "detailed", "sink") == pytest.approx(1.25, abs=1e-9)
    worst = "net_a" if first > second else "net_b"
    assert sta_bench.misses(rows) == [f"miss: OpenSTA sink delay on the detailed SPEF ratio 1.25 at s1/A on "
                                      f"{worst} sg13g2_inv_2 input rise"]


def test_just_past_the_bound_is_a_miss_and_on_it_is_not():
    assert sta_bench.misses([_row("net_a", 109.99, (200.0,))]) == []
    assert sta_bench.misses([_row("net_a", 110.01, (200.0,))]) == [
        "miss: OpenSTA pin delay on the detailed SPEF ratio 1.00 on net_a sg13g2_inv_2 input rise"]


def test_each_kind_is_judged_on_its_own_rows():
    rows = [_row("net_a", 100.0, (200.0,), "detailed"), _row("net_a", 120.0, (200.0,), "reduced")]
    assert sta_bench.summary(rows) == "detailed pin 0.00 sink 0.00, reduced pin 2.00 sink 0.00"
    with pytest.raises(BenchError, match="no row on the reduced SPEF"):
        sta_bench.worst_of(rows[:1], "reduced", "pin")


def test_lines_name_every_calculator_beside_its_slews():
    [delays, slews] = sta_bench.lines([_row("net_a", 100.0, (210.0,))])
    assert delays == ("net_a sg13g2_inv_2 input rise, detailed SPEF (pin fall): pin delay 100.00 against 100.00 ps "
                      "(0.00), sink delay s1/A 210.00 against 200.00 ps (0.50)")
    assert slews == ("  slews in ps, reported: ngspice pin 50.00 s1/A 150.00, "
                     + ", ".join(f"{calculator} pin 40.00 (2.00) s1/A 160.00 (0.67)"
                                 for calculator in sta_bench.CALCULATORS))


# THE BENCH ON CANNED RUNS
@pytest.fixture
def canned(monkeypatch, tmp_path):
    """The bench on 2000 um of Metal1 behind sg13g2_buf_8, with canned ngspice and OpenSTA output."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(sta_bench, "RUNS", tmp_path / "runs")
    spice = json.loads((CASES / f"{STEM}_ngspice.json").read_text())
    monkeypatch.setattr(sta_bench.bench.reference, "job", lambda point, header, netlist: point)
    monkeypatch.setattr(sta_bench.bench, "run_jobs",
                        lambda jobs, workers: [[spice[point.input_edge]] for point in jobs])
    state = SimpleNamespace(texts={kind: _canned(kind) for kind in sta_bench.KINDS}, names=[], scripts=[])

    def run(script, name):
        state.names.append(name)
        state.scripts.append(script)
        kind, calculator = re.match(rf"sta_nets_{CORNER}_line_metal1_2000um_sg13g2_buf_8_(\w+?)_(\w+)$", name).groups()
        assert f"set_delay_calculator {calculator}" in script
        return state.texts[kind][calculator]

    monkeypatch.setattr(opensta, "run", run)
    return state


def _bench():
    return sta_bench.nets(1, ["line_metal1_2000um"], ["sg13g2_buf_8"])


def test_bench_on_canned_runs(canned, capsys):
    assert _bench() == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "worst_ratio = 0.3011"
    assert ("line_metal1_2000um sg13g2_buf_8 input rise, detailed SPEF (pin rise): pin delay 97.67 against 95.11 ps "
            "(0.27), sink delay s1/A 204.37 against 210.71 ps (0.30)") in out
    assert "not run" not in out
    assert "line_metal1_2000um sg13g2_buf_8 input fall, reduced SPEF (pin fall): pin delay " in out
    assert "miss:" not in out
    assert len(canned.names) == 2 * len(sta_bench.CALCULATORS)
    # the reduced runs source the Tcl beside their SPEF
    assert all(("line_metal1_2000um.reduced.tcl" in script) == ("_reduced_" in name)
               for name, script in zip(canned.names, canned.scripts))


def test_bench_writes_the_files_that_opensta_reads(canned, tmp_path):
    _bench()
    folder = tmp_path / "runs" / CORNER / "line_metal1_2000um_sg13g2_buf_8"
    assert sorted(path.name for path in folder.iterdir()) == [
        "line_metal1_2000um.reduced.spef", "line_metal1_2000um.reduced.tcl", "line_metal1_2000um.spef",
        "line_metal1_2000um.v"]
    tcl = (folder / "line_metal1_2000um.reduced.tcl").read_text()
    assert "sta::set_pi_model_cmd $driver $edge $analysis" in tcl and "fall max rise min fall min" in tcl
    assert "sg13g2_buf_8 drv (.A(source), .X(line_metal1_2000um));" in (folder / "line_metal1_2000um.v").read_text()
    assert "*R_UNIT 1 OHM" in (folder / "line_metal1_2000um.spef").read_text()


def test_bench_fails_when_a_sink_line_is_missing(canned):
    canned.texts["detailed"] = _drop_sink_line(canned.texts["detailed"])
    with pytest.raises(BenchError, match=re.escape("detailed SPEF under dmp_ceff_elmore, input rise through s1/A: "
                                                   "report_checks printed no line for s1/A")):
        _bench()


def test_bench_prints_a_miss_on_a_far_sink(canned, capsys):
    texts = canned.texts["detailed"]
    canned.texts["detailed"] = texts | {"dmp_ceff_elmore": texts["dmp_ceff_elmore"].replace(
        "0.106696    0.204366 ^ s1/A", "0.000100    0.097770 ^ s1/A")}
    assert _bench() == 0
    out = capsys.readouterr().out
    assert "miss: OpenSTA sink delay on the detailed SPEF ratio 5.36 at s1/A on line_metal1_2000um sg13g2_buf_8 " \
           "input rise" in out
    assert out.splitlines()[-1] == "worst_ratio = 5.3600"


@pytest.mark.parametrize("error", [opensta.StaError("OpenSTA on x.tcl (exit 1):\nsegfault"),
                                   subprocess.TimeoutExpired("sta", 300)], ids=["crash", "time-out"])
def test_a_crash_or_time_out_fails_the_bench(canned, monkeypatch, error):
    def run(script, name):
        raise error
    monkeypatch.setattr(opensta, "run", run)
    with pytest.raises(BenchError, match="detailed SPEF under dmp_ceff_elmore: "):
        _bench()


def test_bench_fails_on_a_missing_ngspice_sink(canned, monkeypatch):
    spice = json.loads((CASES / f"{STEM}_ngspice.json").read_text())
    spice["fall"]["sinks"] = []
    monkeypatch.setattr(sta_bench.bench, "run_jobs",
                        lambda jobs, workers: [[spice[point.input_edge]] for point in jobs])
    with pytest.raises(BenchError, match=re.escape("ngspice gave [] for 1 sinks")):
        _bench()


def test_bench_outside_signoff_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(kit.KitError, match="SIGNOFF_CORNER"):
        _bench()


def test_reduced_tcl_is_written_beside_the_spef_from_its_readback(tmp_path):
    from zirc.nets import spef
    source = kit.ROOT / "tests" / "cases" / "nets" / "lines" / "line_metal1_2000um.reduced.spef"
    path = tmp_path / source.name
    path.write_text(source.read_text())
    written = sta_bench.reduced_tcl(path)
    assert written == tmp_path / "line_metal1_2000um.reduced.tcl"
    assert written.read_text() == spef.tcl_text(path) == source.with_suffix(".tcl").read_text()


def test_reduced_tcl_of_a_garbled_spef_fails(tmp_path):
    path = tmp_path / "line_metal1_2000um.reduced.spef"
    path.write_text("*SPEF garbled\n")
    with pytest.raises(BenchError, match="line_metal1_2000um.reduced.spef: "):
        sta_bench.reduced_tcl(path)
