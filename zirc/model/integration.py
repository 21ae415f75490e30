import numpy as np

from zirc import kit
from zirc.model.calibrate import ratio
from zirc.model.inverter import evaluate

LIMIT = 0.1   # largest coarse-against-fine difference, as a fraction of the bound
FIGURES = ("delay", "slew")


class IntegrationError(kit.KitError):
    pass


def differences(stage, slews, loads):
    """Coarse against fine integration per figure, over the bound with the fine value in place of ngspice."""
    tau = np.asarray(slews, float) / 0.6
    coarse = evaluate(stage, tau, loads)[:2]
    fine = evaluate(stage, tau, loads, fine=True)[:2]
    return {name: ratio(c, f) for name, c, f in zip(FIGURES, coarse, fine)}


def check(key, stage, points):
    """Worst coarse-against-fine ratio over the points; an error names the arc-edge once it reaches LIMIT."""
    if not points:
        raise IntegrationError(f"{key}: no point to check the coarse integration on")
    slews = np.array([s for s, _ in points], float)
    loads = np.array([c for _, c in points], float)
    try:
        ratios = differences(stage, slews, loads)
    except (RuntimeError, ValueError) as error:
        raise IntegrationError(f"{key}: the integration check could not run: {error}") from error

    worst = 0.0
    for name in FIGURES:
        values = np.asarray(ratios[name], float)
        if values.shape != slews.shape or not np.isfinite(values).all():
            raise IntegrationError(f"{key}: the {name} check gave {values.tolist()} at {len(points)} points")
        k = int(np.argmax(values))
        if values[k] >= LIMIT:
            raise IntegrationError(
                f"{key}: coarse {name} is {values[k]:.3f} of the bound from the fine integration at slew "
                f"{slews[k] * 1e12:.1f} ps, load {loads[k] * 1e15:.1f} fF (limit {LIMIT})")
        worst = max(worst, float(values[k]))
    return worst
