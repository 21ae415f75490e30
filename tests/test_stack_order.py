import pytest

from zirc import kit
from zirc.flow import characterize
from zirc.flow.jobs.transient import tran_job
from zirc.model.arcs import arcs
from zirc.model.inverter import evaluate
from zirc.spice.pool import run_jobs

CELL = "sg13g2_nand3_1"
CORNER = "typ_1p20V_25C"
SLEW, LOAD = 18.6e-12, 23.4e-15   # fastest slew into the second load


def delays(edge, cache):
    """Delay from each pin in the model and in one ngspice run per pin."""
    try:
        record = characterize.load(CORNER, CELL)
    except FileNotFoundError as error:
        pytest.fail(str(error))
    corner = kit.corner(CORNER)
    model, jobs = {}, []
    for arc in arcs(CELL):
        stage = record["arcs"][arc.name]["edges"][edge]["stage"]
        model[arc.pin] = float(evaluate(stage, SLEW / 0.6, LOAD)[0][0])
        jobs.append(tran_job(arc, corner, edge, characterize.predict(stage, [(SLEW, LOAD)]), label="order"))
    spice = {arc.pin: result["delay"] for arc, [result] in zip(arcs(CELL), run_jobs(jobs, workers=2, cache_path=cache))}
    return model, spice


def order(delays_by_pin):
    return sorted(delays_by_pin, key=delays_by_pin.get)


def test_stack_order_rising_output(tmp_path):
    # the pMOS are in parallel, so the order follows the nMOS stack that each pin leaves charged
    model, spice = delays("rise", tmp_path / "runs.sqlite")
    assert order(spice) == ["A", "B", "C"]
    assert order(model) == order(spice), (model, spice)


def test_stack_order_falling_output(tmp_path):
    # A sits next to the output, so it has the least stack charge to move and is the fastest
    model, spice = delays("fall", tmp_path / "runs.sqlite")
    assert order(spice) == ["A", "B", "C"]
    assert order(model) == order(spice), (model, spice)
