import json

from zirc import kit

PENDING = kit.ROOT / "signoff" / "pending"
MISSES = kit.ROOT / "build" / "model" / "misses.json"
BOUND = 1.0   # worst ratio at its training and decision points that an arc in the Liberty may have


def missed(ratio):
    return ratio > BOUND


def worst_known(calibration):
    """Worst ratio of an arc-edge wherever zirc lib compared it with ngspice.

    The training points count as well as the decision sample, because a fit
    that misses its own points misses there in the tables too.
    """
    return max(calibration["decision_worst_ratio"], calibration["training_worst_ratio"])


def arc_key(arc_name, corner_name):
    return f"arc:{arc_name}/{corner_name}"


def cell_key(cell, corner_name):
    return f"zirc:liberty:{cell}/{corner_name}/present"


def decide(items):
    """Arcs left out of each corner's Liberty: any edge past the bound at its training or decision points."""
    excluded = {}
    for item in items:
        if missed(worst_known(item.calibration)):
            excluded.setdefault(item.corner.name, set()).add(item.arc.name)
    return excluded


def pending_keys(path=None):
    path = PENDING if path is None else path
    if not path.is_file():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def record_misses(record):
    """Arcs of a saved model record past the bound at their training or decision points, with their worst ratio."""
    misses = {}
    for name, entry in record["arcs"].items():
        worst = max(worst_known(edge["calibration"]) for edge in entry["edges"].values())
        if missed(worst):
            misses[name] = worst
    return misses


def write_misses(records, device_misses):
    """Every miss of the cells in the Liberty with its measured error, and whether signoff/pending lists it."""
    known = pending_keys()
    rows = []
    for record in records:
        misses = record_misses(record)
        for name, worst in misses.items():
            key = arc_key(name, record["corner"])
            rows.append({"key": key, "worst_ratio": worst, "listed": key in known})
        # a cell with no arc left is missing from the Liberty, which signoff reports under its own key
        if misses and len(misses) == len(record["arcs"]):
            key = cell_key(record["cell"], record["corner"])
            rows.append({"key": key, "worst_ratio": max(misses.values()), "listed": key in known})
    for corner, text in device_misses.items():
        key = f"zirc:liberty:{corner}/present"
        rows.append({"key": key, "reason": text, "listed": key in known})
    MISSES.parent.mkdir(parents=True, exist_ok=True)
    MISSES.write_text(json.dumps(rows, indent=1))
    return rows
