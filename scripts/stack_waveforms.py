import argparse
import sys

import numpy as np

from zirc import kit
from zirc.flow import characterize
from zirc.flow.jobs.waves import spice_job
from zirc.model import trace
from zirc.model.arcs import arcs
from zirc.spice.pool import run_jobs

STATE_NAMES = {"s": "source", "d": "drain", "si": "inner below", "di": "inner above"}


def crossing(time, wave, level, rising):
    above = wave >= level
    hits = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if not hits.size:
        return np.nan
    i = hits[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def compare(cell, pin, edge, corner, slew, load, times, jobs):
    """Output and stack nodes of the fine model trace beside one ngspice run, in volts from ground."""
    arc = next(a for a in arcs(cell) if a.pin == pin)
    stage = characterize.load(corner.name, cell)["arcs"][arc.name]["edges"][edge]["stage"]
    tau, vdd = slew / 0.6, corner.vdd
    stop = 1.3 * tau + 400e-12
    [[spice]] = run_jobs([spice_job(arc, corner, edge, slew, load, step=max(0.05e-12, tau / 3000),
                                          stop=stop)], jobs)
    model = trace.model_waves(stage, tau, load, stop, max_step=tau / 2000)

    # back to volts from ground on a rising output
    rising = edge == "rise"
    if rising:
        model = {k: v if k == "time" else vdd - v for k, v in model.items()}
    nets = [n for n in spice if n not in ("time", "in", "out", "cpu_s", "wall_s")]
    states = [k for k in STATE_NAMES if k in model]

    print(f"{arc.name} {edge} at {corner.name}, {slew * 1e12:.1f} ps into {load * 1e15:.1f} fF")
    for name, time, out in (("ngspice", spice["time"], spice["out"]), ("model", model["time"], model["out"])):
        time, out = np.asarray(time), np.asarray(out)
        t50, first, last = (crossing(time, out, f * vdd, rising) for f in (0.5, 0.2 if rising else 0.8,
                                                                              0.8 if rising else 0.2))
        print(f"  {name}: delay {(t50 - tau / 2) * 1e12:.2f} ps, slew {(last - first) * 1e12:.2f} ps")
    print("| t ps | input | out ngspice | out model | " + " | ".join(nets) + " | "
          + " | ".join(f"model {STATE_NAMES[k]}" for k in states) + " |")
    print("|---" * (4 + len(nets) + len(states)) + "|")
    for t in times:
        row = [np.interp(t, spice["time"], spice[k]) for k in ("in", "out")]
        row.append(np.interp(t, model["time"], model["out"]))
        row += [np.interp(t, spice["time"], spice[n]) for n in nets]
        row += [np.interp(t, model["time"], model[k]) for k in states]
        print(f"| {t * 1e12:.1f} | " + " | ".join(f"{v:.3f}" for v in row) + " |")


def main():
    parser = argparse.ArgumentParser(description="model states against ngspice internal nets at one point")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("--edge", default="fall", help="output edge")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--slew", type=float, default=0.0186, help="20-80% input slew, ns")
    parser.add_argument("--load", type=float, default=0.001, help="pF")
    parser.add_argument("--times", default="0,10,20,25,31,35,40,45,50,60,80,100", help="ps from the ramp start")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    times = [float(t) * 1e-12 for t in args.times.split(",")]
    compare(args.cell, args.pin, args.edge, kit.corner(args.corner), args.slew * 1e-9, args.load * 1e-12, times,
            args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
