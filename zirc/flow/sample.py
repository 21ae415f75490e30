# training: slews 3, 5, 7 by loads 1, 4, 7 and slew 1 by loads 4, 7, as 0-based indices
TRAINING = [(s, l) for s in (2, 4, 6) for l in (0, 3, 6)] + [(0, 3), (0, 6)]

TRAINING_POINTS = [("grid", s, l) for s, l in TRAINING]

# ("grid", slew index, load index) or ("mid", slew interval, load interval)

# Read by zirc lib to choose the written arcs. The slowest slew into the largest load
# is a training point, so its two neighbours stand in for that corner.
DECISION_SAMPLE = [
    ("grid", 0, 0),      # fastest slew, smallest load
    ("grid", 6, 5),      # slowest slew, second-largest load
    ("grid", 5, 6),      # second-slowest slew, largest load
    ("grid", 1, 1),
    ("grid", 3, 4),
    ("mid", 2, 3),
    # slow inputs into light loads, where a chain's inner net sets the output slew
    ("grid", 6, 1),
    ("mid", 5, 0),
]

# Read only by the heldout_CELL gate, never by a decision
CI_SAMPLE = [
    ("mid", 0, 0),       # first interval of both axes, next to the fast corner
    ("mid", 5, 5),       # last interval of both axes
    ("grid", 0, 2),
    ("grid", 3, 1),
    ("grid", 5, 3),
    ("grid", 4, 5),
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
