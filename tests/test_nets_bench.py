import copy
import math
import tomllib
from types import SimpleNamespace

import pytest

from zirc import cli, kit
from zirc.dcalc import bench, sample
from zirc.spice.ngspice import SpiceError

PS = 1e-12
CORNER = "typ_1p20V_25C"


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def _point(name, cell="sg13g2_inv_2", edge="rise"):
    """A point whose trees carry the kind of their sink pins and the sink slew they were taken at, with two sinks."""
    sinks = [SimpleNamespace(instance="s1", pin="A"), SimpleNamespace(instance="s2", pin="B")]
    return SimpleNamespace(key=f"{name} {cell} input {edge}", corner=kit.corner(CORNER), output_edge="fall",
                           tree=SimpleNamespace(name=name, pins="whole", slew=None, sinks=sinks), sinks=(),
                           at=lambda kind, slew: SimpleNamespace(name=name, pins=kind, slew=slew),
                           charged=lambda slew: (SimpleNamespace(name=name, pins="charged", slew=slew), f"{name} sink"),
                           arc=SimpleNamespace(cell=cell, name=f"{cell}/A"), record={}, slew=96.6 * PS, input_edge=edge)


def _result(delay=100.0, slew=200.0, converged=True, note=""):
    return SimpleNamespace(delay=delay * PS, slew=slew * PS, ceff=50e-15, converged=converged, note=note)


def _sink(instance, delay=300.0, slew=400.0, d2m=300.0, peri=400.0, note=None):
    return SimpleNamespace(instance=instance, pin="A" if instance == "s1" else "B", delay=delay * PS, slew=slew * PS,
                           d2m=d2m * PS, peri=peri * PS, poles=(2, 2), note=note)


SINK_SPICE = [{"delay": 300 * PS, "slew": 400 * PS}, {"delay": 300 * PS, "slew": 400 * PS}]


class Setup:
    """Two points whose ngspice figures are 100 ps of delay and 200 ps of slew, and calculators set per test.

    A figure keyed (net, calculator) holds on every tree, and one keyed (net, calculator, pins) on that tree only.
    Where ladder_slew is set, it gives the ladder's slew in ps from the sink slew of the tree, None on whole pins.
    """

    def __init__(self, monkeypatch):
        self.points = [_point("net_a"), _point("net_b")]
        self.spice = [[{"delay": 100 * PS, "slew": 200 * PS, "charge": -30e-15, "sinks": copy.deepcopy(SINK_SPICE)}]
                      for _ in self.points]
        self.sink_figures = {p.tree.name: [_sink("s1"), _sink("s2")] for p in self.points}
        self.figures = {(p.tree.name, c): _result() for p in self.points for c in bench.CALCULATORS}
        self.asked = []
        self.sinks = []
        self.sink_calls = []
        self.ladder_slew = None
        plan = sample.Sample(kit.corner(CORNER), self.points, [])
        monkeypatch.setattr(sample, "of_corner", lambda corner: plan)
        monkeypatch.setattr(bench.reference, "job", lambda point, header, netlist: point.key)
        monkeypatch.setattr(bench, "run_jobs", lambda jobs, workers: self.run(jobs))
        monkeypatch.setattr(bench.calculators, "pin", self.pin)
        monkeypatch.setattr(bench.sinks, "at_own_slews", self.at_sinks)

    def at_sinks(self, tree, record, slew, input_edge, arc, charge, whole, records, corner, pin_slew):
        self.sink_calls.append((tree.name, tree.pins, charge, whole.pins, round(pin_slew / PS, 6)))
        return self.sink_figures[tree.name]

    def run(self, jobs):
        if isinstance(self.spice, Exception):
            raise self.spice
        return self.spice

    def pin(self, calculator, tree, record, slew, input_edge, arc, sink=None):
        self.asked.append((calculator, tree.name, input_edge, arc, tree.pins))
        self.sinks.append((calculator, tree.pins, sink))
        if calculator == "ladder" and self.ladder_slew:
            taken = None if tree.slew is None else round(tree.slew / PS, 6)
            return _result(100.0 + (taken or 0.0) / 1000, self.ladder_slew(taken))
        return self.figures.get((tree.name, calculator, tree.pins), self.figures[(tree.name, calculator)])


@pytest.fixture
def setup(monkeypatch, signoff_env):
    return Setup(monkeypatch)


