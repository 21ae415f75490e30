import copy
import math
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from zirc import kit
from zirc.cells import switch
from zirc.cells.netlist import read_cell
from zirc.liberty import grid, header, interp, read, writer

CORNER = kit.Corner("typ_1p20V_m40C", "tt", 1.20, -40.0)
SLEWS = [0.0186, 0.1, 0.55, 2.5]
LOADS = [0.001, 0.02, 0.3]


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


# HEADER
def test_shipped_header():
    values = header.shipped_header()
    assert values["time_unit"] == "1ns"
    assert values["voltage_unit"] == "1V"
    assert values["current_unit"] == "1uA"
    assert values["pulling_resistance_unit"] == "1kohm"
    assert values["capacitive_load_unit"] == (1, "pf")
    assert values["delay_model"] == "table_lookup"
    assert values["slew_derate_from_library"] == 1
    for edge in ("rise", "fall"):
        assert values[f"input_threshold_pct_{edge}"] == 50
        assert values[f"output_threshold_pct_{edge}"] == 50
        assert values[f"slew_lower_threshold_pct_{edge}"] == 20
        assert values[f"slew_upper_threshold_pct_{edge}"] == 80
    assert set(values) == set(writer.HEADER)


def test_shipped_index():
    slews, loads = header.shipped_index("sg13g2_inv_2")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.0186, rel=1e-6, abs=0) and slews[-1] == pytest.approx(2.5074, rel=1e-6, abs=0)
    assert loads[0] == pytest.approx(0.001, rel=1e-6, abs=0) and loads[-1] == pytest.approx(0.6, rel=1e-6, abs=0)
    assert all(b > a for a, b in zip(slews, slews[1:]))


