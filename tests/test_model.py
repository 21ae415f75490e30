import json
import multiprocessing
import re
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest
from liberty.parser import parse_liberty

from zirc import kit
from zirc.cells.netlist import read_cell
from zirc.devices import fit
from zirc.flow import characterize, library
from zirc.flow.characterize import ArcEdge
from zirc.flow.jobs.transfer import threshold, vtc_job
from zirc.model.arcs import arcs
from zirc.model.calibrate import ratio
from zirc.model.inverter import evaluate
from zirc.spice.pool import run_jobs

CELL = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"
ARC = "sg13g2_inv_2/A"
FF, PS = 1e-15, 1e-12
NS, PF = 1e-9, 1e-12
EPSILON_0 = 8.8541878128e-12
MODEL_CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PULLS = {"n": ("nmos", "fall"), "p": ("pmos", "rise")}    # fitted device and the output edge it drives


@pytest.fixture(scope="module")
def record():
    try:
        return characterize.load(CORNER, CELL)
    except FileNotFoundError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def stages(record):
    return {edge: entry["stage"] for edge, entry in record["arcs"][ARC]["edges"].items()}


def other(edge):
    return "rise" if edge == "fall" else "fall"


def model_corners():
    names = [c.name for c in kit.corners()]
    missing = [name for name in names if not characterize.path_of(name, CELL).is_file()]
    if missing:
        pytest.fail(f"no model of {CELL} at {', '.join(missing)} under {characterize.MODEL_DIR} (run `make lib`)")
    return names


def liberty_corners():
    names = [c.name for c in kit.corners()]
    missing = [name for name in names if not library.path_of(name).is_file()]
    if missing:
        pytest.fail(f"no Liberty at {', '.join(missing)} under {library.LIB_DIR} (run `make lib`)")
    return names


def cell_of(corner_name):
    text = library.path_of(corner_name).read_text()
    cells = [g for g in parse_liberty(text).get_groups("cell") if g.args == [CELL]]
    return cells[0] if cells else None


# HAND ESTIMATES
def effective_resistance(params, device, vdd):
    # Mean of VDS / ID over the output's swing from VDD to VDD / 2 with the gate at VDD, the
    # resistance that the 0.7 RC rule assumes. The notes' VDD / I_sat would put a saturated
    # device's delay at about 0.7 of the estimate, because it discharges at nearly constant current.
    vds = np.linspace(vdd / 2, vdd, 201)
    return float(np.mean(vds / params.current(vdd, vds, 0.0, device.finger_width, device.ng, device.l)))


def test_large_load_delay_against_rc():
    # R of each edge is taken from the fitted device that drives it, at the cell's own sizes and
    # without the calibrated drive factor, so the model's stages do not enter it. C is the load plus
    # the stage's calibrated c_p and its measured c_m doubled for the Miller effect, as in the notes.
    # At 600 fF the own edge lands 1.3% to 3.4% low (worst slow_1p08V_125C rise) and the swapped
    # edge 7.2% (fast_1p32V_125C rise) to 22.6% (typ_1p20V_25C rise) away, so the band is 5%.
    load = 600 * FF
    band = 0.05
    devices = {PULLS[d.kind]: d for d in read_cell(CELL).devices}
    assert sorted(edge for _, edge in devices) == ["fall", "rise"]
    for corner_name in model_corners():
        fits = fit.load(corner_name)
        vdd = kit.corner(corner_name).vdd
        resistance = {edge: effective_resistance(fits[name], device, vdd) for (name, edge), device in devices.items()}
        record = characterize.load(corner_name, CELL)
        for edge, entry in record["arcs"][ARC]["edges"].items():
            stage = entry["stage"]
            capacitance = load + stage.c_p + 2 * stage.c_m
            delay, _, _ = evaluate(stage, 18.6 * PS / 0.6, load)
            own = 0.7 * resistance[edge] * capacitance
            swapped = 0.7 * resistance[other(edge)] * capacitance
            assert delay[0] / own == pytest.approx(1.0, abs=band), (corner_name, edge)
            assert abs(delay[0] / swapped - 1.0) > band, (corner_name, edge)


def model_card(model):
    text = (kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    return re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I).group(0)


def oxide(model):
    """Oxide thickness and permittivity of a PSP model card, at the typical section's scale of 1."""
    card = model_card(model)
    thickness = float(re.search(r"\btoxo\s*=\s*'?([-+0-9.eE]+)", card, re.I).group(1))
    permittivity = float(re.search(r"\bepsroxo\s*=\s*([-+0-9.eE]+)", card, re.I).group(1))
    return thickness, permittivity


