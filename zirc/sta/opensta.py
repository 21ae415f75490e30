import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zirc import kit
from zirc.cells.netlist import read_cell
from zirc.nets import pi, spef, verilog as netlist

TEMPLATES = Path(__file__).resolve().parent / "templates"
SCRIPTS = kit.ROOT / "build" / "sta"
LIBERTY = kit.ROOT / "build" / "lib"
FLAGGED = re.compile(r"Warning|Error")
HAND_TOLERANCE = 0.01
DCALC_SLEW = 0.02      # ns at the driver input for report_dcalc
READBACK_TOLERANCE = 1e-3
UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


class StaError(RuntimeError):
    pass


def render(name, **fields):
    path = TEMPLATES / name
    if not path.is_file():
        raise StaError(f"no Tcl template {name} in {TEMPLATES}")
    text = path.read_text()
    missing = sorted(set(re.findall(r"(?<!\{)\{([a-z_]+)\}(?!\})", text)) - set(fields))
    if missing:
        raise StaError(f"Tcl template {name} needs fields: {', '.join(missing)}")
    # Tcl braces are written doubled in templates
    return text.format(**{key: _word(value) for key, value in fields.items()})


def _word(value):
    value = str(value)
    if re.search(r"[\s{}\[\]$\\\"]", value):
        raise StaError(f"'{value}' cannot be passed to Tcl as a bare word")
    return value


def run(script, name):
    """Run a Tcl script in OpenSTA and return its output; any warning or error is a failure."""
    program = shutil.which("sta")
    if program is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    SCRIPTS.mkdir(parents=True, exist_ok=True)
    path = SCRIPTS / f"{name}.tcl"
    path.write_text(script)
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                          timeout=300)
    output = done.stdout + done.stderr
    flagged = [line for line in output.splitlines() if FLAGGED.search(line)]
    if flagged or done.returncode:
        raise StaError(f"OpenSTA on {path} (exit {done.returncode}):\n" + "\n".join(flagged or output.splitlines()[-5:]))
    return output


def liberty_files():
    paths = sorted(LIBERTY.glob("*/sg13g2_zirc_*.lib"))
    if not paths:
        raise StaError(f"no Liberty in {LIBERTY} (run `make lib`)")
    return paths


def liberty_cells(path):
    return set(re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)", Path(path).read_text(), re.M))


def design_of(verilog):
    found = re.findall(r"^\s*module\s+(\w+)", Path(verilog).read_text(), re.M)
    if len(found) != 1:
        raise StaError(f"{verilog}: expected one module, found {found}")
    return found[0]


def verilog_cells(verilog):
    """Cell of every instance in a netlist that the nets generator writes."""
    return set(re.findall(r"^\s*(\w+)\s+\w+\s*\(\.", Path(verilog).read_text(), re.M))


def case_files(spef_path):
    spef_path = Path(spef_path)
    stem = spef_path.name.removesuffix(spef.REDUCED).removesuffix(".spef")
    verilog = spef_path.with_name(stem + ".v")
    if not spef_path.is_file():
        raise StaError(f"no SPEF file {spef_path}")
    if not verilog.is_file():
        raise StaError(f"{spef_path} has no Verilog beside it ({verilog.name})")
    return spef_path, verilog


def reduced_tcl(spef_path):
    """The Tcl that sets the other edges of a reduced SPEF, which must stand beside it."""
    path = spef.tcl_path(spef_path)
    if not path.is_file():
        raise StaError(f"{spef_path} has no Tcl beside it ({path.name}), so its falling edge and min analysis "
                       "would see no wire (run `zirc nets`)")
    return path


def read_nets(spef_path, liberty=None):
    """Read one case through OpenSTA with each Liberty in its own run, and its nets annotated in each."""
    spef_path, verilog = case_files(spef_path)
    if spef.reduced(spef_path):
        drivers = [net.driver.replace(":", "/") for net in spef.read_reduced(spef_path)]
        tcl = reduced_tcl(spef_path)
    else:
        drivers = [f"{t.driver.instance}/{t.driver.pin}" for t in spef.read(spef_path)]
        tcl = ""
    for library in liberty or liberty_files():
        script = render("read_nets.tcl", liberty=library, verilog=verilog, design=design_of(verilog),
                        spef=spef_path, tcl=tcl)
        output = run(script, f"read_{spef_path.stem}_{library.parent.name}")
        try:
            check_annotation(output, drivers)
        except StaError as error:
            raise StaError(f"{spef_path} with {library.name}: {error}") from None


