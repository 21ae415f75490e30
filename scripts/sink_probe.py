"""Ladder sink delay and slew against ngspice at every sink of the CI sample, for each choice of the sink pins
that the transfer moments take.

Run from the repository root: PYTHONPATH=. .venv/bin/python scripts/sink_probe.py [--corner NAME ...] [--workers 2]
"""
import argparse
import sys
from dataclasses import replace

from zirc import kit
from zirc.dcalc import bench, reference, sample, sinks
from zirc.model.calibrate import ratio
from zirc.nets import moments
from zirc.nets.tree import Tree
from zirc.spice.deck import corner_header
from zirc.spice.pool import run_jobs

PS = 1e-12
OPTIONS = ("least", "whole", "q50/q20-q80", "own slew")


def _own(point, slews):
    """q50 and q20-q80 pins with each sink at its own input slew, as (delay tree, slew tree)."""
    trees = []
    for kind in ("delay", "slew"):
        pins = [replace(pin, capacitance=sample.pin_capacitance(record, point.corner, pin.pin, point.output_edge,
                                                                kind, own))
                for pin, record, own in zip(point.tree.sinks, point.sinks, slews)]
        tree = point.tree
        trees.append(Tree(tree.name, tree.family, tree.driver, list(tree.segments), dict(tree.capacitance), pins))
    return trees


def _figures(crossings, duration, delay_tree, slew_tree):
    pairs = zip(moments.transfer(delay_tree), moments.transfer(slew_tree))
    return [sinks.figures(crossings, sinks.SWING, duration / 2, a, b) for a, b in pairs]


def probe(corner, workers):
    plan = sample.of_corner(corner)
    header, netlist = corner_header(corner), str(kit.cell_spice())
    results = run_jobs([reference.job(point, header, netlist) for point in plan.points], workers)
    rows = []
    for point, result in zip(plan.points, results):
        spice = result[0]["sinks"]
        _, pin_slew, _ = bench._calculate(point)
        tree, charge = point.charged(pin_slew)
        crossings, duration = sinks.pin_crossings(tree, point.record, point.slew, point.input_edge, point.arc.name,
                                                  charge)
        choices = {"least": (tree, tree), "whole": (point.tree, point.tree),
                   "q50/q20-q80": (point.at("delay", pin_slew), point.at("slew", pin_slew))}
        found = {name: _figures(crossings, duration, *pair) for name, pair in choices.items()}
        own = [values[1] for values in found["q50/q20-q80"]]
        found["own slew"] = _figures(crossings, duration, *_own(point, own))
        for index, (pin, measured) in enumerate(zip(point.tree.sinks, spice)):
            rows.append((point, pin, measured, {name: found[name][index] for name in OPTIONS}))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    corners = [c for c in kit.corners() if not args.corner or c.name in args.corner]

    table = []
    for corner in corners:
        rows = probe(corner, args.workers)
        worst = {}
        for point, pin, measured, found in rows:
            line = [f"{corner.name} {point.key} {pin.instance}/{pin.pin} ngspice {measured['delay'] / PS:.2f} "
                    f"{measured['slew'] / PS:.2f}"]
            for name, (delay, slew, d2m, peri, poles, note) in found.items():
                figures = {"delay": delay, "slew": slew, "d2m": d2m, "peri": peri}
                ratios = {kind: float(ratio(value, measured["slew" if kind in ("slew", "peri") else "delay"]))
                          for kind, value in figures.items()}
                for kind, value in ratios.items():
                    key = (name, kind)
                    if key not in worst or value > worst[key][0]:
                        worst[key] = (value, f"{point.key} {pin.instance}")
                line.append(f"{name} {delay / PS:.2f} ({ratios['delay']:.2f}) {slew / PS:.2f} "
                            f"({ratios['slew']:.2f}) d2m {ratios['d2m']:.2f} peri {ratios['peri']:.2f} "
                            f"poles {poles[0]}{poles[1]}" + (f" [{note}]" if note else ""))
            print(" | ".join(line))
        fallbacks = sum(1 for _, _, _, found in rows for name in OPTIONS if found[name][5])
        print(f"# {corner.name}: {len(rows)} sinks, one-pole fallbacks over all options {fallbacks}")
        for key, (value, where) in worst.items():
            print(f"# {corner.name} worst {key[0]} {key[1]} {value:.2f} on {where}")
        table.append((corner.name, worst))
        sys.stdout.flush()

    kinds = ("delay", "slew", "d2m", "peri")
    print("| corner | " + " | ".join(f"{name} {kind}" for name in OPTIONS for kind in kinds) + " |")
    for name, worst in table:
        print(f"| {name} | " + " | ".join(f"{worst[(option, kind)][0]:.2f}" for option in OPTIONS for kind in kinds)
              + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
