import copy
import sys

import numpy as np

from zirc import kit
from zirc.flow import characterize
from zirc.flow.jobs.probe import _stage_deck, node_of
from zirc.flow.jobs.transient import tran_job
from zirc.model import kernel
from zirc.model.arcs import arcs
from zirc.model.inverter import input_offsets
from zirc.model.stage import links
from zirc.spice.pool import Job, run_jobs

CELL = "sg13g2_buf_8"


def _chains(corner):
    record = characterize.load(corner.name, CELL)
    arc = arcs(CELL)[0]
    return arc, {edge: entry["stage"] for edge, entry in record["arcs"][arc.name]["edges"].items()}


def table(corner_name="typ_1p20V_25C", slew_ps="2507.4", load_ff="1"):
    """ngspice against the chain with a whole-swing kick, with kick bins, and calibrated, at one point."""
    corner = kit.corner(corner_name)
    slew, load = float(slew_ps) * 1e-12, float(load_ff) * 1e-15
    arc, chains = _chains(corner)
    for edge, chain in chains.items():
        [[spice]] = run_jobs([tran_job(arc, corner, edge, characterize.predict(chain, [(slew, load)]))], 1)
        plain = copy.deepcopy(chain)
        plain.drive, plain.sc, plain.c_p = 1.0, 1.0, 0.0
        # the bins are scaled to the whole charge, so their mean is the whole-swing kick
        flat = copy.deepcopy(plain)
        flat.kick = [np.full(k.size, k.mean()) for k in flat.kick]
        cells = [f"ngspice {spice['delay'] * 1e12:.1f} ps, {spice['slew'] * 1e12:.1f} ps"]
        for name, model in (("whole swing", flat), ("bins", plain), ("calibrated", chain)):
            delay, out, _ = model.evaluate(slew / 0.6, load)
            cells.append(f"{name} {delay[0] * 1e12:.1f} ps, {out[0] * 1e12:.1f} ps")
        print(f"{corner.name} {edge} at {slew_ps} ps into {load_ff} fF: " + " | ".join(cells))


def _held_current(ng):
    return {"vin": ng.vector("v-sweep").tolist(), "current": ng.vector("i(vhold)").tolist()}


def stall(corner_name="typ_1p20V_125C"):
    """First-stage current with net1 held at the second stage's threshold, model against ngspice."""
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    arc, chains = _chains(corner)
    for edge, chain in chains.items():
        first, second = chain.stages
        rising = arc.input_rises(edge)

        # net1 where X is at mid rail, and A where the first stage holds it there
        order = np.argsort(second.curve_x)
        level = vdd - np.interp(vdd / 2, second.curve_x[order], second.curve_g[order])
        order = np.argsort(first.curve_x)
        gate = np.interp(level, first.curve_x[order], first.curve_g[order])
        held = level if rising else vdd - level
        pin = gate if rising else vdd - gate

        link = links(arc, edge)[0]
        sources = ["VIN in 0 0", f"VHOLD {node_of(arc, link.output)} 0 {held:.6g}"]
        job = Job(f"stall {edge}", _stage_deck(arc, corner, link, sources),
                  [{"params": {}, "analysis": f"dc vin {pin - 0.12:.5g} {pin + 0.12:.5g} 2m",
                    "measure": "scripts.chain_kick:_held_current", "args": {}}])
        [[spice]] = run_jobs([job], 1, use_cache=False)

        vectors = first.vectors(first.drive, first.sc)
        curve_x, offsets = input_offsets(first)
        low, high = float(np.min(first.curve_g)), float(np.max(first.curve_g))
        print(f"{corner.name} {edge}: net1 held at {held:.4f} V, A at {pin:.4f} V")
        for step in (0.01, 0.02, 0.04, 0.06, 0.08, 0.1):
            vin = pin + step if rising else pin - step
            drive = kernel._gate(vdd, vin if rising else vdd - vin, level, np.array(curve_x), np.array(offsets),
                                 low, high)
            model = kernel._net_current(*vectors, vdd, drive, level)
            measured = abs(np.interp(vin, spice["vin"], spice["current"]))
            print(f"  A {step * 1e3:3.0f} mV past: model {model * 1e6:7.2f} uA, ngspice {measured * 1e6:7.2f} uA, "
                  f"ratio {measured / model:.3f}")


if __name__ == "__main__":
    {"table": table, "stall": stall}[sys.argv[1]](*sys.argv[2:])