def _last(capsys):
    return capsys.readouterr().out.splitlines()[-1]


# WORST RATIO
PIN_GATED = [(c, k) for c, k in bench.GATED if not k.startswith("sink")]
SINK_GATED = [(c, k) for c, k in bench.GATED if k.startswith("sink")]


@pytest.mark.parametrize("calculator, kind", PIN_GATED)
def test_worst_of_each_gated_figure_in_both_orders(setup, capsys, calculator, kind):
    for first, second in ((0.4, 0.9), (0.9, 0.4)):
        for net, value in (("net_a", first), ("net_b", second)):
            base = {"delay": 100.0, "slew": 200.0}
            base[kind] += value * 0.05 * base[kind]
            setup.figures[(net, calculator)] = _result(**base)
        assert bench.nets(1) == 0
        assert _last(capsys) == "worst_ratio = 0.9000"


def test_reported_figures_stay_out_of_the_worst(setup, capsys):
    for net in ("net_a", "net_b"):
        setup.figures[(net, "lumped")] = _result(150.0, 300.0)
        setup.figures[(net, "pi")] = _result(100.0, 260.0)
        setup.figures[(net, "ceff")] = _result(100.0, 260.0)
    assert bench.nets(1) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "worst_ratio = 0.0000"
    assert "lumped delay q50 150.00 ps (10.00)" in out
    assert "pi slew charged 260.00 ps (6.00)" in out


def test_just_past_the_five_percent_bound(setup, capsys):
    setup.figures[("net_a", "ladder")] = _result(105.01, 200.0)
    bench.nets(1)
    assert _last(capsys) == "worst_ratio = 1.0020"


def test_just_past_the_two_ps_floor(setup, capsys):
    setup.spice[0] = [{"delay": 10 * PS, "slew": 200 * PS, "charge": -1e-15, "sinks": copy.deepcopy(SINK_SPICE)}]
    for calculator in bench.CALCULATORS:
        setup.figures[("net_a", calculator)] = _result(10.0, 200.0)
    setup.figures[("net_a", "ceff")] = _result(12.01, 200.0)
    bench.nets(1)
    assert _last(capsys) == "worst_ratio = 1.0050"


def test_each_point_is_printed_in_ps_with_its_ratios(setup, capsys):
    setup.figures[("net_b", "ladder")] = _result(103.0, 190.0)
    bench.nets(1)
    lines = capsys.readouterr().out.splitlines()
    assert "net_b sg13g2_inv_2 input rise (pin fall): ngspice delay 100.00 ps slew 200.00 ps, " \
           "ladder delay charged 103.00 ps (0.60) slew charged 190.00 ps (1.00), ceff delay q50 100.00 ps (0.00), " \
           "sink pins at 190.00 ps after 2 passes" in lines
    assert "  reported: pi delay charged 100.00 ps (0.00), pi slew charged 200.00 ps (0.00), " \
           "ceff slew q20-q80 200.00 ps (0.00), lumped delay q50 100.00 ps (0.00), " \
           "lumped slew q20-q80 200.00 ps (0.00)" in lines
    assert lines[0].startswith("# sink pins charged: each at its least capacitance through its input swing")
    # only the last line has the form that signoff reads as a figure
    assert [line for line in lines if "=" in line] == ["worst_ratio = 1.0000"]
    assert {name for name, _, _, _, _ in setup.asked} == set(bench.CALCULATORS)
    assert {arc for _, _, _, arc, _ in setup.asked} == {"sg13g2_inv_2/A"}
    # the ladder on whole-swing pins, then the ladder and the pi once on the charged tree of each point and the
    # others once on each of its two linear trees, which settles there
    assert sorted(setup.asked) == sorted([(c, net, "rise", "sg13g2_inv_2/A", pins) for c in ("ceff", "lumped")
                                          for net in ("net_a", "net_b") for pins in ("delay", "slew")]
                                         + [(c, net, "rise", "sg13g2_inv_2/A", "charged") for c in bench.CHARGED
                                            for net in ("net_a", "net_b")]
                                         + [("ladder", net, "rise", "sg13g2_inv_2/A", "whole")
                                            for net in ("net_a", "net_b")])
    assert lines[1].endswith(", sink pins at 200.00 ps after 2 passes")


