import json
import os
import shutil
from dataclasses import dataclass, field

import numpy as np

from zirc import kit
from zirc.devices import fit as device_fit
from zirc.flow import sample
from zirc.flow.jobs.chain import back_jobs, back_terms, chain_jobs, chain_terms
from zirc.flow.jobs.charge import RAMP_SLEWS, charge_job
from zirc.flow.jobs.drive import drive_job
from zirc.flow.jobs.levels import levels_job, link_levels_job
from zirc.flow.jobs.link import link_jobs, link_terms, stacked_links
from zirc.flow.jobs.stack import stack_jobs, stack_terms
from zirc.flow.jobs.transfer import stage_vtc_job, vtc_job
from zirc.flow.jobs.transient import tran_job
from zirc.liberty.header import shipped_index
from zirc.model import integration, kernel
from zirc.model.arcs import EDGES, arcs
from zirc.model.calibrate import calibrate, ratio
from zirc.model.chain import Chain, build_chain
from zirc.model.inverter import Stage, evaluate
from zirc.model.stage import build, with_side
from zirc.spice.pool import fork_map, run_jobs

NS, PF = 1e-9, 1e-12
MODEL_DIR = kit.ROOT / "build" / "model"


@dataclass
class ArcEdge:
    corner: kit.Corner
    arc: object
    edge: str
    stage: Stage = None
    calibration: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)    # name -> list of point records

    @property
    def key(self):
        return f"{self.arc.name}/{self.edge}"


def grid(cell):
    slews, loads = shipped_index(cell)
    return np.asarray(slews) * NS, np.asarray(loads) * PF


def points_of(cell, names):
    slews, loads = grid(cell)
    return [sample.coordinates(p, slews, loads) for p in names]


def predict(stage, points):
    """Model delay and slew, used only to size the ngspice runs."""
    slews = np.array([s for s, _ in points])
    loads = np.array([c for _, c in points])
    delay, slew, _ = evaluate(stage, slews / 0.6, loads)
    return [(s, c, abs(d), abs(o)) for s, c, d, o in zip(slews, loads, delay, slew)]


def _predict(task):
    return predict(*task)


def spice_points(items, names, workers, header=None, netlist=None, label="", progress=None):
    """ngspice delay and slew at the named points of every arc-edge."""
    sizes = model_map(_predict, [(item.stage, points_of(item.arc.cell, names)) for item in items], workers)
    jobs = [tran_job(item.arc, item.corner, item.edge, sized, header, netlist, label)
            for item, sized in zip(items, sizes)]
    results = run_jobs(jobs, workers, progress=progress)
    out = []
    for item, result in zip(items, results):
        points = points_of(item.arc.cell, names)
        out.append([{"point": list(name), "slew": s, "load": c, "spice_delay": r["delay"], "spice_slew": r["slew"]}
                    for name, (s, c), r in zip(names, points, result)])
    return out


def compare(item, records):
    """Model against ngspice on the records, each given its ratios."""
    slews = np.array([r["slew"] for r in records])
    loads = np.array([r["load"] for r in records])
    delay, slew, _ = evaluate(item.stage, slews / 0.6, loads)
    for record, d, s in zip(records, delay, slew):
        record["model_delay"], record["model_slew"] = float(d), float(s)
        record["delay_ratio"] = float(ratio(d, record["spice_delay"]))
        record["slew_ratio"] = float(ratio(s, record["spice_slew"]))
    return max(max(r["delay_ratio"], r["slew_ratio"]) for r in records)


def _calibrate(task):
    stage, records = task
    tau = np.array([r["slew"] for r in records]) / 0.6
    loads = np.array([r["load"] for r in records])
    delay = np.array([r["spice_delay"] for r in records])
    slew = np.array([r["spice_slew"] for r in records])
    result = calibrate(stage, tau, loads, delay, slew)
    return stage, result


def _fit(item):
    """Calibration, its training comparison and the integration check of one arc-edge, in a worker."""
    item.stage, item.calibration = _calibrate((item.stage, item.checks["training"]))
    compare(item, item.checks["training"])
    item.calibration["integration_worst_ratio"] = integration.check(
        f"{item.arc.name}/{item.edge} at {item.corner.name}", item.stage,
        points_of(item.arc.cell, sample.CI_SAMPLE))
    return item


def _compare(task):
    item, records = task
    return records, compare(item, records)


def model_map(function, tasks, workers=None):
    """Model work spread over forked workers, results in the order of the tasks."""
    workers = min(workers or os.cpu_count(), len(tasks))
    if workers <= 1:
        return [function(task) for task in tasks]
    kernel.prepare()
    return fork_map(function, tasks, workers)


