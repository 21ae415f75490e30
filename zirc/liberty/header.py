import hashlib
import json
from functools import cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from zirc import kit

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


CACHE = kit.ROOT / "build" / "kit"


class HeaderError(ValueError):
    pass


@cache
def _library(path):
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HeaderError(f"cannot parse {path}: {error}") from None
    if library.group_name != "library":
        raise HeaderError(f"{path} holds a {library.group_name} group, not a library")
    return library


def library(path=None):
    return _library(str(path or kit.shipped_liberty()))


def attribute(group, key, path):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise HeaderError(f"{path} has {len(values)} '{key}' attributes, expected one")
    return values[0]


def text(value):
    return str(getattr(value, "value", value))


def number(group, key, path):
    value = attribute(group, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{path}: {key} is '{value}', not a number")
    return value


def shipped_header(path=None):
    if path is None:
        saved = _shipped(str(kit.shipped_liberty()))
        return saved["header"] | {"capacitive_load_unit": tuple(saved["header"]["capacitive_load_unit"])}
    return _header(path)


def _header(path):
    group = library(path)
    header = {}

    delay_model = text(attribute(group, "delay_model", path))
    if delay_model != "table_lookup":
        raise HeaderError(f"{path}: delay_model is {delay_model}, expected table_lookup")
    header["delay_model"] = delay_model

    for key in UNITS:
        header[key] = text(attribute(group, key, path))
    load = attribute(group, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2 or not isinstance(load[0], (int, float)):
        raise HeaderError(f"{path}: capacitive_load_unit is '{load}', expected (number, unit)")
    header["capacitive_load_unit"] = (load[0], text(load[1]))

    for key in THRESHOLDS:
        value = number(group, key, path)
        if not 0 < value < 100:
            raise HeaderError(f"{path}: {key} is {value}, outside 0 to 100")
        header[key] = value
    header["slew_derate_from_library"] = number(group, "slew_derate_from_library", path)
    return header


# SHIPPED GRID
def axis(table, template, key, where):
    source = table if key in table else template
    if source is None or key not in source:
        raise HeaderError(f"{where}: no {key} in the table or its template")
    values = np.asarray(source.get_array(key), dtype=float).ravel()
    if values.size < 2 or np.any(np.diff(values) <= 0) or values[0] <= 0:
        raise HeaderError(f"{where}: {key} {values.tolist()} is not a positive rising axis")
    return values.tolist()


def shipped_index(cell, path=None):
    if path is None:
        saved = _shipped(str(kit.shipped_liberty()))
        if cell in saved["index"]:
            return tuple(list(axis) for axis in saved["index"][cell])
        path = kit.shipped_liberty()
    return _index(cell, path)


def _index(cell, path):
    group = library(path)
    cells = group.get_groups("cell", cell)
    if len(cells) != 1:
        raise HeaderError(f"{path} has {len(cells)} cells named {cell}")

    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name not in TABLES:
                    continue
                where = f"{path}: {cell} pin {text(pin.args[0])} {table.group_name}"
                templates = group.get_groups("lu_table_template", table.args[0]) if table.args else []
                template = templates[0] if templates else None
                slews = axis(table, template, "index_1", where)
                loads = axis(table, template, "index_2", where)
                values = np.asarray(table.get_array("values"), dtype=float)
                if values.shape != (len(slews), len(loads)):
                    raise HeaderError(f"{where}: values are {values.shape}, index is {len(slews)}x{len(loads)}")
                return slews, loads
    raise HeaderError(f"{path}: cell {cell} has no timing table")


# PARSED ONCE
@cache
def _shipped(path):
    """Header and axes of the six cells, kept in build/kit and parsed again only when the file's digest changes."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file {path} does not exist")
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    saved = CACHE / f"{path.stem}.json"
    if saved.is_file():
        try:
            data = json.loads(saved.read_text())
            if data.get("digest") == digest:
                return data
        except json.JSONDecodeError:
            pass
    data = {"source": str(path), "digest": digest, "header": _header(path),
            "index": {cell: _index(cell, path) for cell in kit.CELLS}}
    saved.parent.mkdir(parents=True, exist_ok=True)
    partial = saved.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(saved)
    return json.loads(saved.read_text())
