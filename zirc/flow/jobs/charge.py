import numpy as np

from zirc.flow.jobs.probe import T0, fields, kit_header
from zirc.spice import deck
from zirc.spice.pool import Job

COUPLING_TAU = 20e-12
CHARGE_TAU = 160e-12


# COUPLING CHARGE
def coupling_job(arc, corner, input_rises, header=None, netlist=None):
    """Whole charge into the held output with the internal nets free, the reference for stack_coupling_job."""
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_coupling.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + COUPLING_TAU + 40e-12
    point = {"params": {"tau": COUPLING_TAU, "t0": T0}, "analysis": f"tran 0.05p {tstop:.6g} 0 0.05p",
             "measure": "zirc.flow.jobs.charge:measure_coupling",
             "args": {"vdd": corner.vdd, "rising": input_rises}}
    return Job(f"coupling {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_coupling(ng, vdd, rising):
    time = ng.vector("time")
    current = ng.vector("i(vout)")
    vin = ng.vector("in")
    ng.command(f"dc vin 0 {vdd:g} 2m")
    out = ng.check("coupling dc")
    sweep = ng.vector("v-sweep")
    static = ng.vector("i(vout)")
    if sweep.size < 10:
        raise RuntimeError(f"coupling dc sweep is short: {out[-3:]}")
    conduction = np.interp(vin, sweep, static)
    charge = np.trapezoid(current - conduction, time)
    # current into the held source is charge leaving the output node
    return {"charge": float(charge)}


# INPUT CHARGE
def charge_job(arc, corner, input_rises, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_charge.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + CHARGE_TAU + 1.5e-9
    point = {"params": {"tau": CHARGE_TAU, "t0": T0, "load": 1e-18}, "analysis": f"tran 0.5p {tstop:.6g} 0 1p",
             "measure": "zirc.flow.jobs.charge:measure_charge", "args": {}}
    return Job(f"charge {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, [point])


def measure_charge(ng):
    time = ng.vector("time")
    current = ng.vector("i(vin)")
    return {"charge": float(-np.trapezoid(current, time))}