@pytest.mark.parametrize("calculator", ["ceff", "lumped"])
def test_delays_come_from_the_delay_tree_and_slews_from_the_slew_tree(setup, capsys, calculator):
    setup.figures[("net_a", calculator, "delay")] = _result(103.0, 900.0)
    setup.figures[("net_a", calculator, "slew")] = _result(900.0, 190.0)
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    assert (rows[0].figure(calculator, "delay") / PS, rows[0].figure(calculator, "slew") / PS) == (103.0, 190.0)
    assert rows[0].ratio(calculator, "delay") == pytest.approx(0.6, rel=1e-9, abs=0)
    assert rows[0].ratio(calculator, "slew") == pytest.approx(1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("calculator", bench.CHARGED)
def test_the_ladder_and_the_pi_take_both_figures_from_the_charged_tree_with_its_sink(setup, calculator):
    setup.figures[("net_a", calculator, "charged")] = _result(103.0, 190.0)
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    assert (rows[0].figure(calculator, "delay") / PS, rows[0].figure(calculator, "slew") / PS) == (103.0, 190.0)
    assert ("ladder", "whole", None) in setup.sinks
    assert {sink for name, pins, sink in setup.sinks if pins == "charged"} == {"net_a sink", "net_b sink"}
    assert {sink for name, pins, sink in setup.sinks if pins in ("delay", "slew")} == {None}


def test_a_charged_figure_past_the_bound_sets_the_worst(setup, capsys):
    setup.figures[("net_b", "ladder", "charged")] = _result(100.0, 189.9)
    setup.figures[("net_b", "ladder", "slew")] = _result(100.0, 200.0)
    assert bench.nets(1) == 0
    assert _last(capsys) == "worst_ratio = 1.0100"


# FAILURES
def test_a_failed_run_fails(setup):
    setup.spice = SpiceError("net_a: run stopped at 1e-10 s of 2e-09 s")
    with pytest.raises(bench.BenchError, match="an ngspice run of the nets failed: net_a"):
        bench.nets(1)


def test_a_missing_point_fails(setup):
    setup.spice = setup.spice[:1]
    with pytest.raises(bench.BenchError, match="1 ngspice results for 2 points"):
        bench.nets(1)


def test_a_point_without_a_result_fails(setup):
    setup.spice[1] = [None]
    with pytest.raises(bench.BenchError, match="net_b sg13g2_inv_2 input rise at typ_1p20V_25C: no ngspice result"):
        bench.nets(1)


def test_a_nan_from_ngspice_fails(setup):
    setup.spice[0] = [{"delay": math.nan, "slew": 200 * PS, "charge": 0.0}]
    with pytest.raises(bench.BenchError, match="ngspice pin delay is nan"):
        bench.nets(1)


@pytest.mark.parametrize("calculator", bench.CALCULATORS)
def test_a_nan_from_a_calculator_fails(setup, calculator):
    setup.figures[("net_b", calculator)] = _result(100.0, math.nan)
    # the ladder's first pass is on whole-swing pins, and its slew is what the later passes need
    pins = {"ladder": "whole-swing", "pi": "charged"}.get(calculator, "q20-q80")
    with pytest.raises(bench.BenchError, match=f"the {calculator} calculator on {pins} pins gives a pin slew of nan"):
        bench.nets(1)


def test_a_nan_on_the_later_passes_fails(setup):
    setup.figures[("net_b", "ladder", "charged")] = _result(math.nan, 200.0)
    with pytest.raises(bench.BenchError, match="net_b .* the ladder calculator on charged pins gives a pin delay of "
                                               "nan"):
        bench.nets(1)


def test_a_calculator_that_refuses_the_net_fails(setup, monkeypatch):
    def refuse(*args, **named):
        raise bench.calculators.CalculatorError("C_near would be -1 fF")

    monkeypatch.setattr(bench.calculators, "pin", refuse)
    with pytest.raises(bench.BenchError, match="net_a sg13g2_inv_2 input rise at typ_1p20V_25C: the ladder calculator "
                                               "on whole-swing pins failed: C_near would be -1 fF"):
        bench.nets(1)


@pytest.mark.parametrize("pins, first", [("slew", "the ceff calculator on q20-q80 pins"),
                                         ("charged", "the ladder calculator on charged pins")])
def test_a_calculator_that_refuses_one_tree_fails(setup, monkeypatch, pins, first):
    def refuse(calculator, tree, *args, **named):
        if tree.pins == pins:
            raise bench.calculators.CalculatorError("C_near would be -1 fF")
        return setup.pin(calculator, tree, *args, **named)

    monkeypatch.setattr(bench.calculators, "pin", refuse)
    with pytest.raises(bench.BenchError, match=f"{first} failed: C_near would be -1 fF"):
        bench.nets(1)


@pytest.mark.parametrize("method", ["at", "charged"])
def test_a_sink_record_that_fails_at_a_slew_fails_the_point(setup, method):
    def refuse(*args):
        raise sample.SampleError("the typ_1p20V_25C model record of sg13g2_nor2_2 has no pin_levels")

    setattr(setup.points[1], method, refuse)
    with pytest.raises(bench.BenchError, match="net_b sg13g2_inv_2 input rise at typ_1p20V_25C: the typ_1p20V_25C "
                                               "model record of sg13g2_nor2_2 has no pin_levels"):
        bench.nets(1)


# PASSES
def _ladder(steps):
    """Ladder slew in ps after each sink slew in ps, keyed None for the first pass on whole-swing pins."""
    return lambda taken: steps[taken]


@pytest.mark.parametrize("second", [104.99, 95.01])
def test_a_move_inside_five_percent_settles_in_two_passes(setup, capsys, second):
    setup.ladder_slew = _ladder({None: 100.0, 100.0: second})
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    assert [(row.passes, row.pin_slew / PS) for row in rows] == [(2, 100.0), (2, 100.0)]
    # the figures are those of the pass with the pins at 100 ps
    assert rows[0].figure("ladder", "slew") / PS == pytest.approx(second, rel=1e-12, abs=0)
    assert rows[0].figure("ladder", "delay") / PS == pytest.approx(100.1, rel=1e-12, abs=0)


@pytest.mark.parametrize("second, third", [(105.01, 107.0), (94.99, 93.0)])
def test_a_move_just_past_five_percent_takes_a_third_pass(setup, capsys, second, third):
    setup.ladder_slew = _ladder({None: 100.0, 100.0: second, second: third})
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    assert [(row.passes, row.pin_slew / PS) for row in rows] == [(3, second), (3, second)]
    assert rows[0].figure("ladder", "slew") / PS == pytest.approx(third, rel=1e-12, abs=0)
    bench.nets(1)
    assert f"sink pins at {second:.2f} ps after 3 passes" in capsys.readouterr().out


@pytest.mark.parametrize("third", [120.0 * 1.0501, 120.0 * 0.9499])
def test_a_slew_that_still_moves_after_three_passes_fails(setup, third):
    setup.ladder_slew = _ladder({None: 100.0, 100.0: 120.0, 120.0: third})
    with pytest.raises(bench.BenchError, match=f"net_a sg13g2_inv_2 input rise at typ_1p20V_25C: the ladder's pin "
                                               f"slew did not settle within 5% in 3 passes "
                                               f"\\(100.00, 120.00, {third:.2f} ps\\)"):
        bench.nets(1)


def test_a_ceff_that_did_not_converge_fails(setup):
    setup.figures[("net_a", "ceff")] = _result(converged=False, note="Ceff left its bracket")
    with pytest.raises(bench.BenchError, match="ceff calculator on q50 pins did not converge .Ceff left its bracket."):
        bench.nets(1)


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(kit.KitError, match="SIGNOFF_CORNER"):
        bench.nets(1)
    assert cli.main(["bench", "nets"]) == 2


def test_corner_without_report_is_refused(signoff_env):
    assert cli.main(["bench", "nets", "--corner", CORNER]) == 2


def test_a_failed_bench_exits_non_zero(setup):
    setup.figures[("net_a", "ceff")] = _result(converged=False)
    assert cli.main(["--jobs", "1", "bench", "nets"]) != 0


# REPORT
def test_a_scoped_report_leaves_the_file(setup, monkeypatch, capsys):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    assert bench.report([kit.corner(CORNER)], 1) == 0
    assert not bench.REPORT.exists()
    assert _last(capsys) == "build/no_such_folder/nets.md is left as it is, because only a run of every corner writes it"


def test_a_report_over_the_bound_exits_one(setup, monkeypatch):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    setup.figures[("net_a", "ladder")] = _result(105.01, 200.0)
    assert bench.report([kit.corner(CORNER)], 1) == 1


def test_report_names_command_commit_and_every_corner(setup):
    setup.figures[("net_b", "ceff")] = _result(120.0, 200.0)
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    plan = sample.Sample(kit.corner(CORNER), setup.points, ["sg13g2_buf_8 is not in the typ_1p20V_25C Liberty"])
    text = bench.report_text([(kit.corner(CORNER), plan, rows)], "abc1234")
    assert "Made by `zirc bench nets --report` at commit abc1234." in text
    assert f"| {CORNER} | 2 | 0.00 | 0.00 | 4.00 |" in text
    assert "| ladder delay (charged) | ladder slew (charged) | ceff delay (q50) |" in text
    assert "The ladder and the pi take each sink's charge as a monotone cubic through those points" in text
    assert "- typ_1p20V_25C: sg13g2_buf_8 is not in the typ_1p20V_25C Liberty" in text
    assert "| net_b | sg13g2_inv_2 | rise | 100.00 | 200.00 | 100.00 (0.00) | 200.00 (0.00) | 120.00 (4.00) |" in text
    assert "| net_b | sg13g2_inv_2 | rise | 100.00 | 200.00 | 100.00 (0.00) | 200.00 (0.00) | 120.00 (4.00) | " \
           "200.00 (0.00) | 100.00 (0.00) | 200.00 (0.00) | 100.00 (0.00) | 200.00 (0.00) | 200.00 |" in text
    assert text.splitlines()[-1] == ("| net_b | sg13g2_inv_2 | rise | s2/B | 300.00 | 400.00 | 300.00 (0.00) | "
                                     "400.00 (0.00) | 300.00 (0.00) | 400.00 (0.00) | 2/2 |")
    assert "in at most three passes" in text


# FILTERS
@pytest.fixture
def sample_points(setup, monkeypatch):
    """Both drivers on two nets of the CI sample, both input edges, and ngspice answering each job by its key."""
    setup.points[:] = [_point(net, cell, edge) for net in sample.NETS[:2] for cell in sample.DRIVERS
                       for edge in sample.INPUT_EDGES]
    setup.figures = {(p.tree.name, c): _result() for p in setup.points for c in bench.CALCULATORS}
    spice = {p.key: [{"delay": 100 * PS, "slew": 200 * PS, "charge": -30e-15, "sinks": copy.deepcopy(SINK_SPICE)}]
             for p in setup.points}
    setup.sink_figures = {name: [_sink("s1"), _sink("s2")] for name in sample.NETS[:2]}
    monkeypatch.setattr(bench, "run_jobs", lambda jobs, workers: [spice[key] for key in jobs])
    return setup


@pytest.mark.parametrize("option, name, choices", [("--net", "line_metal1_200um", sample.NETS),
                                                   ("--driver", "sg13g2_inv_1", sample.DRIVERS)])
def test_an_unknown_net_or_driver_is_refused_with_the_choices(sample_points, capsys, monkeypatch, option, name,
                                                             choices):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    for report in ([], ["--report", "--corner", CORNER]):
        given = [option, choices[0], option, name]
        assert cli.main(["--jobs", "1", "bench", "nets", *report, *given]) == 2
        [line] = capsys.readouterr().err.splitlines()
        assert f"{option} {name} is not in the CI sample" in line
        assert all(choice in line for choice in choices)
    assert sample_points.asked == []


@pytest.mark.parametrize("names, cells, kept, ran", [
    (["line_metal1_2000um"], ["sg13g2_buf_8"], {("line_metal1_2000um", "sg13g2_buf_8")},
     "net line_metal1_2000um and driver sg13g2_buf_8, 2 points"),
    (["ladder_via_metal1_metal5_2000um"], None, {("ladder_via_metal1_metal5_2000um", "sg13g2_inv_2"),
                                                  ("ladder_via_metal1_metal5_2000um", "sg13g2_buf_8")},
     "net ladder_via_metal1_metal5_2000um and driver sg13g2_inv_2, sg13g2_buf_8, 4 points"),
    (None, ["sg13g2_inv_2"], {("line_metal1_2000um", "sg13g2_inv_2"),
                              ("ladder_via_metal1_metal5_2000um", "sg13g2_inv_2")},
     "net line_metal1_2000um, ladder_via_metal1_metal5_2000um and driver sg13g2_inv_2, 4 points"),
    (["ladder_via_metal1_metal5_2000um", "line_metal1_2000um"], ["sg13g2_buf_8", "sg13g2_inv_2"],
     {(net, cell) for net in sample.NETS[:2] for cell in sample.DRIVERS},
     "net line_metal1_2000um, ladder_via_metal1_metal5_2000um and driver sg13g2_inv_2, sg13g2_buf_8, 8 points"),
])
def test_a_filter_keeps_only_the_named_points(sample_points, capsys, names, cells, kept, ran):
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1, bench.choose(names, cells))[1]
    assert {(row.point.tree.name, row.point.arc.cell) for row in rows} == kept
    assert len(rows) == 2 * len(kept)
    assert {(net, arc.split("/")[0]) for _, net, _, arc, _ in sample_points.asked} == kept

    assert bench.nets(1, names, cells) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "filtered" in line] == [f"# filtered run of {ran}"]
    assert len([line for line in out if "(pin " in line]) == len(rows)


