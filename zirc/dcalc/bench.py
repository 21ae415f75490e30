import math
import subprocess
from dataclasses import dataclass

from zirc import kit
from zirc.dcalc import calculators, reference, sample, sinks
from zirc.flow.bench import _signoff_environment
from zirc.model.calibrate import ratio
from zirc.spice.deck import corner_header
from zirc.spice.pool import run_jobs

REPORT = kit.ROOT / "reports" / "nets.md"
CALCULATORS = ("ladder", "ceff", "pi", "lumped")
CHARGED = ("ladder", "pi")      # calculators that hold the sinks' charge on the net's far node
GATED = (("ladder", "delay"), ("ladder", "slew"), ("ceff", "delay"), ("ladder", "sink delay"), ("ladder", "sink slew"))
REPORTED = (("pi", "delay"), ("pi", "slew"), ("ceff", "slew"), ("lumped", "delay"), ("lumped", "slew"),
            ("d2m", "sink delay"), ("peri", "sink slew"))
SINK_FIGURES = {("ladder", "sink delay"): "delay", ("ladder", "sink slew"): "slew", ("d2m", "sink delay"): "d2m",
                ("peri", "sink slew"): "peri"}
PS = 1e-12
# sink pins of the other calculators, for each figure
LINEAR = {"delay": "q50", "slew": "q20-q80"}
PINS_NOTE = ("sink pins charged: each at its least capacitance through its input swing, and the rest of its charge, "
             "which follows its input voltage, on the far node of the ladder or the pi; of ceff and lumped, sink pins "
             "at q50, their charge to 50% of their input swing over VDD/2, for a delay, and at q20-q80, their charge "
             "from 20% to 80% over 0.6 VDD, for a slew; all at the ladder's pin slew as the sinks' input slew")
PASSES = 3          # calculator passes of a point, the first on whole-swing sink pins
SETTLED = 0.05      # relative move of the ladder's pin slew between passes


def pins(calculator, kind):
    """How the sink pins enter a calculator's figure of that kind, as printed beside it."""
    if kind.startswith("sink"):
        return "own slew"
    return "charged" if calculator in CHARGED else LINEAR[kind]


class BenchError(kit.KitError):
    pass


@dataclass
class Row:
    point: object
    spice: dict          # delay, slew and charge of the driver pin in ngspice, and delay and slew of its sinks
    results: dict        # calculator name -> {"delay": result on the delay tree, "slew": on the slew tree}
    pin_slew: float = None      # s, sink input slew at which the sink pins were taken
    passes: int = None
    sinks: list = None          # SinkTiming of each sink, in the tree's order

    def figure(self, calculator, kind):
        return getattr(self.results[calculator][kind], kind)

    def sink_ratio(self, index, calculator, kind):
        measured = self.spice["sinks"][index]["delay" if kind == "sink delay" else "slew"]
        return float(ratio(getattr(self.sinks[index], SINK_FIGURES[(calculator, kind)]), measured))

    def ratio(self, calculator, kind):
        if kind.startswith("sink"):
            return max(self.sink_ratio(index, calculator, kind) for index in range(len(self.sinks)))
        return float(ratio(self.figure(calculator, kind), self.spice[kind]))

    @property
    def worst(self):
        return max(self.ratio(c, k) for c, k in GATED)


# MEASUREMENT
def _spice(point, result):
    if not result or result[0] is None:
        raise BenchError(f"{point.key} at {point.corner.name}: no ngspice result")
    values = result[0]
    for kind in ("delay", "slew", "charge"):
        if kind not in values or not math.isfinite(values[kind]):
            raise BenchError(f"{point.key} at {point.corner.name}: ngspice pin {kind} is {values.get(kind)}")
    if not values["slew"] > 0:
        raise BenchError(f"{point.key} at {point.corner.name}: ngspice pin slew is {values['slew']}")
    measured = values.get("sinks")
    if not isinstance(measured, list) or len(measured) != len(point.tree.sinks):
        raise BenchError(f"{point.key} at {point.corner.name}: ngspice gives {_count(measured)} sinks for the "
                         f"tree's {len(point.tree.sinks)}")
    for sink, figures in zip(point.tree.sinks, measured):
        for kind in ("delay", "slew"):
            value = figures.get(kind) if isinstance(figures, dict) else None
            if not (isinstance(value, float) and math.isfinite(value)) or (kind == "slew" and not value > 0):
                raise BenchError(f"{point.key} at {point.corner.name}: ngspice sink {sink.instance}/{sink.pin} "
                                 f"{kind} is {value}")
    return values


