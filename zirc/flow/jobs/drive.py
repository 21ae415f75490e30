import numpy as np

from zirc.flow.jobs.probe import _pin_held, _stage_deck, node_of, rises_into
from zirc.model.arcs import EDGES
from zirc.model.drive import DriveError
from zirc.model.stage import links
from zirc.spice.pool import Job

NEXT_OUTPUT = (0.8, 0.5, 0.2)   # of VDD, the next stage's output where the held net leaves it
PAST = (0.01, 0.1)              # V, input past its own stage's transfer curve
STEP = 0.01                     # V


def _input_at(curve, vout, what):
    vin, out = np.asarray(curve["vin"], float), np.asarray(curve["vout"], float)
    if vin.size < 2 or vin.size != out.size or not np.isfinite(vin).all() or not np.isfinite(out).all():
        raise DriveError(f"{what}: garbled transfer curve of {vin.size} and {out.size} points")
    if not out.min() < vout < out.max():
        raise DriveError(f"{what}: output level {vout:.4g} V is outside the transfer curve "
                         f"({out.min():.4g} V to {out.max():.4g} V)")
    order = np.argsort(out, kind="stable")
    return float(np.interp(vout, out[order], vin[order]))


def window(arc, index, input_rises, curves, vdd):
    """Held levels of the output net of the stage at index, and the input range at each.

    The net is held where the next stage's output stands at NEXT_OUTPUT, which
    is where an inner net stalls under a slow input, and the input runs PAST
    its own stage's curve in the direction of the edge.
    """
    if index + 1 >= len(curves):
        raise DriveError(f"{arc.name}: stage {index} has no next stage among {len(curves)} curves")
    sign = 1.0 if rises_into(arc, index, input_rises) else -1.0
    out = []
    for fraction in NEXT_OUTPUT:
        held = _input_at(curves[index + 1], fraction * vdd, f"{arc.name} stage {index + 1}")
        anchor = _input_at(curves[index], held, f"{arc.name} stage {index}")
        ends = sorted(anchor + sign * past for past in PAST)
        out.append((held, ends[0], ends[1]))
    return out


def drive_job(arc, corner, index, input_rises, curves, header=None, extra=""):
    """DC current of the stage at index into its output net, held near the next stage's switching point."""
    output_edge = next(edge for edge in EDGES if arc.input_rises(edge) == input_rises)
    link = links(arc, output_edge)[index]
    # the pin stands as for the stage's transfer curve, which the model is put on
    level = corner.vdd if rises_into(arc, index, True) else 0.0
    sources = [".param held=0", f"VIN {node_of(arc, link.pin)} 0 0",
               f"VHOLD {node_of(arc, link.output)} 0 {{held}}", *_pin_held(arc, link, level)]
    text = _stage_deck(arc, corner, link, sources, header, extra)
    points = [{"params": {"held": held}, "analysis": f"dc vin {low:.6g} {high:.6g} {STEP:g}",
               "measure": "zirc.flow.jobs.drive:measure_drive", "args": {"held": held}}
              for held, low, high in window(arc, index, input_rises, curves, corner.vdd)]
    return Job(f"drive {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, points)


def measure_drive(ng, held):
    return {"held": held, "vin": ng.vector("v-sweep").tolist(), "current": ng.vector("i(vhold)").tolist()}
