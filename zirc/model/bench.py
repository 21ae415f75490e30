import json
import os
import sys

import numpy as np

from zirc import kit
from zirc.model import characterize, library, runs, sample
from zirc.model.arcs import arcs
from zirc.model.characterize import ArcEdge, compare, spice_points
from zirc.spice.pool import run_jobs

REPORTS = kit.ROOT / "reports" / "accuracy"


def _items(corner, cell, names=None):
    record = characterize.load(corner.name, cell)
    items = []
    for arc in arcs(cell):
        if names is not None and arc.name not in names:
            continue
        for edge, entry in record["arcs"][arc.name]["edges"].items():
            items.append(ArcEdge(corner, arc, edge, entry["stage"]))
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
    worst = 0.0
    for item, records in zip(items, spice_points(items, sample.CI_SAMPLE, workers, header, netlist, "heldout")):
        ratio = compare(item, records)
        print(f"# {item.key}: worst ratio {ratio:.3f} over {len(records)} points")
        worst = max(worst, ratio)
    print(f"worst_ratio = {worst:.4f}")
    return 0


def point(cell, corner, slew, load, workers):
    """Model against ngspice at one point of every arc-edge; a miss exits 1."""
    items = _items(corner, cell)
    jobs = [runs.tran_job(item.arc, corner, item.edge, characterize.predict(item.stage, [(slew, load)]), label="point")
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


def accuracy(corners, cells, workers):
    """Every held-out point, grid and off-grid, against ngspice."""
    names = sample.held_out_grid() + sample.held_out_mid()
    REPORTS.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in corners:
        for cell in cells:
            items = _items(corner, cell)
            for item, records in zip(items, spice_points(items, names, workers, label="accuracy")):
                worst = compare(item, records)
                delay = [r["delay_ratio"] for r in records]
                slew = [r["slew_ratio"] for r in records]
                rows.append((corner.name, item.key, len(records), np.median(delay), max(delay), np.median(slew),
                             max(slew), worst))
    lines = ["Made by `make accuracy` (zirc accuracy): the model against fresh ngspice runs at every held-out",
             "point, the 38 grid points outside the training set and the 36 geometric midpoints.",
             "A ratio is the error over the specification's bound (5% or 2 ps), so 1.0 is on the bound.",
             "No calibration uses these points, but they were read when the device law gained its threshold knee",
             "and DIBL terms (reports/devices.md), so they are not blind to that choice.", "",
             "| corner | arc/edge | points | delay median | delay worst | slew median | slew worst | worst |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {c} | {k} | {n} | {dm:.2f} | {dw:.2f} | {sm:.2f} | {sw:.2f} | {w:.2f} |"
              for c, k, n, dm, dw, sm, sw, w in rows]
    (REPORTS / "heldout.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(r[-1] > 1.0 for r in rows) else 0
