import math
import re
import subprocess
from dataclasses import dataclass

from zirc import kit
from zirc.cells.netlist import read_cell
from zirc.dcalc import bench, sample
from zirc.flow.bench import _signoff_environment
from zirc.nets import spef, verilog
from zirc.spice.deck import corner_header
from zirc.sta import opensta

RUNS = kit.ROOT / "build" / "sta_nets"
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
GATED = "dmp_ceff_elmore"       # OpenSTA's default
KINDS = ("detailed", "reduced")
BOUND = 0.10        # twice the specification's 5%
FLOOR = 4e-12       # s, twice the specification's 2 ps
PS, NS = 1e-12, 1e-9
TIME_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
RATIO_NOTE = ("ratio = |OpenSTA - ngspice| / max(10% of ngspice, 4 ps), twice the specification's bound; gated under "
              f"{GATED}, OpenSTA's default: the driver pin delay from report_dcalc and each sink delay from the "
              "report_checks arrival at the sink pin less the input port's; slews reported under "
              f"{', '.join(CALCULATORS)}, not gated")


class BenchError(kit.KitError):
    pass


def ratio(sta, spice):
    return abs(sta - spice) / max(BOUND * abs(spice), FLOOR)


# OPENSTA OUTPUT
@dataclass(frozen=True)
class Path:
    """One report_checks path from the input port through a sink pin, times in s."""
    start: float        # arrival at the input port, its 50% point
    pin_delay: float
    pin_slew: float
    sink_arrival: float
    sink_slew: float

    @property
    def sink_delay(self):
        return self.sink_arrival - self.start


@dataclass
class Run:
    """What one calculator gave: report_dcalc's pin delay by output edge, and the paths by input edge, each a
    list in the tree's sink order."""
    delays: dict
    paths: dict


def time_unit(output, where):
    found = re.search(r"^\s*time 1([fpnum]?)s$", output, re.M)
    if not found:
        raise BenchError(f"{where}: report_units gave no time unit")
    return TIME_UNITS[found.group(1)]


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: cannot read the number '{text}'") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: OpenSTA printed {text}")
    return value


def dcalc_delays(text, scale, where):
    """Delay of each driver output edge that report_dcalc prints, in s."""
    delays, edge = {}, None
    for line in text.splitlines():
        line = line.strip()
        arc = re.match(r"^\S+ ([\^v]) -> \S+ ([\^v])$", line)
        if arc:
            edge = "rise" if arc.group(2) == "^" else "fall"
            if edge in delays:
                raise BenchError(f"{where}: report_dcalc printed two arcs to the {edge} output")
            delays[edge] = None
        elif line.startswith("Delay ="):
            if edge is None or delays[edge] is not None:
                raise BenchError(f"{where}: report_dcalc printed '{line}' outside an arc")
            delays[edge] = _value(line.removeprefix("Delay =").strip(), f"{where}, report_dcalc") * scale
    missing = [edge for edge, delay in delays.items() if delay is None]
    if not delays or missing:
        raise BenchError(f"{where}: report_dcalc printed no delay for the {' or '.join(missing) or 'driver'} output")
    return delays


def path_line(text, name, where):
    """Edge, slew, delay and time of the line that names a pin or port in a report_checks path."""
    found = [words for words in (line.split() for line in text.splitlines())
             if len(words) >= 3 and words[-2] == name and words[-1].startswith("(")]
    if not found:
        raise BenchError(f"{where}: report_checks printed no line for {name}")
    if len(found) > 1:
        raise BenchError(f"{where}: report_checks printed {len(found)} lines for {name}")
    words = found[0]
    if words[-3] not in ("^", "v") or len(words) != 6:
        raise BenchError(f"{where}: cannot read the report_checks line '{' '.join(words)}'")
    return (words[-3], *(_value(word, f"{where}, line of {name}") for word in words[:3]))