def test_shipped_index_of_unknown_cell():
    with pytest.raises(header.HeaderError, match="0 cells named sg13g2_nope"):
        header.shipped_index("sg13g2_nope")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) {\n  time_unit : "1ns" ;\n  cell (a) { area : ; }\n')
    with pytest.raises(header.HeaderError, match="cannot parse"):
        header.shipped_header(path)


def test_header_missing_attribute_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text('library (x) {\n  delay_model : table_lookup;\n  time_unit : "1ns";\n}\n')
    with pytest.raises(header.HeaderError, match="voltage_unit"):
        header.shipped_header(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="does not exist"):
        header.shipped_header(tmp_path / "none.lib")


# WRITER
def table(seed):
    return {
        "index_1": list(SLEWS),
        "index_2": list(LOADS),
        "values": [[0.0123456789 * seed + 0.4 * s + 1.7 * c + 0.05 * s * c for c in LOADS] for s in SLEWS],
    }


def cell_data(name):
    cell = read_cell(name)
    arcs = switch.arcs(cell)
    pins = [
        {"name": pin, "direction": "input", "capacitance": 0.0021 + i * 1e-4,
         "rise_capacitance": 0.0022 + i * 1e-4, "fall_capacitance": 0.0020 + i * 1e-4}
        for i, pin in enumerate(cell.inputs)
    ]
    timing = []
    for n, arc in enumerate(arcs):
        group = {"related_pin": arc.pin, "timing_sense": arc.sense}
        if sum(a.pin == arc.pin for a in arcs) > 1:
            group |= {"when": arc.condition, "sdf_cond": arc.sdf_condition}
        group |= {kind: table(n + k) for k, kind in enumerate(writer.TABLES)}
        timing.append(group)
    output = {"name": cell.output, "direction": "output", "function": switch.function_string(cell),
              "max_capacitance": LOADS[-1], "timing": timing}
    return {"name": name, "area": kit.cell_area(name), "pins": pins + [output]}


@pytest.fixture(scope="module")
def cells():
    return [cell_data(name) for name in kit.CELLS]


@pytest.fixture(scope="module")
def written(tmp_path_factory, cells):
    path = tmp_path_factory.mktemp("lib") / f"{writer.library_name(CORNER)}.lib"
    writer.write_library(path, CORNER, cells, header.shipped_header(), "zirc test library")
    return path


def test_library_reads_back(written, cells):
    library = parse_liberty(written.read_text())
    assert library.args == ["sg13g2_zirc_typ_1p20V_m40C"]
    assert library["nom_temperature"] == -40
    assert library["nom_voltage"] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert library["nom_process"] == 1
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["comment"].value == "zirc test library"
    conditions = library.get_group("operating_conditions", "typ_1p20V_m40C")
    assert conditions["temperature"] == -40 and conditions["voltage"] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert not library.get_groups("power_lut_template")

    mux = library.get_group("cell", "sg13g2_mux2_1")
    assert mux["area"] == pytest.approx(18.144, rel=1e-6, abs=0)
    assert mux.get_group("pin", "S")["rise_capacitance"] == pytest.approx(0.0024, rel=1e-6, abs=0)
    output = mux.get_group("pin", "X")
    assert output["function"].value == switch.function_string("sg13g2_mux2_1")
    assert output["max_capacitance"] == pytest.approx(0.3, rel=1e-6, abs=0)
    assert not output.get_groups("internal_power")

    timings = output.get_groups("timing")
    expected = cells[-1]["pins"][-1]["timing"]
    assert len(timings) == len(expected) == 6
    for group, data in zip(timings, expected):
        assert group["related_pin"].value == data["related_pin"]
        assert group["timing_sense"] == data["timing_sense"]
        assert group["timing_type"] == "combinational"
        if "when" in data:
            assert group["when"].value == data["when"]
            assert group["sdf_cond"].value == data["sdf_cond"]
        for kind in writer.TABLES:
            lut = group.get_group(kind)
            assert lut.get_array("index_1").ravel() == pytest.approx(SLEWS, rel=1e-6, abs=0)
            assert lut.get_array("index_2").ravel() == pytest.approx(LOADS, rel=1e-6, abs=0)
            assert lut.get_array("values") == pytest.approx(np.array(data[kind]["values"]), rel=5e-6, abs=0)


def test_six_significant_digits(written):
    assert writer.number(0.0123456789, "test") == "0.0123457"
    assert writer.number(-40.0, "test") == "-40"
    assert "capacitance : 0.0021;" in written.read_text()


def test_opensta_reads_library(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert sorted(line.split()[1] for line in output.splitlines() if line.startswith("cell ")) == sorted(kit.CELLS)


def test_yosys_reads_library(written):
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {written}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output


@pytest.mark.parametrize("name", kit.CELLS)
def test_yosys_function_matches_netlist(written, name):
    cell = read_cell(name)
    command = f"read_liberty {written}; eval -table {','.join(cell.inputs)} -show {cell.output} {name}"
    run = subprocess.run([tool("yosys"), "-p", command], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.replace("|", " ").split() for line in run.stdout.splitlines() if line.strip().startswith("1'")]
    found = {tuple(int(bit[-1]) for bit in row[:-1]): int(row[-1][-1]) for row in rows}
    assert found == switch.truth_table(cell)


def write(tmp_path, cells, **changes):
    arguments = {"corner": CORNER, "cells": cells, "header": header.shipped_header(), "comment": "test"}
    return writer.write_library(tmp_path / "x.lib", **(arguments | changes))


def test_missing_table_fails(tmp_path, cells):
    broken = copy.deepcopy(cells)
    del broken[0]["pins"][-1]["timing"][0]["fall_transition"]
    with pytest.raises(writer.WriterError, match="missing fall_transition"):
        write(tmp_path, broken)


def test_missing_capacitance_fails(tmp_path, cells):
    broken = copy.deepcopy(cells)
    del broken[2]["pins"][1]["rise_capacitance"]
    with pytest.raises(writer.WriterError, match="pin B: missing rise_capacitance"):
        write(tmp_path, broken)


def test_missing_area_fails(tmp_path, cells):
    broken = copy.deepcopy(cells)
    del broken[0]["area"]
    with pytest.raises(writer.WriterError, match="missing area"):
        write(tmp_path, broken)


def test_bad_value_fails(tmp_path, cells):
    broken = copy.deepcopy(cells)
    broken[1]["pins"][-1]["timing"][0]["cell_rise"]["values"][2][1] = math.nan
    with pytest.raises(writer.WriterError, match="not a finite number"):
        write(tmp_path, broken)
    broken[1]["pins"][-1]["timing"][0]["cell_rise"]["values"][2] = [0.1, 0.2]
    with pytest.raises(writer.WriterError, match="row 2 needs 3 entries"):
        write(tmp_path, broken)


def test_header_units_are_checked(tmp_path, cells):
    shipped = header.shipped_header()
    with pytest.raises(writer.WriterError, match="time_unit"):
        write(tmp_path, cells, header=shipped | {"time_unit": "1ps"})
    short = dict(shipped)
    del short["slew_derate_from_library"]
    with pytest.raises(writer.WriterError, match="slew_derate_from_library"):
        write(tmp_path, cells, header=short)


@pytest.mark.parametrize("index", [[1, 1, 2], [1, 2, 2], [0.1, 0.1], [2, 1, 3], [0, 1, 2]])
def test_axis_not_positive_and_rising_fails(index):
    with pytest.raises(writer.WriterError, match="not positive and rising"):
        writer.axis(index, "index_1")


def test_axis_repeated_in_a_table_fails(tmp_path, cells):
    broken = copy.deepcopy(cells)
    broken[0]["pins"][-1]["timing"][0]["cell_fall"]["index_2"] = [0.001, 0.3, 0.3]
    with pytest.raises(writer.WriterError, match=r"cell_fall index_2: index \[0.001, 0.3, 0.3\]"):
        write(tmp_path, broken)
    assert writer.axis([1, 1.5, 2], "index_1") == [1, 1.5, 2]


# GRID
def test_linear_model_adds_nothing():
    slews, loads = header.shipped_index("sg13g2_inv_2")
    assert grid.refine(slews, loads, lambda s, c: 0.01 + 0.3 * s + 1.5 * c) == (slews, loads)


def test_curved_axis_is_refined_worst_first():
    slews, loads = grid.refine([1.0, 4.0], [1.0, 2.0], lambda s, c: s * s + c)
    # geometric midpoint 2: s^2 = 4 against 6 on the chord, the worst interval
    assert slews[:1] + slews[-1:] == [1.0, 4.0]
    assert 2.0 in slews
    assert len(slews) == 2 + grid.LIMIT
    assert loads == [1.0, 2.0]


def test_refinement_stops_below_tolerance():
    def model(s, c):
        return 0.02 + 0.2 * np.sqrt(s) + c

    slews, loads = grid.refine([0.0186, 0.3294, 2.5074], [0.001, 0.6], model)
    assert 3 < len(slews) <= 3 + grid.LIMIT
    assert loads == [0.001, 0.6]
    assert slews == grid.refine([0.0186, 0.3294, 2.5074], [0.001, 0.6], model)[0]

    slews, _ = grid.refine([1.0, 1.1], [1.0, 2.0], lambda s, c: s * s + c)
    assert slews == [1.0, 1.1]


def test_vectorised_model_with_several_outputs():
    slews, loads = grid.refine([1.0, 4.0], [1.0, 8.0], lambda s, c: np.array([s + c, s + c**2]))
    assert slews == [1.0, 4.0]
    assert len(loads) > 2


def bent(first, last):
    # 100 at 2, 4 and 8 and straight between knots, so the chord over [1, 4] passes the midpoint 2
    # at (2 * first + 100) / 3 and the chord over [4, 16] passes the midpoint 8 at (200 + last) / 3
    return lambda s, c: np.interp(s, [1.0, 2.0, 4.0, 8.0, 16.0], [first, 100.0, 100.0, 100.0, last])


def test_split_only_past_tolerance():
    # [1, 4]: (2 * 101.53 + 100) / 3 = 101.02 against 100, 1.02 %
    # [4, 16]: (200 + 102.94) / 3 = 100.98 against 100, 0.98 %
    slews, loads = grid.refine([1.0, 4.0, 16.0], [1.0, 2.0], bent(101.53, 102.94))
    assert slews == [1.0, 2.0, 4.0, 16.0]
    assert loads == [1.0, 2.0]


@pytest.mark.parametrize("first, last, split", [
    (104.5, 106.0, 2.0),  # [1, 4]: 309 / 3 = 103, 3 %; [4, 16]: 306 / 3 = 102, 2 %
    (103.0, 109.0, 8.0),  # [1, 4]: 306 / 3 = 102, 2 %; [4, 16]: 309 / 3 = 103, 3 %
])
def test_worst_interval_is_split_first(first, last, split):
    slews, loads = grid.refine([1.0, 4.0, 16.0], [1.0, 2.0], bent(first, last), limit=1)
    assert slews == sorted([1.0, 4.0, 16.0, split])
    assert loads == [1.0, 2.0]
    assert grid.refine([1.0, 4.0, 16.0], [1.0, 2.0], bent(first, last))[0] == [1.0, 2.0, 4.0, 8.0, 16.0]


def test_bad_model_or_axis_fails():
    with pytest.raises(grid.GridError, match="gave"):
        grid.refine([1.0, 2.0], [1.0, 2.0], lambda s, c: math.nan)
    with pytest.raises(grid.GridError, match="rising"):
        grid.refine([2.0, 1.0], [1.0, 2.0], lambda s, c: s)


# INTERPOLATION
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 12.0], [6.0, 13.0, 30.0]]  # no cell is a plane or holds a repeated corner