def _count(measured):
    return len(measured) if isinstance(measured, list) else "no"


def _run(point, name, tree, kinds, pins, sink=None):
    where = f"{point.key} at {point.corner.name}: the {name} calculator on {pins} pins"
    try:
        result = calculators.pin(name, tree, point.record, point.slew, point.input_edge, point.arc.name, sink=sink)
    except ValueError as error:
        raise BenchError(f"{where} failed: {error}") from None
    if not result.converged:
        raise BenchError(f"{where} did not converge ({result.note or 'no note'})")
    for kind in kinds:
        value = getattr(result, kind)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{where} gives a pin {kind} of {value}")
    return result


def _pass(point, slew):
    """Every calculator's results with the sink pins taken at a sink input slew in s."""
    try:
        tree, sink = point.charged(slew)
        linear = {kind: point.at(kind, slew) for kind in LINEAR}
    except sample.SampleError as error:
        raise BenchError(f"{point.key} at {point.corner.name}: {error}") from None
    results = {}
    for name in CALCULATORS:
        if name in CHARGED:
            both = _run(point, name, tree, tuple(LINEAR), "charged", sink)
            results[name] = {kind: both for kind in LINEAR}
        else:
            results[name] = {kind: _run(point, name, linear[kind], (kind,), pins)
                             for kind, pins in LINEAR.items()}
    return results


def _calculate(point):
    """Every calculator's results with the sink pins at the ladder's pin slew, the slew and the passes taken.

    The first pass puts the ladder on whole-swing pins. Each later pass takes the pins at the last pass's ladder
    slew, and the point fails if that slew still moves by more than SETTLED after PASSES passes.
    """
    slew = _run(point, "ladder", point.tree, ("slew",), "whole-swing").slew
    history = [slew]
    for count in range(2, PASSES + 1):
        results = _pass(point, slew)
        moved = results["ladder"]["slew"].slew
        if abs(moved - slew) <= SETTLED * slew:
            return results, slew, count
        slew = moved
        history.append(slew)
    steps = ", ".join(f"{value / PS:.2f}" for value in history)
    raise BenchError(f"{point.key} at {point.corner.name}: the ladder's pin slew did not settle within "
                     f"{SETTLED:.0%} in {PASSES} passes ({steps} ps)")


def _sinks(point, slew):
    """The ladder's figures at every sink, with the sinks charged at the settled pin slew."""
    where = f"{point.key} at {point.corner.name}: the sinks"
    try:
        tree, charge = point.charged(slew)
        timings = sinks.at_own_slews(tree, point.record, point.slew, point.input_edge, point.arc.name, charge,
                                     point.tree, point.sinks, point.corner, slew)
    except (ValueError, sample.SampleError) as error:
        raise BenchError(f"{where} failed: {error}") from None
    if len(timings) != len(point.tree.sinks):
        raise BenchError(f"{where}: {len(timings)} figures for {len(point.tree.sinks)} sinks")
    for timing in timings:
        for kind in ("delay", "slew"):
            value = getattr(timing, kind)
            if value is None or not math.isfinite(value):
                raise BenchError(f"{where}: {timing.instance}/{timing.pin} {kind} is {value}")
    return timings


def _row(point, result):
    spice = _spice(point, result)
    results, slew, passes = _calculate(point)
    return Row(point, spice, results, slew, passes, _sinks(point, slew))


