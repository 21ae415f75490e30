import json

from zirc import kit

PENDING = kit.ROOT / "signoff" / "pending"
MISSES = kit.ROOT / "build" / "model" / "misses.json"


def arc_key(arc_name, corner_name):
    return f"arc:{arc_name}/{corner_name}"


def cell_key(cell, corner_name):
    return f"zirc:liberty:{cell}/{corner_name}/present"


def decide(items):
    """Arcs left out of each corner's Liberty: any edge past the bound on the held-out sample."""
    excluded = {}
    for item in items:
        if item.calibration["sample_worst_ratio"] > 1.0:
            excluded.setdefault(item.corner.name, set()).add(item.arc.name)
    return excluded


def pending_keys(path=PENDING):
    if not path.is_file():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def record_misses(record):
    """Arcs of a saved model record past the bound on the held-out sample, with their worst ratio."""
    misses = {}
    for name, entry in record["arcs"].items():
        worst = max(edge["calibration"]["sample_worst_ratio"] for edge in entry["edges"].values())
        if worst > 1.0:
            misses[name] = worst
    return misses


def write_misses(records, device_misses):
    """Every miss of the cells in the Liberty with its measured error, and whether signoff/pending lists it."""
    known = pending_keys()
    rows = []
    for record in records:
        for name, worst in record_misses(record).items():
            key = arc_key(name, record["corner"])
            rows.append({"key": key, "worst_ratio": worst, "listed": key in known})
    for corner, text in device_misses.items():
        key = f"zirc:liberty:{corner}/present"
        rows.append({"key": key, "reason": text, "listed": key in known})
    MISSES.parent.mkdir(parents=True, exist_ok=True)
    MISSES.write_text(json.dumps(rows, indent=1))
    return rows
