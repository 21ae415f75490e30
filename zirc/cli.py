import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from rich.console import Console
from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
from rich.table import Table

from zirc import kit
from zirc.spice.cache import DEFAULT

CACHE = DEFAULT.relative_to(kit.ROOT)

# a log keeps each message on one line
console = Console(stderr=True, width=None if sys.stderr.isatty() else 180, soft_wrap=not sys.stderr.isatty())


class Bar:
    """Progress of ngspice points, one bar a phase.

    Where stderr is no terminal (a log of make), each phase gives one plain line when it ends instead,
    because rich holds its bars back until the very end there.
    """

    def __init__(self):
        self.live = console.is_terminal
        self.progress = Progress(TextColumn("{task.description:<28}"), BarColumn(), MofNCompleteColumn(),
                                 TimeElapsedColumn(), console=console) if self.live else None
        self.task = None
        self.text = ""
        self.total = 0
        self.started = self.mark = time.time()

    def __enter__(self):
        if self.live:
            self.progress.start()
        return self

    def __exit__(self, *exc):
        if self.live:
            self.progress.stop()

    def phase(self, text):
        self.text = text
        return self

    def start(self, total):
        self.total, self.started = total, time.time()
        if self.live:
            self.task = self.progress.add_task(self.text, total=total)

    def advance(self, count):
        if self.live:
            self.progress.advance(self.task, count)

    def stop(self):
        if self.live:
            self.progress.update(self.task, completed=self.progress.tasks[self.task].total)
        else:
            console.print(f"{self.text}: {self.total} runs in {time.time() - self.started:.0f} s")

    def lap(self, text):
        now = time.time()
        console.print(f"{text}: {now - self.mark:.0f} s")
        self.mark = now


def _corners(names):
    return [kit.corner(n) for n in names] if names else kit.corners()


def _cells(names):
    return [kit.check_cell(n) for n in names] if names else list(CHARACTERISED_CELLS)


# cells in the Liberty; the rest stand in signoff/pending
ACTIVE_CELLS = ("sg13g2_inv_2", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_buf_8",
                "sg13g2_mux2_1")

# characterised by make lib; a cell here and not above is kept out of the Liberty
CHARACTERISED_CELLS = ACTIVE_CELLS


def cmd_devices(args):
    from zirc.devices.fit import every_corner, fit_all
    corners = _corners(args.corner)
    with console.status("device sweeps and alpha-power fits"):
        fits = fit_all(corners, args.jobs)
    if not every_corner(corners):
        console.print("reports/devices.md is left as it is, because it is written only from fits of every corner")
    table = Table("corner", "nMOS held-out %", "pMOS held-out %", "result", title="device fits")
    for corner, pair in fits.items():
        n, p = pair["nmos"], pair["pmos"]
        table.add_row(corner, f"{100 * n.heldout_error:.2f}", f"{100 * p.heldout_error:.2f}",
                      "miss" if n.miss or p.miss else "pass")
    console.print(table)
    return 0


