import argparse
import os
import re
import sys
import time
from pathlib import Path

from rich.console import Console
from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
from rich.table import Table

from zirc import kit

console = Console(stderr=True, width=None if sys.stderr.isatty() else 180)


class Bar:
    """Progress of ngspice points, one bar a phase."""

    def __init__(self):
        self.progress = Progress(TextColumn("{task.description:<28}"), BarColumn(), MofNCompleteColumn(),
                                 TimeElapsedColumn(), console=console)
        self.task = None
        self.text = ""
        self.mark = time.time()

    def __enter__(self):
        self.progress.start()
        return self

    def __exit__(self, *exc):
        self.progress.stop()

    def phase(self, text):
        self.text = text
        return self

    def start(self, total):
        self.task = self.progress.add_task(self.text, total=total)

    def advance(self, count):
        self.progress.advance(self.task, count)

    def stop(self):
        self.progress.update(self.task, completed=self.progress.tasks[self.task].total)

    def lap(self, text):
        now = time.time()
        self.progress.console.print(f"{text}: {now - self.mark:.0f} s")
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
    from zirc.devices.fit import fit_all
    with console.status("device sweeps and alpha-power fits"):
        fits = fit_all(_corners(args.corner), args.jobs)
    table = Table("corner", "nMOS held-out %", "pMOS held-out %", "result", title="device fits")
    for corner, pair in fits.items():
        n, p = pair["nmos"], pair["pmos"]
        table.add_row(corner, f"{100 * n.heldout_error:.2f}", f"{100 * p.heldout_error:.2f}",
                      "miss" if n.miss or p.miss else "pass")
    console.print(table)
    return 0


def cmd_lib(args):
    from zirc.devices import fit as device_fit
    from zirc.model import library
    from zirc.model import characterize as models
    from zirc.model.characterize import characterize
    from zirc.model.exclusions import decide, write_misses

    corners, cells = _corners(args.corner), _cells(args.cell)
    start = time.time()

    # what this run will not write, said before it starts
    for cell in cells:
        if cell not in ACTIVE_CELLS:
            console.print(f"{cell} is not in the library yet: its model is saved in build/model, no Liberty holds it")
    blocked = {}
    if any(cell in ACTIVE_CELLS for cell in cells):
        for corner in corners:
            lacking = [c for c in ACTIVE_CELLS if c not in cells and not models.path_of(corner.name, c).is_file()]
            if lacking:
                blocked[corner.name] = lacking
                console.print(f"{corner.name}: no Liberty is written, because {', '.join(lacking)} has no model "
                              "there and this run does not characterise it")
    else:
        console.print("this run writes no Liberty")

    stale = [c for c in corners if not device_fit.path_of(c.name).is_file()] if not args.refit else corners
    if stale:
        with console.status(f"device fits at {len(stale)} corners"):
            device_fit.fit_all(stale, args.jobs)
        console.print(f"device fits: {time.time() - start:.0f} s")
    with Bar() as bar:
        items, misses = characterize(corners, cells, args.jobs, progress=bar)
    excluded = decide(items)
    table = Table("corner", "arc", "stages", "edge", "drive", "C_P fF", "sc", "training", "decision", "in Liberty",
                  title="driver model")
    for item in items:
        cal = item.calibration
        written = item.arc.cell in ACTIVE_CELLS and item.arc.name not in excluded.get(item.corner.name, ())
        table.add_row(item.corner.name, item.arc.name, str(item.arc.stages), item.edge, f"{cal['drive']:.3f}", f"{cal['c_p'] * 1e15:.2f}",
                      f"{cal['sc']:.3f}", f"{cal['training_worst_ratio']:.2f}", f"{cal['decision_worst_ratio']:.2f}",
                      "yes" if written else "no")
    console.print(table)

    # a corner stopped by its device fit keeps nothing from an earlier run
    for name in misses:
        library.remove(name)
        models.remove(name)
    for name in blocked:
        library.remove(name)
    writable = [c for c in corners if c.name not in misses and c.name not in blocked]
    if writable and any(cell in ACTIVE_CELLS for cell in cells):
        tables_start = time.time()
        with console.status("Liberty"):
            paths = library.write(writable, ACTIVE_CELLS, args.jobs)
        console.print(f"Liberty tables: {time.time() - tables_start:.0f} s")
        for name, path in paths.items():
            console.print(f"{name}: {path.relative_to(kit.ROOT) if path else 'no arc passed, no Liberty'}")

    records = [models.load(c.name, cell) for c in kit.corners() for cell in ACTIVE_CELLS
               if models.path_of(c.name, cell).is_file()]
    write_misses(records, misses)
    for corner, text in misses.items():
        console.print(f"[red]{corner}: {text}")
    console.print(f"zirc lib: {len(corners)} corners, {len(cells)} cells in {time.time() - start:.0f} s")
    return 0


