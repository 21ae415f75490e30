import numpy as np

from zirc.flow.jobs.probe import T0, fields, kit_header
from zirc.spice import deck
from zirc.spice.pool import Job

COUPLING_TAU = 20e-12
CHARGE_TAU = 160e-12
LEVELS = (0.2, 0.5, 0.8)     # of the input swing, for the sink pin charge at the 20/50/80% crossings
RAMP_SLEWS = (30e-12, 100e-12, 300e-12, 1000e-12)     # s, 20-80% input edges of the sink pin levels
RAMP_LOAD = 2e-15            # F on the output, as on the sinks of the nets bench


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
def charge_job(arc, corner, input_rises, header=None, netlist=None, ramps=True):
    """The Liberty point of a pin's charge, and with ramps the pin levels at RAMP_SLEWS after it."""
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_charge.sp", **fields(arc, header, netlist, input_rises))
    tstop = T0 + CHARGE_TAU + 1.5e-9
    point = {"params": {"tau": CHARGE_TAU, "t0": T0, "load": 1e-18}, "analysis": f"tran 0.5p {tstop:.6g} 0 1p",
             "measure": "zirc.flow.jobs.charge:measure_charge", "args": {}}
    points = [point]

    # pin levels at several input edges with the sink load, after the Liberty point
    for slew in RAMP_SLEWS if ramps else ():
        tau = slew / (LEVELS[2] - LEVELS[0])
        tstop = T0 + tau + 0.5e-9
        points.append({"params": {"tau": tau, "t0": T0, "load": RAMP_LOAD},
                       "analysis": f"tran 0.5p {tstop:.6g} 0 1p",
                       "measure": "zirc.flow.jobs.charge:measure_charge", "args": {}})
    return Job(f"charge {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, points)


def measure_charge(ng):
    time = ng.vector("time")
    current = ng.vector("i(vin)")
    vin = ng.vector("in")
    return {"charge": float(-np.trapezoid(current, time)), "levels": charge_at_levels(time, -current, vin)}


def charge_at_levels(time, current, vin, levels=LEVELS):
    """Charge drawn with the input's swing up to the times it is that fraction of the way through the swing."""
    time, current, vin = (np.asarray(v, dtype=float) for v in (time, current, vin))
    if not (time.size == current.size == vin.size and time.size >= 2):
        raise RuntimeError(f"charge run has {time.size} times, {current.size} currents and {vin.size} inputs")
    if not all(np.isfinite(v).all() for v in (time, current, vin)):
        raise RuntimeError("charge run has a time, current or input that is not finite")
    swing = vin[-1] - vin[0]
    if swing == 0:
        raise RuntimeError(f"charge run input stays at {vin[0]:g} V")
    sign = 1.0 if swing > 0 else -1.0
    progress = (vin - vin[0]) / swing
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    drawn = np.concatenate(([0.0], np.cumsum(steps)))
    out = []
    for level in levels:
        k = int(np.argmax(progress >= level))
        # the current is linear between samples, so the part step to the crossing is a trapezoid as well
        share = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        when = time[k - 1] + share * (time[k] - time[k - 1])
        there = current[k - 1] + share * (current[k] - current[k - 1])
        out.append(float(sign * (drawn[k - 1] + (when - time[k - 1]) * (current[k - 1] + there) / 2)))
    return out
