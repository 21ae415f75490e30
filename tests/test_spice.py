import multiprocessing
import os
import shutil
import signal
import time
from pathlib import Path

import pytest

from zirc import kit
from zirc.spice import deck, measure, pool
from zirc.spice.measure import MeasureError
from zirc.spice.ngspice import LibraryError, SpiceError, check_library, library_path

CELL = "sg13g2_inv_2"
CORNER = kit.corner("typ_1p20V_25C")
SLEW = 31e-12
LOAD = 600e-15


def inverter_deck(netlist=None, library=None):
    header = deck.corner_header(CORNER)
    if library:
        header = header.replace(str(kit.mos_library()), str(library))
    return deck.render("cell_tran.sp", cell=CELL, pin="A", edge="rise", header=header,
                       netlist=netlist or kit.cell_spice(), start="0", end="{vdd}", sides="",
                       ports="out in vdd vss")


def falling_point(stop):
    return {
        "params": {"slew": SLEW, "load": LOAD},
        "analysis": f"tran 1p {stop}",
        "measure": "zirc.spice.measure:edge",
        "args": {"vdd": CORNER.vdd, "t_in50": 20e-12 + SLEW / 0.6 / 2, "out_rising": False, "node": "out"},
    }


def run(text, point, cache_path):
    [[result]] = pool.run_jobs([pool.Job("test", text, [point])], workers=1, cache_path=cache_path)
    return result


def copied_deck(folder):
    shutil.copytree(kit.mos_library().parent, folder / "models")
    shutil.copy(kit.cell_spice(), folder / "cells.spice")
    return inverter_deck(netlist=folder / "cells.spice", library=folder / "models" / kit.mos_library().name)


# ENGINE
def test_run_is_single_threaded(tmp_path):
    result = run(inverter_deck(), falling_point("10n"), tmp_path / "runs.sqlite")
    assert 0 < result["delay"] < 10e-9
    assert result["wall_s"] > 0.1
    assert result["cpu_s"] <= 1.1 * result["wall_s"]