def path_of(text, port, driver, sink, input_edge, output_edge, scale, where):
    symbols = {"rise": "^", "fall": "v"}
    lines = {}
    for name, edge in ((port, input_edge), (driver, output_edge), (sink, output_edge)):
        lines[name] = path_line(text, name, where)
        if lines[name][0] != symbols[edge]:
            raise BenchError(f"{where}: report_checks gives {name} {lines[name][0]} where {symbols[edge]} "
                             f"({edge}) is wanted")
    _, _, _, start = lines[port]
    _, pin_slew, pin_delay, _ = lines[driver]
    _, sink_slew, _, sink_arrival = lines[sink]
    return Path(start * scale, pin_delay * scale, pin_slew * scale, sink_arrival * scale, sink_slew * scale)


def parse(output, port, driver, sinks, edges, where):
    """Every calculator's run in the joined output of its OpenSTA runs; edges maps each input edge taken to its
    output edge."""
    sections = re.split(r"^zirc calculator (\S+)$", output, flags=re.M)
    found = dict(zip(sections[1::2], sections[2::2]))
    runs = {}
    for calculator in CALCULATORS:
        if calculator not in found:
            raise BenchError(f"{where}: OpenSTA printed nothing under {calculator}")
        at = f"{where} under {calculator}"
        scale = time_unit(found[calculator], at)
        parts = re.split(r"^zirc path (\S+) (\S+)$", found[calculator], flags=re.M)
        blocks = {(edge, sink): text for edge, sink, text in zip(parts[1::3], parts[2::3], parts[3::3])}
        delays = dcalc_delays(parts[0], scale, at)
        paths = {}
        for input_edge, output_edge in edges.items():
            if output_edge not in delays:
                raise BenchError(f"{at}: report_dcalc printed no arc to the {output_edge} output")
            paths[input_edge] = []
            for sink in sinks:
                where_path = f"{at}, input {input_edge} through {sink}"
                if (input_edge, sink) not in blocks:
                    raise BenchError(f"{where_path}: no report_checks output")
                paths[input_edge].append(path_of(blocks[(input_edge, sink)], port, driver, sink, input_edge,
                                                 output_edge, scale, where_path))
        runs[calculator] = Run(delays, paths)
    return runs


# ROWS
@dataclass
class Row:
    point: object
    kind: str           # detailed or reduced SPEF
    spice: dict         # ngspice: pin delay and slew, and sinks, each sink's delay and slew
    runs: dict          # calculator -> Run
    sinks: tuple        # sink pins as OpenSTA names them, in the tree's order

    def path(self, calculator, index):
        return self.runs[calculator].paths[self.point.input_edge][index]

    @property
    def pin_delay(self):
        return self.runs[GATED].delays[self.point.output_edge]

    @property
    def pin_ratio(self):
        return ratio(self.pin_delay, self.spice["delay"])

    def sink_ratio(self, index):
        return ratio(self.path(GATED, index).sink_delay, self.spice["sinks"][index]["delay"])

    @property
    def worst_sink(self):
        """Index and ratio of the sink with the greatest ratio."""
        return max(((index, self.sink_ratio(index)) for index in range(len(self.sinks))), key=lambda pair: pair[1])

    @property
    def worst(self):
        return max(self.pin_ratio, self.worst_sink[1])


def _spice(point, result):
    where = f"{point.key} at {point.corner.name}"
    if not result or result[0] is None:
        raise BenchError(f"{where}: no ngspice result")
    values = result[0]
    for kind in ("delay", "slew"):
        if not isinstance(values.get(kind), float) or not math.isfinite(values[kind]):
            raise BenchError(f"{where}: ngspice pin {kind} is {values.get(kind)}")
    sinks = values.get("sinks")
    if not isinstance(sinks, list) or len(sinks) != len(point.tree.sinks):
        raise BenchError(f"{where}: ngspice gave {sinks!r} for {len(point.tree.sinks)} sinks")
    for index, sink in enumerate(sinks):
        for kind in ("delay", "slew"):
            if not isinstance(sink.get(kind), float) or not math.isfinite(sink[kind]):
                raise BenchError(f"{where}: ngspice sink {index + 1} {kind} is {sink.get(kind)}")
    return values