def test_input_capacitance_against_gate_area():
    if not library.path_of(CORNER).is_file():
        pytest.fail(f"{library.path_of(CORNER)} is missing (run `make lib`)")
    hand = 0.0
    for device in read_cell(CELL).devices:
        thickness, permittivity = oxide(MODEL_CARDS[device.model])
        hand += permittivity * EPSILON_0 / thickness * device.w * device.l

    # Channel area only. Overlap and its Miller charge add to the measured charge and the part
    # of the swing below threshold takes from it, so the band is wide, yet narrower than 2x.
    pin = cell_of(CORNER).get_group("pin", "A")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        measured = pin[name] * 1e-12
        assert 0.6 < measured / hand < 1.4, (name, measured, hand)


# LIBERTY TABLES
def common_values(table, reference):
    """Values of a table at the index points that it shares with the reference table."""
    rows, columns = [], []
    for axis, found in (("index_1", rows), ("index_2", columns)):
        own, theirs = table.get_array(axis).ravel(), reference.get_array(axis).ravel()
        found.extend(i for i, value in enumerate(own) if np.isclose(theirs, value, rtol=1e-6).any())
    assert len(rows) >= 7 and len(columns) >= 7
    return table.get_array("values")[np.ix_(rows, columns)]


def test_tables_rise_with_load_and_edges_differ():
    checked = 0
    for corner_name in liberty_corners():
        cell = cell_of(corner_name)
        if cell is None:
            continue
        for timing in cell.get_group("pin", "Y").get_groups("timing"):
            tables = {kind: timing.get_group(kind) for kind in TABLES}
            for kind, table in tables.items():
                assert np.all(np.diff(table.get_array("values"), axis=1) > 0), (corner_name, kind)
            for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                assert np.all(common_values(tables[rise], tables[fall]) != common_values(tables[fall], tables[rise]))
            checked += 1
    assert checked, f"no {CELL} timing in any Liberty"


def on_grid(table, slews, loads):
    """Values of a table at slews and loads given in s and F, each of which must be on its axes."""
    places = []
    for axis, points, unit in (("index_1", slews, NS), ("index_2", loads, PF)):
        index = table.get_array(axis).ravel()
        found = [np.flatnonzero(np.isclose(index, point / unit, rtol=1e-6, atol=0)) for point in points]
        assert all(f.size == 1 for f in found), (axis, index.tolist(), (points / unit).tolist())
        places.append([f[0] for f in found])
    return table.get_array("values")[np.ix_(*places)]


def test_tables_hold_the_model():
    # The writer keeps six significant digits, so 2e-5 is the band. Table names are spelled out
    # here rather than taken from the library module, to catch an exchange of the edges there.
    slews, loads = characterize.grid(CELL)
    mesh_slew, mesh_load = np.meshgrid(slews, loads, indexing="ij")
    compared = 0
    for corner_name in liberty_corners():
        arc = characterize.load(corner_name, CELL)["arcs"][ARC]
        cell = cell_of(corner_name)
        timings = [] if cell is None else [t for t in cell.get_group("pin", arc["output"]).get_groups("timing")
                                           if t["related_pin"] == arc["pin"]]
        if ARC in library.written(corner_name)["excluded"]:
            assert not timings, (corner_name, "excluded arc is written")
            continue
        assert len(timings) == 1, corner_name

        for edge, kinds in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
            model = evaluate(arc["edges"][edge]["stage"], mesh_slew / 0.6, mesh_load)[:2]
            for kind, expected in zip(kinds, model):
                written = on_grid(timings[0].get_group(kind), slews, loads) * NS
                np.testing.assert_allclose(written, expected, rtol=2e-5, atol=0, err_msg=f"{corner_name} {kind}")
        compared += 1
    assert compared, f"{ARC} is excluded at every corner"


# CONTINUITY AT THE END OF THE RAMP
BOUNDARY_SLEWS = np.array([96.6, 1263.0]) * PS
STEP = 1.001
WINDOW = STEP ** np.arange(-15, 16)
AWAY = np.array([0.25, 0.25 * STEP, 4.0, 4.0 * STEP])


def ramp_end_load(stage, taus):
    """Load at which the output crosses mid rail just as the input ramp ends, per tau."""
    loads = np.geomspace(0.5 * FF, 5000 * FF, 28)
    delay, _, _ = evaluate(stage, taus[:, None], loads)
    late = delay - taus[:, None] / 2
    found = []
    for row in late:
        k = np.flatnonzero(np.diff(np.sign(row)))
        assert k.size == 1
        k = k[0]
        found.append(loads[k] - row[k] * (loads[k + 1] - loads[k]) / (row[k + 1] - row[k]))
    return np.array(found)


