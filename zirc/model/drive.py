import numpy as np
from scipy import optimize

from zirc.flow.jobs.probe import _pin_held, _stage_deck, node_of, rises_into
from zirc.model import kernel
from zirc.model.arcs import EDGES
from zirc.model.inverter import input_offsets
from zirc.model.stage import StageError, links
from zirc.spice.pool import Job

NEXT_OUTPUT = (0.8, 0.5, 0.2)   # of VDD, the next stage's output where the held net leaves it
PAST = (0.01, 0.1)              # V, input past its own stage's transfer curve
STEP = 0.01                     # V
LIMITS = (0.25, 4.0)            # short-circuit weight, as the calibration allows


class DriveError(StageError):
    pass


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
               "measure": "zirc.model.drive:measure_drive", "args": {"held": held}}
              for held, low, high in window(arc, index, input_rises, curves, corner.vdd)]
    return Job(f"drive {index} {arc.name} {corner.name} {'rise' if input_rises else 'fall'}", text, points)


def measure_drive(ng, held):
    return {"held": held, "vin": ng.vector("v-sweep").tolist(), "current": ng.vector("i(vhold)").tolist()}


def _held_points(stage, input_rises, results, what):
    """Gate in the stage's coordinates, output level and measured current of every held point."""
    vdd = stage.vdd
    gates, levels, measured = [], [], []
    for point in results:
        vin, current = np.asarray(point["vin"], float), np.asarray(point["current"], float)
        if vin.size == 0 or vin.size != current.size:
            raise DriveError(f"{what}: garbled drive run, {vin.size} inputs and {current.size} currents")
        gates.extend(vin if input_rises else vdd - vin)
        levels.extend(np.full(vin.size, point["held"] if input_rises else vdd - point["held"]))
        # a source holding a net that the stage pulls down delivers current into it, which ngspice counts negative
        measured.extend(-current if input_rises else current)
    measured = np.array(measured)
    if measured.size == 0 or not np.isfinite(measured).all() or not (measured > 0).all():
        raise DriveError(f"{what}: the stage must pull its held output net the way of the edge at every point "
                         f"({measured.size} points)")
    return np.array(gates), np.array(levels), measured


def model_current(stage, sc, gates, levels):
    """Net current of the stage into its output with the opposing side weighted by sc, on its transfer curve."""
    vdd = stage.vdd
    vectors = stage.vectors(stage.drive, sc)
    curve_x, offsets = (np.array(v, float) for v in input_offsets(stage, stage.drive, sc))
    low, high = (float(np.min(stage.curve_g)), float(np.max(stage.curve_g))) if stage.curve_g is not None \
        else (1e-9, vdd - 1e-9)
    return np.array([kernel._net_current(*vectors, vdd, kernel._gate(vdd, g, x, curve_x, offsets, low, high), x)
                     for g, x in zip(gates, levels)])


def weight(stage, input_rises, results, what=""):
    """Short-circuit weight of a stage before the last at which its current matches the held points.

    The weight sits on the opposing side, which conducts only near the
    switching point, so the stage's full drive at fast inputs stays the fitted
    one. The input offsets follow the weight, so the transfer curve stays where
    it was measured. The ratio of measured to model current is taken as one
    least-squares scale over the points and brought to 1.
    """
    gates, levels, measured = _held_points(stage, input_rises, results, what)

    def excess(sc):
        model = model_current(stage, sc, gates, levels)
        if not (model > 0).all():
            raise DriveError(f"{what}: the model's stage does not pull its held output net at every point "
                             f"with a short-circuit weight of {sc:.3g}")
        return float(model @ measured / (model @ model)) - 1.0

    low, high = excess(LIMITS[0]), excess(LIMITS[1])
    if low * high > 0:
        raise DriveError(f"{what}: measured current is {low + 1:.3f} to {high + 1:.3f} of the model's over "
                         f"short-circuit weights of {LIMITS[0]} to {LIMITS[1]}, and never equal")
    return float(optimize.brentq(excess, *LIMITS, xtol=1e-4))
