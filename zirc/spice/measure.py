import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` that `wave` crosses `level` in the given direction."""
    above = wave >= level
    start = np.searchsorted(time, after)
    if rising:
        hits = np.nonzero(~above[start:-1] & above[start + 1:])[0]
    else:
        hits = np.nonzero(above[start:-1] & ~above[start + 1:])[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    i = start + hits[0]
    t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edge(ng, vdd, t_in50, out_rising, node="y", lower=0.2, upper=0.8):
    """Delay from the input's 50% point and the output's lower-to-upper transition time."""
    time = ng.vector("time")
    wave = ng.vector(node)
    t50 = crossing(time, wave, 0.5 * vdd, out_rising)
    first, last = (lower, upper) if out_rising else (upper, lower)
    t_first = crossing(time, wave, first * vdd, out_rising)
    t_last = crossing(time, wave, last * vdd, out_rising, after=t_first)
    return {"delay": t50 - t_in50, "slew": t_last - t_first}