def check_annotation(output, drivers):
    """Fail where report_parasitic_annotation lists a driver of the case unannotated or counts a partial one."""
    # Each count heads its drivers, one a line, and a partial driver's missing pins follow it indented
    # one step further. Drivers of nets outside the SPEF (ports, sink outputs) are listed bare as well.
    counts, bare, partial = {}, [], []
    section = None
    for line in output.splitlines():
        found = re.match(r"^Found (\d+) (partially )?unannotated drivers\.?$", line.strip())
        if found:
            section = "partial" if found.group(2) else "bare"
            counts[section] = int(found.group(1))
        elif section == "bare" and line.strip() in drivers:
            bare.append(line.strip())
        elif section == "partial" and line.strip():
            partial.append(line.rstrip())
    if set(counts) != {"bare", "partial"}:
        raise StaError("report_parasitic_annotation printed no count of unannotated drivers")
    if bare:
        raise StaError(f"drivers {', '.join(bare)} not annotated from the SPEF")
    if counts["partial"]:
        raise StaError(f"{counts['partial']} partially unannotated drivers, each with its unannotated pins:\n"
                       + "\n".join(partial))


@dataclass
class HandCheck:
    resistance: float          # ohm, as OpenSTA reads it
    capacitance: float         # F of wire, as OpenSTA reads it
    expected_resistance: float
    expected_capacitance: float

    @property
    def errors(self):
        return (self.resistance / self.expected_resistance - 1, self.capacitance / self.expected_capacitance - 1)

    @property
    def passed(self):
        return all(abs(error) <= HAND_TOLERANCE for error in self.errors)


def _check_uniform(tree, where):
    """A chain of equal resistors, equal capacitance inside and half of it at each end."""
    order = [tree.driver.node] + [s.end for s in tree.segments]
    chained = all(s.start == order[k] for k, s in enumerate(tree.segments))
    resistances = [s.resistance for s in tree.segments]
    capacitances = [tree.capacitance.get(node, 0.0) for node in order]
    inside = capacitances[1:-1] or [2 * capacitances[0]]
    equal = (chained and max(resistances) <= min(resistances) * (1 + 1e-6)
             and max(inside) <= min(inside) * (1 + 1e-6)
             and all(abs(c / inside[0] - 0.5) < 1e-6 for c in (capacitances[0], capacitances[-1]))
             and tree.sinks[0].node == order[-1])
    if not equal:
        raise StaError(f"{where}: the hand check takes a uniform line of equal pi sections with its sink at the end")


def hand_check(spef_path, expected_resistance, expected_capacitance, corner="typ_1p20V_25C"):
    """Resistance and wire capacitance of a uniform line with one sink as OpenSTA reads them.

    OpenSTA gives no figure for the resistance of a net, so it is taken from the Elmore
    delay to the sink, which for a line of equal pi sections is R (C_wire / 2 + C_pin).
    """
    spef_path, verilog = case_files(spef_path)
    trees = spef.read(spef_path)
    if len(trees) != 1 or len(trees[0].sinks) != 1:
        raise StaError(f"{spef_path}: the hand check takes one net with one sink")
    tree = trees[0]
    _check_uniform(tree, spef_path)
    library = next((p for p in liberty_files() if p.parent.name == kit.corner(corner).name), None)
    if library is None:
        raise StaError(f"no Liberty for {corner} in {LIBERTY}")
    sink = tree.sinks[0]
    script = render("hand_check.tcl", liberty=library, verilog=verilog, design=design_of(verilog), spef=spef_path,
                    net=tree.name, driver=f"{tree.driver.instance}/{tree.driver.pin}",
                    sink=f"{sink.instance}/{sink.pin}")
    output = run(script, f"hand_{spef_path.stem}_{corner}")
    figures = dict(re.findall(r"^zirc (\w+) (\S+)$", output, re.M))
    try:
        wire, pin, elmore = (float(figures[key]) for key in ("wire_capacitance", "pin_capacitance", "elmore"))
    except (KeyError, ValueError):
        raise StaError(f"OpenSTA gave no figures for {spef_path}:\n{output}") from None
    return HandCheck(elmore / (wire / 2 + pin), wire, expected_resistance, expected_capacitance)


# DRIVER PI
def _unit(output, quantity, base):
    found = re.search(rf"^\s*{quantity} 1([fpnumkM]?){base}$", output, re.M)
    if not found:
        raise StaError(f"report_units gave no {quantity} unit")
    return UNIT_SCALE[found.group(1)]


def parse_dcalc(output):
    """Pi that report_dcalc prints for each output edge of the driver, or None where it prints none."""
    farad, ohm = _unit(output, "capacitance", "F"), _unit(output, "resistance", "ohm")
    edges = {}
    edge = None
    for line in output.splitlines():
        arc = re.match(r"^\S+ [\^v] -> \S+ ([\^v])$", line.strip())
        if arc:
            edge = "rise" if arc.group(1) == "^" else "fall"
            edges[edge] = None
            continue
        if "Pi model" not in line:
            continue
        found = re.match(r"^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=\S+$", line.strip())
        if edge is None or not found:
            raise StaError(f"cannot read the pi in '{line.strip()}'")
        try:
            c2, rpi, c1 = (float(value) for value in found.groups())
        except ValueError:
            raise StaError(f"cannot read the pi in '{line.strip()}'") from None
        edges[edge] = pi.Pi(c2 * farad, rpi * ohm, c1 * farad)
    if not any(edges.values()):
        raise StaError("report_dcalc printed no pi model for the driver")
    return edges


