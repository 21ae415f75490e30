import sys
import time

import numpy as np

from zirc import kit
from zirc.cells.switch import arcs as switch_arcs
from zirc.flow import sample
from zirc.flow.characterize import grid
from zirc.flow.jobs.transient import tran_job
from zirc.model.arcs import Arc
from zirc.spice.pool import run_jobs

# CPU seconds per transient point of each driver, one worker, one model load per cell
RESISTANCE = 4e3   # rough driver resistance, sizes each run's step and stop time


def main(corner_name="typ_1p20V_25C"):
    corner = kit.corner(corner_name)
    start = time.perf_counter()
    print("| cell | arc | points | CPU s per point | wall s per point |")
    print("|---|---|---|---|---|")
    for cell in kit.CELLS:
        first = switch_arcs(cell)[0]
        arc = Arc(cell, first.pin, first.output, tuple(first.side), first.sense, first.stages)
        slews, loads = grid(cell)
        points = [sample.coordinates(p, slews, loads) for p in sample.TRAINING_POINTS]
        sized = [(s, c, RESISTANCE * (c + 5e-15), 2 * RESISTANCE * (c + 5e-15)) for s, c in points]
        jobs = [tran_job(arc, corner, edge, sized, label="budget") for edge in ("rise", "fall")]
        results = run_jobs(jobs, workers=1, use_cache=False)
        flat = [r for job in results for r in job]
        cpu = np.mean([r["cpu_s"] for r in flat])
        wall = np.mean([r["wall_s"] for r in flat])
        print(f"| {cell} | {arc.name} | {len(flat)} | {cpu:.3f} | {wall:.3f} |")
    print(f"\nsix cells in {time.perf_counter() - start:.1f} s of wall time", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
