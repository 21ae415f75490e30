import json
import os
import sys

import numpy as np

from zirc import kit
from zirc.cells import switch
from zirc.flow import characterize, library, sample
from zirc.flow.characterize import ArcEdge, compare, spice_points
from zirc.flow.jobs.transient import tran_job
from zirc.liberty import interp, read
from zirc.model.arcs import EDGES, arcs
from zirc.model.calibrate import ratio
from zirc.spice.pool import run_jobs

REPORTS = kit.ROOT / "reports" / "accuracy"


class BenchError(kit.KitError):
    pass


def _items(corner, cell, names=None):
    record = characterize.load(corner.name, cell)
    if names is not None:
        unknown = sorted(set(names) - set(record["arcs"]))
        if unknown:
            raise BenchError(f"the {corner.name} Liberty manifest lists {', '.join(unknown)}, "
                             f"which the model record of {cell} does not hold")
    items = []
    for arc in arcs(cell):
        if names is not None and arc.name not in names:
            continue
        edges = record["arcs"][arc.name]["edges"]
        if sorted(edges) != sorted(EDGES):
            raise BenchError(f"the model record of {arc.name} at {corner.name} holds edges {sorted(edges)}, "
                             f"not {sorted(EDGES)}")
        for edge, entry in edges.items():
            items.append(ArcEdge(corner, arc, edge, entry["stage"]))
    if names is not None:
        unmatched = sorted(set(names) - {item.arc.name for item in items})
        if unmatched:
            raise BenchError(f"{', '.join(unmatched)} of the {corner.name} manifest is no arc of {cell}")
    return items


def _signoff_environment():
    missing = [v for v in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(v)]
    if missing:
        raise kit.KitError(f"zirc bench runs under signoff: {', '.join(missing)} not set")
    return kit.corner(os.environ["SIGNOFF_CORNER"]), f".include {os.environ['SIGNOFF_HEADER']}", \
        os.environ["SIGNOFF_NETLIST"]


def heldout(cell, workers):
    """Worst ratio of the CI sample over every arc that the corner's Liberty holds."""
    kit.check_cell(cell)
    corner, header, netlist = _signoff_environment()
    written = library.written(corner.name)["cells"].get(cell, [])
    if not written:
        print(f"{cell} has no arc in the {corner.name} Liberty, so nothing can be held out", file=sys.stderr)
        return 1
    items = _items(corner, cell, set(written))
    results = spice_points(items, sample.CI_SAMPLE, workers, header, netlist, "heldout")
    if len(results) != len(items):
        raise BenchError(f"{len(results)} results for {len(items)} arc-edges of {cell} at {corner.name}")
    worst, compared = 0.0, 0
    for item, records in zip(items, results):
        if not records:
            raise BenchError(f"{item.key} at {corner.name}: no point was compared")
        ratio = compare(item, records)
        print(f"# {item.key}: worst ratio {ratio:.3f} over {len(records)} points")
        worst = max(worst, ratio)
        compared += len(records)
    if not compared or not np.isfinite(worst):
        raise BenchError(f"{cell} at {corner.name}: {compared} points compared, worst ratio {worst}")
    print(f"worst_ratio = {worst:.4f}")
    return 0


def point(cell, corner, slew, load, workers):
    """Model against ngspice at one point of every arc-edge; a miss exits 1."""
    if not characterize.path_of(corner.name, cell).is_file():
        raise BenchError(f"no model of {cell} at {corner.name}: "
                         f"`zirc lib --corner {corner.name} --cell {cell}` builds it")
    items = _items(corner, cell)
    jobs = [tran_job(item.arc, corner, item.edge, characterize.predict(item.stage, [(slew, load)]), label="point")
            for item in items]
    records = []
    for item, result in zip(items, run_jobs(jobs, workers)):
        record = {"point": ["at", slew, load], "slew": slew, "load": load,
                  "spice_delay": result[0]["delay"], "spice_slew": result[0]["slew"]}
        ratio = compare(item, [record])
        records.append(ratio)
        print(f"{item.key} {corner.name} slew {slew * 1e12:.1f} ps load {load * 1e15:.1f} fF: "
              f"delay {record['model_delay'] * 1e12:.2f} ps against {record['spice_delay'] * 1e12:.2f} ps, "
              f"slew {record['model_slew'] * 1e12:.2f} ps against {record['spice_slew'] * 1e12:.2f} ps, "
              f"ratio {ratio:.3f}")
    if max(records) > 1.0:
        print("held-out miss")
        return 1
    print("held-out pass")
    return 0


