import math

import numpy as np


class TableError(ValueError):
    pass


def check_axis(values, name):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise TableError(f"{name} {values.tolist()} is not a finite rising axis")
    return values


def axis_index(values, x):
    # the end intervals are reused past either end, so lookups extrapolate linearly
    if values.size <= 1 or x <= values[0]:
        return 0
    if x >= values[-1]:
        return values.size - 2
    return int(np.searchsorted(values, x, side="right")) - 1


def fraction(values, index, x):
    if values.size == 1:
        return 0.0
    return (x - values[index]) / (values[index + 1] - values[index])


def check_point(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} '{value}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{name} {value} is not a finite number")
    return value


def lookup(index_1, index_2, values, slew, load):
    slew = check_point(slew, "slew")
    load = check_point(load, "load")
    slews = check_axis(index_1, "index_1")
    loads = check_axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (slews.size, loads.size):
        raise TableError(f"values are {table.shape}, index is {slews.size}x{loads.size}")
    if not np.all(np.isfinite(table)):
        raise TableError("values hold a number that is not finite")

    i = axis_index(slews, slew)
    j = axis_index(loads, load)
    u = fraction(slews, i, slew)
    v = fraction(loads, j, load)
    i1 = min(i + 1, slews.size - 1)
    j1 = min(j + 1, loads.size - 1)
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i1, j]
                 + u * v * table[i1, j1] + (1 - u) * v * table[i, j1])
