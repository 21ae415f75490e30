import copy
import re

import dataclasses

import numpy as np
import pytest

from zirc import kit
from zirc.devices.alpha import AlphaParams
from zirc.flow import characterize, sample
from zirc.flow.characterize import ArcEdge
from zirc.model import integration, inverter
from zirc.model.arcs import arcs
from zirc.model.integration import LIMIT, IntegrationError, check, differences
from zirc.model.inverter import Device, Integration, Stage

CELL = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"
ARC = "sg13g2_inv_2/A"
PS, FF = 1e-12, 1e-15
FINE_DELAY, FINE_SLEW = 100 * PS, 200 * PS    # bounds 5 ps and 10 ps
POINTS = [(100 * PS, 10 * FF), (300 * PS, 50 * FF)]


@pytest.fixture(scope="module")
def record():
    try:
        return characterize.load(CORNER, CELL)
    except FileNotFoundError as error:
        pytest.fail(str(error))


def ci_points():
    return characterize.points_of(CELL, sample.CI_SAMPLE)


def fake_model(monkeypatch, delay_off, slew_off):
    """Fine figures fixed; the coarse ones off by the given fractions of the bound, per point."""
    delay_off, slew_off = np.asarray(delay_off, float), np.asarray(slew_off, float)

    def evaluate(stage, tau, load, fine=False):
        delay, slew = np.full(len(tau), FINE_DELAY), np.full(len(tau), FINE_SLEW)
        if not fine:
            delay, slew = delay + delay_off * 5 * PS, slew + slew_off * 10 * PS
        return delay, slew, slew / 0.6

    monkeypatch.setattr(integration, "evaluate", evaluate)


# SYNTHETIC STAGES
@pytest.mark.parametrize("stacked", [False, True])
def test_coarse_integration_follows_the_fine_one(stacked):
    # No point has a slow ramp into 1 fF. With no transfer curve this stage switches in a few
    # of the fine integration's 14 ps steps there, and the fine one is then 2 to 3 ps off.
    nmos = AlphaParams(vt0=0.4, alpha=1.3, b=1e-4, k=0.5, m=0.5, lam=0.2, gamma=0.3, dw=0.0, smooth=0.04)
    pmos = dataclasses.replace(nmos, b=5e-5, polarity=-1)
    stage = Stage(Device(nmos, 1e-6, 2), Device(pmos, 1e-6, 2), vdd=1.2, c_m=2 * FF)
    if stacked:
        stage = dataclasses.replace(stage, below=Device(nmos, 1e-6, 2), c_s=1 * FF,
                                    above=Device(nmos, 1e-6, 2), c_d=1 * FF, d0=0.5)
    slews = np.array([18.6, 18.6, 300.0, 2500.0, 2500.0]) * PS
    loads = np.array([1.0, 600.0, 50.0, 100.0, 600.0]) * FF
    for name, values in differences(stage, slews, loads).items():
        assert values.max() < LIMIT, (name, values.tolist())


# REAL STAGES
def test_check_passes_on_both_edges(record):
    for edge, entry in record["arcs"][ARC]["edges"].items():
        worst = check(f"{ARC}/{edge}", entry["stage"], ci_points())
        assert 0.0 <= worst < LIMIT, edge


def test_coarse_steps_fail_just_past_the_limit(record, monkeypatch):
    # The step is coarsened by bisection on its largest move until the check trips. The
    # ratio grows smoothly with the move, so the first failing step sits just past LIMIT.
    stage = record["arcs"][ARC]["edges"]["rise"]["stage"]

    def figure(move):
        monkeypatch.setattr(inverter, "COARSE", Integration(40, 40, 6, move))
        try:
            return check(f"{ARC}/rise", stage, ci_points()), None
        except IntegrationError as error:
            return float(re.search(r"is ([0-9.]+) of the bound", str(error)).group(1)), str(error)

    passing, failing = 0.01, 0.08
    assert figure(passing)[1] is None
    assert figure(failing)[1] is not None
    for _ in range(8):
        move = (passing * failing) ** 0.5
        if figure(move)[1] is None:
            passing = move
        else:
            failing = move
    value, message = figure(failing)
    assert LIMIT <= value < 1.1 * LIMIT, message
    assert message.startswith(f"{ARC}/rise: coarse ")


