import os

import numpy as np

from zirc.cells import switch
from zirc.flow.jobs.transient import tran_job
from zirc.flow.library import NS, PF, TABLE
from zirc.liberty import interp, read
from zirc.liberty.header import text
from zirc.model.arcs import arcs
from zirc.model.calibrate import ratio
from zirc.spice.pool import run_jobs


class DefaultError(ValueError):
    pass


def default_groups(path, cell):
    """{pin: (default tables, {when: tables})} for every input pin that has a group without when beside
    groups with one."""
    group = read.library(path)
    cells = group.get_groups("cell", cell)
    if len(cells) != 1:
        raise DefaultError(f"{path} has {len(cells)} cells named {cell}")
    found = {}
    for output in cells[0].get_groups("pin"):
        for timing in output.get_groups("timing"):
            pin = text(timing.get("related_pin", ""))
            found.setdefault(pin, []).append(text(timing["when"]) if "when" in timing else None)

    groups = {}
    for pin, conditions in found.items():
        states = [c for c in conditions if c is not None]
        if None not in conditions or not states:
            continue
        groups[pin] = (read.timing_tables(path, cell, pin),
                       {when: read.timing_tables(path, cell, pin, when) for when in states})
    return groups


def values_at(tables, edge, slew_ns, load_pf):
    """Delay and transition of one edge, in ns, read as OpenSTA reads them."""
    return tuple(float(interp.lookup(*tables[kind], slew_ns, load_pf)) for kind in TABLE[edge])


def judge(delay, slew, state_delays, state_slews):
    """Ratios of a default group's delay to its slowest state and of its transition to the nearest state."""
    state_delays, state_slews = np.asarray(state_delays, float), np.asarray(state_slews, float)
    if state_delays.ndim != 1 or state_delays.size == 0 or state_delays.shape != state_slews.shape:
        raise DefaultError(f"expected one delay and slew per side state, got {state_delays.shape} "
                           f"and {state_slews.shape}")
    figures = np.concatenate([[delay, slew], state_delays, state_slews])
    if not np.all(np.isfinite(figures)) or np.any(figures <= 0):
        raise DefaultError(f"delays and slews must be positive and finite, got {figures.tolist()}")
    return float(ratio(delay, state_delays.max())), float(ratio(slew, state_slews).min())


def centre(index_1, index_2, i, j):
    return (index_1[i] * index_1[i + 1]) ** 0.5, (index_2[j] * index_2[j + 1]) ** 0.5


def probe_points(default, states, edge, named=(), count=2):
    """The last cell centre of the table and the count centres where the default reads furthest from its
    states' own tables, with any named points, as (slew ns, load pF)."""
    index_1, index_2 = default[TABLE[edge][0]][:2]
    if len(index_1) < 2 or len(index_2) < 2:
        raise DefaultError(f"a {len(index_1)}x{len(index_2)} table has no point between its grid points")
    gaps = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            point = centre(index_1, index_2, i, j)
            delay, slew = values_at(default, edge, *point)
            own = np.array([values_at(tables, edge, *point) for tables in states.values()]) * NS
            gaps.append((max(judge(delay * NS, slew * NS, own[:, 0], own[:, 1])), (i, j)))
    gaps.sort(key=lambda gap: -gap[0])
    cells = [(len(index_1) - 2, len(index_2) - 2)]
    cells += [cell for _, cell in gaps if cell not in cells][:count]
    return [centre(index_1, index_2, i, j) for i, j in cells] + [tuple(p) for p in named]


def check(corner, path, cells, named=None, workers=None):
    """Every default group of the Liberty at its probe points against ngspice of each of its side states.

    Returns rows (cell, pin, edge, slew ns, load pF, delay ratio, transition ratio, default, ngspice).
    """
    named = named or {}
    plans, jobs = [], []
    for cell in cells:
        by_condition = {a.condition: (a.pin, tuple(a.side)) for a in switch.arcs(cell)}
        model = {(arc.pin, arc.sides): arc for arc in arcs(cell)}
        for pin, (default, states) in default_groups(path, cell).items():
            unknown = sorted(set(states) - set(by_condition))
            if unknown:
                raise DefaultError(f"{path}: {cell} {pin} has when {', '.join(unknown)}, no side state of the cell")
            for edge in TABLE:
                points = probe_points(default, states, edge, named.get((cell, pin), ()))
                first = len(jobs)
                for when, tables in states.items():
                    runs = [(s * NS, l * PF, *(v * NS for v in values_at(tables, edge, s, l))) for s, l in points]
                    jobs.append(tran_job(model[by_condition[when]], corner, edge, runs, label="default"))
                plans.append((cell, pin, edge, default, points, range(first, len(jobs))))

    workers = workers or len(os.sched_getaffinity(0))
    results = run_jobs(jobs, workers)
    rows = []
    for cell, pin, edge, default, points, span in plans:
        for k, point in enumerate(points):
            delay, slew = values_at(default, edge, *point)
            spice = [(results[j][k]["delay"], results[j][k]["slew"]) for j in span]
            delays, slews = (np.array(column) for column in zip(*spice))
            delay_ratio, slew_ratio = judge(delay * NS, slew * NS, delays, slews)
            rows.append((cell, pin, edge, *point, delay_ratio, slew_ratio, (delay, slew),
                         [(d / NS, s / NS) for d, s in spice]))
    return rows
