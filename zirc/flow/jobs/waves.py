from zirc.flow.jobs.probe import T0, fields, internal_nodes, kit_header, probe_subckt
from zirc.spice import deck
from zirc.spice.pool import Job


def spice_job(arc, corner, output_edge, slew, load, step=0.05e-12, stop=300e-12):
    """One transient with the output and every internal net recorded."""
    header, _ = kit_header(corner)
    nets = internal_nodes(arc.cell)
    rising = arc.input_rises(output_edge)
    text = deck.render("cell_tran_probe.sp", **fields(arc, header, "", rising),
                       probe=probe_subckt(arc.cell, nets), nodes=" ".join(f"n_{n}" for n in nets))
    point = {"params": {"slew": slew, "load": load, "t0": T0},
             "analysis": f"tran {step:.4g} {T0 + stop:.6g} 0 {step:.4g}",
             "measure": "zirc.flow.jobs.waves:measure_waves", "args": {"nets": nets}}
    return Job(f"waves {arc.name} {output_edge} {corner.name}", text, [point])


def measure_waves(ng, nets):
    time = ng.vector("time") - T0
    waves = {"time": time.tolist(), "in": ng.vector("in").tolist(), "out": ng.vector("out").tolist()}
    for net in nets:
        waves[net] = ng.vector(f"n_{net.lower()}").tolist()
    return waves