def test_without_a_filter_every_point_runs_and_nothing_says_filtered(sample_points, capsys):
    assert bench.choose(None, []) is None
    assert bench.nets(1) == 0
    out = capsys.readouterr().out
    assert "filtered" not in out
    assert out.count(" input rise (pin ") + out.count(" input fall (pin ") == 8


def test_a_filter_that_leaves_no_point_fails(sample_points):
    with pytest.raises(bench.BenchError, match="typ_1p20V_25C: no point of the CI sample has net tree_unbalanced_8 "
                                               "and driver sg13g2_inv_2 or sg13g2_buf_8"):
        bench.nets(1, ["tree_unbalanced_8"])


def test_left_out_lines_stay_in_a_filtered_run(sample_points, capsys, monkeypatch):
    plan = sample.Sample(kit.corner(CORNER), sample_points.points, ["sg13g2_buf_8 is not in the Liberty"])
    monkeypatch.setattr(sample, "of_corner", lambda corner: plan)
    bench.nets(1, ["line_metal1_2000um"], ["sg13g2_inv_2"])
    assert "# left out: sg13g2_buf_8 is not in the Liberty" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("every_corner", [False, True])
def test_a_filtered_report_is_not_written(sample_points, capsys, monkeypatch, every_corner):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    corners = kit.corners() if every_corner else [kit.corner(CORNER)]
    monkeypatch.setattr(bench, "corner_header", lambda corner: "* h")
    assert bench.report(corners, 1, ["line_metal1_2000um"], ["sg13g2_buf_8"]) == 0
    assert not bench.REPORT.exists()
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "build/no_such_folder/nets.md is left as it is, because a run filtered by --net or --driver " \
                      "never writes it"
    assert f"# {corners[0].name} filtered run of net line_metal1_2000um and driver sg13g2_buf_8, 2 points" in out