def relative_step(values, k):
    return abs(values[k + 1] / values[k] - 1.0)


def ramp_end_steps(task):
    """Crossings in the window and the 0.1% steps of delay and slew at the ramp-end load and away from it."""
    corner_name, edge = task
    stage = characterize.load(corner_name, CELL)["arcs"][ARC]["edges"][edge]["stage"]
    taus = BOUNDARY_SLEWS / 0.6
    far = len(WINDOW)
    loads = ramp_end_load(stage, taus)[:, None] * np.concatenate([WINDOW, AWAY])
    delay, slew, _ = evaluate(stage, taus[:, None], loads)
    rows = []
    for row, tau in enumerate(taus):
        k = np.flatnonzero(np.diff(np.sign(delay[row, :far] - tau / 2)))
        steps = [(relative_step(values, k[0]) if k.size else np.nan,
                  max(relative_step(values, far), relative_step(values, far + 2)))
                 for values in (delay[row], slew[row])]
        rows.append((tau * 0.6, k.size, steps))
    return rows


def test_continuity_where_crossing_passes_ramp_end():
    # The crossing load is bracketed on a coarse scan and then walked in 0.1% steps, and the
    # step across it must look like a 0.1% step far from it on either side.
    tasks = [(corner_name, edge) for corner_name in model_corners() for edge in ("fall", "rise")]
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        results = list(pool.map(ramp_end_steps, tasks))
    for task, rows in zip(tasks, results):
        for slew, crossings, steps in rows:
            where = (*task, f"{slew / PS:.1f} ps")
            assert crossings == 1, where
            for near, away in steps:
                assert near < 1.5 * away, (*where, near, away)


# SLOW-INPUT LIMIT
def curve_inputs(vin, vout, vdd):
    """Input at which the transfer curve's output passes 80%, 50% and 20% of the supply."""
    order = np.argsort(vout)
    return np.interp([0.8 * vdd, 0.5 * vdd, 0.2 * vdd], vout[order], vin[order])


def test_slow_input_limit_against_transfer_curve(stages, record):
    vdd = stages["fall"].vdd
    input_at_80, v_m, input_at_20 = curve_inputs(stages["fall"].curve_g, stages["fall"].curve_x, vdd)
    slowest = 2507.4 * PS
    taus = np.array([slowest, 10 * slowest]) / 0.6
    delay, slew = {}, {}
    for edge, stage in stages.items():
        delay[edge], slew[edge], _ = evaluate(stage, taus, 1 * FF)

    # At 1 fF the output trails the DC curve by some 90 ps on both edges (ngspice gives about 112 and
    # 70 ps here against +-21 ps), so half the difference of the edges isolates the threshold.
    # The bound of 1.5 mV of threshold is 5.2 ps at this slew.
    threshold_delay = (v_m - vdd / 2) * taus[0] / vdd
    bound = 1.5e-3 * taus[0] / vdd
    assert (delay["fall"][0] - delay["rise"][0]) / 2 == pytest.approx(threshold_delay, abs=bound)
    spice = {}
    for edge, entry in record["arcs"][ARC]["edges"].items():
        [point] = [r for r in entry["checks"]["training"] if r["point"] == ["grid", 6, 0]]
        assert point["slew"] == pytest.approx(slowest, rel=1e-6, abs=0) and point["load"] == pytest.approx(1 * FF, rel=1e-6, abs=0)
        spice[edge] = point["spice_delay"]
    assert (spice["fall"] - spice["rise"]) / 2 == pytest.approx(threshold_delay, abs=bound)

    # The same lag adds some 40 ps to the slew at every slow slew, a quarter of the 158 ps that the
    # curve gives at the slowest one, so the slew is held to the curve at ten times that slew.
    curve_slew = (input_at_20 - input_at_80) * taus[1] / vdd
    for edge in stages:
        assert slew[edge][1] == pytest.approx(curve_slew, rel=0.04, abs=0), edge


def test_saved_curve_against_fresh_sweep(stages, tmp_path):
    corner = kit.corner(CORNER)
    job = vtc_job(arcs(CELL)[0], corner)
    [[curve]] = run_jobs([job], workers=2, cache_path=tmp_path / "runs.sqlite")
    vin, vout = np.asarray(curve["vin"]), np.asarray(curve["vout"])
    v_m, _ = threshold(vin, vout, corner.vdd)
    fresh = curve_inputs(vin, vout, corner.vdd)
    saved = curve_inputs(stages["fall"].curve_g, stages["fall"].curve_x, corner.vdd)
    assert fresh[1] == pytest.approx(v_m, abs=1e-4)
    assert fresh == pytest.approx(saved, abs=1e-4)


