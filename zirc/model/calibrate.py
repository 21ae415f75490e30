import lmfit
import numpy as np

from zirc.model.inverter import evaluate

FF = 1e-15


def ratio(model, spice, pct=5.0, floor=2e-12):
    """Error over the specification's bound: 1.0 is exactly on the bound."""
    model, spice = np.asarray(model), np.asarray(spice)
    return np.abs(model - spice) / np.maximum(pct / 100 * np.abs(spice), floor)


def calibrate(stage, tau, load, delay, slew, max_nfev=120):
    """Fit drive, C_P and short-circuit weight to training transients.

    The input offsets follow from the stage's measured transfer curve at every trial.
    """
    tau, load, delay, slew = map(np.asarray, (tau, load, delay, slew))
    params = lmfit.Parameters()
    params.add("drive", value=1.0, min=0.3, max=3.0)
    params.add("c_p", value=0.5, min=0.0, max=30.0)      # fF
    params.add("sc", value=1.0, min=0.0, max=4.0)

    def residual(p):
        drive, c_p, sc = p["drive"].value, p["c_p"].value * FF, p["sc"].value
        d, s, _ = evaluate(stage, tau, load, drive, sc, c_p)
        return np.concatenate([(d - delay) / np.maximum(0.05 * np.abs(delay), 2e-12),
                               (s - slew) / np.maximum(0.05 * np.abs(slew), 2e-12)])

    # The coarse integration stops its Newton and static solves on a tolerance, which
    # leaves noise far below 1e-4 of a parameter but above scipy's default difference step.
    result = lmfit.minimize(residual, params, method="least_squares", max_nfev=max_nfev, diff_step=1e-4)
    drive, c_p, sc = result.params["drive"].value, result.params["c_p"].value * FF, result.params["sc"].value
    stage.drive, stage.c_p, stage.sc = drive, c_p, sc
    out = {"drive": drive, "c_p": c_p, "sc": sc}
    worst = float(np.max(np.abs(residual(result.params))))
    return out | {"training_worst_ratio": worst, "nfev": int(result.nfev), "success": bool(result.success)}
