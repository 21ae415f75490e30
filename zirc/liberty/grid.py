import math

import numpy as np

TOLERANCE = 0.01
LIMIT = 5


class GridError(ValueError):
    pass


def check_axis(values, name):
    values = [float(v) for v in values]
    if len(values) < 2 or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"{name} {values} is not a positive rising axis of two or more points")
    return values


def midpoint(low, high):
    # both axes are roughly geometric, and the off-grid checks sit at geometric midpoints
    point = float(f"{math.sqrt(low * high):.6g}")
    return point if low < point < high else None


class Sampler:
    def __init__(self, model, batch=None):
        self.model = model
        self.batch = batch
        self.values = {}
        self.size = None

    def prefetch(self, points):
        """Evaluate the points not yet known in one call of the batch model."""
        missing = sorted({p for p in points if p not in self.values})
        if self.batch is None or not missing:
            return
        results = self.batch(missing)
        if len(results) != len(missing):
            raise GridError(f"batch model gave {len(results)} results for {len(missing)} points")
        for point, result in zip(missing, results):
            self.values[point] = None
            self._store(point, result)

    def _store(self, key, result):
        result = np.asarray(result, dtype=float).ravel()
        where = f"model at slew {key[0]:g}, load {key[1]:g}"
        if result.size == 0 or not np.isfinite(result).all():
            raise GridError(f"{where} gave {result.tolist()}")
        if self.size not in (None, result.size):
            raise GridError(f"{where} gave {result.size} values, elsewhere {self.size}")
        self.size = result.size
        self.values[key] = result

    def __call__(self, slew, load):
        key = (slew, load)
        if key not in self.values:
            self._store(key, self.model(slew, load))
        return self.values[key]


def interval_error(sample, axis, other, which, i):
    low, high = axis[i], axis[i + 1]
    point = midpoint(low, high)
    if point is None:
        return 0.0, None
    weight = (point - low) / (high - low)
    worst = 0.0
    for y in other:
        points = [(x, y) if which == 0 else (y, x) for x in (low, point, high)]
        below, exact, above = (sample(*p) for p in points)
        linear = below + weight * (above - below)
        for true, guess in zip(exact, linear):
            if true == 0:
                error = 0.0 if guess == 0 else math.inf
            else:
                error = abs(true - guess) / abs(true)
            worst = max(worst, error)
    return worst, point


def needed(axes):
    points = set()
    for which in (0, 1):
        axis, other = axes[which], axes[1 - which]
        for low, high in zip(axis, axis[1:]):
            for x in (low, midpoint(low, high), high):
                if x is not None:
                    points.update((x, y) if which == 0 else (y, x) for y in other)
    return points


def refine(index_1, index_2, model, tolerance=TOLERANCE, limit=LIMIT, batch=None):
    """Refined axes; batch, if given, takes a list of (slew, load) and returns one result each."""
    axes = [check_axis(index_1, "index_1"), check_axis(index_2, "index_2")]
    sample = Sampler(model, batch)
    added = [0, 0]

    while True:
        sample.prefetch(needed(axes))
        worst = None
        for which in (0, 1):
            if added[which] >= limit:
                continue
            axis, other = axes[which], axes[1 - which]
            for i in range(len(axis) - 1):
                error, point = interval_error(sample, axis, other, which, i)
                if point is not None and error > tolerance and (worst is None or error > worst[0]):
                    worst = (error, which, point)
        if worst is None:
            return tuple(axes)

        _, which, point = worst
        axes[which] = sorted(axes[which] + [point])
        added[which] += 1
