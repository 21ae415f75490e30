import argparse
import copy
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sg13g2_inv_2", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_buf_8", "sg13g2_mux2_1")
NS, PF = 1e-9, 1e-12
SINGLE_REPEATS = 5
COLUMNS = ("batch_ms", "first_ms", "single_ms", "calibration_s", "tables_s", "compare_s", "total_s")


def cpu(function, *args):
    start = time.process_time()
    result = function(*args)
    return time.process_time() - start, result


def measure(corner_name, model_dir):
    """CPU seconds of the model work of every arc-edge, with the zirc found on the import path."""
    from zirc import kit
    from zirc.flow import characterize, library, sample
    from zirc.flow.characterize import ArcEdge, compare
    from zirc.model import inverter
    from zirc.model.inverter import evaluate

    characterize.MODEL_DIR = Path(model_dir)
    try:
        from zirc.model.integration import check
    except ImportError:
        check = None

    def forget():
        if hasattr(inverter, "_offsets"):
            inverter._offsets.cache_clear()

    def row(cell, arc_name, edge, data):
        stage = data["stage"]
        slews, loads = characterize.grid(cell)
        mesh_slew, mesh_load = (m.ravel() for m in np.meshgrid(slews, loads, indexing="ij"))
        # a first call on a stage pays for its static solves, which later calls may find cached
        forget()
        batch, _ = cpu(evaluate, stage, mesh_slew / 0.6, mesh_load)
        forget()
        first, _ = cpu(evaluate, stage, mesh_slew[24:25] / 0.6, mesh_load[24:25])
        single = sum(cpu(evaluate, stage, mesh_slew[24:25] / 0.6, mesh_load[24:25])[0]
                     for _ in range(SINGLE_REPEATS))

        item = ArcEdge(kit.corner(corner_name), None, edge, copy.deepcopy(stage))
        training = copy.deepcopy(data["checks"]["training"])
        decision = copy.deepcopy(data["checks"]["decision"])
        forget()
        calibration, (item.stage, result) = cpu(characterize._calibrate, (item.stage, training))
        tables, _ = cpu(library.edge_tables, [item.stage], list(slews / NS), list(loads / PF))
        comparison, _ = cpu(lambda: (compare(item, training), compare(item, decision)))
        checking = 0.0
        if check:
            checking, _ = cpu(check, f"{arc_name}/{edge}", item.stage,
                              characterize.points_of(cell, sample.CI_SAMPLE))
        return {"cell": cell, "arc": arc_name, "edge": edge, "stacked": stage.stacked,
                "batch_ms": 1e3 * batch / mesh_slew.size, "first_ms": 1e3 * first,
                "single_ms": 1e3 * single / SINGLE_REPEATS,
                "calibration_s": calibration, "nfev": result["nfev"], "tables_s": tables,
                "compare_s": comparison, "check_s": checking,
                "total_s": calibration + tables + comparison + checking}

    rows, warm = [], set()
    for cell in CELLS:
        if not characterize.path_of(corner_name, cell).is_file():
            continue
        record = characterize.load(corner_name, cell)
        for arc_name, entry in record["arcs"].items():
            for edge, data in entry["edges"].items():
                # one untimed pass per kernel compiles it
                kind = (type(data["stage"]).__name__, data["stage"].stacked)
                if kind not in warm:
                    row(cell, arc_name, edge, data)
                    warm.add(kind)
                rows.append(row(cell, arc_name, edge, data))
    return rows


def measure_revision(revision, corner_name, model_dir):
    """The same measurement with the zirc of another commit, exported beside this tree."""
    with tempfile.TemporaryDirectory() as folder:
        archive = subprocess.run(["git", "-C", str(ROOT), "archive", revision], check=True,
                                 capture_output=True).stdout
        subprocess.run(["tar", "-x", "-C", folder], input=archive, check=True)
        environment = dict(os.environ, PYTHONPATH=folder)
        output = subprocess.run([sys.executable, __file__, "--corner", corner_name, "--model-dir", model_dir,
                                 "--json"], env=environment, check=True, capture_output=True, text=True).stdout
    return json.loads(output)


def summary(rows):
    """Per cell: mean and worst of each figure."""
    out = {}
    for cell in CELLS:
        mine = [r for r in rows if r["cell"] == cell]
        if mine:
            out[cell] = {key: (np.mean([r[key] for r in mine]), np.max([r[key] for r in mine]))
                         for key in COLUMNS}
            out[cell]["count"] = len(mine)
    return out


def print_tables(after, before=None):
    head = "| cell | arc | edge | batch ms/pt | first ms | single ms | calibration s | nfev | tables s | compare s " \
           "| check s | total s |"
    if before:
        head += " before: batch ms/pt | before: single ms | before: total s |"
    print(head)
    print("|---" * head.count(" |") + "|")
    earlier = {(r["arc"], r["edge"]): r for r in before or []}
    for r in after:
        line = (f"| {r['cell']} | {r['arc'].split('/')[1]} | {r['edge']} | {r['batch_ms']:.2f} | "
                f"{r['first_ms']:.2f} | {r['single_ms']:.2f} | {r['calibration_s']:.2f} | {r['nfev']} | "
                f"{r['tables_s']:.2f} | {r['compare_s']:.3f} | {r['check_s']:.3f} | {r['total_s']:.2f} |")
        if before:
            old = earlier[(r["arc"], r["edge"])]
            line += f" {old['batch_ms']:.2f} | {old['single_ms']:.2f} | {old['total_s']:.2f} |"
        print(line)

    print()
    head = "| cell | arc-edges | run | " + " | ".join(f"{c} mean (worst)" for c in COLUMNS) + " |"
    print(head)
    print("|---" * head.count(" |") + "|")
    for label, rows in (("before", before), ("after", after)):
        for cell, figures in summary(rows or []).items():
            print(f"| {cell} | {figures['count']} | {label} | "
                  + " | ".join(f"{figures[c][0]:.2f} ({figures[c][1]:.2f})" for c in COLUMNS) + " |")


def main():
    parser = argparse.ArgumentParser(description="CPU of the driver model per evaluation point and per arc-edge")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--model-dir", default=str(ROOT / "build" / "model"))
    parser.add_argument("--before", help="commit whose zirc is measured beside this tree's")
    parser.add_argument("--json", action="store_true", help="print the rows as JSON")
    args = parser.parse_args()

    before = measure_revision(args.before, args.corner, args.model_dir) if args.before else None
    after = measure(args.corner, args.model_dir)
    if args.json:
        print(json.dumps(after))
        return 0
    print_tables(after, before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