def cmd_playback(args):
    from zirc.devices import fit as device_fit
    try:
        with console.status(f"playback at {device_fit.PLAYBACK_CORNER}"):
            path = device_fit.run_playback(args.jobs)
    except device_fit.DeviceError as error:
        console.print(f"[red]zirc: {error}")
        return 1
    console.print(f"playback: {path.relative_to(kit.ROOT)}")
    return 0


def cmd_bench(args):
    from zirc.model.bench import heldout
    return heldout(args.cell, args.jobs)


def cmd_point(args):
    from zirc.model.bench import point
    return point(args.cell, kit.corner(args.corner), args.slew * 1e-9, args.load * 1e-12, args.jobs)


LEFT_OUT = re.compile(r"^(arc:\S+|zirc:liberty:[^/\s]+(/[^/\s]+)?/present)$")


def cmd_misses(args):
    import json
    from datetime import date
    from zirc.model.exclusions import MISSES, pending_keys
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
    from zirc.model import library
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
    from zirc.model.bench import accuracy
    return accuracy(_corners(args.corner), _cells(args.cell), args.jobs)


def cmd_nets(args):
    from pathlib import Path
    from zirc.nets import generate, pi, spef, verilog, wires

    out = Path(args.out) if args.out else kit.ROOT / "tests" / "cases" / "nets"
    try:
        trees = generate.families()
    except (generate.NetError, wires.WireError) as error:
        console.print(f"[red]zirc: {error}")
        return 2

    # a net that the generator no longer makes must not linger
    for family in generate.FAMILIES:
        folder = out / family
        for stale in [*folder.glob("*.spef"), *folder.glob("*.v")]:
            stale.unlink()
        folder.mkdir(parents=True, exist_ok=True)
    for tree in trees:
        folder = out / tree.family
        spef.write(tree, folder / f"{tree.name}.spef")
        verilog.write(tree, folder / f"{tree.name}.v")
    reduced, kept = pi.reduce(trees)
    for tree, _ in reduced:
        spef.write_reduced(tree, spef.reduced_path(out / tree.family / f"{tree.name}.spef"))
    for tree, reason in kept:
        console.print(f"{tree.family}/{tree.name} kept detailed: {reason}")
    (out / "README.md").write_text(generate.readme(trees))

    counts = ", ".join(f"{sum(t.family == f for t in trees)} {f}" for f in generate.FAMILIES)
    console.print(f"zirc nets: {counts} in {out}, {len(reduced)} reduced and {len(kept)} kept detailed")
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
    misplaced = opensta.misplaced(edges["rise"], written.pi) if edges.get("rise") else ["all"]
    print(f"pi misplaced: {', '.join(misplaced)}" if misplaced else "pi read back")
    return 1 if misplaced else 0


def cmd_sta_hand_cases(args):
    from zirc.nets import hand
    for path in hand.write():
        console.print(f"{path.relative_to(kit.ROOT)} and its .v")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zirc", description="SG13G2 driver models, Liberty and nets")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ZIRC_JOBS", 0)) or os.cpu_count())
    sub = parser.add_subparsers(dest="command", required=True)

    devices = sub.add_parser("devices", help="DC sweeps and alpha-power fits")
    devices.add_argument("--corner", action="append")
    devices.set_defaults(run=cmd_devices)

    lib = sub.add_parser("lib", help="characterise and write Liberty")
    lib.add_argument("--corner", action="append")
    lib.add_argument("--cell", action="append")
    lib.add_argument("--refit", action="store_true", help="redo the device fits")
    lib.set_defaults(run=cmd_lib)

    bench = sub.add_parser("bench", help="benches that signoff runs")
    bench_sub = bench.add_subparsers(dest="bench", required=True)
    held = bench_sub.add_parser("heldout", help="model against ngspice on the CI sample")
    held.add_argument("cell")
    held.set_defaults(run=cmd_bench)

    playback = sub.add_parser("playback", help="fitted devices as B-sources against the PSP inverter")
    playback.set_defaults(run=cmd_playback)

    point = sub.add_parser("point", help="model against ngspice at one point of every arc-edge")
    point.add_argument("cell")
    point.add_argument("--corner", required=True)
    point.add_argument("--slew", type=float, required=True, help="20-80%% input slew, ns")
    point.add_argument("--load", type=float, required=True, help="pF")
    point.set_defaults(run=cmd_point)

    misses = sub.add_parser("misses", help="arcs and corners left out, each needing its pending row")
    misses.add_argument("--rows", action="store_true", help="print a pending row for each one not listed")
    misses.set_defaults(run=cmd_misses)

    accuracy = sub.add_parser("accuracy", help="every held-out point")
    accuracy.add_argument("--corner", action="append")
    accuracy.add_argument("--cell", action="append")
    accuracy.set_defaults(run=cmd_accuracy)

    nets = sub.add_parser("nets", help="generated RC nets as SPEF and Verilog in tests/cases/nets")
    nets.add_argument("--out", help="folder to write in place of tests/cases/nets")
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
    pi_read = sta_sub.add_parser("pi", help="the pi of a reduced SPEF as written and as report_dcalc uses it")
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


if __name__ == "__main__":
    sys.exit(main())
