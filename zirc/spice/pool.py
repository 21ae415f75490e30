import hashlib
import importlib
import multiprocessing
import os
import signal
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from zirc import kit
from zirc.spice import cache as run_cache
from zirc.spice.deck import content_key
from zirc.spice.ngspice import NgSpice, SpiceError, check_library, library_path

RUN_ROOT = kit.ROOT / "build" / "run"
RECYCLE_JOBS = 40   # decks a worker loads before the pool is made anew


@dataclass
class Job:
    """One deck load with many points run on it through alterparam and reset."""
    label: str
    deck: str
    points: list = field(default_factory=list)   # {"params": {}, "analysis": "tran ...", "measure": "mod:func", "args": {}}


_ng = None
_version = None


def _ignore_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def fork_map(function, items, workers):
    """function over items in forked workers, results in order; Ctrl-C stops the workers at once."""
    with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"),
                             initializer=_ignore_interrupt) as pool:
        try:
            return list(pool.map(function, items))
        except KeyboardInterrupt:
            processes = list(pool._processes.values())
            pool.shutdown(wait=False, cancel_futures=True)
            for process in processes:
                process.terminate()
            for process in processes:
                process.join()
            raise


def _init_worker(run_root, ids):
    global _ng
    # Ctrl-C reaches the whole process group, and the parent alone handles it
    _ignore_interrupt()
    folder = Path(run_root) / f"w{ids.get()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    _ng = NgSpice([str(path) for path in kit.osdi_files()])


def _measure(name):
    module, function = name.split(":")
    return getattr(importlib.import_module(module), function)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _stop_time(analysis):
    words = analysis.split()
    if words[0].lower() != "tran":
        return None
    text = words[2].lower().rstrip("s")
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def _analyse(ng, job, point, analysis):
    if point.get("params"):
        ng.command("reset")
    ng.command(analysis)
    ng.check(f"{job.label} {point.get('params')} {analysis}")
    stop = _stop_time(analysis)
    if stop is not None:
        end = ng.vector("time")[-1]
        if end < stop * (1 - 1e-6):
            raise SpiceError(f"{job.label} {point.get('params')}: run stopped at {end:g} s of {stop:g} s")


def _run_job(job):
    ng = _ng
    ng.circuit(job.deck)
    results = []
    for point in job.points:
        wall, cpu = time.perf_counter(), time.process_time()
        ng.destroy_plots()
        for name, value in point.get("params", {}).items():
            ng.command(f"alterparam {name}={float(value):.10g}")
        analyses = [point["analysis"], *point.get("fallbacks", [])]
        for attempt, analysis in enumerate(analyses):
            try:
                _analyse(ng, job, point, analysis)
                break
            except SpiceError:
                # a listed fallback (a finer step) gets the point once more; the last failure stands
                if attempt == len(analyses) - 1:
                    raise
                ng.take_output()
        result = _measure(point["measure"])(ng, **point.get("args", {}))
        result["cpu_s"] = time.process_time() - cpu
        result["wall_s"] = time.perf_counter() - wall
        results.append(result)
    return results


def engine_version():
    """Digest of the simulator library and the compiled device models it loads."""
    global _version
    if _version is None:
        files = [check_library(library_path())] + [str(path) for path in kit.osdi_files()]
        _version = "+".join(hashlib.sha256(Path(f).read_bytes()).hexdigest()[:16] for f in files)
    return _version


def measure_digest(name):
    """Digest of the module that holds a measure function, so a changed measurement misses the cache."""
    module = importlib.import_module(name.split(":")[0])
    return hashlib.sha256(Path(module.__file__).read_bytes()).hexdigest()[:16]


def run_jobs(jobs, workers=None, cache_path=None, progress=None, use_cache=True):
    """Results per job and point, from the cache where the deck and point are unchanged."""
    workers = workers or int(os.environ.get("ZIRC_JOBS", 0)) or os.cpu_count()
    store = run_cache.Cache(cache_path or run_cache.DEFAULT) if use_cache else None
    version = engine_version()
    results = [[None] * len(job.points) for job in jobs]
    keys = [[None] * len(job.points) for job in jobs]
    todo = []
    for j, job in enumerate(jobs):
        deck_key = content_key(job.deck)
        missing = []
        for p, point in enumerate(job.points):
            measure = f"{point['measure']}@{measure_digest(point['measure'])}"
            keys[j][p] = run_cache.key(deck_key, point, measure, version)
            hit = store.get(keys[j][p]) if store else None
            if hit is None:
                missing.append(p)
            else:
                results[j][p] = hit
        if missing:
            todo.append((j, missing, Job(job.label, job.deck, [job.points[p] for p in missing])))

    total = sum(len(t[1]) for t in todo)
    if progress:
        progress.start(total)
    # fresh workers every RECYCLE_JOBS decks a worker, because libngspice loads each deck slower than the last
    batch = workers * RECYCLE_JOBS
    for first in range(0, len(todo), batch):
        part = todo[first:first + batch]
        context = multiprocessing.get_context("fork")
        ids = context.Queue()
        for number in range(workers):
            ids.put(number)
        with ProcessPoolExecutor(min(workers, len(part)), mp_context=context,
                                 initializer=_init_worker, initargs=(str(RUN_ROOT), ids)) as pool:
            futures = {pool.submit(_run_job, job): (j, missing) for j, missing, job in part}
            try:
                for future in as_completed(futures):
                    j, missing = futures[future]
                    try:
                        values = future.result()
                    except Exception:
                        for other in futures:
                            other.cancel()
                        raise
                    for p, value in zip(missing, values):
                        results[j][p] = value
                        if store:
                            store.put(keys[j][p], value)
                    if progress:
                        progress.advance(len(missing))
            except KeyboardInterrupt:
                # The workers ignore SIGINT, so they are stopped here rather than waited for. Every result
                # stored so far is committed and is taken from the cache by the next run.
                for process in list(pool._processes.values()):
                    process.terminate()
                raise
    if progress:
        progress.stop()
    return results