def test_the_cli_passes_the_filters_to_the_report(sample_points, capsys, monkeypatch):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    assert cli.main(["--jobs", "1", "bench", "nets", "--report", "--corner", CORNER, "--net", "line_metal1_2000um",
                     "--driver", "sg13g2_buf_8", "--driver", "sg13g2_inv_2"]) == 0
    assert not bench.REPORT.exists()
    out = capsys.readouterr().out
    assert f"# {CORNER} filtered run of net line_metal1_2000um and driver sg13g2_inv_2, sg13g2_buf_8, 4 points" \
        in out
    assert "ladder_via_metal1_metal5_2000um" not in out


# MISSES
@pytest.mark.parametrize("calculator, kind", PIN_GATED)
def test_a_miss_names_the_figure_and_its_worst_point(setup, capsys, monkeypatch, calculator, kind):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    for first, second in ((1.002, 1.5), (1.5, 1.002)):
        for net, value in (("net_a", first), ("net_b", second)):
            base = {"delay": 100.0, "slew": 200.0}
            base[kind] += value * 0.05 * base[kind]
            setup.figures[(net, calculator)] = _result(**base)
        worst = "net_a" if first > second else "net_b"
        assert bench.report([kit.corner(CORNER)], 1) == 1
        out = capsys.readouterr().out.splitlines()
        assert [line for line in out if "miss" in line] == [
            f"{CORNER} miss: {calculator} {kind} {bench.pins(calculator, kind)} ratio 1.50 on {worst} sg13g2_inv_2 input rise"]
        bench.nets(1)
        out = capsys.readouterr().out.splitlines()
        assert [line for line in out if "miss" in line] == [
            f"# miss: {calculator} {kind} {bench.pins(calculator, kind)} ratio 1.50 on {worst} sg13g2_inv_2 input rise"]


