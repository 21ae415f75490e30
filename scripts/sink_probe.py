import argparse
import sys

from zirc import kit
from zirc.dcalc import bench, reference, sample, sinks
from zirc.model.calibrate import ratio
from zirc.nets import moments
from zirc.spice.deck import corner_header
from zirc.spice.pool import run_jobs

PS = 1e-12
OPTIONS = ("least", "whole", "pin slew", "own slew", "own slew again")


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
                   "pin slew": (point.at("delay", pin_slew), point.at("slew", pin_slew))}
        found = {name: _figures(crossings, duration, *pair) for name, pair in choices.items()}
        # each sink's pins at its own slew, and once more to show how far that has settled
        for name, before in (("own slew", "pin slew"), ("own slew again", "own slew")):
            own = [values[1] for values in found[before]]
            found[name] = _figures(crossings, duration,
                                   *sinks.own_pins(point.tree, point.sinks, corner, point.output_edge, own))
        chosen = sinks.at_own_slews(tree, point.record, point.slew, point.input_edge, point.arc.name, charge,
                                    point.tree, point.sinks, corner, pin_slew)
        if [(t.delay, t.slew) for t in chosen] != [values[:2] for values in found["own slew"]]:
            raise SystemExit(f"{point.key} at {corner.name}: at_own_slews differs from the probe's own slew")
        for index, (pin, measured) in enumerate(zip(point.tree.sinks, spice)):
            rows.append((point, pin, measured, {name: found[name][index] for name in OPTIONS}))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ladder sink delay and slew against ngspice at every sink of the "
                                     "CI sample, for each choice of sink pins in the transfer moments")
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