def cmd_lib(args):
    from zirc.devices import fit as device_fit
    from zirc.flow import exclusions, library
    from zirc.flow import characterize as models
    from zirc.flow.characterize import characterize
    from zirc.flow.exclusions import decide, write_misses

    corners, cells = _corners(args.corner), _cells(args.cell)
    library_cells = [cell for cell in ACTIVE_CELLS if cell in cells]
    start = time.time()
    wrote = []

    # what this run will not write, said before it starts
    for cell in cells:
        if cell not in ACTIVE_CELLS:
            console.print(f"{cell} is not in the library yet: its model is saved in build/model, no Liberty holds it")
    scoped = {}
    if library_cells:
        for corner in corners:
            lacking = [c for c in ACTIVE_CELLS if c not in cells and not models.path_of(corner.name, c).is_file()]
            if lacking:
                scoped[corner.name] = lacking
                console.print(f"{corner.name}: the full Liberty is left as it is, because {', '.join(lacking)} "
                              f"{'has' if len(lacking) == 1 else 'have'} no model there and this run does not "
                              f"characterise {'it' if len(lacking) == 1 else 'them'}. A scoped Liberty holds "
                              f"{', '.join(library_cells)} instead")
    else:
        console.print("this run writes no Liberty")

    stale = [c for c in corners if not device_fit.path_of(c.name).is_file()] if not args.refit else corners
    if stale:
        with console.status(f"device fits at {len(stale)} corners"):
            device_fit.fit_all(stale, args.jobs)
        console.print(f"device fits: {time.time() - start:.0f} s")
        wrote += [device_fit.path_of(c.name) for c in stale]
        if device_fit.every_corner(stale):
            wrote.append(device_fit.report.REPORT)
    with Bar() as bar:
        items, misses = characterize(corners, cells, args.jobs, progress=bar)
    excluded = decide(items)

    # a corner stopped by its device fit keeps nothing from an earlier run
    for name in misses:
        library.remove(name)
        models.remove(name)
    live = [c for c in corners if c.name not in misses]
    wrote += [models.path_of(c.name, cell) for c in live for cell in cells]

    full = [c for c in live if c.name not in scoped]
    partial = [c for c in live if c.name in scoped]
    paths = {}
    if library_cells and live:
        tables_start = time.time()
        with console.status("Liberty"):
            if full:
                paths |= library.write(full, ACTIVE_CELLS, args.jobs)
            if partial:
                paths |= library.write(partial, library_cells, args.jobs, scoped=True)
        console.print(f"Liberty tables: {time.time() - tables_start:.0f} s")
        for corner in live:
            path = paths.get(corner.name)
            if path is None:
                console.print(f"{corner.name}: no arc passed, no Liberty")
            else:
                wrote.append(path)
            if corner in full:
                wrote.append(library.manifest_of(corner.name))
                if path and corner.name == library.COMMITTED_CORNER:
                    wrote.append(library.COMMITTED / path.name)

    table = Table("corner", "arc", "stages", "edge", "drive", "C_P fF", "sc", "training", "decision", "Liberty",
                  title="driver model")
    for item in items:
        cal = item.calibration
        name = item.corner.name
        written = (paths.get(name) is not None and item.arc.cell in library_cells
                   and item.arc.name not in excluded.get(name, ()))
        table.add_row(name, item.arc.name, str(item.arc.stages), item.edge, f"{cal['drive']:.3f}", f"{cal['c_p'] * 1e15:.2f}",
                      f"{cal['sc']:.3f}", f"{cal['training_worst_ratio']:.2f}", f"{cal['decision_worst_ratio']:.2f}",
                      ("scoped" if name in scoped else "full") if written else "no")
    console.print(table)

    records = [models.load(c.name, cell) for c in kit.corners() for cell in ACTIVE_CELLS
               if models.path_of(c.name, cell).is_file()]
    write_misses(records, misses)
    wrote.append(exclusions.MISSES)
    for path in wrote:
        console.print(f"wrote {_shown(path)}")
    for corner, text in misses.items():
        console.print(f"[red]{corner}: {text}")
    console.print(f"zirc lib: {len(corners)} corners, {len(cells)} cells in {time.time() - start:.0f} s")
    return 0


def _shown(path):
    return path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path


def cmd_playback(args):
    from zirc.devices import fit as device_fit
    try:
        with console.status(f"playback at {device_fit.PLAYBACK_CORNER}"):
            path = device_fit.run_playback(args.jobs)
    except device_fit.DeviceError as error:
        console.print(f"[red]zirc: {error}")
        return 1
    if path is None:
        console.print(f"playback: {device_fit.report.REPORT.relative_to(kit.ROOT)} is left as it is, because "
                      "it is written only from fits of every corner")
    else:
        console.print(f"playback: {path.relative_to(kit.ROOT)}")
    return 0


def cmd_bench(args):
    from zirc.flow.bench import heldout
    return heldout(args.cell, args.jobs)


def cmd_bench_nets(args):
    from zirc.dcalc import bench as nets_bench
    if args.report:
        return nets_bench.report(_corners(args.corner), args.jobs, args.net, args.driver)
    if args.corner:
        raise kit.KitError("--corner goes with --report, because under signoff the corner is SIGNOFF_CORNER")
    return nets_bench.nets(args.jobs, args.net, args.driver)


def cmd_bench_sta_nets(args):
    from zirc.dcalc import sta_bench
    if args.report:
        return sta_bench.report(_corners(args.corner), args.jobs, args.net, args.driver)
    if args.corner:
        raise kit.KitError("--corner goes with --report, because under signoff the corner is SIGNOFF_CORNER")
    return sta_bench.nets(args.jobs, args.net, args.driver)