def test_just_inside_the_bound_is_no_miss(setup, capsys, monkeypatch):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    setup.figures[("net_a", "ceff")] = _result(104.99, 200.0)
    setup.figures[("net_b", "ladder")] = _result(95.01, 209.99)
    assert bench.report([kit.corner(CORNER)], 1) == 0
    assert "miss" not in capsys.readouterr().out


# SIGNOFF
def test_signoff_runs_the_bench_on_every_cell_that_the_sample_needs():
    config = tomllib.loads((kit.ROOT / "signoff" / "zirc.toml").read_text())
    [entry] = [b for b in config["bench"] if b["name"] == "nets"]
    assert entry["command"] == ".venv/bin/python -m zirc --jobs 2 bench nets"
    needed = set(sample.DRIVERS) | {s.cell for tree in sample.nets() for s in tree.sinks}
    assert set(entry["cell"]) == needed
    [spec] = [s for s in config["spec"] if s["name"] == "nets_ratio"]
    assert (spec["figure"], spec["max"]) == ("nets.worst_ratio", 1.0)
    assert "corners" not in spec


def test_help_prints(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["bench", "nets", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "usage: zirc bench nets" in text and "--report" in text
    assert "--net NET" in text and "--driver DRIVER" in text
    assert all(corner.name in text for corner in kit.corners())


# SINKS
@pytest.mark.parametrize("calculator, kind", SINK_GATED)
def test_worst_sink_figure_over_sinks_and_points_in_both_orders(setup, capsys, calculator, kind):
    figure = "delay" if kind == "sink delay" else "slew"
    for values in ((0.4, 0.9, 0.2, 0.6), (0.9, 0.4, 0.6, 0.2), (0.2, 0.6, 0.9, 0.4)):
        for k, (net, instance) in enumerate((("net_a", "s1"), ("net_a", "s2"), ("net_b", "s1"), ("net_b", "s2"))):
            base = {"delay": 300.0, "slew": 400.0}
            base[figure] += values[k] * 0.05 * base[figure]
            setup.sink_figures[net][int(instance[1]) - 1] = _sink(instance, **base)
        assert bench.nets(1) == 0
        assert _last(capsys) == "worst_ratio = 0.9000"


@pytest.mark.parametrize("calculator, kind", SINK_GATED)
def test_a_sink_just_past_the_bound_fails_and_is_named(setup, capsys, monkeypatch, calculator, kind):
    monkeypatch.setattr(bench, "REPORT", kit.ROOT / "build" / "no_such_folder" / "nets.md")
    figure = "delay" if kind == "sink delay" else "slew"
    base = {"delay": 300.0, "slew": 400.0}
    base[figure] *= 1.0501
    setup.sink_figures["net_b"][1] = _sink("s2", **base)
    assert bench.report([kit.corner(CORNER)], 1) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "miss" in line] == [
        f"{CORNER} miss: ladder {kind} own slew ratio 1.00 on net_b sg13g2_inv_2 input rise at s2/B"]


def test_reported_sink_figures_stay_out_of_the_worst(setup, capsys):
    setup.sink_figures["net_a"][0] = _sink("s1", d2m=200.0, peri=300.0, note="one pole matched to m1")
    assert bench.nets(1) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "worst_ratio = 0.0000"
    assert "  sink s1/A: ngspice delay 300.00 ps slew 400.00 ps, ladder delay 300.00 ps (0.00) slew 400.00 ps " \
           "(0.00), reported: d2m delay 200.00 ps (6.67), peri slew 300.00 ps (5.00) (one pole matched to m1)" in out


def test_the_sinks_take_the_charged_tree_at_the_settled_slew(setup):
    setup.ladder_slew = _ladder({None: 100.0, 100.0: 102.0})
    bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)
    assert setup.sink_calls == [(net, "charged", f"{net} sink", "whole", 100.0) for net in ("net_a", "net_b")]


