import numpy as np
from scipy import optimize

from zirc.model import kernel
from zirc.model.inverter import input_offsets
from zirc.model.stage import StageError

LIMITS = (0.25, 4.0)   # short-circuit weight, as the calibration allows


class DriveError(StageError):
    pass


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
