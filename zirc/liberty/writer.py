import math
import numbers
import re
from pathlib import Path

import numpy as np

from zirc.liberty.header import THRESHOLDS, UNITS

HEADER = ("delay_model", *UNITS, "capacitive_load_unit", *THRESHOLDS, "slew_derate_from_library")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate", "non_unate")
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

INPUT_KEYS = {"name", "direction", "capacitance", "rise_capacitance", "fall_capacitance"}
OUTPUT_KEYS = {"name", "direction", "function", "max_capacitance", "timing"}
TIMING_KEYS = {"related_pin", "timing_sense", *TABLES}
TIMING_OPTIONAL = {"when", "sdf_cond"}


class WriterError(ValueError):
    pass


def library_name(corner):
    return f"sg13g2_zirc_{corner.name}"


# FORMATTING
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WriterError(f"{where}: '{value}' is not a finite number")
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def quoted(value, where):
    if not isinstance(value, str) or not value or '"' in value or "\n" in value or "\\" in value:
        raise WriterError(f"{where}: '{value}' cannot be written as a Liberty string")
    return f'"{value}"'


def name(value, where):
    if not isinstance(value, str) or not IDENTIFIER.match(value):
        raise WriterError(f"{where}: '{value}' is not a plain Liberty name")
    return value


def number_list(values, where):
    return ", ".join(number(v, where) for v in values)


def check_keys(data, required, optional, where):
    if not isinstance(data, dict):
        raise WriterError(f"{where}: expected a dict, got {type(data).__name__}")
    missing = sorted(required - set(data))
    unknown = sorted(set(data) - required - optional)
    if missing:
        raise WriterError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise WriterError(f"{where}: unknown {', '.join(unknown)}")


# TABLES
def plain(values):
    return values.tolist() if isinstance(values, np.ndarray) else values


def axis(values, where):
    values = plain(values)
    if not isinstance(values, (list, tuple)) or len(values) < 2:
        raise WriterError(f"{where}: an index needs at least two points")
    for v in values:
        number(v, where)
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise WriterError(f"{where}: index {list(values)} is not positive and rising")
    return list(values)


def check_table(table, where):
    check_keys(table, {"index_1", "index_2", "values"}, set(), where)
    slews = axis(table["index_1"], f"{where} index_1")
    loads = axis(table["index_2"], f"{where} index_2")
    rows = plain(table["values"])
    if not isinstance(rows, (list, tuple)) or len(rows) != len(slews):
        raise WriterError(f"{where}: values need {len(slews)} rows")
    for i, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != len(loads):
            raise WriterError(f"{where}: values row {i} needs {len(loads)} entries")
        for v in row:
            number(v, f"{where} row {i}")
    return slews, loads


def template_name(slews, loads):
    return f"zirc_delay_{len(slews)}x{len(loads)}"


def table_lines(kind, table, where):
    slews, loads = check_table(table, where)
    lines = [
        f"{kind} ({template_name(slews, loads)}) {{",
        f'  index_1 ("{number_list(slews, where)}");',
        f'  index_2 ("{number_list(loads, where)}");',
        "  values ( \\",
    ]
    rows = [f'    "{number_list(row, where)}"' for row in table["values"]]
    lines += [row + ", \\" for row in rows[:-1]] + [rows[-1] + " \\", "  );", "}"]
    return lines


def template_lines(cells):
    shapes = {}
    for cell in cells:
        for pin in cell["pins"]:
            for timing in pin.get("timing", ()):
                for kind in TABLES:
                    table = timing[kind]
                    shape = template_name(table["index_1"], table["index_2"])
                    shapes.setdefault(shape, table)
    lines = []
    for shape, table in shapes.items():
        lines += [
            f"lu_table_template ({shape}) {{",
            "  variable_1 : input_net_transition;",
            "  variable_2 : total_output_net_capacitance;",
            f'  index_1 ("{number_list(table["index_1"], shape)}");',
            f'  index_2 ("{number_list(table["index_2"], shape)}");',
            "}",
        ]
    return lines


# GROUPS
def indent(lines):
    return ["  " + line for line in lines]


