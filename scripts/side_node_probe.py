import argparse
import sys

import numpy as np

from zirc import kit
from zirc.flow import characterize
from zirc.flow.jobs.probe import internal_nodes
from zirc.flow.jobs.stack import node_job
from zirc.flow.jobs.side import crossing, figures, side_job
from zirc.model import trace
from zirc.model.trace import side_state_waves
from zirc.model.arcs import arcs
from zirc.model.chain import Chain
from zirc.model.kernel import _net_capacitance
from zirc.model.stage import link_edge, links, side_nets, with_side
from zirc.spice.pool import run_jobs

POINTS = ((0, 0), (6, 1))   # grid (slew, load): fastest into the smallest, slowest into the second


def side_of(arc, edge):
    """Side net, the name of its device and the net it joins, from the stage that holds it."""
    if arc.stages == 1:
        [(net, device)] = side_nets(arc, edge)
        return net, device.name, arc.output
    link = links(arc, edge)[0]
    [(net, device)] = side_nets(link, link_edge(arc, 0, edge))
    return net, device.name, link.output


def model_traces(model, arc, edge, tau, load):
    """Physical volts of each stage's output, by name, on the kernel's crossings."""
    vdd = model.vdd
    if isinstance(model, Chain):
        waves = trace.chain_waves(model, tau, load)
        names = arc.chain
        edges = [link_edge(arc, k, edge) for k in range(len(names))]
    else:
        waves, names, edges = trace.stage_waves(model, tau, load), (arc.output,), (edge,)
    return {name: (t, v if e == "fall" else vdd - v) for name, (t, v), e in zip(names, waves, edges)}


def model_net_capacitance(model, traces, arc, edge):
    """Mean charge per volt that the model gives the joined inner net over its swing, and its range, in F."""
    if not isinstance(model, Chain):
        return None
    net, following = arc.chain[0], arc.chain[1]
    t_net, v_net = traces[net]
    t_next, v_next = traces[following]
    vdd = model.vdd
    own = v_net if link_edge(arc, 0, edge) == "fall" else vdd - v_net
    after = np.interp(t_net, t_next, v_next)
    next_own = after if link_edge(arc, 1, edge) == "fall" else vdd - after
    values = np.array([_net_capacitance(model.capacitance[0], y, x, vdd) for y, x in zip(own, next_own)])
    return float(np.mean(values)), float(values.min()), float(values.max())


def probe(arc_name, edge, corner, point, jobs):
    arc = next(a for a in arcs(arc_name.split("/")[0]) if a.name == arc_name)
    side, device, joined = side_of(arc, edge)
    slews, loads = characterize.grid(arc.cell)
    slew, load = slews[point[0]], loads[point[1]]
    tau, vdd = slew / 0.6, corner.vdd
    stop = 1.3 * tau + 400e-12
    [[spice]] = run_jobs([side_job(arc, corner, edge, slew, load, side, device, max(0.05e-12, tau / 3000), stop)],
                         jobs, use_cache=False)
    time = np.asarray(spice["time"])
    waves = {k: np.asarray(v) for k, v in spice.items() if k not in ("time", "cpu_s", "wall_s")}
    waves[arc.output] = waves.pop("out")

    # large-signal charge of the side net over its own swing, the joined net at mid rail and the rest settled
    vin = vdd if arc.input_rises(edge) else 0.0
    holds = {n: float(waves[n][-1]) for n in internal_nodes(arc.cell) if n != side}
    vout = vdd / 2 if joined == arc.output else float(waves[arc.output][-1])
    if joined != arc.output:
        holds[joined] = vdd / 2
    [[held]] = run_jobs([node_job(arc, corner, side, {side}, None, (float(waves[side][0]), float(waves[side][-1])),
                                  vin, vout, holds)], jobs, use_cache=False)
    model = characterize.load(corner.name, arc.cell)["arcs"][arc.name]["edges"][edge]["stage"]
    traces = model_traces(model, arc, edge, tau, load)

    rows = {}
    for name in dict.fromkeys((side, joined, arc.output)):
        wave = waves[name]
        rail = name != side
        low, high = (wave[0], wave[-1]) if not rail else ((0.0, vdd) if wave[-1] > wave[0] else (vdd, 0.0))
        delay, ramp, t50 = figures(time, wave, tau, low, high)
        row = {"ngspice": (delay, ramp), "t50": t50, "from": wave[0], "to": wave[-1]}
        if name in traces:
            t, v = traces[name]
            order = np.argsort(t)
            row["model"] = figures(t[order], v[order], tau, low, high)[:2]
        rows[name] = row

    # lag of the side node behind the joined one, and the charge through its device
    t50 = rows[joined]["t50"]
    gap = np.interp(t50, time, waves[side]) - np.interp(t50, time, waves[joined])
    lag = rows[side]["t50"] - t50
    middle = crossing(time, waves[side], vdd / 2) - t50
    charge = float(np.trapezoid(waves["i_side"], time))
    swing = waves[side][-1] - waves[side][0]
    c_net = model_net_capacitance(model, traces, arc, edge)
    return {"arc": arc, "slew": slew, "load": load, "rows": rows, "lag": lag, "middle": middle, "gap": gap, "charge": charge,
            "swing": swing, "c_net": c_net, "c_side": held["capacitance"], "model": model, "side": side, "joined": joined, "device": device,
            "time": time, "waves": waves, "traces": traces, "tau": tau}