def charged_pin(calculator, tree, record, records, corner, slew, input_edge, arc):
    """A calculator's pin figures with the tree's sinks charged at its own pin slew, the slew and the passes.

    The first pass takes the sink pins as the tree holds them; records holds each sink's model record.
    """
    if calculator not in CHARGED:
        raise calculators.CalculatorError(f"the {calculator} calculator takes no charged sinks; "
                                          f"{' and '.join(CHARGED)} do")
    edge = calculators.output_edge(record["arcs"][arc], input_edge)
    taken = calculators.pin(calculator, tree, record, slew, input_edge, arc).slew
    history = [taken]
    for count in range(2, PASSES + 1):
        charged, sink = sample.charged_tree(tree, records, corner, edge, taken)
        timing = calculators.pin(calculator, charged, record, slew, input_edge, arc, sink=sink)
        if abs(timing.slew - taken) <= SETTLED * taken:
            return timing, taken, count
        taken = timing.slew
        history.append(taken)
    steps = ", ".join(f"{value / PS:.2f}" for value in history)
    raise calculators.CalculatorError(f"{tree.name}: the pin slew did not settle within {SETTLED:.0%} in "
                                      f"{PASSES} passes ({steps} ps)")


def choose(names, cells):
    """The nets and drivers of a filtered run, or None for the whole sample."""
    for given, choices, option in ((names, sample.NETS, "net"), (cells, sample.DRIVERS, "driver")):
        for name in given or ():
            if name not in choices:
                raise BenchError(f"--{option} {name} is not in the CI sample, whose {option}s are "
                                 f"{', '.join(choices)}")
    if not names and not cells:
        return None
    return tuple(names or sample.NETS), tuple(cells or sample.DRIVERS)


def _filtered(plan, chosen):
    names, cells = chosen
    points = [point for point in plan.points if point.tree.name in names and point.arc.cell in cells]
    if not points:
        raise BenchError(f"{plan.corner.name}: no point of the CI sample has net {' or '.join(names)} "
                         f"and driver {' or '.join(cells)}")
    return sample.Sample(plan.corner, points, plan.left_out)


def measure(corner, header, netlist, workers, chosen=None):
    """The sample's points at a corner, each with ngspice and every calculator, and the lines left out."""
    plan = planned(corner, chosen)
    rows = [_row(point, result) for point, result in zip(plan.points, reference_runs(plan, header, netlist, workers))]
    return plan, rows


def planned(corner, chosen=None):
    """The CI sample of nets at a corner, filtered to the nets and drivers chosen."""
    plan = sample.of_corner(corner)
    return _filtered(plan, chosen) if chosen else plan


def reference_runs(plan, header, netlist, workers):
    """ngspice of every point of the plan through the pool and the run cache, one result a point."""
    jobs = [reference.job(point, header, netlist) for point in plan.points]
    try:
        results = run_jobs(jobs, workers)
    except RuntimeError as error:
        raise BenchError(f"{plan.corner.name}: an ngspice run of the nets failed: {error}") from None
    if len(results) != len(plan.points):
        raise BenchError(f"{plan.corner.name}: {len(results)} ngspice results for {len(plan.points)} points")
    return results


# OUTPUT
def _pair(row, calculator, kind):
    return f"{pins(calculator, kind)} {row.figure(calculator, kind) / PS:.2f} ps ({row.ratio(calculator, kind):.2f})"


def _sink_line(row, index):
    timing, measured = row.sinks[index], row.spice["sinks"][index]
    text = (f"  sink {timing.instance}/{timing.pin}: ngspice delay {measured['delay'] / PS:.2f} ps slew "
            f"{measured['slew'] / PS:.2f} ps, ladder delay {timing.delay / PS:.2f} ps "
            f"({row.sink_ratio(index, 'ladder', 'sink delay'):.2f}) slew {timing.slew / PS:.2f} ps "
            f"({row.sink_ratio(index, 'ladder', 'sink slew'):.2f}), reported: d2m delay {timing.d2m / PS:.2f} ps "
            f"({row.sink_ratio(index, 'd2m', 'sink delay'):.2f}), peri slew {timing.peri / PS:.2f} ps "
            f"({row.sink_ratio(index, 'peri', 'sink slew'):.2f})")
    return text + (f" ({timing.note})" if timing.note else "")


