from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from zirc.liberty.header import TABLES, text
from zirc.liberty.interp import check_axis


class ReadError(ValueError):
    pass


@lru_cache(maxsize=16)
def _parsed(path, stamp):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise ReadError(f"cannot parse {path}: {error}") from None
    if library.group_name != "library":
        raise ReadError(f"{path} holds a {library.group_name} group, not a library")
    return library


def library(path):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"Liberty file {path} does not exist")
    # The cache is keyed on time and size, so a file that make lib rewrites is read again.
    status = path.stat()
    return _parsed(str(path), (status.st_mtime_ns, status.st_size))


# TABLES
def arrays(group, lut, where):
    templates = group.get_groups("lu_table_template", lut.args[0]) if lut.args else []
    template = templates[0] if templates else None
    sources = []
    for key in ("index_1", "index_2"):
        source = lut if key in lut else template
        if source is None or key not in source:
            raise ReadError(f"{where}: no {key} in the table or its template")
        sources.append(source)
    if "values" not in lut:
        raise ReadError(f"{where}: no values")

    try:
        slews = check_axis(sources[0].get_array("index_1"), "index_1")
        loads = check_axis(sources[1].get_array("index_2"), "index_2")
        values = np.asarray(lut.get_array("values"), dtype=float)
    except (ValueError, TypeError, AttributeError) as error:
        raise ReadError(f"{where}: {error}") from None
    if values.shape != (slews.size, loads.size):
        raise ReadError(f"{where}: values are {values.shape}, index is {slews.size}x{loads.size}")
    return slews.tolist(), loads.tolist(), values


def timing_group(cell_group, pin, when, where):
    groups = [timing for output in cell_group.get_groups("pin") for timing in output.get_groups("timing")
              if text(timing.get("related_pin", "")) == pin]
    if not groups:
        raise ReadError(f"{where}: no timing group is related to pin {pin}")
    conditions = [text(timing["when"]) if "when" in timing else None for timing in groups]

    chosen = [g for g, c in zip(groups, conditions) if when and c == when]
    if not chosen:
        chosen = [g for g, c in zip(groups, conditions) if c is None]
    if len(chosen) != 1:
        found = ", ".join(f'"{c}"' if c else "none" for c in conditions)
        raise ReadError(f"{where}: {len(chosen)} timing groups from pin {pin} fit when \"{when or ''}\" "
                        f"(their when: {found})")
    return chosen[0]


def timing_tables(path, cell, pin, when=None):
    """Delay and slew tables, in ns and pF, of the timing group from an input pin.

    Where the pin has several groups, the one whose when matches is read, else the one without when.
    """
    group = library(path)
    cells = group.get_groups("cell", cell)
    if len(cells) != 1:
        raise ReadError(f"{path} has {len(cells)} cells named {cell}")
    where = f"{path}: {cell}"
    if not any(p.args and text(p.args[0]) == pin for p in cells[0].get_groups("pin")):
        raise ReadError(f"{where} has no pin {pin}")

    timing = timing_group(cells[0], pin, when, where)
    tables = {}
    for kind in TABLES:
        luts = timing.get_groups(kind)
        if len(luts) != 1:
            raise ReadError(f"{where} from {pin}: {len(luts)} {kind} tables, expected one")
        tables[kind] = arrays(group, luts[0], f"{where} from {pin} {kind}")
    return tables