def report(result, edge, samples):
    arc, rows = result["arc"], result["rows"]
    print(f"### {arc.name}, {arc.output} {edge}, {result['slew'] * 1e12:.1f} ps into {result['load'] * 1e15:.1f} fF")
    print()
    print("| node | levels V | ngspice delay ps | ngspice 20-80 ps | model delay ps | model 20-80 ps |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        model = row.get("model")
        cells = [f"{v * 1e12:.1f}" for v in row["ngspice"]]
        cells += [f"{v * 1e12:.1f}" for v in model] if model else ["", ""]
        print(f"| {name} | {row['from']:.3f} to {row['to']:.3f} | " + " | ".join(cells) + " |")
    print()
    q = result["charge"]
    c_side = result["c_side"]
    print(f"{result['side']} crosses mid rail {result['middle'] * 1e12:.1f} ps after {result['joined']} and the "
          f"middle of its own swing {result['lag'] * 1e12:.1f} ps after {result['joined']}'s 50%, and stands "
          f"{result['gap'] * 1e3:+.0f} mV from it when {result['joined']} crosses mid rail. Its large-signal "
          f"capacitance is {c_side * 1e15:.2f} fF, so it moves {c_side * result['swing'] * 1e15:+.3f} fC through "
          f"{result['device']} over {result['swing']:+.3f} V, of which {q * 1e15:+.3f} fC reaches the side net "
          f"from outside {result['device']}.")
    if result["c_net"]:
        mean, low, high = result["c_net"]
        print(f"The model gives {result['joined']} {mean * 1e15:.2f} fF on the mean over its swing "
              f"({low * 1e15:.2f} to {high * 1e15:.2f} fF).")
    elif getattr(result["model"], "side", None) is not None:
        model = result["model"]
        print(f"The model carries {result['side']} as a state: C_side {model.c_side * 1e15:.2f} fF from "
              f"{model.side0:.3f} V in stage coordinates, c_int {model.c_int * 1e15:.2f} fF beside c_m "
              f"{model.c_m * 1e15:.2f} fF and c_p {model.c_p * 1e15:.2f} fF, short-circuit weight {model.sc:.2f}, "
              f"drive {model.drive:.3f}.")
    else:
        model = result["model"]
        print(f"The model folds {result['side']} into the output's fixed charge: c_int {model.c_int * 1e15:.2f} fF "
              f"beside c_m {model.c_m * 1e15:.2f} fF and c_p {model.c_p * 1e15:.2f} fF, short-circuit weight "
              f"{model.sc:.2f}, drive {model.drive:.3f}.")
    if samples:
        time, waves, traces = result["time"], result["waves"], result["traces"]
        names = list(dict.fromkeys((result["side"], result["joined"], arc.output)))
        modelled = [n for n in dict.fromkeys((result["joined"], arc.output)) if n in traces]
        print()
        print("| t ps | input | " + " | ".join(names) + " | " + " | ".join(f"model {n}" for n in modelled) + " |")
        print("|---" * (2 + len(names) + len(modelled)) + "|")
        joined, out = result["rows"][result["joined"]], result["rows"][arc.output]
        first = joined["t50"] - 1.5 * joined["ngspice"][1]
        last = out["t50"] + 1.5 * out["ngspice"][1]
        for t in np.linspace(first, last, samples):
            row = [np.interp(t, time, waves["in"])] + [np.interp(t, time, waves[n]) for n in names]
            for n in modelled:
                tm, vm = traces[n]
                order = np.argsort(tm)
                row.append(np.interp(t, tm[order], vm[order]))
            print(f"| {t * 1e12:.1f} | " + " | ".join(f"{v:.3f}" for v in row) + " |")
    print()


def main():
    parser = argparse.ArgumentParser(description="side node, joined net and output, ngspice against the model")
    parser.add_argument("arcs", nargs="*", default=["sg13g2_mux2_1/A0_A10_S0", "sg13g2_a21oi_1/B1_A11_A20"])
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--edges", default="fall,rise", help="output edges")
    parser.add_argument("--waves", action="store_true", help="print sampled waveforms as well")
    parser.add_argument("--state", action="store_true", help="the side net's trace with the side state, one-stage arcs")
    parser.add_argument("--kernel", action="store_true", help="the one-stage side state in the kernel, refitted")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corner = kit.corner(args.corner)
    if args.kernel:
        for name in args.arcs:
            for edge in args.edges.split(","):
                kernel_state(name, edge, corner, args.jobs)
        return 0
    if args.state:
        for name in args.arcs:
            for edge in args.edges.split(","):
                for point in POINTS:
                    side_trace(name, edge, corner, point, args.jobs)
        return 0
    samples = 9 if args.waves else 0
    for name in args.arcs:
        for edge in args.edges.split(","):
            for point in POINTS:
                report(probe(name, edge, corner, point, args.jobs), edge, samples)
    return 0



def refitted(stage, training):
    """A copy of the stage calibrated again on the record's training points, and the fit."""
    import copy

    from zirc.model.calibrate import calibrate

    out = copy.deepcopy(stage)
    fit = calibrate(out, np.array([r["slew"] for r in training]) / 0.6, np.array([r["load"] for r in training]),
                    np.array([r["spice_delay"] for r in training]), np.array([r["spice_slew"] for r in training]))
    return out, fit


def side_trace(arc_name, edge, corner, point, jobs):
    """ngspice against the side state, with the recorded factors and refitted, output and side net."""
    arc = next(a for a in arcs(arc_name.split("/")[0]) if a.name == arc_name)
    result = probe(arc_name, edge, corner, point, jobs)
    stage = with_side(result["model"], arc, edge, measured_nodes(arc, corner, edge, jobs))
    training = characterize.load(corner.name, arc.cell)["arcs"][arc.name]["edges"][edge]["checks"]["training"]
    vdd, tau, side = corner.vdd, result["tau"], result["side"]
    time, waves = result["time"], result["waves"]
    print(f"### {arc.name}, {arc.output} {edge}, {result['slew'] * 1e12:.1f} ps into {result['load'] * 1e15:.1f} fF, "
          f"{side} as a state ({stage.c_side * 1e15:.2f} fF)")
    print()
    print(f"| model | {arc.output} delay ps | {arc.output} 20-80 ps | {side} delay ps | {side} 20-80 ps |")
    print("|---|---|---|---|---|")
    rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ends = (waves[side][0], waves[side][-1])
    rows = [("ngspice", time, waves[arc.output], waves[side])]
    for label, model in (("side state, recorded factors", stage), ("side state, refitted", refitted(stage, training)[0])):
        t, out, node = side_state_waves(model, tau, result["load"], float(time[-1]))
        rows.append((label, t, *((vdd - out, vdd - node) if edge == "rise" else (out, node))))
    for label, time_of, y, z in rows:
        cells = [*figures(time_of, y, tau, *rail)[:2], *figures(time_of, z, tau, *ends)[:2]]
        print(f"| {label} | " + " | ".join(f"{v * 1e12:.1f}" for v in cells) + " |")
    print()


# SIDE STATE IN THE KERNEL
def measured_nodes(arc, corner, edge, jobs):
    """DC levels and node charges of a one-stage arc-edge, from the flow's own levels and stack decks."""
    from zirc.flow.jobs.levels import levels_job
    from zirc.flow.jobs.stack import stack_jobs, stack_terms

    rising = arc.input_rises(edge)
    [[level]] = run_jobs([levels_job(arc, corner, rising)], jobs, use_cache=False)
    plan, stack = stack_jobs(arc, corner, rising, level["nodes"])
    results = run_jobs(stack, jobs, use_cache=False)
    return stack_terms(plan, level["nodes"], [r[0] for r in results])["nodes"]


def worst(stage, records):
    from zirc.model.calibrate import ratio
    from zirc.model.inverter import evaluate

    tau = np.array([r["slew"] for r in records]) / 0.6
    delay, slew, _ = evaluate(stage, tau, np.array([r["load"] for r in records]))
    return float(max(ratio(delay, [r["spice_delay"] for r in records]).max(),
                     ratio(slew, [r["spice_slew"] for r in records]).max()))


def kernel_state(arc_name, edge, corner, jobs):
    """The recorded stage against the stage with its side state, as calibrated and recalibrated, against ngspice."""
    from zirc.model.inverter import evaluate

    arc = next(a for a in arcs(arc_name.split("/")[0]) if a.name == arc_name)
    record = characterize.load(corner.name, arc.cell)["arcs"][arc.name]["edges"][edge]
    stage, checks = record["stage"], record["checks"]
    if getattr(stage, "side", None) is not None:
        print(f"{arc.name} {edge}: the record already carries its side net, so the rows below compare it with itself")
    nodes = measured_nodes(arc, corner, edge, jobs)
    net, _, _ = side_of(arc, edge)
    side = with_side(stage, arc, edge, nodes)
    print(f"### {arc.name}, {arc.output} {edge}: {net} {nodes[net]['before']:.3f} V to {nodes[net]['after']:.3f} V, "
          f"{nodes[net]['capacitance'] * 1e15:.2f} fF; c_int {stage.c_int * 1e15:.2f} fF recorded, "
          f"{side.c_int * 1e15:.2f} fF with the state")
    print()
    refit, fit = refitted(side, checks["training"])
    models = (("recorded", stage), ("side state, recorded factors", side),
              (f"side state, refitted (drive {fit['drive']:.3f}, C_P {fit['c_p'] * 1e15:.2f} fF, "
               f"w_sc {fit['sc']:.2f})", refit))
    spice = {point: probe(arc.name, edge, corner, point, jobs) for point in POINTS}
    header = " | ".join(f"{r['slew'] * 1e12:.1f} ps, {r['load'] * 1e15:.1f} fF" for r in spice.values())
    print(f"| model | {header} | training | decision |")
    print("|---|---|---|---|---|")
    cells = []
    for result in spice.values():
        delay, ramp = result["rows"][arc.output]["ngspice"]
        cells.append(f"{delay * 1e12:.1f}, {ramp * 1e12:.1f}")
    print("| ngspice | " + " | ".join(cells) + " | | |")
    for label, model in models:
        cells = []
        for result in spice.values():
            delay, ramp, _ = evaluate(model, result["tau"], result["load"])
            cells.append(f"{delay[0] * 1e12:.1f}, {ramp[0] * 1e12:.1f}")
        cells += [f"{worst(model, checks['training']):.2f}", f"{worst(model, checks['decision']):.2f}"]
        print(f"| {label} | " + " | ".join(cells) + " |")
    print()


if __name__ == "__main__":
    sys.exit(main())
