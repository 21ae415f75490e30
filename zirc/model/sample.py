# training: slews 3, 5, 7 by loads 1, 4, 7 and slew 1 by loads 4, 7, as 0-based indices
TRAINING = [(s, l) for s in (2, 4, 6) for l in (0, 3, 6)] + [(0, 3), (0, 6)]

TRAINING_POINTS = [("grid", s, l) for s, l in TRAINING]

# ("grid", slew index, load index) or ("mid", slew interval, load interval)
CI_SAMPLE = [
    ("grid", 0, 0),      # fastest slew, smallest load
    ("grid", 6, 6),      # slowest slew, largest load
    ("mid", 5, 5),       # last interval of both axes
    ("mid", 1, 2),
    ("grid", 1, 1),
    ("grid", 5, 2),
]


def held_out_grid():
    return [("grid", s, l) for s in range(7) for l in range(7) if (s, l) not in TRAINING]


def held_out_mid():
    return [("mid", s, l) for s in range(6) for l in range(6)]


def coordinates(point, slews, loads):
    kind, s, l = point
    if kind == "grid":
        return slews[s], loads[l]
    return (slews[s] * slews[s + 1]) ** 0.5, (loads[l] * loads[l + 1]) ** 0.5