# MEASUREMENTS
def measure(corners, cells, workers, fits, progress=None):
    """Transfer curves, input charges and the stack terms of every arc and input edge.

    The DC levels of the internal nets are run first, because the node charge,
    injection and coupling decks hold or drive the nets from those levels.
    A chain arc has a transfer curve and a coupling per stage and a capacitance
    per inner net, and each of its stacked links has its own levels and stack terms.
    """
    edges = [(corner, arc, rising) for corner in corners for cell in cells for arc in arcs(cell)
             for rising in (True, False)]
    link_indices = [[link.index for link in stacked_links(arc, rising)] if arc.stages > 1 else []
                    for _, arc, rising in edges]
    level_jobs = [levels_job(arc, corner, rising) for corner, arc, rising in edges]
    level_jobs += [link_levels_job(arc, corner, index, rising)
                   for (corner, arc, rising), indices in zip(edges, link_indices) for index in indices]
    stage_curves = [(corner, arc, index) for corner in corners for cell in cells for arc in arcs(cell)
                    if arc.stages > 1 for index in range(arc.stages)]
    level_jobs += [stage_vtc_job(arc, corner, index) for corner, arc, index in stage_curves]
    found = iter(run_jobs(level_jobs, workers))
    levels = [next(found) for _ in edges]
    link_levels = [{index: next(found)[0]["nodes"] for index in indices} for indices in link_indices]
    measured = {(corner.name, arc.name, f"vtc_{index}"): next(found)[0] for corner, arc, index in stage_curves}

    jobs, keys, plans = [], [], []
    for corner in corners:
        for cell in cells:
            for arc in arcs(cell):
                if arc.stages == 1:
                    jobs.append(vtc_job(arc, corner))
                    keys.append((corner.name, arc.name, "vtc"))
    for (corner, arc, rising), [level], own in zip(edges, levels, link_levels):
        edge = "rise" if rising else "fall"
        # only the pin's first arc carries its levels into the record
        jobs.append(charge_job(arc, corner, rising, ramps=arc.name in first_arcs(arc.cell)))
        keys.append((corner.name, arc.name, f"charge_{edge}"))
        # groups of runs, in this order: chain, drive, stack node charge, stack terms
        if arc.stages == 1:
            backs, groups = None, [[], [], []]
            plan, stack = stack_jobs(arc, corner, rising, level["nodes"])
        else:
            curves = [measured[(corner.name, arc.name, f"vtc_{index}")] for index in range(arc.stages)]
            backs, back = back_jobs(arc, corner, rising, level["nodes"])
            groups = [chain_jobs(arc, corner, rising, level["nodes"]),
                      [drive_job(arc, corner, index, rising, curves) for index in range(arc.stages - 1)], back]
            plan, stack = link_jobs(arc, corner, rising, own)
        groups.append(stack)
        plans.append((corner, arc, edge, plan, backs, level["nodes"], own, len(jobs), [len(g) for g in groups]))
        for group in groups:
            jobs.extend(group)
            keys.extend([None] * len(group))
    results = run_jobs(jobs, workers, progress=progress)

    measured |= {key: result[0] for key, result in zip(keys, results) if key}
    for key, result in zip(keys, results):
        if key and key[2].startswith("charge_"):
            measured[key] = {**result[0], "ramps": result[1:]}
    for corner, arc, edge, plan, backs, level, own, first, sizes in plans:
        ends = np.cumsum([first, *sizes])
        chained, drove, backed, stacked = (results[start:end] for start, end in zip(ends[:-1], ends[1:]))
        if arc.stages == 1:
            measured[(corner.name, arc.name, f"stack_{edge}")] = stack_terms(plan, level, [r[0] for r in stacked])
        else:
            terms = chain_terms(arc, [r[0] for r in chained], rising)
            terms["drive"] = drove
            terms["back"] = back_terms(arc, backs, [r[0] for r in backed])
            terms["links"] = link_terms(arc, plan, own, [r[0] for r in stacked])
            measured[(corner.name, arc.name, f"chain_{edge}")] = terms
    return measured


def model_of(corner, arc, edge, fits, measured):
    """Stage or chain of one arc and output edge from the measurements."""
    input_edge = "rise" if arc.input_rises(edge) else "fall"
    if arc.stages > 1:
        curves = [measured[(corner.name, arc.name, f"vtc_{k}")] for k in range(arc.stages)]
        terms = measured[(corner.name, arc.name, f"chain_{input_edge}")]
        return build_chain(arc, edge, fits[corner.name], corner.vdd, terms, curves)
    vtc = measured[(corner.name, arc.name, "vtc")]
    terms = measured[(corner.name, arc.name, f"stack_{input_edge}")]
    return build(arc, edge, fits[corner.name], corner.vdd, terms["c_m"], vtc["vin"], vtc["vout"], terms["nodes"])


