import math
import re

from zirc import kit
from zirc.devices.sweep import DEVICES, as_corner
from zirc.spice import deck
from zirc.spice.pool import Job, run_jobs

FOLDER = kit.ROOT / "build" / "devices" / "playback"
CELL = "sg13g2_inv_2"
PORTS = "out in vdd vss"
OVERDRIVE_FLOOR = 1e-6  # keeps pow() and its derivative finite below threshold (V)
T0 = 20e-12             # ramp start, t0 of cell_tran.sp
EDGES = (True, False)   # rising input, falling input


def subcircuit_name(device):
    return f"zirc_{device.name}"


def current_functions(device, params):
    """ngspice .func lines of the alpha-power current in magnitudes, the current itself last."""
    prefix = f"zirc_{device.name}"
    threshold = (f"{params.vt0!r} + {params.gamma!r} * (sqrt(max({params.phi!r} + vsb, 0)) - {math.sqrt(params.phi)!r})"
                 f" - {params.eta!r} * vds")
    if params.smooth > 0:
        knee = params.smooth
        excess = f"(vgs - ({threshold})) / {knee!r}"
        overdrive = f"max({knee!r} * (max({excess}, 0) + ln(1 + exp(-abs({excess})))), {OVERDRIVE_FLOOR!r})"
    else:
        overdrive = f"max(vgs - ({threshold}), {OVERDRIVE_FLOOR!r})"
    lines = [
        f".func {prefix}_vov(vgs, vds, vsb) {{{overdrive}}}",
        f".func {prefix}_x(vgs, vds, vsb) {{min(vds / ({params.k!r} * pow({prefix}_vov(vgs, vds, vsb), {params.m!r})), 1)}}",
        f".func {prefix}_id(vgs, vds, vsb, scale) {{{params.b!r} * scale * pow({prefix}_vov(vgs, vds, vsb), {params.alpha!r})"
        f" * (1 + {params.lam!r} * vds) * (2 - {prefix}_x(vgs, vds, vsb)) * {prefix}_x(vgs, vds, vsb)}}",
    ]
    return f"{prefix}_id", lines


def subcircuit(device, params):
    """B-source device that takes the kit's instance parameters and has no capacitance."""
    function, definitions = current_functions(device, params)
    sign = "" if device.polarity > 0 else "-"
    gate, drain, body = (f"{sign}(v(g) - v(s))", f"{sign}(v(d) - v(s))", f"{sign}(v(s) - v(b))")
    scale = f"{{m * (w - ng * ({params.dw!r})) / l}}"
    forward = f"{function}({gate}, {drain}, {body}, {scale})"
    reverse = f"-{function}(({gate}) - ({drain}), -({drain}), ({body}) + ({drain}), {scale})"
    nodes = "d s" if device.polarity > 0 else "s d"
    return "\n".join([
        *definitions,
        f".subckt {subcircuit_name(device)} d g s b w=1u l=130n ng=1 m=1 ad=0 as=0 pd=0 ps=0",
        f"B1 {nodes} I = {drain} >= 0 ? {forward} : {reverse}",
        ".ends",
    ])


def write_netlist(corner_name, params, folder=None):
    """B-source devices and the inverter built from them, under build/devices/playback/."""
    path = (folder or FOLDER) / f"{corner_name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    cell = kit.cell_subckt(CELL)
    for device in DEVICES.values():
        cell = re.sub(rf"\b{device.model}\b", subcircuit_name(device), cell)
    blocks = [subcircuit(device, params[name]) for name, device in DEVICES.items()]
    path.write_text(f"* zirc alpha-power playback of {CELL}, {corner_name}\n" + "\n\n".join(blocks + [cell]) + "\n")
    return path


def _decks(corner, netlist, rising_input):
    edge = "rise" if rising_input else "fall"
    start, end = ("0", "{vdd}") if rising_input else ("{vdd}", "0")
    fields = dict(cell=CELL, pin="A", edge=edge, start=start, end=end, sides="", ports=PORTS)
    transistors = deck.render("cell_tran.sp", header=deck.corner_header(corner), netlist=kit.cell_spice(), **fields)
    header = f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}"
    played = deck.render("cell_tran.sp", header=header, netlist=netlist, **fields)
    return transistors, played


def compare(corner, params, loads=(10e-15, 50e-15, 200e-15), slew=100e-12, workers=None):
    """Delay and slew of the inverter from B-source devices against PSP devices.

    `params` maps "nmos" and "pmos" to AlphaParams, as `fit.load` returns them.
    """
    corner = as_corner(corner)
    netlist = write_netlist(corner.name, params)

    jobs = []
    for rising_input in EDGES:
        points = [{"params": {"slew": slew, "load": load},
                   "analysis": "tran 0.5p 4n",
                   "measure": "zirc.spice.measure:edge",
                   "args": {"vdd": corner.vdd, "t_in50": T0 + slew / 0.6 / 2,
                            "out_rising": not rising_input, "node": "out"}}
                  for load in loads]
        transistors, played = _decks(corner, netlist, rising_input)
        label = f"{CELL} {corner.name} input {'rise' if rising_input else 'fall'}"
        jobs += [Job(f"{label} psp", transistors, points), Job(f"{label} playback", played, points)]
    results = run_jobs(jobs, workers=workers)

    rows = []
    for index, rising_input in enumerate(EDGES):
        for load, psp, played in zip(loads, results[2 * index], results[2 * index + 1]):
            rows.append({
                "output": "fall" if rising_input else "rise",
                "load": load,
                "slew": slew,
                "delay_psp": psp["delay"],
                "delay_playback": played["delay"],
                "slew_psp": psp["slew"],
                "slew_playback": played["slew"],
            })
    return rows


def report_lines(corner_name, rows):
    gaps = [1e12 * (row["delay_playback"] - row["delay_psp"]) for row in rows]
    lines = [
        "Made by `zirc playback`, which `make check` runs.",
        "",
        f"The fitted devices of {corner_name} are played back as ngspice B-source subcircuits, and "
        f"`{CELL}` built from them is compared with the same cell of PSP devices. The input is an ideal ramp "
        "of the stated 20% to 80% slew. The B-source devices carry no capacitance, so the playback leaves out "
        "the cell's own drain and gate-drain capacitance. That part of the difference is roughly fixed in "
        "picoseconds and weighs most at the lightest load.",
        "",
        f"Playback minus PSP delay runs from {min(gaps):+.1f} ps to {max(gaps):+.1f} ps over these points.",
        "",
        "| output | load (fF) | slew in (ps) | delay PSP (ps) | delay playback (ps) | difference (%) "
        "| slew PSP (ps) | slew playback (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        difference = 100 * (row["delay_playback"] - row["delay_psp"]) / row["delay_psp"]
        lines.append(f"| {row['output']} | {row['load'] * 1e15:g} | {row['slew'] * 1e12:g} | "
                     f"{row['delay_psp'] * 1e12:.2f} | {row['delay_playback'] * 1e12:.2f} | {difference:+.1f} | "
                     f"{row['slew_psp'] * 1e12:.2f} | {row['slew_playback'] * 1e12:.2f} |")
    return lines
