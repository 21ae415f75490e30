"""Wall time of 600 measurement decks on two workers, with the run pool made anew every N decks a worker."""
import sys
import time

from zirc import kit
from zirc.flow.jobs.charge import charge_job
from zirc.model.arcs import arcs
from zirc.spice import pool


def main(recycle):
    pool.RECYCLE_JOBS = recycle
    corner = kit.corner("typ_1p20V_25C")
    jobs = [charge_job(arc, corner, rising)
            for cell in ("sg13g2_inv_2", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1")
            for arc in arcs(cell) for rising in (True, False)]
    jobs = (jobs * 40)[:600]
    start = time.perf_counter()
    pool.run_jobs(jobs, workers=2, use_cache=False)
    print(f"{recycle} decks a worker: {len(jobs)} decks in {time.perf_counter() - start:.1f} s")


if __name__ == "__main__":
    main(int(sys.argv[1]))