def test_lib_fails_on_coarse_steps(record, monkeypatch):
    # the worker step of zirc lib: calibration, then the check, which must name the arc-edge
    entry = record["arcs"][ARC]["edges"]["rise"]
    item = ArcEdge(kit.corner(CORNER), arcs(CELL)[0], "rise", copy.deepcopy(entry["stage"]),
                   checks={"training": copy.deepcopy(entry["checks"]["training"])})
    monkeypatch.setattr(inverter, "COARSE", Integration(40, 40, 6, 0.08))
    with pytest.raises(IntegrationError, match=f"{ARC}/rise at {CORNER}"):
        characterize._fit(item)


def test_integration_error_is_reported_by_zirc(monkeypatch):
    from zirc import cli
    printed = []
    monkeypatch.setattr(cli.console, "print", lambda *values: printed.append(" ".join(map(str, values))))

    def failing(args):
        raise IntegrationError(f"{ARC}/fall at {CORNER}: coarse slew is 0.120 of the bound")

    monkeypatch.setattr(cli, "cmd_lib", failing)
    assert cli.main(["--jobs", "1", "lib"]) == 2
    assert any(f"{ARC}/fall at {CORNER}: coarse slew" in line for line in printed)


# LIMIT
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_just_past_the_limit_fails(monkeypatch, figure):
    off = [0.0, LIMIT * 1.001]
    fake_model(monkeypatch, off if figure == "delay" else [0, 0], off if figure == "slew" else [0, 0])
    with pytest.raises(IntegrationError, match=f"coarse {figure} is 0.100 of the bound .* 300.0 ps, load 50.0 fF"):
        check("arc/fall", None, POINTS)


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_just_inside_the_limit_passes(monkeypatch, figure):
    off = [0.0, -LIMIT * 0.999]
    fake_model(monkeypatch, off if figure == "delay" else [0, 0], off if figure == "slew" else [0, 0])
    assert check("arc/fall", None, POINTS) == pytest.approx(LIMIT * 0.999, rel=1e-6, abs=0)


@pytest.mark.parametrize("delay_off, slew_off, worst", [
    ([0.03, 0.06], [0.01, 0.02], 0.06),
    ([0.06, 0.03], [0.02, 0.01], 0.06),
    ([0.01, 0.02], [0.03, 0.07], 0.07),
    ([0.02, 0.01], [0.07, 0.03], 0.07),
])
def test_check_takes_the_worst(monkeypatch, delay_off, slew_off, worst):
    fake_model(monkeypatch, delay_off, slew_off)
    assert check("arc/fall", None, POINTS) == pytest.approx(worst, rel=1e-6, abs=0)


# MISSING OR GARBLED
def test_no_points_fail(monkeypatch):
    fake_model(monkeypatch, [0, 0], [0, 0])
    with pytest.raises(IntegrationError, match="no point"):
        check("arc/fall", None, [])


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_model_without_a_figure_fails(monkeypatch, figure):
    gap = [0.0, np.nan]
    fake_model(monkeypatch, gap if figure == "delay" else [0, 0], gap if figure == "slew" else [0, 0])
    with pytest.raises(IntegrationError, match=f"the {figure} check gave"):
        check("arc/fall", None, POINTS)


def test_model_that_cannot_run_fails(monkeypatch):
    def unsettled(stage, tau, load, fine=False):
        raise RuntimeError("model output did not settle at 1 points")

    monkeypatch.setattr(integration, "evaluate", unsettled)
    with pytest.raises(IntegrationError, match="arc/fall: the integration check could not run"):
        check("arc/fall", None, POINTS)