@pytest.mark.parametrize("sinks, message", [
    (None, "ngspice gives no sinks for the tree's 2"),
    ([{"delay": 1e-10, "slew": 1e-10}], "ngspice gives 1 sinks for the tree's 2"),
    ([{"delay": 1e-10, "slew": 1e-10}, {"delay": math.nan, "slew": 1e-10}], "ngspice sink s2/B delay is nan"),
    ([{"delay": 1e-10, "slew": 0.0}, {"delay": 1e-10, "slew": 1e-10}], "ngspice sink s1/A slew is 0.0"),
    ([{"delay": 1e-10}, {"delay": 1e-10, "slew": 1e-10}], "ngspice sink s1/A slew is None"),
])
def test_a_missing_or_garbled_sink_from_ngspice_fails(setup, sinks, message):
    setup.spice[1][0]["sinks"] = sinks
    with pytest.raises(bench.BenchError, match=f"net_b sg13g2_inv_2 input rise at typ_1p20V_25C: {message}"):
        bench.nets(1)


def test_a_sink_figure_that_is_not_finite_fails(setup):
    setup.sink_figures["net_a"][1] = _sink("s2", slew=math.nan)
    with pytest.raises(bench.BenchError, match="net_a sg13g2_inv_2 input rise at typ_1p20V_25C: the sinks: s2/B "
                                               "slew is nan"):
        bench.nets(1)