def parse_delays(output):
    """Driver delay in s that report_dcalc prints for each output edge."""
    second = _unit(output, "time", "s")
    delays = {}
    edge = None
    for line in output.splitlines():
        arc = re.match(r"^\S+ [\^v] -> \S+ ([\^v])$", line.strip())
        if arc:
            edge = "rise" if arc.group(1) == "^" else "fall"
            continue
        found = re.match(r"^Delay = (\S+)$", line.strip())
        if found and edge and edge not in delays:
            try:
                delays[edge] = float(found.group(1)) * second
            except ValueError:
                raise StaError(f"cannot read the delay in '{line.strip()}'") from None
    if not delays:
        raise StaError("report_dcalc printed no delay for the driver")
    return delays


def dcalc_report(spef_path, corner="typ_1p20V_25C", analysis="max", tcl=True):
    """report_dcalc from the driver input to its output in a one-net case.

    A reduced SPEF is read with its Tcl unless tcl is False, which shows what OpenSTA makes of the file alone.
    """
    spef_path, verilog = case_files(spef_path)
    if analysis not in ("max", "min"):
        raise StaError(f"analysis is max or min, not {analysis}")
    script_tcl = ""
    if spef.reduced(spef_path):
        [net] = spef.read_reduced(spef_path)
        instance, _, pin = net.driver.partition(":")
        cell = net.cell
        script_tcl = reduced_tcl(spef_path) if tcl else ""
    else:
        [tree] = spef.read(spef_path)
        instance, pin, cell = tree.driver.instance, tree.driver.pin, tree.driver.cell
    library = next((p for p in liberty_files() if p.parent.name == kit.corner(corner).name), None)
    if library is None:
        raise StaError(f"no Liberty for {corner} in {LIBERTY}")
    script = render("dcalc_pi.tcl", liberty=library, verilog=verilog, design=design_of(verilog), spef=spef_path,
                    tcl=script_tcl, slew=DCALC_SLEW, port=netlist.SOURCE,
                    driver_input=f"{instance}/{read_cell(cell).inputs[0]}", driver=f"{instance}/{pin}",
                    analysis=analysis)
    suffix = "" if tcl else "_bare"
    return run(script, f"dcalc_{spef_path.stem}_{corner}_{analysis}{suffix}")


def dcalc_pi(spef_path, corner="typ_1p20V_25C", analysis="max", tcl=True):
    """Pi that OpenSTA uses at the driver of a one-net case, by output edge, from its report_dcalc."""
    return parse_dcalc(dcalc_report(spef_path, corner, analysis, tcl))


def dcalc_delay(spef_path, corner="typ_1p20V_25C", analysis="max", tcl=True):
    """Driver delay in s that OpenSTA gives a one-net case, by output edge."""
    return parse_delays(dcalc_report(spef_path, corner, analysis, tcl))


def elmore(spef_path, corner="typ_1p20V_25C", tcl=True):
    """Elmore delay in s that OpenSTA holds from the driver of a one-net reduced case to each load.

    Keys are (load, edge, analysis), and a delay that OpenSTA does not hold is None.
    """
    spef_path, verilog = case_files(spef_path)
    [net] = spef.read_reduced(spef_path)
    library = next((p for p in liberty_files() if p.parent.name == kit.corner(corner).name), None)
    if library is None:
        raise StaError(f"no Liberty for {corner} in {LIBERTY}")
    script = render("elmore.tcl", liberty=library, verilog=verilog, design=design_of(verilog), spef=spef_path,
                    tcl=reduced_tcl(spef_path) if tcl else "", driver=net.driver.replace(":", "/"), net=net.name)
    suffix = "" if tcl else "_bare"
    output = run(script, f"elmore_{spef_path.stem}_{corner}{suffix}")
    delays = {}
    for load, edge, analysis, value in re.findall(r"^zirc elmore (\S+) (\w+) (\w+) ?(\S*)$", output, re.M):
        try:
            delays[load, edge, analysis] = float(value) if value else None
        except ValueError:
            raise StaError(f"cannot read the Elmore delay '{value}' to {load}") from None
    if not delays:
        raise StaError(f"OpenSTA gave no Elmore delay for {spef_path}:\n{output}")
    return delays


def misplaced(read, written):
    """Elements of the pi that OpenSTA read which differ from the written ones by more than READBACK_TOLERANCE."""
    return [name for name in ("c_near", "r_pi", "c_far")
            if abs(getattr(read, name) / getattr(written, name) - 1) > READBACK_TOLERANCE]