def cmd_point(args):
    from zirc.flow.bench import point
    if args.cell not in CHARACTERISED_CELLS:
        raise kit.KitError(f"{args.cell} is not characterised. The known cells, which make lib characterises, are "
                           f"{', '.join(CHARACTERISED_CELLS)}")
    return point(args.cell, kit.corner(args.corner), args.slew * 1e-9, args.load * 1e-12, args.jobs)


# POINT ARGUMENTS
def _number(text, unit):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number of {unit}") from None


def slew_ns(text):
    value = _number(text, "ns")
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} ns is no slew, which must be positive and finite")
    return value


def load_pf(text):
    value = _number(text, "pF")
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} pF is no load, which must be zero or positive and finite")
    return value


def calculator_name(text):
    from zirc.dcalc.calculators import NAMES
    if text not in NAMES:
        raise argparse.ArgumentTypeError(f"'{text}' is no calculator, which is one of {', '.join(NAMES)}")
    return text


def cmd_dcalc(args):
    from zirc.dcalc import bench, calculators, sample, sinks
    from zirc.flow import characterize as models
    from zirc.nets import spef
    if args.driver not in CHARACTERISED_CELLS:
        raise kit.KitError(f"{args.driver} is not characterised. The known cells, which make lib characterises, are "
                           f"{', '.join(CHARACTERISED_CELLS)}")
    corner = kit.corner(args.corner)
    edges = [args.edge] if args.edge else list(calculators.EDGES)
    try:
        trees = spef.read(args.spef)
        record = models.load(corner.name, args.driver)
        arc = calculators.arc_of(record, args.arc)
        rows = []
        for tree in trees:
            records = sample.sink_records(tree, corner) if args.sinks == "charged" else None
            for edge in edges:
                slew, timed = args.slew * 1e-9, []
                if records is None:
                    timing, taken = calculators.pin(args.calculator, tree, record, slew, edge, arc), None
                    if args.calculator == "ladder":
                        timed = sinks.at_sinks(tree, record, slew, edge, arc)
                else:
                    timing, settled, count = bench.charged_pin(args.calculator, tree, record, records, corner, slew,
                                                               edge, arc)
                    taken = f"sinks charged at {settled * 1e12:.2f} ps after {count} passes"
                    if args.calculator == "ladder":
                        pin_edge = calculators.output_edge(record["arcs"][arc], edge)
                        charged, charge = sample.charged_tree(tree, records, corner, pin_edge, settled)
                        whole = sample.with_pins(tree, corner, pin_edge)[0]
                        timed = sinks.at_own_slews(charged, record, slew, edge, arc, charge, whole, records, corner,
                                                   settled)
                rows.append((tree, edge, timing, taken, timed))
    except (ValueError, OSError) as error:
        console.print(f"[red]zirc: {error}")
        return 2

    for tree, edge, timing, taken, timed in rows:
        pin_edge = calculators.output_edge(record["arcs"][arc], edge)
        text = f"{tree.name} {arc} input {edge} (pin {pin_edge}) {timing.calculator}: "
        if timing.converged:
            text += f"delay {timing.delay * 1e12:.2f} ps, slew {timing.slew * 1e12:.2f} ps"
        else:
            text += "not converged"
        if timing.ceff is not None:
            text += (f", Ceff {timing.ceff * 1e15:.2f} fF, slew Ceff {timing.ceff_slew * 1e15:.2f} fF "
                     f"in {timing.iterations} iterations")
        if taken:
            text += f", {taken}"
        if timing.note:
            text += f" ({timing.note})"
        print(text)
        for sink in timed:
            line = (f"  sink {sink.instance}/{sink.pin}: delay {sink.delay * 1e12:.2f} ps, slew {sink.slew * 1e12:.2f} "
                    f"ps, D2M delay {sink.d2m * 1e12:.2f} ps, PERI slew {sink.peri * 1e12:.2f} ps")
            print(line + (f" ({sink.note})" if sink.note else ""))
    return 0 if all(timing.converged for _, _, timing, _, _ in rows) else 1


LEFT_OUT = re.compile(r"^(arc:\S+|zirc:liberty:[^/\s]+(/[^/\s]+)?/present)$")