# RUNS
def reduced_tcl(path):
    """Tcl beside a reduced SPEF, written from the SPEF as read back, that gives OpenSTA the falling edge and the
    min analysis; OpenSTA 3.1 keeps an *R_NET pi under the rising edge of max analysis alone."""
    try:
        return spef.write_tcl(path)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


def library_of(corner):
    found = [path for path in opensta.liberty_files() if path.parent.name == corner.name]
    if not found:
        raise BenchError(f"no Liberty for {corner.name} in {opensta.LIBERTY}")
    return found[0]


def designs(points):
    """The points grouped by net and driver, in their order."""
    grouped = {}
    for point in points:
        grouped.setdefault((point.tree.name, point.arc.cell), []).append(point)
    return list(grouped.values())


def run_design(points, kind, folder):
    """Rows of one net and driver from one OpenSTA run on its detailed or reduced SPEF."""
    riser = next((point for point in points if point.output_edge == "rise"), None)
    first = points[0]
    where = f"{first.tree.name} {first.arc.cell} at {first.corner.name}, {kind} SPEF"
    if riser is None:
        raise BenchError(f"{where}: no point with the driver output rising")
    if len({point.slew for point in points}) != 1:
        raise BenchError(f"{where}: the points differ in input slew")

    # files from the tree in memory, through the SPEF writer
    tree = riser.tree
    base = folder / f"{tree.name}.spef"
    try:
        spef.write(tree, base)
        verilog.write(tree, base.with_suffix(".v"))
        path = spef.write_reduced(tree, spef.reduced_path(base)) if kind == "reduced" else base
    except ValueError as error:
        raise BenchError(f"{where}: {error}") from None
    sources = reduced_tcl(path) if kind == "reduced" else None
    taken = points

    driver = f"{tree.driver.instance}/{tree.driver.pin}"
    sinks = tuple(f"{sink.instance}/{sink.pin}" for sink in tree.sinks)
    # one OpenSTA run a calculator, because dmp_ceff_two_pole set after dmp_ceff_elmore in one run gave each
    # sink the driver pin's slew
    fields = dict(liberty=library_of(riser.corner), verilog=base.with_suffix(".v"), design=tree.name, spef=path,
                  sources=sources or "", slew=f"{riser.slew / NS:.6g}", port=verilog.SOURCE,
                  driver_input=f"{tree.driver.instance}/{read_cell(tree.driver.cell).inputs[0]}", driver=driver,
                  edges=",".join(point.input_edge for point in taken), sinks=",".join(sinks))
    outputs = []
    for calculator in CALCULATORS:
        name = f"sta_nets_{riser.corner.name}_{tree.name}_{tree.driver.cell}_{kind}_{calculator}"
        try:
            outputs.append(opensta.run(opensta.render("sta_nets.tcl", calculator=calculator, **fields), name))
        except opensta.StaError as error:
            raise BenchError(f"{where} under {calculator}: {error}") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{where} under {calculator}: OpenSTA timed out") from None
    output = "\n".join(outputs)
    runs = parse(output, verilog.SOURCE, driver, sinks, {point.input_edge: point.output_edge for point in taken},
                 where)
    return taken, runs, sinks


def measure(corner, header, netlist, workers, chosen=None):
    """The sample's points at a corner, each with ngspice and OpenSTA on both SPEF kinds, and the lines left out."""
    try:
        plan = bench.planned(corner, chosen)
    except sample.SampleError as error:
        raise BenchError(str(error)) from None

    # ngspice, the very runs of zirc bench nets
    results = bench.reference_runs(plan, header, netlist, workers)
    spice = {id(point): _spice(point, result) for point, result in zip(plan.points, results)}

    rows = []
    for kind in KINDS:
        for points in designs(plan.points):
            folder = RUNS / corner.name / f"{points[0].tree.name}_{points[0].arc.cell}"
            taken, runs, sinks = run_design(points, kind, folder)
            rows += [Row(point, kind, spice[id(point)], runs, sinks) for point in taken]
    return plan, rows