def stages(corners, cells, fits, measured):
    items = []
    for corner in corners:
        for cell in cells:
            for arc in arcs(cell):
                for edge in EDGES:
                    stage = side_net_of(corner, arc, edge, model_of(corner, arc, edge, fits, measured), measured)
                    items.append(ArcEdge(corner, arc, edge, stage))
    return items


def side_net_of(corner, arc, edge, stage, measured):
    """The stage of a one-stage arc with its side net as a state, its charge from the node run of the int plan."""
    if arc.stages > 1:
        return stage
    input_edge = "rise" if arc.input_rises(edge) else "fall"
    return with_side(stage, arc, edge, measured[(corner.name, arc.name, f"stack_{input_edge}")]["nodes"])


def characterize(corners, cells, workers=None, progress=None):
    """progress, if given, has phase(text) giving an object with start(total), advance(count) and stop(),
    and lap(text), which prints the wall time since the last lap."""
    workers = workers or os.cpu_count()
    fits, misses = {}, {}
    for corner in corners:
        try:
            fits[corner.name] = device_fit.load(corner.name)
        except device_fit.DeviceMiss as miss:
            misses[corner.name] = str(miss)
    live = [c for c in corners if c.name in fits]

    bar = progress.phase if progress else (lambda text: None)
    lap = progress.lap if progress else (lambda text: None)
    measured = measure(live, cells, workers, fits, bar("transfer curves and charges"))
    items = stages(live, cells, fits, measured)
    lap("measurements")

    training = spice_points(items, sample.TRAINING_POINTS, workers, label="training",
                            progress=bar("training transients"))
    for item, records in zip(items, training):
        item.checks["training"] = records
    lap("training transients")

    items = model_map(_fit, items, workers)
    lap("calibration")

    held = spice_points(items, sample.DECISION_SAMPLE, workers, label="decision",
                        progress=bar("decision sample"))
    lap("decision transients")
    compared = model_map(_compare, list(zip(items, held)), workers)
    lap("decision comparison")
    for item, (records, worst) in zip(items, compared):
        item.checks["decision"] = records
        item.calibration["decision_worst_ratio"] = worst

    for corner in live:
        save(corner, [i for i in items if i.corner.name == corner.name], measured, cells)
    return items, misses


# RECORDS
def path_of(corner_name, cell):
    return MODEL_DIR / corner_name / f"{cell}.json"


def first_arcs(cell):
    """Names of the first arc from each input pin of the cell, whose charge runs give the pin's record."""
    first = {}
    for arc in arcs(cell):
        first.setdefault(arc.pin, arc.name)
    return set(first.values())


def pin_levels(run, where):
    ramps = run.get("ramps", [])
    if len(ramps) != len(RAMP_SLEWS):
        raise RuntimeError(f"{where}: charge run has {len(ramps)} ramps where {len(RAMP_SLEWS)} are wanted")
    return {"slews": list(RAMP_SLEWS), "levels": [ramp["levels"] for ramp in ramps]}


def save(corner, items, measured, cells):
    for cell in cells:
        record = {"corner": corner.name, "cell": cell, "arcs": {}, "pins": {}, "pin_levels": {}}
        for arc in arcs(cell):
            runs = {edge: measured[(corner.name, arc.name, f"charge_{edge}")] for edge in ("rise", "fall")}
            if arc.name in first_arcs(cell):
                record["pins"][arc.pin] = {edge: abs(run["charge"]) / corner.vdd for edge, run in runs.items()}
                # charge drawn by the times the input is 20, 50 and 80% through its swing, at each ramp
                record["pin_levels"][arc.pin] = {edge: pin_levels(run, f"{arc.name} {edge} at {corner.name}")
                                                 for edge, run in runs.items()}
            entry = {"pin": arc.pin, "output": arc.output, "sides": [list(s) for s in arc.sides],
                     "sense": arc.sense, "chain": list(arc.chain), "edges": {}}
            for item in items:
                if item.arc == arc:
                    entry["edges"][item.edge] = {"stage": item.stage.as_dict(), "calibration": item.calibration,
                                                 "checks": item.checks}
            record["arcs"][arc.name] = entry
        path = path_of(corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial")
        partial.write_text(json.dumps(record, indent=1))
        partial.replace(path)


def remove(corner_name):
    """Every model record of the corner, so that no reader takes a stale one."""
    shutil.rmtree(MODEL_DIR / corner_name, ignore_errors=True)


def load(corner_name, cell):
    path = path_of(corner_name, cell)
    if not path.is_file():
        raise FileNotFoundError(f"no model of {cell} at {corner_name}: {path} is missing (run `make lib`)")
    record = json.loads(path.read_text())
    for entry in record["arcs"].values():
        for edge in entry["edges"].values():
            edge["stage"] = model_from_dict(edge["stage"])
    return record


def model_from_dict(data):
    return Chain.from_dict(data) if "chain" in data else Stage.from_dict(data)