def cmd_misses(args):
    import json
    from datetime import date
    from zirc.flow.exclusions import MISSES, pending_keys
    if not MISSES.is_file():
        console.print(f"[red]zirc: {MISSES} is missing (run `make lib`)")
        return 2
    rows = json.loads(MISSES.read_text())
    known = pending_keys()
    for row in rows:
        row["listed"] = row["key"] in known
    for row in rows:
        console.print(f"{row['key']}: {row.get('worst_ratio', row.get('reason'))} "
                      f"{'listed' if row['listed'] else '[red]not in signoff/pending'}")
    unlisted = [row for row in rows if not row["listed"]]
    console.print(f"{len(rows)} left out, {len(unlisted)} not listed in signoff/pending")
    # a row of a part that is written again must go
    stale = sorted(key for key in known if LEFT_OUT.match(key) and key not in {row["key"] for row in rows})
    for key in stale:
        console.print(f"[red]{key} is in signoff/pending, but the last zirc lib left it in the Liberty")
    mismatched = heldout_corner_mismatches()
    for text in mismatched:
        console.print(f"[red]{text}")
    if args.rows:
        for row in unlisted:
            figure = (f"worst ratio at its training and decision points {row['worst_ratio']:.2f}" if "worst_ratio" in row
                      else row["reason"])
            print(f"{row['key']:<48} left out of the Liberty: {figure} (zirc lib, {date.today()})")
    return 1 if unlisted or stale or mismatched else 0