def lines(rows):
    out = [f"# {PINS_NOTE}"]
    for row in rows:
        out.append(f"{row.point.key} (pin {row.point.output_edge}): ngspice delay {row.spice['delay'] / PS:.2f} ps "
                   f"slew {row.spice['slew'] / PS:.2f} ps, ladder delay {_pair(row, 'ladder', 'delay')} "
                   f"slew {_pair(row, 'ladder', 'slew')}, ceff delay {_pair(row, 'ceff', 'delay')}, "
                   f"sink pins at {row.pin_slew / PS:.2f} ps after {row.passes} passes")
        out.append("  reported: " + ", ".join(f"{c} {k} {_pair(row, c, k)}" for c, k in REPORTED
                                             if not k.startswith("sink")))
        out += [_sink_line(row, index) for index in range(len(row.sinks))]
    return out


def worst_of(rows, calculator, kind):
    return max(row.ratio(calculator, kind) for row in rows)


def ran(rows):
    names = dict.fromkeys(row.point.tree.name for row in rows)
    cells = dict.fromkeys(row.point.arc.cell for row in rows)
    return f"filtered run of net {', '.join(names)} and driver {', '.join(cells)}, {len(rows)} points"


def misses(rows):
    """A line for each gated figure over the bound, at its worst point."""
    out = []
    for calculator, kind in GATED:
        row = max(rows, key=lambda row: row.ratio(calculator, kind))
        if row.ratio(calculator, kind) > 1.0:
            where = row.point.key
            if kind.startswith("sink"):
                index = max(range(len(row.sinks)), key=lambda k: row.sink_ratio(k, calculator, kind))
                where += f" at {row.sinks[index].instance}/{row.sinks[index].pin}"
            out.append(f"miss: {calculator} {kind} {pins(calculator, kind)} ratio {row.ratio(calculator, kind):.2f} on "
                       f"{where}")
    return out


def nets(workers, names=None, cells=None):
    """The gate of signoff's nets_ratio row at the corner that signoff gives."""
    chosen = choose(names, cells)
    corner, header, netlist = _signoff_environment()
    plan, rows = measure(corner, header, netlist, workers, chosen)
    for line in plan.left_out:
        print(f"# left out: {line}")
    if chosen:
        print(f"# {ran(rows)}")
    print("\n".join(lines(rows)))
    for line in misses(rows):
        print(f"# {line}")
    print("# worst " + ", ".join(f"{c} {k} {pins(c, k)} {worst_of(rows, c, k):.2f}" for c, k in GATED + REPORTED))
    worst = max(row.worst for row in rows)
    if not math.isfinite(worst):
        raise BenchError(f"{corner.name}: the worst ratio is {worst}")
    print(f"worst_ratio = {worst:.4f}")
    return 0


# REPORT
def _commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=kit.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def report(corners, workers, names=None, cells=None):
    """Every corner outside signoff with the kit's SPICE; only an unfiltered run of all nine rewrites
    reports/nets.md."""
    chosen = choose(names, cells)
    measured = []
    for corner in corners:
        plan, rows = measure(corner, corner_header(corner), str(kit.cell_spice()), workers, chosen)
        measured.append((corner, plan, rows))
        for line in plan.left_out:
            print(f"# {corner.name} left out: {line}")
        if chosen:
            print(f"# {corner.name} {ran(rows)}")
        print("\n".join(f"{corner.name} {line}" for line in lines(rows)))
        for line in misses(rows):
            print(f"{corner.name} {line}")

    if chosen:
        print(f"{REPORT.relative_to(kit.ROOT)} is left as it is, because a run filtered by --net or --driver "
              f"never writes it")
    elif [c.name for c in corners] == [c.name for c in kit.corners()]:
        # OpenSTA on the same nets and ngspice runs, beside Zirc in the report
        from zirc.dcalc import sta_bench
        beside = {corner.name: sta_bench.measure(corner, corner_header(corner), str(kit.cell_spice()), workers)[1]
                  for corner in corners}
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(report_text(measured, _commit(), beside))
        print(f"wrote {REPORT.relative_to(kit.ROOT)}")
    else:
        print(f"{REPORT.relative_to(kit.ROOT)} is left as it is, because only a run of every corner writes it")
    return 1 if any(row.worst > 1.0 for _, _, rows in measured for row in rows) else 0


