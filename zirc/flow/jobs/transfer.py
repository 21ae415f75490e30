import numpy as np

from zirc.flow.jobs.probe import _pin_held, _stage_deck, fields, kit_header, node_of, rises_into
from zirc.model.stage import links
from zirc.spice import deck
from zirc.spice.pool import Job


# CELL
def vtc_job(arc, corner, header=None, netlist=None):
    header, netlist = (header, netlist) if header else kit_header(corner)
    text = deck.render("cell_vtc.sp", **fields(arc, header, netlist))
    point = {"params": {}, "analysis": f"dc vin 0 {corner.vdd:g} 1m",
             "measure": "zirc.flow.jobs.transfer:measure_vtc", "args": {}}
    return Job(f"vtc {arc.name} {corner.name}", text, [point])


def measure_vtc(ng):
    vin = ng.vector("v-sweep")
    vout = ng.vector("out")
    return {"vin": vin.tolist(), "vout": vout.tolist()}


def threshold(vin, vout, vdd):
    """Input at which the output crosses mid rail, and the curve's slope there."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    half = vdd / 2
    side = vout >= half
    flips = np.nonzero(side[:-1] != side[1:])[0]
    if flips.size != 1:
        raise ValueError(f"transfer curve crosses mid rail {flips.size} times")
    i = flips[0]
    v_m = vin[i] + (half - vout[i]) * (vin[i + 1] - vin[i]) / (vout[i + 1] - vout[i])
    window = (vin > v_m - 0.01) & (vin < v_m + 0.01)
    slope = np.polyfit(vin[window], vout[window], 1)[0]
    return float(v_m), float(slope)


# STAGE OF A CHAIN
def stage_vtc_job(arc, corner, index, header=None):
    """Transfer curve of one stage, swept from its own input net with the pin held where that net settles high.

    The model drives each stage with the previous stage's own waveform, so each
    curve maps the stage's input net to its output net alone.
    """
    link = links(arc, "rise")[index]
    level = corner.vdd if rises_into(arc, index, True) else 0.0
    sources = [f"VIN {node_of(arc, link.pin)} 0 0", *_pin_held(arc, link, level)]
    text = _stage_deck(arc, corner, link, sources, header)
    point = {"params": {}, "analysis": f"dc vin 0 {corner.vdd:g} 1m",
             "measure": "zirc.flow.jobs.transfer:measure_stage_vtc", "args": {"node": node_of(arc, link.output)}}
    return Job(f"stage vtc {index} {arc.name} {corner.name}", text, [point])


def measure_stage_vtc(ng, node):
    return {"vin": ng.vector("v-sweep").tolist(), "vout": ng.vector(node.lower()).tolist()}
