import resource
import sys
import tempfile
import time
from pathlib import Path

from liberty.parser import parse_liberty

from zirc import kit
from zirc.flow import characterize, library
from zirc.flow.jobs.transient import tran_job
from zirc.model.arcs import arcs
from zirc.spice.pool import run_jobs

CELL = "sg13g2_inv_2"


def main(corner_name="typ_1p20V_25C"):
    """ngspice CPU time of every point of the written tables at one corner, one worker, no cache."""
    corner = kit.corner(corner_name)
    cell = [g for g in parse_liberty(library.path_of(corner.name).read_text()).get_groups("cell")
            if g.args == [CELL]][0]
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    record = characterize.load(corner.name, CELL)
    arc = arcs(CELL)[0]

    jobs, count = [], 0
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        table = timing.get_group(kind)
        points = [(s * 1e-9, c * 1e-12) for s in table.get_array("index_1").ravel()
                  for c in table.get_array("index_2").ravel()]
        count += len(points)
        stage = record["arcs"][arc.name]["edges"][edge]["stage"]
        jobs.append(tran_job(arc, corner, edge, characterize.predict(stage, points), label="direct"))

    start = time.time()
    with tempfile.TemporaryDirectory() as folder:
        run_jobs(jobs, workers=1, cache_path=Path(folder) / "runs.sqlite")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{CELL} {corner.name}: {count} table points, delay and slew from one transient each, "
          f"{time.time() - start:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU")


if __name__ == "__main__":
    main(*sys.argv[1:])