def _beside(rows, sta_rows, sta_ratio):
    """Zirc's ladder and OpenSTA's delays at the pin and each sink of every point, against ngspice."""
    found = {(row.point.key, row.kind): row for row in sta_rows}
    out = ["", "Zirc's ladder beside OpenSTA (`zirc bench sta-nets`, `dmp_ceff_elmore`) on the same ngspice runs, "
           "delays in ps from the input's 50%. Zirc's ratio is on the bound of 5% or 2 ps and OpenSTA's on "
           "10% or 4 ps, the bound of `sta_nets_ratio`. The pin slew of OpenSTA is the path's at the pin.", "",
           "| net | driver | input | node | ngspice delay | ladder delay | OpenSTA detailed | OpenSTA reduced "
           "| ngspice slew | ladder slew | OpenSTA detailed slew |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        detailed, reduced = (found.get((row.point.key, kind)) for kind in ("detailed", "reduced"))
        if detailed is None or reduced is None:
            raise BenchError(f"{row.point.key} at {row.point.corner.name}: OpenSTA gave no row beside it")
        head = f"| {row.point.tree.name} | {row.point.arc.cell} | {row.point.input_edge}"
        gated = detailed.runs["dmp_ceff_elmore"].paths[row.point.input_edge][0].pin_slew
        out.append(f"{head} | pin | {row.spice['delay'] / PS:.2f} | {row.figure('ladder', 'delay') / PS:.2f} "
                   f"({row.ratio('ladder', 'delay'):.2f}) | {detailed.pin_delay / PS:.2f} ({detailed.pin_ratio:.2f}) "
                   f"| {reduced.pin_delay / PS:.2f} ({reduced.pin_ratio:.2f}) | {row.spice['slew'] / PS:.2f} "
                   f"| {row.figure('ladder', 'slew') / PS:.2f} ({row.ratio('ladder', 'slew'):.2f}) "
                   f"| {gated / PS:.2f} ({sta_ratio(gated, row.spice['slew']):.2f}) |")
        for index, timing in enumerate(row.sinks):
            measured = row.spice["sinks"][index]
            sta = [path.paths[row.point.input_edge][index] for path in
                   (detailed.runs["dmp_ceff_elmore"], reduced.runs["dmp_ceff_elmore"])]
            out.append(f"{head} | {timing.instance}/{timing.pin} | {measured['delay'] / PS:.2f} "
                       f"| {timing.delay / PS:.2f} ({row.sink_ratio(index, 'ladder', 'sink delay'):.2f}) "
                       f"| {sta[0].sink_delay / PS:.2f} ({detailed.sink_ratio(index):.2f}) "
                       f"| {sta[1].sink_delay / PS:.2f} ({reduced.sink_ratio(index):.2f}) "
                       f"| {measured['slew'] / PS:.2f} | {timing.slew / PS:.2f} "
                       f"({row.sink_ratio(index, 'ladder', 'sink slew'):.2f}) | {sta[0].sink_slew / PS:.2f} "
                       f"({sta_ratio(sta[0].sink_slew, measured['slew']):.2f}) |")
    return out


def report_text(measured, commit, beside=None):
    figures = GATED + REPORTED
    out = [
        "# Driver pin and sink delay and slew on nets",
        "",
        f"Made by `zirc bench nets --report` at commit {commit}.",
        "",
        "Each point is a net of the CI sample (zirc/dcalc/sample.py) driven by `sg13g2_inv_2` or `sg13g2_buf_8` "
        "with a 96.6 ps input edge. The reference is ngspice of the driver's transistors, the generator's RC tree "
        "and each sink's own cell with 2 fF on its output.",
        "",
        "Each sink pin comes from the sink's model record, where charge runs of the sink's own cell at input slews "
        "of 30 to 1000 ps with 2 fF on its output give the charge that its input draws by the times it is 20, 50 "
        "and 80% through its swing. A gate input draws its Miller charge while its own output switches, so its "
        "capacitance rises through the swing, and the whole swing's charge over VDD, the Liberty pin capacitance, "
        "holds for no part of it.",
        "",
        "The ladder and the pi take each sink's charge as a monotone cubic through those points (charged). The "
        "sink pin keeps its least capacitance in the tree that they are reduced from, and the rest, which follows "
        "the voltage, sits on the far node of the ladder or the pi, whose capacitance then depends on that node's "
        "voltage. Ceff and lumped take one capacitance for each sink pin, its charge to 50% over VDD/2 (q50) for a "
        "delay and from 20% to 80% over 0.6 VDD (q20-q80) for a slew.",
        "",
        "The charges are taken at the driver pin slew, linear in its log. A first pass of the ladder on whole-swing "
        "pins gives that slew, and the calculators run again until the ladder's slew moves by 5% or less, in at "
        "most three passes.",
        "",
        "Each sink's waveform is the ladder's pin waveform through two poles matched to the sink's first three "
        "voltage transfer moments from the pin (one pole where the two come out complex or not negative). The "
        "transfer moments take the sink pins at q50 for the delay and at q20-q80 for the slew, each at the sink's own "
        "input slew (own slew), from a first pass at the pin slew. D2M and PERI are the closed-form sink delay and "
        "slew on the same moments, reported.",
        "",
        "A ratio is the error over the bound of 5% or 2 ps, so 1.0 is on the bound. The nets_ratio row of signoff "
        "gates the ladder's pin and sink delay and slew and the Ceff pin delay, and the other figures are "
        "reported. A sink figure of a corner is the worst over every sink of every point.",
        "",
        "| corner | points | " + " | ".join(f"{c} {k} ({pins(c, k)})" for c, k in figures) + " | gated worst |",
        "|---|---|" + "---|" * (len(figures) + 1),
    ]
    for corner, _, rows in measured:
        worst = " | ".join(f"{worst_of(rows, c, k):.2f}" for c, k in figures)
        out.append(f"| {corner.name} | {len(rows)} | {worst} | {max(r.worst for r in rows):.2f} |")
    left = [(corner.name, line) for corner, plan, _ in measured for line in plan.left_out]
    if left:
        out += ["", "Left out of the sample:", ""] + [f"- {name}: {line}" for name, line in left]

    for corner, _, rows in measured:
        out += ["", f"## {corner.name}", "",
                "Delay and slew at the driver pin in ps, each calculator's ratio in parentheses.", "",
                "| net | driver | input | ngspice delay | ngspice slew | "
                + " | ".join(f"{c} {k} ({pins(c, k)})" for c in CALCULATORS for k in ("delay", "slew"))
                + " | sink pin slew |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            cells = [f"{row.figure(c, k) / PS:.2f} ({row.ratio(c, k):.2f})"
                     for c in CALCULATORS for k in ("delay", "slew")]
            out.append(f"| {row.point.tree.name} | {row.point.arc.cell} | {row.point.input_edge} "
                       f"| {row.spice['delay'] / PS:.2f} | {row.spice['slew'] / PS:.2f} | " + " | ".join(cells)
                       + f" | {row.pin_slew / PS:.2f} |")
        out += ["", "Delay and slew at each sink in ps, from the input's 50%, each figure's ratio in parentheses.", "",
                "| net | driver | input | sink | ngspice delay | ngspice slew | ladder delay | ladder slew | d2m delay "
                "| peri slew | poles |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            for index, timing in enumerate(row.sinks):
                measured = row.spice["sinks"][index]
                figures = " | ".join(f"{getattr(timing, SINK_FIGURES[(c, k)]) / PS:.2f} "
                                     f"({row.sink_ratio(index, c, k):.2f})"
                                     for c, k in (("ladder", "sink delay"), ("ladder", "sink slew"),
                                                  ("d2m", "sink delay"), ("peri", "sink slew")))
                poles = "/".join(str(count) for count in timing.poles)
                out.append(f"| {row.point.tree.name} | {row.point.arc.cell} | {row.point.input_edge} | "
                           f"{timing.instance}/{timing.pin} | {measured['delay'] / PS:.2f} | "
                           f"{measured['slew'] / PS:.2f} | {figures} | {poles} |")
        if beside is not None:
            from zirc.dcalc import sta_bench
            out += _beside(rows, beside[corner.name], sta_bench.ratio)
    return "\n".join(out) + "\n"