def test_sinks_that_fail_fail_the_point(setup, monkeypatch):
    def refuse(*args):
        raise bench.sinks.SinkError("transfer moments (0.0, 1.0, 0.0) must be finite numbers")

    monkeypatch.setattr(bench.sinks, "at_own_slews", refuse)
    with pytest.raises(bench.BenchError, match="net_a .* the sinks failed: transfer moments"):
        bench.nets(1)


# OPENSTA BESIDE ZIRC
def _sta_row(point, kind, pin_delay, sink_delays):
    paths = [SimpleNamespace(pin_slew=210 * PS, sink_delay=d * PS, sink_slew=420 * PS) for d in sink_delays]
    run = SimpleNamespace(delays={"fall": pin_delay * PS}, paths={point.input_edge: paths})
    spice_sinks = SINK_SPICE
    return SimpleNamespace(point=point, kind=kind, runs={"dmp_ceff_elmore": run}, pin_delay=pin_delay * PS,
                           pin_ratio=abs(pin_delay - 100.0) / 10.0,
                           sink_ratio=lambda index: abs(sink_delays[index] * PS - spice_sinks[index]["delay"])
                           / (30 * PS))


def test_report_puts_opensta_beside_the_ladder(setup):
    from zirc.dcalc import sta_bench
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    plan = sample.Sample(kit.corner(CORNER), setup.points, [])
    sta_rows = [_sta_row(p, kind, 104.0 if kind == "detailed" else 106.0, [310.0, 320.0]) for p in setup.points
                for kind in ("detailed", "reduced")]
    text = bench.report_text([(kit.corner(CORNER), plan, rows)], "abc1234", {CORNER: sta_rows})
    assert "| net_a | sg13g2_inv_2 | rise | pin | 100.00 | 100.00 (0.00) | 104.00 (0.40) | 106.00 (0.60) | 200.00 " \
           "| 200.00 (0.00) | 210.00 (0.50) |" in text
    assert "| net_b | sg13g2_inv_2 | rise | s2/B | 300.00 | 300.00 (0.00) | 320.00 (0.67) | 320.00 (0.67) | 400.00 " \
           "| 400.00 (0.00) | 420.00 (0.50) |" in text
    assert sta_bench.ratio(210 * PS, 200 * PS) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_report_without_an_opensta_row_fails(setup):
    rows = bench.measure(kit.corner(CORNER), "* h", "/cells.spice", 1)[1]
    plan = sample.Sample(kit.corner(CORNER), setup.points, [])
    sta_rows = [_sta_row(setup.points[0], kind, 104.0, [310.0, 320.0]) for kind in ("detailed", "reduced")]
    with pytest.raises(bench.BenchError, match="net_b sg13g2_inv_2 input rise at typ_1p20V_25C: OpenSTA gave no row"):
        bench.report_text([(kit.corner(CORNER), plan, rows)], "abc1234", {CORNER: sta_rows})
