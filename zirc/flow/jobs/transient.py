from zirc.flow.jobs.probe import T0, fields, kit_header
from zirc.spice import deck
from zirc.spice.pool import Job


def tran_job(arc, corner, output_edge, points, header=None, netlist=None, label=""):
    """points: (slew_20_80, load, predicted_delay, predicted_slew) in seconds and farads."""
    header, netlist = (header, netlist) if header else kit_header(corner)
    rising_in = arc.input_rises(output_edge)
    text = deck.render("cell_tran.sp", **fields(arc, header, netlist, rising_in))
    runs = []
    for slew, load, delay, out_slew in points:
        tau = slew / 0.6
        tstop = T0 + 1.25 * tau + 6 * (max(delay, 0) + out_slew) + 50e-12
        # 18 steps over the output's 20% to 80% time. Against a sixtieth of it, delays moved by under 0.9 ps
        # and slews by under 0.11% on 28 points of four cells at typ_1p20V_25C, for about half the CPU.
        step = max(0.05e-12, out_slew / 30)
        runs.append({"params": {"slew": slew, "load": load, "t0": T0},
                     "analysis": f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
                     "fallbacks": [f"tran {step / 8:.4g} {tstop:.6g} 0 {step / 8:.4g}"],
                     "measure": "zirc.spice.measure:edge",
                     "args": {"vdd": corner.vdd, "t_in50": T0 + tau / 2, "out_rising": output_edge == "rise",
                              "node": "out"}})
    return Job(f"tran {arc.name} {output_edge} {corner.name} {label}", text, runs)