def accuracy(corners, cells, workers, report=True):
    """Every held-out point, grid and off-grid, against ngspice, for the model and the written Liberty.

    Only a run of every corner and cell rewrites the committed report; a scoped run prints its rows.
    """
    names = sample.held_out_grid() + sample.held_out_mid()

    def table_worst(tables, edge, records):
        delay_kind, slew_kind = library.TABLE[edge]
        worst = {"grid": 0.0, "mid": 0.0}
        for record in records:
            slew_ns, load_pf = record["slew"] / library.NS, record["load"] / library.PF
            delay = interp.lookup(*tables[delay_kind], slew_ns, load_pf) * library.NS
            slew = interp.lookup(*tables[slew_kind], slew_ns, load_pf) * library.NS
            kind = record["point"][0]
            worst[kind] = max(worst[kind], ratio(delay, record["spice_delay"]), ratio(slew, record["spice_slew"]))
        return float(worst["grid"]), float(worst["mid"])

    rows = []
    for corner in corners:
        path = library.path_of(corner.name)
        held = library.written(corner.name)["cells"]
        for cell in cells:
            items = _items(corner, cell)
            conditions = {(a.pin, tuple(a.side)): a.condition for a in switch.arcs(cell)}

            # Read the tables ahead of the ngspice runs, so a broken Liberty stops the run early.
            tables = [read.timing_tables(path, cell, item.arc.pin, conditions[(item.arc.pin, item.arc.sides)])
                      if item.arc.name in held.get(cell, []) else None
                      for item in items]

            for item, lut, records in zip(items, tables, spice_points(items, names, workers, label="accuracy")):
                worst = compare(item, records)
                delay = [r["delay_ratio"] for r in records]
                slew = [r["slew_ratio"] for r in records]
                written = None if lut is None else table_worst(lut, item.edge, records)
                rows.append((corner.name, item.key, item.arc.stages, len(records), np.median(delay), max(delay),
                             np.median(slew), max(slew), worst, written))

    lines = ["Made by `make accuracy` (zirc accuracy): the model against fresh ngspice runs at every held-out",
             "point, the 38 grid points outside the training set and the 36 geometric midpoints.",
             "A ratio is the error over the specification's bound (5% or 2 ps), so 1.0 is on the bound.",
             "No calibration uses these points, but they were read when the device law gained its threshold knee",
             "and DIBL terms (reports/devices.md), so they are not blind to that choice. Six of them per arc-edge",
             "form the decision sample, which zirc lib reads to choose the written arcs, and six others the CI",
             "sample of the heldout_CELL gate (zirc/flow/sample.py).", "",
             "The two table columns come from the corner's written Liberty rather than the model. Its delay and",
             "slew tables are interpolated at the same points, bilinearly as OpenSTA does, and each column gives",
             "the worst ratio of delay or slew, first at the grid points and then at the midpoints. At the grid",
             "points the tables hold the model's own values to six digits, so the midpoint column carries the",
             "interpolation error. An arc left out of the Liberty has no tables, and its row says so.", "",
             *stage_classes(rows), "",
             "| corner | arc/edge | stages | points | delay median | delay worst | slew median | slew worst | worst "
             "| table grid worst | table mid worst |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, k, st, n, dm, dw, sm, sw, w, written in rows:
        on_grid, off_grid = ("left out of the Liberty",) * 2 if written is None else (f"{v:.2f}" for v in written)
        lines.append(f"| {c} | {k} | {st} | {n} | {dm:.2f} | {dw:.2f} | {sm:.2f} | {sw:.2f} | {w:.2f} "
                     f"| {on_grid} | {off_grid} |")
    if report:
        REPORTS.mkdir(parents=True, exist_ok=True)
        (REPORTS / "heldout.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    # arcs left out of the Liberty already stand in signoff/pending with their decision-sample figure
    return 1 if any(r[9] is not None and max(r[8], *r[9]) > 1.0 for r in rows) else 0


def stage_classes(rows):
    """Summary lines of the report's rows by the stage count of their arcs."""
    lines = ["| stages | arc-edges | in the Liberty | worst ratio median | worst ratio | arc-edges over 1.0 |",
             "|---|---|---|---|---|---|"]
    for count in sorted({r[2] for r in rows}):
        group = [r for r in rows if r[2] == count]
        worst = [r[8] for r in group]
        written = sum(r[9] is not None for r in group)
        lines.append(f"| {count} | {len(group)} | {written} | {np.median(worst):.2f} | {max(worst):.2f} "
                     f"| {sum(w > 1.0 for w in worst)} |")
    return lines
