import shutil

import pytest

from zirc import kit
from zirc.spice import deck, pool
from zirc.spice.measure import MeasureError
from zirc.spice.ngspice import SpiceError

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
    assert measure_digest("zirc.spice.measure:edge") != measure_digest("zirc.model.runs:measure_vtc")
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
