import numpy as np
import pytest

from zirc import kit
from zirc.devices import fit
from zirc.flow.jobs.drive import NEXT_OUTPUT, PAST, drive_job, window
from zirc.flow.jobs.transfer import stage_vtc_job
from zirc.model import drive
from zirc.model.arcs import arcs
from zirc.model.chain import ChainError, build_chain
from zirc.model.drive import DriveError
from zirc.model.inverter import Device, Stage, static_drive
from zirc.model.stage import build, link_edge, links
from zirc.spice.pool import run_jobs

CORNER = "typ_1p20V_25C"
VDD = 1.2
FF = 1e-15


def buffer():
    return arcs("sg13g2_buf_8")[0]


def inverter_curve(threshold):
    vin = np.linspace(0.0, VDD, 1201)
    return {"vin": vin.tolist(), "vout": (VDD / (1 + np.exp((vin - threshold) / 0.03))).tolist()}


def inverter_stage():
    fits = fit.load(CORNER)
    stage = Stage(Device(fits["nmos"], 0.74e-6, 3), Device(fits["pmos"], 1.12e-6, 3), VDD, 2 * FF)
    stage.curve_x = np.linspace(0.05, 0.95, 19) * VDD
    stage.curve_g = static_drive(stage, stage.curve_x)
    return stage


def runs_of(stage, sc, scale=1.0):
    """Held points on which the stage with weight sc carries exactly scale of its own current, input rising."""
    held = np.array([0.55, 0.6, 0.65])
    out = []
    for level in held:
        gate = float(np.interp(level, stage.curve_x, stage.curve_g))
        vin = gate + np.arange(0.01, 0.101, 0.01)
        current = drive.model_current(stage, sc, vin, np.full(vin.size, level))
        out.append({"held": level, "vin": vin.tolist(), "current": (-scale * current).tolist()})
    return out


# HELD POINTS
@pytest.mark.parametrize("pin_rises, sign", [(False, -1.0), (True, 1.0)])
def test_window_holds_the_net_where_the_next_stage_switches(pin_rises, sign):
    # A falling runs the input down past the first stage's curve, so the pMOS pulls net1 up
    curves = [inverter_curve(0.58), inverter_curve(0.62)]
    found = window(buffer(), 0, pin_rises, curves, VDD)
    assert [held for held, _, _ in found] == pytest.approx([0.62 - 0.03 * np.log(x / (1 - x))
                                                            for x in NEXT_OUTPUT], abs=1e-3)
    for held, low, high in found:
        anchor = 0.58 - 0.03 * np.log(held / (VDD - held))
        assert (low, high) == pytest.approx(sorted((anchor + sign * PAST[0], anchor + sign * PAST[1])),
                                            abs=1e-3)


def test_window_past_the_next_curve_fails():
    # a next stage whose output never comes below 30% of the rail
    curve = inverter_curve(0.6)
    shallow = {"vin": curve["vin"], "vout": [0.3 * VDD + 0.7 * v for v in curve["vout"]]}
    with pytest.raises(DriveError, match="outside the transfer curve"):
        window(buffer(), 0, True, [curve, shallow], VDD)


@pytest.mark.parametrize("curve", [{"vin": [0.0, 0.6, 1.2], "vout": [1.2, 0.6]},
                                   {"vin": [0.0, 0.6, 1.2], "vout": [1.2, float("nan"), 0.0]},
                                   {"vin": [0.6], "vout": [0.6]}])
def test_garbled_curve_fails(curve):
    with pytest.raises(DriveError, match="garbled transfer curve"):
        window(buffer(), 0, True, [inverter_curve(0.6), curve], VDD)


def test_last_stage_has_no_window():
    with pytest.raises(DriveError, match="no next stage"):
        window(buffer(), 1, True, [inverter_curve(0.6), inverter_curve(0.6)], VDD)


# WEIGHT
def test_weight_finds_the_current_it_was_given():
    stage = inverter_stage()
    assert drive.weight(stage, True, runs_of(stage, 1.5)) == pytest.approx(1.5, rel=2e-3, abs=0)