# RATIO AND EXCLUSION
@pytest.mark.parametrize("spice, bound", [(100 * PS, 5 * PS), (20 * PS, 2 * PS)])
def test_ratio_either_side_of_bound(spice, bound):
    margin = 1e-3 * PS
    assert ratio(spice + bound + margin, spice) > 1.0
    assert ratio(spice - bound - margin, spice) > 1.0
    assert ratio(spice + bound - margin, spice) < 1.0
    assert ratio(spice - bound + margin, spice) < 1.0


def spice_record(model_delay, model_slew, delay_ratio, slew_ratio):
    # spice values at which the model lands on the given ratios, both on the 5% branch
    return {"slew": 100 * PS, "load": 10 * FF,
            "spice_delay": model_delay / (1 + 0.05 * delay_ratio),
            "spice_slew": model_slew / (1 + 0.05 * slew_ratio)}


@pytest.mark.parametrize("first, second, worst", [
    ((3.0, 0.5), (0.2, 2.0), 3.0),
    ((0.2, 2.0), (3.0, 0.5), 3.0),
    ((3.0, 0.5), (0.2, 4.0), 4.0),
    ((0.2, 4.0), (3.0, 0.5), 4.0),
])
def test_compare_takes_worst_ratio(monkeypatch, first, second, worst):
    model = np.array([300 * PS, 200 * PS])

    def fixed(stage, tau, load):
        return np.full(len(tau), model[0]), np.full(len(tau), model[1]), None

    monkeypatch.setattr(characterize, "evaluate", fixed)
    records = [spice_record(*model, *first), spice_record(*model, *second)]
    item = ArcEdge(kit.corner(CORNER), arcs(CELL)[0], "fall")
    assert characterize.compare(item, records) == pytest.approx(worst, rel=1e-6, abs=0)
    assert [r["delay_ratio"] for r in records] == pytest.approx([first[0], second[0]], rel=1e-6, abs=0)
    assert [r["slew_ratio"] for r in records] == pytest.approx([first[1], second[1]], rel=1e-6, abs=0)


# SAVED RECORDS
@pytest.mark.parametrize("path", [("stage", "c_m"), ("stage", "switching", "params", "vt0"), ("stage",)])
def test_garbled_record_fails_to_load(record, tmp_path, monkeypatch, path):
    data = json.loads(characterize.path_of(CORNER, CELL).read_text())
    target = data["arcs"][ARC]["edges"]["rise"]
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    garbled = characterize.path_of(CORNER, CELL)
    garbled.parent.mkdir(parents=True)
    garbled.write_text(json.dumps(data))
    with pytest.raises(KeyError, match=path[-1]):
        characterize.load(CORNER, CELL)


def test_truncated_record_fails_to_load(record, tmp_path, monkeypatch):
    text = characterize.path_of(CORNER, CELL).read_text()
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    garbled = characterize.path_of(CORNER, CELL)
    garbled.parent.mkdir(parents=True)
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(json.JSONDecodeError):
        characterize.load(CORNER, CELL)


def test_missing_record_names_make_lib(tmp_path, monkeypatch):
    monkeypatch.setattr(characterize, "MODEL_DIR", tmp_path)
    with pytest.raises(FileNotFoundError, match="make lib"):
        characterize.load(CORNER, CELL)


# COUPLING CAPACITANCE
def overlap(model):
    """Gate-drain overlap length and overlap oxide thickness of a PSP model card, pre_layout = 1."""
    card = model_card(model)
    length = float(re.search(r"\blov\s*=\s*'([-+0-9.eE]+)", card, re.I).group(1))
    thickness = float(re.search(r"\btoxovo\s*=\s*'([-+0-9.eE]+)", card, re.I).group(1))
    return length, thickness


def test_coupling_against_overlap(stages):
    hand = 0.0
    for device in read_cell(CELL).devices:
        length, thickness = overlap(MODEL_CARDS[device.model])
        _, permittivity = oxide(MODEL_CARDS[device.model])
        hand += permittivity * EPSILON_0 / thickness * length * device.w

    # overlap alone, 1.66 fF; fringe and the drain end of the channel add to the measured charge
    for edge, stage in stages.items():
        assert 0.8 < stage.c_m / hand < 1.6, (edge, stage.c_m, hand)