def test_cache_key_follows_content(tmp_path):
    first = copied_deck(tmp_path / "a")
    second = copied_deck(tmp_path / "b")
    assert first != second
    assert deck.content_key(first) == deck.content_key(second)

    cache_path = tmp_path / "runs.sqlite"
    assert run(first, falling_point("3n"), cache_path) == run(second, falling_point("3n"), cache_path)

    # one byte of a file that the section includes two levels down
    third = copied_deck(tmp_path / "c")
    parameters = tmp_path / "c" / "models" / "sg13g2_moslv_parm.lib"
    data = bytearray(parameters.read_bytes())
    data[len(data) // 2] ^= 0x01
    parameters.write_bytes(bytes(data))
    assert deck.content_key(third) != deck.content_key(first)


# FAILURES
def test_syntax_error(tmp_path):
    text = inverter_deck().replace("CLOAD out 0 {load}", "CLOAD out 0 {load*}")
    with pytest.raises(SpiceError):
        run(text, falling_point("3n"), tmp_path / "runs.sqlite")


def test_stop_before_crossing(tmp_path):
    with pytest.raises((MeasureError, SpiceError), match="crossing"):
        run(inverter_deck(), falling_point("100p"), tmp_path / "runs.sqlite")


def test_garbled_netlist(tmp_path):
    first, rest = kit.cell_subckt(CELL).split("\n", 1)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(first.rsplit(" ", 1)[0] + "\n" + rest + "\n")
    with pytest.raises(SpiceError, match=CELL):
        run(inverter_deck(netlist=netlist), falling_point("3n"), tmp_path / "runs.sqlite")


# NAMES
def test_unknown_kit():
    with pytest.raises(kit.KitError, match=kit.KIT):
        kit.check_kit("nokit")


def test_unknown_corner():
    with pytest.raises(kit.KitError) as error:
        kit.corner("typ_1p30V_25C")
    for corner in kit.corners():
        assert corner.name in str(error.value)


def test_unknown_cell():
    with pytest.raises(kit.KitError) as error:
        kit.check_cell("sg13g2_inv_1")
    for cell in kit.CELLS:
        assert cell in str(error.value)


def test_measure_digest_follows_its_module():
    from zirc.spice.pool import measure_digest
    assert measure_digest("zirc.spice.measure:edge") != measure_digest("zirc.flow.jobs.transfer:measure_vtc")
    assert measure_digest("zirc.spice.measure:edge") == measure_digest("zirc.spice.measure:crossing")


# WORKER RECYCLING
def test_results_keep_their_order_across_fresh_pools(tmp_path, monkeypatch):
    # seven decks of unequal loads through pools of two decks a worker, so two pools
    loads = [600e-15, 10e-15, 300e-15, 1e-15, 150e-15, 40e-15, 80e-15]
    jobs = []
    for k, load in enumerate(loads):
        point = falling_point("10n")
        point["params"] = {"slew": SLEW, "load": load}
        jobs.append(pool.Job(f"load {k}", inverter_deck(), [point]))
    monkeypatch.setattr(pool, "RECYCLE_JOBS", 2)
    delays = [result["delay"] for [result] in pool.run_jobs(jobs, workers=2, use_cache=False)]
    by_load = [delay for _, delay in sorted(zip(loads, delays))]
    assert by_load == sorted(by_load) and len(set(delays)) == len(loads)

    monkeypatch.setattr(pool, "RECYCLE_JOBS", 100)
    again = [result["delay"] for [result] in pool.run_jobs(jobs, workers=2, use_cache=False)]
    assert again == pytest.approx(delays, rel=1e-9, abs=0)


def test_a_failure_in_a_later_pool_is_raised(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "RECYCLE_JOBS", 1)
    jobs = [pool.Job(f"load {k}", inverter_deck(), [falling_point("10n")]) for k in range(3)]
    jobs.append(pool.Job("garbled", inverter_deck().replace("XDUT", "QDUT"), [falling_point("10n")]))
    with pytest.raises(SpiceError):
        pool.run_jobs(jobs, workers=2, use_cache=False)


# SIMULATOR LIBRARY
def test_library_is_checked_before_the_pool(tmp_path, monkeypatch):
    named = tmp_path / "libngspice.so"
    named.write_text("not a library\n")
    monkeypatch.setenv("ZIRC_LIBNGSPICE", str(named))
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setattr(pool, "ProcessPoolExecutor", lambda *args, **kwargs: pytest.fail("the pool started"))
    with pytest.raises(LibraryError, match=f"ZIRC_LIBNGSPICE names {named}, which is no ngspice shared library"):
        pool.run_jobs([pool.Job("test", inverter_deck(), [falling_point("3n")])], workers=1,
                      cache_path=tmp_path / "runs.sqlite")


def test_library_of_the_machine_passes():
    path = library_path()
    assert check_library(path) == path


# INTERRUPT
class Interrupt:
    """Progress that stops the run with Ctrl-C after its first result."""

    def __init__(self):
        self.totals = []

    def start(self, total):
        self.totals.append(total)

    def advance(self, count):
        raise KeyboardInterrupt

    def stop(self):
        pass


class Count(Interrupt):
    def advance(self, count):
        pass


def logged_edge(ng, log, **args):
    with open(log, "a") as out:
        out.write("measured\n")
    return measure.edge(ng, **args)


def test_interrupted_run_resumes_from_the_cache(tmp_path):
    loads = [600e-15, 10e-15, 300e-15]
    log = tmp_path / "measured.log"
    jobs = []
    for load in loads:
        point = falling_point("10n")
        point["params"] = {"slew": SLEW, "load": load}
        point["measure"] = f"{__name__}:logged_edge"
        point["args"]["log"] = str(log)
        jobs.append(pool.Job(f"load {load}", inverter_deck(), [point]))
    cache_path = tmp_path / "runs.sqlite"
    with pytest.raises(KeyboardInterrupt):
        pool.run_jobs(jobs, workers=1, cache_path=cache_path, progress=Interrupt())
    assert multiprocessing.active_children() == []
    # the worker is stopped at once, not left to run the decks that were queued
    assert len(log.read_text().splitlines()) < len(loads)

    count = Count()
    results = pool.run_jobs(jobs, workers=1, cache_path=cache_path, progress=count)
    assert count.totals == [len(loads) - 1]
    assert all(result["delay"] > 0 for [result] in results)


class WorkerInterrupt(Count):
    """Progress that sends SIGINT to the workers alone, as Ctrl-C reaches the whole process group."""

    def advance(self, count):
        for child in multiprocessing.active_children():
            os.kill(child.pid, signal.SIGINT)


def test_workers_leave_the_interrupt_to_the_parent(tmp_path, capfd):
    # Python's own handler, which a forked worker inherits, even where this run was started with SIGINT ignored
    before = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        jobs = [pool.Job(f"load {k}", inverter_deck(), [falling_point("10n")]) for k in range(3)]
        results = pool.run_jobs(jobs, workers=2, use_cache=False, progress=WorkerInterrupt())
    finally:
        signal.signal(signal.SIGINT, before)
    assert all(result["delay"] > 0 for [result] in results)
    assert "KeyboardInterrupt" not in capfd.readouterr().err


def _slow_square(value):
    time.sleep(0.2 if value else 0.0)
    return value * value


def _interrupt_both_at_the_first(task):
    value, log = task
    with open(log, "a") as out:
        out.write(f"pid {os.getpid()}\n")
    # Ctrl-C reaches the parent and every worker, here once the pool has started both
    if value == 0:
        time.sleep(0.5)
        os.kill(os.getpid(), signal.SIGINT)
        os.kill(os.getppid(), signal.SIGINT)
        return 0
    time.sleep(2.0)
    with open(log, "a") as out:
        out.write(f"finished {value}\n")
    return value


def _running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def _ignores_interrupt(value):
    return signal.getsignal(signal.SIGINT) == signal.SIG_IGN


def test_fork_map_keeps_order_and_leaves_the_interrupt_to_the_parent(tmp_path):
    assert pool.fork_map(_slow_square, [3, 1, 2], workers=2) == [9, 1, 4]
    assert pool.fork_map(_ignores_interrupt, [0, 1], workers=2) == [True, True]

    log = tmp_path / "finished.log"
    log.touch()
    before = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        with pytest.raises(KeyboardInterrupt):
            pool.fork_map(_interrupt_both_at_the_first, [(value, str(log)) for value in range(20)], workers=2)
    finally:
        signal.signal(signal.SIGINT, before)
    # the workers are stopped, not left to finish the tasks that they hold
    lines = log.read_text().splitlines()
    assert not any(line.startswith("finished") for line in lines)
    assert not any(_running(int(line.split()[1])) for line in lines)