def test_weight_leaves_the_transfer_curve():
    # the offsets follow the weight, so the stage still carries no current on its curve
    stage = inverter_stage()
    inside = slice(2, -2)
    for sc in (1.0, 2.0):
        current = drive.model_current(stage, sc, stage.curve_g[inside], stage.curve_x[inside])
        assert np.abs(current).max() < 1e-9, current
    assert drive.model_current(stage, 2.0, [0.7], [0.6]) > 1.05 * drive.model_current(stage, 1.0, [0.7], [0.6])


@pytest.mark.parametrize("limit, scale, fails", [(0, 0.99, True), (0, 1.01, False), (1, 1.01, True),
                                                 (1, 0.99, False)])
def test_weight_just_past_each_limit_fails(limit, scale, fails):
    stage = inverter_stage()
    found = runs_of(stage, drive.LIMITS[limit], scale)
    if fails:
        with pytest.raises(DriveError, match="never equal"):
            drive.weight(stage, True, found)
    else:
        assert drive.LIMITS[0] < drive.weight(stage, True, found) < drive.LIMITS[1]


def test_garbled_run_fails():
    stage = inverter_stage()
    found = runs_of(stage, 1.0)
    found[1]["current"] = found[1]["current"][:-1]
    with pytest.raises(DriveError, match="garbled drive run"):
        drive.weight(stage, True, found)


def test_current_the_wrong_way_fails():
    # input falling, where the stage pulls its output up, read with the signs of a rising input
    stage = inverter_stage()
    with pytest.raises(DriveError, match="the way of the edge"):
        drive.weight(stage, False, runs_of(stage, 1.0))


def test_no_points_fail():
    with pytest.raises(DriveError, match="0 points"):
        drive.weight(inverter_stage(), True, [])


def test_chain_without_drive_runs_fails():
    arc = buffer()
    vin = np.linspace(0, VDD, 121)
    curve = {"vin": vin, "vout": VDD / (1 + np.exp((vin - 0.6) / 0.02))}
    terms = {"c_m": [3 * FF, 8 * FF], "nets": ["net1"], "capacitance": [20 * FF], "kick": [6 * FF]}
    with pytest.raises(ChainError, match="need 1 drive runs, got none"):
        build_chain(arc, "rise", fit.load(CORNER), VDD, terms, [curve, curve])
    with pytest.raises(ChainError, match="need 1 drive runs, got 2"):
        build_chain(arc, "rise", fit.load(CORNER), VDD, terms | {"drive": [[], []]}, [curve, curve])


# AGAINST NGSPICE
def test_buffer_first_stage_current_near_its_switching_point(tmp_path):
    # A falling, so the first stage's pMOS pulls net1 up against its nMOS
    arc, corner = buffer(), kit.corner(CORNER)
    cache = tmp_path / "runs.sqlite"
    curves = [r[0] for r in run_jobs([stage_vtc_job(arc, corner, index) for index in range(2)], 2,
                                     cache_path=cache)]
    [found] = run_jobs([drive_job(arc, corner, 0, False, curves)], 1, cache_path=cache)
    assert len(found) == len(NEXT_OUTPUT)
    link = links(arc, "fall")[0]
    edge = link_edge(arc, 0, "fall")
    stage = build(link, edge, fit.load(CORNER), corner.vdd, 3 * FF, curves[0]["vin"], curves[0]["vout"], None)
    rising = edge == "fall"
    gates, levels, measured = drive._held_points(stage, rising, found, "buffer")
    plain = drive.model_current(stage, 1.0, gates, levels)
    # the alpha-power fit is 2% to 4% low near the switching point
    assert 1.01 < measured @ plain / (plain @ plain) < 1.06
    weight = drive.weight(stage, rising, found, "buffer")
    assert 1.0 < weight < 1.3
    assert np.abs(drive.model_current(stage, weight, gates, levels) / measured - 1).max() < 0.03