@pytest.mark.parametrize("slew, load, expected", [
    (2.0, 20.0, 7.0),  # grid point
    (4.0, 50.0, 30.0),  # last grid point of both axes
    (1.3, 17.0, 2.93),  # first cell, u = 0.3, v = 0.7: 1.7 at slew 1, 5.8 at slew 2
    (3.4, 29.0, 15.22),  # last cell, u = 0.7, v = 0.3: 8.5 at slew 2, 18.1 at slew 4
])
def test_lookup_by_hand(slew, load, expected):
    assert interp.lookup(INDEX_1, INDEX_2, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


# Past either end of an axis the lookup keeps the end interval and extrapolates linearly along it,
# with a fraction above 1 or below 0 in the same bilinear sum.
@pytest.mark.parametrize("slew, load, expected", [
    (4.4, 29.0, 20.02),  # past slew 4, u = 1.2, v = 0.3: 8.5 + 1.2 * (18.1 - 8.5)
    (3.4, 53.0, 25.94),  # past load 50, u = 0.7, v = 1.1: 12.5 at slew 2, 31.7 at slew 4
    (4.4, 53.0, 35.54),  # past both, u = 1.2, v = 1.1: 12.5 + 1.2 * (31.7 - 12.5)
    (0.5, 5.0, 0.25),  # below both, u = v = -0.5: 0.5 at slew 1, 1 at slew 2
])
def test_lookup_past_the_grid(slew, load, expected):
    assert interp.lookup(INDEX_1, INDEX_2, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["slew", "load"])
@pytest.mark.parametrize("bad, message", [
    (math.nan, "not a finite number"),
    (math.inf, "not a finite number"),
    (-math.inf, "not a finite number"),
    (None, "not a number"),
    ("fast", "not a number"),
])
def test_lookup_rejects_bad_point(name, bad, message):
    point = {"slew": 3.4, "load": 29.0} | {name: bad}
    with pytest.raises(interp.TableError, match=f"^{name} .*{message}"):
        interp.lookup(INDEX_1, INDEX_2, VALUES, **point)


def test_lookup_matches_opensta(tmp_path):
    values = [[0.01 + 0.3 * s + 1.5 * c + 0.9 * s * c * c for c in LOADS] for s in SLEWS]
    lut = {"index_1": SLEWS, "index_2": LOADS, "values": values}
    data = cell_data("sg13g2_inv_2")
    data["pins"][-1]["timing"][0] |= {kind: lut for kind in writer.TABLES}
    path = write(tmp_path, [data])
    verilog = tmp_path / "top.v"
    verilog.write_text("module top (a, y);\n  input a;\n  output y;\n"
                       "  sg13g2_inv_2 u1 (.A(a), .Y(y));\nendmodule\n")
    slew, load = 3.1, 0.45
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {verilog}\nlink_design top\n"
                      f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n"
                      "report_dcalc -from u1/A -to u1/Y -digits 6\n")
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    found = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("Table value")]
    assert found, run.stdout + run.stderr
    expected = interp.lookup(SLEWS, LOADS, values, slew, load)
    assert found[0] == pytest.approx(expected, rel=1e-5, abs=0)