# OUTPUT
def _slews(row):
    spice = row.spice
    out = [f"ngspice pin {spice['slew'] / PS:.2f}"
           + "".join(f" {sink} {value['slew'] / PS:.2f}" for sink, value in zip(row.sinks, spice["sinks"]))]
    for calculator in CALCULATORS:
        path = row.path(calculator, 0)
        pin = f"{path.pin_slew / PS:.2f} ({ratio(path.pin_slew, spice['slew']):.2f})"
        sinks = "".join(f" {sink} {row.path(calculator, index).sink_slew / PS:.2f} "
                        f"({ratio(row.path(calculator, index).sink_slew, spice['sinks'][index]['slew']):.2f})"
                        for index, sink in enumerate(row.sinks))
        out.append(f"{calculator} pin {pin}{sinks}")
    return "  slews in ps, reported: " + ", ".join(out)


def lines(rows):
    out = []
    for row in rows:
        sinks = ", ".join(f"{sink} {row.path(GATED, index).sink_delay / PS:.2f} against "
                          f"{row.spice['sinks'][index]['delay'] / PS:.2f} ps ({row.sink_ratio(index):.2f})"
                          for index, sink in enumerate(row.sinks))
        out.append(f"{row.point.key}, {row.kind} SPEF (pin {row.point.output_edge}): pin delay "
                   f"{row.pin_delay / PS:.2f} against {row.spice['delay'] / PS:.2f} ps ({row.pin_ratio:.2f}), "
                   f"sink delay {sinks}")
        out.append(_slews(row))
    return out


def worst_of(rows, kind, figure):
    """Greatest pin or sink delay ratio over the rows of one SPEF kind."""
    chosen = [row for row in rows if row.kind == kind]
    if not chosen:
        raise BenchError(f"no row on the {kind} SPEF")
    return max(row.pin_ratio if figure == "pin" else row.worst_sink[1] for row in chosen)


def misses(rows):
    """A line for each SPEF kind and figure over the bound, at its worst point."""
    out = []
    for kind in KINDS:
        chosen = [row for row in rows if row.kind == kind]
        if not chosen:
            continue
        row = max(chosen, key=lambda row: row.pin_ratio)
        if row.pin_ratio > 1.0:
            out.append(f"miss: OpenSTA pin delay on the {kind} SPEF ratio {row.pin_ratio:.2f} on {row.point.key}")
        row = max(chosen, key=lambda row: row.worst_sink[1])
        index, value = row.worst_sink
        if value > 1.0:
            out.append(f"miss: OpenSTA sink delay on the {kind} SPEF ratio {value:.2f} at {row.sinks[index]} on "
                       f"{row.point.key}")
    return out


def summary(rows):
    return ", ".join(f"{kind} pin {worst_of(rows, kind, 'pin'):.2f} sink {worst_of(rows, kind, 'sink'):.2f}"
                     for kind in KINDS)


def _print(rows, plan, prefix=""):
    for line in plan.left_out:
        print(f"# {prefix}left out: {line}")
    print("\n".join(prefix + line for line in lines(rows)))
    for line in misses(rows):
        print(prefix + line)
    print(f"# {prefix}worst {summary(rows)}")


def nets(workers, names=None, cells=None):
    """The gate of signoff's sta_nets_ratio row at the corner that signoff gives."""
    chosen = bench.choose(names, cells)
    corner, header, netlist = _signoff_environment()
    plan, rows = measure(corner, header, netlist, workers, chosen)
    print(f"# {RATIO_NOTE}")
    if chosen:
        print(f"# {bench.ran([row for row in rows if row.kind == 'detailed'])}")
    _print(rows, plan)
    worst = max(row.worst for row in rows)
    if not math.isfinite(worst):
        raise BenchError(f"{corner.name}: the worst ratio is {worst}")
    print(f"worst_ratio = {worst:.4f}")
    return 0


def report(corners, workers, names=None, cells=None):
    """Every corner outside signoff with the kit's SPICE, printed."""
    chosen = bench.choose(names, cells)
    print(f"# {RATIO_NOTE}")
    failed = False
    for corner in corners:
        plan, rows = measure(corner, corner_header(corner), str(kit.cell_spice()), workers, chosen)
        _print(rows, plan, f"{corner.name} ")
        failed |= any(row.worst > 1.0 for row in rows)
    return 1 if failed else 0