def header_lines(header):
    missing = [key for key in HEADER if key not in header]
    unknown = sorted(set(header) - set(HEADER))
    if missing or unknown:
        raise WriterError(f"header: missing {missing}, unknown {unknown}")
    # tables are written in ns and pF, whatever the header says
    if str(header["time_unit"]).lower() != "1ns":
        raise WriterError(f"header: time_unit {header['time_unit']}, the writer works in 1ns")
    load = header["capacitive_load_unit"]
    if len(load) != 2 or load[0] != 1 or str(load[1]).lower() != "pf":
        raise WriterError(f"header: capacitive_load_unit {load}, the writer works in (1, pf)")

    lines = [f"delay_model : {name(header['delay_model'], 'delay_model')};"]
    lines += [f"{key} : {quoted(header[key], key)};" for key in UNITS]
    lines.append(f"capacitive_load_unit ({number(load[0], 'load unit')}, {name(load[1], 'load unit')});")
    lines += [f"{key} : {number(header[key], key)};" for key in (*THRESHOLDS, "slew_derate_from_library")]
    return lines


def corner_lines(corner):
    where = f"corner {corner.name}"
    return [
        "nom_process : 1;",
        f"nom_temperature : {number(corner.temp, where)};",
        f"nom_voltage : {number(corner.vdd, where)};",
        f"operating_conditions ({name(corner.name, where)}) {{",
        "  process : 1;",
        f"  temperature : {number(corner.temp, where)};",
        f"  voltage : {number(corner.vdd, where)};",
        "}",
        f"default_operating_conditions : {corner.name};",
    ]


def timing_lines(timing, inputs, where):
    check_keys(timing, TIMING_KEYS, TIMING_OPTIONAL, where)
    related = timing["related_pin"]
    if related not in inputs:
        raise WriterError(f"{where}: related_pin {related} is not an input of the cell")
    if timing["timing_sense"] not in SENSES:
        raise WriterError(f"{where}: timing_sense {timing['timing_sense']} is not one of {', '.join(SENSES)}")
    where = f"{where} from {related}"

    lines = [
        f"related_pin : {quoted(related, where)};",
        f"timing_sense : {timing['timing_sense']};",
        "timing_type : combinational;",
    ]
    for key in ("when", "sdf_cond"):
        if key in timing:
            lines.append(f"{key} : {quoted(timing[key], where)};")
    for kind in TABLES:
        lines += table_lines(kind, timing[kind], f"{where} {kind}")
    return ["timing () {", *indent(lines), "}"]


def pin_lines(pin, inputs, where):
    if not isinstance(pin, dict) or "name" not in pin or "direction" not in pin:
        raise WriterError(f"{where}: a pin needs a name and a direction")
    where = f"{where} pin {pin['name']}"
    lines = [f"direction : {pin['direction']};"]
    if pin["direction"] == "input":
        check_keys(pin, INPUT_KEYS, set(), where)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            lines.append(f"{key} : {number(pin[key], f'{where} {key}')};")
    elif pin["direction"] == "output":
        check_keys(pin, OUTPUT_KEYS, set(), where)
        lines.append(f"function : {quoted(pin['function'], where)};")
        lines.append(f"max_capacitance : {number(pin['max_capacitance'], f'{where} max_capacitance')};")
        if not pin["timing"]:
            raise WriterError(f"{where}: no timing")
        for timing in pin["timing"]:
            lines += timing_lines(timing, inputs, where)
    else:
        raise WriterError(f"{where}: direction {pin['direction']} is not input or output")
    return [f"pin ({name(pin['name'], where)}) {{", *indent(lines), "}"]


def cell_lines(cell):
    check_keys(cell, {"name", "area", "pins"}, set(), "cell")
    where = f"cell {cell['name']}"
    if not cell["pins"]:
        raise WriterError(f"{where}: no pins")
    inputs = {p.get("name") for p in cell["pins"] if isinstance(p, dict) and p.get("direction") == "input"}
    lines = [f"area : {number(cell['area'], f'{where} area')};"]
    for pin in cell["pins"]:
        lines += pin_lines(pin, inputs, where)
    return [f"cell ({name(cell['name'], where)}) {{", *indent(lines), "}"]


def library_text(corner, cells, header, comment):
    if not cells:
        raise WriterError("no cells to write")
    lines = [f"comment : {quoted(comment, 'comment')};"]
    lines += header_lines(header)
    lines += corner_lines(corner)
    body = []
    for cell in cells:
        body += cell_lines(cell)
    lines += template_lines(cells) + body
    return "\n".join([f"library ({library_name(corner)}) {{", *indent(lines), "}", ""])


def write_library(path, corner, cells, header, comment):
    text = library_text(corner, cells, header, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