def heldout_corner_mismatches(config=None):
    """Held-out rows whose corners are not exactly those where the cell is in the Liberty.

    A row names fewer corners only where its cell has no arc left, so that no
    written arc goes unjudged and no row runs on a cell that the corner lacks.
    """
    import tomllib
    from zirc.flow import library
    config = tomllib.loads((config or kit.ROOT / "signoff" / "zirc.toml").read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    names = [corner.name for corner in kit.corners()]
    out = []
    for spec in config.get("spec", []):
        bench = benches.get(spec["figure"].split(".")[0], {})
        if not spec["name"].startswith("heldout_") or "cell" not in bench:
            continue
        holding = [name for name in names if library.written(name)["cells"].get(bench["cell"])]
        judged = spec.get("corners", names)
        if sorted(judged) != sorted(holding):
            out.append(f"{spec['name']} judges {sorted(judged)}, but {bench['cell']} is in the Liberty at "
                       f"{sorted(holding)}")
    return out


def cmd_accuracy(args):
    from zirc.flow.bench import accuracy
    scoped = bool(args.corner or args.cell)
    if scoped:
        console.print("reports/accuracy/heldout.md is left as it is, because only a run of every corner and cell "
                      "writes it")
    return accuracy(_corners(args.corner), _cells(args.cell), args.jobs, report=not scoped)


def cmd_nets(args):
    from pathlib import Path
    from zirc.nets import generate, wires

    cases = Path(args.out) if args.out else generate.CASES
    built = Path(args.built) if args.built else generate.BUILT
    corners = [corner.name for corner in kit.corners()]
    try:
        trees = generate.families()
        kept = generate.write_all(trees, corners, cases, built)
    except (generate.NetError, wires.WireError) as error:
        console.print(f"[red]zirc: {error}")
        return 2
    for tree, reason in kept:
        console.print(f"{tree.family}/{tree.name} kept detailed: {reason}")

    counts = ", ".join(f"{sum(t.family == f for t in trees)} {f}" for f in generate.FAMILIES)
    console.print(f"zirc nets: {counts} in {cases}, {len(trees) - len(kept)} reduced and {len(kept)} kept detailed, "
                  f"reduced SPEF of {generate.PIN_CORNER} beside them and of {len(corners) - 1} more corners in {built}")
    return 0


def cmd_sta_read(args):
    from zirc.sta import opensta
    paths = [p for path in args.path for p in (sorted(path.rglob("*.spef")) if path.is_dir() else [path])]
    if not paths:
        console.print(f"[red]zirc: no SPEF in {', '.join(map(str, args.path))}")
        return 1
    failed = 0
    for path in paths:
        try:
            opensta.read_nets(path)
            console.print(f"{path}: read at {len(opensta.liberty_files())} corners")
        except (opensta.StaError, ValueError) as error:
            console.print(f"[red]{error}")
            failed += 1
    return 1 if failed else 0


def cmd_sta_hand_check(args):
    from zirc.sta import opensta
    try:
        check = opensta.hand_check(args.spef, args.ohm, args.ff * 1e-15, args.corner)
    except (opensta.StaError, ValueError) as error:
        console.print(f"[red]zirc: {error}")
        return 1
    resistance_error, capacitance_error = check.errors
    print(f"{args.spef}: OpenSTA reads {check.resistance:.4g} ohm ({100 * resistance_error:+.2f}% of {args.ohm:g}) "
          f"and {check.capacitance * 1e15:.3f} fF ({100 * capacitance_error:+.2f}% of {args.ff:g})")
    print("hand check pass" if check.passed else "hand check miss")
    return 0 if check.passed else 1


def cmd_sta_pi(args):
    from zirc.nets import spef
    from zirc.sta import opensta
    try:
        [written] = spef.read_reduced(args.spef)
        edges = opensta.dcalc_pi(args.spef, args.corner)
    except (opensta.StaError, ValueError) as error:
        console.print(f"[red]zirc: {error}")
        return 1
    rows = [("written", written.pi)] + [(f"OpenSTA {edge}", model) for edge, model in sorted(edges.items())]
    for label, model in rows:
        text = f"C_near {model.c_near * 1e15:.4f} fF, R_pi {model.r_pi:.3f} ohm, C_far {model.c_far * 1e15:.4f} fF" \
            if model else "no pi"
        print(f"{label:14} {text}")
    misplaced = [f"{edge} {name}" for edge in ("rise", "fall")
                 for name in (opensta.misplaced(edges[edge], written.pi) if edges.get(edge) else ["all"])]
    print(f"pi misplaced: {', '.join(misplaced)}" if misplaced else "pi read back")
    return 1 if misplaced else 0


def cmd_sta_hand_cases(args):
    from zirc.nets import hand
    for path in hand.write():
        console.print(f"{path.relative_to(kit.ROOT)} and its .v")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line like every other refusal of zirc, and --help gives the usage
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    corner_names = ", ".join(corner.name for corner in kit.corners())
    corner_help = f"repeat for more, default every corner: {corner_names}"
    cell_help = f"repeat for more, default every cell: {', '.join(CHARACTERISED_CELLS)}"
    parser = Parser(prog="zirc", description="SG13G2 driver models, Liberty and nets")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ZIRC_JOBS", 0)) or os.cpu_count())
    sub = parser.add_subparsers(dest="command", required=True)

    devices = sub.add_parser("devices", help="DC sweeps and alpha-power fits")
    devices.add_argument("--corner", action="append", help=corner_help)
    devices.set_defaults(run=cmd_devices)

    lib = sub.add_parser("lib", help="characterise and write Liberty")
    lib.add_argument("--corner", action="append", help=corner_help)
    lib.add_argument("--cell", action="append", help=cell_help)
    lib.add_argument("--refit", action="store_true", help="redo the device fits")
    lib.set_defaults(run=cmd_lib)

    bench = sub.add_parser("bench", help="benches that signoff runs")
    bench_sub = bench.add_subparsers(dest="bench", required=True)
    held = bench_sub.add_parser("heldout", help="model against ngspice on the CI sample")
    held.add_argument("cell", help=f"one of {', '.join(CHARACTERISED_CELLS)}")
    held.set_defaults(run=cmd_bench)
    nets_bench = bench_sub.add_parser("nets", help="driver pin delay and slew on the CI sample of nets against ngspice")
    nets_bench.add_argument("--report", action="store_true",
                            help="run outside signoff with the kit's SPICE and write reports/nets.md")
    nets_bench.add_argument("--corner", action="append", help=f"with --report, {corner_help}")
    nets_bench.add_argument("--net", action="append",
                            help="run only this net of the CI sample and leave the report as it is, repeat for more")
    nets_bench.add_argument("--driver", action="append",
                            help="run only this driver of the CI sample and leave the report as it is, repeat for more")
    nets_bench.set_defaults(run=cmd_bench_nets)
    sta_nets = bench_sub.add_parser("sta-nets", help="OpenSTA's driver pin and sink delay on the CI sample of nets "
                                                     "against ngspice, with the detailed and the reduced SPEF")
    sta_nets.add_argument("--report", action="store_true", help="run outside signoff with the kit's SPICE")
    sta_nets.add_argument("--corner", action="append", help=f"with --report, {corner_help}")
    sta_nets.add_argument("--net", action="append", help="run only this net of the CI sample, repeat for more")
    sta_nets.add_argument("--driver", action="append", help="run only this driver of the CI sample, repeat for more")
    sta_nets.set_defaults(run=cmd_bench_sta_nets)

    playback = sub.add_parser("playback", help="fitted devices as B-sources against the PSP inverter")
    playback.set_defaults(run=cmd_playback)

    point = sub.add_parser("point", help="model against ngspice at one point of every arc-edge")
    point.add_argument("cell", help=f"one of {', '.join(CHARACTERISED_CELLS)}")
    point.add_argument("--corner", required=True, help=f"one of {corner_names}")
    point.add_argument("--slew", type=slew_ns, required=True, help="20-80%% input slew, ns")
    point.add_argument("--load", type=load_pf, required=True, help="pF")
    point.set_defaults(run=cmd_point)

    dcalc = sub.add_parser("dcalc", help="driver pin delay and slew of a detailed SPEF net under a calculator")
    dcalc.add_argument("spef", type=Path, help="detailed SPEF; its sink pins keep their *L capacitances")
    dcalc.add_argument("--driver", required=True, help=f"driving cell, one of {', '.join(CHARACTERISED_CELLS)}")
    dcalc.add_argument("--corner", required=True, help=f"one of {corner_names}")
    dcalc.add_argument("--slew", type=slew_ns, required=True, help="20-80%% input slew, ns")
    dcalc.add_argument("--calculator", type=calculator_name, required=True, help="lumped, ceff, pi or ladder")
    dcalc.add_argument("--edge", choices=("rise", "fall"), help="input edge, default both")
    dcalc.add_argument("--arc", help="the driver's arc, needed where it has more than one")
    dcalc.add_argument("--sinks", choices=("spef", "charged"), default="spef",
                       help="sink pins at their *L capacitances (spef), or with each sink cell's charge through its "
                            "input swing on the far node (charged, ladder and pi only), as zirc bench nets takes them")
    dcalc.set_defaults(run=cmd_dcalc)

    misses = sub.add_parser("misses", help="arcs and corners left out, each needing its pending row")
    misses.add_argument("--rows", action="store_true", help="print a pending row for each one not listed")
    misses.set_defaults(run=cmd_misses)

    accuracy = sub.add_parser("accuracy", help="every held-out point")
    accuracy.add_argument("--corner", action="append", help=corner_help)
    accuracy.add_argument("--cell", action="append", help=cell_help)
    accuracy.set_defaults(run=cmd_accuracy)

    nets = sub.add_parser("nets", help="generated RC nets as SPEF and Verilog in tests/cases/nets, and the reduced "
                                       "SPEF of the other corners in build/nets")
    nets.add_argument("--out", help="folder to write in place of tests/cases/nets")
    nets.add_argument("--built", help="folder for the other corners in place of build/nets")
    nets.set_defaults(run=cmd_nets)

    sta = sub.add_parser("sta", help="OpenSTA on the written views")
    sta_sub = sta.add_subparsers(dest="sta", required=True)
    read = sta_sub.add_parser("read", help="read each SPEF with its Verilog and every Liberty, failing on a warning")
    read.add_argument("path", nargs="+", type=Path, help="SPEF files or folders of them")
    read.set_defaults(run=cmd_sta_read)
    hand_check = sta_sub.add_parser("hand-check", help="R and C of a uniform line as OpenSTA reads them")
    hand_check.add_argument("spef", type=Path)
    hand_check.add_argument("--ohm", type=float, required=True, help="hand value of the resistance")
    hand_check.add_argument("--ff", type=float, required=True, help="hand value of the wire capacitance")
    hand_check.add_argument("--corner", default="typ_1p20V_25C")
    hand_check.set_defaults(run=cmd_sta_hand_check)
    pi_read = sta_sub.add_parser("pi", help="the pi of a reduced SPEF as written and as report_dcalc uses it on "
                                            "both edges, with its Tcl")
    pi_read.add_argument("spef", type=Path)
    pi_read.add_argument("--corner", default="typ_1p20V_25C")
    pi_read.set_defaults(run=cmd_sta_pi)
    hand_cases = sta_sub.add_parser("hand-cases", help="write the hand-built nets into tests/cases/nets_hand")
    hand_cases.set_defaults(run=cmd_sta_hand_cases)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kit.KitError, FileNotFoundError) as error:
        console.print(f"[red]zirc: {error}")
        return 2
    except KeyboardInterrupt:
        console.print(f"zirc: interrupted, every finished ngspice run is kept in {CACHE} for the next run")
        return 130


if __name__ == "__main__":
    sys.exit(main())