def test_lookup_rejects_bad_table():
    with pytest.raises(interp.TableError, match="values are"):
        interp.lookup(INDEX_1, INDEX_2, VALUES[:2], 1.0, 10.0)
    with pytest.raises(interp.TableError, match="rising"):
        interp.lookup([1.0, 1.0, 2.0], INDEX_2, VALUES, 1.0, 10.0)


# READING
def timing_of(cell, pin, when=None):
    groups = [t for t in cell["pins"][-1]["timing"] if t["related_pin"] == pin and t.get("when") == when]
    assert len(groups) == 1
    return groups[0]


def assert_tables(tables, group):
    assert set(tables) == set(writer.TABLES)
    for kind, (index_1, index_2, values) in tables.items():
        assert index_1 == pytest.approx(group[kind]["index_1"], rel=1e-6, abs=0)
        assert index_2 == pytest.approx(group[kind]["index_2"], rel=1e-6, abs=0)
        assert values == pytest.approx(np.array(group[kind]["values"]), rel=5e-6, abs=0)


@pytest.fixture
def mux(tmp_path, cells):
    cell = copy.deepcopy(cells[-1])
    default = {"related_pin": "S", "timing_sense": "non_unate"}
    default |= {kind: table(40 + k) for k, kind in enumerate(writer.TABLES)}
    cell["pins"][-1]["timing"].append(default)
    return cell, write(tmp_path, [cell])


def test_read_plain_group(written, cells):
    assert_tables(read.timing_tables(written, "sg13g2_inv_2", "A"), timing_of(cells[0], "A"))


def test_read_when_group(mux):
    cell, path = mux
    for arc in switch.arcs("sg13g2_mux2_1"):
        assert_tables(read.timing_tables(path, cell["name"], arc.pin, arc.condition),
                      timing_of(cell, arc.pin, arc.condition))


def test_read_falls_back_to_group_without_when(mux):
    cell, path = mux
    assert_tables(read.timing_tables(path, cell["name"], "S"), timing_of(cell, "S"))
    assert_tables(read.timing_tables(path, cell["name"], "S", "A0&A1"), timing_of(cell, "S"))


def test_read_missing_group_fails(mux):
    cell, path = mux
    with pytest.raises(read.ReadError, match="0 timing groups from pin A0"):
        read.timing_tables(path, cell["name"], "A0")
    with pytest.raises(read.ReadError, match="no timing group is related to pin X"):
        read.timing_tables(path, cell["name"], "X")


def test_read_missing_cell_or_pin_fails(written):
    with pytest.raises(read.ReadError, match="0 cells named sg13g2_nope"):
        read.timing_tables(written, "sg13g2_nope", "A")
    with pytest.raises(read.ReadError, match="sg13g2_inv_2 has no pin B"):
        read.timing_tables(written, "sg13g2_inv_2", "B")


def test_read_missing_or_garbled_file_fails(tmp_path, written):
    with pytest.raises(read.ReadError, match="does not exist"):
        read.timing_tables(tmp_path / "none.lib", "sg13g2_inv_2", "A")

    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (x) {\n  time_unit : "1ns" ;\n  cell (a) { area : ; }\n')
    with pytest.raises(read.ReadError, match="cannot parse"):
        read.timing_tables(garbled, "sg13g2_inv_2", "A")

    short = tmp_path / "short.lib"
    text = written.read_text()
    short.write_text(text.replace('index_2 ("0.001, 0.02, 0.3");', 'index_2 ("0.001, 0.02");'))
    with pytest.raises(read.ReadError, match=r"values are \(4, 3\), index is 4x2"):
        read.timing_tables(short, "sg13g2_inv_2", "A")
